#!/usr/bin/env python3
"""Known-answer tests of the real-number model, its parameter fit and the model bench."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL_CASES = CASES / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import make_params  # noqa: E402
import model as model_bench  # noqa: E402
import record_unseen  # noqa: E402
import run_cases  # noqa: E402

W = 2 * math.pi * 16e6
KNOWN = MODEL_CASES / "params_known.txt"
TESTS = []


def test(function):
    TESTS.append(function)
    return function


class Failure(Exception):
    pass


def near(name, got, expected, relative):
    if got is None or not math.isfinite(got) or abs(got - expected) > relative * abs(expected):
        raise Failure(f"{name} = {got}, expected {expected:.6g} within {100 * relative:g}%")


def raises(name, errors, function, *args):
    try:
        function(*args)
    except errors:
        return
    raise Failure(f"{name} was accepted")


# icarus

def icarus(bench, params, *plusargs, expect_fail=False):
    work = Path(tempfile.mkdtemp(prefix="model_test_"))
    try:
        binary = work / "run.vvp"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                                str(ROOT / "model" / "luano_model.sv"), str(bench)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise Failure(f"iverilog: {built.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", *plusargs],
                             capture_output=True, text=True, timeout=600)
        failed = run.returncode != 0 or "FATAL" in run.stdout + run.stderr
        if failed != expect_fail:
            raise Failure(f"vvp {'passed' if expect_fail else 'failed'}: "
                          f"{(run.stdout + run.stderr).strip()[-300:]}")
        return run.stdout.splitlines()
    finally:
        shutil.rmtree(work, ignore_errors=True)


def values(lines):
    found = make_params.figures(lines)
    return {name: float(value) for name, value in found.items()}


def tagged(lines, tag):
    return {float(line.split()[1]): float(line.split()[2]) for line in lines
            if line.startswith(tag + " ")}


def nodal_negres(gm, cm, g1, c1, g2, c2, gx, cx):
    """-re(z) from the nodal matrix, solved by cramer's rule: 1 a into xo, out of xi."""
    y1 = g1 + 1j * W * c1
    y2 = g2 + 1j * W * c2
    yx = gx + 1j * W * cx
    transfer = gm - 1j * W * cm
    a, b = y1 + yx, -yx
    c, d = transfer - yx, y2 + yx
    det = a * d - b * c
    v_xi = (-1 * d - b * 1) / det
    v_xo = (a * 1 - c * -1) / det
    return -(v_xo - v_xi).real


# two-node solver

@test
def network_lossless():
    gm, c1, c2, c0 = 2e-3, 12e-12, 12e-12, 3e-12
    expected = gm * c1 * c2 / ((gm * c0) ** 2 + W ** 2 * (c0 * c1 + c0 * c2 + c1 * c2) ** 2)
    got = values(icarus(MODEL_CASES / "network_tb.sv", KNOWN, "+no_flag", f"+gm={gm}",
                        f"+c1={c1}", f"+c2={c2}", f"+cx={c0}"))
    near("negres_ohm", got.get("negres_ohm"), expected, 0.001)
    near("negres_ohm", expected, 567.46, 0.0001)


@test
def network_feedback_resistor():
    # 20 kohm between the pins costs over 10% here, so a dropped rf shows
    args = dict(gm=2e-3, cm=0.0, g1=0.0, c1=12e-12, g2=0.0, c2=12e-12, gx=1 / 20e3, cx=3e-12)
    expected = nodal_negres(**args)
    lossless = nodal_negres(**dict(args, gx=0.0))
    if abs(expected / lossless - 1) < 0.1:
        raise Failure("the resistor moves the answer too little to be seen")
    got = values(icarus(MODEL_CASES / "network_tb.sv", KNOWN, "+no_flag",
                        *(f"+{name}={value}" for name, value in args.items())))
    near("negres_ohm", got.get("negres_ohm"), expected, 0.001)


@test
def network_every_element():
    args = dict(gm=1.5e-3, cm=45e-15, g1=3e-6, c1=12.3e-12, g2=25e-6, c2=12.45e-12,
                gx=2e-6, cx=3.015e-12)
    got = values(icarus(MODEL_CASES / "network_tb.sv", KNOWN, "+no_flag",
                        *(f"+{name}={value}" for name, value in args.items())))
    near("negres_ohm", got.get("negres_ohm"), nodal_negres(**args), 0.001)


# amplifier

def bessel_i(order, x):
    return sum((x / 2) ** (2 * k + order) / (math.factorial(k) * math.factorial(k + order))
               for k in range(60))


