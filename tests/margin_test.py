#!/usr/bin/env python3
"""Known answers for long/margin.py on written summary lines."""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "long" / "margin.py"
AMPLITUDES = {"hot": [0.10, 0.14, 0.17, 0.20, 0.23], "cold": [0.08, 0.12, 0.15, 0.18, 0.21]}


def df_lines(order):
    lines = []
    for corner in order:
        for code, amplitude in enumerate(AMPLITUDES[corner]):
            # signoff prints an --at value as a float
            # and cuts a long line short after its last figure
            lines.append(f"df {corner} code={code}.0: segments_run=12, amplitude_v={amplitude}, "
                         "duty_pct=50.1 and 15 more")
    return "\n".join(lines) + "\n"


FLAGS = ("flag hot sample 1: flag_rise_mv=170, flag_fall_mv=130\n"
         "flag hot sample 2: flag_rise_mv=190, flag_fall_mv=160\n"
         "flag cold sample 1: flag_rise_mv=180, flag_fall_mv=140\n")


def run(work, df_text, flag_text):
    (work / "df.txt").write_text(df_text)
    (work / "flag.txt").write_text(flag_text)
    result = subprocess.run([sys.executable, str(SCRIPT), "--df", str(work / "df.txt"), "--flag",
                             str(work / "flag.txt")], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            figures[name] = int(value)
    return result.returncode, figures


def main():
    failed = 0
    checks = []
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        # a search at hot stops above code 1 (0.14 V over the lowest fall, 130 mV), and cold
        # then needs code 3 to stay above the highest fall (160 mV) and code 4 to clear the
        # highest rise (190 mV): margins 2 and 3, in either order of corners
        for order in (("hot", "cold"), ("cold", "hot")):
            code, figures = run(work, df_lines(order), FLAGS)
            checks.append((f"margin_known_{order[0]}_first", code == 0 and figures.get("margin_with_boost") == 2
                           and figures.get("margin_without_boost") == 3, f"exit {code}, {figures}"))
        code, figures = run(work, df_lines(("hot", "cold")), FLAGS + "flag cold sample 2: flag_rise_mv=180\n")
        checks.append(("margin_flag_without_fall", code != 0 and not figures, f"exit {code}, {figures}"))
        code, figures = run(work, df_lines(("hot",)).replace("0.17", "x"), FLAGS)
        checks.append(("margin_garbled_amplitude", code != 0 and not figures, f"exit {code}, {figures}"))
        # the same thresholds at hot as a mismatch run's summary, which gives each figure's range
        summary = ("flag hot code=0.0 mismatch: flag_rise_mv=170..190(sigma 10), flag_fall_mv=130..160(sigma 15)\n"
                   "flag cold sample 1: flag_rise_mv=180, flag_fall_mv=140\n")
        code, figures = run(work, df_lines(("hot", "cold")), summary)
        checks.append(("margin_mismatch_summary", code == 0 and figures.get("margin_with_boost") == 2
                       and figures.get("margin_without_boost") == 3, f"exit {code}, {figures}"))
        # code 0 at hot dies (0.10 V was below every threshold anyway), and a run that says
        # neither is refused
        dead = df_lines(("hot", "cold")).replace("amplitude_v=0.1,", "amplitude_found=0,", 1)
        code, figures = run(work, dead, FLAGS)
        checks.append(("margin_dead_code", code == 0 and figures.get("margin_with_boost") == 2
                       and figures.get("margin_without_boost") == 3, f"exit {code}, {figures}"))
        silent = df_lines(("hot", "cold")).replace("amplitude_v=0.1,", "", 1)
        code, figures = run(work, silent, FLAGS)
        checks.append(("margin_amplitude_missing", code != 0 and not figures, f"exit {code}, {figures}"))
        code, figures = run(work, "df hot code=0: amplitude_v=0.1\n", FLAGS)
        checks.append(("margin_codes_too_few", code == 0 and not figures, f"exit {code}, {figures}"))
    for name, good, detail in checks:
        print(f"{name}: {'pass' if good else 'FAIL: ' + detail}")
        failed += not good
    print(f"{len(checks)} cases, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
