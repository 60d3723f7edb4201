#!/usr/bin/env python3
"""Write the synthetic testmode waveforms (tests/cases/testmode_*.txt) from piecewise-linear corners."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
US = 1e-6

# Known answer at VDDT = 1.2 V: SW_EN crosses 0.6 V at 1.15 us, PG crosses half of the flat
# 1.05 V store at 31.15 us, VLOAD reaches 90% at 31.178 us, SW_EN falls at 31.48 us (3.3 cycles).
# So t_pg_us = 30.0 and vstore_at_pg_v = 1.05; PG falls again at 40 us, after the judgement.
GOOD = {
    "sw_en": [(0, 0), (1.10, 0), (1.20, 1.2), (31.479, 1.2), (31.481, 0)],
    "pg": [(0, 0), (31.10, 0), (31.20, 1.05), (31.48, 1.05), (40.0, 0.9444), (40.02, 0)],
    "vstore": [(0, 0), (1.20, 0), (31.0, 1.05), (31.48, 1.05), (42.0, 0.92376)],
    "vload": [(0, 0), (31.16, 0), (31.18, 1.05), (31.48, 1.05), (40.0, 0.9444), (42.0, 0.6)],
}


def variant(**changes):
    waves = dict(GOOD)
    waves.update(changes)
    return waves


def sw_en_with_fall(t_fall):
    return [(0, 0), (1.10, 0), (1.20, 1.2), (t_fall - 0.001, 1.2), (t_fall + 0.001, 0)]


CASES = {
    "good": GOOD,
    # edge order swapped
    "pg_before_switch": variant(sw_en=[(0, 0), (31.20, 0), (31.30, 1.2), (31.479, 1.2), (31.481, 0)]),
    "load_before_pg": variant(vload=[(0, 0), (31.05, 0), (31.07, 1.05), (31.48, 1.05), (40.0, 0.9444), (42.0, 0.6)]),
    "open_before_pg": variant(sw_en=sw_en_with_fall(31.0)),
    # switch opening 1, 1.8, 2.1, 4.9, 5.2 and 6 TCK cycles after PG
    "open_1_cycle": variant(sw_en=sw_en_with_fall(31.25)),
    "open_1p8_cycles": variant(sw_en=sw_en_with_fall(31.33)),
    "open_2p1_cycles": variant(sw_en=sw_en_with_fall(31.36)),
    "open_4p9_cycles": variant(sw_en=sw_en_with_fall(31.64)),
    "open_5p2_cycles": variant(sw_en=sw_en_with_fall(31.67)),
    "open_6_cycles": variant(sw_en=sw_en_with_fall(31.75)),
    # microvolt noise on the outputs before the switch closes
    "noisy_start": variant(pg=[(0, 0), (0.3, 0), (0.4, 2e-6), (0.5, 0)] + GOOD["pg"][1:],
                           vstore=[(0, 0), (0.2, 1e-6), (1.2, 0)] + GOOD["vstore"][2:],
                           vload=[(0, 0), (0.6, 0), (0.7, 2e-6), (0.8, 0)] + GOOD["vload"][1:]),
    # load switch slow: half of VSTORE 0.085 us and 90% 0.145 us after PG
    "load_slow": variant(vload=[(0, 0), (31.16, 0), (31.31, 1.05), (31.48, 1.05), (40.0, 0.9444), (42.0, 0.6)]),
    # load switch 0.15 us after PG
    "load_late": variant(vload=[(0, 0), (31.29, 0), (31.31, 1.05), (31.48, 1.05), (40.0, 0.9444), (42.0, 0.6)]),
    # run stopped 1.5 us after the switch opens
    "short_run": {name: [(t, v) for t, v in corners if t <= 31.5] + [(32.98, None)] for name, corners in GOOD.items()},
    # events that never happen
    "no_pg": variant(pg=[(0, 0), (42.0, 0)],
                     vload=[(0, 0), (42.0, 0)]),
    "never_closes": {"sw_en": [(0, 0), (42.0, 0)], "pg": [(0, 0), (42.0, 0)],
                     "vstore": [(0, 0), (42.0, 0)], "vload": [(0, 0), (42.0, 0)]},
    # PG chatter and a second closing before the judgement
    "pg_falls_early": variant(pg=[(0, 0), (31.10, 0), (31.20, 1.05), (31.48, 1.05), (32.0, 1.04376), (32.02, 0), (42.0, 0)]),
    "switch_recloses": variant(sw_en=[(0, 0), (1.10, 0), (1.20, 1.2), (31.479, 1.2), (31.481, 0),
                                      (32.499, 0), (32.501, 1.2), (42.0, 1.2)]),
}


def level(corners, moment):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= moment <= t1:
            if v1 is None:
                return v0
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return corners[-1][1] if corners[-1][1] is not None else corners[-2][1]


def write(name, waves, paired=False):
    times = sorted({t for corners in waves.values() for t, _ in corners})
    signals = ["sw_en", "pg", "vstore", "vload"]
    if paired:
        # ngspice's layout without wr_singlescale, hierarchical names, another column order
        signals = ["vload", "pg", "sw_en", "vstore"]
        header = "".join(f" {'time':<16}{'v(xdut.' + s + ')':<16}" for s in signals)
    else:
        header = f" {'time':<16}" + "".join(f"{'v(' + s + ')':<16}" for s in signals)
    lines = [header]
    for moment in times:
        values = [level(waves[s], moment) for s in signals]
        if paired:
            lines.append("".join(f" {moment * US:.8e}  {value:.8e}" for value in values))
        else:
            lines.append(f" {moment * US:.8e} " + "".join(f" {value:.8e}" for value in values))
    with open(os.path.join(HERE, f"testmode_{name}.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    for name, waves in CASES.items():
        write(name, waves)
    write("good_paired", GOOD, paired=True)

    # broken inputs, from the good case
    with open(os.path.join(HERE, "testmode_good.txt")) as handle:
        good = handle.read().splitlines()
    garbled = list(good)
    fields = garbled[6].split()
    fields[2] = fields[2].replace("0", "O", 1)
    garbled[6] = " " + "  ".join(fields)
    ragged = list(good)
    ragged[7] = " ".join(ragged[7].split()[:-1])
    no_vload = [" ".join(line.split()[:-1]) for line in good]
    broken = {
        "garbled": garbled,
        "ragged": ragged,
        "no_vload": no_vload,
        "no_header": good[1:],
        "nan": good[:6] + [good[6].replace(good[6].split()[2], "nan")] + good[7:],
        "time_backwards": good[:4] + [good[5], good[4]] + good[6:],
    }
    for name, lines in broken.items():
        with open(os.path.join(HERE, f"testmode_{name}.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    open(os.path.join(HERE, "testmode_empty.txt"), "w").close()


if __name__ == "__main__":
    main()
