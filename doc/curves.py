#!/usr/bin/env python3
"""Datasheet curves (doc/curve_*.png) from the figures that the benches printed.

usage: curves.py RUN_DIR CURVES_DIR OUT_DIR

RUN_DIR is the folder of a whole `signoff run signoff/luano.toml` (build/signoff/luano), whose
spec/BENCH/CORNER/run.log (command.log for a command bench) files hold every printed figure; CURVES_DIR holds the logs that
`make curves` copies there (the df bench's R(A) sweep and the mirror's output curve at tt).
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LOG_LINE = re.compile(r"^([A-Za-z0-9_]+) = ([-+0-9.eE]+)\s*$")


def read_log(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = LOG_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SystemExit(f"curves: no figure in {path}")
    return figures


def indexed(figures, prefix):
    values = {}
    for name, value in figures.items():
        match = re.fullmatch(rf"{prefix}(\d+)", name)
        if match:
            values[int(match.group(1))] = value
    return dict(sorted(values.items()))


def need(values, count, what):
    if len(values) < count:
        raise SystemExit(f"curves: {what} has {len(values)} points, {count} expected")
    return values


def figure(width=5.0, height=3.2):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, linewidth=0.3)
    return fig, axes


def negres_against_code(run_dir, out_dir):
    fig, axes = figure()
    for corner, colour in zip(CORNERS, ["k", "tab:red", "tab:blue", "tab:green"]):
        figures = read_log(run_dir / "spec" / "model" / corner / "command.log")
        spice = need(indexed(figures, "spice_ohm_code"), 32, f"model bench at {corner}")
        model = need(indexed(figures, "model_ohm_code"), 32, f"model at {corner}")
        axes.plot(list(spice), list(spice.values()), "-", color=colour, label=f"{corner}")
        axes.plot(list(model), list(model.values()), "--", color=colour, linewidth=0.8)
    for esr in (150, 300, 600):
        axes.axhline(esr, color="grey", linewidth=0.5)
    axes.set_xlabel("code")
    axes.set_ylabel("-Re(Z) at 16 MHz (ohm)")
    axes.set_title("negative resistance: transistors (solid), model (dashed)", fontsize=9)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out_dir / "curve_negres_code.png")


def resistance_against_amplitude(curves_dir, out_dir):
    figures = read_log(curves_dir / "df_sweep.log")
    sweep_a = need(indexed(figures, "sweep_amplitude_v"), 5, "df sweep")
    sweep_r = need(indexed(figures, "sweep_r_ohm"), 5, "df sweep")
    steps_a = indexed(figures, "amplitude_v_step")
    steps_r = indexed(figures, "r_ohm_step")
    points = sorted([(sweep_a[k], sweep_r[k]) for k in sweep_a] +
                    [(steps_a[k], steps_r[k]) for k in steps_a if k in steps_r])
    steady = figures["amplitude_v"]
    fig, axes = figure()
    axes.plot([a for a, _ in points], [r for _, r in points], "o-", markersize=3, color="k")
    axes.axhline(60, color="grey", linewidth=0.5)
    axes.axvline(steady, color="tab:red", linewidth=0.8)
    axes.annotate(f"steady {steady:.3f} V", (steady, 60), textcoords="offset points",
                  xytext=(6, 12), fontsize=8, color="tab:red")
    axes.set_xlabel("XI amplitude (V peak)")
    axes.set_ylabel("R(A) (ohm)")
    axes.set_title("large-signal negative resistance, df bench, tt, code 16", fontsize=9)
    fig.tight_layout()
    fig.savefig(out_dir / "curve_r_amplitude.png")


def mirror_output(curves_dir, out_dir):
    figures = read_log(curves_dir / "mirror_iv.log")
    volts = indexed(figures, "vout_v_point")
    amps = indexed(figures, "iout_ua_point")
    fig, axes = figure()
    for code, colour in zip((0, 16, 31), ["tab:blue", "k", "tab:red"]):
        keys = [k for k in volts if k // 100 == code and k in amps]
        need(keys, 30, f"mirror curve at code {code}")
        axes.plot([volts[k] for k in keys], [amps[k] for k in keys], color=colour,
                  label=f"code {code} (IIN {figures[f'iin_ua_code{code}']:.1f} uA)")
    axes.axvspan(0.5, 1.8 - 0.35, color="grey", alpha=0.15)
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("mirror output, tt, 1.8 V (shaded: 0.5 V to VDD - 0.35 V)", fontsize=9)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out_dir / "curve_mirror_output.png")


def linearity(run_dir, out_dir):
    figures = read_log(run_dir / "spec" / "dnl" / "tt" / "run.log")
    dnl = need(indexed(figures, "dnl_lsb_code"), 31, "dnl")
    inl = need(indexed(figures, "inl_lsb_code"), 32, "inl")
    fig, axes = figure()
    axes.plot(list(dnl), list(dnl.values()), "o-", markersize=3, label="DNL")
    axes.plot(list(inl), list(inl.values()), "s-", markersize=3, label="INL")
    axes.set_xlabel("code")
    axes.set_ylabel("LSB")
    axes.set_title("DAC linearity at the mirror's output, tt, no mismatch", fontsize=9)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out_dir / "curve_linearity.png")


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    run_dir, curves_dir, out_dir = (Path(arg) for arg in argv[1:])
    negres_against_code(run_dir, out_dir)
    resistance_against_amplitude(curves_dir, out_dir)
    mirror_output(curves_dir, out_dir)
    linearity(run_dir, out_dir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
