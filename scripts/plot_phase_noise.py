import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402

LABELS = {
    "pump": "charge pump",
    "filter": "filter resistor",
    "reference_buffer": "reference buffer",
    "dividers": "dividers",
    "oscillator": "oscillator",
    "total": "total",
    "reference": "reference (not counted)",
    "free_oscillator": "oscillator, free-running",
}


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_phase_noise.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    frequency, columns = noise.read_csv(Path(arguments[0]) / "phase_noise.csv")
    missing = [name for name in (*noise.SOURCES, "total") if name not in columns]
    if missing:
        print(f"phase_noise.csv lacks {', '.join(missing)}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, values in columns.items():
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        if name in ("reference", "free_oscillator"):
            style = dict(linewidth=1, linestyle="--")
        axis.semilogx(frequency, values, label=LABELS.get(name, name), **style)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(max(min(values.min() for values in columns.values()), -180), None)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise at 8 GHz (dBc/Hz)")
    axis.set_title("Output phase noise by source, estimated from simulated device noise", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
