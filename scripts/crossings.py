#!/usr/bin/env python3
"""Crossings: each block's shortest bench once at five cases beyond the signed corners.

signoff writes each bench's deck at tt (signoff sim); this script puts a header of its own
in place of the corner's lines and runs ngspice on the same deck text. It compares each
printed figure with its row's limit and writes one CSV line a figure, failures included.
It signs nothing off.
"""
import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
NOMINAL_VDD = 1.2

# name: (mos, dio, res, cap, temp, vdd and vdrive or None for nominal)
CASES = {
    "ss_70c": ("ss", "ss", "typ", "typ", 70, None),
    "ff_0c": ("ff", "ff", "typ", "typ", 0, None),
    "ff_70c_1v08": ("ff", "ff", "typ", "typ", 70, 1.08),
    "ff_wcs": ("ff", "tt", "wcs", "wcs", 27, None),
    "ss_bcs": ("ss", "tt", "bcs", "bcs", 27, None),
}

# block: (configuration, bench, signoff sim flags, step limit an analysis)
# Step limits are ten to twenty times the accepted time points of the longest analysis at tt.
BLOCKS = {
    "rectifier": ("signoff/rectifier.toml", "rectifier_m15", [], 1_500_000),
    "monitor": ("signoff/sucrect.toml", "quiescent", [], 50_000),
    "clamp": ("signoff/sucrect.toml", "clamp", [], 1_000_000),
    "load_switch": ("signoff/sucrect.toml", "load_switch", [], 200_000),
    "test_switch": ("signoff/sucrect.toml", "test_switch", [], 400_000),
    "sequencer_cells": ("signoff/sucrect.toml", "sequencer_cells", [], 150_000),
}

NOTES = {
    "rectifier": "extracted array",
    "clamp": "step limit holds to 1.5 us, where the deck clears breakpoints; its own 8 us bound after",
}

