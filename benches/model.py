#!/usr/bin/env python3
"""Model bench: block runs, the real-number model, the transistors' AC code sweep, and the
model's steady amplitude against the describing-function bench's."""
import argparse
import math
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

# the bench crystal of the df and osc benches, for the amplitude, start-up and growth
BENCH_ESR = 60.0
MOTIONAL_INDUCTANCE_H = 16.5e-3
AMPLITUDE_CODE = 16

# start-up to OSC_OK: with the boost at code 31, without it at the trimmed code. the rising
# threshold is the flag row's limit, since the flag bench is not run here
BOOST_CODE = 31
STARTUP_CODES = [1, 3, 5, 16]
STARTUP_RISE_V = 0.2

# the growth run's -R against the model's at the same amplitude
GROWTH_TOLERANCE_PCT = 2.0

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
    # the core goes in by its full path, since the runs are made in their own folder
    lines = [line for line in (ROOT / "benches" / deck).read_text().splitlines()
             if line.split() != [".include", "top/luano_core.spice"]]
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


def parse_report(lines, code, where):
    """the model's figures at one code: steady amplitude, xo's swing and the start-up time."""
    if any("FATAL" in line or "ERROR" in line for line in lines):
        raise BenchError(f"{where}: " + " ".join(line for line in lines if "FATAL" in line))
    found = make_params.figures(lines)
    if make_params.figure(found, "report_code", where) != code:
        raise BenchError(f"{where}: report of code {found['report_code']}, {code} expected")
    report = {"steady_amplitude_v": make_params.figure(found, "steady_amplitude_v", where)}
    reaches = make_params.figure(found, "startup_reaches", where)
    if reaches not in (0, 1):
        raise BenchError(f"{where}: startup_reaches = {reaches:g}")
    if reaches:
        report["startup_s"] = make_params.figure(found, "startup_s", where)
        if report["startup_s"] <= 0:
            raise BenchError(f"{where}: start-up time {report['startup_s']:g} s")
    elif "startup_s" in found:
        raise BenchError(f"{where}: a start-up time for a code that never reaches the threshold")
    if report["steady_amplitude_v"] > 0:
        for name in ("bias_v", "xo_low_v", "xo_high_v"):
            report[name] = make_params.figure(found, name, where)
    if "negres_at_amplitude_ohm" in found:
        report["negres_at_amplitude_ohm"] = make_params.figure(found, "negres_at_amplitude_ohm",
                                                                where)
    return report


def run_report(binary, params, code, work, amplitude=None):
    plusargs = [f"+params={params}", f"+esr={BENCH_ESR:g}", f"+c0={C0_F:g}", "+no_flag",
                f"+report={code}", f"+rise={STARTUP_RISE_V:g}"]
    if amplitude is not None:
        plusargs.append(f"+amplitude={amplitude:.9g}")
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=work, capture_output=True,
                            text=True)
    (work / f"report_{code}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} in the report of code {code}")
    return parse_report(result.stdout.splitlines(), code, f"model report of code {code}")


# describing-function bench and growth run

def parse_df(lines, where="df run"):
    """the steady amplitude at code 16 that the df bench prints."""
    found = make_params.figures(lines)
    if found.get("amplitude_found") != "1":
        raise BenchError(f"{where}: no steady amplitude found "
                         f"(amplitude_found = {found.get('amplitude_found', 'missing')})")
    amplitude = make_params.figure(found, "amplitude_v", where)
    if not 0 < amplitude < 10:
        raise BenchError(f"{where}: amplitude_v = {amplitude:g}")
    return amplitude


def amplitude_error(model_v, df_v):
    return 100 * abs(model_v / df_v - 1)


def parse_growth(lines, where="growth run"):
    """xi's amplitude early and late in the growth run, and their times."""
    found = make_params.figures(lines)
    if found.get("growth_operating_point_good") != "1":
        raise BenchError(f"{where}: no live operating point")
    values = [make_params.figure(found, name, where) for name in
              ("growth_early_v", "growth_late_v", "growth_early_s", "growth_late_s")]
    if not (values[0] > 0 and values[1] > 0 and values[3] > values[2]):
        raise BenchError(f"{where}: amplitudes {values[0]:g} and {values[1]:g} V "
                         f"at {values[2]:g} and {values[3]:g} s")
    return values


