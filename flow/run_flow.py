#!/usr/bin/env python3
# ============================================================================
# run_flow.py  ORFS run of rct_ctrl and its corner timing
# ============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR  = Path(__file__).resolve().parent
ROOT      = FLOW_DIR.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM  = "ihp-sg13g2"
DESIGN    = "rct_ctrl"
THREADS   = 2
CORNERS   = ("slow", "fast")
SECTIONS  = ("corner", "checks", "setup", "hold", "end")
FLOW_DIRS = ("logs", "objects", "reports", "results", "timing")


class ReportError(Exception):
    pass


# ============================================================================
# Report parsers
# ============================================================================

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text} is not finite")
    return value


def split_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^==== (\w+)\s*$", line)
        if match:
            name = match.group(1)
            if name in sections:
                raise ReportError(f"section '{name}' appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    missing = [section for section in SECTIONS if section not in sections]
    if missing:
        raise ReportError(f"report has no section {', '.join(missing)}")
    return sections


def worst_slack(lines, side):
    found = [line for line in lines if line.startswith("worst slack")]
    if len(found) != 1:
        raise ReportError(f"{len(found)} worst slack lines where one was expected ({side})")
    match = re.fullmatch(rf"worst slack {side} (\S+)\s*", found[0])
    if not match:
        raise ReportError(f"unparsed line '{found[0]}'")
    return number(match.group(1), f"worst {side} slack")


def parse_timing(text, corner):
    """Worst setup and hold slack (ns) from one corner's timing report."""
    sections = split_sections(text)
    corners = [line.split()[1] for line in sections["corner"] if line.startswith("corner ")]
    if corners != [corner]:
        raise ReportError(f"report is for corner {corners}, not {corner}")
    findings = [line for line in sections["checks"] if line.strip()]
    if findings:
        raise ReportError("check_setup found: " + "; ".join(findings[:5]))
    return {
        "setup": worst_slack(sections["setup"], "max"),
        "hold":  worst_slack(sections["hold"], "min"),
    }


def parse_derate(text):
    """Smallest global derate (%) on cell and net delays, early and late."""
    applied = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        if not words:
            raise ReportError(f"unparsed line '{line}'")
        value = number(words[-1], "derate")
        kinds, sides = [], []
        for word in words[:-1]:
            if word in ("-cell_delay", "-net_delay", "-cell_check"):
                kinds.append(word[1:])
            elif word in ("-early", "-late"):
                sides.append(word[1:])
            elif word in ("-rise", "-fall", "-data", "-clock"):
                raise ReportError(f"derate split by edge or path type: '{line}'")
            else:
                raise ReportError(f"unparsed line '{line}'")
        if len(sides) != 1:
            raise ReportError(f"unparsed line '{line}'")
        for kind in kinds or ["cell_delay", "net_delay"]:
            applied[(kind, sides[0])] = value
    margins = []
    for kind in ("cell_delay", "net_delay"):
        for side in ("early", "late"):
            if (kind, side) not in applied:
                raise ReportError(f"no {side} derate on {kind.replace('_', ' ')}s")
            value = applied[(kind, side)]
            margins.append(1.0 - value if side == "early" else value - 1.0)
    return round(100.0 * min(margins), 3)


def parse_route(drc_text, log_text):
    """Violations left by the detailed router, checked against its log."""
    count = 0
    for line in drc_text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not (stripped.startswith("srcs:") or stripped.startswith("bbox =")):
            raise ReportError(f"unparsed DRC line '{stripped}'")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("detailed route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("detailed route log does not show a complete routing")
    if int(counts[-1]) != count:
        raise ReportError(f"DRC report lists {count} violations, the router's log {counts[-1]}")
    return count


# ============================================================================
# Flow
# ============================================================================

def require(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path


def read(path):
    return require(path).read_text()


def run(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = log.read_text().splitlines()[-40:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"{command[0]} exited with status {status}, log in {log}")


def flow_variable(name, make_args, env):
    result = subprocess.run(["make", "-s", *make_args, f"print-{name}"], capture_output=True, text=True, env=env)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise ReportError(f"the flow does not name {name}")
    return match.group(1).split()


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_DIRS:
        shutil.rmtree(work / name, ignore_errors=True)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
               FLOW_HOME=str(FLOW_HOME))
    make_args = ["-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
                 f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    # stock flow
    run(["make", *make_args, "finish"], work / "flow.log", env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs    = work / "logs" / PLATFORM / DESIGN / "base"
    metrics = json.loads(read(logs / "6_report.json"))

    # one corner at a time
    timing = work / "timing"
    timing.mkdir()
    figures = {}
    derates = []
    for corner in CORNERS:
        libraries = flow_variable(f"{corner.upper()}_LIB_FILES", make_args, env)
        if len(libraries) != 1:
            raise ReportError(f"{corner} corner has {len(libraries)} Liberty files, one was expected")
        report  = timing / f"timing_{corner}.rpt"
        applied = timing / f"applied_{corner}.sdc"
        corner_env = dict(env,
                          RCT_CORNER=corner,
                          RCT_LIBERTY=libraries[0],
                          RCT_ODB=str(results / "6_final.odb"),
                          RCT_SPEF=str(results / "6_final.spef"),
                          RCT_SDC_FILE=str(FLOW_DIR / "rct_ctrl.sdc"),
                          RCT_APPLIED_SDC=str(applied))
        require(results / "6_final.odb")
        require(results / "6_final.spef")
        run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW_DIR / "timing.tcl")],
            report, corner_env)
        slacks = parse_timing(read(report), corner)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"]  = slacks["hold"]
        derates.append(parse_derate(read(applied)))

    # detailed route
    violations = parse_route(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    cells = metrics.get("finish__design__instance__count__stdcell")
    area  = metrics.get("finish__design__core__area")
    if cells is None or area is None:
        raise ReportError("the final metrics give no cell count or core area")
    minutes = (time.monotonic() - start) / 60
    print(f"rct_ctrl: {cells} cells without fillers, core area {area:.0f} um2, "
          f"{minutes:.1f} min on {THREADS} threads, work in {work}")

    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(derates):g}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, KeyError, ValueError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
