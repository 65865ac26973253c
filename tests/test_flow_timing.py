import subprocess
import sys
from pathlib import Path

import pytest

from tatrom import flow_timing
from tatrom.flow_timing import FlowError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_route_known_answer():
    assert flow_timing.parse_route_violations((CASES / "flow_route.log").read_text()) == 1


def test_route_unfinished_fails():
    with pytest.raises(FlowError, match="did not complete"):
        flow_timing.parse_route_violations((CASES / "flow_route_unfinished.log").read_text())


def test_route_log_missing_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow_timing.read_text(tmp_path / "5_2_route.log")


def test_slack_known_answer():
    text = (CASES / "flow_corner.log").read_text()
    assert flow_timing.parse_slacks(text) == {"max": -0.9509, "min": 0.3710}
    assert flow_timing.parse_unannotated(text) == ["clkload0/Y", r"delay\[0\]$_DFFE_PN1P_/Q_N"]


@pytest.mark.parametrize("text, message", [
    ("worst slack max INF\nworst slack min 0.3\n", "no path"),
    ("worst slack max -0.2\n", "no worst min"),
    ("worst slack max -0.2\nworst slack max -0.1\nworst slack min 0.3\n", "two worst max"),
    ("worst slack max 1.2e\nworst slack min 0.3\n", "unreadable"),
    ("", "no worst max"),
])
def test_garbled_slacks_fail(text, message):
    with pytest.raises(FlowError, match=message):
        flow_timing.parse_slacks(text)


def test_garbled_report_fails():
    with pytest.raises(FlowError, match="no path"):
        flow_timing.parse_slacks((CASES / "flow_corner_garbled.log").read_text())


def run_command(tmp_path, *extra):
    fake = tmp_path / "fake_openroad"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'flow_fake_openroad.py'} \"$@\"\n")
    fake.chmod(0o755)
    odb = tmp_path / "6_final.odb"
    odb.write_text("")
    command = [
        sys.executable, "-m", "tatrom.flow_timing",
        "--odb", str(odb),
        "--route-log", str(CASES / "flow_route.log"),
        "--drc-report", str(tmp_path / "5_route_drc.rpt"),
        "--openroad", str(fake),
        "--log-dir", str(tmp_path / "logs"),
        *extra,
    ]
    (tmp_path / "5_route_drc.rpt").write_text("")
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_command_known_answer(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["setup_slack_ns"] == "-0.9509"
    assert figures["setup_slack_ss_hot_ns"] == "-0.6470"
    assert figures["setup_slack_ss_hot_flow_through_ns"] == "-0.7120"
    assert figures["hold_slack_ff_cold_ns"] == "0.2940"
    assert figures["hold_slack_ff_cold_flow_through_ns"] == "0.2510"
    assert figures["hold_slack_ns"] == "0.2510"
    assert figures["route_violations"] == "1"


def test_command_takes_the_worse_mode_in_either_order(tmp_path):
    # here flow-through is the worse setup and registered the worse hold,
    # the other way round from the known answer above
    fake = tmp_path / "openroad"
    fake.write_text(
        "#!/bin/sh\n"
        f"if [ \"$FLOW_THROUGH\" = 1 ]; then sed 's/-0.9509/-1.2500/' {CASES / 'flow_corner.log'}; "
        f"else sed 's/0.3710/0.1000/' {CASES / 'flow_corner.log'}; fi\n"
    )
    fake.chmod(0o755)
    result = run_command(tmp_path, "--openroad", str(fake))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["setup_slack_ns"] == "-1.2500"
    assert figures["setup_slack_ss_cold_ns"] == "-0.9509"
    assert figures["hold_slack_ns"] == "0.1000"
    assert figures["hold_slack_ss_cold_flow_through_ns"] == "0.3710"


def test_command_missing_database_fails(tmp_path):
    result = run_command(tmp_path, "--odb", str(tmp_path / "missing.odb"))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_command_missing_route_log_fails(tmp_path):
    result = run_command(tmp_path, "--route-log", str(tmp_path / "5_2_route.log"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_command_unannotated_net_fails(tmp_path):
    fake = tmp_path / "openroad"
    fake.write_text(f"#!/bin/sh\ncat {CASES / 'flow_corner_unannotated.log'}\n")
    fake.chmod(0o755)
    result = run_command(tmp_path, "--openroad", str(fake))
    assert result.returncode != 0
    assert "no parasitics" in result.stderr
    assert result.stdout == ""


def test_command_constraint_warning_fails(tmp_path):
    fake = tmp_path / "openroad"
    fake.write_text(
        f"#!/bin/sh\necho \"[WARNING STA-0366] port 'NOPE' not found.\"\ncat {CASES / 'flow_corner.log'}\n"
    )
    fake.chmod(0o755)
    result = run_command(tmp_path, "--openroad", str(fake))
    assert result.returncode != 0
    assert "STA-0366" in result.stderr
    assert result.stdout == ""


def test_command_counts_reported_violations(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net1 net2\nviolation type: Short\n\tsrcs: net3 net4\n")
    result = run_command(tmp_path, "--drc-report", str(report))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["route_violations_logged"] == "1"
    assert figures["route_violations"] == "2"


def test_size_picks_the_flow_folder():
    assert flow_timing.flow_paths("256")["odb"] == ROOT / "build/flow/results/sky130hd/sequencer/base/6_final.odb"
    paths = flow_timing.flow_paths("1k")
    assert paths["odb"] == ROOT / "build/flow_1k/results/sky130hd/sequencer/base/6_final.odb"
    assert paths["route_log"] == ROOT / "build/flow_1k/logs/sky130hd/sequencer/base/5_2_route.log"
    assert paths["log_dir"] == ROOT / "build/flow_1k/timing"


def test_command_unknown_size_fails(tmp_path):
    result = run_command(tmp_path, "--size", "4k")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
    assert result.stdout == ""
