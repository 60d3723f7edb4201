#!/usr/bin/env python3
"""Trim bench: picks the code whose rising threshold is nearest 1.00 V at 27 C, then measures at the corner."""

import os
import subprocess
import sys
from pathlib import Path

TARGET_V = 1.00
PICK_TEMP = 27.0
MID_CODE = 4
CODES = range(8)

# Store waveform: up to 0.75 V, 70 us for the start-up window to close, then a 0.5 mV/us triangle
STORE_PWL = "0 0 10u 0.75 80u 0.75 980u 1.2 1880u 0.75"
STOP_TIME = "1880u"

STEP_LIMIT = "0.25u"

DECK = """* trim run, code {code}, {temp} C
.include {header}
.include {netlist}
.include {root}/cells/monitor.sp

vsrc src 0 pwl({pwl})
rsrc src vst 100
cst vst 0 100p
* trim straps to the store or to ground
rt0 t0 {strap0} 10
rt1 t1 {strap1} 10
rt2 t2 {strap2} 10
xmon vst t0 t1 t2 pg vref 0 monitor
cpg pg 0 0.3p

* The kit's OSDI models have no Newton limiting, so a step that jumps a PG edge can run away to NaN,
* and ngspice then restarts every shorter step from that NaN. With the default chgtol and abstol the
* step control ignores the femtofarad logic nodes, so these tolerances make it see the edge coming.
.option chgtol=1e-17 abstol=1e-14

* temperature check: the header sets the corner's temperature and the control block overrides it
btemp tsense 0 v=temper
rtemp tsense 0 1k

.control
set num_threads=1
option temp={temp}
save v(vst) v(pg) v(tsense)
tran {step} {stop} 0 {step}
meas tran run_temp find v(tsense) at=50u
echo "TEMP $&run_temp"
wrdata {wave} v(vst) v(pg)
.endc
.end
"""


class TrimError(RuntimeError):
    pass


def read_waveform(path):
    """Reads ngspice wrdata columns (time, vstore, time, pg) into three lists."""
    times, store, pg = [], [], []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise TrimError(f"{path}:{number}: expected 4 columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TrimError(f"{path}:{number}: {error}") from None
        times.append(values[0])
        store.append(values[1])
        pg.append(values[3])
    if len(times) < 2:
        raise TrimError(f"{path}: no waveform")
    return times, store, pg


def thresholds(times, store, pg):
    """Store voltages at which PG first rises through half the store, and then falls through it."""
    if not (len(times) == len(store) == len(pg)) or len(times) < 2:
        raise TrimError("waveform columns differ in length or are empty")
    margin = [p - 0.5 * s for p, s in zip(pg, store)]

    def crossing(start, rising):
        for i in range(start, len(margin) - 1):
            a, b = margin[i], margin[i + 1]
            if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
                fraction = a / (a - b)
                return i + 1, store[i] + fraction * (store[i + 1] - store[i])
        return None, None

    # ignore the first points, where the store is below any logic level
    start = next((i for i, s in enumerate(store) if s > 0.6), None)
    if start is None:
        raise TrimError("the store never passes 0.6 V")
    if margin[start] > 0:
        raise TrimError("PG is already high when the store passes 0.6 V")
    index, rise = crossing(start, True)
    if rise is None:
        raise TrimError("PG never rises")
    index, fall = crossing(index, False)
    if fall is None:
        raise TrimError("PG never falls")
    if not fall < rise:
        raise TrimError(f"falling threshold {fall:.4f} V is not below rising threshold {rise:.4f} V")
    return rise, fall


def pick_code(rising, target=TARGET_V):
    """Code whose rising threshold is nearest the target; on a tie the lower code."""
    if not rising:
        raise TrimError("no thresholds to pick from")
    return min(sorted(rising), key=lambda code: abs(rising[code] - target))


def straps(code):
    return ["vst" if (code >> bit) & 1 else "0" for bit in range(3)]


def simulate(code, temp, env, root, workdir):
    name = f"code{code}_{temp:g}C"
    deck_path = workdir / f"trim_{name}.sp"
    wave_path = workdir / f"trim_{name}.dat"
    log_path = workdir / f"trim_{name}.log"
    strap0, strap1, strap2 = straps(code)
    deck_path.write_text(DECK.format(
        code=code, temp=temp, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
        root=root, pwl=STORE_PWL, stop=STOP_TIME, step=STEP_LIMIT, wave=wave_path.name,
        strap0=strap0, strap1=strap1, strap2=strap2))
    if wave_path.exists():
        wave_path.unlink()
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on {deck_path.name}, see {log_path.name}")
    for marker in ("Timestep too small", "simulation(s) aborted", "Error"):
        if marker in output:
            raise TrimError(f"ngspice reported '{marker}' on {deck_path.name}, see {log_path.name}")
    run_temp = None
    for line in output.splitlines():
        if line.startswith("TEMP "):
            run_temp = float(line.split()[1])
    if run_temp is None or abs(run_temp - temp) > 0.01:
        raise TrimError(f"{deck_path.name} ran at {run_temp} C, not {temp} C")
    if not wave_path.exists():
        raise TrimError(f"{deck_path.name} wrote no waveform, see {log_path.name}")
    rise, fall = thresholds(*read_waveform(wave_path))
    print(f"# code {code} at {temp:g} C: rising {rise:.4f} V, falling {fall:.4f} V", flush=True)
    return rise, fall


def search(measure):
    """Walks from the mid code towards the target until the rising thresholds straddle it.

    The rising threshold grows with the code, so the nearest code lies next to the crossing."""
    rising = {}

    def at(code):
        if code not in rising:
            rising[code] = measure(code)
        return rising[code]

    code = MID_CODE
    if at(code) < TARGET_V:
        while at(code) < TARGET_V and code < max(CODES):
            code += 1
    else:
        while at(code) >= TARGET_V and code > min(CODES):
            code -= 1
    return pick_code(rising), rising


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not env.get(key):
            raise TrimError(f"{key} is not set")
    root = Path.cwd().resolve()
    workdir = Path(env["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(env.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if spiceinit.exists() and not (workdir / ".spiceinit").exists():
        (workdir / ".spiceinit").write_text(spiceinit.read_text())
    corner_temp = float(env["SIGNOFF_TEMP"])

    pick_runs = {}

    def measure_rise(code):
        pick_runs[code] = simulate(code, PICK_TEMP, env, root, workdir)
        return pick_runs[code][0]

    chosen, rising = search(measure_rise)
    print(f"# picked code {chosen} at {PICK_TEMP:g} C from {sorted(rising)}", flush=True)

    if corner_temp == PICK_TEMP:
        rise, fall = pick_runs[chosen]
        untrimmed = pick_runs[MID_CODE][0]
    else:
        rise, fall = simulate(chosen, corner_temp, env, root, workdir)
        if chosen == MID_CODE:
            untrimmed = rise
        else:
            untrimmed = simulate(MID_CODE, corner_temp, env, root, workdir)[0]

    print(f"vth_rise_v = {rise:.4f}")
    print(f"hysteresis_mv = {1000 * (rise - fall):.2f}")
    print(f"vth_untrimmed_v = {untrimmed:.4f}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
