#!/usr/bin/env python3
import os
import sys
from pathlib import Path

liberty = Path(os.environ["FLOW_LIBERTY"]).name
report = Path(__file__).with_name("flow_corner.log").read_text()
if "ss_100C" in liberty:
    report = report.replace("-0.9509", "-0.6470").replace("0.3710", "0.6847")
if "ff_n40C" in liberty:
    report = report.replace("-0.9509", "0.6918").replace("0.3710", "0.2940")
if os.environ.get("FLOW_THROUGH") == "1":
    # flow-through is the thinner mode at ss_hot for setup and at ff for hold
    report = report.replace("-0.6470", "-0.7120").replace("0.2940", "0.2510")
sys.stdout.write(report)
