import math
import shutil

import numpy as np
import pytest

from tatrom import model
from tatrom.image import ROOT
from tatrom.measure import MeasureError, load_waves

NS = 1e-9
I_ON = 50e-6
CASES = ROOT / "tests" / "cases"


def decay(time, start, tau, initial=I_ON, final=0.0):
    return np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))


def ramp(time, at, low=0.0, high=1.8, width=0.2 * NS):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


TIME = np.arange(0, 16 * NS, 5e-12)
STOP = 12.4 * NS


def expected_settling(initial, start, tau, edge=None, i_on=I_ON):
    """Band exit of a decay to zero from start, against the mean of its last 0.4 ns before STOP."""
    edge = start if edge is None else edge
    first, last = STOP - 0.4 * NS - start, STOP - start
    residue = initial * tau * (math.exp(-first / tau) - math.exp(-last / tau)) / (last - first)
    return start - edge + tau * math.log(initial / (residue + 0.1 * i_on))


# settling

def test_first_order_decay_settles_at_tau_ln_10():
    tau = 1.2 * NS
    current = decay(TIME, 5 * NS, tau)
    settled = model.settling(TIME, current, 5 * NS, STOP, I_ON)
    assert settled == pytest.approx(expected_settling(I_ON, 5 * NS, tau), rel=1e-3)
    assert settled == pytest.approx(tau * math.log(10), rel=0.02)


def test_settling_counts_from_the_start_not_the_edge():
    current = decay(TIME, 5.3 * NS, 1 * NS)
    settled = model.settling(TIME, current, 5.0 * NS, STOP, I_ON)
    assert settled == pytest.approx(expected_settling(I_ON, 5.3 * NS, 1 * NS, edge=5.0 * NS), rel=1e-3)


def test_settling_is_judged_against_the_final_value():
    # a 2 uA residue moves the band, not the step's start
    current = decay(TIME, 5 * NS, 0.5 * NS, final=2e-6)
    settled = model.settling(TIME, current, 5 * NS, STOP, I_ON)
    assert settled == pytest.approx(0.5 * NS * math.log(48e-6 / 5e-6), rel=1e-3)


def test_step_under_half_of_i_on_gives_nan():
    current = decay(TIME, 5 * NS, 1 * NS, initial=0.45 * I_ON)
    assert math.isnan(model.settling(TIME, current, 5 * NS, 12.4 * NS, I_ON))


def test_rising_step_settles_too():
    current = I_ON - decay(TIME, 5 * NS, 0.5 * NS)
    assert model.settling(TIME, current, 5 * NS, STOP, I_ON) == pytest.approx(0.5 * NS * math.log(10), rel=1e-3)


def test_current_still_moving_at_the_end_fails():
    current = decay(TIME, 5 * NS, 0.3 * NS) + ramp(TIME, 12.25 * NS, high=I_ON, width=0.1 * NS)
    with pytest.raises(MeasureError):
        model.settling(TIME, current, 5 * NS, STOP, I_ON)


def test_lag_constant_inverts_the_settling_time():
    tau = 1.6 * NS
    start = 48e-6
    settled = model.settling(TIME, decay(TIME, 5 * NS, tau, initial=start), 5 * NS, STOP, I_ON)
    assert model.lag_constant(settled, start, I_ON, STOP - 5 * NS) == pytest.approx(tau, rel=1e-3)


def test_lag_settling_matches_the_measured_one():
    tau = 1.6 * NS
    settled = model.settling(TIME, decay(TIME, 5 * NS, tau), 5 * NS, STOP, I_ON)
    assert model.lag_settling(tau, I_ON, I_ON, STOP - 5 * NS) == pytest.approx(settled, rel=1e-3)


def test_lag_constant_refuses_a_start_inside_the_band():
    with pytest.raises(MeasureError):
        model.lag_constant(2 * NS, 4e-6, I_ON, 7 * NS)


# error

def test_error_is_a_magnitude():
    assert model.error_pct(2.7, 3.0) == pytest.approx(10.0)
    assert model.error_pct(3.3, 3.0) == pytest.approx(10.0)


def test_error_of_a_missing_figure_is_nan():
    assert math.isnan(model.error_pct(2.7, math.nan))


# block figures

def test_wordline_delays_keep_their_edges():
    waves = {
        "v(wlen)": ramp(TIME, 5 * NS) - ramp(TIME, 15 * NS),
        "v(xarr.wl1_15)": ramp(TIME, 5.2 * NS) - ramp(TIME, 15.35 * NS),
        "v(idle)": 1.8 - ramp(TIME, 5.45 * NS) + ramp(TIME, 15.6 * NS),
    }
    figures = model.wordline_figures(TIME, waves, 1.8)
    assert figures["t_wordline_rise"] == pytest.approx(0.2 * NS, abs=2e-12)
    assert figures["t_wordline_fall"] == pytest.approx(0.35 * NS, abs=2e-12)
    assert figures["t_idle_fall"] == pytest.approx(0.45 * NS, abs=2e-12)
    assert figures["t_idle_rise"] == pytest.approx(0.6 * NS, abs=2e-12)


