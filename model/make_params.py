#!/usr/bin/env python3
"""Parameter file of the real-number model, from the model bench's block runs."""
import argparse
import math
import re
import sys
from pathlib import Path

BOLTZMANN_OVER_CHARGE = 8.617333e-5
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

# gm is fitted over the drive range with some room, and judged where the spec asks
FIT_LOW = 0.75
FIT_HIGH = 1.1
JUDGED_LOW_A = 140e-6
JUDGED_HIGH_A = 220e-6


class BlockRunError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockRunError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise BlockRunError(f"{where}: '{text}' is not finite")
    return value


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path}: missing")
    return path.read_text(errors="replace").splitlines()


def figures(lines):
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def figure(found, name, where):
    if name not in found:
        raise BlockRunError(f"{where}: no {name}")
    return number(found[name], f"{where}: {name}")


def rows(lines, tag, width, where):
    table = []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise BlockRunError(f"{where}: garbled line '{line.strip()}'")
            table.append([number(field, where) for field in fields[1:]])
    return table


# block runs

def parse_amp(lines, where="amplifier run"):
    found = figures(lines)
    temp_c = figure(found, "temp_c", where)
    count = figure(found, "amp_points", where)
    points = rows(lines, "amp", 5, where)
    if not points or len(points) != count:
        raise BlockRunError(f"{where}: {len(points)} points for {count:g}")
    for current, gate, drain, gm, gds in points:
        if current <= 0 or gm <= 0 or gds <= 0:
            raise BlockRunError(f"{where}: point at {current:g} A has gm {gm:g}, gds {gds:g}")
        if abs(gate - drain) > 0.01:
            raise BlockRunError(f"{where}: xi {gate:g} V is not biased at xo {drain:g} V")
    return temp_c, points


def parse_dac(lines, where="dac run"):
    found = figures(lines)
    count = figure(found, "dac_points", where)
    points = rows(lines, "dac", 5, where)
    if len(points) != 32 or count != 32:
        raise BlockRunError(f"{where}: {len(points)} codes, 32 expected")
    currents = []
    for index, (code, current, drain, reference, gap) in enumerate(points):
        if code != index:
            raise BlockRunError(f"{where}: code {code:g} in place {index}")
        if reference < 0.3 or abs(gap) > 0.01:
            raise BlockRunError(f"{where}: false operating point at code {index} "
                                f"(iref {reference:g} V, xi - xo {gap:g} V)")
        if currents and current <= currents[-1]:
            raise BlockRunError(f"{where}: current falls at code {index}")
        currents.append(current)
    if currents[0] <= 0:
        raise BlockRunError(f"{where}: no current at code 0")
    return currents


# the drain model is fitted where the amplifier carries some current, off the drain's own rail
TRIODE_MIN_A = 10e-6
TRIODE_MIN_V = 0.04


def parse_triode(lines, where="triode run"):
    """gate voltage, drain voltage and drain current over the amplifier's grid."""
    found = figures(lines)
    count = figure(found, "triode_points", where)
    points = rows(lines, "triode", 3, where)
    if not points or len(points) != count:
        raise BlockRunError(f"{where}: {len(points)} points for {count:g}")
    fitted = [p for p in points if p[2] >= TRIODE_MIN_A and p[1] >= TRIODE_MIN_V]
    if len(fitted) < 50:
        raise BlockRunError(f"{where}: {len(fitted)} points carry current, 50 needed")
    if len({p[0] for p in fitted}) < 5 or max(p[1] for p in fitted) < 1.0:
        raise BlockRunError(f"{where}: the grid does not span the drain's swing")
    return fitted


ADMITTANCE_CODES = (0, 31)
ADMITTANCE = ["xi_g", "xi_c", "xo_g", "xo_c", "x_g", "x_c", "gm", "gm_imag"]


