import numpy as np
import pytest

from model.loop import DESIGN, Loop


def test_design_values_match_the_plan():
    loop = Loop(**DESIGN)
    assert loop.unity_gain_hz() == pytest.approx(2.56e6, rel=0.01)
    assert loop.bandwidth_hz() == pytest.approx(3.90e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(60.5, abs=0.5)


def test_second_order_loop_without_c2_or_delay():
    # a pump into R + C1 alone gives phase margin atan(w R C1) at the unity-gain frequency
    loop = Loop(icp=260e-6, kvco=300e6, r=6.7e3, c1=28e-12, c2=1e-21, fref=1e15)
    omega = 2 * np.pi * loop.unity_gain_hz()
    gain = 260e-6 * 300e6 / 32 * np.hypot(6.7e3, 1 / (omega * 28e-12)) / omega
    assert gain == pytest.approx(1.0, rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(np.degrees(np.arctan(omega * 6.7e3 * 28e-12)), abs=0.01)


def test_more_gain_widens_the_loop():
    low, high = Loop(**(DESIGN | {"icp": 130e-6})), Loop(**(DESIGN | {"icp": 520e-6}))
    assert low.bandwidth_hz() < Loop(**DESIGN).bandwidth_hz() < high.bandwidth_hz()
    assert high.bandwidth_hz() / low.bandwidth_hz() > 2.5


def test_phase_step_settles_to_the_step():
    loop = Loop(**DESIGN)
    response = loop.phase_step(np.array([0.0, 2e-6]), 300e-12)
    assert abs(response[0]) < 3e-12
    assert response[1] == pytest.approx(300e-12, rel=1e-3)
