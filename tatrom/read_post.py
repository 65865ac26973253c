"""Figures of the read testbench from its waveforms."""

import argparse
import math
import os
import sys
from pathlib import Path

from tatrom import timing
from tatrom.image import BITS, GROUPS, load_hex, load_order
from tatrom.measure import (MeasureError, average, crossings, first_crossing, largest_departure,
                            load_pairs, load_waves, logic_level, print_figures, value_at, wave)
from tatrom.stimulus import RIPPLE_DELAY_NS, SIZES, size_path, words_of

NS = 1e-9
FLOW_THROUGH_MARGIN_NS = 0.5
RECORD = ("vdd_dc", "sae_count", "reads", "ft", "pd_start", "shift", "ripple_delay",
          "standby_from", "standby_to", "pd_fall")


def load_meta(path):
    meta = load_pairs(path)
    for key in RECORD:
        if key not in meta:
            raise MeasureError(f"{path}: no {key}")
    # records of testbenches that never start in power-down may leave the window out
    if meta["pd_start"] or "standby_window" in meta:
        for key in ("standby_window", "wake_clocks"):
            if key not in meta:
                raise MeasureError(f"{path}: no {key}")
    meta.setdefault("standby_window", 0)
    for key in ("ft", "pd_start", "standby_window"):
        if meta[key] not in (0, 1):
            raise MeasureError(f"{path}: {key} is {meta[key]:g}, not 0 or 1")
    shift = meta["shift"] / NS
    if meta["pd_start"] and shift <= 0:
        raise MeasureError(f"{path}: a power-down start with a shift of {shift:g} ns")
    if not meta["pd_start"] and shift != 0:
        raise MeasureError(f"{path}: a start awake with a shift of {shift:g} ns")
    if abs(shift / timing.CLOCK_NS - round(shift / timing.CLOCK_NS)) > 1e-6:
        raise MeasureError(f"{path}: a shift of {shift:g} ns is no whole number of clocks")
    delay = meta["ripple_delay"] / NS
    if abs(delay - timing.shifted_ripple_delay(RIPPLE_DELAY_NS, shift)) > 0.001:
        raise MeasureError(f"{path}: ripple delay {delay:g} ns does not keep the phase of a "
                           f"{RIPPLE_DELAY_NS:g} ns delay against reads moved by {shift:g} ns")
    check_start(path, meta)
    return meta


def check_start(path, meta):
    """The record's shift, PD fall and standby window are those of the start it names."""
    recorded = {key: meta[key] / NS for key in ("shift", "pd_fall", "standby_from", "standby_to")}
    if meta["standby_window"] and not meta["pd_start"]:
        raise MeasureError(f"{path}: a standby window in a start awake")
    if meta["pd_start"]:
        clocks = meta["wake_clocks"]
        if clocks != round(clocks) or clocks < 1:
            raise MeasureError(f"{path}: wake_clocks is {clocks:g}, not a whole number of clocks")
        plan = timing.power_down_start(int(clocks), RIPPLE_DELAY_NS, bool(meta["standby_window"]))
        expected = {"shift": plan["shift_ns"], "pd_fall": plan["pd_fall_ns"],
                    "standby_from": plan.get("standby_from_ns", 0.0),
                    "standby_to": plan.get("standby_to_ns", 0.0)}
        name = "power-down start with a standby window" if meta["standby_window"] else "short power-down start"
    else:
        expected = {"shift": 0.0, "pd_fall": 0.0, "standby_from": 0.0, "standby_to": 0.0}
        name = "start awake"
    for key, value in expected.items():
        if abs(recorded[key] - value) > 0.001:
            raise MeasureError(f"{path}: {key} of {recorded[key]:g} ns, where a {name} "
                               f"has {value:g} ns")


def shift_ns(meta):
    return meta["shift"] / NS


def sample_time(i, reads, shift=0.0, flow_through=False):
    """DOUT of read i is read just before the next read's output could move it.

    Registered, that is the next read's rise 1, well ahead of its fall k. Flow-through
    opens the output at the next read's rise k, which is rise 1 at k = 1, so the
    sample moves a margin ahead of it.
    """
    t = timing.read_start(i + 1, shift) + timing.CLOCK_NS
    if flow_through:
        t -= FLOW_THROUGH_MARGIN_NS
    return t * NS


