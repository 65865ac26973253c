import pytest

from tatrom import timing
from tatrom.stimulus import RIPPLE_DELAY_NS


def test_read_events_at_k2():
    events = timing.read_events(0, 2)
    start = events["rise0"]
    assert events["lrst_fall"] - start == pytest.approx(7.5)
    assert events["sae_rise"] - start == pytest.approx(10.0)
    assert events["dout_edge"] - start == pytest.approx(12.5)


def test_k0_is_taken_as_1():
    assert timing.read_events(3, 0) == timing.read_events(3, 1)


def test_reads_every_40_ns():
    assert timing.read_start(5) - timing.read_start(4) == pytest.approx(40.0)


def test_ripple_edges_alternate_and_space_by_half_period():
    edges = timing.ripple_edges(2.0, 200.0)
    assert [p for _, p in edges[:4]] == [1, -1, 1, -1]
    assert edges[1][0] - edges[0][0] == pytest.approx(38.4615, abs=1e-3)
    assert edges[0][0] == pytest.approx(2.5)


def test_chosen_ripple_delay_is_the_best_phase():
    delay, worst = timing.best_ripple_delay(16)
    assert RIPPLE_DELAY_NS == pytest.approx(delay)
    assert timing.phase_coverage(RIPPLE_DELAY_NS, 16) == pytest.approx(worst)


@pytest.mark.xfail(strict=True, reason="sixteen continuous 40 ns reads against 38.46 ns ripple edges "
                   "step the phase of one polarity by 3.08 ns, so the best phase leaves an event 1.25 ns "
                   "from its nearest edge; the 0.5 ns of the review finding cannot be met")
def test_ripple_edges_of_both_polarities_within_half_ns_of_every_event():
    assert timing.phase_coverage(RIPPLE_DELAY_NS, 16) <= 0.5


def test_phase_coverage_sees_a_badly_placed_ripple():
    assert timing.phase_coverage(RIPPLE_DELAY_NS + 10.0, 16) > timing.phase_coverage(RIPPLE_DELAY_NS, 16)


def test_wordline_rises_two_cycles_ahead_of_sense_enable():
    for k in range(0, 8):
        launch = timing.wordline_launch(0, k)
        sae = timing.read_events(0, k)["sae_rise"]
        start = timing.read_events(0, k)["rise0"]
        if k <= 2:
            assert launch == pytest.approx(start)
        else:
            assert sae - launch == pytest.approx(2 * timing.CLOCK_NS)
    assert timing.wordline_launch(1, 7) - timing.wordline_launch(0, 7) == pytest.approx(timing.READ_NS)


def test_wake_clocks_come_from_the_rtl(tmp_path):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text("module sequencer;\n    localparam int N_WAKE = 52;\nendmodule\n")
    assert timing.wake_clocks(rtl) == 52
    rtl.write_text("module sequencer;\n    localparam N_WAKE = 52;\nendmodule\n")
    with pytest.raises(ValueError):
        timing.wake_clocks(rtl)
    rtl.write_text("localparam int N_WAKE = 52;\nlocalparam int N_WAKE = 40;\n")
    with pytest.raises(ValueError):
        timing.wake_clocks(rtl)
    with pytest.raises(OSError):
        timing.wake_clocks(tmp_path / "missing.sv")


@pytest.mark.parametrize("window", [True, False])
@pytest.mark.parametrize("n_wake", [20, 48, 64])
def test_power_down_start_plan(n_wake, window):
    plan = timing.power_down_start(n_wake, RIPPLE_DELAY_NS, window)
    clocks = plan["shift_ns"] / timing.CLOCK_NS
    assert clocks == pytest.approx(round(clocks))
    ignored = timing.change(plan["read_in_standby_clock"])
    assert timing.RESET_RELEASE_NS + timing.EDGE_NS < ignored - timing.EDGE_NS / 2
    assert ignored < plan["pd_fall_ns"]
    # PD falls 1 ns after a falling clock edge
    assert (plan["pd_fall_ns"] - timing.fall(0) - 1.0) % timing.CLOCK_NS == pytest.approx(0.0, abs=1e-9)
    synchronised = round((plan["pd_fall_ns"] - 1.0 - timing.fall(0)) / timing.CLOCK_NS) + timing.SYNC_CLOCKS
    assert synchronised < plan["read_in_wake_clock"] < plan["accept_clock"]
    assert plan["accept_clock"] == synchronised + n_wake + timing.ACCEPT_AFTER_WAKE_CLOCKS
    assert timing.read_start(0, plan["shift_ns"]) == pytest.approx(timing.rise(plan["accept_clock"]))


