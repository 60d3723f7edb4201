import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def triangle(rise_at, fall_at, swap=False):
    """Store 0.6 -> 1.2 -> 0.6 V in 1 mV steps, PG at the store level while high."""
    times, store, pg = [], [], []
    for i in range(1201):
        v = 0.6 + 0.001 * i if i <= 600 else 1.2 - 0.001 * (i - 600)
        high = (i <= 600 and v >= rise_at) or (i > 600 and v > fall_at)
        if swap:
            high = not high and v > 0.6
        times.append(i * 1e-6)
        store.append(v)
        pg.append(v if high else 0.0)
    return times, store, pg


def test_thresholds_known_answer():
    rise, fall = trim.thresholds(*triangle(1.0, 0.9))
    assert rise == pytest.approx(1.0, abs=1e-3)
    assert fall == pytest.approx(0.9, abs=1e-3)
    assert 1000 * (rise - fall) == pytest.approx(100, abs=2)


def test_thresholds_other_values():
    rise, fall = trim.thresholds(*triangle(0.95, 0.85))
    assert rise == pytest.approx(0.95, abs=1e-3)
    assert fall == pytest.approx(0.85, abs=1e-3)


def test_thresholds_from_file():
    rise, fall = trim.thresholds(*trim.read_waveform(CASES / "trim_triangle.dat"))
    assert rise == pytest.approx(1.0, abs=1e-3)
    assert fall == pytest.approx(0.9, abs=1e-3)


def test_inverted_pg_fails():
    with pytest.raises(trim.TrimError):
        trim.thresholds(*triangle(1.0, 0.9, swap=True))


def test_pg_that_never_rises_fails():
    with pytest.raises(trim.TrimError, match="never rises"):
        trim.thresholds(*trim.read_waveform(CASES / "trim_no_rise.dat"))


def test_pg_that_never_falls_fails():
    times, store, pg = triangle(1.0, 0.9)
    pg = [v if v >= 1.0 or i > 400 else 0.0 for i, v in enumerate(store)]
    with pytest.raises(trim.TrimError, match="never falls"):
        trim.thresholds(times, store, pg)


def test_garbled_file_fails():
    with pytest.raises(trim.TrimError):
        trim.read_waveform(CASES / "trim_garbled.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.read_waveform(tmp_path / "absent.dat")


def test_empty_waveform_fails(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(trim.TrimError):
        trim.read_waveform(empty)


def test_pick_code_nearest_both_orders():
    assert trim.pick_code({3: 0.975, 4: 1.004}) == 4
    assert trim.pick_code({4: 1.004, 3: 0.975}) == 4
    assert trim.pick_code({5: 1.030, 4: 0.990}) == 4
    assert trim.pick_code({4: 0.990, 5: 1.030}) == 4
    assert trim.pick_code({6: 1.006, 5: 0.980}) == 6


def test_pick_code_tie_takes_lower_code():
    assert trim.pick_code({2: 0.99, 3: 1.01}) == 2
    assert trim.pick_code({3: 1.01, 2: 0.99}) == 2


def test_pick_code_empty_fails():
    with pytest.raises(trim.TrimError):
        trim.pick_code({})


def test_search_walks_up_and_down():
    rising_up = {code: 0.90 + 0.025 * code for code in range(8)}
    code, seen = trim.search(lambda c: rising_up[c])
    assert code == 4 and set(seen) == {3, 4}
    low = {code: 0.86 + 0.025 * code for code in range(8)}
    code, seen = trim.search(lambda c: low[c])
    assert code == 6 and set(seen) == {4, 5, 6}
    high = {code: 0.95 + 0.025 * code for code in range(8)}
    code, seen = trim.search(lambda c: high[c])
    assert code == 2 and set(seen) == {1, 2, 3, 4}


def test_search_stops_at_the_last_code():
    far = {code: 0.80 + 0.01 * code for code in range(8)}
    code, seen = trim.search(lambda c: far[c])
    assert code == 7 and set(seen) == {4, 5, 6, 7}


def test_straps():
    assert trim.straps(4) == ["0", "0", "vst"]
    assert trim.straps(3) == ["vst", "vst", "0"]


def fake_ngspice(monkeypatch, output, returncode=0):
    def run(args, cwd, capture_output, text):
        return trim.subprocess.CompletedProcess(args, returncode, stdout=output, stderr="")
    monkeypatch.setattr(trim.subprocess, "run", run)


def signoff_env(tmp_path):
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def test_stalled_run_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "TEMP 27\ndoAnalyses: TRAN:  Timestep too small; time = 0.00049685\n")
    with pytest.raises(trim.TrimError, match="Timestep too small"):
        trim.simulate(4, 27.0, signoff_env(tmp_path), ROOT, tmp_path)


def test_run_at_wrong_temperature_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "TEMP 27\n")
    with pytest.raises(trim.TrimError, match="ran at 27"):
        trim.simulate(4, 0.0, signoff_env(tmp_path), ROOT, tmp_path)


def test_run_without_waveform_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "TEMP 70\n")
    with pytest.raises(trim.TrimError, match="no waveform"):
        trim.simulate(4, 70.0, signoff_env(tmp_path), ROOT, tmp_path)
