#!/usr/bin/env python3
"""Clock and flag after EN falls, from the power-down bench's waveforms."""
import os
import sys
from pathlib import Path

PERIOD = 62.5e-9

# the flag must be high and the clock running for this long before EN falls, and each fall
# is followed this long or up to EN's next rise, which is past two periods and the flag's
# own delay
BEFORE = 3 * PERIOD
AFTER = 1.0e-6


def read_waves(path):
    """time and the three columns that wrdata pairs with it: en, clk, osc_ok"""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected 6")
        values = [float(field) for field in fields]
        if not values[0] == values[2] == values[4]:
            raise ValueError(f"{path}:{number}: the three time columns differ")
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    for earlier, later in zip(rows, rows[1:]):
        if later[0] < earlier[0]:
            raise ValueError(f"{path}: time runs backwards at {later[0]:g} s")
    return rows


def crossings(times, values, level):
    """interpolated times where values cross level, each with +1 rising or -1 falling"""
    found = []
    for k in range(len(times) - 1):
        a, b = values[k] - level, values[k + 1] - level
        if a < 0 <= b or a >= 0 > b:
            t = times[k] + (times[k + 1] - times[k]) * a / (a - b) if a != b else times[k]
            found.append((t, 1 if b >= 0 else -1))
    return found


def level_at(times, values, when):
    for k in range(len(times) - 1):
        if times[k] <= when <= times[k + 1]:
            span = times[k + 1] - times[k]
            return values[k] if span == 0 else values[k] + (values[k + 1] - values[k]) * (when - times[k]) / span
    raise ValueError(f"{when:g} s is outside the waveform")


def figures(rows, vdd):
    """figures over every fall of EN in the waveform; None where an event voids them"""
    half = vdd / 2
    times = [row[0] for row in rows]
    enable = [row[1] for row in rows]
    clock = [row[2] for row in rows]
    flag = [row[3] for row in rows]
    enable_edges = crossings(times, enable, half)
    falls = [t for t, sense in enable_edges if sense < 0]
    clock_edges = crossings(times, clock, half)
    flag_edges = crossings(times, flag, half)
    events = []
    for fall in falls:
        event = {"en_fall_s": fall}
        # the window ends where EN rises again, or AFTER past the fall
        end = min([t for t, sense in enable_edges if sense > 0 and t > fall] + [fall + AFTER])
        if fall - BEFORE < times[0] or end > times[-1]:
            event["void"] = "the waveform does not cover the event"
            events.append(event)
            continue
        rises_before = [t for t, sense in clock_edges if sense > 0 and fall - BEFORE <= t < fall]
        if len(rises_before) < 2 or level_at(times, flag, fall) < half:
            event["void"] = "the clock or the flag was not running before EN fell"
            events.append(event)
            continue
        after = [(t, sense) for t, sense in clock_edges if fall <= t <= end]
        last = max((t for t, sense in after), default=None)
        event["clock_high_at_fall"] = level_at(times, clock, fall) > half
        event["stop_cycles"] = 0.0 if last is None else (last - fall) / PERIOD
        if level_at(times, clock, end) > half:
            event["void"] = "the clock is high at the end of the window"
            events.append(event)
            continue
        edges = [t for t, sense in clock_edges if fall - BEFORE <= t <= (last if last is not None else fall)]
        gaps = [b - a for a, b in zip(edges, edges[1:])]
        event["pulse_min_pct"] = 100 * min(gaps) / PERIOD if gaps else None
        flag_falls = [t for t, sense in flag_edges if sense < 0 and fall <= t <= end]
        event["flag_fall_ns"] = 1e9 * (flag_falls[0] - fall) if flag_falls else None
        if level_at(times, flag, end) > half:
            event["flag_fall_ns"] = None
        events.append(event)
    return events


def restarts(rows, vdd):
    """shortest CLK high or low time, against the period, from each rise of EN to the next fall
    or the end; None where the clock does not start again"""
    half = vdd / 2
    times = [row[0] for row in rows]
    enable_edges = crossings(times, [row[1] for row in rows], half)
    clock_edges = crossings(times, [row[2] for row in rows], half)
    found = []
    for rise in [t for t, sense in enable_edges if sense > 0]:
        end = min([t for t, sense in enable_edges if sense < 0 and t > rise] + [times[-1]])
        edges = [t for t, sense in clock_edges if rise <= t <= end]
        rises = [t for t, sense in clock_edges if sense > 0 and rise <= t <= end]
        if len(rises) < 3:
            found.append((rise, None))
            continue
        gaps = [b - a for a, b in zip(edges, edges[1:])]
        found.append((rise, 100 * min(gaps) / PERIOD))
    return found


def main(argv):
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = work / "powerdown_edges.txt"
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if len(argv) > 1:
        path = Path(argv[1])
    if len(argv) > 2:
        vdd_text = argv[2]
    if vdd_text is None:
        print("powerdown_edges: no supply voltage (SIGNOFF_VDD)")
        return 1
    try:
        rows = read_waves(path)
        events = figures(rows, float(vdd_text))
        starts = restarts(rows, float(vdd_text))
    except (OSError, ValueError) as error:
        print(f"powerdown_edges: {error}")
        return 1
    if not events:
        print("powerdown_edges: EN never falls in the waveform")
        return 1

    for number, event in enumerate(events, 1):
        print(f"en_fall_{number}_us = {1e6 * event['en_fall_s']:.4f}")
        if "clock_high_at_fall" in event:
            print(f"clock_high_at_fall_{number} = {int(event['clock_high_at_fall'])}")
        for key in ("stop_cycles", "pulse_min_pct", "flag_fall_ns"):
            if event.get(key) is not None:
                print(f"{key}_{number} = {event[key]:.4f}")
        if "void" in event:
            print(f"event {number} void: {event['void']}")

    for number, (rise, pulse) in enumerate(starts, 1):
        print(f"en_rise_{number}_us = {1e6 * rise:.4f}")
        if pulse is None:
            print(f"restart {number} void: the clock does not start again")
        else:
            print(f"restart_pulse_min_pct_{number} = {pulse:.4f}")
    if starts and all(pulse is not None for rise, pulse in starts):
        print(f"clk_restart_pulse_min_pct = {min(pulse for rise, pulse in starts):.4f}")

    # each figure stands only where every event gave it
    for key in ("stop_cycles", "pulse_min_pct", "flag_fall_ns"):
        values = [event.get(key) for event in events]
        if any("void" in event for event in events) or any(value is None for value in values):
            continue
        worst = min(values) if key == "pulse_min_pct" else max(values)
        name = {"stop_cycles": "clk_stop_cycles", "pulse_min_pct": "clk_pulse_min_pct",
                "flag_fall_ns": "osc_ok_fall_ns"}[key]
        print(f"{name} = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
