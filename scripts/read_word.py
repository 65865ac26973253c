#!/usr/bin/env python3
"""Read one word at transistor level and print it with its access time."""

import argparse
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tatrom import ngspice, read_post  # noqa: E402
from tatrom.deck_1k import expanded  # noqa: E402
from tatrom.image import load_hex  # noqa: E402
from tatrom.stimulus import SIZES, size_path, stimulus, words_of  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = ("wl_driver", "colmux4", "conveyor", "refmirror", "latch", "bias")
DRAWN = ("colmux4", "conveyor", "refmirror", "latch")


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "tatrom.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name}; the corners are "
                     + ", ".join(c["name"] for c in limits["corner"]))


def priming_address(words, target):
    """An address whose word differs from the target in every bit, so every bit moves."""
    wanted = target ^ 0xF
    for addr, word in enumerate(words):
        if word == wanted:
            return addr
    raise SystemExit(f"the image holds no word 0x{wanted:X} to read before 0x{target:X}")


def netlists():
    """Each block's netlist: the sign-off extraction for the drawn blocks, the schematic for the rest."""
    chosen = {}
    for cell in CELLS:
        schematic = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not schematic.exists():
            raise SystemExit(f"{schematic} is missing; run make build")
        if cell not in DRAWN:
            chosen[cell] = (schematic, "schematic")
            continue
        extracted = ROOT / "build" / "pex" / f"{cell}.spice"
        layout = ROOT / "build" / "layout" / f"{cell}.gds"
        if not extracted.exists():
            raise SystemExit(f"{extracted} is missing; run make pex")
        # a stale extraction would read a circuit that the sign-off run no longer sees
        newest = max(layout.stat().st_mtime, schematic.stat().st_mtime)
        if extracted.stat().st_mtime < newest:
            raise SystemExit(f"{extracted} is older than the layout or schematic of {cell}; run make pex")
        if not extracted.read_text().startswith(f"* {cell}, extracted by Magic"):
            raise SystemExit(f"{extracted} is not a Magic extraction of {cell}")
        chosen[cell] = (extracted, "extracted")
    return chosen


def deck(folder, entry, temp, addresses, cells, size="256"):
    (folder / "stimulus.spice").write_text(stimulus(addresses, size=size))
    body = (ROOT / "benches" / "read.sp").read_text() if size == "256" else expanded("read")
    stimulus_file = "read_stimulus.spice" if size == "256" else f"read_stimulus_{size}.spice"
    body = body.replace(f"$ROOT/build/spice/{stimulus_file}", str(folder / "stimulus.spice"))
    body = body.replace("$ROOT", str(ROOT))
    title, rest = body.split("\n", 1)
    ripple_dc = entry.get("params", {}).get("ripple_dc", 0.0)
    header = [
        title,
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {entry['process']}",
        f".temp {temp}",
        f".param vdd={entry['vdd']} ripple_dc={ripple_dc}",
        f".include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ] + [f".include {path}" for path, _ in cells.values()]
    rest = re.sub(r"^\.param ripple_pp=\S+", ".param ripple_pp=0", rest, flags=re.M)
    return "\n".join(header) + "\n" + rest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--address", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--size", choices=SIZES, default="256")
    args = parser.parse_args()
    if not 0 <= args.address < words_of(args.size):
        parser.error(f"addresses run from 0 to {words_of(args.size) - 1}")
    entry = corner(args.corner)
    temp = entry["temp"] if args.temp is None else args.temp
    words = load_hex(size_path(args.size, "image"), words_of(args.size))
    target = words[args.address]
    addresses = [priming_address(words, target), args.address]

    cells = netlists()
    for cell, (path, kind) in cells.items():
        print(f"{cell}: {kind}, {path.relative_to(ROOT)}")

    folder = Path(tempfile.mkdtemp(prefix="read_", dir=ROOT / "build"))
    (folder / "read.sp").write_text(deck(folder, entry, temp, addresses, cells, args.size))
    run = ngspice.run(folder / "read.sp")
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "read_waves.txt").exists():
        raise SystemExit(f"ngspice failed, see {folder / 'run.log'}")

    time, waves = read_post.load_waves(folder / "read_waves.txt")
    meta = read_post.load_meta(folder / "read_meta.txt")
    result, lines = read_post.figures(time, waves, meta, words, addresses)
    print(lines[-1].split(", ripple")[0])
    source = ("extracted " + ", ".join(c for c in CELLS if cells[c][1] == "extracted")
              + ", schematic " + ", ".join(c for c in CELLS if cells[c][1] == "schematic"))
    status = "correct" if result["bit_errors"] == 0 else f"{result['bit_errors']} bit errors in the two reads"
    print(f"address {args.address} at {args.corner}, {temp:g} C: word 0x{target:X} expected, "
          f"{status}; access {result['access_ns']:.3f} ns ({source}, clean supply; run in {folder})")
    return 0 if result["bit_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
