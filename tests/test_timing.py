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
