import math

import numpy as np
import pytest

from tatrom import standby_post
from tatrom.image import ROOT, load_hex

NAMES = ["i(vidle)", "i(vread)", "v(pd)", "v(xread.lrst)", "v(xread.sae)", "v(xread.vbp)", "v(xidle.vbp)"]
PD_RISE = 29.6
META = "vdd_dc 1.8\npd_rise 2.96e-08\nt_stop 2.0296e-06\nwindow 5e-07\nzero_address {}\n"


def ramp(t, at, width=0.2):
    return 1.8 * np.clip((t - at) / width + 0.5, 0, 1)


def synthetic(idle_ua=0.8, read_ua=1.5, tau_ns=(50.0, 80.0), stop_ns=2029.6, lrst_fall=27.6):
    t = np.concatenate((np.arange(0, 40, 0.01), np.linspace(40, stop_ns, int(stop_ns * 2))))
    waves = {"v(pd)": ramp(t, PD_RISE), "v(xread.lrst)": 1.8 - ramp(t, lrst_fall),
             "v(xread.sae)": ramp(t, PD_RISE + 0.5)}
    waves["v(xread.vbp)"] = waves["v(xidle.vbp)"] = np.full_like(t, 1.8)
    after = np.clip(t - PD_RISE, 0, None)
    for source, final, tau in (("vidle", idle_ua, tau_ns[0]), ("vread", read_ua, tau_ns[1])):
        # 500 uA awake, then decay to the leakage
        current = np.where(t < PD_RISE, 500.0, final + 300.0 * np.exp(-after / tau))
        waves[f"i({source})"] = -current * 1e-6
    return t * 1e-9, waves


def write(folder, time, waves, names=NAMES, meta=None):
    meta = meta or META.format(15)
    with open(folder / "standby_waves.txt", "w") as handle:
        handle.write(" ".join(["time"] + list(names)) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves[n] for n in names]))
    (folder / "standby_meta.txt").write_text(meta)


def run(folder, capsys):
    code = standby_post.main(["--dir", str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures


def test_known_answer(tmp_path, capsys):
    write(tmp_path, *synthetic())
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["standby_idle_ua"] == pytest.approx(0.8, abs=1e-3)
    assert figures["standby_read_ua"] == pytest.approx(1.5, abs=1e-3)
    assert figures["standby_ua"] == pytest.approx(1.5, abs=1e-3)


def test_worse_case_in_both_orders(tmp_path, capsys):
    write(tmp_path, *synthetic(idle_ua=2.5, read_ua=0.7))
    assert run(tmp_path, capsys)[1]["standby_ua"] == pytest.approx(2.5, abs=1e-3)
    write(tmp_path, *synthetic(idle_ua=0.7, read_ua=2.5))
    assert run(tmp_path, capsys)[1]["standby_ua"] == pytest.approx(2.5, abs=1e-3)


def test_a_current_still_falling_is_not_leakage(tmp_path, capsys):
    write(tmp_path, *synthetic(tau_ns=(50.0, 600.0)))
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["standby_idle_ua"] == pytest.approx(0.8, abs=1e-3)
    assert math.isnan(figures["standby_read_ua"]) and math.isnan(figures["standby_ua"])


def test_the_read_case_needs_lrst_low_before_pd(tmp_path, capsys):
    time, waves = synthetic()
    waves["v(xread.lrst)"] = np.full_like(time, 1.8)
    write(tmp_path, time, waves)
    assert run(tmp_path, capsys)[0] != 0


def test_lrst_pulled_low_by_pd_is_no_read(tmp_path, capsys):
    write(tmp_path, *synthetic(lrst_fall=PD_RISE + 0.3))
    assert run(tmp_path, capsys)[0] != 0
    write(tmp_path, *synthetic(lrst_fall=PD_RISE - 0.3))
    assert standby_post.main(["--dir", str(tmp_path)]) == 0
    assert "LRST falls 0.30 ns before PD" in capsys.readouterr().out


def test_the_read_case_needs_sae_low_before_pd(tmp_path, capsys):
    time, waves = synthetic()
    waves["v(xread.sae)"] = ramp(time * 1e9, PD_RISE - 1.0)
    write(tmp_path, time, waves)
    assert run(tmp_path, capsys)[0] != 0


def test_the_address_must_hold_zero(tmp_path, capsys):
    words = load_hex(ROOT / "data" / "image.hex")
    other = next(a for a, w in enumerate(words) if w != 0)
    write(tmp_path, *synthetic(), meta=META.format(other))
    assert run(tmp_path, capsys)[0] != 0


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    assert run(tmp_path, capsys)[0] != 0
    write(tmp_path, *synthetic(), names=[n for n in NAMES if n != "i(vread)"])
    assert run(tmp_path, capsys)[0] != 0
    write(tmp_path, *synthetic(), meta="vdd_dc 1.8\npd_rise 2.96e-08\n")
    assert run(tmp_path, capsys)[0] != 0
    write(tmp_path, *synthetic())
    text = (tmp_path / "standby_waves.txt").read_text().splitlines()
    text[7] = "1e-9 nonsense"
    (tmp_path / "standby_waves.txt").write_text("\n".join(text))
    code, figures = run(tmp_path, capsys)
    assert code != 0 and figures == {}
