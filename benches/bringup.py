import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import DESIGN, Loop  # noqa: E402
from txpll import lock, ngspice, waveform  # noqa: E402

FREF = 250e6
RATIO = 32
STEP = 300e-12
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
MODELS = KIT / "models"

DECK = Path(__file__).with_suffix(".sp")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # run outside signoff, so the kit's compiled models are loaded here
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    deck = DECK.read_text().format(models=MODELS, root=ROOT, kvco=f"{DESIGN['kvco']:.6e}", ratio=RATIO,
                                   icp=f"{DESIGN['icp']:.6e}", start=f"{-STEP * FREF:.6f}")
    ngspice.run(deck, folder, "bringup")
    data = waveform.read_wrdata(folder / "bringup.txt", ["phase", "vctrl"])
    error = -data["phase"] / FREF
    last = data["time"] > data["time"][-1] - 20 / FREF
    model = Loop(**DESIGN)
    expected = STEP * (1 - model.phase_step(data["time"], 1.0))
    print(f"bringup_lock_error_ps = {np.max(np.abs(error[last])) * 1e12:.3f}")
    print(f"bringup_model_error_pct = {np.max(np.abs(error - expected)) / STEP * 100:.2f}")
    print(f"bringup_vctrl_swing_mv = {(data['vctrl'].max() - data['vctrl'].min()) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/bringup")
    except (ngspice.SimulationError, waveform.WaveformError, lock.LockError) as failure:
        print(f"bring-up failed: {failure}", file=sys.stderr)
        sys.exit(1)
