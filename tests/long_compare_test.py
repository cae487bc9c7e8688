#!/usr/bin/env python3
"""Known answers for long/compare.py."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "long"


def run(df, osc):
    result = subprocess.run([sys.executable, str(ROOT / "long" / "compare.py"), str(CASES / df), str(CASES / osc)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def main():
    failures = []

    # 0.63 against 0.62 is 1.61% high, inside 5%
    code, text = run("df_063.txt", "osc_062.txt")
    if code != 0 or "difference_pct = 1.61" not in text:
        failures.append(f"within: exit {code}, {text!r}")

    # 0.63 against 0.66 is 4.55% low, inside
    code, text = run("df_063.txt", "osc_066.txt")
    if code != 0 or "difference_pct = -4.55" not in text:
        failures.append(f"low: exit {code}, {text!r}")

    # 0.63 against 0.59 is 6.78% high, outside
    code, text = run("df_063.txt", "osc_059.txt")
    if code == 0 or "difference_pct = 6.78" not in text:
        failures.append(f"outside: exit {code}, {text!r}")

    # a long run that was voided (no settled amplitude) must fail
    code, text = run("df_063.txt", "osc_void.txt")
    if code == 0:
        failures.append(f"void: exit {code}, {text!r}")

    # the df figure missing must fail
    code, text = run("osc_062.txt", "osc_062.txt")
    if code == 0:
        failures.append(f"no df figure: exit {code}, {text!r}")

    for failure in failures:
        print("long_compare:", failure)
    print(f"long_compare: {5 - len(failures)} of 5 cases pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
