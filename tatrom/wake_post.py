"""Wake-up time from PD's fall until VBP and every clamp gate have settled."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tatrom.measure import MeasureError, average, crossings, load_pairs, load_waves, print_figures, wave

NS = 1e-9
RECORD = ("vdd_dc", "pd_fall", "t_stop", "average")
NODES = (("vbp", "v(xdut.vbp)"), ("gc0", "v(xdut.xcv0.gc)"), ("gc1", "v(xdut.xcv1.gc)"),
         ("gc2", "v(xdut.xcv2.gc)"), ("gc3", "v(xdut.xcv3.gc)"), ("gc_ref", "v(xdut.xcvr.gc)"))
BAND = 0.01
# the settled value is trusted only if the average before it lies well inside the band
DRIFT_OF_BAND = 0.25


def load_meta(path):
    meta = load_pairs(path)
    for key in RECORD:
        if key not in meta:
            raise MeasureError(f"{path}: no {key}")
    if meta["t_stop"] - 2 * meta["average"] <= meta["pd_fall"]:
        raise MeasureError(f"{path}: the run ends before two averaging windows after PD's fall")
    return meta


def settling_time(time, values, start, stop, window):
    """Settled value (average of the last window), and the last time values lie outside 1% of it.

    Returns nan for the time when the window before the last has not settled within a
    quarter of the band, because the run then ends before the node has settled.
    """
    final = average(time, values, stop - window, stop)
    before = average(time, values, stop - 2 * window, stop - window)
    band = BAND * abs(final)
    if band == 0 or abs(before - final) > DRIFT_OF_BAND * band:
        return final, math.nan
    inside = (time >= start) & (time <= stop)
    outside = np.abs(values - final) > band
    late = np.nonzero(outside & inside)[0]
    if late.size == 0:
        return final, start
    i = late[-1]
    if i + 1 >= time.size:
        return final, math.nan
    # where the node enters the band for the last time, between samples i and i+1
    level = final + band if values[i] > final else final - band
    entered = crossings(time[i:i + 2], values[i:i + 2], level)
    return final, entered[0] if entered else time[i + 1]


def figures(time, waves, meta):
    supply = meta["vdd_dc"]
    fall = crossings(time, wave(waves, "v(pd)"), supply / 2, -1, meta["pd_fall"] - 1 * NS,
                     meta["pd_fall"] + 1 * NS)
    if not fall:
        raise MeasureError("PD does not fall where the record says")
    start = fall[0]
    result = {}
    lines = []
    times = {}
    for name, vector in NODES:
        final, settled = settling_time(time, wave(waves, vector), start, meta["t_stop"], meta["average"])
        times[name] = (settled - start) / NS
        result[f"{name}_settled_v"] = final
        lines.append(f"{name} ({vector}): settles at {final:.4f} V, within 1% from {times[name]:.1f} ns "
                     f"after PD's fall")
    if any(math.isnan(t) for t in times.values()):
        result["wake_ns"] = math.nan
        lines.append("not every node settled before the run ended")
    else:
        slowest = max(times, key=times.get)
        result["wake_ns"] = times[slowest]
        lines.append(f"slowest node: {slowest} ({dict(NODES)[slowest]})")
    return result, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        time, waves = load_waves(folder / "wake_waves.txt")
        meta = load_meta(folder / "wake_meta.txt")
        result, lines = figures(time, waves, meta)
    except (OSError, MeasureError, ValueError) as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    print_figures(lines, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
