import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_table(path, columns):
    table = np.loadtxt(path, delimiter=",", ndmin=2)
    if table.shape[1] != columns or table.shape[0] == 0 or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path} is not a table of {columns} columns")
    return table


def main(run, output):
    run = Path(run)
    path = run / "bands.csv"
    header = path.read_text().splitlines()[0].lstrip("# ").split(",")
    vctrl = np.array([float(value) for value in header[1:]])
    table = read_table(path, vctrl.size + 1)
    lock_path = run / "lock.csv"
    code = int(lock_path.read_text().splitlines()[0].split("code")[-1])
    lock = read_table(lock_path, 2)

    figure, axes = plt.subplots(figsize=(6, 4.5))
    for row in table:
        axes.plot(vctrl, row[1:] / 1e9, color="tab:blue" if int(row[0]) % 4 else "tab:red", linewidth=0.8)
    axes.plot(lock[:, 0], lock[:, 1] / 1e9, "o", color="black", markersize=3, label=f"slope at lock, band {code}")
    axes.axhspan(7.8, 8.2, color="0.85", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco bench, 32 bands at the ends of the control range, {run.name} corner, schematic with the bank extracted", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