# order of submission, longest tt run first
LONGEST = ["test_switch", "clamp", "rectifier", "sequencer_cells", "monitor", "load_switch"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CORNER_LIB = re.compile(r"^\.lib\s+\S*/corner(MOSlv|MOShv|RES|CAP|HBT|DIO)\.lib\s+\S+\s*$", re.I)


def load_rows(config):
    """[[spec]] rows of a configuration and the files that it includes."""
    with open(config, "rb") as f:
        data = tomllib.load(f)
    rows = list(data.get("spec", []))
    inc = data.get("include")
    for path in [inc] if isinstance(inc, str) else inc or []:
        rows += load_rows(path)
    return rows


def limits_for(config, bench):
    """figure: (min, max, row names, note) from the rows that gate (stretch rows left out)."""
    out = {}
    for row in load_rows(config):
        b, _, fig = row["figure"].partition(".")
        if b != bench or row.get("stretch"):
            continue
        lo, hi, names, note = out.get(fig, (None, None, [], ""))
        if "min" in row:
            lo = row["min"] if lo is None else max(lo, row["min"])
        if "max" in row:
            hi = row["max"] if hi is None else min(hi, row["max"])
        if "corners" in row:
            note = "row set at %s only" % " and ".join(row["corners"])
        out[fig] = (lo, hi, names + [row["name"]], note)
    return out


def header(case):
    mos, dio, res, cap, temp, vdd = CASES[case]
    v = NOMINAL_VDD if vdd is None else vdd
    return [
        "* crossing %s" % case,
        ".lib %s/cornerMOSlv.lib mos_%s" % (MODELS, mos),
        ".lib %s/cornerMOShv.lib mos_%s" % (MODELS, mos),
        ".lib %s/cornerRES.lib res_%s" % (MODELS, res),
        ".lib %s/cornerCAP.lib cap_%s" % (MODELS, cap),
        ".lib %s/cornerHBT.lib hbt_typ" % MODELS,
        ".lib %s/cornerDIO.lib dio_%s" % (MODELS, dio),
    ], temp, v


def make_deck(tt_deck, case, steps):
    """signoff's tt deck with the case's models, temperature and tester levels."""
    libs, temp, v = header(case)
    out, placed = [], False
    with open(tt_deck) as f:
        lines = f.read().splitlines()
    for line in lines:
        if line.startswith("* run at "):
            continue
        if CORNER_LIB.match(line):
            if not placed:
                out += [l.replace("$PDK_ROOT", os.environ["PDK_ROOT"]) for l in libs]
                placed = True
            continue
        if re.match(r"^\.temp\s", line, re.I):
            line = ".temp %g" % temp
        elif re.match(r"^\.param\s+vdd\s*=", line, re.I):
            line = ".param vdd=%g" % v
        elif re.match(r"^\.param\s+vdrive\s*=", line, re.I):
            line = ".param vdrive=%g" % v
        elif line.strip().lower() == ".include cells.spice":
            # bound every analysis by its count of accepted time points
            out += [".control", "stop after %d" % steps, ".endc"]
        out.append(line)
    if not placed:
        raise SystemExit("crossings: no corner model lines in %s" % tt_deck)
    return "\n".join(out) + "\n"


def tt_deck(block, out):
    """Have signoff write the bench's deck (it also runs it at tt); return the run folder."""
    config, bench, flags, _ = BLOCKS[block]
    folder = os.path.join(out, "tt", block)
    cmd = [os.environ.get("SIGNOFF", "signoff"), "sim", config, bench, "--corner", "tt",
           "-j", "1", "--out", folder] + flags
    t0 = time.time()
    with open(folder + ".log", "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT)
    run = os.path.join(folder, "spec", bench, "tt")
    return run, rc, time.time() - t0


def run_case(block, case, run_tt, out):
    """One ngspice run on one thread."""
    _, bench, _, steps = BLOCKS[block]
    folder = os.path.join(out, case, block)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(run_tt, "cells.spice"), folder)
    shutil.copy(os.path.join(run_tt, "..", "..", "..", "spice", ".spiceinit"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(make_deck(os.path.join(run_tt, "run.sp"), case, steps))
    with open(os.path.join(folder, "run.log"), "w") as so, \
         open(os.path.join(folder, "run.err"), "w") as se:
        p = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=so, stderr=se)
        _, status, ru = os.wait4(p.pid, 0)
    run = read_run(folder, steps)
    run["rc"] = os.waitstatus_to_exitcode(status)
    run["cpu"] = "%.1f" % (ru.ru_utime + ru.ru_stime)
    return run


def read_run(folder, steps):
    """Figures printed, time points and the first reason that voids the run, if any."""
    text = []
    for name in ("run.log", "run.err"):
        if os.path.exists(os.path.join(folder, name)):
            with open(os.path.join(folder, name), errors="replace") as f:
                text += f.read().splitlines()
    figures = {}
    points = 0
    for line in text:
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
        m = re.match(r"^No. of Data Rows\s*:\s*(\d+)", line)
        if m:
            points = max(points, int(m.group(1)))
    reason = ""
    if any("condition met: stop  after %d" % steps in l for l in text):
        reason = "step limit: %d accepted time points in one analysis" % steps
    else:
        for l in text:
            if re.search(r"\berror\b|timestep too small|aborted|no convergence", l, re.I):
                reason = l.strip()
                break
    # the bench's own last word when it stops itself (quit 1)
    words = [l.strip() for l in text if l.strip() and not FIGURE.match(l)
             and not l.startswith(("Note:", "No. of Data Rows", "Warning"))]
    return {"reason": reason, "figures": figures, "points": points,
            "last": words[-1] if words else ""}


def verdict(value, lo, hi):
    ok = (lo is None or value >= lo) and (hi is None or value <= hi)
    return "pass" if ok else "miss"


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return "%g to %g" % (lo, hi)
    return ">= %g" % lo if lo is not None else "<= %g" % hi


def case_text(case):
    if case == "tt":
        return "signed tt corner: MOS tt, diodes tt, res typ, cap typ, 27 C, VDDT and drive 1.2 V"
    mos, dio, res, cap, temp, vdd = CASES[case]
    v = "VDDT and drive %g V" % vdd if vdd is not None else "VDDT and drive nominal 1.2 V"
    return "MOS %s, diodes %s, res %s, cap %s, %d C, %s" % (mos, dio, res, cap, temp, v)


def uses_tester(deck):
    """Whether the deck reads the tester levels, outside the header's own .param lines."""
    with open(deck) as f:
        body = [l for l in f if not re.match(r"^\.param\s+(vdd|vdrive)\s*=", l, re.I)]
    return any(re.search(r"\b(vdd|vdrive)\b", l, re.I) for l in body if not l.startswith("*"))


def csv_lines(case, block, run, why):
    """One line a figure of the bench; a void run gives a failure on each."""
    config, bench, _, _ = BLOCKS[block]
    out = []
    for fig, (lo, hi, names, note) in sorted(limits_for(config, bench).items()):
        value = run["figures"].get(fig) if run else None
        if run is None:
            reason = why
        elif run["reason"]:
            reason = run["reason"]
        elif run["rc"] != 0:
            reason = "ngspice exit %d: %s" % (run["rc"], run["last"])
        elif value is None:
            reason = "printed no %s (%s)" % (fig, run["last"] or "no output")
        else:
            reason = ""
        notes = ["signoff sim, deck source"] if case == "tt" else []
        notes += [n for n in (note, NOTES.get(block)) if n]
        if run and not run["tester"]:
            notes.append("bench has no tester supply")
        out.append([case, case_text(case), block, bench, fig,
                    "" if reason else "%.6g" % value, limit_text(lo, hi),
                    "fail" if reason else verdict(value, lo, hi),
                    run["cpu"] if run else "", (run or {}).get("points") or "",
                    "; ".join([reason] if reason else notes)])
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", default=",".join(BLOCKS))
    ap.add_argument("--cases", default=",".join(CASES))
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--csv", default="doc/crossings.csv")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    blocks = [b for b in a.blocks.replace(" ", ",").split(",") if b]
    cases = [c for c in a.cases.replace(" ", ",").split(",") if c]
    for b in blocks:
        if b not in BLOCKS:
            raise SystemExit("crossings: unknown block %s (%s)" % (b, " ".join(BLOCKS)))
    for c in cases:
        if c not in CASES:
            raise SystemExit("crossings: unknown case %s (%s)" % (c, " ".join(CASES)))
    os.makedirs(os.path.join(a.out, "tt"), exist_ok=True)

    lines = []
    # two ngspice processes at most: signoff sim runs one, each case one
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        decks = {pool.submit(tt_deck, b, a.out): b for b in sorted(blocks, key=LONGEST.index)}
        jobs = {}
        for fut in concurrent.futures.as_completed(decks):
            block = decks[fut]
            try:
                run_tt, rc, wall = fut.result()
            except Exception as e:
                run_tt, rc, wall = os.path.join(a.out, "none"), -1, 0
                print("crossings: %s: signoff sim did not start: %s" % (block, e), flush=True)
            deck = os.path.join(run_tt, "run.sp")
            print("crossings: %s deck written at tt in %.0f s" % (block, wall), flush=True)
            if not os.path.exists(deck):
                why = "signoff sim wrote no deck (exit %d)" % rc
                for case in ["tt"] + cases:
                    lines += csv_lines(case, block, None, why)
                continue
            tt = read_run(run_tt, BLOCKS[block][3])
            tt.update(rc=0, cpu="", tester=uses_tester(deck))
            lines += csv_lines("tt", block, tt, "")
            for case in cases:
                jobs[pool.submit(run_case, block, case, run_tt, a.out)] = (case, block, deck)
        for fut in concurrent.futures.as_completed(jobs):
            case, block, deck = jobs[fut]
            try:
                run = fut.result()
                run["tester"] = uses_tester(deck)
                lines += csv_lines(case, block, run, "")
            except Exception as e:  # a run that could not start is a failure too
                lines += csv_lines(case, block, None, "not run: %s" % e)
            print("crossings: %s %s done" % (case, block), flush=True)

    # lines of blocks and cases not rerun stay as they were
    order = {c: i for i, c in enumerate(["tt"] + list(CASES))}
    border = {b: i for i, b in enumerate(BLOCKS)}
    if os.path.exists(a.csv):
        with open(a.csv) as f:
            kept = list(csv.reader(f))[1:]
        rerun = {(l[0], l[2]) for l in lines}
        lines += [r for r in kept if (r[0], r[2]) not in rerun]
    lines.sort(key=lambda l: (order.get(l[0], 99), border.get(l[2], 99), l[4]))
    with open(a.csv, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["case", "models", "block", "bench", "figure", "value", "limit", "verdict",
                    "cpu_s", "points", "note"])
        w.writerows(lines)
    counts = {v: sum(l[7] == v for l in lines) for v in ("pass", "miss", "fail")}
    print("crossings: %d figures, %d pass, %d miss, %d fail; %s" % (
        len(lines), counts["pass"], counts["miss"], counts["fail"], a.csv))


if __name__ == "__main__":
    sys.exit(main())
