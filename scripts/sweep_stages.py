#!/usr/bin/env python3
"""Stage-count sweep of the rectifier behind the board match.

For each N the chain of cells/cpr_stage.sp is driven differentially at a set of
amplitudes with its output held at 1.0 V and at 0.6 V. The input power and the
in-phase and quadrature input currents give Rp and Cin at each amplitude. The
-18 dBm operating point is the amplitude at which the matched board delivers the
power that the chain absorbs; the match tuned there also serves -15 dBm. RF-off
leakage (ff_hot, 1.2 V) and the 10 MHz test-mode charging current are run too.
"""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import match  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_RF = match.F_RF
T_RF = 1 / F_RF
AMPLITUDES = [0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.1]
SETTLE_CYCLES = 600
AVERAGE_CYCLES = 200

# Macro input besides the rectifier, per RF pin: pad and test-switch junctions
PIN_LOAD_F = 40e-15

CORNERS = {
    "tt": ("mos_tt", "cap_typ", "dio_tt", "res_typ", 27),
    "ff_hot": ("mos_ff", "cap_bcs", "dio_ff", "res_bcs", 70),
    "ss_cold": ("mos_ss", "cap_wcs", "dio_ss", "res_wcs", 0),
}


def header(corner):
    mos, cap, dio, res, temp = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".lib {models}/cornerRES.lib {res}",
        f".temp {temp}",
        f".include {ROOT}/cells/cpr_stage.sp",
    ]


def chain(stages, vout):
    nodes = ["0"] + [f"s{k}" for k in range(1, stages)] + ["vo"]
    lines = []
    for k in range(stages):
        lines.append(f"X{k + 1} {nodes[k]} {nodes[k + 1]} rfp rfn 0 cpr_stage")
    for k in range(1, stages):
        lines.append(f"XH{k} s{k} 0 cap_cmim w=10u l=10u")
    lines.append(f"XLP rfp 0 cparasitic c={PIN_LOAD_F}")
    lines.append(f"XLN rfn 0 cparasitic c={PIN_LOAD_F}")
    if stages > 1:
        lines.append(".ic " + " ".join(f"v(s{k})={vout * k / stages:.4f}" for k in range(1, stages)))
    return lines


def rf_deck(stages, vout, amplitude):
    t1 = (SETTLE_CYCLES + AVERAGE_CYCLES) * T_RF
    t0 = SETTLE_CYCLES * T_RF
    # trapezoidal at 80 points a cycle, as the RF benches (design notes, time step)
    step = T_RF / 80
    lines = [f"* sweep N={stages} vout={vout} vd={amplitude}"] + header("tt") + chain(stages, vout)
    lines += [
        f"Vp rfp 0 sin(0 {amplitude / 2} {F_RF})",
        f"Vn rfn 0 sin(0 {-amplitude / 2} {F_RF})",
        f"Vo vo 0 {vout}",
        ".control",
        "set num_threads=1",
        "option method=trap reltol=1e-4",
        f"tran {step:.4e} {t1:.5e} 0 {step:.4e} uic",
        f"meas tran iout avg i(Vo) from={t0:.5e} to={t1:.5e}",
        "let pin = -(v(rfp)*i(Vp)+v(rfn)*i(Vn))",
        f"meas tran pavg avg pin from={t0:.5e} to={t1:.5e}",
        f"let quad = -(i(Vp)-i(Vn))*cos(2*pi*{F_RF}*time)",
        f"meas tran qavg avg quad from={t0:.5e} to={t1:.5e}",
        "echo sweep_iout_a = $&iout",
        "echo sweep_pin_w = $&pavg",
        "echo sweep_quad_a = $&qavg",
        ".endc",
        ".end",
    ]
    return lines


def leak_deck(stages):
    lines = [f"* RF-off leakage N={stages}"] + header("ff_hot") + chain(stages, 1.2)
    lines += [
        "Vp rfp 0 0", "Vn rfn 0 0", "Vo vo 0 1.2",
        ".control", "set num_threads=1", "option method=gear reltol=1e-4",
        "op", "echo sweep_ileak_a = $&i(Vo)", ".endc", ".end",
    ]
    return lines


