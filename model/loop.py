import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

DESIGN = dict(icp=260e-6, kvco=300e6, r=6.7e3, c1=28e-12, c2=1.6e-12)


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParameters:
    icp: float
    icp_up: float
    icp_dn: float
    kvco: float
    r: float
    c1: float
    c2: float
    vctrl: float
    code: int
    trim: int
    vdd: float
    temp: float
    # charge per unit phase error that pfd and cpump deliver near lock, over the dc pump current
    pd_gain: float = 1.0

    def __post_init__(self):
        for name in ("icp", "icp_up", "icp_dn", "kvco", "r", "c1", "c2", "vdd", "pd_gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, got {value!r}")
        for name in ("vctrl", "temp"):
            if not math.isfinite(getattr(self, name)):
                raise LoopError(f"{name} must be a finite number, got {getattr(self, name)!r}")
        if not 0 <= self.code <= 31 or not 0 <= self.trim <= 7:
            raise LoopError(f"band {self.code} or trim {self.trim} out of range")

    @property
    def icp_effective(self):
        return self.icp * self.pd_gain

    def loop(self, n=32, fref=250e6, kvco=None):
        return Loop(self.icp_effective, self.kvco if kvco is None else kvco, self.r, self.c1, self.c2, n, fref)


class Loop:
    def __init__(self, icp, kvco, r, c1, c2, n=32, fref=250e6):
        for name, value in dict(icp=icp, kvco=kvco, r=r, c1=c1, c2=c2, n=n, fref=fref).items():
            # a negative current or gain is a swapped sign somewhere upstream, never a loop to analyse
            if not (np.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, got {value!r}")
        self.icp, self.kvco, self.r, self.c1, self.c2, self.n, self.fref = icp, kvco, r, c1, c2, n, fref

    def impedance(self, s):
        series = self.r + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)

    def open_loop(self, f):
        # the pump samples once a reference period, modelled as half a period of delay
        s = 2j * np.pi * np.asarray(f, float)
        delay = np.exp(-s / (2 * self.fref))
        return self.icp / (2 * np.pi) * self.impedance(s) * 2 * np.pi * self.kvco / s / self.n * delay

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def unity_gain_hz(self):
        low, high = 1e3, self.fref / 2
        if not abs(self.open_loop(low)) > 1 > abs(self.open_loop(high)):
            raise LoopError("the open-loop gain does not cross unity below half the reference")
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, low, high)

    def phase_margin_deg(self):
        return 180 + np.degrees(np.angle(self.open_loop(self.unity_gain_hz())))

    def bandwidth_hz(self):
        edge = lambda f: abs(self.closed_loop(f)) - 1 / np.sqrt(2)
        low, high = self.unity_gain_hz(), self.fref / 2
        if not edge(low) > 0 > edge(high):
            raise LoopError("the closed loop does not fall through -3 dB below half the reference")
        return optimize.brentq(edge, low, high)

    def peaking_db(self):
        f = np.logspace(4, np.log10(self.fref / 2), 4000)
        return 20 * np.log10(np.max(np.abs(self.closed_loop(f))))

    def loop_gain(self):
        return self.icp * self.r * self.kvco / (DESIGN["icp"] * DESIGN["r"] * DESIGN["kvco"])

    def phase_step(self, times, step):
        # output phase after a reference phase step, by inverting the closed loop numerically
        f = np.fft.rfftfreq(8192, 1 / (8 * self.fref))
        response = np.ones_like(f, dtype=complex)
        response[1:] = self.closed_loop(f[1:])
        impulse = np.fft.irfft(response, 8192) * 8 * self.fref
        step_response = np.cumsum(impulse) / (8 * self.fref)
        grid = np.arange(8192) / (8 * self.fref)
        return step * np.interp(times, grid, step_response)


if __name__ == "__main__":
    loop = Loop(**DESIGN)
    print(f"unity_gain_mhz = {loop.unity_gain_hz() / 1e6:.3f}")
    print(f"bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.2f}")
    print(f"peaking_db = {loop.peaking_db():.2f}")
    for scale in (0.75, 1.28):
        spread = Loop(**(DESIGN | {"icp": DESIGN["icp"] * scale}))
        print(f"gain {scale}: bandwidth_mhz = {spread.bandwidth_hz() / 1e6:.3f} phase_margin_deg = {spread.phase_margin_deg():.2f}")
