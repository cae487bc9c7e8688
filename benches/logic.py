#!/usr/bin/env python3
"""Logic bench: the drive-margin search around the model in Icarus, then the reset test."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def simulate(name, sources, plusargs, work):
    image = work / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(image)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.stdout.write(build.stdout + build.stderr)
        raise RuntimeError(f"{name} does not compile")
    run = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=work, capture_output=True, text=True,
                         timeout=600)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{name} stopped with exit status {run.returncode}")
    return run.stdout


def figure(output, name, end):
    if not re.search(rf"^{re.escape(end)}", output, re.M):
        raise RuntimeError(f"no '{end}' line: the simulation did not finish")
    values = re.findall(rf"^{name} = (\d+)\s*$", output, re.M)
    if len(values) != 1:
        raise RuntimeError(f"{len(values)} lines of {name}, expected one")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.txt"))
    parser.add_argument("--model", default=str(ROOT / "model" / "luano_model.sv"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "trim.sv"))
    parser.add_argument("--bench", default=str(ROOT / "benches" / "logic_tb.sv"))
    parser.add_argument("--reset", default=str(ROOT / "benches" / "logic_reset.sv"))
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is not installed")
            return 1
    for path in (args.params, args.model, args.rtl, args.bench, args.reset):
        if not Path(path).is_file():
            print(f"logic: no file {path}")
            return 1

    own_work = not os.environ.get("SIGNOFF_DIR")
    work = Path(tempfile.mkdtemp(prefix="logic_")) if own_work else Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    check = ROOT / "benches" / "logic_check.sv"
    try:
        bench = simulate("logic_tb", [args.rtl, args.model, check, args.bench],
                         [f"+params={Path(args.params).resolve()}"], work)
        figure(bench, "failures", "logic bench finished")
        reset = simulate("logic_reset", [args.rtl, args.reset], [], work)
        figure(reset, "unknown_outputs", "reset test finished")
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}")
        return 1
    finally:
        if own_work:
            shutil.rmtree(work, ignore_errors=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: simulation cpu time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
