#!/usr/bin/env python3
"""Steady amplitude against code beside the flag's thresholds, and the smallest MARGIN."""
import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(?P<bench>\w+) (?P<tag>[^:]+): (?P<body>.*)$")
MORE = re.compile(r" and \d+ more$")
RANGE = re.compile(r"^(-?[\d.eE+-]+)\.\.(-?[\d.eE+-]+)\(sigma [\d.eE+-]+\)$")


def parse(paths, bench):
    """(corner, at-keys, sample) -> figures, from signoff sim's summary lines"""
    runs = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            match = LINE.match(line)
            if not match or match.group("bench") != bench:
                continue
            words = match.group("tag").split()
            corner, keys, sample = words[0], {}, None
            for k, word in enumerate(words[1:], 1):
                if "=" in word:
                    name, value = word.split("=", 1)
                    keys[name] = value
                elif word == "sample" and k + 1 < len(words):
                    sample = int(words[k + 1])
            figures = {}
            for pair in match.group("body").split(", "):
                if "=" in pair:
                    name, value = pair.split("=", 1)
                    # signoff sim cuts a long line short with "and N more" after its last figure
                    value = MORE.sub("", value.strip())
                    spread = RANGE.match(value)
                    try:
                        # a mismatch run's summary gives each figure's lowest and highest sample
                        figures[name.strip()] = ((float(spread.group(1)), float(spread.group(2)))
                                                 if spread else float(value))
                    except ValueError:
                        raise ValueError(f"{path}: garbled figure '{pair}'")
            runs[(corner, tuple(sorted(keys.items())), sample)] = figures
    return runs


def amplitudes(df_runs):
    """corner -> {code: steady amplitude in V}; a run that found no amplitude (the oscillation
    dies) gives 0, and one that says neither is refused"""
    table = {}
    for (corner, keys, sample), figures in df_runs.items():
        code = dict(keys).get("code")
        if code is None:
            continue
        if "amplitude_v" in figures:
            amplitude = figures["amplitude_v"]
        elif figures.get("amplitude_found") == 0:
            amplitude = 0.0
        else:
            raise ValueError(f"df run at {corner}, code {code}, has neither amplitude_v nor amplitude_found=0")
        table.setdefault(corner, {})[int(float(code))] = amplitude
    return table


def thresholds(flag_runs):
    """corner -> (lowest rise, highest rise, lowest fall, highest fall, lines) in V over the
    samples, from each sample's line or from a mismatch summary's range"""
    spread = {}
    for (corner, keys, sample), figures in flag_runs.items():
        if "flag_rise_mv" not in figures or "flag_fall_mv" not in figures:
            raise ValueError(f"flag run at {corner}, sample {sample}, has no thresholds")
        for rise, fall in zip(*(value if isinstance(value, tuple) else (value,)
                                for value in (figures["flag_rise_mv"], figures["flag_fall_mv"]))):
            spread.setdefault(corner, []).append((rise / 1e3, fall / 1e3))
    return {corner: (min(r for r, f in values), max(r for r, f in values),
                     min(f for r, f in values), max(f for r, f in values), len(values))
            for corner, values in spread.items()}


def smallest_margin(table, fall_low, level):
    """the smallest m such that, for every test corner t and use corner u, the code that a
    search at t stops above (the lowest code whose amplitude clears fall_low there) plus m has
    an amplitude above level at u; None where the codes run do not reach it"""
    worst = 0
    for test, codes in table.items():
        found = [c for c in sorted(codes) if codes[c] > fall_low]
        if not found:
            return None
        lowest = found[0]
        for use, use_codes in table.items():
            enough = [c for c in sorted(use_codes) if c >= lowest and use_codes[c] > level]
            if not enough:
                return None
            worst = max(worst, enough[0] - lowest)
    return worst


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--df", nargs="+", required=True)
    parser.add_argument("--flag", nargs="+", required=True)
    args = parser.parse_args(argv[1:])
    try:
        table = amplitudes(parse(args.df, "df"))
        spread = thresholds(parse(args.flag, "flag"))
    except (OSError, ValueError) as error:
        print(f"margin: {error}")
        return 1
    if not table or not spread:
        print("margin: no df runs with a code, or no flag runs")
        return 1

    codes = sorted({c for values in table.values() for c in values})
    print("steady amplitude at XI, V, by code:")
    print("corner   " + " ".join(f"{c:>7d}" for c in codes))
    for corner in sorted(table):
        print(f"{corner:8s} " + " ".join(f"{table[corner].get(c, float('nan')):7.4f}" for c in codes))
    for corner in sorted(spread):
        rise_low, rise_high, fall_low, fall_high, count = spread[corner]
        print(f"flag at {corner}, {count} values: rises at {1e3 * rise_low:.1f} to {1e3 * rise_high:.1f} mV, "
              f"falls at {1e3 * fall_low:.1f} to {1e3 * fall_high:.1f} mV")

    fall_low = min(values[2] for values in spread.values())
    fall_high = max(values[3] for values in spread.values())
    rise_high = max(values[1] for values in spread.values())
    with_boost = smallest_margin(table, fall_low, fall_high)
    without_boost = smallest_margin(table, fall_low, rise_high)
    for name, value, level in (("margin_with_boost", with_boost, fall_high),
                               ("margin_without_boost", without_boost, rise_high)):
        if value is None:
            print(f"{name}: beyond the codes run (needs an amplitude above {1e3 * level:.1f} mV)")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
