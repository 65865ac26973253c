import math

import numpy as np
import pytest

from tatrom import read_post, timing
from tatrom.image import ROOT, load_hex, load_order
from tatrom.measure import MeasureError, average, crossings, largest_departure, load_waves
from tatrom.stimulus import RIPPLE_DELAY_NS, size_path, words_of

SUPPLY = 1.8


def names_of(size="256"):
    return (["v(clk)"] + [f"v(dout{b})" for b in range(4)] + ["i(vsup)", "v(vclamp)"]
            + [f"v(xdut.q{b})" for b in range(4)] + ["v(xdut.sae)", "v(xdut.idle)"]
            + [f"v(xdut.x{b})" for b in range(4)] + [f"v(xdut.wl{r})" for r in range(words_of(size) // 4)])


NAMES = names_of()


def ramp(time, at, width=0.2, low=0.0, high=SUPPLY):
    """A step centred on at (ns) with a linear edge of width ns."""
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def pulse(time, up, down):
    return ramp(time, up) - ramp(time, down)


def words_and_order(size="256"):
    if size != "256":
        # the first two reads of the size's own order, 0x0 then 0xF
        words = load_hex(size_path(size, "image"), words_of(size))
        return words, load_order(size_path(size, "order"), words_of(size))[:2]
    words = load_hex(ROOT / "data" / "image.hex")
    zero = words.index(0x0)
    ones = words.index(0xF)
    return words, [zero, ones]


def awake_meta(reads=2, sae_count=2, ft=0):
    return (f"vdd_dc 1.8\nsae_count {sae_count}\nreads {reads}\nft {ft}\npd_start 0\nshift 0\n"
            f"ripple_delay {RIPPLE_DELAY_NS * 1e-9}\nstandby_from 0\nstandby_to 0\npd_fall 0\n")


def power_down_meta(plan, reads=2, n_wake=48):
    delay = timing.shifted_ripple_delay(RIPPLE_DELAY_NS, plan["shift_ns"])
    window = "standby_from_ns" in plan
    return (f"vdd_dc 1.8\nsae_count 2\nreads {reads}\nft 0\npd_start 1\nstandby_window {int(window)}\n"
            f"shift {plan['shift_ns'] * 1e-9}\nripple_delay {delay * 1e-9}\n"
            f"standby_from {plan.get('standby_from_ns', 0) * 1e-9}\n"
            f"standby_to {plan.get('standby_to_ns', 0) * 1e-9}\npd_fall {plan['pd_fall_ns'] * 1e-9}\n"
            f"wake_clocks {n_wake}\n")


def synthetic(access=(12.9, 13.4, 13.1, 12.7), q_at=(0.5, 0.5, 0.5, 0.5), stuck_bit=None, dip_mv=20.0,
              shift=0.0, size="256"):
    time = np.arange(0, timing.stop_time(2, shift) + 0.001, 0.01)
    phase = np.mod(time, timing.CLOCK_NS)
    clock = SUPPLY * np.clip(np.where(phase < 2.5, phase / 0.2, (2.7 - phase) / 0.2), 0, 1)
    waves = {"v(clk)": clock}
    start = timing.read_start(1, shift)
    events = timing.read_events(1, 2, shift)
    for b in range(4):
        dout = ramp(time, start + access[b])
        if stuck_bit == b:
            dout = np.zeros_like(time)
        waves[f"v(dout{b})"] = dout
        waves[f"v(xdut.q{b})"] = pulse(time, events["sae_rise"] + q_at[b], events["sae_rise"] + 5.0)
        waves[f"v(xdut.x{b})"] = np.full_like(time, 0.3)
    waves["v(xdut.x2)"] = waves["v(xdut.x2)"] - dip_mv * 1e-3 * pulse(time, start + 3.0, start + 3.5) / SUPPLY
    # an excursion after SAE is outside the window and must not count
    waves["v(xdut.x1)"] = waves["v(xdut.x1)"] - 0.09 * pulse(time, start + 16.0, start + 16.5) / SUPPLY
    waves["i(vsup)"] = np.full_like(time, -0.6e-3)
    waves["v(vclamp)"] = np.full_like(time, 0.3)
    sae = np.zeros_like(time)
    idle = np.full_like(time, SUPPLY)
    for i in range(2):
        e = timing.read_events(i, 2, shift)
        sae += pulse(time, e["sae_rise"], e["sae_rise"] + 5.0)
        idle -= pulse(time, e["rise0"] + 1.5, e["rise0"] + 13.0)
    waves["v(xdut.sae)"] = sae
    waves["v(xdut.idle)"] = idle
    for r in range(words_of(size) // 4):
        waves[f"v(xdut.wl{r})"] = np.zeros_like(time)
    words, order = words_and_order(size)
    for i, address in enumerate(order):
        e = timing.read_events(i, 2, shift)
        waves[f"v(xdut.wl{address // 4})"] += pulse(time, e["rise0"] + 1.0, e["dout_edge"])
    return time * 1e-9, waves


def write(folder, time, waves, names=NAMES, meta=None):
    meta = awake_meta() if meta is None else meta
    columns = [time] + [waves[n] for n in names]
    with open(folder / "read_waves.txt", "w") as handle:
        handle.write(" ".join(["time"] + list(names)) + "\n")
        np.savetxt(handle, np.column_stack(columns))
    (folder / "read_meta.txt").write_text(meta)


def run(folder, capsys, size="256"):
    words, order = words_and_order(size)
    order_file = folder / "order.txt"
    order_file.write_text("".join(f"{a}\n" for a in order))
    code = read_post.main(["--dir", str(folder), "--order", str(order_file), "--size", size])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


def test_known_answer(tmp_path, capsys):
    write(tmp_path, *synthetic())
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(13.4, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(0.6, rel=1e-3)
    assert figures["x_dip_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["x_rise_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["q_slack_ns"] == pytest.approx(2.5 - 0.5 - 0.06, abs=0.03)


def test_output_hold_is_the_first_move_after_fall_k(tmp_path, capsys):
    # the bits move 12.7 to 13.4 ns after rise 0, and fall k is 12.5 ns after it
    write(tmp_path, *synthetic())
    assert run(tmp_path, capsys)[1]["dout_hold_ns"] == pytest.approx(0.2, abs=0.02)


def test_x_is_judged_by_the_bit_read(tmp_path, capsys):
    # read 0 holds 0x0 and read 1 holds 0xF: a rise on a 0 and a dip on a 1 each
    # count once, and a dip on a 0 or a rise on a 1 counts in neither figure
    time, waves = synthetic(dip_mv=0.0)
    t = time * 1e9
    first, second = timing.read_start(0), timing.read_start(1)
    waves["v(xdut.x0)"] = 0.3 + 0.15 * pulse(t, first + 4.0, first + 4.5) / SUPPLY
    waves["v(xdut.x1)"] = 0.3 - 0.08 * pulse(t, first + 4.0, first + 4.5) / SUPPLY
    waves["v(xdut.x2)"] = 0.3 - 0.03 * pulse(t, second + 4.0, second + 4.5) / SUPPLY
    waves["v(xdut.x3)"] = 0.3 + 0.12 * pulse(t, second + 4.0, second + 4.5) / SUPPLY
    write(tmp_path, time, waves)
    figures = run(tmp_path, capsys)[1]
    assert figures["x_dip_mv"] == pytest.approx(30.0, abs=0.5)
    assert figures["x_rise_mv"] == pytest.approx(150.0, abs=0.5)


def test_a_dip_before_idle_falls_counts_once_the_wordline_is_up(tmp_path, capsys):
    # the wordline's driver end rises 1.0 ns after rise 0 and IDLE falls at 1.5 ns:
    # a dip at 1.2 ns counts, one at 0.5 ns, before the wordline, does not
    time, waves = synthetic(dip_mv=0.0)
    t = time * 1e9
    second = timing.read_start(1)
    waves["v(xdut.x1)"] = 0.3 - 0.045 * pulse(t, second + 1.15, second + 1.4) / SUPPLY
    waves["v(xdut.x2)"] = 0.3 - 0.08 * pulse(t, second + 0.3, second + 0.6) / SUPPLY
    write(tmp_path, time, waves)
    assert run(tmp_path, capsys)[1]["x_dip_mv"] == pytest.approx(45.0, abs=0.5)


def test_a_read_without_its_wordline_fails(tmp_path, capsys):
    time, waves = synthetic()
    words, order = words_and_order()
    waves[f"v(xdut.wl{order[1] // 4})"] = np.zeros_like(time)
    write(tmp_path, time, waves)
    assert run(tmp_path, capsys)[0] != 0


def test_the_1k_macro_is_judged_on_its_own_image_and_wordlines(tmp_path, capsys):
    time, waves = synthetic(size="1k")
    write(tmp_path, time, waves, names=names_of("1k"))
    code, figures = run(tmp_path, capsys, size="1k")
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(13.4, abs=0.02)
    words, order = words_and_order("1k")
    assert order[0] // 4 >= 16
    waves[f"v(xdut.wl{order[0] // 4})"] = np.zeros_like(time)
    write(tmp_path, time, waves, names=names_of("1k"))
    assert run(tmp_path, capsys, size="1k")[0] != 0


def test_worst_access_in_both_orders(tmp_path, capsys):
    write(tmp_path, *synthetic(access=(13.4, 12.7, 12.9, 13.1)))
    assert run(tmp_path, capsys)[1]["access_ns"] == pytest.approx(13.4, abs=0.02)
    write(tmp_path, *synthetic(access=(12.7, 12.9, 13.1, 13.4)))
    assert run(tmp_path, capsys)[1]["access_ns"] == pytest.approx(13.4, abs=0.02)


def test_worst_slack_in_both_orders(tmp_path, capsys):
    write(tmp_path, *synthetic(q_at=(1.5, 0.5, 0.5, 0.5)))
    first = run(tmp_path, capsys)[1]["q_slack_ns"]
    write(tmp_path, *synthetic(q_at=(0.5, 0.5, 0.5, 1.5)))
    second = run(tmp_path, capsys)[1]["q_slack_ns"]
    assert first == pytest.approx(0.94, abs=0.03)
    assert second == pytest.approx(first, abs=1e-6)


def test_a_stuck_bit_is_an_error_and_not_an_access(tmp_path, capsys):
    write(tmp_path, *synthetic(access=(12.9, 12.8, 12.7, 14.5), stuck_bit=3))
    code, figures = run(tmp_path, capsys)
    assert figures["bit_errors"] == 1
    assert figures["access_ns"] == pytest.approx(12.9, abs=0.02)


def test_an_unresolved_output_is_an_error(tmp_path, capsys):
    time, waves = synthetic()
    waves["v(dout1)"] = np.minimum(waves["v(dout1)"], 0.9)
    write(tmp_path, time, waves)
    assert run(tmp_path, capsys)[1]["bit_errors"] == 1


def test_a_missing_vector_fails(tmp_path, capsys):
    time, waves = synthetic()
    write(tmp_path, time, waves, names=[n for n in NAMES if n != "v(xdut.sae)"])
    code, figures = run(tmp_path, capsys)
    assert code != 0 and figures == {}


def test_a_garbled_file_fails(tmp_path, capsys):
    write(tmp_path, *synthetic())
    text = (tmp_path / "read_waves.txt").read_text().splitlines()
    text[5] = "0.1 nonsense"
    (tmp_path / "read_waves.txt").write_text("\n".join(text))
    code, figures = run(tmp_path, capsys)
    assert code != 0 and figures == {}


def test_missing_meta_fails(tmp_path, capsys):
    write(tmp_path, *synthetic(), meta="vdd_dc 1.8\n")
    assert run(tmp_path, capsys)[0] != 0


def test_missing_files_fail(tmp_path, capsys):
    assert run(tmp_path, capsys)[0] != 0


def test_crossings_direction():
    t = np.linspace(0, 4, 401)
    v = np.sin(np.pi * t / 2)
    rising = crossings(t, v, 0.5, +1)
    falling = crossings(t, v, 0.5, -1)
    assert rising[0] == pytest.approx(1 / 3, abs=1e-3)
    assert falling[0] == pytest.approx(5 / 3, abs=1e-3)


def test_average():
    t = np.linspace(0, 2, 201)
    v = np.where(t < 1, 1.0, 3.0)
    assert average(t, v, 0, 2) == pytest.approx(2.0, abs=0.02)
    assert average(t, v, 0, 0.5) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        average(t, v, 1, 3)


def test_departure_keeps_its_sign():
    t = np.linspace(0, 2, 201)
    ref = np.full_like(t, 0.3)
    v = 0.3 - 0.04 * ((t > 0.5) & (t < 0.7)) + 0.1 * ((t > 1.2) & (t < 1.4))
    assert largest_departure(t, v, ref, 0, 2, -1) == pytest.approx(0.04)
    assert largest_departure(t, v, ref, 0, 2, +1) == pytest.approx(0.1)
    assert largest_departure(t, v, ref, 0, 1, +1) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        largest_departure(t, v, ref, 0, 2, 0)
    with pytest.raises(MeasureError):
        largest_departure(t, v, ref, 1, 3, -1)


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 0\n2 1\n1 2\n")
    with pytest.raises(MeasureError):
        load_waves(path)


PLAN = timing.power_down_start(48, RIPPLE_DELAY_NS)
SHORT = timing.power_down_start(48, RIPPLE_DELAY_NS, standby_window=False)


def power_down_run(standby_ua=5.0, plan=PLAN):
    """The known-answer reads moved by the plan's shift, with a standby current before PD falls."""
    time, waves = synthetic(shift=plan["shift_ns"])
    t = time * 1e9
    waves["i(vsup)"] = np.where(t < plan["pd_fall_ns"], -standby_ua * 1e-6, -0.6e-3)
    if "standby_from_ns" in plan:
        inside = (t >= plan["standby_from_ns"]) & (t <= plan["standby_to_ns"])
        # charge drawn while settling, before the window, must not count
        waves["i(vsup)"] = np.where(t < plan["standby_from_ns"] - 5, -200e-6, waves["i(vsup)"])
        assert inside.any()
    return time, waves


def test_power_down_start_keeps_the_figures_and_measures_standby(tmp_path, capsys):
    write(tmp_path, *synthetic())
    awake = run(tmp_path, capsys)[1]
    write(tmp_path, *power_down_run(), meta=power_down_meta(PLAN))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["standby_clocked_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["start_shift_ns"] == pytest.approx(PLAN["shift_ns"])
    for name in ("access_ns", "q_slack_ns", "x_dip_mv", "idd_ma", "ripple_phase_worst_ns"):
        assert figures[name] == pytest.approx(awake[name], abs=1e-3)
    assert math.isnan(awake["standby_clocked_ua"])


def test_the_shift_comes_from_the_record(tmp_path, capsys):
    # the shifted waveform judged with an awake record finds no read where it looks
    write(tmp_path, *power_down_run(), meta=awake_meta())
    code, figures = run(tmp_path, capsys)
    assert code != 0 or figures["bit_errors"] > 0


def test_a_short_start_keeps_the_figures_and_has_no_standby(tmp_path, capsys):
    write(tmp_path, *synthetic())
    awake = run(tmp_path, capsys)[1]
    write(tmp_path, *power_down_run(plan=SHORT), meta=power_down_meta(SHORT))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["bit_errors"] == 0
    assert math.isnan(figures["standby_clocked_ua"])
    assert figures["start_shift_ns"] == pytest.approx(SHORT["shift_ns"])
    assert figures["start_shift_ns"] < PLAN["shift_ns"]
    for name in ("access_ns", "q_slack_ns", "x_dip_mv", "idd_ma", "ripple_phase_worst_ns"):
        assert figures[name] == pytest.approx(awake[name], abs=1e-3)


def test_a_record_without_the_window_flag_from_an_awake_testbench_is_read(tmp_path, capsys):
    # the supply edge testbench never starts in power-down and writes no flag
    write(tmp_path, *synthetic(), meta=awake_meta())
    assert "standby_window" not in awake_meta()
    code, figures = run(tmp_path, capsys)
    assert code == 0 and math.isnan(figures["standby_clocked_ua"])


def replaced(meta, key, value):
    lines = [f"{key} {value}" if line.split()[0] == key else line for line in meta.splitlines()]
    assert lines != meta.splitlines()
    return "\n".join(lines) + "\n"


def test_a_record_that_contradicts_itself_fails(tmp_path, capsys):
    time, waves = power_down_run()
    full = power_down_meta(PLAN)
    wrong_delay = replaced(full, "ripple_delay", RIPPLE_DELAY_NS * 1e-9)
    no_shift = replaced(full, "shift", 0)
    half_clock = replaced(full, "shift", (PLAN["shift_ns"] + 2.5) * 1e-9)
    short_window = replaced(full, "standby_to", (PLAN["standby_to_ns"] - 20) * 1e-9)
    late_pd = replaced(full, "pd_fall", (PLAN["pd_fall_ns"] + 5) * 1e-9)
    for meta in (wrong_delay, no_shift, half_clock, short_window, late_pd, "vdd_dc 1.8\nsae_count 2\nreads 2\n"):
        write(tmp_path, time, waves, meta=meta)
        assert run(tmp_path, capsys)[0] != 0


def test_a_record_whose_start_is_not_the_one_it_names_fails(tmp_path, capsys):
    window, short = power_down_meta(PLAN), power_down_meta(SHORT)
    cases = [
        (power_down_run(), replaced(window, "standby_window", 0)),
        (power_down_run(plan=SHORT), replaced(short, "standby_window", 1)),
        (power_down_run(plan=SHORT), replaced(short, "standby_from", PLAN["standby_from_ns"] * 1e-9)),
        (power_down_run(plan=SHORT), replaced(short, "pd_fall", PLAN["pd_fall_ns"] * 1e-9)),
        (power_down_run(), replaced(window, "wake_clocks", 40)),
        (synthetic(), replaced(awake_meta(), "pd_fall", PLAN["pd_fall_ns"] * 1e-9)),
        (synthetic(), replaced(awake_meta(), "standby_to", PLAN["standby_to_ns"] * 1e-9)),
        (synthetic(), awake_meta() + "standby_window 1\nwake_clocks 48\n"),
    ]
    for (time, waves), meta in cases:
        write(tmp_path, time, waves, meta=meta)
        assert run(tmp_path, capsys)[0] != 0


def test_a_garbled_or_missing_window_flag_fails(tmp_path, capsys):
    time, waves = power_down_run()
    full = power_down_meta(PLAN)
    without_flag = "".join(line + "\n" for line in full.splitlines() if not line.startswith("standby_window"))
    without_clocks = "".join(line + "\n" for line in full.splitlines() if not line.startswith("wake_clocks"))
    for meta in (replaced(full, "standby_window", "yes"), replaced(full, "standby_window", 0.5),
                 replaced(full, "standby_window", "nan"), replaced(full, "wake_clocks", 47.5),
                 without_flag, without_clocks, full.replace("standby_window 1", "standby_window")):
        write(tmp_path, time, waves, meta=meta)
        code, figures = run(tmp_path, capsys)
        assert code != 0 and figures == {}


def test_a_read_taken_in_power_down_is_an_error(tmp_path, capsys):
    time, waves = power_down_run()
    t = time * 1e9
    waves["v(xdut.wl3)"] = waves["v(xdut.wl3)"] + pulse(t, PLAN["pd_fall_ns"] - 10, PLAN["pd_fall_ns"] - 5)
    write(tmp_path, time, waves, meta=power_down_meta(PLAN))
    assert run(tmp_path, capsys)[1]["bit_errors"] == 4


def test_standby_window_takes_its_own_current(tmp_path, capsys):
    for standby in (3.0, 12.0):
        write(tmp_path, *power_down_run(standby), meta=power_down_meta(PLAN))
        assert run(tmp_path, capsys)[1]["standby_clocked_ua"] == pytest.approx(standby, rel=1e-3)


def flow_through(first=6.2, second=6.8):
    """Reads at k = 1 in flow-through: DOUT passes through the other level after rise 1.

    Read 0 holds 0x0 after reset, and bit 2 rises at 5.4 ns and returns at first; read 1
    holds 0xF, and bit 0 rises at 5.3 ns, falls at 5.6 ns and rises for good at second.
    Each bit is at its new level well before the next read's rise 1.
    """
    time, waves = synthetic(access=(6.0, 6.0, 6.0, 6.0))
    t = time * 1e9
    first_start, second_start = timing.read_start(0), timing.read_start(1)
    waves["v(dout2)"] = np.maximum(waves["v(dout2)"], pulse(t, first_start + 5.4, first_start + first))
    bit0 = ramp(t, second_start + second) + pulse(t, second_start + 5.3, second_start + 5.6)
    waves["v(dout0)"] = np.minimum(bit0, SUPPLY)
    for i in range(2):
        events = timing.read_events(i, 1)
        for b in range(4):
            waves[f"v(xdut.q{b})"] = np.zeros_like(t) if i == 0 else pulse(
                t, events["sae_rise"] + 0.5, events["sae_rise"] + 5.0)
    return time, waves


def test_flow_through_access_is_the_last_crossing(tmp_path, capsys):
    write(tmp_path, *flow_through(), meta=awake_meta(sae_count=1, ft=1))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(6.8, abs=0.02)
    write(tmp_path, *flow_through(first=7.1, second=6.6), meta=awake_meta(sae_count=1, ft=1))
    assert run(tmp_path, capsys)[1]["access_ns"] == pytest.approx(7.1, abs=0.02)


def test_registered_access_is_the_first_crossing(tmp_path, capsys):
    # the same waveform judged as a registered output takes bit 0's early edge
    write(tmp_path, *flow_through(), meta=awake_meta(sae_count=1, ft=0))
    assert run(tmp_path, capsys)[1]["access_ns"] == pytest.approx(6.0, abs=0.02)


def test_flow_through_samples_ahead_of_the_next_rise_k(tmp_path, capsys):
    # a bit of read 0 leaves its level at read 1's rise 1, which is rise k at k = 1,
    # so only a sample ahead of that edge sees read 0's word
    time, waves = flow_through()
    t = time * 1e9
    waves["v(dout3)"] = ramp(t, timing.read_start(1) + timing.CLOCK_NS - 0.05)
    write(tmp_path, time, waves, meta=awake_meta(sae_count=1, ft=1))
    assert run(tmp_path, capsys)[1]["bit_errors"] == 0
    write(tmp_path, time, waves, meta=awake_meta(sae_count=1, ft=0))
    assert run(tmp_path, capsys)[1]["bit_errors"] > 0
