import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

REFERENCE = 250e6
DIVIDE = 32
# the counting clock is the oscillator over 64 and both of its edges count, so one count is 32 oscillator cycles
CYCLES_PER_COUNT = 32
WINDOW = 400e-12
# ends of the wide flag's window over the corners, as its rows allow
WINDOW_ENDS = (300e-12, 500e-12)
BANDS = 32


class CalibrationError(ValueError):
    pass


class MissingBand(CalibrationError):
    def __init__(self, code):
        super().__init__(f"band {code} has no measured frequency")
        self.code = code


def positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise CalibrationError(f"{name} must be a positive number, got {value!r}")
    return float(value)


@dataclass
class Oscillator:
    # frequency of each band at the park voltage, and the gain around it
    frequencies: dict
    kvco: float
    park: float

    def __post_init__(self):
        positive("kvco", self.kvco)
        positive("park", self.park)
        for code, value in self.frequencies.items():
            if not 0 <= code < BANDS:
                raise CalibrationError(f"band {code} out of range")
            positive(f"frequency of band {code}", value)
        ordered = sorted(self.frequencies.items())
        for (low, f_low), (high, f_high) in zip(ordered, ordered[1:]):
            if f_high >= f_low:
                raise CalibrationError(f"band {high} is not below band {low}: {f_high:.6g} Hz against {f_low:.6g} Hz")

    def at_park(self, code):
        if code not in self.frequencies:
            raise MissingBand(code)
        return self.frequencies[code]

    def lock_voltage(self, code, target):
        return self.park + (target - self.at_park(code)) / self.kvco


@dataclass
class Pump:
    up: float
    dn: float
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("up", "dn", "r", "c1", "c2"):
            positive(name, getattr(self, name))


# trim search

def trim_search(trim_high):
    # b2 first (code 4), then b1, then b0; a high comparison clears the bit just set
    code, visited = 0, []
    for bit in (4, 2, 1):
        trial = code | bit
        high = trim_high[trial]
        if high not in (True, False):
            raise CalibrationError(f"trim comparison at code {trial} gave {high!r}")
        visited.append(trial)
        if not high:
            code = trial
    return code, visited


# band search

def window_counts(frequency, timing, fref=REFERENCE):
    # the counts a window can read for a steady frequency, over every phase of the counting clock against the window
    exact = frequency * window_seconds(timing, fref) / CYCLES_PER_COUNT
    return sorted({math.floor(exact), math.ceil(exact)})


def window_seconds(timing, fref=REFERENCE):
    return timing.WindowCycles * 2 / fref


@dataclass
class Search:
    code: int
    count: int
    trials: list = field(default_factory=list)


def band_search(read, timing):
    """Five bits from the msb, then a sixth window on the other side of the crossing, as the sequencer runs them.

    read(code) gives the count of one window at that code.
    """
    target = timing.TargetCount
    distance = lambda count: abs(count - target)
    result, trial, trials = 0, 16, []
    for step in range(4):
        count = read(trial)
        trials.append((trial, count))
        fast = count > target
        if fast:
            result = trial
        trial = (trial if fast else result) | (8 >> step)
    fifth, fifth_count = trial, read(trial)
    trials.append((fifth, fifth_count))
    if fifth_count <= target:
        trial = fifth - 1
    else:
        trial = fifth + 1 if fifth != BANDS - 1 else BANDS - 2
    count = read(trial)
    trials.append((trial, count))
    # the nearer count wins and a tie goes to the sixth window's code
    if distance(count) <= distance(fifth_count):
        return Search(trial, count, trials)
    return Search(fifth, fifth_count, trials)


class Branch(Exception):
    def __init__(self, size):
        super().__init__(size)
        self.size = size