def test_deck(stages):
    period = 100e-9
    t1 = 20 * period
    drive = ("pulse(0 1.2 0 1n 1n {w} {p})", "pulse(1.2 0 0 1n 1n {w} {p})")
    w = period / 2 - 1e-9
    lines = [f"* 10 MHz test drive N={stages}"] + header("tt") + chain(stages, 1.0)
    lines += [
        "Vtp tp 0 " + drive[0].format(w=f"{w:.4e}", p=f"{period:.4e}"),
        "Vtn tn 0 " + drive[1].format(w=f"{w:.4e}", p=f"{period:.4e}"),
        "* tester 50 ohm and an estimated 200 ohm switch",
        "Rtp tp rfp 250", "Rtn tn rfn 250", "Vo vo 0 1.0",
        ".control", "set num_threads=1", "option method=gear reltol=1e-4",
        f"tran 0.5n {t1:.4e} 0 0.5n uic",
        f"meas tran iout avg i(Vo) from={10 * period:.4e} to={t1:.4e}",
        "echo sweep_itest_a = $&iout", ".endc", ".end",
    ]
    return lines


def run_deck(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    folder = os.path.dirname(path)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    # Runs share the folder: a plain copy truncates .spiceinit while another run reads it,
    # and that run then loads no device models. Write it once, by rename.
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        partial = f"{init}.{os.getpid()}.{threading.get_ident()}"
        shutil.copy(f"{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", partial)
        os.replace(partial, init)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, env=env,
                            capture_output=True, text=True)
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    return parse_figures(result.stdout)


def parse_figures(text):
    """Every 'sweep_NAME = number' line, as a dict; a garbled number raises."""
    figures = {}
    for line in text.splitlines():
        found = re.match(r"^\s*(sweep_\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def input_point(amplitude, figures):
    """Rp, Cin and output current of one driven run."""
    for key in ("sweep_iout_a", "sweep_pin_w", "sweep_quad_a"):
        if key not in figures:
            raise RuntimeError(f"run at {amplitude} V lacks {key}")
    pin = figures["sweep_pin_w"]
    if pin <= 0:
        # the held output feeds the chain: no rectifier operating point here
        return None
    return {
        "vd": amplitude,
        "pin": pin,
        "iout": figures["sweep_iout_a"],
        "rp": amplitude ** 2 / (2 * pin),
        "cin": figures["sweep_quad_a"] / (amplitude * 2 * math.pi * F_RF),
    }


def interpolate(points, key, fraction, low, high):
    a, b = points[low][key], points[high][key]
    if key == "rp":
        return math.exp(math.log(a) + (math.log(b) - math.log(a)) * fraction)
    return a + (b - a) * fraction


def bracket(points, error):
    """Interpolated point where error(point) crosses zero, at the highest amplitude.

    A low crossing can appear where the coil cannot match a high Rp; the
    highest one is the operating point that the tuned board settles to."""
    points = sorted(points, key=lambda p: p["vd"])
    for low in reversed(range(len(points) - 1)):
        e0, e1 = error(points[low]), error(points[low + 1])
        if e0 < 0 <= e1 or e0 > 0 >= e1:
            fraction = e0 / (e0 - e1)
            return {key: interpolate(points, key, fraction, low, low + 1)
                    for key in ("vd", "pin", "iout", "rp", "cin")}
    return None


def matched_point(points, pav_dbm):
    """Operating point with the match tuned to the rectifier's own input."""
    pav = match.available_power(pav_dbm)

    def error(point):
        try:
            return point["pin"] - pav * match.match_efficiency(point["rp"])
        except ValueError:
            # beyond what the coil can match: nothing is delivered
            return point["pin"]
    return bracket(points, error)


def fixed_match_point(points, pav_dbm, lm, cm):
    """Operating point behind a given match."""
    return bracket(points, lambda p: match.load_voltage(pav_dbm, lm, cm, p["rp"], p["cin"]) - p["vd"])


def sweep_one(stages, work, jobs):
    folder = os.path.join(work, f"n{stages}")
    decks = []
    for vout in (1.0, 0.6):
        for amplitude in AMPLITUDES:
            decks.append((("rf", vout, amplitude), os.path.join(folder, f"rf_{vout}_{amplitude}.sp"),
                          rf_deck(stages, vout, amplitude)))
    decks.append((("leak",), os.path.join(folder, "leak.sp"), leak_deck(stages)))
    decks.append((("test",), os.path.join(folder, "test.sp"), test_deck(stages)))
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda d: (d[0], run_deck(d[1], d[2])), decks))
    points = {1.0: [], 0.6: []}
    row = {"stages": stages}
    for key, figures in results:
        if key[0] == "rf":
            point = input_point(key[2], figures)
            if point is not None:
                points[key[1]].append(point)
        elif key[0] == "leak":
            row["ileak_ffhot_na"] = -figures["sweep_ileak_a"] * 1e9
        else:
            row["itest_ua"] = figures["sweep_itest_a"] * 1e6
    m18 = matched_point(points[1.0], -18)
    if m18 is None:
        row.update(note="no -18 dBm operating point in the amplitude grid")
        return row
    q = match.loaded_q(m18["rp"])
    row.update(rp_kohm=m18["rp"] / 1e3, cin_pf=m18["cin"] * 1e12, vd_m18_v=m18["vd"],
               cin_max_pf=match.max_input_capacitance(m18["rp"]) * 1e12,
               match_loss_pct=100 * (1 - match.match_efficiency(m18["rp"])), loaded_q=q,
               pce_m18_pct=100 * m18["iout"] * 1.0 / match.available_power(-18))
    try:
        lm, cm = match.design(m18["rp"], m18["cin"])
    except ValueError as error:
        row.update(note=str(error))
        return row
    row.update(lm_nh=lm * 1e9, cm_pf=cm * 1e12)
    m15 = fixed_match_point(points[0.6], -15, lm, cm)
    if m15 is None:
        row.update(note="no -15 dBm operating point in the amplitude grid")
    else:
        row.update(pce_m15_pct=100 * m15["iout"] * 0.6 / match.available_power(-15))
    return row


