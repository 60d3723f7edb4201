"""Board match arithmetic and the stage sweep's operating-point search."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import match  # noqa: E402
import sweep_stages  # noqa: E402


def test_source_amplitude_known_answer():
    # -18 dBm is 15.85 uW; Vs^2/(8*50) gives 79.6 mV open circuit
    assert match.source_amplitude(-18) == pytest.approx(0.07962, rel=1e-3)


def test_loaded_q_and_efficiency_at_3k():
    assert match.loaded_q(3000) == pytest.approx(math.sqrt(59), rel=1e-9)
    # coil loss included: 42.9 ohm of the 50 reach the load, against 87% by 1/(1 + Q/50)
    assert match.match_efficiency(3000) == pytest.approx(0.858, rel=2e-3)
    assert match.max_input_capacitance(3000) == pytest.approx(0.481e-12, rel=5e-3)


def test_loaded_q_refuses_low_rp():
    with pytest.raises(ValueError):
        match.loaded_q(40)


def test_design_delivers_the_matched_power():
    rp, cin = 15e3, 0.1e-12
    lm, cm = match.design(rp, cin)
    vd = match.load_voltage(-18, lm, cm, rp, cin)
    delivered = vd ** 2 / (2 * rp)
    expected = match.available_power(-18) * match.match_efficiency(rp)
    assert delivered == pytest.approx(expected, rel=1e-3)
    assert delivered > 0.5 * match.available_power(-18)


def test_design_refuses_too_much_capacitance():
    with pytest.raises(ValueError):
        match.design(15e3, 0.5e-12)


def test_parse_figures_reads_and_rejects():
    text = "noise\nsweep_iout_a = 1.5e-06\n sweep_pin_w = 2e-05 \n"
    assert sweep_stages.parse_figures(text) == {"sweep_iout_a": 1.5e-6, "sweep_pin_w": 2e-5}
    with pytest.raises(ValueError):
        sweep_stages.parse_figures("sweep_iout_a = 1.5e-0x6\n")


def test_input_point_missing_figure_fails():
    with pytest.raises(RuntimeError):
        sweep_stages.input_point(0.5, {"sweep_iout_a": 1e-6, "sweep_pin_w": 1e-5})


def test_input_point_known_answer():
    point = sweep_stages.input_point(0.5, {"sweep_iout_a": 2e-6, "sweep_pin_w": 1e-5,
                                           "sweep_quad_a": 0.5 * 2 * math.pi * 915e6 * 1e-13})
    assert point["rp"] == pytest.approx(12500)
    assert point["cin"] == pytest.approx(1e-13)


def synthetic(rp_of_v):
    return [{"vd": v, "pin": v ** 2 / (2 * rp_of_v(v)), "iout": 1e-5 * v, "rp": rp_of_v(v), "cin": 1e-13}
            for v in (0.3, 0.4, 0.5, 0.6, 0.75)]


def test_matched_point_finds_the_crossing_in_either_order():
    points = synthetic(lambda v: 2e4 * (0.5 / v) ** 4)
    found = sweep_stages.matched_point(points, -18)
    again = sweep_stages.matched_point(list(reversed(points)), -18)
    assert found is not None and again is not None
    assert found["vd"] == pytest.approx(again["vd"])
    # the found amplitude really balances absorbed and delivered power
    pav = match.available_power(-18) * match.match_efficiency(found["rp"])
    assert found["pin"] == pytest.approx(pav, rel=0.1)


def test_matched_point_none_outside_grid():
    points = synthetic(lambda v: 1e9)
    assert sweep_stages.matched_point(points, -18) is None


def test_balanced_cm_one_corner_is_the_conjugate_match():
    rp, cin = 8e3, 0.14e-12
    lm, cm = match.design(rp, cin)
    found, figures = match.balanced_cm(-15, lm, {"tt": (rp, cin, 1.0)}, step=0.1e-15)
    # for a fixed coil the best Cm lies within a few percent of the conjugate one
    assert found == pytest.approx(cm, rel=0.03)
    assert figures["tt"] >= 100 * match.match_efficiency(rp) * (1 - 1e-3)


def test_balanced_cm_lies_between_the_corners():
    corners = {"ss": (8.8e3, 0.138e-12, 0.20), "ff": (6.8e3, 0.150e-12, 0.26)}
    cm, figures = match.balanced_cm(-15, 131e-9, corners)
    alone = [match.balanced_cm(-15, 131e-9, {k: v})[0] for k, v in corners.items()]
    assert min(alone) <= cm <= max(alone)
    for own in alone:
        _, at_own = match.balanced_cm(-15, 131e-9, corners, cm_range=(own, own))
        assert min(figures.values()) >= min(at_own.values())