def growth_negres(early_v, late_v, early_s, late_s):
    """-R from the envelope's growth: d(ln a)/dt = (r - esr) / (2 lm)."""
    return BENCH_ESR + 2 * MOTIONAL_INDUCTANCE_H * math.log(late_v / early_v) / (late_s - early_s)


def run_model(binary, params, esr, c0, work):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+esr={esr:g}",
                             f"+c0={c0:g}", "+no_flag"], cwd=work, capture_output=True, text=True)
    (work / f"model_{esr:g}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} at {esr:g} ohm")
    return parse_model(result.stdout.splitlines(), f"model run at {esr:g} ohm")


# bench

def bench(header, netlist, work, corner, esrs, c0, growth=False, vdd=None):
    work.mkdir(parents=True, exist_ok=True)
    figures = {}

    amp = make_params.parse_amp(run_ngspice("amp", assemble("model_amp.sp", header, netlist), work))
    currents = make_params.parse_dac(
        run_ngspice("dac", assemble("model_dac.sp", header, netlist), work))
    admittance = make_params.parse_admittance(
        run_ngspice("admittance", assemble("model_admittance.sp", header, netlist), work))
    triode = make_params.parse_triode(
        run_ngspice("triode", assemble("model_triode.sp", header, netlist), work))
    params, quality = make_params.make_params(amp, currents, admittance, triode)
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

    # steady amplitude with the bench crystal against the df bench at the same corner
    report = run_report(binary, params_path, AMPLITUDE_CODE, work)
    df_v = parse_df(run_ngspice("df", assemble("df.sp", header, netlist), work))
    figures["model_amplitude_v"] = report["steady_amplitude_v"]
    figures["df_amplitude_v"] = df_v
    figures["amplitude_error_pct"] = amplitude_error(report["steady_amplitude_v"], df_v)
    if report["steady_amplitude_v"] > 0:
        figures["model_xo_low_v"] = report["xo_low_v"]
        figures["model_xo_high_v"] = report["xo_high_v"]
        if vdd is not None:
            figures["model_xo_headroom_v"] = vdd - report["xo_high_v"]

    # start-up from the thermal floor, an estimate from the envelope equation
    figures["startup_rise_mv"] = 1000 * STARTUP_RISE_V
    for name, code in [("boost", BOOST_CODE)] + [(f"code{code}", code) for code in STARTUP_CODES]:
        report = run_report(binary, params_path, code, work)
        figures[f"steady_amplitude_{name}_v"] = report["steady_amplitude_v"]
        figures[f"startup_{name}_reaches"] = 1 if "startup_s" in report else 0
        if "startup_s" in report:
            figures[f"startup_{name}_ms"] = 1000 * report["startup_s"]

    if growth:
        values = parse_growth(run_ngspice("growth", assemble("model_growth.sp", header, netlist),
                                          work))
        amplitude = math.sqrt(values[0] * values[1])
        report = run_report(binary, params_path, AMPLITUDE_CODE, work, amplitude)
        figures["growth_amplitude_mv"] = 1000 * amplitude
        figures["growth_negres_ohm"] = growth_negres(*values)
        figures["growth_model_negres_ohm"] = report["negres_at_amplitude_ohm"]
        figures["growth_error_pct"] = 100 * (report["negres_at_amplitude_ohm"]
                                             / figures["growth_negres_ohm"] - 1)
    return figures


def main(argv):
    # another crystal comes from the command line or from signoff sim --at esr=... --at c0=...
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--esr", type=float, nargs="+", help="crystal ESRs, ohm")
    parser.add_argument("--c0", type=float, help="crystal shunt capacitance, F")
    parser.add_argument("--growth", action="store_true",
                        help="also the whole oscillator's growth from 5 mV against the model's -R")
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
        growth = args.growth or spice_number(os.environ.get("SIGNOFF_GROWTH", "0")) > 0
        vdd = spice_number(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
        figures = bench(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                        Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER", "?"),
                        esrs, c0, growth, vdd)
    except (BenchError, make_params.BlockRunError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if growth and abs(figures["growth_error_pct"]) > GROWTH_TOLERANCE_PCT:
        print(f"model bench: the model's -R is {figures['growth_error_pct']:+.2f}% off the growth "
              f"run's, beyond {GROWTH_TOLERANCE_PCT:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