def search_outcomes(oscillator, timing, fref=REFERENCE):
    """Every (code, count) the search can leave, each window reading either count that its frequency allows."""
    outcomes = set()
    pending = [[]]
    while pending:
        choices = pending.pop()
        position = [0]

        def read(code):
            counts = window_counts(oscillator.at_park(code), timing, fref)
            index = position[0]
            position[0] += 1
            if index == len(choices):
                raise Branch(len(counts))
            return counts[choices[index]]

        try:
            search = band_search(read, timing)
        except Branch as branch:
            pending += [choices + [choice] for choice in range(branch.size)]
            continue
        outcomes.add((search.code, search.count))
    return sorted(outcomes)


def lock_voltages(oscillator, timing, target, fref=REFERENCE, measured=None):
    # lock voltage of every code the search can leave; measured maps a code to its simulated lock voltage
    measured = measured or {}
    codes = {code for code, _ in search_outcomes(oscillator, timing, fref)}
    return {code: measured.get(code, oscillator.lock_voltage(code, target)) for code in sorted(codes)}


def headroom(voltage, vdd, margin=0.25):
    return min(voltage - margin, vdd - margin - voltage)


# phase-domain loop

class LoopState:
    """Charge pump into R + C1 with C2 across, and an oscillator linear in vctrl; closed form between events."""

    def __init__(self, pump, kvco, f0, v0, vctrl, phase=0.0):
        self.pump, self.kvco, self.f0, self.v0 = pump, kvco, f0, v0
        self.capacitance = pump.c1 + pump.c2
        self.tau = pump.r * pump.c1 * pump.c2 / self.capacitance
        self.charge = self.capacitance * vctrl
        self.difference = 0.0
        self.phase = phase

    @property
    def vctrl(self):
        return (self.charge + self.pump.c1 * self.difference) / self.capacitance

    def _evolve(self, dt, current):
        p = self.pump
        settled = current * p.r * p.c1 / self.capacitance
        decay = math.exp(-dt / self.tau)
        difference = settled + (self.difference - settled) * decay
        charge = self.charge + current * dt
        integral = (self.charge * dt + current * dt * dt / 2
                    + p.c1 * (settled * dt + (self.difference - settled) * self.tau * (1 - decay))) / self.capacitance
        phase = self.phase + (self.f0 - self.kvco * self.v0) * dt + self.kvco * integral
        return charge, difference, phase

    def phase_after(self, dt, current):
        return self._evolve(dt, current)[2]

    def advance(self, dt, current):
        if dt < 0:
            raise CalibrationError(f"time runs backwards by {-dt:g} s")
        self.charge, self.difference, self.phase = self._evolve(dt, current)

    def time_to_phase(self, target, current, limit):
        # time until the oscillator phase reaches target cycles, or None beyond limit
        if self.phase_after(limit, current) < target:
            return None
        if self.phase >= target:
            return 0.0
        return optimize.brentq(lambda dt: self.phase_after(dt, current) - target, 0.0, limit, xtol=1e-16, rtol=1e-14)


class Pfd:
    def __init__(self, window=WINDOW):
        self.window = positive("window", window)
        self.up = self.dn = False
        self.start = None
        self.flagged = False

    def current(self, pump):
        if self.up and not self.dn:
            return pump.up
        if self.dn and not self.up:
            return -pump.dn
        return 0.0

    def edge(self, which, time):
        # returns True when an exclusive pulse ends wider than the window and was not flagged yet
        wide = False
        if which == "ref":
            if self.dn:
                wide = self._end(time)
            elif not self.up:
                self.up, self.start, self.flagged = True, time, False
        else:
            if self.up:
                wide = self._end(time)
            elif not self.dn:
                self.dn, self.start, self.flagged = True, time, False
        return wide

    def _end(self, time):
        wide = time - self.start > self.window and not self.flagged
        self.up = self.dn = False
        self.start = None
        return wide

    def wide_by(self, time):
        # an exclusive pulse still running at a logic edge has set the flag once it outlasted the window
        if self.start is not None and not self.flagged and time - self.start > self.window:
            self.flagged = True
            return True
        return False