@test
def gm_exponential():
    # i = is exp((v - vt)/(n ut)): gm = i/(n ut), and with the mean held the fundamental
    # gives gm(a)/gm = 2 i1(u)/(u i0(u)), u = a/(n ut)
    lines = icarus(MODEL_CASES / "gm_tb.sv", MODEL_CASES / "params_weak.txt", "+no_flag",
                   "+code=16")
    got = values(lines)
    slope = 1.67 * got["ut_v"]
    near("ut_v", got["ut_v"], 8.617333e-5 * 300.15, 1e-6)
    near("current_a", got["current_a"], 20e-6 + 16 * 6.4516e-6, 1e-9)
    near("gm0_s", got["gm0_s"], got["current_a"] / slope, 0.001)
    for tag in ("gm_table_s", "gm_exact_s"):
        for amplitude, gm in tagged(lines, tag).items():
            u = amplitude / slope
            expected = got["gm0_s"] * 2 * bessel_i(1, u) / (u * bessel_i(0, u))
            near(f"{tag} at {amplitude} V", gm, expected, 0.003 if tag == "gm_table_s" else 0.001)
    for amplitude, bias in tagged(lines, "bias_v").items():
        near(f"bias at {amplitude} V", bias - got["gate_v"],
             -slope * math.log(bessel_i(0, amplitude / slope)), 0.001)
    # a drain that never reaches its rail leaves the fundamental in phase with xi
    for amplitude, quadrature in tagged(lines, "quadrature_s").items():
        if abs(quadrature) > 1e-4 * got["gm0_s"]:
            raise Failure(f"quadrature gm {quadrature} S at {amplitude} V")


@test
def gm_square_law():
    # i = k (v - vt)^2: mean k ((vb - vt)^2 + a^2/2) held at i, fundamental 2 k (vb - vt).
    # is is so small that the overdrive is some 27 kV, so the amplitudes are scaled to match
    # and only the exact function is read (the table ends at 3.8 V)
    lines = icarus(MODEL_CASES / "gm_tb.sv", MODEL_CASES / "params_strong.txt", "+no_flag",
                   "+code=16", "+amplitude_scale=5e4")
    got = values(lines)
    k = 1e-15 / (2 * 1.67 * got["ut_v"]) ** 2
    current = got["current_a"]
    near("gm0_s", got["gm0_s"], 2 * math.sqrt(k * current), 0.001)
    for amplitude, gm in tagged(lines, "gm_exact_s").items():
        expected = 2 * k * math.sqrt(current / k - amplitude ** 2 / 2)
        near(f"gm at {amplitude} V", gm, expected, 0.001)


@test
def steady_amplitude():
    lines = icarus(MODEL_CASES / "gm_tb.sv", KNOWN, "+no_flag", "+code=16", "+esr=300")
    got = values(lines)
    if not 0.01 < got["steady_v"] < 10:
        raise Failure(f"steady amplitude {got['steady_v']} V")
    near("negres at the steady amplitude", got["negres_steady_ohm"], 300.0, 0.001)
    lines = icarus(MODEL_CASES / "gm_tb.sv", KNOWN, "+no_flag", "+code=0", "+esr=5000")
    if values(lines)["steady_v"] != 0.0:
        raise Failure("a code that does not sustain has a steady amplitude")


# the rail at xo, against a slow direct solution of the same circuit: xo's node integrated
# by fourth-order runge-kutta at 256 steps a cycle, periodic by secant on its start, its mean
# brought to xi's bias by secant, and the network's current at the fundamental by plain
# iteration. the drain current is make_params.drain_current, the model's own equations

