#!/usr/bin/env python3
"""Known answers for benches/powerdown_edges.py on written waveforms."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "powerdown_edges.py"
PERIOD = 62.5e-9
VDD = 1.8


def square(t, start, stop, duty=0.5, delay=0.0):
    """a 16 MHz clock, high for duty of each period from start, low after stop"""
    if t < start or t >= stop:
        return 0.0
    phase = ((t - delay) % PERIOD) / PERIOD
    return VDD if phase < duty else 0.0


def write(path, length, enable, clock, flag, step=0.25e-9):
    lines = []
    count = int(length / step)
    for k in range(count + 1):
        t = k * step
        lines.append(f"{t:.6e} {enable(t):.6f} {t:.6e} {clock(t):.6f} {t:.6e} {flag(t):.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), str(VDD)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stdout


def case_clean_stop_in_high(work):
    # en falls a quarter period into a high: the pulse ends at its own time, 0.25 periods on,
    # and the clock never rises again
    fall = 1e-6 + 0.25 * PERIOD
    end_of_pulse = 1e-6 + 0.5 * PERIOD
    path = work / "clean.txt"
    write(path, 2.5e-6, lambda t: VDD if t < fall else 0.0,
          lambda t: square(t, 0, end_of_pulse), lambda t: VDD if t < fall + 20e-9 else 0.0)
    code, figures, out = run(path)
    problems = []
    if code != 0:
        problems.append(f"exit {code}: {out}")
    for name, value, tolerance in (("clk_stop_cycles", 0.25, 0.02), ("clk_pulse_min_pct", 50.0, 1.0),
                                   ("osc_ok_fall_ns", 20.0, 0.5)):
        if name not in figures or abs(figures[name] - value) > tolerance:
            problems.append(f"{name} = {figures.get(name)}, expected {value} +/- {tolerance}")
    return problems


def case_runt(work):
    # the pulse is cut at en's fall, a quarter period long
    fall = 1e-6 + 0.25 * PERIOD
    path = work / "runt.txt"
    write(path, 2.5e-6, lambda t: VDD if t < fall else 0.0,
          lambda t: square(t, 0, fall), lambda t: VDD if t < fall + 5e-9 else 0.0)
    code, figures, out = run(path)
    problems = []
    if abs(figures.get("clk_pulse_min_pct", -1) - 25.0) > 1.0:
        problems.append(f"clk_pulse_min_pct = {figures.get('clk_pulse_min_pct')}, expected 25")
    if abs(figures.get("clk_stop_cycles", -1) - 0.0) > 0.02:
        problems.append(f"clk_stop_cycles = {figures.get('clk_stop_cycles')}, expected 0")
    return problems


def case_late_stop(work):
    # three more full periods run after en falls in a low, then the clock stops low
    fall = 1e-6 + 0.75 * PERIOD
    stop = 1e-6 + 4 * PERIOD
    path = work / "late.txt"
    write(path, 2.5e-6, lambda t: VDD if t < fall else 0.0,
          lambda t: square(t, 0, stop), lambda t: VDD if t < fall + 10e-9 else 0.0)
    code, figures, out = run(path)
    expected = 2.75
    if abs(figures.get("clk_stop_cycles", -1) - expected) > 0.02:
        return [f"clk_stop_cycles = {figures.get('clk_stop_cycles')}, expected {expected}"]
    return []


def case_worst_in_either_order(work):
    # two falls, the late stop first and then the clean one, and the other way round: the
    # worst stop and the shortest pulse are kept whichever comes first
    problems = []
    for order in ("late_first", "clean_first"):
        first = 1e-6 + 0.75 * PERIOD
        restart = 1.6e-6
        second = 2.0e-6 + 0.25 * PERIOD
        if order == "late_first":
            stops = (1e-6 + 4 * PERIOD, 2.0e-6 + 0.5 * PERIOD)
        else:
            stops = (1e-6 + PERIOD, 2.0e-6 + 3.5 * PERIOD)

        def enable(t):
            return VDD if t < first or restart <= t < second else 0.0

        def clock(t):
            if t < restart:
                return square(t, 0, stops[0])
            return square(t, restart, stops[1])

        def flag(t):
            return VDD if t < first + 10e-9 or restart + 0.1e-6 <= t < second + 10e-9 else 0.0

        path = work / f"{order}.txt"
        write(path, 3.5e-6, enable, clock, flag)
        code, figures, out = run(path)
        expected = 2.75 if order == "late_first" else 3.25
        if abs(figures.get("clk_stop_cycles", -1) - expected) > 0.02:
            problems.append(f"{order}: clk_stop_cycles = {figures.get('clk_stop_cycles')}, expected {expected}")
        if abs(figures.get("osc_ok_fall_ns", -1) - 10.0) > 0.5:
            problems.append(f"{order}: osc_ok_fall_ns = {figures.get('osc_ok_fall_ns')}, expected 10")
    return problems


def case_flag_stays_high(work):
    fall = 1e-6 + 0.25 * PERIOD
    path = work / "flag.txt"
    write(path, 2.5e-6, lambda t: VDD if t < fall else 0.0,
          lambda t: square(t, 0, 1e-6 + 0.5 * PERIOD), lambda t: VDD)
    code, figures, out = run(path)
    if "osc_ok_fall_ns" in figures:
        return [f"osc_ok_fall_ns printed ({figures['osc_ok_fall_ns']}) for a flag that never falls"]
    return []


def case_clock_stuck_high(work):
    fall = 1e-6 + 0.25 * PERIOD
    path = work / "stuck.txt"
    write(path, 2.5e-6, lambda t: VDD if t < fall else 0.0,
          lambda t: VDD if t >= fall else square(t, 0, 1), lambda t: VDD if t < fall else 0.0)
    code, figures, out = run(path)
    printed = [name for name in ("clk_stop_cycles", "clk_pulse_min_pct", "osc_ok_fall_ns") if name in figures]
    return [f"{', '.join(printed)} printed for a clock left high"] if printed else []


def case_not_running_before(work):
    # the flag is low before en falls, so the event shows nothing
    fall = 1e-6 + 0.25 * PERIOD
    path = work / "idle.txt"
    write(path, 2.5e-6, lambda t: VDD if t < fall else 0.0, lambda t: square(t, 0, 1e-6 + 0.5 * PERIOD),
          lambda t: 0.0)
    code, figures, out = run(path)
    return ["clk_stop_cycles printed with the flag low before en fell"] if "clk_stop_cycles" in figures else []


def case_restart(work):
    # en rises at 1 us and falls at 2.4 us, too late for a stop to be judged, and the clock
    # starts at 1.5 us on a period boundary (full pulses, 50%), or a fifth of a period before a
    # pulse ends (a first pulse of 20%), or never
    problems = []
    for name, start, expected in (("clean", 24 * PERIOD, 50.0), ("runt", 24.3 * PERIOD, 20.0),
                                  ("never", 1.0, None)):
        path = work / f"restart_{name}.txt"
        write(path, 2.5e-6, lambda t: VDD if 1e-6 <= t < 2.4e-6 else 0.0, lambda t: square(t, start, 1.0),
              lambda t: 0.0)
        code, figures, out = run(path)
        got = figures.get("clk_restart_pulse_min_pct")
        if expected is None:
            if got is not None:
                problems.append(f"{name}: clk_restart_pulse_min_pct printed ({got}) with no clock")
        elif got is None or abs(got - expected) > 1.0:
            problems.append(f"{name}: clk_restart_pulse_min_pct = {got}, expected {expected}")
    return problems


def case_bad_inputs(work):
    problems = []
    missing = work / "missing.txt"
    garbled = work / "garbled.txt"
    garbled.write_text("0 1.8 0 0 0\n1e-9 1.8 1e-9 0 1e-9 x\n")
    no_fall = work / "no_fall.txt"
    write(no_fall, 0.5e-6, lambda t: VDD, lambda t: square(t, 0, 1), lambda t: VDD)
    for path in (missing, garbled, no_fall):
        code, figures, out = run(path)
        if code == 0:
            problems.append(f"{path.name}: exit 0")
        if figures:
            problems.append(f"{path.name}: figures printed: {figures}")
    return problems


def main():
    misses_file = ROOT / "tests" / "cases" / "misses.txt"
    misses = set()
    if misses_file.exists():
        misses = {line.split()[0] for line in misses_file.read_text().splitlines()
                  if line.strip() and not line.startswith("#")}
    cases = [case_clean_stop_in_high, case_runt, case_late_stop, case_worst_in_either_order,
             case_flag_stays_high, case_clock_stuck_high, case_not_running_before, case_restart,
             case_bad_inputs]
    failed = 0
    with tempfile.TemporaryDirectory() as folder:
        for case in cases:
            name = "powerdown_" + case.__name__[len("case_"):]
            work = Path(folder) / name
            work.mkdir()
            try:
                problems = case(work)
            except Exception as error:
                problems = [f"could not run: {error}"]
            if not problems:
                print(f"{name}: pass")
            elif name in misses:
                print(f"{name}: miss (listed): " + "; ".join(problems))
            else:
                print(f"{name}: FAIL: " + "; ".join(problems))
                failed += 1
    print(f"{len(cases)} cases, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    os.environ.pop("SIGNOFF_DIR", None)
    sys.exit(main())