def acquire(state, release, enable, timing, pump, fref=REFERENCE, logic_origin=0.0, window=WINDOW):
    """Closed loop from the PFD's release until the lock detector declares lock.

    The PFD and pump start at release; the lock detector is enabled from the logic edge at enable. Logic edges fall
    on logic_origin + n / (fref / 2) and reference edges on k / fref. The detector sees each cycle's wide flag two
    edges late through its synchroniser, and declares lock on the edge that counts the LockCycles-th clean sample.
    Returns that edge's time, or None once LockTimeoutCycles edges have passed since enable.
    """
    period = 1 / fref
    logic = 2 * period
    k_ref = math.floor(release / period + 1e-6) + 1
    m_logic = math.floor((release - logic_origin) / logic + 1e-6) + 1
    m_enable = round((enable - logic_origin) / logic)
    if abs(logic_origin + m_enable * logic - enable) > 1e-12 or enable < release - 1e-12:
        raise CalibrationError(f"lock detector enabled at {enable:g} s, not on a logic edge after the release")
    pfd = Pfd(window)
    samples = {}
    clean, wide = 0, False
    time = release
    fb_target = math.floor(state.phase / DIVIDE + 1e-12) * DIVIDE + DIVIDE
    for _ in range(8 * (m_enable - m_logic + timing.LockTimeoutCycles + 8)):
        next_ref = k_ref * period
        next_logic = logic_origin + m_logic * logic
        horizon = min(next_ref, next_logic)
        current = pfd.current(pump)
        to_fb = state.time_to_phase(fb_target, current, horizon - time)
        if to_fb is not None and time + to_fb < horizon:
            state.advance(to_fb, current)
            time += to_fb
            fb_target += DIVIDE
            wide |= pfd.edge("fb", time)
            continue
        state.advance(horizon - time, current)
        time = horizon
        # the logic samples the flag just before its edge, so a coincident reference edge counts in the next cycle
        if next_logic <= next_ref + 1e-15:
            samples[m_logic] = wide | pfd.wide_by(time)
            wide = False
            if m_logic > m_enable:
                if samples.get(m_logic - 2, False):
                    clean = 0
                else:
                    clean += 1
                    if clean >= timing.LockCycles:
                        return time
                if m_logic - m_enable >= timing.LockTimeoutCycles:
                    return None
            m_logic += 1
        if next_ref <= next_logic + 1e-15:
            k_ref += 1
            wide |= pfd.edge("ref", time)
    raise CalibrationError("the loop simulation ran out of events")


# whole calibration in time

@dataclass
class Calibration:
    trim: int
    code: int
    count: int
    trials: list
    close: float
    lock: float
    fail: str = ""

    @property
    def cal_fail(self):
        return bool(self.fail)


class SearchClock:
    """Oscillator phase at park from reset, in cycles, while the band code steps; counting-clock edges every 32."""

    def __init__(self, oscillator, code, phase):
        self.oscillator, self.code = oscillator, code
        self.time, self.phase = 0.0, phase

    def run(self, time):
        if time < self.time - 1e-15:
            raise CalibrationError("the search clock runs backwards")
        self.phase += self.oscillator.at_park(self.code) * (time - self.time)
        self.time = time

    def time_of(self, phase):
        return self.time + (phase - self.phase) / self.oscillator.at_park(self.code)


RESET_SYNC_EDGES = 2
SYNC_EDGES = 2
SEARCH_WINDOWS = 6


