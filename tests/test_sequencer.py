import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
WAKE_CLOCKS = re.search(r"^ *localparam int N_WAKE = (\d+);", (ROOT / "rtl/sequencer.sv").read_text(),
                        re.MULTILINE).group(1)


def run_bench(tmp_path, sources, defines=(), check=True):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    image = tmp_path / "sequencer_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources), "tb/sequencer_tb.sv"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        ["vvp", "-n", str(image), f"+wake_clocks={WAKE_CLOCKS}"], cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    if not check:
        return run
    lines = run.stdout.strip().splitlines()
    assert run.returncode == 0, run.stdout + run.stderr
    assert lines and lines[-1].endswith(" passed, 0 failed"), run.stdout
    assert "reset_unknowns = 0" in lines
    assert int(lines[-1].split()[0]) > 0
    return build, lines


def test_sequencer_rtl(tmp_path):
    build, lines = run_bench(tmp_path, ["rtl/sequencer.sv"], ["-Wall"])
    assert "warning" not in build.stderr.lower(), build.stderr
    assert "reads = 124" in lines


def test_sequencer_rtl_64_rows(tmp_path):
    # every row is read once in each column set, so 64 rows add 192 reads
    build, lines = run_bench(tmp_path, ["rtl/sequencer.sv"], ["-Wall", "-Psequencer_tb.ROW_BITS=6"])
    assert "warning" not in build.stderr.lower(), build.stderr
    assert "reads = 316" in lines


def test_bench_refuses_the_other_size(tmp_path):
    # a gate netlist keeps the width it was built with, which the bench checks
    run = run_bench(tmp_path, ["rtl/sequencer.sv"], ["-DGATE_NETLIST", "-Psequencer_tb.ROW_BITS=6"], check=False)
    assert run.returncode != 0
    assert "the sequencer has 6 address bits, the bench 8" in run.stdout + run.stderr


def test_sequencer_gates(tmp_path):
    # the same bench on the synthesised netlist, with the kit's functional models
    make = subprocess.run(
        ["make", "-f", "mk/sequencer.mk", "build/sequencer/sequencer.v"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert make.returncode == 0, make.stdout + make.stderr
    run_bench(
        tmp_path,
        [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", "build/sequencer/sequencer.v"],
        ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.05", "-DGATE_NETLIST"],
    )
