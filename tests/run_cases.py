#!/usr/bin/env python3
"""Known-answer runs of the bench decks on stand-in cells (see tests/README.md)."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)\s*$")


def kit_header():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not lib.is_dir():
        raise RuntimeError(f"no sky130A models under {lib}")
    parts = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {lib}/continuous/{p}.spice" for p in parts]
    lines += [f".include {lib}/corners/tt.spice", f".include {lib}/corners/tt/specialized_cells.spice",
              f".include {lib}/rescap/res_typical__cap_typical.spice",
              f".include {lib}/rescap/res_typical__cap_typical__lin.spice",
              ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def parse_case(path):
    bench, expects, absents, patch = None, [], [], None
    for line in path.read_text().splitlines():
        if not line.startswith("*"):
            break
        body = line[1:].strip()
        if body.startswith("bench:"):
            bench = body.split(":", 1)[1].strip()
        elif body.startswith("expect:"):
            fields = body.split(":", 1)[1].split()
            if len(fields) != 3:
                raise ValueError(f"{path.name}: expect needs a name, a value and a tolerance: {body}")
            expects.append((fields[0], float(fields[1]), float(fields[2])))
        elif body.startswith("absent:"):
            absents.append(body.split(":", 1)[1].strip())
        elif body.startswith("patch:"):
            patch = body.split(":", 1)[1].strip()
    if bench is None or not (expects or absents):
        raise ValueError(f"{path.name}: no bench or no expectation")
    return bench, expects, absents, patch


def assemble(bench, stand_in):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    defines_core = re.search(r"^\.subckt\s+luano_core\b", stand_in, re.M | re.I)
    body = []
    for line in deck[1:]:
        match = re.match(r"^\.include\s+(top/\S+)", line)
        if match:
            if not defines_core:
                body.append((ROOT / match.group(1)).read_text())
            continue
        body.append(line)
    # the case's own parameters are stated again after the deck, so that they override the
    # deck's defaults as signoff's --at does
    params, depth = [], 0
    for line in stand_in.splitlines():
        if re.match(r"^\.subckt\s", line, re.I):
            depth += 1
        elif re.match(r"^\.ends\b", line, re.I):
            depth -= 1
        elif depth == 0 and re.match(r"^\.param\s", line, re.I):
            params.append(line)
    end = max(i for i, line in enumerate(body) if re.match(r"^\.end\s*$", line, re.I))
    body = body[:end] + params + body[end:]
    return f"{deck[0]}\n{kit_header()}{stand_in}\n" + "\n".join(body) + "\n"


def inline_includes(text):
    out = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(stand_in/\S+)", line)
        out.append((CASES / match.group(1)).read_text() if match else line)
    return "\n".join(out)


def patched_cells(patch, work):
    """the project's own cell schematics, copied and patched, in place of stand-ins"""
    copy = work / "patched"
    shutil.copytree(ROOT / "cells", copy / "cells")
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(CASES / patch)], cwd=copy,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {result.stdout.strip()} {result.stderr.strip()}")
    return "\n".join(cell.read_text() for cell in sorted((copy / "cells").glob("*.spice")))


def run_case(path):
    bench, expects, absents, patch = parse_case(path)
    work = Path(tempfile.mkdtemp(prefix=f"case_{path.stem}_"))
    try:
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        stand_in = inline_includes(path.read_text())
        if patch:
            stand_in = patched_cells(patch, work) + "\n" + stand_in
        (work / "run.sp").write_text(assemble(bench, stand_in))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                                text=True, timeout=1800)
        figures = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    figures[match.group(1)] = None
        if os.environ.get("CASES_VERBOSE"):
            print(f"{path.stem}: " + ", ".join(f"{k}={v}" for k, v in figures.items()))
        problems = []
        if result.returncode != 0:
            problems.append(f"ngspice exited {result.returncode}")
        for name, value, tolerance in expects:
            got = figures.get(name)
            if got is None:
                problems.append(f"{name} missing or not a number")
            elif abs(got - value) > tolerance:
                problems.append(f"{name} = {got:g}, expected {value:g} +/- {tolerance:g}")
        for name in absents:
            if name in figures:
                problems.append(f"{name} printed ({figures[name]}) but must be absent")
        return problems
    finally:
        shutil.rmtree(work, ignore_errors=True)


def main(argv):
    for tool in ("ngspice", "patch"):
        if shutil.which(tool) is None:
            print(f"FAIL: {tool} is not on PATH")
            return 1
    misses_file = CASES / "misses.txt"
    misses = set()
    if misses_file.exists():
        misses = {line.split()[0] for line in misses_file.read_text().splitlines()
                  if line.strip() and not line.startswith("#")}
    selected = argv[1:]
    cases = sorted(p for p in CASES.glob("*.spice") if not selected or p.stem in selected)
    if not cases:
        print("FAIL: no test cases found")
        return 1
    failed = 0
    for path in cases:
        try:
            problems = run_case(path)
        except Exception as error:
            problems = [f"could not run: {error}"]
        if not problems:
            state = "pass" if path.stem not in misses else "pass (listed as a miss)"
        elif path.stem in misses:
            state = "miss (listed): " + "; ".join(problems)
        else:
            state = "FAIL: " + "; ".join(problems)
            failed += 1
        print(f"{path.stem}: {state}")
    print(f"{len(cases)} cases, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
