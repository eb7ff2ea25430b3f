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


def swept_band(code, at_middle, kvco, curvature=0.0, vdd=1.2, shift=0.0):
    # rows of code, setting, vctrl and frequency on the sweep's grid, the tank lifting vctrl by shift; a parabola whose
    # slope at v is kvco + 2 curvature (v - vdd/2)
    settings = bands.sweep_points(bands.sweep_midpoints(vdd))
    vctrl = settings + shift
    frequency = at_middle + kvco * (vctrl - vdd / 2) + curvature * (vctrl - vdd / 2) ** 2
    return [(code, *row) for row in zip(settings, vctrl, frequency)]


def test_sweep_grid_at_each_supply():
    for vdd, last, count in ((1.2, 0.85, 11), (1.14, 0.79, 10), (1.26, 0.91, 13)):
        midpoints = bands.sweep_midpoints(vdd)
        assert midpoints[0] == pytest.approx(0.35)
        assert midpoints[-1] == pytest.approx(last)
        assert midpoints.size == count
        points = bands.sweep_points(midpoints)
        assert np.all(np.min(np.abs(points[:, None] - (midpoints - 0.025)[None, :]), axis=0) < 1e-9)
        assert np.all(np.min(np.abs(points[:, None] - (midpoints + 0.025)[None, :]), axis=0) < 1e-9)
    assert bands.sweep_points(bands.sweep_midpoints(1.2)).size == 12


def test_sweep_grid_refuses_a_supply_too_low():
    with pytest.raises(bands.BandTableError):
        bands.sweep_midpoints(0.7)


def test_sweep_gives_known_slopes():
    # a parabola's slope over +-25 mV is exact: 300 MHz/V at 0.6 V, 125 more at 0.35 V and 125 less at 0.85 V
    rows = swept_band(17, 8.0e9, 300e6, curvature=-250e6)
    midpoints = bands.sweep_midpoints(1.2)
    sweep = bands.kvco_sweep(rows, midpoints, 8e9)
    slopes = sweep.bands[17]
    assert slopes.kvco == pytest.approx(300e6 - 500e6 * (midpoints - 0.6))
    assert slopes.frequencies[5] == pytest.approx(8.0e9 - 250e6 * 0.025 ** 2)
    assert sweep.lowest == pytest.approx((175e6, 17, 0.85))
    assert sweep.highest == pytest.approx((425e6, 17, 0.35))


def test_sweep_pairs_by_setting_and_measures_at_the_lifted_vctrl():
    # at 1.14 V the settings 0.765 and 0.775 V lie 10 mV apart, and a lift of 6 mV must not swap them
    rows = swept_band(17, 8.0e9, 300e6, curvature=-250e6, vdd=1.14, shift=0.006)
    midpoints = bands.sweep_midpoints(1.14)
    sweep = bands.kvco_sweep(rows, midpoints, 8e9)
    slopes = sweep.bands[17]
    assert slopes.settings == pytest.approx(midpoints)
    assert slopes.midpoints == pytest.approx(midpoints + 0.006)
    assert slopes.kvco == pytest.approx(300e6 - 500e6 * (midpoints + 0.006 - 0.57))
    assert sweep.lowest == pytest.approx((300e6 - 500e6 * 0.226, 17, 0.796))


def test_sweep_with_two_runs_at_one_setting_raises():
    rows = swept_band(17, 8.0e9, 300e6)
    rows[6] = (17, rows[5][1], rows[6][2], rows[6][3])
    with pytest.raises(bands.BandTableError):
        bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)


def test_sweep_with_a_pair_whose_vctrl_falls_raises():
    rows = swept_band(17, 8.0e9, 300e6)
    rows[6] = (17, rows[6][1], rows[5][2] - 0.001, rows[6][3])
    with pytest.raises(bands.BandTableError):
        bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)


@pytest.mark.parametrize("order", [(16, 17), (17, 16)])
def test_sweep_picks_extremes_across_bands_in_either_order(order):
    weak, strong = order
    rows = swept_band(weak, 8.02e9, 250e6) + swept_band(strong, 7.98e9, 360e6)
    sweep = bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)
    assert sorted(sweep.bands) == [16, 17]
    assert sweep.lowest[:2] == pytest.approx((250e6, weak))
    assert sweep.highest[:2] == pytest.approx((360e6, strong))


def test_sweep_leaves_out_a_band_that_never_reaches_the_target():
    # band 14 runs above 8 GHz over the whole range, so its low slope must not count
    rows = swept_band(14, 8.2e9, 100e6) + swept_band(17, 8.0e9, 300e6) + swept_band(20, 7.8e9, 500e6)
    sweep = bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)
    assert list(sweep.bands) == [17]
    assert sweep.lowest[:2] == pytest.approx((300e6, 17))
    assert sweep.highest[:2] == pytest.approx((300e6, 17))


def test_sweep_leaves_out_a_band_that_reaches_the_target_only_outside_the_range():
    # 8 GHz at 0.33 V: the grid's first run is below it but the first midpoint is above
    rows = swept_band(17, 8.0e9, 300e6) + swept_band(16, 8.0e9 + 300e6 * 0.27, 100e6)
    assert list(bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9).bands) == [17]


def test_sweep_with_no_band_at_the_target_raises():
    with pytest.raises(bands.BandTableError):
        bands.kvco_sweep(swept_band(14, 8.3e9, 300e6), bands.sweep_midpoints(1.2), 8e9)


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0, -8e9])
def test_sweep_with_a_bad_frequency_raises(bad):
    rows = swept_band(17, 8.0e9, 300e6)
    rows[4] = (17, rows[4][1], rows[4][2], bad)
    with pytest.raises(bands.BandTableError):
        bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)


def test_sweep_with_a_garbled_row_raises():
    rows = swept_band(17, 8.0e9, 300e6)
    rows[3] = (17, rows[3][1], "0.475 V", rows[3][3])
    with pytest.raises(bands.BandTableError):
        bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)


def test_sweep_with_a_missing_run_raises():
    rows = swept_band(17, 8.0e9, 300e6)
    del rows[6]
    with pytest.raises(bands.BandTableError):
        bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)


@pytest.mark.parametrize("rows", [[], [(17, 0.5, 0.5)], [(32, 0.5, 0.5, 8e9)], [(16.5, 0.5, 0.5, 8e9)]])
def test_sweep_with_a_malformed_table_raises(rows):
    with pytest.raises(bands.BandTableError):
        bands.kvco_sweep(rows, bands.sweep_midpoints(1.2), 8e9)


def test_bands_reaching_the_target_at_the_ends():
    table = linear_table()
    # at 0.25 and 0.95 V each band spans 210 MHz around 8.8 GHz less 45 MHz a code
    assert bands.bands_reaching(table, VCTRL, 8e9) == [16, 17, 18, 19, 20]
    table[18] = np.nan
    with pytest.raises(bands.BandTableError):
        bands.bands_reaching(table, VCTRL, 8e9)
