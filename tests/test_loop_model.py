import math

import numpy as np
import pytest

from model.loop import DESIGN, Loop, LoopError, LoopParameters


def second_order(icp, kvco, r, c1, n=32):
    # pump into R + C1 alone: natural frequency, damping and the -3 dB bandwidth of the closed loop in closed form
    omega_n = math.sqrt(icp * kvco / (n * c1))
    zeta = r * c1 * omega_n / 2
    a = 1 + 2 * zeta**2
    return omega_n * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi)


def test_bandwidth_of_a_second_order_loop_in_closed_form():
    for icp, r in ((200e-6, 6.0e3), (400e-6, 9.0e3)):
        loop = Loop(icp=icp, kvco=330e6, r=r, c1=28e-12, c2=1e-21, fref=1e15)
        assert loop.bandwidth_hz() == pytest.approx(second_order(icp, 330e6, r, 28e-12), rel=1e-4)


def test_phase_margin_of_a_second_order_loop_in_closed_form():
    # a pump into R + C1 alone gives phase margin atan(w R C1) at the unity-gain frequency
    loop = Loop(icp=260e-6, kvco=300e6, r=6.7e3, c1=28e-12, c2=1e-21, fref=1e15)
    omega = 2 * np.pi * loop.unity_gain_hz()
    gain = 260e-6 * 300e6 / 32 * np.hypot(6.7e3, 1 / (omega * 28e-12)) / omega
    assert gain == pytest.approx(1.0, rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(np.degrees(np.arctan(omega * 6.7e3 * 28e-12)), abs=0.01)


def test_design_values():
    loop = Loop(**DESIGN)
    assert loop.bandwidth_hz() == pytest.approx(3.90e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(60.5, abs=0.5)
    assert loop.loop_gain() == pytest.approx(1.0)


def test_twice_the_pump_current_moves_the_bandwidth():
    base = Loop(**DESIGN)
    double = Loop(**(DESIGN | {"icp": 2 * DESIGN["icp"]}))
    assert double.bandwidth_hz() / base.bandwidth_hz() > 1.5
    assert double.loop_gain() == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["icp", "kvco", "r", "c1", "c2"])
def test_a_swapped_sign_fails(name):
    with pytest.raises(LoopError):
        Loop(**(DESIGN | {name: -DESIGN[name]}))


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0])
def test_a_missing_value_fails(value):
    with pytest.raises(LoopError):
        Loop(**(DESIGN | {"kvco": value}))


def test_a_loop_without_a_crossing_fails():
    with pytest.raises(LoopError):
        Loop(**(DESIGN | {"icp": 1e-15})).phase_margin_deg()


def parameters(**change):
    values = dict(icp=215e-6, icp_up=210e-6, icp_dn=220e-6, kvco=330e6, r=6.7e3, c1=28e-12, c2=1.6e-12, vctrl=0.6,
                  code=15, trim=4, vdd=1.2, temp=27.0)
    return LoopParameters(**(values | change))


def test_parameters_build_the_loop_from_the_mean_current():
    loop = parameters().loop()
    assert loop.icp == pytest.approx(215e-6)
    assert loop.kvco == pytest.approx(330e6)


@pytest.mark.parametrize("change", [{"icp_dn": -220e-6}, {"kvco": math.nan}, {"r": 0.0}, {"vctrl": math.nan},
                                    {"code": 32}, {"trim": 8}])
def test_garbled_parameters_fail(change):
    with pytest.raises(LoopError):
        parameters(**change)


def test_phase_step_settles_to_the_step_and_scales_with_it():
    loop = Loop(**DESIGN)
    times = np.array([0.0, 2e-6])
    response = loop.phase_step(times, 300e-12)
    assert abs(response[0]) < 3e-12
    assert response[1] == pytest.approx(300e-12, rel=1e-3)
    assert loop.phase_step(times, -600e-12)[1] == pytest.approx(-600e-12, rel=1e-3)