def judge_word(time, clock, dout, supply, i, reads, sae_count, expected, previous,
               shift=0.0, flow_through=False):
    """DOUT's word after read i, its wrong and invalid bits, and the access of each bit.

    Registered, the access is the first crossing of each bit that moved. Flow-through,
    DOUT is invalid from rise k until the access, so each bit's access is its last
    crossing before the sample, on bits that moved and on bits that passed through
    the other level on the way.
    """
    start = timing.read_events(i, sae_count, shift)["rise0"] * NS
    edge = first_crossing(time, clock, supply / 2, +1, start - 0.5 * NS, start + 0.5 * NS)
    if math.isnan(edge):
        raise MeasureError(f"read {i}: no clock edge near rise 0")
    sample = sample_time(i, reads, shift, flow_through)
    got = 0
    bad = 0
    invalid = 0
    access = []
    for b in range(BITS):
        want = (expected >> b) & 1
        level = logic_level(value_at(time, dout[b], sample), supply)
        if level is None:
            invalid += 1
        if level != want:
            bad += 1
        if level:
            got |= 1 << b
        if level != want:
            continue
        if flow_through:
            passed = crossings(time, dout[b], supply / 2, 0, start, sample)
            if passed:
                access.append((passed[-1] - edge) / NS)
        elif want != (previous >> b) & 1:
            t = first_crossing(time, dout[b], supply / 2, +1 if want else -1,
                               start, start + timing.READ_NS * NS)
            if not math.isnan(t):
                access.append((t - edge) / NS)
    return {"got": got, "bad": bad, "invalid": invalid, "access": access}


def output_hold(time, clock, dout, supply, events, flow_through=False):
    """DOUT's output hold after the clock edge that changes it, in ns.

    That edge is fall k, or rise k in flow-through. The hold is the first VDD/2
    crossing of any bit in the half cycle after the edge, glitches included, and nan
    where no bit crosses.
    """
    at = (events["sae_rise"] if flow_through else events["dout_edge"]) * NS
    edge = first_crossing(time, clock, supply / 2, +1 if flow_through else -1, at - 0.5 * NS, at + 0.5 * NS)
    if math.isnan(edge):
        raise MeasureError(f"no clock edge near {at / NS:.2f} ns")
    moves = [c for b in range(BITS) for c in crossings(time, dout[b], supply / 2, 0, edge, edge + timing.CLOCK_NS / 2 * NS)]
    return (min(moves) - edge) / NS if moves else math.nan


def standby_current(time, current, meta):
    """Average supply current over the standby window of a power-down start, in uA."""
    if not meta["standby_window"]:
        return math.nan
    start, stop = meta["standby_from"], meta["standby_to"]
    periods = (stop - start) / NS / timing.RIPPLE_NS
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"standby window of {periods:.4f} ripple periods is no whole number")
    if start < meta["ripple_delay"] - 1e-12:
        raise MeasureError("standby window starts before the ripple")
    return average(time, current, start, stop) * 1e6


def early_wordlines(time, wordlines, supply, until):
    """Wordline pulses before the first read, each a READ taken in power-down or wake-up."""
    return sum(len(crossings(time, w, supply / 2, +1, time[0], until)) for w in wordlines)


def q_valid_time(time, q, expected, supply, start, limit):
    """Time from which q stays at the expected level up to limit, searched from start."""
    if logic_level(value_at(time, q, limit), supply) != expected:
        return math.nan
    level = (0.8 if expected else 0.2) * supply
    direction = +1 if expected else -1
    entered = crossings(time, q, level, direction, start, limit)
    return entered[-1] if entered else start


