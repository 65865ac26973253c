import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ["model/tatrom_params.sv", "model/tatrom_path.sv"]
TOP = ["model/tatrom_macro.sv", "tb/tatrom_tb.sv"]
WAKE_CLOCKS = re.search(r"^ *localparam int N_WAKE = (\d+);", (ROOT / "rtl/sequencer.sv").read_text(),
                        re.MULTILINE).group(1)


def run_bench(tmp_path, sequencer, params=CASES / "model_params_tt.txt", image=ROOT / "data/image.hex"):
    binary = tmp_path / "tatrom_tb.vvp"
    sources = [str(ROOT / name) for name in MODEL] + [str(sequencer)] + [str(ROOT / name) for name in TOP]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *sources], check=True,
                   capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+image={image}",
                             f"+wake_clocks={WAKE_CLOCKS}"],
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^([a-z_]+) = (\d+)$", result.stdout, re.MULTILINE))
    return result, {name: int(value) for name, value in figures.items()}


def test_every_word_read_at_each_delay(tmp_path):
    # 256 registered reads, 128 flow-through, and the six reads after a wake-up
    result, figures = run_bench(tmp_path, ROOT / "rtl/sequencer.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["reads"] == 390
    assert figures["words_checked"] == 390
    assert figures["unknown_outputs"] == 0
    assert figures["failures"] == 0


def test_dout_registered_early_is_caught(tmp_path):
    copy = tmp_path / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/sequencer.sv", copy / "rtl/sequencer.sv")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / "sequencer_dout_early.patch")], cwd=copy,
                   check=True)
    result, figures = run_bench(tmp_path, copy / "rtl/sequencer.sv")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["failures"] > 100


def test_missing_parameter_stops_the_bench(tmp_path):
    result, figures = run_bench(tmp_path, ROOT / "rtl/sequencer.sv", params=CASES / "model_params_missing.txt")
    assert result.returncode != 0
    assert "failures" not in figures


def test_short_image_stops_the_bench(tmp_path):
    image = tmp_path / "short.hex"
    image.write_text("F\n0\n5\n")
    result, figures = run_bench(tmp_path, ROOT / "rtl/sequencer.sv", image=image)
    assert result.returncode != 0
    assert "failures" not in figures
