#!/usr/bin/env python3
"""Event times of the testmode bench, from the waveforms that its deck writes with wrdata.

We find the test switch closing (SW_EN rising through half VDDT), power-good (PG rising through
half VSTORE), the load switch closing (VLOAD reaching 90% of VSTORE) and the test switch opening
(SW_EN falling), and judge their order 2 us after the switch opens. PG falls again some microseconds
later as the store droops into the load; that is expected and lies after the judgement.

A missing or unreadable file, a missing column or a garbled number is an error (exit 1). An event
that never happens is a measured failure: sequence_ok = 0 is printed, and figures that need the
event (t_pg_us, vstore_at_pg_v) are left out, so that their rows fail for want of a figure.
"""

import argparse
import math
import os
import sys

TCK_PERIOD = 100e-9
OPEN_CYCLES_MIN = 2
OPEN_CYCLES_MAX = 5
LOAD_WINDOW = 0.1e-6
JUDGE_AFTER_OPEN = 2e-6
LOAD_SHARE = 0.9
# PG and VLOAD must also clear this level, so that a store and outputs that are all near 0 V at
# the start do not count as an edge
NOISE_FLOOR = 0.1
SIGNALS = ("sw_en", "pg", "vstore", "vload")
DEFAULT_FILE = "testmode_events.txt"


class InputError(Exception):
    pass


def column_key(name):
    """v(xdut.sw_en) -> sw_en"""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key.rsplit(".", 1)[-1]


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_vecnames, by signal name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise InputError(f"{path} is empty")
    header = lines[0]
    try:
        float(header[0])
        raise InputError(f"{path} has no header line; write it with 'set wr_vecnames'")
    except ValueError:
        pass

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise InputError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path} line {number}: garbled number in {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path} line {number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path} holds fewer than two time points")

    keys = [column_key(name) for name in header]
    if "time" not in keys:
        raise InputError(f"{path} has no time column")
    columns = {"time": [row[keys.index("time")] for row in rows]}
    for signal in SIGNALS:
        found = [index for index, key in enumerate(keys) if key == signal]
        if not found:
            raise InputError(f"{path} has no column for {signal} (header: {' '.join(header)})")
        if len(found) > 1:
            raise InputError(f"{path} has {len(found)} columns for {signal}")
        columns[signal] = [row[found[0]] for row in rows]

    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise InputError(f"{path}: time runs backwards")
    if time[-1] <= time[0]:
        raise InputError(f"{path}: no time span")
    return columns


def rising(time, level, floor=None, start=0.0):
    """First time after start at which level (a list of signal minus threshold) goes from below 0
    to 0 or above, interpolated; with floor, only where the signal itself is at least floor."""
    signal, threshold = level
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before = signal[index - 1] - threshold[index - 1]
        after = signal[index] - threshold[index]
        if before < 0 <= after and (floor is None or signal[index] >= floor):
            return crossing(time, index, before, after)
    return None


def falling(time, level, start=0.0):
    signal, threshold = level
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        before = signal[index - 1] - threshold[index - 1]
        after = signal[index] - threshold[index]
        if before >= 0 > after:
            return crossing(time, index, before, after)
    return None


def crossing(time, index, before, after):
    fraction = before / (before - after) if before != after else 1.0
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def value_at(time, signal, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            fraction = (moment - time[index - 1]) / span if span > 0 else 1.0
            return signal[index - 1] + fraction * (signal[index] - signal[index - 1])
    return signal[-1]


def holds(time, signal, threshold, start, end, above):
    """signal stays on one side of threshold at every sample strictly inside (start, end]"""
    for moment, value, limit in zip(time, signal, threshold):
        if start < moment <= end and (value < limit if above else value >= limit):
            return False
    return True


def measure(columns, vdd):
    """Event times, the figures to print and the reasons for a failed sequence."""
    time = columns["time"]
    sw_en = columns["sw_en"]
    pg = columns["pg"]
    vstore = columns["vstore"]
    vload = columns["vload"]
    half_vdd = [vdd / 2] * len(time)
    half_store = [value / 2 for value in vstore]
    load_level = [value * LOAD_SHARE for value in vstore]

    events = {
        "t_sw_close": rising(time, (sw_en, half_vdd)),
        "t_pg": rising(time, (pg, half_store), floor=NOISE_FLOOR),
        "t_load": rising(time, (vload, load_level), floor=NOISE_FLOOR),
    }
    if events["t_sw_close"] is not None:
        events["t_sw_open"] = falling(time, (sw_en, half_vdd), start=events["t_sw_close"])
    else:
        events["t_sw_open"] = None

    figures = {}
    problems = [f"{name} never happens" for name, moment in events.items() if moment is None]
    t_sw_close = events["t_sw_close"]
    t_pg = events["t_pg"]
    t_load = events["t_load"]
    t_sw_open = events["t_sw_open"]

    if t_pg is not None:
        figures["vstore_at_pg_v"] = value_at(time, vstore, t_pg)
    if t_sw_close is not None and t_pg is not None:
        if t_pg > t_sw_close:
            figures["t_pg_us"] = (t_pg - t_sw_close) * 1e6
        else:
            problems.append("PG rises before the switch closes")

    if not problems:
        if t_sw_open < t_pg:
            problems.append("switch opens before PG")
        delay = t_sw_open - t_pg
        if not OPEN_CYCLES_MIN * TCK_PERIOD <= delay <= OPEN_CYCLES_MAX * TCK_PERIOD:
            problems.append(f"switch opens {delay / TCK_PERIOD:.2f} TCK cycles after PG")
        if not 0 <= t_load - t_pg <= LOAD_WINDOW:
            problems.append(f"load switch closes {(t_load - t_pg) * 1e6:.3f} us after PG")
        t_judge = t_sw_open + JUDGE_AFTER_OPEN
        if time[-1] < t_judge:
            problems.append(f"run ends at {time[-1] * 1e6:.3f} us, before the judgement at {t_judge * 1e6:.3f} us")
        else:
            if not holds(time, pg, half_store, t_pg, t_judge, above=True):
                problems.append("PG falls before the judgement")
            if not holds(time, vload, load_level, t_load, t_judge, above=True):
                problems.append("load switch opens before the judgement")
            if not holds(time, sw_en, half_vdd, t_sw_open, t_judge, above=False):
                problems.append("switch closes again before the judgement")

    figures["sequence_ok"] = 0 if problems else 1
    return events, figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", nargs="?", help=f"wrdata file (default: $SIGNOFF_DIR/{DEFAULT_FILE})")
    parser.add_argument("--vdd", type=float, help="tester supply VDDT in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    path = arguments.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("error: no file given and SIGNOFF_DIR not set", file=sys.stderr)
            return 1
        path = os.path.join(os.environ["SIGNOFF_DIR"], DEFAULT_FILE)
    vdd = arguments.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("error: no --vdd given and SIGNOFF_VDD not set to a number", file=sys.stderr)
            return 1
    if not vdd > 0:
        print(f"error: VDDT of {vdd} V", file=sys.stderr)
        return 1

    try:
        columns = read_waveforms(path)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    events, figures, problems = measure(columns, vdd)
    for name, moment in events.items():
        shown = "never" if moment is None else f"{moment * 1e6:.4f} us"
        print(f"# {name}: {shown}", file=sys.stderr)
    for problem in problems:
        print(f"# sequence: {problem}", file=sys.stderr)
    for name in ("t_pg_us", "vstore_at_pg_v"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    print(f"sequence_ok = {figures['sequence_ok']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