def read_params(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            found[name] = float(value)
    return found


def reference_negres(params, code, amplitude, steps=256):
    ut = make_params.BOLTZMANN_OVER_CHARGE * (params["temp_c"] + 273.15)
    device = (params["drain_is_a"], params["drain_n"], params["drain_vt_v"], ut,
              params["drain_m"], params["drain_sigma"], params["drain_theta_mobility"],
              params["drain_theta_saturation"])

    def drain(gate, drain_v):
        return make_params.drain_current(gate, drain_v, *device)

    current = params["mirror_i0_a"] + code * params["mirror_lsb_a"]
    share = ((current - params["admittance_low_a"])
             / (params["admittance_high_a"] - params["admittance_low_a"]))

    def between(name, unit):
        low, high = params[f"{name}_low_{unit}"], params[f"{name}_high_{unit}"]
        return low + (high - low) * share

    g1, c1 = between("xi_g", "s"), between("xi_c", "f") + 12e-12
    g2 = params["xo_g_low_s"] * (current / params["admittance_low_a"]) ** (
        math.log(params["xo_g_high_s"] / params["xo_g_low_s"])
        / math.log(params["admittance_high_a"] / params["admittance_low_a"]))
    c2 = between("xo_c", "f") + 12e-12
    gx, cx = between("x_g", "s"), between("x_c", "f") + 3e-12
    cm = between("cm", "f")
    ch = c2 + cx * c1 / (cx + c1)

    # small-signal point of the drain model, by bisection
    low, high = -1.0, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if drain(middle, middle) < current else (low, middle)
    bias = (low + high) / 2
    step = 1e-6
    gm0 = (drain(bias + step, bias) - drain(bias - step, bias)) / (2 * step)
    gds0 = (drain(bias, bias + step) - drain(bias, bias - step)) / (2 * step)
    y1 = g1 + 1j * W * c1
    y2 = g2 - gds0 + 1j * W * c2
    dt = 1 / 16e6 / steps

    def cycle(bias_v, drive, start):
        def slope(t, v):
            phase = W * t
            return (current + (drive * complex(math.cos(phase), math.sin(phase))).real
                    - drain(bias_v + amplitude * math.cos(phase), v)) / ch
        v, samples = start, []
        for k in range(steps):
            t = k * dt
            k1 = slope(t, v)
            k2 = slope(t + dt / 2, v + dt / 2 * k1)
            k3 = slope(t + dt / 2, v + dt / 2 * k2)
            k4 = slope(t + dt, v + dt * k3)
            v += dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            samples.append(v)
        return samples

    def secant(function, first, second, tolerance):
        f1, f2 = function(first), function(second)
        for _ in range(40):
            if abs(f2) < tolerance or f2 == f1:
                break
            first, f1, second = second, f2, second - f2 * (second - first) / (f2 - f1)
            f2 = function(second)
        return second

    def periodic(bias_v, drive, guess):
        start = secant(lambda s: cycle(bias_v, drive, s)[-1] - s, guess, guess + 0.01, 1e-10)
        return cycle(bias_v, drive, start)

    v2 = -(y1 + gm0 - 1j * W * cm) * amplitude / (y2 + gds0)
    for _ in range(100):
        drive = -(y1 - 1j * W * cm) * amplitude - (y2 - 1j * W * ch) * v2
        bias = secant(lambda b: sum(periodic(b, drive, b)) / steps - b, bias, bias - 0.01, 1e-9)
        samples = periodic(bias, drive, bias)
        phases = [complex(math.cos(W * (k + 1) * dt), -math.sin(W * (k + 1) * dt))
                  for k in range(steps)]
        fundamental = 2 * sum(v * p for v, p in zip(samples, phases)) / steps
        if abs(fundamental - v2) < 1e-7:
            break
        v2 = fundamental
    currents = [drain(bias + amplitude * math.cos(W * (k + 1) * dt), v)
                for k, v in enumerate(samples)]
    transfer = (2 * sum(i * p for i, p in zip(currents, phases)) / steps - gds0 * v2) / amplitude
    gm = transfer.real / gm0 * model_small_signal_gm(params, current)
    return nodal_negres(gm, cm - transfer.imag / W * model_small_signal_gm(params, current) / gm0,
                        g1, c1, g2, c2, gx, cx), bias, min(samples)


def model_small_signal_gm(params, current):
    ut = make_params.BOLTZMANN_OVER_CHARGE * (params["temp_c"] + 273.15)
    return make_params.ekv_gm(current, params["amp_is_a"], params["amp_theta"], params["amp_n"], ut)


@test
def rail_known():
    # the known device's xo swings below 0.1 V at its steady amplitude, where the rail limits
    # it: with the drain left out its amplitude reads some 50% higher
    params = read_params(KNOWN)
    got = values(icarus(MODEL_CASES / "rail_tb.sv", KNOWN, "+no_flag", "+code=16", "+esr=60"))
    steady = got["steady_v"]
    below, _, _ = reference_negres(params, 16, 0.97 * steady)
    above, _, xo_low = reference_negres(params, 16, 1.03 * steady)
    if not below > 60 > above:
        raise Failure(f"the direct solution does not cross 60 ohm near {steady:.4f} V")
    if xo_low > 0.1 or got["xo_low_v"] > 0.1:
        raise Failure(f"xo stays above {xo_low:.3f} V, so the rail is not reached")
    near("-R 3% below the steady amplitude", got["negres_below_ohm"], below, 0.01)
    near("-R 3% above the steady amplitude", got["negres_above_ohm"], above, 0.01)
    known = steady * (0.97 + 0.06 * (below - 60) / (below - above))
    near("steady amplitude", steady, known, 0.003)
    near("xo's lowest point", got["xo_low_v"], xo_low, 0.2)


# picking

@test
def model_lowest_code():
    lines = icarus(ROOT / "model" / "codes_tb.sv", KNOWN, "+no_flag", "+esr=60")
    ohms = [values(lines)[f"model_ohm_code{code}"] for code in range(32)]
    if any(b <= a for a, b in zip(ohms, ohms[1:])):
        raise Failure("-R does not rise with code")
    for esr, expected in (((ohms[9] + ohms[10]) / 2, 10), (ohms[0] / 2, 0),
                          (ohms[31] + 1, 32), ((ohms[30] + ohms[31]) / 2, 31)):
        got = values(icarus(ROOT / "model" / "codes_tb.sv", KNOWN, "+no_flag", f"+esr={esr}"))
        if got.get("lowest_sustaining_code") != expected:
            raise Failure(f"lowest code at {esr:.2f} ohm: {got.get('lowest_sustaining_code')}, "
                          f"expected {expected}")


@test
def bench_lowest_code():
    ohms = [100 + 20 * code for code in range(32)]
    # -R must exceed the esr: equal does not sustain
    for esr, expected in ((150, 3), (99, 0), (719.5, 31), (720, 32), (5000, 32), (300, 11)):
        got = model_bench.lowest_sustaining(ohms, esr)
        if got != expected:
            raise Failure(f"lowest code at {esr} ohm: {got}, expected {expected}")


@test
def bench_worst_over_esrs():
    spice = {150.0: 1, 300.0: 6, 600.0: 20}
    for model, expected in (({150.0: 4, 300.0: 6, 600.0: 21}, 3),
                            ({150.0: 1, 300.0: 7, 600.0: 16}, 4),
                            ({150.0: 1, 300.0: 6, 600.0: 32}, 12),
                            ({150.0: 3, 300.0: 6, 600.0: 20}, 2)):
        for ordered in (model, dict(reversed(list(model.items())))):
            got = model_bench.code_error(ordered, spice)
            if got != expected:
                raise Failure(f"code error {got}, expected {expected} for {ordered}")
    raises("crystals that differ", model_bench.BenchError, model_bench.code_error,
           {150.0: 1}, {300.0: 1})
    for errors, expected in (([1.0, -3.0, 2.0], -3.0), ([2.0, 1.0, -3.0], -3.0),
                             ([4.0, -3.0, 2.0], 4.0), ([-3.0, 2.0, 4.0], 4.0)):
        got = model_bench.worst_error(errors)
        if got != expected:
            raise Failure(f"worst r error {got}, expected {expected} for {errors}")


# envelope

@test
def envelope_growth():
    got = values(icarus(MODEL_CASES / "envelope_tb.sv", KNOWN, "+mode=growth"))
    expected = 1e-6 * math.exp((got["negres0_ohm"] - 300) * 500e-6 / (2 * 16.5e-3))
    near("amplitude after 500 us", got["amplitude_v"], expected, 0.001)


@test
def envelope_floor():
    got = values(icarus(MODEL_CASES / "envelope_tb.sv", KNOWN, "+mode=floor"))
    near("amplitude after 50 ms at code 0", got["amplitude_v"], 1e-6, 1e-9)


@test
def power_down():
    # en low: -R is zero, so the envelope decays at ESR/(2 Lm) alone, and the flag drops at once
    lines = icarus(MODEL_CASES / "envelope_tb.sv", KNOWN, "+mode=power_down")
    got = values(lines)
    for name, expected in (("osc_ok_on", 1), ("osc_ok_off", 0), ("osc_ok_restart", 0),
                           ("osc_ok_later", 1)):
        if got.get(name) != expected:
            raise Failure(f"{name} = {got.get(name)}, expected {expected}")
    if not got["amplitude_on_v"] > 0.5:
        raise Failure(f"amplitude {got['amplitude_on_v']} V before the power-down, not steady")
    near("amplitude after 500 us with en low", got["amplitude_off_v"],
         got["amplitude_on_v"] * math.exp(-60 * 500e-6 / (2 * 16.5e-3)), 0.001)
    near("amplitude as en rises", got["amplitude_restart_v"], got["amplitude_off_v"], 1e-9)
    near("amplitude after 50 ms with en low", got["amplitude_floor_v"], 1e-6, 1e-9)
    edges = [line.split()[1] for line in lines if line.startswith("flag ")]
    if edges != ["1", "0", "1", "0"]:
        raise Failure(f"flag edges {edges}, expected a rise, the fall with en, a rise and a fall")


@test
def startup_time():
    # at 1 mv -R barely moves from its small-signal value, so t = 2 lm ln(a/1 uv)/(r - esr).
    # higher up -R falls, and the estimate must match the envelope's own growth, which the
    # bench runs at 0.1 us steps
    got = values(icarus(MODEL_CASES / "startup_tb.sv", KNOWN, "+code=16", "+esr=60",
                        "+rise=1e-3", "+no_flag"))
    near("start-up to 1 mV", got["startup_s"],
         2 * 16.5e-3 * math.log(1e3) / (got["negres0_ohm"] - 60), 0.001)
    near("envelope to 1 mV", got["envelope_s"], got["startup_s"], 0.002)
    got = values(icarus(MODEL_CASES / "startup_tb.sv", KNOWN, "+code=3", "+esr=60",
                        "+rise=0.2", "+no_flag"))
    lossless = 2 * 16.5e-3 * math.log(0.2e6) / (got["negres0_ohm"] - 60)
    if not got["startup_s"] > 1.05 * lossless:
        raise Failure(f"start-up to 0.2 V at code 3 takes {got['startup_s']:.6g} s, no more than "
                      f"{lossless:.6g} s at small-signal -R")
    near("envelope to 0.2 V", got["envelope_s"], got["startup_s"], 0.003)
    if got["never_s"] != -1.0 or not got["steady_v"] < 1.0:
        raise Failure(f"a threshold above the steady amplitude gives {got['never_s']}")


@test
def flag_hysteresis():
    lines = icarus(MODEL_CASES / "envelope_tb.sv", KNOWN, "+mode=hysteresis")
    edges = [line.split() for line in lines if line.startswith("flag ")]
    if [edge[1] for edge in edges] != ["1", "0"]:
        raise Failure(f"flag edges {edges}, one rise then one fall expected")
    rise, fall = ([float(v) for v in edge[2:]] for edge in edges)
    if not rise[1] < 0.170 <= rise[0]:
        raise Failure(f"flag rose at {rise[0]} V from {rise[1]} V, not across 0.170 V")
    if not fall[0] <= 0.140 < fall[1]:
        raise Failure(f"flag fell at {fall[0]} V from {fall[1]} V, not across 0.140 V")


# parameter file

def broken_params(work, edit):
    text = KNOWN.read_text()
    broken = edit(text)
    if broken == text:
        raise Failure("the edit left the parameter file as it was")
    path = work / "params.txt"
    path.write_text(broken)
    return path


@test
def params_must_be_whole():
    work = Path(tempfile.mkdtemp(prefix="model_test_"))
    try:
        cases = {
            "missing": None,
            "garbled value": lambda text: text.replace("amp_n 1.67", "amp_n abc"),
            "trailing text": lambda text: text.replace("amp_n 1.67", "amp_n 1.67 volts"),
            "left out": lambda text: text.replace("xo_c_low_f 430e-15\n", ""),
            "unknown name": lambda text: text + "amp_gain 3\n",
            "given twice": lambda text: text + "amp_n 1.5\n",
            "left empty": lambda text: "",
            "flag out of order": lambda text: text.replace("flag_fall_v 0.140", "flag_fall_v 0.2"),
        }
        for name, edit in cases.items():
            path = work / "absent.txt" if edit is None else broken_params(work, edit)
            try:
                icarus(ROOT / "model" / "codes_tb.sv", path, "+esr=300", expect_fail=True)
            except Failure as failure:
                raise Failure(f"{name}: {str(failure)[:80]}")
        icarus(ROOT / "model" / "codes_tb.sv", KNOWN, "+esr=300")
    finally:
        shutil.rmtree(work, ignore_errors=True)


# fits

def ekv_log(is_a, theta, n, vt, temp_c=27.0):
    ut = make_params.BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    lines = [f"temp_c = {temp_c}"]
    currents = [10e-6 + 2.5e-6 * k for k in range(97)]
    for current in currents:
        gate = vt + make_params.ekv_gate_offset(current, is_a, theta, n, ut)
        gm = make_params.ekv_gm(current, is_a, theta, n, ut)
        lines.append(f"amp {current:.9g} {gate:.9g} {gate:.9g} {gm:.9g} {current * 0.13:.9g}")
    lines.append(f"amp_points = {len(currents)}")
    return lines


def dac_log(i0, lsb, count=32):
    lines = [f"dac {code} {i0 + code * lsb:.9g} 0.65 0.9 1e-15" for code in range(count)]
    return lines + [f"dac_points = {count}"]


DRAIN = (0.85, 0.008, 0.05, 0.11)


def triode_log(is_a, n, vt, drain, temp_c=27.0):
    ut = make_params.BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    lines = []
    for gate in [0.5 + 0.1 * k for k in range(12)]:
        for drain_v in [0.05 * k for k in range(33)]:
            current = make_params.drain_current(gate, drain_v, is_a, n, vt, ut, *drain)
            lines.append(f"triode {gate:.3f} {drain_v:.3f} {current:.9g}")
    return lines + [f"triode_points = {len(lines)}"]


def admittance_log(gap=0.0):
    return [f"admittance {code} 0.9 {gap} 1 3e-06 3e-13 {7e-6 if code == 0 else 3.9e-5} "
            f"4.3e-13 2e-06 1.45e-14 {4e-4 if code == 0 else 2.7e-3} -4e-06" for code in (0, 31)]


@test
def fit_known_device():
    is_a, theta, n, vt = 2.8e-4, 0.16, 1.67, 0.70
    amp = make_params.parse_amp(ekv_log(is_a, theta, n, vt))
    currents = make_params.parse_dac(dac_log(20e-6, 6.4516e-6))
    triode = make_params.parse_triode(triode_log(is_a, n, vt, DRAIN))
    params, quality = make_params.make_params(amp, currents,
                                              make_params.parse_admittance(admittance_log()), triode)
    near("mirror_lsb_a", params["mirror_lsb_a"], 6.4516e-6, 1e-6)
    near("mirror_i0_a", params["mirror_i0_a"], 20e-6, 1e-6)
    near("amp_n", params["amp_n"], n, 0.01)
    near("amp_theta", params["amp_theta"], theta, 0.03)
    near("amp_is_a", params["amp_is_a"], is_a, 0.03)
    near("amp_vt_v", params["amp_vt_v"], vt, 0.002)
    if quality["gm_fit_error_pct"] > 0.01:
        raise Failure(f"gm fit error {quality['gm_fit_error_pct']}% on an exact device")
    near("xo_g_high_s", params["xo_g_high_s"], 3.9e-5, 1e-9)
    near("cm_low_f", params["cm_low_f"], 4e-6 / W, 1e-6)
    near("admittance_high_a", params["admittance_high_a"], 20e-6 + 31 * 6.4516e-6, 1e-9)
    # the grid's device is the ekv device with a drain, but its sigma takes 0.8% off gm at
    # vd = vg, which the gm run does not, so the two fits part by about that
    if not all(name in params for name in make_params.DRAIN_PARAMS):
        raise Failure("the drain model's parameters are not written")
    if quality["drain_fit_rms_pct"] > 1.0:
        raise Failure(f"drain fit error {quality['drain_fit_rms_pct']}% rms")


@test
def fit_known_drain():
    # grid and gm run both from one drain model, gm at vd = vg by its own slope
    device = (2.5e-4, 1.6, 0.68) + DRAIN
    ut = make_params.BOLTZMANN_OVER_CHARGE * 300.15
    grid = make_params.parse_triode(triode_log(*device[:3], DRAIN))
    amp_points = []
    for current in [20e-6 + 5e-6 * k for k in range(45)]:
        low, high = 0.0, 2.0
        for _ in range(100):
            gate = (low + high) / 2
            low, high = ((gate, high) if make_params.drain_current(gate, gate, *device[:3], ut, *DRAIN)
                         < current else (low, gate))
        gm = (make_params.drain_current(gate + 1e-6, gate, *device[:3], ut, *DRAIN)
              - make_params.drain_current(gate - 1e-6, gate, *device[:3], ut, *DRAIN)) / 2e-6
        amp_points.append((current, gate, gate, gm, 1e-6))
    fitted, rms, worst = make_params.fit_drain(grid, amp_points, 2.8e-4, 1.67, 0.70, 0.16, ut)
    for name, got, value in zip(make_params.DRAIN_PARAMS, fitted, device):
        near(name, got, value, 0.02)
    if worst > 0.002:
        raise Failure(f"drain fit error {100 * worst}% on an exact device")


@test
def block_runs_must_be_whole():
    error = make_params.BlockRunError
    amp = ekv_log(2.8e-4, 0.16, 1.67, 0.70)
    raises("amp run without temperature", error, make_params.parse_amp, amp[1:])
    raises("amp run with a short count", error, make_params.parse_amp, amp[:-2] + amp[-1:])
    raises("amp run with a garbled point", error, make_params.parse_amp,
           amp[:5] + ["amp 1e-05 0.5 0.5 nan 1e-6"] + amp[5:])
    off = amp[:3] + ["amp 1e-05 0.55 0.60 2e-4 1e-6"] + amp[3:-1] + [f"amp_points = {len(amp) - 1}"]
    raises("amp run with xi off xo", error, make_params.parse_amp, off)
    raises("dac run of 31 codes", error, make_params.parse_dac, dac_log(20e-6, 6.45e-6, 31))
    raises("dac run falling", error, make_params.parse_dac, dac_log(220e-6, -6.45e-6))
    raises("dac run with a dead reference", error, make_params.parse_dac,
           [line.replace(" 0.9 ", " 0.006 ") for line in dac_log(20e-6, 6.45e-6)])
    raises("admittance with xi off xo", error, make_params.parse_admittance,
           admittance_log(gap=0.05))
    raises("admittance of one code", error, make_params.parse_admittance, admittance_log()[:1])
    triode = triode_log(2.8e-4, 1.67, 0.70, DRAIN)
    raises("triode run with a short count", error, make_params.parse_triode, triode[:-2] + triode[-1:])
    raises("triode run with a garbled point", error, make_params.parse_triode,
           triode[:5] + ["triode 0.9 0.4 abc"] + triode[5:])
    raises("triode run without current", error, make_params.parse_triode,
           [line for line in triode if not line.startswith("triode ")] + ["triode_points = 0"])
    raises("triode run short of the drain's swing", error, make_params.parse_triode,
           [line for line in triode[:-1] if float(line.split()[2]) < 0.8]
           + [f"triode_points = {sum(float(line.split()[2]) < 0.8 for line in triode[:-1])}"])
    raises("missing log", error, make_params.read_log, CASES / "model" / "absent.log")
    raises("flag output without figures", error, make_params.flag_thresholds,
           ["flag tt: flag_rise_mv=170.8, flag_rose_all=1"])
    rise, fall = make_params.flag_thresholds(["flag tt: x=1, flag_rise_mv=170.8, flag_fall_mv=141"])
    near("flag_rise_mv", rise, 170.8, 1e-9)
    near("flag_fall_mv", fall, 141.0, 1e-9)


@test
def code_sweep_must_be_whole():
    error = model_bench.BenchError
    points = [f"code {c} 0.9 1e-15 {20e-6 + c * 6.45e-6} 0 1 {100 + 20 * c} -1000"
              for c in range(32)]
    currents = [20e-6 + c * 6.45e-6 for c in range(32)]
    parsed = model_bench.parse_codes(points)
    model_bench.check_codes(parsed, currents)
    raises("a sweep missing code 7", error, model_bench.parse_codes, points[:7] + points[8:])
    raises("a garbled sweep", make_params.BlockRunError, model_bench.parse_codes,
           points[:3] + ["code 3 0.9 1e-15 4e-5 0 1 160"] + points[4:])
    dead = parsed[:5] + [[5, 0.006] + parsed[5][2:]] + parsed[6:]
    raises("a dead reference at code 5", error, model_bench.check_codes, dead, currents)
    low = parsed[:5] + [parsed[5][:3] + [currents[5] * 0.97] + parsed[5][4:]] + parsed[6:]
    raises("3% less current at code 5", error, model_bench.check_codes, low, currents)
    lines = [f"model_ohm_code{c} = {100 + 20 * c}" for c in range(32)]
    raises("a model run without its code", make_params.BlockRunError, model_bench.parse_model,
           lines)
    raises("a model run that stopped", error, model_bench.parse_model,
           lines + ["lowest_sustaining_code = 3", "FATAL: luano_model: garbled line"])


# decks on stand-in cells

def run_deck(deck, params):
    work = Path(tempfile.mkdtemp(prefix="model_deck_"))
    try:
        header = work / "header.spice"
        header.write_text(run_cases.kit_header())
        netlist = work / "cells.spice"
        netlist.write_text(f".param {params}\n"
                           + (CASES / "stand_in" / "model_cells.spice").read_text())
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        saved = model_bench.CORE
        model_bench.CORE = CASES / "stand_in" / "model_core.spice"
        try:
            text = model_bench.assemble(deck, header, netlist, ".param c0_load=3e-12")
        finally:
            model_bench.CORE = saved
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(work))
        (work / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                                text=True, env=environment, timeout=600)
        if result.returncode != 0:
            raise Failure(f"ngspice exited {result.returncode}: {result.stdout[-300:]}")
        return result.stdout.splitlines()
    finally:
        shutil.rmtree(work, ignore_errors=True)


