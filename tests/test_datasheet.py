import importlib.util
import json
import math

import numpy as np
import pytest

from tatrom.image import ROOT
from tatrom.measure import MeasureError

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

NETLIST = """* latch, extracted by Magic
.subckt latch SN SAE LRST Q VDD VSS
X0 Q SN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84
+ l=0.15
Cw0 SN VSS 1.5e-15
Cw1 Q VSS 2f
.ends latch
"""


def exponential(tau_ns, step, start_ns=100.0, stop_ns=4000.0, final=1.0):
    time = np.arange(0, stop_ns, 0.5) * 1e-9
    values = final - step * np.exp(-np.clip(time * 1e9 - start_ns, 0, None) / tau_ns)
    return time, values


def wakeup_waves(tau_vbp, tau_vclamp):
    time = np.arange(0, 6000, 1.0) * 1e-9
    supply = 1.8 * np.clip(time / 1e-6, 0, 1)
    after = np.clip(time * 1e9 - 1000, 0, None)
    return time, {"v(vdd)": supply, "v(xdut.vbp)": 1.0 - 0.5 * np.exp(-after / tau_vbp),
                  "v(vclamp)": 0.3 - 0.3 * np.exp(-after / tau_vclamp)}


def test_settling_of_an_exponential():
    time, values = exponential(tau_ns=50.0, step=0.5)
    settle, final = datasheet.settling_time(time, values, 100e-9, 0.01)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert settle * 1e9 == pytest.approx(50.0 * math.log(0.5 / 0.01), rel=0.01)


def test_settling_from_below_and_above_agree():
    time, rising = exponential(tau_ns=80.0, step=0.3)
    _, falling = exponential(tau_ns=80.0, step=-0.3)
    up, _ = datasheet.settling_time(time, rising, 100e-9, 0.003)
    down, _ = datasheet.settling_time(time, falling, 100e-9, 0.003)
    assert up == pytest.approx(down, rel=1e-3)
    assert up * 1e9 == pytest.approx(80.0 * math.log(100), rel=0.01)


def test_a_run_that_has_not_settled_fails():
    time, values = exponential(tau_ns=2000.0, step=0.5)
    with pytest.raises(MeasureError):
        datasheet.settling_time(time, values, 100e-9, 0.01)
    with pytest.raises(MeasureError):
        datasheet.settling_time(time, values, 1.0, 0.01)


def test_wakeup_takes_the_slower_reference_in_both_orders():
    time, waves = wakeup_waves(tau_vbp=200.0, tau_vclamp=20.0)
    slow_bias = datasheet.wakeup_figures(time, waves, 1.8)
    assert slow_bias["vdd90_ns"] == pytest.approx(900.0, abs=1.0)
    expected_vbp = 100.0 + 200.0 * math.log(0.5 / 0.01)
    assert slow_bias["wake_vbp_ns"] == pytest.approx(expected_vbp, rel=0.01)
    assert slow_bias["wake_ns"] == pytest.approx(slow_bias["wake_vbp_ns"])
    time, waves = wakeup_waves(tau_vbp=20.0, tau_vclamp=200.0)
    slow_clamp = datasheet.wakeup_figures(time, waves, 1.8)
    assert slow_clamp["wake_vclamp_ns"] == pytest.approx(100.0 + 200.0 * math.log(100), rel=0.01)
    assert slow_clamp["wake_ns"] == pytest.approx(slow_clamp["wake_vclamp_ns"])
    assert slow_clamp["wake_ns"] > slow_clamp["wake_vbp_ns"]


def test_wakeup_without_the_supply_reaching_ninety_percent_fails():
    time, waves = wakeup_waves(20.0, 20.0)
    waves["v(vdd)"] = waves["v(vdd)"] * 0.8
    with pytest.raises(MeasureError):
        datasheet.wakeup_figures(time, waves, 1.8)
    del waves["v(vclamp)"]
    with pytest.raises(MeasureError):
        datasheet.wakeup_figures(time, waves, 1.44)