def figures(time, waves, meta, words, order):
    supply = meta["vdd_dc"]
    sae_count = meta["sae_count"]
    reads = int(meta["reads"])
    shift = shift_ns(meta)
    flow_through = bool(meta["ft"])
    ripple_delay = meta["ripple_delay"] / NS
    if reads != len(order):
        raise MeasureError(f"the run made {reads} reads, the order lists {len(order)}")

    clock = wave(waves, "v(clk)")
    dout = [wave(waves, f"v(dout{b})") for b in range(BITS)]
    q = [wave(waves, f"v(xdut.q{b})") for b in range(BITS)]
    x = [wave(waves, f"v(xdut.x{b})") for b in range(BITS)]
    sae = wave(waves, "v(xdut.sae)")
    vclamp = wave(waves, "v(vclamp)")
    current = -wave(waves, "i(vsup)")

    errors = 0
    access = []
    holds = []
    slack = []
    dips = []
    rises = []
    lines = []
    previous = 0
    for i, addr in enumerate(order):
        expected = words[addr]
        events = timing.read_events(i, sae_count, shift)
        start = events["rise0"] * NS
        word = judge_word(time, clock, dout, supply, i, reads, sae_count, expected, previous,
                          shift, flow_through)
        got = word["got"]
        bad = word["bad"]
        holds.append(output_hold(time, clock, dout, supply, events, flow_through))
        access += word["access"]
        for b in range(BITS):
            want = (expected >> b) & 1
            dout_edge = events["dout_edge"] * NS
            valid = q_valid_time(time, q[b], want, supply, events["sae_rise"] * NS - 2 * NS, dout_edge)
            slack.append((dout_edge - valid) / NS if not math.isnan(valid) else -math.inf)
        errors += bad
        # X is judged from the selected wordline's rise at its driver, the earliest
        # point of the row, so cells near the driver count while the standing current
        # is still on
        launch = timing.wordline_launch(i, sae_count, shift) * NS
        wordline = wave(waves, f"v(xdut.wl{addr // 4})")
        open_at = first_crossing(time, wordline, supply / 2, +1, launch, launch + 6 * NS)
        sense_at = first_crossing(time, sae, supply / 2, +1, start, start + timing.READ_NS * NS)
        if math.isnan(open_at) or math.isnan(sense_at):
            raise MeasureError(f"read {i}: wordline rise or SAE rise not found")
        # X below VCLAMP on bits that read 1, above it on bits that read 0
        read_dips = [largest_departure(time, x[b], vclamp, open_at, sense_at, -1)
                     for b in range(BITS) if (expected >> b) & 1]
        read_rises = [largest_departure(time, x[b], vclamp, open_at, sense_at, +1)
                      for b in range(BITS) if not (expected >> b) & 1]
        dips += read_dips
        rises += read_rises
        dip = max(read_dips) * 1e3 if read_dips else math.nan
        rise = max(read_rises) * 1e3 if read_rises else math.nan
        phases = timing.ripple_phases(ripple_delay, reads, sae_count, shift)[i]
        near = ", ".join(f"{name} {phases[(name, +1)]:+.2f}/{phases[(name, -1)]:+.2f}"
                         for name in ("rise0", "lrst_fall", "sae_rise", "dout_edge"))
        lines.append(f"read {i:2d} address {addr:2d}: expected 0x{expected:X}, got 0x{got:X}, "
                     f"{bad} bad bits, X dip {dip:.1f} mV rise {rise:.1f} mV, ripple edges rising/falling ns from {near}")
        previous = expected

    wordlines = [wave(waves, f"v(xdut.wl{r})") for r in range(len(words) // GROUPS)]
    early = early_wordlines(time, wordlines, supply, timing.read_start(0, shift) * NS)
    if early:
        lines.append(f"{early} wordline pulses before the first read: a READ was taken in power-down "
                     f"or wake-up, counted as {BITS} bit errors each")
    errors += BITS * early
    if meta["pd_start"] and "v(xdut.wake)" in waves:
        falls = crossings(time, waves["v(xdut.wake)"], supply / 2, -1, meta["pd_fall"], time[-1])
        if falls:
            lines.append(f"WAKE falls {(falls[0] - meta['pd_fall']) / NS:.2f} ns after PD, "
                         f"{(timing.read_start(0, shift) * NS - falls[0]) / NS:.2f} ns ahead of the first read")

    window = (timing.read_start(0, shift) * NS, timing.read_start(reads, shift) * NS)
    idd = average(time, current, *window) * 1e3
    result = {
        "bit_errors": errors,
        "access_ns": max(access) if access else math.nan,
        "dout_hold_ns": min((h for h in holds if not math.isnan(h)), default=math.nan),
        "idd_ma": idd,
        "q_slack_ns": min(slack),
        "x_dip_mv": max(dips) * 1e3 if dips else math.nan,
        "x_rise_mv": max(rises) * 1e3 if rises else math.nan,
        "ripple_phase_worst_ns": timing.phase_coverage(ripple_delay, reads, sae_count, shift),
        "standby_clocked_ua": standby_current(time, current, meta),
        "start_shift_ns": shift,
    }
    return result, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--size", choices=SIZES, default="256")
    parser.add_argument("--image", help="the size's own image unless given")
    parser.add_argument("--order", help="the size's own read order unless given")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    words = words_of(args.size)
    try:
        time, waves = load_waves(folder / "read_waves.txt")
        meta = load_meta(folder / "read_meta.txt")
        image = load_hex(args.image or size_path(args.size, "image"), words)
        order = load_order(args.order or size_path(args.size, "order"), words)
        result, lines = figures(time, waves, meta, image, order)
    except (OSError, MeasureError, ValueError) as error:
        print(f"read_post: {error}", file=sys.stderr)
        return 1
    print_figures(lines, result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