STAND_IN = ("iref_ohm=50k gm_base=0.4m gm_step=75u lsb_a=6.4516u mirror_error=0.002 "
            "xi_c=300f xo_c=450f x_c=15f xi_g=3u xo_g=20u rf=500k")


@test
def deck_admittance():
    elements = make_params.parse_admittance(run_deck("model_admittance.sp", STAND_IN))
    for code in (0, 31):
        got = elements[code]
        for name, expected in (("xi_c", 300e-15), ("xo_c", 450e-15), ("x_c", 15e-15),
                               ("xi_g", 3e-6), ("xo_g", 20e-6), ("x_g", 2e-6),
                               ("gm", 0.4e-3 + 75e-6 * code)):
            near(f"{name} at code {code}", got[name], expected, 0.001)
        if abs(got["gm_imag"]) > 1e-3 * got["gm"]:
            raise Failure(f"quadrature gm {got['gm_imag']} at code {code}")


@test
def deck_code_sweep():
    points = model_bench.parse_codes(run_deck("model_codes.sp", STAND_IN))
    for code, *_, ohm, _ in points:
        expected = nodal_negres(0.4e-3 + 75e-6 * code, 0.0, 3e-6, 12.3e-12, 20e-6, 12.45e-12,
                                2e-6, 3.015e-12)
        near(f"-R at code {code:g}", ohm, expected, 0.001)


