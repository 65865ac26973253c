"""Timing and routing figures of the sequencer's routed database."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the flow's folder for each macro size (scripts/flow.sh)
WORK = {"256": ROOT / "build/flow", "1k": ROOT / "build/flow_1k"}
DESIGN = "sky130hd/sequencer/base"

# setup is judged at the slow corners and hold at all three
CORNERS = (
    ("ss_cold", "sky130_fd_sc_hd__ss_n40C_1v60.lib", "slow"),
    ("ss_hot", "sky130_fd_sc_hd__ss_100C_1v60.lib", "slow"),
    ("ff_cold", "sky130_fd_sc_hd__ff_n40C_1v95.lib", "fast"),
)

# DOUT's two modes, set by the FT strap
MODES = (("registered", "0", ""), ("flow_through", "1", "_flow_through"))

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
VIOLATION_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def parse_slacks(text, source="report"):
    """Worst setup (max) and hold (min) slack in ns from report_worst_slack lines."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"{source}: two worst {kind} slacks")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{source}: unreadable slack {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"{source}: worst {kind} slack is {value}, so no path was timed")
        slacks[kind] = number
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{source}: no worst {kind} slack")
    return slacks


def parse_unannotated(text, source="report"):
    """Drivers without parasitics, from report_parasitic_annotation -report_unannotated."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.fullmatch(r"Found \d+ unannotated drivers\.", line)]
    if len(starts) != 1:
        raise FlowError(f"{source}: no parasitic annotation count")
    count = int(lines[starts[0]].split()[1])
    names = []
    for line in lines[starts[0] + 1:]:
        if not line.startswith(" "):
            break
        names.append(line.strip())
    if len(names) != count:
        raise FlowError(f"{source}: {count} unannotated drivers but {len(names)} listed")
    return names


def parse_route_violations(text, source="log"):
    """Violations left by the last detailed routing pass of the route log."""
    if ROUTE_DONE not in text:
        raise FlowError(f"{source}: detailed routing did not complete")
    counts = VIOLATION_LINE.findall(text[:text.rindex(ROUTE_DONE)])
    if not counts:
        raise FlowError(f"{source}: no violation count ahead of the end of routing")
    return int(counts[-1])


def count_drc_entries(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def run_corner(corner, liberty, args, folder, mode="registered", flow_through="0"):
    name = corner if mode == "registered" else f"{corner}_{mode}"
    spef = Path(folder) / f"{name}.spef"
    env = {
        **os.environ,
        "FLOW_LIBERTY": str(liberty),
        "FLOW_ODB": str(args.odb),
        "FLOW_SDC": str(args.sdc),
        "FLOW_RCX_RULES": str(args.rcx_rules),
        "FLOW_SPEF": str(spef),
        "FLOW_THROUGH": flow_through,
    }
    command = [args.openroad, "-no_init", "-exit", "-threads", "1", str(args.script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    except OSError as error:
        raise FlowError(f"cannot run {args.openroad}: {error.strerror}") from None
    text = result.stdout + result.stderr
    if args.log_dir:
        args.log_dir.mkdir(parents=True, exist_ok=True)
        (args.log_dir / f"{name}.log").write_text(text)
    if result.returncode != 0 or "[ERROR" in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"openroad at {name} failed (exit {result.returncode}):\n{tail}")
    # a constraint that names nothing, or a net the extractor skips, makes every figure suspect
    warnings = re.findall(r"^\[WARNING (?:STA|RCX)-.*$", text, re.MULTILINE)
    if warnings:
        raise FlowError(f"openroad at {name} warned:\n" + "\n".join(warnings))
    return text


def figures(args):
    for path in (args.odb, args.sdc, args.rcx_rules, args.script):
        if not Path(path).is_file():
            raise FlowError(f"{path} is missing")

    lines = []
    setup = []
    hold = []
    with tempfile.TemporaryDirectory() as folder:
        for mode, flow_through, suffix in MODES:
            for corner, liberty_name, role in CORNERS:
                text = run_corner(corner, args.liberty_dir / liberty_name, args, folder, mode, flow_through)
                source = f"openroad at {corner}{suffix}"
                slacks = parse_slacks(text, source)
                unloaded = set(re.findall(r"^unloaded output (\S+)$", text, re.MULTILINE))
                unannotated = [name for name in parse_unannotated(text, source)
                               if name.replace("\\", "") not in unloaded]
                if unannotated:
                    raise FlowError(f"{corner}{suffix}: no parasitics on {', '.join(unannotated)}")
                if role == "slow":
                    setup.append(slacks["max"])
                hold.append(slacks["min"])
                lines.append(f"setup_slack_{corner}{suffix}_ns = {slacks['max']:.4f}")
                lines.append(f"hold_slack_{corner}{suffix}_ns = {slacks['min']:.4f}")

    # the router's last count and its report should agree; take the larger if not
    logged = parse_route_violations(read_text(args.route_log), str(args.route_log))
    reported = count_drc_entries(read_text(args.drc_report))
    lines.append(f"route_violations_logged = {logged}")
    lines.append(f"route_violations_reported = {reported}")
    lines.append(f"setup_slack_ns = {min(setup):.4f}")
    lines.append(f"hold_slack_ns = {min(hold):.4f}")
    lines.append(f"route_violations = {max(logged, reported)}")
    return lines


def flow_paths(size):
    """Routed database, route log, router report and timing log folder of one size's flow."""
    work = WORK[size]
    return {
        "odb": work / "results" / DESIGN / "6_final.odb",
        "route_log": work / "logs" / DESIGN / "5_2_route.log",
        "drc_report": work / "reports" / DESIGN / "5_route_drc.rpt",
        "log_dir": work / "timing",
    }


def main(argv=None):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--size", choices=sorted(WORK), default="256", help="macro size whose flow is timed")
    parser.add_argument("--odb", type=Path)
    parser.add_argument("--sdc", type=Path, default=ROOT / "flow/constraint.sdc")
    parser.add_argument("--route-log", type=Path)
    parser.add_argument("--drc-report", type=Path)
    parser.add_argument("--liberty-dir", type=Path,
                        default=pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib")
    parser.add_argument("--rcx-rules", type=Path,
                        default=flow_home / "platforms/sky130hd/rcx_patterns.rules")
    parser.add_argument("--script", type=Path, default=ROOT / "scripts/flow_timing.tcl")
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--log-dir", type=Path, help="openroad's report of each corner")
    args = parser.parse_args(argv)
    for name, path in flow_paths(args.size).items():
        if getattr(args, name) is None:
            setattr(args, name, path)

    try:
        lines = figures(args)
    except FlowError as error:
        print(f"flow_timing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
