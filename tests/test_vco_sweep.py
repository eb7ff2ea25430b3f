import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "scripts")]

import plot_tuning  # noqa: E402
import tank_runs  # noqa: E402
import vco  # noqa: E402
from txpll import bands  # noqa: E402


LIFT = 0.006


class Tank:
    # band k at 8.8 GHz less 45 MHz a code at mid-range, its slope falling by 500 MHz/V per volt, and vctrl
    # lifted by the tank as in the bench
    def __init__(self, supply=1.2):
        self.supply, self.visits = supply, []

    def frequency(self, code, vctrl):
        offset = vctrl - self.supply / 2
        return 8.8e9 - 45e6 * code + 300e6 * offset - 250e6 * offset ** 2

    def oscillate(self, code, setting):
        self.visits.append((code, setting))
        vctrl = setting + LIFT
        return tank_runs.Oscillation(self.frequency(code, vctrl), 0.8, 5e-3, 2e-3, vctrl, code, setting)


def band_table(tank):
    ends = vco.control_points(tank.supply)
    return np.array([[tank.frequency(code, value) for value in ends] for code in range(bands.BANDS)]), ends


@pytest.mark.parametrize("supply", [1.2, 1.14, 1.26])
def test_sweep_runs_only_the_bands_at_the_target(supply):
    tank = Tank(supply)
    table, ends = band_table(tank)
    sweep = vco.kvco_sweep(tank, table, ends)
    midpoints = bands.sweep_midpoints(supply)
    # a midpoint's frequency is the mean of its pair's
    at = lambda code, middle: np.mean([tank.frequency(code, middle + LIFT + side) for side in (-0.025, 0.025)])
    inside = [code for code in range(bands.BANDS) if at(code, midpoints[0]) <= 8e9 <= at(code, midpoints[-1])]
    assert sorted(sweep.bands) == inside
    # a band dropped by the outer pair nearer its crossing costs two runs, a swept band the whole grid
    grid = bands.sweep_points(midpoints).size
    dropped = len(bands.bands_reaching(table, ends, 8e9)) - len(inside)
    assert dropped > 0
    assert len(tank.visits) == grid * len(inside) + 2 * dropped
    top, bottom = midpoints[-1] + LIFT, midpoints[0] + LIFT
    assert sweep.lowest[0] == pytest.approx(300e6 - 500e6 * (top - supply / 2))
    assert sweep.lowest[2] == pytest.approx(top)
    assert sweep.highest[0] == pytest.approx(300e6 + 500e6 * (supply / 2 - bottom))


def test_sweep_table_reads_back_for_the_plot(tmp_path):
    tank = Tank()
    sweep = vco.kvco_sweep(tank, *band_table(tank))
    vco.write_sweep(tmp_path / "kvco_sweep.csv", sweep)
    read = plot_tuning.read_sweep(tmp_path / "kvco_sweep.csv")
    code = min(sweep.bands)
    rows = read["code"] == code
    assert read["kvco"][rows] == pytest.approx(sweep.bands[code].kvco, rel=1e-5)
    vctrl, frequency = plot_tuning.band_points(read, code)
    assert vctrl == pytest.approx(bands.sweep_points(bands.sweep_midpoints(1.2)) + LIFT)
    assert frequency == pytest.approx([tank.frequency(code, value) for value in vctrl], rel=1e-6)


def test_plot_refuses_a_missing_or_garbled_sweep(tmp_path):
    with pytest.raises(SystemExit):
        plot_tuning.read_sweep(tmp_path / "kvco_sweep.csv")
    tank = Tank()
    sweep = vco.kvco_sweep(tank, *band_table(tank))
    path = tmp_path / "kvco_sweep.csv"
    vco.write_sweep(path, sweep)
    lines = path.read_text().splitlines()
    fields = lines[3].split(",")
    path.write_text("\n".join(lines[:3] + [",".join(fields[:4] + ["nan"] + fields[5:])] + lines[4:]) + "\n")
    with pytest.raises(SystemExit):
        plot_tuning.read_sweep(path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(SystemExit):
        plot_tuning.read_sweep(path)


def test_plot_refuses_a_missing_or_garbled_lock_pair(tmp_path):
    path = tmp_path / "lock.csv"
    with pytest.raises(SystemExit):
        plot_tuning.read_lock(path)
    np.savetxt(path, [[0.51, 7.99e9], [0.56, 8.01e9]], fmt="%.6e", delimiter=",", header="vctrl,frequency,code 14")
    code, pair = plot_tuning.read_lock(path)
    assert code == 14 and pair[1, 0] == pytest.approx(0.56)
    np.savetxt(path, [[0.56, 8.01e9], [0.51, 7.99e9]], fmt="%.6e", delimiter=",", header="vctrl,frequency,code 14")
    with pytest.raises(SystemExit):
        plot_tuning.read_lock(path)
    np.savetxt(path, [[0.51, np.nan], [0.56, 8.01e9]], fmt="%.6e", delimiter=",", header="vctrl,frequency,code 14")
    with pytest.raises(SystemExit):
        plot_tuning.read_lock(path)
