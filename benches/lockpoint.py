import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from txpll import ngspice  # noqa: E402
import vco  # noqa: E402

TARGET = 8.0e9


def oscillator_fit(corner):
    # the band nearest 8 GHz at mid-range, found as the band search would, then its curve over the control range
    common_mode = vco.common_mode(corner)
    found = {}

    def hertz(code, volts):
        if (code, volts) not in found:
            found[code, volts] = vco.sweep(corner, common_mode, f"lock_search_{len(found)}", [(code, volts)])[0][0]
        return found[code, volts]

    middle = corner.vdd / 2
    low, high = 0, 31
    while high - low > 1:
        code = (low + high) // 2
        if hertz(code, middle) > TARGET:
            low = code
        else:
            high = code
    code = min((low, high), key=lambda band: abs(hertz(band, middle) - TARGET))

    volts = np.linspace(0.25, corner.vdd - 0.25, 5)
    curve = np.array([result[0] for result in vco.sweep(corner, common_mode, "lock_curve", [(code, volt) for volt in volts])])
    fit = np.polynomial.Polynomial.fit(volts, curve, 3).convert()
    roots = [root.real for root in (fit - TARGET).roots() if abs(root.imag) < 1e-9 and volts[0] <= root.real <= volts[-1]]
    if len(roots) != 1:
        raise ngspice.SimulationError(f"band {code} does not cross {TARGET / 1e9:g} GHz once over the control range: {curve / 1e9}")
    vlock = roots[0]
    return code, vlock, fit, fit.deriv()(vlock)
