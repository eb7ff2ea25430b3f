import math

import pytest

from model import tank


def test_frequency_of_a_known_tank():
    # 1 nH with 1 pF resonates at 1 / (2 pi sqrt(1e-21)) = 5.0329 GHz
    coil = tank.Tank(inductance=1e-9, fixed=1e-12, unit=0.0, varactor=0.0)
    assert coil.frequency(0) == pytest.approx(5.0329212e9, rel=1e-6)


def test_ends_are_the_corner_table():
    bottom, top = tank.CORNERS["typ"]
    fitted = tank.fit_ends(bottom, top)
    assert fitted.frequency(0) == pytest.approx(8.901e9, rel=1e-12)
    assert fitted.frequency(31) == pytest.approx(7.293e9, rel=1e-12)
    assert all(fitted.frequency(code) > fitted.frequency(code + 1) for code in range(31))


def test_steps_grow_as_the_cube_of_frequency():
    fitted = tank.fit_ends(*tank.CORNERS["typ"])
    ratio = fitted.step(1) / fitted.step(31)
    cube = (fitted.frequency(0) / fitted.frequency(31)) ** 3
    assert ratio == pytest.approx(cube, rel=0.05)


def test_gain_is_the_fitted_kvco_at_8_ghz():
    fitted = tank.fit_step(8e9, 15, 45e6, kvco=330e6)
    assert fitted.frequency(15) == pytest.approx(8e9, rel=1e-12)
    assert fitted.gain(15) == pytest.approx(330e6, rel=1e-9)


def test_gain_is_the_slope_and_rises_with_vctrl():
    fitted = tank.fit_ends(*tank.CORNERS["slow"], kvco=330e6)
    for code in (0, 15, 31):
        slope = (fitted.frequency(code, 0.001) - fitted.frequency(code, -0.001)) / 0.002
        assert slope > 0
        assert fitted.gain(code) == pytest.approx(slope, rel=1e-4)
    assert fitted.gain(0) > 1.5 * fitted.gain(31)


def test_step_is_placed_at_its_code():
    for step in (35e6, 55e6):
        fitted = tank.fit_step(8e9 - step / 2, 15, step)
        assert fitted.frequency(14) - fitted.frequency(15) == pytest.approx(step, rel=1e-9)
        assert fitted.frequency(14) == pytest.approx(8e9 + step / 2, rel=1e-12)


def test_tables_read_back(tmp_path):
    fitted = tank.fit_ends(*tank.CORNERS["fast"])
    tank.write_table(tmp_path, "fast", fitted)
    bands = [int(line, 16) for line in (tmp_path / "fast.band.hex").read_text().split()]
    gains = [int(line, 16) for line in (tmp_path / "fast.gain.hex").read_text().split()]
    assert len(bands) == len(gains) == 32
    assert bands[0] == round(8.839e9) and bands[31] == round(7.385e9)
    assert gains[15] == round(fitted.gain(15))


def test_bench_tables_put_the_ties_on_both_sides(tmp_path):
    tanks = tank.write_bench_tables(tmp_path)
    for name, faster in (("tie_odd", 15), ("tie_even", 14)):
        assert tanks[name].frequency(faster) * 6.4e-8 == pytest.approx(513, abs=1e-6)
        assert tanks[name].frequency(faster + 1) * 6.4e-8 == pytest.approx(511, abs=1e-6)
    assert tanks["short"].frequency(0) == pytest.approx(7.9e9, rel=1e-12)
    assert tanks["unreachable"].frequency(31) > 8.2e9
    assert len(list(tmp_path.glob("*.hex"))) == 2 * len(tanks)


@pytest.mark.parametrize("bottom, top", [(8.9e9, 7.3e9), (math.nan, 8.9e9), (7.3e9, math.inf), (-7.3e9, 8.9e9), (7.3e9, None)])
def test_bad_ends_fail(bottom, top):
    with pytest.raises(ValueError):
        tank.fit_ends(bottom, top)


def test_bad_steps_and_codes_fail():
    with pytest.raises(ValueError):
        tank.fit_step(8e9, 0, 45e6)
    with pytest.raises(ValueError):
        tank.fit_step(8e9, 15, math.nan)
    with pytest.raises(ValueError):
        tank.fit_step(8e9, 31, 2e9)
    with pytest.raises(ValueError):
        tank.fit_ends(*tank.CORNERS["typ"]).frequency(32)