@test
def deck_dac():
    currents = make_params.parse_dac(run_deck("model_dac.sp", STAND_IN))
    for code, current in enumerate(currents):
        near(f"current at code {code}", current, (20e-6 + code * 6.4516e-6) * 1.002, 0.0002)
    raises("a dead reference", make_params.BlockRunError, make_params.parse_dac,
           run_deck("model_dac.sp", STAND_IN.replace("iref_ohm=50k", "iref_ohm=600")))


@test
def deck_amplifier():
    temp_c, points = make_params.parse_amp(run_deck("model_amp.sp", STAND_IN))
    near("temp_c", temp_c, 27.0, 1e-6)
    # xi follows xo, so the slope of the drain current against the gate is gm + gds. the
    # centred difference of the 5 uA grid is good to 0.1% from 70 uA up
    for before, point, after in zip(points, points[1:], points[2:]):
        if 70e-6 < point[0] < 240e-6:
            slope = (after[0] - before[0]) / (after[1] - before[1])
            near(f"gm + gds at {point[0]:g} A", point[3] + point[4], slope, 0.002)


@test
def deck_triode():
    # both pins' currents summed leave rf's own current out, so a 2 kohm rf reads as 500 kohm
    points = {rf: make_params.parse_triode(run_deck("model_triode.sp",
                                                    STAND_IN.replace("rf=500k", f"rf={rf}")))
              for rf in ("500k", "2k")}
    if len(points["500k"]) != len(points["2k"]):
        raise Failure("the two runs fitted different points")
    for (gate, drain, wide), (_, _, narrow) in zip(points["500k"], points["2k"]):
        near(f"current at {gate:g} V, {drain:g} V", narrow, wide, 1e-4)
    by_gate = {}
    for gate, drain, current in points["500k"]:
        if abs(drain - 1.0) < 1e-6:
            by_gate[gate] = current
    ordered = [by_gate[gate] for gate in sorted(by_gate)]
    if len(ordered) < 5 or any(b <= a for a, b in zip(ordered, ordered[1:])):
        raise Failure(f"drain current at 1 V does not rise with the gate: {ordered}")


