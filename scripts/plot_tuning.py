import io
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

COLUMNS = ["code", "setting", "vctrl", "frequency", "kvco", "vctrl_low", "frequency_low", "vctrl_high", "frequency_high"]
LEAST_POINTS = 8
TARGET_GHZ = 8.0


def read_sweep(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").split(",") != COLUMNS:
        raise SystemExit(f"{path} does not start with the header {','.join(COLUMNS)}")
    try:
        table = np.loadtxt(path, delimiter=",", ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != len(COLUMNS) or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path} is not a table of {len(COLUMNS)} finite columns")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def read_lock(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    header = path.read_text().splitlines()[0]
    if not header.startswith("# vctrl,frequency,code "):
        raise SystemExit(f"{path} does not start with the header vctrl,frequency,code N")
    code = int(header.split("code")[-1])
    try:
        pair = np.loadtxt(path, delimiter=",", ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None
    if pair.shape != (2, 2) or not np.all(np.isfinite(pair)) or pair[1, 0] <= pair[0, 0]:
        raise SystemExit(f"{path} is not a pair of rising control voltages with their frequencies")
    return code, pair


def band_points(sweep, code):
    # the runs of one band, each once, from the pairs of its slopes
    rows = sweep["code"] == code
    vctrl = np.concatenate([sweep["vctrl_low"][rows], sweep["vctrl_high"][rows]])
    frequency = np.concatenate([sweep["frequency_low"][rows], sweep["frequency_high"][rows]])
    vctrl, first = np.unique(vctrl, return_index=True)
    return vctrl, frequency[first]


def draw(run, tuning, gain):
    sweep = read_sweep(Path(run) / "kvco_sweep.csv")
    corner = Path(run).name
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, code in enumerate(np.unique(sweep["code"]).astype(int)):
        colour = colours[index % len(colours)]
        vctrl, frequency = band_points(sweep, code)
        if vctrl.size < LEAST_POINTS:
            raise SystemExit(f"{run}: band {code} has {vctrl.size} runs, fewer than {LEAST_POINTS}")
        tuning.plot(vctrl, frequency / 1e9, "o-", color=colour, markersize=3, linewidth=1, label=f"band {code}")
        rows = sweep["code"] == code
        gain.plot(sweep["vctrl"][rows], sweep["kvco"][rows] / 1e6, "o-", color=colour, markersize=3, linewidth=1)
    code, pair = read_lock(Path(run) / "lock.csv")
    tuning.plot(pair[:, 0], pair[:, 1] / 1e9, "s", color="black", markersize=4, label=f"lock, band {code}")
    gain.plot(pair[:, 0].mean(), np.diff(pair[:, 1])[0] / np.diff(pair[:, 0])[0] / 1e6, "s", color="black", markersize=4)
    tuning.axhline(TARGET_GHZ, color="black", linewidth=0.8, linestyle="--")
    tuning.set_title(corner, fontsize=10)
    tuning.legend(fontsize=7, loc="upper left")
    gain.set_xlabel("vctrl (V)")
    for axes in (tuning, gain):
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=8)


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: plot_tuning.py RUN [RUN ...] OUTPUT.png")
    runs, output = arguments[:-1], arguments[-1]
    figure, axes = plt.subplots(2, len(runs), figsize=(max(3.2 * len(runs), 8), 5.6), sharex="col", squeeze=False)
    for column, run in enumerate(runs):
        draw(run, axes[0, column], axes[1, column])
    axes[0, 0].set_ylabel("frequency (GHz)")
    axes[1, 0].set_ylabel("Kvco over +-25 mV (MHz/V)")
    figure.suptitle("vco bench, bands reaching 8 GHz between 0.35 V and vdd - 0.35 V, bank extracted", fontsize=10)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    # a palette of 64 colours keeps the committed image small
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90)
    Image.open(buffer).convert("RGB").quantize(64).save(output, optimize=True)


if __name__ == "__main__":
    main(sys.argv[1:])
