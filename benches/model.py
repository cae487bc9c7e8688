#!/usr/bin/env python3
"""Model bench: block runs, the real-number model, and the transistors' AC code sweep."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import make_params  # noqa: E402

CORE = ROOT / "top" / "luano_core.spice"
ESRS = [150.0, 300.0, 600.0]
C0_F = 3e-12
NO_CODE = 32

# the amplifier's current in the code sweep against the dac run's, and the floor of a
# live reference node
CURRENT_TOLERANCE = 0.01
REFERENCE_MIN_V = 0.3
GAP_MAX_V = 0.01


class BenchError(Exception):
    pass


# ngspice

def spice_number(text):
    """a number with an ngspice scale suffix, as signoff passes a crossing's value."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    text = text.strip().lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scales[suffix]
    return float(text)


def assemble(deck, header, netlist, params=""):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    includes = [f".include {header}", f".include {netlist}", f".include {CORE}"]
    return "\n".join([lines[0]] + includes + ([params] if params else []) + lines[1:]) + "\n"


def run_ngspice(name, text, work):
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited {result.returncode} (see {log})")
    return log.read_text(errors="replace").splitlines()


def parse_codes(lines, where="code sweep"):
    """code, reference voltage, xi - xo, amplifier current, stepped, good, r, x for codes 0 to 31."""
    points = make_params.rows(lines, "code", 8, where)
    if [p[0] for p in points] != list(range(32)):
        raise BenchError(f"{where}: codes {[int(p[0]) for p in points]}, 0 to 31 expected")
    return points


def check_codes(points, currents, where="code sweep"):
    """every code's operating point live and its amplifier current the dac run's."""
    worst = 0.0
    for code, reference, gap, current, _, good, _, _ in points:
        code = int(code)
        if good < 0.5 or reference < REFERENCE_MIN_V or abs(gap) > GAP_MAX_V:
            raise BenchError(f"{where}: false operating point at code {code} "
                             f"(iref {reference:g} V, xi - xo {gap:g} V)")
        error = current / currents[code] - 1
        if abs(error) > CURRENT_TOLERANCE:
            raise BenchError(f"{where}: amplifier current {current:g} A at code {code}, "
                             f"dac run {currents[code]:g} A")
        worst = max(worst, abs(error))
    return worst


# picking

def lowest_sustaining(resistances, esr):
    for code, ohm in enumerate(resistances):
        if ohm > esr:
            return code
    return NO_CODE


def worst_error(errors):
    return max(errors, key=abs)


def code_error(model_codes, spice_codes):
    if not model_codes or sorted(model_codes) != sorted(spice_codes):
        raise BenchError("the model and the transistors were not run at the same crystals")
    return max(abs(model_codes[esr] - spice_codes[esr]) for esr in model_codes)


# icarus

def build_model(work):
    binary = work / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                             str(ROOT / "model" / "luano_model.sv"),
                             str(ROOT / "model" / "codes_tb.sv")],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return binary


def parse_model(lines, where="model run"):
    found = make_params.figures(lines)
    if any("FATAL" in line or "ERROR" in line for line in lines):
        raise BenchError(f"{where}: " + " ".join(line for line in lines if "FATAL" in line))
    resistances = [make_params.figure(found, f"model_ohm_code{code}", where) for code in range(32)]
    lowest = make_params.figure(found, "lowest_sustaining_code", where)
    if lowest != int(lowest) or not 0 <= lowest <= NO_CODE:
        raise BenchError(f"{where}: lowest sustaining code {lowest:g}")
    return resistances, int(lowest)


def run_model(binary, params, esr, c0, work):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+esr={esr:g}",
                             f"+c0={c0:g}", "+no_flag"], cwd=work, capture_output=True, text=True)
    (work / f"model_{esr:g}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} at {esr:g} ohm")
    return parse_model(result.stdout.splitlines(), f"model run at {esr:g} ohm")


# bench

def bench(header, netlist, work, corner, esrs, c0):
    work.mkdir(parents=True, exist_ok=True)
    figures = {}

    amp = make_params.parse_amp(run_ngspice("amp", assemble("model_amp.sp", header, netlist), work))
    currents = make_params.parse_dac(
        run_ngspice("dac", assemble("model_dac.sp", header, netlist), work))
    admittance = make_params.parse_admittance(
        run_ngspice("admittance", assemble("model_admittance.sp", header, netlist), work))
    params, quality = make_params.make_params(amp, currents, admittance)
    params_path = work / "params.txt"
    make_params.write_params(params_path, params,
                             f"generated by benches/model.py from the block runs at {corner}")
    figures.update(quality)

    binary = build_model(work)
    model_codes = {}
    model_ohms = None
    for esr in esrs:
        model_ohms, model_codes[esr] = run_model(binary, params_path, esr, c0, work)

    points = parse_codes(run_ngspice("codes", assemble("model_codes.sp", header, netlist,
                                                       f".param c0_load={c0:g}"), work))
    figures["drive_current_error_pct"] = 100 * check_codes(points, currents)
    figures["operating_points_stepped"] = sum(int(p[4]) for p in points)
    spice_ohms = [p[6] for p in points]
    spice_codes = {esr: lowest_sustaining(spice_ohms, esr) for esr in esrs}

    figures["code_error"] = code_error(model_codes, spice_codes)
    for esr in esrs:
        figures[f"model_code_{esr:g}"] = model_codes[esr]
        figures[f"spice_code_{esr:g}"] = spice_codes[esr]
    errors = [m - s for m, s in zip(model_ohms, spice_ohms)]
    figures["r_error_worst_ohm"] = worst_error(errors)
    for code in range(32):
        figures[f"spice_ohm_code{code}"] = spice_ohms[code]
        figures[f"model_ohm_code{code}"] = model_ohms[code]
        figures[f"r_error_ohm_code{code}"] = errors[code]
    return figures


def main(argv):
    # another crystal comes from the command line or from signoff sim --at esr=... --at c0=...
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--esr", type=float, nargs="+", help="crystal ESRs, ohm")
    parser.add_argument("--c0", type=float, help="crystal shunt capacitance, F")
    args = parser.parse_args(argv[1:])
    try:
        if args.esr:
            esrs = args.esr
        elif os.environ.get("SIGNOFF_ESR"):
            esrs = [spice_number(os.environ["SIGNOFF_ESR"])]
        else:
            esrs = ESRS
        if args.c0 is not None:
            c0 = args.c0
        elif os.environ.get("SIGNOFF_C0"):
            c0 = spice_number(os.environ["SIGNOFF_C0"])
        else:
            c0 = C0_F
    except ValueError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        print(f"model bench: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        figures = bench(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                        Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "?"),
                        esrs, c0)
    except (BenchError, make_params.BlockRunError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
