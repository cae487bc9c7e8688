#!/usr/bin/env python3
"""Known answers for flow/run_flow.py and flow/timing.tcl."""
import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SLOW_LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def refused(call, *args):
    try:
        call(*args)
    except flow.FlowError:
        return None
    return "accepted"


def close(name, got, expected, tolerance=5e-4):
    return None if abs(got - expected) <= tolerance else f"{name} = {got}, expected {expected}"


def first(*problems):
    return next((problem for problem in problems if problem), None)


def known_path_log(sdc):
    work = Path(tempfile.mkdtemp())
    try:
        lef = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/lef"
        (work / "build.tcl").write_text(
            f"read_lef {lef}/sky130_fd_sc_hd.tlef\n"
            f"read_lef {lef}/sky130_fd_sc_hd_merged.lef\n"
            f"read_verilog {CASES}/known.v\nlink_design known\nwrite_db {work}/known.odb\n")
        subprocess.run(["openroad", "-no_init", "-exit", str(work / "build.tcl")],
                       capture_output=True, check=True)
        env = dict(os.environ, TIMING_LIBERTY=str(SLOW_LIBERTY), TIMING_ODB=str(work / "known.odb"),
                   TIMING_SDC=str(CASES / sdc), TIMING_SPEF=str(CASES / "known.spef"))
        result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")],
                                capture_output=True, text=True, env=env)
        return result.stdout
    finally:
        shutil.rmtree(work, ignore_errors=True)


def case_known_path():
    # 10 ns period, 3 + 2 ns of port delays, cells of 1.0 and 0.5 ns late by 5%
    figures = flow.read_timing(known_path_log("known.sdc"))
    return first(close("setup", figures["setup"], 10 - 3 - 2 - 1.05 * 1.5),
                 close("hold", figures["hold"], 1 + 0.5 + 0.95 * 1.5))


def case_known_path_no_output_delay():
    return refused(flow.read_timing, known_path_log("known_no_output_delay.sdc"))


def worst_of(slow, fast, setup, hold):
    problems = []
    for order in (("slow", "fast"), ("fast", "slow")):
        logs = {"slow": slow, "fast": fast}
        per_corner = {corner: flow.read_timing(text(logs[corner])) for corner in order}
        problems.append(close(f"setup ({order[0]} first)", flow.worst(per_corner, "setup"), setup))
        problems.append(close(f"hold ({order[0]} first)", flow.worst(per_corner, "hold"), hold))
    return first(*problems)


def case_worst_setup_slow_hold_fast():
    return worst_of("timing_slow_setup_slow.log", "timing_fast_hold_fast.log", 4.3605, 0.1285)


def case_worst_setup_fast_hold_slow():
    return worst_of("timing_slow_hold_slow.log", "timing_fast_setup_fast.log", -1.125, -0.042)


def case_timing_refused():
    for name in ("timing_warnings.log", "timing_no_endpoints.log", "timing_no_hold.log",
                 "timing_infinite.log", "timing_garbled.log"):
        if refused(flow.read_timing, text(name)):
            return f"{name} accepted"
    return None


def violations(route, drc, final):
    return flow.read_violations(CASES / route, CASES / drc, CASES / final)


def case_violations_counted():
    counts = violations("route_three.json", "drc_three.rpt", "final_three.json")
    expected = {"drc": 3, "antenna": 5, "electrical": 3, "total": 11}
    return None if counts == expected else f"counted {counts}, expected {expected}"


def case_violations_clean():
    counts = violations("route_clean.json", "drc_none.rpt", "final_clean.json")
    return None if counts["total"] == 0 else f"counted {counts} on a clean run"


def case_violations_refused():
    for route, drc, final in (("route_three.json", "drc_two.rpt", "final_three.json"),
                              ("route_no_antenna.json", "drc_none.rpt", "final_clean.json"),
                              ("route_clean.json", "drc_none.rpt", "final_text.json"),
                              ("route_clean.json", "drc_none.rpt", "final_cut.json"),
                              ("route_clean.json", "drc_missing.rpt", "final_clean.json")):
        if refused(violations, route, drc, final):
            return f"{route}, {drc}, {final} accepted"
    return None


def case_libraries():
    libraries = flow.read_libraries(text("libraries_swapped.log"))
    if not (libraries["slow"].endswith("ss_n40C_1v60.lib") and libraries["fast"].endswith("ff_n40C_1v95.lib")):
        return f"read {libraries}"
    return refused(flow.read_libraries, text("libraries_no_fast.log"))


def whole_run(makefile):
    """run_flow.py in a copy of the project, against a stand-in flow."""
    work = Path(tempfile.mkdtemp())
    try:
        shutil.copytree(ROOT / "flow", work / "flow")
        env = dict(os.environ)
        env.pop("FLOW_HOME", None)
        if makefile is not None:
            (work / "orfs").mkdir()
            (work / "orfs" / "Makefile").write_text(makefile)
            env["FLOW_HOME"] = str(work / "orfs")
        result = subprocess.run([sys.executable, str(work / "flow" / "run_flow.py")],
                                capture_output=True, text=True, env=env)
        figures = [line for line in result.stdout.splitlines() if "=" in line]
        if result.returncode == 0 or figures:
            return f"exit {result.returncode}, printed {figures}"
        return None
    finally:
        shutil.rmtree(work, ignore_errors=True)


def case_flow_missing():
    return whole_run(None)


def case_flow_fails():
    return whole_run("all:\n\t@echo routing failed; exit 2\n")


def case_flow_writes_nothing():
    return whole_run("all:\n\t@echo done\n")


def main():
    misses_file = ROOT / "tests" / "cases" / "misses.txt"
    misses = set()
    if misses_file.exists():
        misses = {line.split()[0] for line in misses_file.read_text().splitlines()
                  if line.strip() and not line.startswith("#")}
    cases = [(name[len("case_"):], call) for name, call in globals().items() if name.startswith("case_")]
    failed = 0
    for name, call in cases:
        label = f"flow_{name}"
        try:
            problem = call()
        except Exception as error:
            problem = f"could not run: {error}"
        if problem is None:
            state = "pass" if label not in misses else "pass (listed as a miss)"
        elif label in misses:
            state = f"miss (listed): {problem}"
        else:
            state = f"FAIL: {problem}"
            failed += 1
        print(f"{label}: {state}")
    print(f"flow figures: {len(cases)} cases, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
