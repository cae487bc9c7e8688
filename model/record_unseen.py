#!/usr/bin/env python3
"""Writes the unseen-crystal run of the model bench into the model document."""
import argparse
import re
import sys
from pathlib import Path

BEGIN = ".. unseen crystal: begin"
END = ".. unseen crystal: end"
LOGGED = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.M)


def section(output, log, status, esr, c0_pf, command):
    # signoff sim prints only the first figures, so they are read from the bench's own log
    figures = dict(LOGGED.findall(log))
    lines = [BEGIN, "", f"Made by ``{command}``, which ran the model bench at tt with an ESR of "
             f"{esr:g} ohm and C0 of {c0_pf:g} pF.", ""]
    key = f"{esr:g}"
    wanted = [f"model_code_{key}", f"spice_code_{key}", "code_error", "r_error_worst_ohm"]
    if status != 0 or any(name not in figures for name in wanted):
        reasons = [line for line in output.splitlines() if "exited with" in line]
        if reasons:
            reason = reasons[0].split(": ", 1)[-1]
        elif status != 0:
            reason = f"signoff sim exited with {status}"
        else:
            reason = "the bench's log holds no agreement figure"
        lines += [f"The run failed and gave no agreement figure ({reason}).", ""]
    else:
        code = int(float(figures[f"spice_code_{key}"]))
        rows = [("Lowest sustaining code, model", figures[f"model_code_{key}"]),
                ("Lowest sustaining code, transistors", figures[f"spice_code_{key}"]),
                ("Code error", figures["code_error"])]
        if code < 32:
            rows += [(f"-R at code {code}, model", f"{float(figures[f'model_ohm_code{code}']):.1f} ohm"),
                     (f"-R at code {code}, transistors",
                      f"{float(figures[f'spice_ohm_code{code}']):.1f} ohm")]
        rows += [("Worst -R error over codes 0 to 31 (model minus transistors)",
                  f"{float(figures['r_error_worst_ohm']):.2f} ohm")]
        width = max(len(name) for name, _ in rows)
        rule = "=" * width + "  " + "=" * 10
        lines += [rule, f"{'Figure':<{width}}  Value", rule]
        lines += [f"{name:<{width}}  {value}" for name, value in rows]
        lines += [rule, ""]
        verdict = "meets" if float(figures["code_error"]) <= 1 else "misses"
        lines += [f"The run {verdict} the model agreement row's limit of one code.", ""]
    return "\n".join(lines + [END])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="what signoff sim printed for the model bench")
    parser.add_argument("status", type=int, help="its exit status")
    parser.add_argument("log", help="the bench's command.log in signoff's run folder")
    parser.add_argument("document")
    parser.add_argument("--esr", type=float, required=True)
    parser.add_argument("--c0-pf", type=float, required=True)
    parser.add_argument("--command", default="make model-unseen")
    args = parser.parse_args(argv[1:])
    document = Path(args.document)
    text = document.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"record_unseen: {document} has no single unseen-crystal section", file=sys.stderr)
        return 1
    output = Path(args.output).read_text() if Path(args.output).is_file() else ""
    log = Path(args.log).read_text() if Path(args.log).is_file() else ""
    start = text.index(BEGIN)
    stop = text.index(END) + len(END)
    document.write_text(text[:start] + section(output, log, args.status, args.esr, args.c0_pf,
                                               args.command) + text[stop:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
