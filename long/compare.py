#!/usr/bin/env python3
"""Compare the describing-function amplitude with the settled amplitude of the long run."""
import re
import sys

LIMIT_PCT = 5.0


def figure(path, name):
    pattern = re.compile(rf"\b{name}=([-+0-9.eE]+)")
    for line in open(path):
        match = pattern.search(line)
        if match:
            return float(match.group(1))
    raise SystemExit(f"compare: no {name} in {path}")


def main(df_log, long_log):
    described = figure(df_log, "amplitude_v")
    settled = figure(long_log, "amplitude_settled_v")
    if described <= 0 or settled <= 0:
        raise SystemExit("compare: an amplitude is not positive")
    error = 100 * (described / settled - 1)
    print(f"df amplitude_v = {described:.4f}")
    print(f"osc_long amplitude_settled_v = {settled:.4f}")
    print(f"difference_pct = {error:.2f}")
    if abs(error) > LIMIT_PCT:
        print(f"compare: the df amplitude is {error:.2f}% off the long run, over {LIMIT_PCT}%")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: compare.py DF_LOG OSC_LONG_LOG")
    sys.exit(main(sys.argv[1], sys.argv[2]))