def parse_admittance(lines, where="admittance run"):
    """the core's elements at codes 0 and 31, each a dict of ADMITTANCE."""
    points = rows(lines, "admittance", 4 + len(ADMITTANCE), where)
    if tuple(p[0] for p in points) != ADMITTANCE_CODES:
        raise BlockRunError(f"{where}: codes {[p[0] for p in points]}, 0 and 31 expected")
    elements = {}
    for code, reference, gap, good, *values in points:
        if good < 0.5 or reference < 0.3 or abs(gap) > 0.01:
            raise BlockRunError(f"{where}: false operating point at code {code:g} "
                                f"(iref {reference:g} V, xi - xo {gap:g} V)")
        element = dict(zip(ADMITTANCE, values))
        for name in ("xi_c", "xo_c", "x_c", "gm", "xo_g"):
            if element[name] <= 0:
                raise BlockRunError(f"{where}: {name} = {element[name]:g} at code {code:g}")
        elements[int(code)] = element
    return elements


# fits

def fit_line(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    return mean_y - slope * mean_x, slope


def ekv_charge(current, is_a, theta):
    # i = is (q^2 + q) / (1 + theta q), solved for q
    ratio = current / is_a
    linear = 1 - ratio * theta
    return (-linear + math.sqrt(linear ** 2 + 4 * ratio)) / 2


def ekv_gm(current, is_a, theta, n, ut):
    # di/dq times dq/dv, where (v - vt) / (n ut) = 2 q + ln q
    q = ekv_charge(current, is_a, theta)
    slope = is_a * ((2 * q + 1) * (1 + theta * q) - theta * (q * q + q)) / (1 + theta * q) ** 2
    return slope * q / (n * ut * (2 * q + 1))


def ekv_gate_offset(current, is_a, theta, n, ut):
    q = ekv_charge(current, is_a, theta)
    return n * ut * (2 * q + math.log(q))


def golden(cost, low, high, steps=70):
    for _ in range(steps):
        left = low + (high - low) * 0.381966
        right = low + (high - low) * 0.618034
        if cost(left) < cost(right):
            high = right
        else:
            low = left
    return (low + high) / 2


DRAIN_PARAMS = ("drain_is_a", "drain_n", "drain_vt_v", "drain_m", "drain_sigma",
                "drain_theta_mobility", "drain_theta_saturation")


def drain_current(gate, drain, is_a, n, vt, ut, m, sigma, theta_mobility, theta_saturation):
    # forward charge from the source, reverse charge from the drain, as the model has it
    slope = n * ut
    forward = (gate - vt + sigma * (drain - gate)) / slope
    qf = ekv_charge_at(forward)
    qr = ekv_charge_at(forward - m * drain / slope)
    denominator = 1 + theta_mobility * (qf + qr) + theta_saturation * abs(qf - qr)
    return is_a * (qf * qf + qf - qr * qr - qr) / denominator


def ekv_charge_at(normalized):
    # 2 q + ln q = x, newton in ln q
    y = math.log(normalized / 2) if normalized >= 2 else normalized
    for _ in range(100):
        step = (2 * math.exp(y) + y - normalized) / (2 * math.exp(y) + 1)
        y -= step
        if abs(step) < 1e-12:
            break
    return math.exp(y)


def nelder_mead(cost, start, steps, iterations=600):
    size = len(start)
    simplex = [list(start)] + [[value + (steps[k] if k == j else 0) for k, value in enumerate(start)]
                               for j in range(size)]
    costs = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = sorted(range(size + 1), key=lambda k: costs[k])
        simplex = [simplex[k] for k in order]
        costs = [costs[k] for k in order]
        if costs[-1] - costs[0] <= 1e-8 * (abs(costs[0]) + 1e-12):
            break
        centre = [sum(point[k] for point in simplex[:-1]) / size for k in range(size)]

        def toward(scale):
            return [c + scale * (w - c) for c, w in zip(centre, simplex[-1])]

        reflected = toward(-1)
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = toward(-2)
            expanded_cost = cost(expanded)
            simplex[-1], costs[-1] = ((expanded, expanded_cost) if expanded_cost < reflected_cost
                                      else (reflected, reflected_cost))
        elif reflected_cost < costs[-2]:
            simplex[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = toward(0.5) if reflected_cost >= costs[-1] else toward(-0.5)
            contracted_cost = cost(contracted)
            if contracted_cost < min(reflected_cost, costs[-1]):
                simplex[-1], costs[-1] = contracted, contracted_cost
            else:
                simplex = [simplex[0]] + [[b + (p - b) / 2 for b, p in zip(simplex[0], point)]
                                          for point in simplex[1:]]
                costs = [costs[0]] + [cost(point) for point in simplex[1:]]
    best = min(range(size + 1), key=lambda k: costs[k])
    return simplex[best], costs[best]


def fit_drain(grid, amp_points, is_a, n, vt, theta, ut):
    """is, n, vt, m, sigma and the two thetas for the least mean square relative error in the
    grid's current and, with equal weight, in the gm run's current and gm."""
    def cost(values):
        drain_is, drain_n, _, m, sigma, theta_mobility, theta_saturation = values
        if not (drain_is > 0 and drain_n > 0.5 and 0.2 < m < 3 and 0 <= sigma < 0.2
                and theta_mobility >= 0 and theta_saturation >= 0):
            return 1e9
        grid_cost = sum((drain_current(gate, drain, *values[:3], ut, *values[3:]) / current - 1) ** 2
                        for gate, drain, current in grid) / len(grid)
        amp_cost = 0.0
        for current, gate, _, gm, _ in amp_points:
            model = drain_current(gate, gate, *values[:3], ut, *values[3:])
            slope = (drain_current(gate + 1e-5, gate, *values[:3], ut, *values[3:])
                     - drain_current(gate - 1e-5, gate, *values[:3], ut, *values[3:])) / 2e-5
            amp_cost += (model / current - 1) ** 2 + (slope / gm - 1) ** 2
        return grid_cost + amp_cost / len(amp_points)

    best = [is_a, n, vt, 1.0, 0.01, theta / 2, theta / 2]
    steps = [is_a / 10, 0.05, 0.01, 0.1, 0.005, max(theta / 4, 0.01), max(theta / 4, 0.01)]
    # a second start from the first one's best catches a simplex that collapsed early
    for _ in range(2):
        best, _ = nelder_mead(cost, best, steps, 1500)
    errors = [drain_current(gate, drain, *best[:3], ut, *best[3:]) / current - 1
              for gate, drain, current in grid]
    return best, math.sqrt(sum(e * e for e in errors) / len(errors)), max(abs(e) for e in errors)


def fit_ekv(points, ut):
    """is, theta and n for the least relative error in gm; n in closed form for each shape."""
    def shape_cost(is_a, theta):
        ratios = [ekv_gm(i, is_a, theta, 1.0, ut) / gm for i, gm in points]
        scale = sum(ratios) / sum(r * r for r in ratios)
        return sum((scale * r - 1) ** 2 for r in ratios), 1 / scale

    def best_log_is(theta):
        return golden(lambda log_is: shape_cost(math.exp(log_is), theta)[0],
                      math.log(1e-9), math.log(1e-1))

    # theta under 1 keeps i(v) convex, which the model's bias search relies on
    theta = golden(lambda t: shape_cost(math.exp(best_log_is(t)), t)[0], 0.0, 0.999, 50)
    is_a = math.exp(best_log_is(theta))
    return is_a, theta, shape_cost(is_a, theta)[1]


def make_params(amp, currents, admittance, triode):
    temp_c, amp_points = amp
    ut = BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    codes = list(range(32))
    i0, lsb = fit_line(codes, currents)
    line_error = max(abs(i0 + c * lsb - i) for c, i in zip(codes, currents))

    fit_low_a, fit_high_a = FIT_LOW * currents[0], FIT_HIGH * currents[-1]
    fitted = [p for p in amp_points if fit_low_a <= p[0] <= fit_high_a]
    if len(fitted) < 10 or amp_points[0][0] > fit_low_a or amp_points[-1][0] < fit_high_a:
        raise BlockRunError(f"amplifier run: the sweep does not span {fit_low_a:g} to "
                            f"{fit_high_a:g} A")
    is_a, theta, n = fit_ekv([(p[0], p[3]) for p in fitted], ut)
    vt = sum(p[1] - ekv_gate_offset(p[0], is_a, theta, n, ut) for p in fitted) / len(fitted)

    judged = [p for p in amp_points if JUDGED_LOW_A <= p[0] <= JUDGED_HIGH_A]
    if not judged:
        raise BlockRunError("amplifier run: no point from 140 to 220 uA")
    gm_error = max(abs(ekv_gm(p[0], is_a, theta, n, ut) / p[3] - 1) for p in judged)
    drive_gm_error = max(abs(ekv_gm(p[0], is_a, theta, n, ut) / p[3] - 1) for p in fitted)

    at_low, at_high = (admittance[code] for code in ADMITTANCE_CODES)
    gm_core_error = max(abs(ekv_gm(currents[code], is_a, theta, n, ut) / admittance[code]["gm"] - 1)
                        for code in ADMITTANCE_CODES)
    w = 2 * math.pi * 16e6

    params = {
        "temp_c": temp_c,
        "mirror_i0_a": i0,
        "mirror_lsb_a": lsb,
        "amp_is_a": is_a,
        "amp_theta": theta,
        "amp_n": n,
        "amp_vt_v": vt,
        "admittance_low_a": currents[ADMITTANCE_CODES[0]],
        "admittance_high_a": currents[ADMITTANCE_CODES[1]],
    }
    for name, unit in (("xi_g", "s"), ("xi_c", "f"), ("xo_g", "s"), ("xo_c", "f"),
                       ("x_g", "s"), ("x_c", "f")):
        params[f"{name}_low_{unit}"] = at_low[name]
        params[f"{name}_high_{unit}"] = at_high[name]
    # the quadrature part of the core's transconductance, as a capacitance
    params["cm_low_f"] = -at_low["gm_imag"] / w
    params["cm_high_f"] = -at_high["gm_imag"] / w

    drain, drain_rms, drain_worst = fit_drain(triode, fitted, is_a, n, vt, theta, ut)
    for name, value in zip(DRAIN_PARAMS, drain):
        params[name] = value
    quality = {
        "gm_fit_error_pct": 100 * gm_error,
        "gm_fit_error_drive_range_pct": 100 * drive_gm_error,
        "core_gm_error_pct": 100 * gm_core_error,
        "dac_line_error_ua": 1e6 * line_error,
        "drain_fit_rms_pct": 100 * drain_rms,
        "drain_fit_worst_pct": 100 * drain_worst,
    }
    return params, quality


def flag_thresholds(lines, where="flag bench output"):
    """rise and fall thresholds in mV from the figures that signoff sim prints for the flag bench."""
    found = {}
    for line in lines:
        for name, value in re.findall(r"\b(flag_rise_mv|flag_fall_mv)=([^,\s]+)", line):
            found[name] = value
    return tuple(figure(found, name, where) for name in ("flag_rise_mv", "flag_fall_mv"))


def write_params(path, params, first_line):
    text = f"# {first_line}\n" + "".join(f"{name} {value:.9g}\n" for name, value in params.items())
    Path(path).write_text(text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder holding amp.log, dac.log, admittance.log and triode.log")
    parser.add_argument("output")
    parser.add_argument("--flag-output", help="what signoff sim printed for the flag bench")
    parser.add_argument("--first-line", default="generated by model/make_params.py")
    args = parser.parse_args(argv[1:])
    run = Path(args.run_dir)
    try:
        params, quality = make_params(parse_amp(read_log(run / "amp.log")),
                                      parse_dac(read_log(run / "dac.log")),
                                      parse_admittance(read_log(run / "admittance.log")),
                                      parse_triode(read_log(run / "triode.log")))
        if args.flag_output:
            rise_mv, fall_mv = flag_thresholds(read_log(args.flag_output))
            params["flag_rise_v"] = rise_mv / 1000
            params["flag_fall_v"] = fall_mv / 1000
    except BlockRunError as error:
        print(f"make_params: {error}", file=sys.stderr)
        return 1
    write_params(args.output, params, args.first_line)
    for name, value in quality.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
