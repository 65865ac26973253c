#!/usr/bin/env python3
"""Supply current of the sequencer alone under a read run's stimulus.

Takes the deck of a read run as the sign-off wrote it (run.sp beside its
read_meta.txt), keeps its models, netlists, sources and DOUT loads, and replaces
the macro by the routed sequencer alone: each analog input of the macro becomes
the flow's port load (set_load in flow/constraint.sdc), and Q carries each read's
word from 0.5 ns after SAE's rise until SAE falls. It prints the average supply
current over the window of the read run's idd_ma, so that the two compare.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tatrom import ngspice, timing  # noqa: E402
from tatrom.image import load_hex  # noqa: E402
from tatrom.measure import average, load_waves  # noqa: E402
from tatrom.read_post import load_meta, load_order  # noqa: E402

# port loads in F, as flow/constraint.sdc gives them to the flow
LOADS = {**{f"CSEL{b}": 40e-15 for b in range(4)}, **{f"ROW{b}": 10e-15 for b in range(4)},
         "WLEN": 10e-15, "SAE": 20e-15, "LRST": 20e-15, "WAKE": 10e-15}
Q_DELAY_NS = 0.5


def q_sources(meta, words, order):
    """One PWL source per Q bit: the word read from SAE's rise plus 0.5 ns to SAE's fall."""
    supply = meta["vdd_dc"]
    shift = meta["shift"] * 1e9
    sources = []
    for b in range(4):
        points = ["0 0"]
        for i, addr in enumerate(order):
            if not (words[addr] >> b) & 1:
                continue
            rise = timing.read_events(i, meta["sae_count"], shift)["sae_rise"] + Q_DELAY_NS
            fall = rise - Q_DELAY_NS + timing.CLOCK_NS
            points += [f"{rise:.3f}n 0", f"{rise + 0.1:.3f}n {supply}", f"{fall:.3f}n {supply}",
                       f"{fall + 0.1:.3f}n 0"]
        sources.append(f"VQ{b} Q{b} VSS pwl({' '.join(points)})")
    return sources


def sequencer_deck(deck, meta, words, order):
    head, rest = deck.split("\n.subckt tatrom ", 1)
    ports, body = rest.split("\n", 1)
    body, top = body.split("\n.ends", 1)
    seq = [line for line in body.splitlines() if line.upper().startswith("XSEQ ")]
    if len(seq) != 1:
        raise SystemExit("the deck's macro has no single XSEQ line")
    macro = [f".subckt tatrom {ports}", seq[0], *q_sources(meta, words, order),
             *(f"Cl{net} {net} VSS {farad}" for net, farad in LOADS.items()), ".ends"]
    top = top.split("\n", 1)[1]
    top = re.sub(r"^\.save .*\n", "", top, flags=re.M)
    top = re.sub(r"^\.control\n.*?^\.endc\n", ".control\ntran 0.5n $&t_stop\nset wr_singlescale\n"
                 "set wr_vecnames\nwrdata sequencer_waves.txt i(vsup)\n.endc\n", top, flags=re.S | re.M)
    return "\n".join([head, *macro, top])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a read run: run.sp, cells.spice, read_meta.txt")
    parser.add_argument("--out", type=Path, required=True, help="folder for the sequencer's deck and log")
    parser.add_argument("--image", default=ROOT / "data" / "image.hex")
    parser.add_argument("--order", default=ROOT / "data" / "read_order.txt")
    args = parser.parse_args(argv)

    meta = load_meta(args.run / "read_meta.txt")
    if meta["pd_start"]:
        raise SystemExit("take a read run with the awake start (the clean or k = 1 runs)")
    order = load_order(args.order)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "cells.spice").write_text((args.run / "cells.spice").read_text())
    deck = args.out / "run.sp"
    deck.write_text(sequencer_deck((args.run / "run.sp").read_text(), meta, load_hex(args.image), order))
    result = ngspice.run(deck)
    (args.out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed (exit {result.returncode}), see {args.out / 'run.log'}")
    time, waves = load_waves(args.out / "sequencer_waves.txt")
    shift = meta["shift"] * 1e9
    window = (timing.read_start(0, shift) * 1e-9, timing.read_start(len(order), shift) * 1e-9)
    print(f"sequencer_idd_ma = {average(time, -waves['i(vsup)'], *window) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