COLUMNS = ["stages", "rp_kohm", "cin_pf", "cin_max_pf", "loaded_q", "match_loss_pct", "vd_m18_v",
           "pce_m18_pct", "pce_m15_pct", "ileak_ffhot_na", "itest_ua", "lm_nh", "cm_pf", "note"]


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    stages = [r["stages"] for r in rows]
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(stages, [r.get("pce_m18_pct", float("nan")) for r in rows], "o-", label="-18 dBm, 1.0 V")
    left.plot(stages, [r.get("pce_m15_pct", float("nan")) for r in rows], "s-", label="-15 dBm, 0.6 V")
    left.axhline(12, color="grey", lw=0.8, ls="--")
    left.set_xlabel("stages N")
    left.set_ylabel("PCE (%)")
    left.legend(fontsize=8)
    right.semilogy(stages, [r.get("ileak_ffhot_na", float("nan")) for r in rows], "o-", label="RF-off leak, ff_hot (nA)")
    right.semilogy(stages, [r.get("itest_ua", float("nan")) * 1e3 for r in rows], "s-", label="10 MHz test current (nA)")
    right.set_xlabel("stages N")
    right.legend(fontsize=8)
    fig.suptitle("Rectifier stage sweep, schematic, tt", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", default="2-10")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "sweep"))
    parser.add_argument("--csv", default=os.path.join(ROOT, "doc", "stage_sweep.csv"))
    parser.add_argument("--png", default=os.path.join(ROOT, "doc", "stage_sweep.png"))
    args = parser.parse_args()
    first, last = (int(x) for x in args.stages.split("-"))
    rows = []
    for stages in range(first, last + 1):
        row = sweep_one(stages, args.work, args.jobs)
        print(", ".join(f"{k}={row[k]:.4g}" if isinstance(row[k], float) else f"{k}={row[k]}"
                        for k in COLUMNS if k in row), flush=True)
        rows.append(row)
    with open(args.csv, "w", newline="") as handle:
        handle.write("# generated by scripts/sweep_stages.py (make sweep-stages); schematic, tt except "
                     "ileak_ffhot_na; amplitudes settle 600 RF cycles and average 200\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{row[k]:.4g}" if isinstance(row.get(k), float) else row.get(k, ""))
                             for k in COLUMNS})
    plot(rows, args.png)


if __name__ == "__main__":
    main()