@test
def bench_amplitude_figure():
    good = ["segments_run = 12", "amplitude_v = 0.63692", "drive_uw = 40.97",
            "amplitude_found = 1"]
    near("df amplitude", model_bench.parse_df(good), 0.63692, 1e-9)
    for name, lines in (("no amplitude", [line for line in good if "amplitude_v" not in line]),
                        ("none found", [line.replace("found = 1", "found = 0") for line in good]),
                        ("a garbled amplitude", [line.replace("0.63692", "0.63x92") for line in good]),
                        ("a nan amplitude", [line.replace("0.63692", "nan") for line in good]),
                        ("no lines", [])):
        raises(f"a df run with {name}", (model_bench.BenchError, make_params.BlockRunError),
               model_bench.parse_df, lines)
    for model_v, df_v, expected in ((0.66, 0.63, 100 * 0.03 / 0.63), (0.60, 0.63, 100 * 0.03 / 0.63),
                                    (0.63, 0.66, 100 * 0.03 / 0.66)):
        near(f"amplitude error of {model_v} against {df_v}", model_bench.amplitude_error(model_v, df_v),
             expected, 1e-9)


@test
def bench_report_figures():
    lines = ["report_code = 5", "steady_amplitude_v = 0.39", "bias_v = 0.6", "xo_low_v = 0.1",
             "xo_high_v = 1.0", "startup_reaches = 1", "startup_s = 0.002",
             "model_ohm_code0 = 120"]
    report = model_bench.parse_report(lines, 5, "report")
    near("start-up", report["startup_s"], 0.002, 1e-12)
    never = [line for line in lines if not line.startswith("startup_s")]
    never = [line.replace("reaches = 1", "reaches = 0") for line in never]
    if "startup_s" in model_bench.parse_report(never, 5, "report"):
        raise Failure("a code that never reaches the threshold has a start-up time")
    error = (model_bench.BenchError, make_params.BlockRunError)
    for name, broken in (("another code", [line.replace("code = 5", "code = 6") for line in lines]),
                         ("no time", [line for line in lines if not line.startswith("startup_s")]),
                         ("a time it never reaches", [line.replace("reaches = 1", "reaches = 0")
                                                      for line in lines]),
                         ("a negative time", [line.replace("0.002", "-1") for line in lines]),
                         ("no amplitude", [line for line in lines if "steady" not in line]),
                         ("a stop", lines + ["FATAL: luano_model: no periodic xo"])):
        raises(f"a report with {name}", error, model_bench.parse_report, broken, 5, "report")