def latch_waves(time, capacitance, one=22e-6, zero=-23e-6, sink=24e-6):
    lrst = 1.8 - ramp(time, 8.5 * NS) + ramp(time, 14 * NS) - ramp(time, 22.5 * NS)
    sae = ramp(time, 11 * NS) - ramp(time, 14 * NS) + ramp(time, 25 * NS)
    sense = np.full_like(time, 0.9)
    for release, net in ((8.5 * NS, one), (22.5 * NS, zero)):
        after = (time > release) & (time < release + 2 * NS)
        sense[after] += net / capacitance * (time[after] - release)
    net = np.where(time < 14 * NS, one, zero)
    return {"i(vz)": sink + net, "i(vsink)": np.full_like(time, sink), "v(sn)": sense,
            "v(q)": ramp(time, 11.2 * NS) - ramp(time, 14 * NS), "v(sae)": sae, "v(lrst)": lrst}


LATCH_TIME = np.arange(0, 27 * NS, 5e-12)


def test_sense_capacitance_from_the_read_of_a_1():
    figures = model.latch_figures(LATCH_TIME, latch_waves(LATCH_TIME, 40e-15), 1.8)
    assert figures["c_sn"] == pytest.approx(40e-15, rel=1e-3)
    assert figures["t_latch"] == pytest.approx(0.2 * NS, abs=2e-12)
    assert figures["i_sink"] == pytest.approx(24e-6)


def test_sense_capacitance_ignores_the_step_at_release():
    # charge from the reset switch lands while LRST falls, before the slope is taken
    waves = latch_waves(LATCH_TIME, 40e-15)
    waves["v(sn)"] = waves["v(sn)"] + 0.05 * ramp(LATCH_TIME, 8.5 * NS, high=1.0)
    figures = model.latch_figures(LATCH_TIME, waves, 1.8)
    assert figures["c_sn"] == pytest.approx(40e-15, rel=1e-3)


def test_sense_capacitance_ignores_the_read_of_a_0():
    figures = model.latch_figures(LATCH_TIME, latch_waves(LATCH_TIME, 40e-15, zero=-5e-6), 1.8)
    assert figures["c_sn"] == pytest.approx(40e-15, rel=1e-3)


def test_reads_of_the_wrong_sign_fail():
    waves = latch_waves(LATCH_TIME, 40e-15, one=-22e-6, zero=23e-6)
    with pytest.raises(MeasureError):
        model.latch_figures(LATCH_TIME, waves, 1.8)


def test_a_latch_that_reads_the_0_as_1_fails():
    waves = latch_waves(LATCH_TIME, 40e-15)
    waves["v(q)"] = waves["v(q)"] + ramp(LATCH_TIME, 25.2 * NS)
    with pytest.raises(MeasureError):
        model.latch_figures(LATCH_TIME, waves, 1.8)


# files

def test_params_round_trip(tmp_path):
    params = model.read_params(CASES / "model_params_tt.txt")
    path = tmp_path / "params.txt"
    model.write_params(path, params, "test")
    assert model.read_params(path) == pytest.approx(params)


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt"])
def test_bad_params_fail(name):
    with pytest.raises(model.ModelError):
        model.read_params(CASES / name)


def test_missing_params_fail(tmp_path):
    with pytest.raises(OSError):
        model.read_params(tmp_path / "none.txt")


def test_params_are_never_written_as_nan(tmp_path):
    params = model.read_params(CASES / "model_params_tt.txt")
    params["tau_cv"] = math.nan
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "params.txt", params, "test")


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        load_waves(CASES / "model_waves_garbled.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        load_waves(tmp_path / "none.txt")


def test_bench_outside_signoff_fails():
    with pytest.raises(model.ModelError):
        model.Corner(environ={})


# the model in Icarus

def run_model(tmp_path, params):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    events = {"wlen": 5.0 * NS, "lrst": 12.5 * NS, "sae": 15.0 * NS}
    return model.run_model(tmp_path, params, events)


def test_model_settles_as_its_equation(tmp_path):
    params = model.read_params(CASES / "model_params_tt.txt")
    time, waves = run_model(tmp_path, CASES / "model_params_tt.txt")
    rise = 5.0 * NS + params["t_wordline_rise"]
    settled = model.settling(time, waves["i_z"], rise, STOP, params["i_on"])
    start = params["a_cv"] * params["i_idle"]
    expected = params["t_idle_fall"] - params["t_wordline_rise"] + model.lag_settling(
        params["tau_cv"], start, params["i_on"], STOP - 5.0 * NS - params["t_idle_fall"])
    assert settled == pytest.approx(expected, abs=15e-12)
    assert expected == pytest.approx(expected_settling(start, 5.0 * NS + params["t_idle_fall"], params["tau_cv"],
                                                       edge=rise, i_on=params["i_on"]), rel=1e-6)


def test_model_sense_node_integrates_the_net_current(tmp_path):
    params = model.read_params(CASES / "model_params_tt.txt")
    time, waves = run_model(tmp_path, CASES / "model_params_tt.txt")
    held = (time > 5 * NS) & (time < 12.4 * NS)
    assert np.all(waves["v_sn"][held] == 0)
    start, stop = np.searchsorted(time, [13 * NS, 14 * NS])
    rate = (waves["v_sn"][stop] - waves["v_sn"][start]) / (time[stop] - time[start])
    net = np.mean(waves["i_z"][start:stop]) - params["i_sink"]
    assert rate == pytest.approx(net / params["c_sn"], rel=1e-3)
    assert not np.any(waves["q"])


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_missing.txt", "none.txt"])
def test_model_refuses_bad_params(tmp_path, name):
    with pytest.raises(model.ModelError):
        run_model(tmp_path, CASES / name)
