import numpy as np
import pytest

from txpll import bands

VCTRL = [0.25, 0.95]


def linear_table(top=8.8e9, step=45e6, kvco=300e6):
    # band k sits step * k below the top at mid-range, every band with the same slope
    middle = top - step * np.arange(32)
    offsets = kvco * (np.array(VCTRL) - 0.6)
    return middle[:, None] + offsets[None, :]


def test_known_table():
    table = linear_table()
    low, high = bands.frequency_range(table, VCTRL)
    assert low == pytest.approx(8.8e9 - 31 * 45e6 - 105e6)
    assert high == pytest.approx(8.8e9 + 105e6)
    assert bands.spans(table, VCTRL) == pytest.approx(np.full(32, 210e6))
    assert bands.steps(table, VCTRL) == pytest.approx(np.full(32, 45e6))
    assert bands.least_overlap(table, VCTRL) == pytest.approx((210 - 45) / 210)


def test_three_control_points_give_the_same_answer():
    table = linear_table()
    middle = table.mean(axis=1, keepdims=True)
    wide = np.hstack([table[:, :1], middle, table[:, 1:]])
    assert bands.least_overlap(wide, [0.25, 0.6, 0.95]) == pytest.approx(bands.least_overlap(table, VCTRL))


def test_step_averages_both_ends():
    table = linear_table()
    # band 7 drops 20 MHz at the top end only, so its step to band 6 grows by 10 MHz on average
    table[7, 1] -= 20e6
    step = bands.steps(table, VCTRL)
    assert step[6] == pytest.approx(55e6)
    assert step[7] == pytest.approx(35e6)


@pytest.mark.parametrize("band", [3, 27])
def test_least_overlap_finds_the_worst_pair(band):
    table = linear_table()
    # lifting band + 1 narrows its gap to band + 2, in either half of the bank
    table[band + 1] += 30e6
    overlap = bands.overlaps(table, VCTRL)
    assert int(np.argmin(overlap)) == band + 1
    assert overlap.min() == pytest.approx((210 - 75) / 210)


def test_overlap_uses_the_larger_span():
    table = linear_table()
    table[10, -1] += 90e6
    overlap = bands.overlaps(table, VCTRL)
    assert overlap[9] == pytest.approx((300 - 45) / 300)
    assert overlap[10] == pytest.approx((210 - 45) / 300)


@pytest.mark.parametrize("band", [0, 31])
def test_range_picks_extremes_at_either_end(band):
    table = linear_table()
    table[band] *= 1.01 if band == 0 else 0.99
    low, high = bands.frequency_range(table, VCTRL)
    assert high == pytest.approx(table[0, -1])
    assert low == pytest.approx(table[31, 0])


def test_gap_gives_negative_overlap():
    table = linear_table(step=250e6)
    assert bands.least_overlap(table, VCTRL) == pytest.approx((210 - 250) / 210)


def test_missing_band_raises():
    with pytest.raises(bands.BandTableError):
        bands.least_overlap(linear_table()[:31], VCTRL)


def test_one_control_point_raises():
    with pytest.raises(bands.BandTableError):
        bands.spans(linear_table()[:, :1], VCTRL[:1])


@pytest.mark.parametrize("bad", [np.nan, np.inf, -8e9, 0.0])
def test_bad_frequency_raises(bad):
    table = linear_table()
    table[12, 0] = bad
    with pytest.raises(bands.BandTableError):
        bands.frequency_range(table, VCTRL)


def test_garbled_table_raises():
    table = linear_table().astype(object)
    table[4, 1] = "8.1 GHz"
    with pytest.raises(bands.BandTableError):
        bands.least_overlap(table, VCTRL)


def test_falling_control_voltages_raise():
    with pytest.raises(bands.BandTableError):
        bands.spans(linear_table(), VCTRL[::-1])


def test_band_that_falls_with_control_raises():
    table = linear_table()
    table[20] = table[20, ::-1]
    with pytest.raises(bands.BandTableError):
        bands.spans(table, VCTRL)


def test_bands_out_of_order_raise():
    table = linear_table()
    table[[8, 9]] = table[[9, 8]]
    with pytest.raises(bands.BandTableError):
        bands.steps(table, VCTRL)


def tank_table(unit_steps, inductance=0.5e-9, fixed=0.3e-12, unit=20e-15, varactor=(0.0, 60e-15)):
    # an lc tank whose bank adds unit_steps[k] units of capacitance from code k to code k + 1
    total = fixed + unit * np.concatenate([[0.0], np.cumsum(unit_steps)])
    capacitance = total[:, None] + np.array(varactor)[None, ::-1]
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_step_at_target_is_the_tank_step_there():
    table = tank_table(np.ones(31))
    scaled = bands.steps_at(table, VCTRL, 8e9)
    # one unit at 8 GHz: df = 2 pi^2 L dC f^3, to first order
    expected = 2 * np.pi ** 2 * 0.5e-9 * 20e-15 * 8e9 ** 3
    assert scaled == pytest.approx(np.full((31, 2), expected), rel=0.02)


def test_step_at_target_finds_a_heavy_carry():
    # a carry that adds 1.3 units stands out wherever it lies in the range
    units = np.ones(31)
    units[3] = 1.3
    scaled = bands.steps_at(tank_table(units), VCTRL, 8e9)
    worst = np.unravel_index(np.argmax(scaled), scaled.shape)
    assert worst[0] == 3
    assert scaled.max() / np.median(scaled) == pytest.approx(1.3, rel=0.02)


def test_step_at_target_refuses_a_bad_target():
    with pytest.raises(bands.BandTableError):
        bands.steps_at(tank_table(np.ones(31)), VCTRL, float("nan"))


def test_step_at_target_refuses_bands_out_of_order():
    table = tank_table(np.ones(31))
    table[[4, 5]] = table[[5, 4]]
    with pytest.raises(bands.BandTableError):
        bands.steps_at(table, VCTRL, 8e9)