@test
def bench_growth_figure():
    # 5 mV growing by exp(0.144) over 10 us is 60 + 2 x 16.5 mH x 0.144 / 10 us = 535.2 ohm
    lines = ["growth_operating_point_good = 1", "growth_early_v = 0.005",
             f"growth_late_v = {0.005 * math.exp(0.144):.12g}", "growth_early_s = 3.5e-06",
             "growth_late_s = 1.35e-05"]
    values_found = model_bench.parse_growth(lines)
    near("-R from growth", model_bench.growth_negres(*values_found), 535.2, 1e-9)
    swapped = [line.replace("early_s = 3.5e-06", "early_s = 2e-05") for line in lines]
    error = (model_bench.BenchError, make_params.BlockRunError)
    for name, broken in (("a dead operating point", [line.replace("good = 1", "good = 0")
                                                     for line in lines]),
                         ("no late amplitude", [line for line in lines if "late_v" not in line]),
                         ("its times swapped", swapped),
                         ("a zero amplitude", [line.replace("early_v = 0.005", "early_v = 0")
                                               for line in lines])):
        raises(f"a growth run with {name}", error, model_bench.parse_growth, broken)


@test
def bench_without_environment():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")],
                            capture_output=True, text=True, env=environment)
    if result.returncode == 0 or "code_error" in result.stdout:
        raise Failure("the model bench ran without its netlist")