def calibrate(timing, oscillator, pump, trim_high, fref=REFERENCE, phase=0.0, window=WINDOW, repeat=None):
    """Reset to the lock pin, edge by edge as the sequencer runs: start-up wait, trim, the six counted windows with
    their request and acknowledge, loop closure and lock detection.

    phase is the divider chain's state at reset in oscillator cycles (0 to 64), which sets where the counting
    clock's edges fall against the windows. repeat is the index (0 to 5) of one window that is measured twice, as
    after a gap in the reference, or None.
    """
    if not 0 <= phase < 2 * CYCLES_PER_COUNT:
        raise CalibrationError(f"divider phase {phase!r} must lie in [0, 64)")
    if repeat is not None and (isinstance(repeat, bool) or not isinstance(repeat, int) or not 0 <= repeat < SEARCH_WINDOWS):
        raise CalibrationError(f"repeated window {repeat!r} must be a window index from 0 to {SEARCH_WINDOWS - 1}")
    logic = 2 / fref
    edge_time = lambda n: n * logic
    trim, _ = trim_search(trim_high)

    # edge numbers from rstb: reset synchroniser, start-up, begin, trim (one start cycle and three comparisons)
    edge = RESET_SYNC_EDGES + timing.StartupCycles
    edge += 1
    edge += 1 + 3 * timing.TrimCompareCycles + 1
    edge += 1

    clock = SearchClock(oscillator, timing.ResetBandCode, phase)
    windows = 0

    def read(code):
        nonlocal edge, windows
        for _ in range(2 if windows == repeat else 1):
            # the trial reaches the bank one edge after the sequencer sets it
            clock.run(edge_time(edge + 1))
            clock.code = code
            edge += timing.SettleCycles
            clock.run(edge_time(edge))
            opened = clock.phase
            edge += timing.WindowCycles
            clock.run(edge_time(edge))
            count = math.floor(clock.phase / CYCLES_PER_COUNT) - math.floor(opened / CYCLES_PER_COUNT)
            # request crosses on cnt_clk, which acknowledges on its third rising edge, and the acknowledge crosses
            # back; the result is taken no sooner than GapReadCycles after the window closes
            rising = (math.floor(clock.phase / (2 * CYCLES_PER_COUNT)) + 3) * 2 * CYCLES_PER_COUNT
            acknowledged = clock.time_of(rising)
            first = math.floor(acknowledged / logic + 1e-9) + 1
            edge = min(max(first + SYNC_EDGES, edge + timing.GapReadCycles), edge + timing.AckTimeoutCycles)
        windows += 1
        return count

    search = band_search(read, timing)
    # the sequencer sees done one edge later and closes the loop, and the bank takes the kept code on that edge
    finished = edge
    close = finished + 1
    clock.run(edge_time(close))
    if abs(search.count - timing.TargetCount) > timing.CountTolerance:
        return Calibration(trim, search.code, search.count, search.trials, edge_time(close), math.nan,
                           f"final count {search.count} lies more than {timing.CountTolerance} from {timing.TargetCount}")
    state = LoopState(pump, oscillator.kvco, oscillator.at_park(search.code), oscillator.park, oscillator.park,
                      clock.phase % DIVIDE)
    lock = acquire(state, edge_time(close), edge_time(close), timing, pump, fref, window=window)
    if lock is None:
        return Calibration(trim, search.code, search.count, search.trials, edge_time(close), math.nan,
                           f"no lock within {timing.LockTimeoutCycles} logic cycles of closing the loop")
    return Calibration(trim, search.code, search.count, search.trials, edge_time(close), lock)


def lock_one_repeat(timing, oscillator, pump, trim_high, phases, fref=REFERENCE, window=WINDOW):
    """The latest lock over the divider phases at reset with any one of the six windows measured twice, or the first
    run that fails."""
    runs = [calibrate(timing, oscillator, pump, trim_high, fref, phase, window, repeat)
            for repeat in range(SEARCH_WINDOWS) for phase in phases]
    if not runs:
        raise CalibrationError("no divider phase to run")
    failed = [run for run in runs if run.cal_fail]
    return failed[0] if failed else max(runs, key=lambda run: run.lock)


# reference loss and return

TOGGLE_DELAY = 0.25e-9


