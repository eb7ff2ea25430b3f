import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from txpll import lock, waveform  # noqa: E402


def main(run, output):
    run = Path(run)
    data = waveform.read_wrdata(run / "settling.txt", ["ref", "fb", "vctrl", "up", "dn"])
    half = (data["ref"].max() + data["ref"].min()) / 2
    ref = waveform.crossings(data["time"], data["ref"], half)
    fb = waveform.crossings(data["time"], data["fb"], half)
    times, errors = lock.nearest_offsets(ref, fb)
    try:
        response = np.loadtxt(run / "step_response.csv", delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"cannot read {run / 'step_response.csv'}: {error}")
    if response.shape[1] != 4:
        raise SystemExit(f"{run / 'step_response.csv'} has {response.shape[1]} columns, not time, transistors, model and fitted")

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6))
    top.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    top.set_ylabel("fb - ref (ps)")
    top.set_xlabel("time (us)")
    middle.plot(response[:, 0] * 1e9, response[:, 1] * 1e12, ".", markersize=2, label="transistors")
    middle.plot(response[:, 0] * 1e9, response[:, 2] * 1e12, linewidth=0.8, label="model, measured gain")
    middle.plot(response[:, 0] * 1e9, response[:, 3] * 1e12, linewidth=0.8, linestyle="--", label="model, fitted gain")
    middle.set_xlim(0, 400)
    middle.set_ylabel("fb phase (ps)")
    middle.set_xlabel("time after the step (ns)")
    middle.legend(fontsize=7)
    bottom.plot(data["time"] * 1e6, data["vctrl"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (us)")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    figure.suptitle(f"settling run, 300 ps reference step, {run.name} corner", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
