import re

import pytest

from tatrom import timing
from tatrom.stimulus import RIPPLE_DELAY_NS, stimulus


def sources(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}


def edges(line):
    """Midpoints of the edges of a PWL line, in ns, and the level each edge goes to."""
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    points = [(float(t.rstrip("n")), v) for t, v in zip(body[::2], body[1::2])]
    return [((t0 + t1) / 2, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_reads_and_addresses_move_with_the_shift_and_reset_does_not():
    text = stimulus([15, 57], n_wake=48)
    lines = sources(text)
    for name in ["Vread"] + [f"Vaddr{b}" for b in range(6)]:
        assert lines[name].endswith("td={shift}")
    assert "td=" not in lines["Vrst"] and "td=" not in lines["Vpd"] and "td=" not in lines["Vread_ignored"]
    assert edges(lines["Vread"])[0] == (pytest.approx(timing.read_start(0) - 1.5), "{vdd}")


def test_power_down_sources_follow_the_plan():
    plan = timing.power_down_start(48, RIPPLE_DELAY_NS)
    lines = sources(stimulus([15, 57], n_wake=48))
    assert edges(lines["Vpd"]) == [(pytest.approx(plan["pd_fall_ns"]), "0")]
    ignored = edges(lines["Vread_ignored"])
    assert [t for t, v in ignored if v != "{0}"] == [
        pytest.approx(timing.change(plan["read_in_standby_clock"])),
        pytest.approx(timing.change(plan["read_in_wake_clock"]))]
    assert all(v in ("{0}", "{vdd*pd_start}") for _, v in ignored)
    assert "{vdd*pd_start}" in lines["Vpd"]
    text = stimulus([15, 57], n_wake=48)
    assert f"wake_shift={plan['shift_ns']:.3f}n" in text
    assert f"standby_from={plan['standby_from_ns']:.3f}n" in text


def test_a_longer_wake_moves_the_reads_later_by_whole_clocks():
    short = timing.power_down_start(32, RIPPLE_DELAY_NS)
    long = timing.power_down_start(64, RIPPLE_DELAY_NS)
    clocks = (long["shift_ns"] - short["shift_ns"]) / timing.CLOCK_NS
    assert clocks == pytest.approx(round(clocks)) and clocks >= 32 - timing.RIPPLE_NS / timing.CLOCK_NS