class LossDetector:
    """The fb-domain detector: a toggle of clk_logic through two flops and a third for its last value."""

    def __init__(self, timing, missing):
        self.timing = timing
        self.first = self.synced = self.before = 0
        self.still = timing.LossFbCycles if missing else 0
        self.moving = 0 if missing else timing.ReturnFbCycles
        self.state = "missing" if missing else "present"
        self.loss_seen = missing
        self.clear_synced = [0, 0]

    def edge(self, toggle, loss_clear=0):
        t = self.timing
        if self.synced != self.before:
            still = 0
        else:
            still = self.still + 1 if self.still != t.LossFbCycles else self.still
        if still == t.LossFbCycles:
            moving = 0
        else:
            moving = self.moving + 1 if self.moving != t.ReturnFbCycles else self.moving
        state = self.state
        if self.state == "missing" and moving == t.ReturnFbCycles:
            state = "present"
        elif self.state == "present" and still == t.LossFbCycles:
            state = "missing"
        if self.state == "present" and still == t.LossFbCycles:
            self.loss_seen = True
        elif self.clear_synced[1] and self.state != "missing":
            self.loss_seen = False
        self.clear_synced = [loss_clear, self.clear_synced[0]]
        self.before, self.synced, self.first = self.synced, self.first, toggle
        self.still, self.moving, self.state = still, moving, state

    @property
    def lost(self):
        return self.state == "missing"


def toggle_at(time, logic_edges):
    # the toggle flips a flop delay after each clk_logic edge
    return int(np.count_nonzero(np.asarray(logic_edges) + TOGGLE_DELAY < time) % 2)


def reference_loss_periods(timing, fb_period, fref=REFERENCE, parity=0):
    """Reference periods from the first missing edge (t = 0) to the loss flag.

    In lock fb runs with the reference; from the first missing edge the PFD holds dn on and fb slows, which
    fb_period bounds from above. parity picks whether the last clk_logic edge came one or two periods before.
    """
    period = 1 / fref
    history = 4 * (timing.LossFbCycles + timing.ReturnFbCycles + 4)
    logic_edges = [-period * k for k in range(1 + parity, history, 2)]
    fb_edges = [-period * k for k in range(history, 0, -1)] + [fb_period * j for j in range(0, 4 * history)]
    detector = LossDetector(timing, missing=False)
    for time in fb_edges:
        detector.edge(toggle_at(time, logic_edges))
        if detector.lost:
            if time <= 0:
                raise CalibrationError("the detector flagged a loss while the reference ran")
            return time / period
    raise CalibrationError("the detector never flagged the loss")


def relock_time(timing, oscillator, pump, code, theta, fref=REFERENCE, parity=0, window=WINDOW):
    """Time from the reference's first returning edge (t = 0) to the lock pin.

    The loop sits parked at the park voltage with the code frozen and fb running at f(code, park) / 32, its first
    edge theta of a period after the return. The detector releases park and the PFD once the toggle has moved for
    ReturnFbCycles, loss_seen clears a cycle later and crosses to clk_logic, and the lock detector counts from there.
    """
    if not 0 <= theta < 1:
        raise CalibrationError(f"fb phase {theta!r} must lie in [0, 1)")
    period = 1 / fref
    logic = 2 * period
    origin = parity * period
    fb_period = DIVIDE / oscillator.at_park(code)
    logic_edges = [origin + n * logic for n in range(4 * (timing.ReturnFbCycles + 8))]

    def loss_clear(time):
        # loss_seen_logic rises on the second clk_logic edge and loss_clear one edge later
        return int(sum(1 for edge in logic_edges if edge < time) >= SYNC_EDGES + 1)

    detector = LossDetector(timing, missing=True)
    release = cleared = None
    for j in range(8 * (timing.ReturnFbCycles + 8)):
        time = (theta + j) * fb_period
        was_lost = detector.lost
        detector.edge(toggle_at(time, logic_edges), loss_clear(time))
        if was_lost and not detector.lost:
            release = time
        if release is not None and not detector.loss_seen:
            cleared = time
            break
    if cleared is None:
        raise CalibrationError("the detector never saw the reference return")
    # loss_seen_logic falls on the second clk_logic edge after loss_seen, which enables the lock detector
    after = math.floor((cleared - origin) / logic + 1e-9) + 1
    enable = origin + (after + SYNC_EDGES - 1) * logic
    state = LoopState(pump, oscillator.kvco, oscillator.at_park(code), oscillator.park, oscillator.park, 0.0)
    lock = acquire(state, release, enable, timing, pump, fref, origin, window)
    return math.nan if lock is None else lock
