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
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"

# bring-up loop: a linear phase detector and pump, a linear oscillator, and the filter of the kit's devices
DECK = f"""loop bring-up, behavioural pump and oscillator
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.include {ROOT}/circuits/loop_filter.spice
.param vmid=0.6
bphase 0 phase i={{{DESIGN['kvco']:.6e} * (v(vctrl) - vmid) / {RATIO}}}
cphase phase 0 1
rphase phase 0 1e12
bpump 0 vctrl i={{-{DESIGN['icp']:.6e} * v(phase)}}
xfilter vctrl 0 loop_filter
.ic v(vctrl)=0.6 v(phase)={-STEP * FREF:.6f}
.option method=trap
.tran 1n 1u
.control
run
wrdata bringup.txt v(phase) v(vctrl)
.endc
.end
"""


def main(folder):
    folder = Path(folder)
    ngspice.run(DECK, folder, "bringup")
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