@pytest.mark.parametrize("n_wake", [20, 48, 64])
def test_the_standby_window_is_one_ripple_period_ahead_of_the_ignored_read(n_wake):
    plan = timing.power_down_start(n_wake, RIPPLE_DELAY_NS)
    assert plan["standby_to_ns"] - plan["standby_from_ns"] == pytest.approx(timing.RIPPLE_NS)
    assert plan["standby_from_ns"] >= max(timing.STANDBY_SETTLE_NS, plan["ripple_delay_ns"])
    assert plan["standby_to_ns"] < timing.change(plan["read_in_standby_clock"]) - timing.EDGE_NS / 2


def test_power_down_start_at_40_wake_clocks():
    window = timing.power_down_start(40, RIPPLE_DELAY_NS)
    short = timing.power_down_start(40, RIPPLE_DELAY_NS, standby_window=False)
    assert window["pd_fall_ns"] == pytest.approx(128.6)
    assert window["shift_ns"] == pytest.approx(320.0)
    assert window["standby_from_ns"] == pytest.approx(40.0)
    # RST_N is taken at rise 3, READ is ignored at rise 4 and PD falls after fall 5
    assert short["read_in_standby_clock"] == 4
    assert short["pd_fall_ns"] == pytest.approx(28.6)
    assert short["read_in_wake_clock"] == 27
    assert short["accept_clock"] == 48
    assert short["shift_ns"] == pytest.approx(220.0)
    assert short["ripple_delay_ns"] == pytest.approx(220.08 - 2 * timing.RIPPLE_NS)
    assert "standby_from_ns" not in short and "standby_to_ns" not in short


@pytest.mark.parametrize("n_wake", [20, 48, 64])
def test_both_starts_hold_the_same_clocks_ahead_of_the_first_read(n_wake):
    window = timing.power_down_start(n_wake, RIPPLE_DELAY_NS)
    short = timing.power_down_start(n_wake, RIPPLE_DELAY_NS, standby_window=False)
    moved = window["shift_ns"] - short["shift_ns"]
    assert 0 < moved and moved / timing.CLOCK_NS == pytest.approx(round(moved / timing.CLOCK_NS))
    assert window["pd_fall_ns"] - short["pd_fall_ns"] == pytest.approx(moved)
    for key in ("read_in_standby_clock", "read_in_wake_clock", "accept_clock"):
        assert (window[key] - short[key]) * timing.CLOCK_NS == pytest.approx(moved)


@pytest.mark.parametrize("window", [True, False])
@pytest.mark.parametrize("n_wake", [20, 48, 64])
def test_power_down_start_keeps_the_ripple_phase(n_wake, window):
    plan = timing.power_down_start(n_wake, RIPPLE_DELAY_NS, window)
    shifted = timing.ripple_phases(plan["ripple_delay_ns"], 16, 2, plan["shift_ns"])
    awake = timing.ripple_phases(RIPPLE_DELAY_NS, 16, 2)
    for row, reference in zip(shifted, awake):
        for key in reference:
            assert row[key] == pytest.approx(reference[key], abs=1e-6)
    assert timing.phase_coverage(plan["ripple_delay_ns"], 16, 2, plan["shift_ns"]) == pytest.approx(
        timing.phase_coverage(RIPPLE_DELAY_NS, 16))


def test_a_shift_without_the_ripple_delay_loses_the_phase():
    plan = timing.power_down_start(48, RIPPLE_DELAY_NS)
    assert timing.phase_coverage(RIPPLE_DELAY_NS, 16, 2, plan["shift_ns"]) != pytest.approx(
        timing.phase_coverage(RIPPLE_DELAY_NS, 16), abs=0.05)
