import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import transistor_loop  # noqa: E402
from model.fit import fit_loop_gain, scaled  # noqa: E402
from model.loop import DESIGN, Loop, LoopError, LoopParameters  # noqa: E402

STEP = 300e-12
TIMES = np.arange(210) * 4e-9
BASE = Loop(**DESIGN)


def response(gain, step=STEP, loop=BASE):
    return scaled(loop, gain).phase_step(TIMES, step)


@pytest.mark.parametrize("gain", [0.6, 1.0, 1.5])
def test_known_gain_is_found(gain):
    fit = fit_loop_gain(BASE, TIMES, response(gain), STEP)
    assert fit.gain == pytest.approx(gain, rel=0.01)
    assert fit.residual < 1e-3
    assert fit.loop.bandwidth_hz() == pytest.approx(scaled(BASE, gain).bandwidth_hz(), rel=0.01)


def test_twice_the_gain_reads_as_two_and_the_ratio_keeps_its_direction():
    assert fit_loop_gain(BASE, TIMES, response(2.0), STEP).gain == pytest.approx(2.0, rel=0.01)
    assert fit_loop_gain(scaled(BASE, 2.0), TIMES, response(1.0), STEP).gain == pytest.approx(0.5, rel=0.01)


def test_a_negative_step_fits_the_same_gain():
    assert fit_loop_gain(BASE, TIMES, response(1.5, -STEP), -STEP).gain == pytest.approx(1.5, rel=0.01)


def test_ripple_shows_in_the_residual_and_not_in_the_gain():
    ripple = 10e-12 * np.where(np.arange(TIMES.size) % 2, 1.0, -1.0)
    fit = fit_loop_gain(BASE, TIMES, response(1.5) + ripple, STEP)
    assert fit.gain == pytest.approx(1.5, rel=0.01)
    assert fit.residual == pytest.approx(10 / 300, rel=0.1)


@pytest.mark.parametrize("measured", [-response(1.0), response(1.0, 2 * STEP), np.zeros(TIMES.size)],
                         ids=["wrong sign", "twice the step", "no response"])
def test_a_response_the_loop_cannot_give_fails(measured):
    with pytest.raises(LoopError):
        fit_loop_gain(BASE, TIMES, measured, STEP)


def test_garbled_input_fails():
    good = response(1.0)
    broken = good.copy()
    broken[50] = math.nan
    cases = [
        (TIMES, broken, STEP),
        (TIMES[:19], good[:19], STEP),
        (TIMES[:40], good[:40], STEP),
        (TIMES, good[:-1], STEP),
        (TIMES[::-1], good, STEP),
        (TIMES, good, 0.0),
        (TIMES, good, math.nan),
        (TIMES.reshape(21, 10), good.reshape(21, 10), STEP),
    ]
    for times, measured, step in cases:
        with pytest.raises(LoopError):
            fit_loop_gain(BASE, times, measured, step)


def parameters(pd_gain):
    return LoopParameters(icp=215e-6, icp_up=210e-6, icp_dn=220e-6, kvco=330e6, r=6.7e3, c1=28e-12, c2=1.6e-12,
                          vctrl=0.6, code=15, trim=4, vdd=1.2, temp=27.0, pd_gain=pd_gain)


def settling_errors(loop, gain, baseline, sign=1):
    # fb - ref at every reference edge of a run whose reference moves 300 ps later between edges 40 and 41
    edges = np.arange(250) * 4e-9 + 1e-9
    followed = scaled(loop, gain).phase_step(edges[41:] - edges[41], transistor_loop.STEP)
    errors = np.full(edges.size, baseline)
    errors[41:] += sign * followed - transistor_loop.STEP
    return edges, errors, (edges[40] + edges[41]) / 2


def test_bench_fit_is_over_the_measured_gain():
    measured = parameters(1.2)
    loop = measured.loop(n=transistor_loop.RATIO, fref=transistor_loop.FREF)
    assert loop.icp == pytest.approx(215e-6 * 1.2)
    edges, errors, step_time = settling_errors(loop, 1.5, 7e-12)
    figures = transistor_loop.step_response(measured, edges, errors, step_time)
    assert figures["gain_fit"] == pytest.approx(1.5, rel=0.01)
    assert figures["bandwidth_fit"] == pytest.approx(scaled(loop, 1.5).bandwidth_hz(), rel=0.01)
    assert figures["baseline_error"] == pytest.approx(7e-12)
    assert figures["step_error"] == pytest.approx(-transistor_loop.STEP, rel=0.02)
    assert figures["model_error"] > 0.05
    assert figures["table"].shape == (209, 4)


def test_bench_agrees_with_a_model_at_the_measured_gain():
    measured = parameters(0.8)
    edges, errors, step_time = settling_errors(measured.loop(n=transistor_loop.RATIO, fref=transistor_loop.FREF), 1.0, -4e-12)
    figures = transistor_loop.step_response(measured, edges, errors, step_time)
    assert figures["gain_fit"] == pytest.approx(1.0, rel=0.01)
    assert figures["model_error"] < 1e-3
    assert figures["gain_fit_residual"] < 1e-3


def test_bench_fails_on_fb_moving_against_the_step():
    measured = parameters(1.0)
    edges, errors, step_time = settling_errors(measured.loop(n=transistor_loop.RATIO, fref=transistor_loop.FREF), 1.0, 0.0, -1)
    with pytest.raises(LoopError):
        transistor_loop.step_response(measured, edges, errors, step_time)