def test_margin_sweep_lines():
    text = ("info x_mv 300\n"
            "info gate 0 i_clamp 2.1e-09 loop gain below unity\n"
            "info gate 0.5 i_clamp 1.5e-05 pm 88.5 fc 3e7\n"
            "info gate 1.8 i_clamp 5.2e-05 pm 97.25 fc 9e7\n")
    points = datasheet.margin_sweep(text)
    assert points[1] == (0.5, 1.5e-05, 88.5)
    assert points[2] == (1.8, 5.2e-05, 97.25)
    assert math.isnan(points[0][2])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margin_sweep("info x_mv 300\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margin_sweep("info gate 0.5 i_clamp 1e-5 phase 80\n")


def test_least_margin_and_slowest_corner_in_both_orders():
    assert datasheet.least_margin_corner({"tt": 90.0, "ff": 70.0}) == "ff"
    assert datasheet.least_margin_corner({"ff": 70.0, "tt": 90.0}) == "ff"
    assert datasheet.least_margin_corner({"tt": 90.0, "ss": math.nan}) == "ss"
    assert datasheet.slowest_corner({"tt": 300.0, "ss": 900.0}) == "ss"
    assert datasheet.slowest_corner({"ss": 900.0, "tt": 300.0}) == "ss"


def test_netlist_counts():
    counts = datasheet.netlist_counts(NETLIST)
    assert counts["devices"] == 2
    assert counts["capacitors"] == 2
    assert counts["wiring_fF"] == pytest.approx(3.5)
    with pytest.raises(ValueError):
        datasheet.netlist_counts(NETLIST.replace("2f", "two"))
    with pytest.raises(ValueError):
        datasheet.netlist_counts(".subckt empty A\n.ends\n")


def test_spice_numbers():
    assert datasheet.spice_number("2f") == pytest.approx(2e-15)
    assert datasheet.spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert datasheet.spice_number("3meg") == pytest.approx(3e6)
    assert datasheet.spice_number("3m") == pytest.approx(3e-3)


def test_netlist_source():
    extracted = "".join(f"* {cell}, extracted by Magic\n" for cell in datasheet.DRAWN)
    assert datasheet.netlist_source(extracted) == "extracted sense path"
    assert datasheet.netlist_source(".subckt bias A\n") == "schematic"
    assert datasheet.netlist_source("* latch, extracted by Magic\n").startswith("extracted latch")


def test_markdown_table():
    rows = datasheet.markdown_table("| Row | Worst |\n|---|---|\n| Access | 13.1 |\n")
    assert rows == [{"Row": "Access", "Worst": "13.1"}]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.markdown_table("| Row | Worst |\n|---|---|\n| Access |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.markdown_table("no table here")


def test_rows_follow_the_configuration_and_the_record(tmp_path):
    record = tmp_path / "record"
    run = record / "spec" / "psrr" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n" for cell in datasheet.DRAWN))
    (record / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": [
        {"name": "model_settling", "status": "fail", "text": "no bench model"}]}}}))
    (record / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| Rejection from VDD to the clamped bitline at 10 MHz | at least 14 | 33.3 | dB | ff | 33.3 | 40 | met |\n")
    report, rows = datasheet.signoff_rows(datasheet.CONFIG, record)
    names = [r["name"] for r in rows]
    assert names[0] == "access" and "x_dip" in names and "psrr_stretch" in names
    psrr = rows[names.index("psrr")]
    assert (psrr["limit"], psrr["worst"], psrr["where"], psrr["source"]) == ("at least 14 dB", "33.3 dB", "ff",
                                                                              "extracted sense path")
    model = rows[names.index("model_settling")]
    assert model["worst"] == "none" and model["status"].startswith("fail")
    assert model["source"] == "model against transistors"
    assert rows[names.index("access")]["source"] == "not run"


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no sign-off record"):
        datasheet.signoff_rows(datasheet.CONFIG, tmp_path)


def test_wakeup_post_prints_figures_or_fails(tmp_path, capsys, monkeypatch):
    assert datasheet.wakeup_post(tmp_path) == 1
    time, waves = wakeup_waves(tau_vbp=50.0, tau_vclamp=20.0)
    names = ["v(vdd)", "v(xdut.vbp)", "v(vclamp)"]
    with open(tmp_path / "wakeup_waves.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves[n] for n in names]))
    (tmp_path / "wakeup_meta.txt").write_text("vdd_final 1.8\n")
    capsys.readouterr()
    assert datasheet.wakeup_post(tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_ns"]) == pytest.approx(100.0 + 50.0 * math.log(0.5 / 0.01), rel=0.01)
    (tmp_path / "wakeup_meta.txt").write_text("vdd_final\n")
    assert datasheet.wakeup_post(tmp_path) == 1


def test_a_run_without_logs_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_figures(tmp_path, "read_sae", "tt_sae_count_1.0")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_source(tmp_path, "read_sae")
