import numpy as np
from scipy import optimize


class Loop:
    def __init__(self, icp, kvco, r, c1, c2, n=32, fref=250e6):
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
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, 1e4, self.fref / 2)

    def phase_margin_deg(self):
        return 180 + np.degrees(np.angle(self.open_loop(self.unity_gain_hz())))

    def bandwidth_hz(self):
        return optimize.brentq(lambda f: abs(self.closed_loop(f)) - 1 / np.sqrt(2), self.unity_gain_hz(), self.fref / 2)

    def peaking_db(self):
        f = np.logspace(4, np.log10(self.fref / 2), 4000)
        return 20 * np.log10(np.max(np.abs(self.closed_loop(f))))

    def phase_step(self, times, step):
        # output phase after a reference phase step, by inverting the closed loop numerically
        f = np.fft.rfftfreq(8192, 1 / (8 * self.fref))
        response = np.ones_like(f, dtype=complex)
        response[1:] = self.closed_loop(f[1:])
        impulse = np.fft.irfft(response, 8192) * 8 * self.fref
        step_response = np.cumsum(impulse) / (8 * self.fref)
        grid = np.arange(8192) / (8 * self.fref)
        return step * np.interp(times, grid, step_response)


DESIGN = dict(icp=260e-6, kvco=300e6, r=6.7e3, c1=28e-12, c2=1.6e-12)


if __name__ == "__main__":
    loop = Loop(**DESIGN)
    print(f"unity_gain_mhz = {loop.unity_gain_hz() / 1e6:.3f}")
    print(f"bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.3f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.2f}")
    print(f"peaking_db = {loop.peaking_db():.2f}")
    for scale in (0.75, 1.28):
        spread = Loop(**(DESIGN | {"icp": DESIGN["icp"] * scale}))
        print(f"gain {scale}: bandwidth_mhz = {spread.bandwidth_hz() / 1e6:.3f} phase_margin_deg = {spread.phase_margin_deg():.2f}")
