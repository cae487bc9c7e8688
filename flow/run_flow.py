#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
DESIGN = "trim"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def number(text, name):
    matches = re.findall(rf"^{re.escape(name)}\s*=?\s*(\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"expected one line '{name}', found {len(matches)}")
    try:
        value = float(matches[0])
    except ValueError:
        raise FlowError(f"'{name}' is not a number: {matches[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"'{name}' is not finite: {matches[0]}")
    return value


def read_libraries(text):
    """Liberty file of each corner, as the flow's final report read it."""
    found = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", text, re.MULTILINE):
        found.setdefault(corner, []).append(path)
    libraries = {}
    for corner in CORNERS:
        paths = found.get(corner, [])
        if len(paths) != 1:
            raise FlowError(f"expected one Liberty file at the {corner} corner, found {len(paths)}")
        libraries[corner] = paths[0]
    return libraries


def read_timing(text):
    """Slack and constraint counts from one corner's timing.tcl log."""
    warnings = number(text, "constraint_warnings")
    if warnings != 0:
        raise FlowError(f"{int(warnings)} constraint warnings from check_setup")
    if number(text, "endpoints") < 1:
        raise FlowError("no timing endpoints")
    return {
        "setup": number(text, "worst slack max"),
        "hold": number(text, "worst slack min"),
        "latches": int(number(text, "latches")),
    }


def worst(per_corner, kind):
    return min(per_corner[corner][kind] for corner in per_corner)


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise FlowError(f"metric {key} is not a count: {value!r}")
    return int(value)


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def read_violations(route_json, drc_report, final_json):
    """Router DRC, antenna and final electrical-rule counts."""
    route = read_json(route_json)
    final = read_json(final_json)
    try:
        drc_text = Path(drc_report).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {drc_report}: {error}") from None

    drc = metric(route, "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != drc:
        raise FlowError(f"router counts {drc} violations but its report lists {listed}")

    antenna = metric(route, "detailedroute__antenna__violating__nets")
    antenna += metric(route, "detailedroute__antenna__violating__pins")
    electrical = sum(metric(final, f"finish__timing__drv__{check}")
                     for check in ("max_slew", "max_cap", "max_fanout"))
    return {"drc": drc, "antenna": antenna, "electrical": electrical,
            "total": drc + antenna + electrical}


def tool_check():
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(flow_home)


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=BUILD, env=env, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {status}, see {log}")
    return Path(log).read_text()


def main():
    start = time.monotonic()
    flow_home = tool_check()
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cores = min(os.cpu_count() or 1, 4)

    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    # yosys-abc can hang when TERM is dumb and TMPDIR is long
    env = dict(os.environ, PDK_ROOT=str(pdk_root), TMPDIR="/tmp")

    run(["make", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={BUILD}",
         f"NUM_CORES={cores}"], BUILD / "flow.log", env)

    results = BUILD / "results" / "sky130hd" / DESIGN / "base"
    reports = BUILD / "reports" / "sky130hd" / DESIGN / "base"
    logs = BUILD / "logs" / "sky130hd" / DESIGN / "base"
    for needed in (results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"{needed} was not written")

    # one corner loaded at a time, from the libraries that the flow read
    try:
        libraries = read_libraries((logs / "6_report.log").read_text())
    except OSError as error:
        raise FlowError(f"cannot read the final report log: {error}") from None
    per_corner = {}
    for corner in CORNERS:
        corner_env = dict(env, TIMING_LIBERTY=libraries[corner],
                          TIMING_ODB=str(results / "6_final.odb"),
                          TIMING_SPEF=str(results / "6_final.spef"),
                          TIMING_SDC=str(FLOW / "constraint.sdc"))
        text = run(["openroad", "-no_init", "-exit", str(FLOW / "timing.tcl")],
                   BUILD / f"timing_{corner}.log", corner_env)
        per_corner[corner] = read_timing(text)

    violations = read_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt",
                                 logs / "6_report.json")
    final = read_json(logs / "6_report.json")
    cells = metric(final, "finish__design__instance__count__stdcell")
    area = final.get("finish__design__instance__area__stdcell")
    core = final.get("finish__design__core__area")
    if not isinstance(area, (int, float)) or not isinstance(core, (int, float)) or core <= 0:
        raise FlowError("cell or core area is missing from the final report")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {per_corner[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {per_corner[corner]['hold']:.4f}")
    print(f"setup_slack_ns = {worst(per_corner, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(per_corner, 'hold'):.4f}")
    print(f"drc_violations = {violations['drc']}")
    print(f"antenna_violations = {violations['antenna']}")
    print(f"electrical_violations = {violations['electrical']}")
    print(f"violations = {violations['total']}")
    print(f"latches = {max(per_corner[corner]['latches'] for corner in CORNERS)}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"utilisation_pct = {100 * area / core:.1f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
