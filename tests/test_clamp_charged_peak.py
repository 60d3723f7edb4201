"""The peak search of benches/clamp_charged.sp, run on known store waveforms.

The bench's own control block drives a circuit of two sources in place of the macro:
the store follows a piecewise-linear waveform from the start value and PG is high.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "clamp_charged.sp"

# from 1.4 V at ff_hot: a dip of 0.41 V in 85 ns, then a peak at 1.578 V at 1.06 us
DIP_THEN_PEAK = "pwl(0 {v0} 0.085u {v0-0.41} 1.06u 1.578 1.5u 1.34 30u 1.34)"
# from 1.2 V at tt: a peak at 1.418 V, a fall under the start, then a slow creep back
PEAK_THEN_CREEP = "pwl(0 {v0} 0.33u 1.418 0.93u 1.071 4u 1.2 30u 1.3)"
# a store that is not where the bench's hold puts it
WRONG_START = "pwl(0 0.5 1u 1.3 30u 1.3)"
# the same dip, then a store that is still rising when the bench gives up
STILL_RISING = "pwl(0 {v0} 0.085u {v0-0.41} 1u 1.1 30u 1.45)"


def control_block():
    text = BENCH.read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, "no control block in the bench"
    return match.group(0)


def run_bench(tmp_path, store_wave, extra=""):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "peak.sp"
    deck.write_text(
        "* clamp_charged's control block on a known store waveform\n"
        ".param v0=1.0\n"
        f"VS VSTORE 0 {store_wave}\n"
        "VPG PG 0 1.2\n"
        + extra
        + control_block()
        + ".end\n"
    )
    return subprocess.run(
        [ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600
    )


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.M)
    assert match, f"{name} not printed"
    return float(match.group(1))


def test_peak_after_dip_is_taken(tmp_path):
    result = run_bench(tmp_path, DIP_THEN_PEAK)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "vout_max_v") == pytest.approx(1.578, abs=1e-3)
    # longest return from the 1.0 V start: 0.59 V at 0.085 us rising to 1.578 V at 1.06 us
    t_back = 0.085 + (1.0 - 0.59) / (1.578 - 0.59) * (1.06 - 0.085)
    assert figure(result.stdout, "t_return_us") == pytest.approx(t_back, abs=0.01)


def test_peak_before_a_fall_under_the_start_is_taken(tmp_path):
    result = run_bench(tmp_path, PEAK_THEN_CREEP)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "vout_max_v") == pytest.approx(1.418, abs=1e-3)


def test_still_rising_store_fails(tmp_path):
    result = run_bench(tmp_path, STILL_RISING)
    assert result.returncode != 0
    assert "had not peaked" in result.stdout


def test_wrong_start_fails(tmp_path):
    result = run_bench(tmp_path, WRONG_START)
    assert result.returncode != 0
    assert "did not start there" in result.stdout


def test_run_that_cannot_run_fails(tmp_path):
    # a second source on the store makes the matrix singular, so the transient never runs
    result = run_bench(tmp_path, DIP_THEN_PEAK, extra="VS2 VSTORE 0 1.1\n")
    assert result.returncode != 0
    assert "did not run" in result.stdout
