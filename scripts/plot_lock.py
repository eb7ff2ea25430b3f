import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from txpll import lock, waveform  # noqa: E402

PERIOD = 4e-9


def main(run, output):
    run = Path(run)
    data = waveform.read_wrdata(run / "settling.txt", ["ref", "fb", "vctrl", "up", "dn"])
    half = (data["ref"].max() + data["ref"].min()) / 2
    ref = waveform.crossings(data["time"], data["ref"], half)
    fb = waveform.crossings(data["time"], data["fb"], half)
    times, errors = lock.nearest_offsets(ref, fb)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(times * 1e6, errors * 1e12, ".", markersize=2)
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(data["time"] * 1e6, data["vctrl"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle(f"loop bench settling run after a 300 ps phase step, {run.name} corner\n"
                    "pfd, pump, filter and bias on transistors, oscillator and dividers behavioural", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
