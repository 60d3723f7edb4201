"""benches/testmode_events.py on the synthetic waveforms in tests/cases/testmode_*.txt."""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "testmode_events.py")
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, f"testmode_{name}.txt")


def run(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"unexpected line on stdout: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def test_known_answer():
    code, figures = run("--vdd", "1.2", case("good"))
    assert code == 0
    # PG at 31.15 us, switch closing at 1.15 us
    assert figures["t_pg_us"] == pytest.approx(30.0, abs=1e-4)
    assert figures["vstore_at_pg_v"] == pytest.approx(1.05, abs=1e-6)
    assert figures["sequence_ok"] == 1


def test_noise_near_zero_is_no_edge():
    code, figures = run("--vdd", "1.2", case("noisy_start"))
    assert code == 0
    assert figures["t_pg_us"] == pytest.approx(30.0, abs=1e-4)
    assert figures["sequence_ok"] == 1


def test_switch_threshold_follows_vddt():
    # SW_EN ramps 0 to 1.2 V over 1.10 to 1.20 us: at VDDT = 1.0 V it crosses 0.5 V at 1.141667 us
    code, figures = run("--vdd", "1.0", case("good"))
    assert code == 0
    assert figures["t_pg_us"] == pytest.approx(31.15 - 1.1 - 0.1 * 0.5 / 1.2, abs=1e-4)


def test_vddt_from_signoff_environment():
    code, figures = run(case("good"), env={"SIGNOFF_VDD": "1.0"})
    assert code == 0
    assert figures["t_pg_us"] == pytest.approx(30.00833, abs=1e-4)


def test_default_file_in_signoff_dir(tmp_path):
    shutil.copy(case("good"), tmp_path / "testmode_events.txt")
    code, figures = run(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert code == 0
    assert figures["t_pg_us"] == pytest.approx(30.0, abs=1e-4)
    assert figures["sequence_ok"] == 1


def test_paired_columns_and_hierarchical_names():
    code, figures = run("--vdd", "1.2", case("good_paired"))
    assert code == 0
    assert figures["t_pg_us"] == pytest.approx(30.0, abs=1e-4)
    assert figures["sequence_ok"] == 1


@pytest.mark.parametrize("name, ok", [
    ("open_1_cycle", 0),
    ("open_1p8_cycles", 0),
    ("open_2p1_cycles", 1),
    ("open_4p9_cycles", 1),
    ("open_5p2_cycles", 0),
    ("open_6_cycles", 0),
])
def test_switch_opening_window(name, ok):
    code, figures = run("--vdd", "1.2", case(name))
    assert code == 0
    assert figures["sequence_ok"] == ok
    assert figures["t_pg_us"] == pytest.approx(30.0, abs=1e-4)


@pytest.mark.parametrize("name", [
    "load_before_pg",
    "open_before_pg",
    "load_late",
    "load_slow",
    "short_run",
    "pg_falls_early",
    "switch_recloses",
])
def test_sequence_failures(name):
    code, figures = run("--vdd", "1.2", case(name))
    assert code == 0
    assert figures["sequence_ok"] == 0


def test_pg_before_switch_gives_no_power_up_time():
    code, figures = run("--vdd", "1.2", case("pg_before_switch"))
    assert code == 0
    assert figures["sequence_ok"] == 0
    assert "t_pg_us" not in figures


@pytest.mark.parametrize("name", ["no_pg", "never_closes"])
def test_missing_event(name):
    code, figures = run("--vdd", "1.2", case(name))
    assert code == 0
    assert figures == {"sequence_ok": 0}


@pytest.mark.parametrize("name", [
    "garbled", "ragged", "no_vload", "no_header", "nan", "time_backwards", "empty", "absent",
])
def test_broken_input_fails(name):
    code, figures = run("--vdd", "1.2", case(name))
    assert code != 0
    assert figures == {}


def test_missing_vddt_fails():
    code, figures = run(case("good"))
    assert code != 0
    assert figures == {}


def test_missing_signoff_dir_fails():
    code, figures = run("--vdd", "1.2")
    assert code != 0
    assert figures == {}
