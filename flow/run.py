#!/usr/bin/env python3
# ==============================================================================
# run.py : sequencer through the stock flow, then timed per corner
# ==============================================================================

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
BUILD = ROOT / "build" / "flow"

# Each corner is timed alone, with its own Liberty and its own RC scale.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}

# Outputs that cross into the analog blocks, by their net name in cells/mikrosar.sp
ANALOG_OUTPUTS = (
    [("sample", "sample"), ("comp_clk", "comp_clk")]
    + [(f"dac_p[{bit}]", f"dacp{bit}") for bit in range(9, -1, -1)]
    + [(f"dac_n[{bit}]", f"dacn{bit}") for bit in range(9, -1, -1)]
)


class FlowError(Exception):
    pass


# ------------------------------------------------------------------ environment

def flow_environment():
    environment = dict(os.environ)
    if "FLOW_HOME" not in environment:
        raise FlowError("FLOW_HOME is not set")

    # Yosys's abc hangs with a long TMPDIR or without a usable terminal.
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") in ("", "dumb"):
        environment["TERM"] = "xterm"
    return environment


def platform_dir(environment):
    return Path(environment["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"


# ------------------------------------------------------------------ flow

def run_flow(environment):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(BUILD / folder, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)

    log_path = BUILD / "flow.log"
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}"]
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=BUILD, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("flow failed, see build/flow/flow.log:\n" + "\n".join(tail))

    design = "ihp-sg13g2/sar_sequencer/base"
    return {
        "odb": BUILD / "results" / design / "6_final.odb",
        "drc_report": BUILD / "reports" / design / "5_route_drc.rpt",
        "route_log": BUILD / "logs" / design / "5_2_route.log",
    }


# ------------------------------------------------------------------ routing

def count_route_violations(report_path, log_path):
    """Violations in the detailed router's report, checked against its log."""
    if not report_path.is_file():
        raise FlowError(f"no detailed routing report at {report_path}")
    report = report_path.read_text(errors="replace")
    in_report = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))

    if not log_path.is_file():
        raise FlowError(f"no detailed routing log at {log_path}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        log_path.read_text(errors="replace"))
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    if int(counts[-1]) != in_report:
        raise FlowError(f"the router's log counts {counts[-1]} violations "
                        f"and its report {in_report}")
    return in_report


# ------------------------------------------------------------------ timing

def parse_sta(text):
    """Figures and output delays from the output of sta.tcl."""
    figures = {}
    delays = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("figure", "delay"):
            continue
        try:
            if fields[0] == "figure" and len(fields) == 3:
                figures[fields[1]] = float(fields[2])
            elif fields[0] == "delay" and len(fields) == 4 and fields[2] in ("rise", "fall"):
                delays.setdefault(fields[1], {})[fields[2]] = float(fields[3])
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"unreadable timing line: {line}") from None

    needed = ("period_ns", "setup_slack_ns", "hold_slack_ns",
              "gate_setup_slack_ns", "gate_hold_slack_ns",
              "adder_setup_slack_ns", "adder_hold_slack_ns", "untimed_endpoints")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError("timing printed no " + ", ".join(missing))
    return figures, delays


def worst_figures(corner_figures):
    """The longest period and the least setup and hold slack over the corners."""
    if not corner_figures:
        raise FlowError("no corner was timed")
    figures = list(corner_figures.values())
    return {
        "period_ns": max(corner["period_ns"] for corner in figures),
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in figures),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in figures),
    }


def time_corner(environment, odb, corner, with_delays):
    liberty, rc_factor = CORNERS[corner]
    corner_environment = dict(environment)
    corner_environment.update({
        "FLOW_ODB": str(odb),
        "FLOW_SDC": str(SDC),
        "FLOW_LIBERTY": str(platform_dir(environment) / "lib" / liberty),
        "FLOW_RCX_RULES": str(platform_dir(environment) / "rcx_patterns.rules"),
        "FLOW_RC_FACTOR": str(rc_factor),
        "FLOW_DELAYS": "1" if with_delays else "0",
    })
    log_path = BUILD / f"sta_{corner}.log"
    result = subprocess.run(["openroad", "-no_init", "-exit", str(STA_SCRIPT)],
                            cwd=BUILD, env=corner_environment,
                            capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
    figures, delays = parse_sta(result.stdout)
    if figures["untimed_endpoints"] != 0:
        raise FlowError(f"{int(figures['untimed_endpoints'])} endpoints are untimed "
                        f"at the {corner} corner, see {log_path}")
    if with_delays:
        absent = [port for port, _ in ANALOG_OUTPUTS
                  if set(delays.get(port, {})) != {"rise", "fall"}]
        if absent:
            raise FlowError("no delay printed for " + ", ".join(absent))
    return figures, delays


# ------------------------------------------------------------------ SPICE include

def write_timing_include(path, delays, command):
    stamp = datetime.date.today().isoformat()
    lines = [
        f"* Generated by flow/run.py ({command}, {stamp}); do not edit.",
        "* " + "=" * 78,
        "* sequencer_timing.sp : routed output delays of the sequencer, slow corner",
        "* " + "=" * 78,
        "",
        "* Delays from the launching clk edge to each output port of the routed",
        "* sequencer, at the slow corner (slow_1p08V_125C, RC +10 %), without the",
        "* 5 % derate. comp_clk rises from the falling edge of clk.",
        "",
    ]
    for port, net in ANALOG_OUTPUTS:
        rise = delays[port]["rise"]
        fall = delays[port]["fall"]
        lines.append(f".model routed_{net} d_buffer rise_delay={rise:.4f}n "
                     f"fall_delay={fall:.4f}n")
    lines.append("")
    for port, net in ANALOG_OUTPUTS:
        lines.append(f"aroute_{net:<9} {net + '_r':<11} {net + '_d':<11} routed_{net}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path,
                        help="write the slow corner's output delays to this SPICE include")
    arguments = parser.parse_args()

    try:
        environment = flow_environment()
        outputs = run_flow(environment)
        if not outputs["odb"].is_file():
            raise FlowError(f"the flow left no {outputs['odb']}")
        violations = count_route_violations(outputs["drc_report"], outputs["route_log"])

        results = {}
        for corner in CORNERS:
            results[corner] = time_corner(environment, outputs["odb"], corner,
                                          with_delays=(corner == "slow"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, (figures, _) in results.items():
        for name in ("setup_slack_ns", "hold_slack_ns",
                     "gate_setup_slack_ns", "gate_hold_slack_ns",
                     "adder_setup_slack_ns", "adder_hold_slack_ns"):
            print(f"{corner}_{name} = {figures[name]:.4f}")
    for name, value in worst_figures({corner: figures
                                      for corner, (figures, _) in results.items()}).items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")

    if arguments.spice:
        write_timing_include(arguments.spice, results["slow"][1],
                             "make flow")
        print(f"wrote {arguments.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
