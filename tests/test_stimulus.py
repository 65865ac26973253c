import re
import subprocess

import pytest

from tatrom import read_post, timing
from tatrom.image import ROOT, read_order
from tatrom.stimulus import RIPPLE_DELAY_NS, stimulus


def sources(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}


def edges(line):
    """Midpoints of the edges of a PWL line, in ns, and the level each edge goes to."""
    body = re.search(r"pwl\(([^)]*)\)", line).group(1).split()
    points = [(float(t.rstrip("n")), v) for t, v in zip(body[::2], body[1::2])]
    return [((t0 + t1) / 2, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_reads_and_addresses_move_with_the_shift_and_reset_does_not():
    text = stimulus([15, 57], n_wake=48)
    lines = sources(text)
    for name in ["Vread"] + [f"Vaddr{b}" for b in range(6)]:
        assert lines[name].endswith("td={shift}")
    assert "td=" not in lines["Vrst"]
    for name in ("Vpd", "Vread_ignored"):
        assert lines[name].endswith("td={pd_start*(shift-short_shift)}")
    assert edges(lines["Vread"])[0] == (pytest.approx(timing.read_start(0) - 1.5), "{vdd}")


def parameters(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(".param "):
            for pair in line.split()[1:]:
                name, value = pair.split("=")
                found[name] = value
    return found


@pytest.mark.parametrize("window", [True, False])
def test_power_down_sources_follow_each_plan(window):
    plan = timing.power_down_start(48, RIPPLE_DELAY_NS, window)
    short = timing.power_down_start(48, RIPPLE_DELAY_NS, standby_window=False)
    text = stimulus([15, 57], n_wake=48)
    lines = sources(text)
    # the deck's td moves the short start's sources by the difference of the shifts
    moved = plan["shift_ns"] - short["shift_ns"]
    assert [(t + moved, v) for t, v in edges(lines["Vpd"])] == [(pytest.approx(plan["pd_fall_ns"]), "0")]
    ignored = edges(lines["Vread_ignored"])
    assert [t + moved for t, v in ignored if v != "{0}"] == [
        pytest.approx(timing.change(plan["read_in_standby_clock"])),
        pytest.approx(timing.change(plan["read_in_wake_clock"]))]
    assert all(v in ("{0}", "{vdd*pd_start}") for _, v in ignored)
    assert "{vdd*pd_start}" in lines["Vpd"]
    prefix = "window" if window else "short"
    found = parameters(text)
    assert found[f"{prefix}_shift"] == f"{plan['shift_ns']:.3f}n"
    assert found[f"{prefix}_pd_fall"] == f"{plan['pd_fall_ns']:.3f}n"
    if window:
        assert found["standby_from"] == f"{plan['standby_from_ns']:.3f}n"
        assert found["standby_to"] == f"{plan['standby_to_ns']:.3f}n"


def test_both_plans_are_in_the_file():
    found = parameters(stimulus([15, 57], n_wake=40))
    assert found["window_shift"] == "320.000n" and found["window_pd_fall"] == "128.600n"
    assert found["short_shift"] == "220.000n" and found["short_pd_fall"] == "28.600n"
    assert found["standby_from"] == "40.000n" and found["standby_to"] == "116.923n"


def test_a_longer_wake_moves_the_reads_later_by_whole_clocks():
    short = timing.power_down_start(32, RIPPLE_DELAY_NS)
    long = timing.power_down_start(64, RIPPLE_DELAY_NS)
    clocks = (long["shift_ns"] - short["shift_ns"]) / timing.CLOCK_NS
    assert clocks == pytest.approx(round(clocks)) and clocks >= 32 - timing.RIPPLE_NS / timing.CLOCK_NS


def deck_start(folder, vdd, ripple_dc, extra=""):
    """The read testbench's parameters, stimulus and record, without the circuit, run in ngspice."""
    bench = (ROOT / "benches" / "read.sp").read_text().splitlines()
    kept = [line for line in bench if line.startswith((".param", ".csparam"))]
    record = [line for line in bench if line.startswith("echo ") and "read_meta.txt" in line]
    (folder / "stimulus.spice").write_text(stimulus(read_order()))
    deck = ["* read testbench start", f".param vdd={vdd} ripple_dc={ripple_dc}", ".include stimulus.spice",
            *kept, extra, ".control", "tran 0.1n 360n",
            f"meas tran pd_fall when v(pd)={vdd / 2} fall=1",
            f"meas tran ignored_first when v(read)={vdd / 2} rise=1",
            f"meas tran ignored_second when v(read)={vdd / 2} rise=2",
            *record, ".endc", ".end"]
    (folder / "start.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "start.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(pd_fall|ignored_first|ignored_second)\s+=\s+(\S+)", run.stdout, re.M))
    return {name: float(value) * 1e9 for name, value in found.items()}, read_post.load_meta(folder / "read_meta.txt")


@pytest.mark.parametrize("vdd, ripple_dc, extra, window", [
    (1.8, 0.0, "", True),
    (1.62, 0.05, "", False),
    (1.98, -0.05, "", False),
    (1.8, 0.0, ".param standby_window=0", False),
    (1.62, 0.05, ".param standby_window=1", True)])
def test_the_deck_picks_its_start_from_the_supply(tmp_path, vdd, ripple_dc, extra, window):
    plan = timing.power_down_start(timing.wake_clocks(), RIPPLE_DELAY_NS, window)
    measured, meta = deck_start(tmp_path, vdd, ripple_dc, extra)
    assert meta["pd_start"] == 1 and meta["standby_window"] == int(window)
    assert meta["shift"] * 1e9 == pytest.approx(plan["shift_ns"], abs=1e-3)
    assert measured["pd_fall"] == pytest.approx(plan["pd_fall_ns"], abs=0.01)
    assert measured["ignored_first"] == pytest.approx(timing.change(plan["read_in_standby_clock"]), abs=0.01)
    assert measured["ignored_second"] == pytest.approx(timing.change(plan["read_in_wake_clock"]), abs=0.01)
    if window:
        assert meta["standby_from"] * 1e9 == pytest.approx(plan["standby_from_ns"], abs=1e-3)
    else:
        assert meta["standby_from"] == 0 and meta["standby_to"] == 0


def test_a_clean_supply_starts_awake(tmp_path):
    measured, meta = deck_start(tmp_path, 1.8, 0.0, ".param ripple_pp=0")
    assert meta["pd_start"] == 0 and meta["standby_window"] == 0 and meta["shift"] == 0
    assert "pd_fall" not in measured
    assert measured["ignored_first"] == pytest.approx(timing.change(timing.FIRST_READ_CLOCK), abs=0.01)