@test
def record_unseen_run():
    log = "\n".join(["code_error = 1", "model_code_450 = 9", "spice_code_450 = 8",
                     "r_error_worst_ohm = -2.345", "model_ohm_code8 = 448.04",
                     "spice_ohm_code8 = 452.51"])
    text = record_unseen.section("", log, 0, 450, 2, "make model-unseen")
    for expected in ("model-unseen", "450 ohm", "2 pF", "9", "-2.35 ohm", "448.0 ohm", "452.5 ohm",
                     "meets"):
        if expected not in text:
            raise Failure(f"the record of a good run lacks '{expected}'")
    failed = record_unseen.section("model tt c0=2p esr=450.0: the command of bench model exited "
                                   "with 1: model bench: ngspice codes exited 1", "", 1, 450, 2,
                                   "make model-unseen")
    if "failed" not in failed or "ngspice codes exited 1" not in failed or "meets" in failed:
        raise Failure(f"the record of a failed run reads: {failed}")
    if "failed" not in record_unseen.section("", log.replace("code_error = 1\n", ""), 0, 450, 2,
                                             "make model-unseen"):
        raise Failure("a run without its code error was recorded as a result")
    for text, expected in (("2p", 2e-12), ("450.0", 450.0), ("1meg", 1e6), ("3E-12", 3e-12)):
        near(f"spice number {text}", model_bench.spice_number(text), expected, 1e-12)
    raises("a spice number with a unit", ValueError, model_bench.spice_number, "2pF")


def main(argv):
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            print(f"FAIL: {tool} is not on PATH")
            return 1
    misses_file = CASES / "misses.txt"
    misses = set()
    if misses_file.exists():
        misses = {line.split()[0] for line in misses_file.read_text().splitlines()
                  if line.strip() and not line.startswith("#")}
    selected = [t for t in TESTS if not argv[1:] or t.__name__ in argv[1:]]
    if not selected:
        print("FAIL: no model test selected")
        return 1
    failed = 0
    for function in selected:
        name = f"model_{function.__name__}"
        try:
            function()
            problem = None
        except Failure as failure:
            problem = str(failure)
        except Exception as error:
            problem = f"could not run: {type(error).__name__}: {error}"
        if problem is None:
            state = "pass" if name not in misses else "pass (listed as a miss)"
        elif name in misses:
            state = f"miss (listed): {problem}"
        else:
            state = f"FAIL: {problem}"
            failed += 1
        print(f"{name}: {state}")
    print(f"{len(selected)} model tests, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
