"""Standby current of the macro in power-down with the clock stopped."""

import argparse
import math
import os
import sys
from pathlib import Path

from tatrom.image import load_hex
from tatrom.measure import (MeasureError, average, crossings, first_crossing, load_pairs, load_waves,
                            print_figures, value_at, wave)
from tatrom.stimulus import SIZES, size_path, words_of

NS = 1e-9
RECORD = ("vdd_dc", "pd_rise", "t_stop", "window", "zero_address")
# the last window counts as leakage only if the one before it is this close
SETTLED_FRACTION = 0.05
SETTLED_FLOOR_UA = 0.02
CASES = (("idle", "vidle"), ("read", "vread"))


def load_meta(path):
    meta = load_pairs(path)
    for key in RECORD:
        if key not in meta:
            raise MeasureError(f"{path}: no {key}")
    if meta["t_stop"] - 2 * meta["window"] <= meta["pd_rise"]:
        raise MeasureError(f"{path}: two windows of {meta['window'] / NS:g} ns do not fit after PD")
    return meta


def settled_current(time, current, stop, window):
    """Average current over the last window, and over the window before it, in uA."""
    last = average(time, current, stop - window, stop) * 1e6
    before = average(time, current, stop - 2 * window, stop - window) * 1e6
    return last, before


def is_settled(last, before):
    return abs(last - before) <= max(SETTLED_FRACTION * abs(last), SETTLED_FLOOR_UA)


def figures(time, waves, meta, words):
    address = int(meta["zero_address"])
    if address != meta["zero_address"] or not 0 <= address < len(words):
        raise MeasureError(f"address {meta['zero_address']:g} is not an address of the image")
    if words[address] != 0x0:
        raise MeasureError(f"address {address} holds 0x{words[address]:X}, not 0x0")
    supply = meta["vdd_dc"]
    pd_rise = meta["pd_rise"]
    pd_at = first_crossing(time, wave(waves, "v(pd)"), supply / 2, +1, pd_rise - 1 * NS, pd_rise + 1 * NS)
    if math.isnan(pd_at):
        raise MeasureError("PD does not rise where the record says")

    # PD itself pulls LRST low, so a fall after PD's crossing is no read in progress
    lrst = wave(waves, "v(xread.lrst)")
    falls = crossings(time, lrst, supply / 2, -1, pd_at - 5 * NS, pd_at)
    if not falls or value_at(time, lrst, pd_at) > supply / 2:
        raise MeasureError("LRST of the read case does not fall in the 5 ns before PD")
    if value_at(time, wave(waves, "v(xread.sae)"), pd_at) > supply / 2:
        raise MeasureError("SAE of the read case is high before PD")

    result = {}
    lines = [f"read: LRST falls {(pd_at - falls[-1]) / NS:.2f} ns before PD"]
    for case, source in CASES:
        current = -wave(waves, f"i({source})")
        last, before = settled_current(time, current, meta["t_stop"], meta["window"])
        settled = is_settled(last, before)
        lines.append(f"{case}: {last:.4f} uA over the last {meta['window'] / NS:g} ns, {before:.4f} uA "
                     f"over the window before{'' if settled else ', not settled'}")
        result[f"standby_{case}_ua"] = last if settled else math.nan
    result["standby_ua"] = max(result["standby_idle_ua"], result["standby_read_ua"])
    if any(math.isnan(v) for v in result.values()):
        result["standby_ua"] = math.nan
    return result, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--size", choices=SIZES, default="256")
    parser.add_argument("--image", help="the size's own image unless given")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        time, waves = load_waves(folder / "standby_waves.txt")
        meta = load_meta(folder / "standby_meta.txt")
        words = load_hex(args.image or size_path(args.size, "image"), words_of(args.size))
        result, lines = figures(time, waves, meta, words)
    except (OSError, MeasureError, ValueError) as error:
        print(f"standby_post: {error}", file=sys.stderr)
        return 1
    print_figures(lines, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
