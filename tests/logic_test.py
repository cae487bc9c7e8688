#!/usr/bin/env python3
"""Known answers for the logic bench (benches/logic.py and its testbenches), run on copies."""
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"


def simulate(top, sources, work):
    image = work / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        return build.returncode, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True, timeout=600)
    return run.returncode, run.stdout + run.stderr


def runner(work, *options):
    env = dict(os.environ, SIGNOFF_DIR=str(work / "run"))
    result = subprocess.run([sys.executable, str(BENCHES / "logic.py")] + list(options), capture_output=True,
                            text=True, timeout=900, env=env)
    return result.returncode, result.stdout + result.stderr


def edited(source, work, name, old, new):
    text = source.read_text()
    if text.count(old) != 1:
        raise RuntimeError(f"{name}: the text to change is not in {source.name} exactly once")
    path = work / name
    path.write_text(text.replace(old, new))
    return path


def check_functions(work):
    code, output = simulate("logic_check_known", [BENCHES / "logic_check.sv", CASES / "logic_check_known.sv"], work)
    match = re.search(r"^logic_check: (\d+) of (\d+) checks wrong", output, re.M)
    if code != 0 or not match:
        return [f"did not run: {output.strip()[-300:]}"]
    if match.group(1) != "0":
        return [line for line in output.splitlines() if line.startswith("wrong:")]
    return []


def wrong_expectation(work):
    bench = edited(BENCHES / "logic_tb.sv", work, "logic_tb.sv",
                   'report("load_functional", 5\'d9,', 'report("load_functional", 5\'d10,')
    code, output = runner(work, "--bench", str(bench))
    problems = []
    if code != 0:
        problems.append(f"the run stopped with status {code}")
    if not re.search(r"^failures = 1\s*$", output, re.M):
        problems.append("failures is not 1")
    failed = re.findall(r"^case (\S+):.*, FAIL", output, re.M)
    if failed != ["load_functional"]:
        problems.append(f"failed cases {failed}, expected load_functional alone")
    return problems


def wrong_boost_expectation(work):
    bench = edited(BENCHES / "logic_tb.sv", work, "logic_tb.sv",
                   "code_changes == 0 && code === 5'd16", "code_changes == 0 && code === 5'd17")
    code, output = runner(work, "--bench", str(bench))
    problems = []
    if code != 0:
        problems.append(f"the run stopped with status {code}")
    if not re.search(r"^failures = 1\s*$", output, re.M):
        problems.append("failures is not 1")
    failed = re.findall(r"^case (\S+):.*, FAIL", output, re.M)
    if failed != ["hold0_no_boost"]:
        problems.append(f"failed cases {failed}, expected hold0_no_boost alone")
    return problems


def reset_left_out(work):
    rtl = edited(ROOT / "rtl" / "trim.sv", work, "trim.sv",
                 "      DONE       <= 1'b0;\n      FAIL       <= 1'b0;\n      count",
                 "      FAIL       <= 1'b0;\n      count")
    code, output = simulate("logic_reset", [rtl, BENCHES / "logic_reset.sv"], work)
    if code != 0 or not re.search(r"^unknown_outputs = 1\s*$", output, re.M):
        return [f"a done without reset does not give unknown_outputs = 1 (status {code})"]
    return []


def boost_reset_left_out(work):
    # boost unknown forces CODE's four low bits unknown too, since the reset code 16 has them at 0
    rtl = edited(ROOT / "rtl" / "trim.sv", work, "trim.sv",
                 "      BOOST        <= 1'b0;\n      locked       <= 1'b0;",
                 "      locked       <= 1'b0;")
    code, output = simulate("logic_reset", [rtl, BENCHES / "logic_reset.sv"], work)
    if code != 0 or not re.search(r"^unknown_outputs = 5\s*$", output, re.M):
        return [f"a boost without reset does not give unknown_outputs = 5 (status {code})"]
    return []


def refused(code, output):
    problems = ["the run passed"] if code == 0 else []
    if re.search(r"^failures = ", output, re.M):
        problems.append("a failures figure was printed")
    return problems


def missing_params(work):
    return refused(*runner(work, "--params", str(work / "no_such_params.txt")))


def garbled_params(work):
    params = work / "garbled_params.txt"
    text = (ROOT / "model" / "params_tt.txt").read_text()
    params.write_text(re.sub(r"^flag_rise_v .*$", "flag_rise_v high", text, flags=re.M))
    return refused(*runner(work, "--params", str(params)))


def unfinished(work):
    bench = edited(BENCHES / "logic_tb.sv", work, "logic_tb.sv",
                   "    // margins and crystals\n", "    $finish;\n    // margins and crystals\n")
    code, output = runner(work, "--bench", str(bench))
    return ["a bench that stops before its figures passed"] if code == 0 else []


CASES_RUN = {
    "logic_check_known": check_functions,
    "logic_wrong_expectation": wrong_expectation,
    "logic_wrong_boost_expectation": wrong_boost_expectation,
    "logic_reset_left_out": reset_left_out,
    "logic_boost_reset_left_out": boost_reset_left_out,
    "logic_missing_params": missing_params,
    "logic_garbled_params": garbled_params,
    "logic_unfinished": unfinished,
}


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"FAIL: {tool} is not on PATH")
            return 1
    misses_file = CASES / "misses.txt"
    misses = set()
    if misses_file.exists():
        misses = {line.split()[0] for line in misses_file.read_text().splitlines()
                  if line.strip() and not line.startswith("#")}
    failed = 0
    for name, case in CASES_RUN.items():
        work = Path(tempfile.mkdtemp(prefix=f"{name}_"))
        try:
            problems = case(work)
        except Exception as error:
            problems = [f"could not run: {error}"]
        finally:
            shutil.rmtree(work, ignore_errors=True)
        if not problems:
            state = "pass" if name not in misses else "pass (listed as a miss)"
        elif name in misses:
            state = "miss (listed): " + "; ".join(problems)
        else:
            state = "FAIL: " + "; ".join(problems)
            failed += 1
        print(f"{name}: {state}")
    print(f"{len(CASES_RUN)} logic cases, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
