import math

import numpy as np
import pytest

from tatrom import wake_post

NAMES = ["v(pd)"] + [vector for _, vector in wake_post.NODES] + ["i(vsup)"]
PD_FALL = 28.6
META = "vdd_dc 1.8\npd_fall 2.86e-08\nt_stop 6.286e-07\naverage 5e-08\n"


def synthetic(taus=(40.0, 20.0, 20.0, 25.0, 20.0, 30.0), finals=(0.72, 0.6, 0.6, 0.61, 0.6, 0.62), stop_ns=628.6):
    t = np.arange(0, stop_ns + 0.01, 0.1)
    waves = {"v(pd)": 1.8 - 1.8 * np.clip((t - PD_FALL) / 0.2 + 0.5, 0, 1), "i(vsup)": np.full_like(t, -1e-4)}
    after = np.clip(t - PD_FALL, 0, None)
    for (name, vector), tau, final in zip(wake_post.NODES, taus, finals):
        start = 1.8 if name == "vbp" else 0.2
        waves[vector] = final + (start - final) * np.exp(-after / tau)
    return t * 1e-9, waves


def expected_ns(tau, start, final):
    return tau * math.log(abs(start - final) / (0.01 * final))


def write(folder, time, waves, names=NAMES, meta=META):
    with open(folder / "wake_waves.txt", "w") as handle:
        handle.write(" ".join(["time"] + list(names)) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves[n] for n in names]))
    (folder / "wake_meta.txt").write_text(meta)


def run(folder, capsys):
    code = wake_post.main(["--dir", str(folder)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, out


def test_known_answer(tmp_path, capsys):
    write(tmp_path, *synthetic())
    code, figures, out = run(tmp_path, capsys)
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(expected_ns(40.0, 1.8, 0.72), abs=0.2)
    assert figures["vbp_settled_v"] == pytest.approx(0.72, abs=1e-4)
    assert figures["gc_ref_settled_v"] == pytest.approx(0.62, abs=1e-4)
    assert "slowest node: vbp" in out


def test_slowest_node_in_both_orders(tmp_path, capsys):
    write(tmp_path, *synthetic(taus=(10.0, 20.0, 20.0, 25.0, 20.0, 60.0)))
    code, figures, out = run(tmp_path, capsys)
    assert figures["wake_ns"] == pytest.approx(expected_ns(60.0, 0.2, 0.62), abs=0.5)
    assert "slowest node: gc_ref" in out
    write(tmp_path, *synthetic(taus=(10.0, 60.0, 20.0, 25.0, 20.0, 20.0)))
    code, figures, out = run(tmp_path, capsys)
    assert figures["wake_ns"] == pytest.approx(expected_ns(60.0, 0.2, 0.6), abs=0.5)
    assert "slowest node: gc0" in out


def test_a_late_excursion_counts(tmp_path, capsys):
    # a node that leaves its band again at 300 ns, when WAKE would end, is slow from there
    time, waves = synthetic()
    t = time * 1e9
    bump = (t > PD_FALL + 300) & (t < PD_FALL + 305)
    waves["v(xdut.xcv2.gc)"] = np.where(bump, 0.6 * 1.03, waves["v(xdut.xcv2.gc)"])
    write(tmp_path, time, waves)
    assert run(tmp_path, capsys)[1]["wake_ns"] == pytest.approx(305.0, abs=0.2)


def test_a_run_too_short_to_settle_is_nan(tmp_path, capsys):
    write(tmp_path, *synthetic(taus=(40.0, 20.0, 20.0, 25.0, 20.0, 400.0)))
    code, figures, out = run(tmp_path, capsys)
    assert code == 0 and math.isnan(figures["wake_ns"])


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert run(tmp_path, capsys)[0] != 0
    write(tmp_path, *synthetic(), names=[n for n in NAMES if n != "v(xdut.xcv3.gc)"])
    assert run(tmp_path, capsys)[0] != 0
    write(tmp_path, *synthetic(), meta="vdd_dc 1.8\npd_fall 2.86e-08\n")
    assert run(tmp_path, capsys)[0] != 0
    write(tmp_path, *synthetic(), meta=META.replace("pd_fall 2.86e-08", "pd_fall 1e-07"))
    assert run(tmp_path, capsys)[0] != 0
