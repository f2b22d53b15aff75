"""Delay-loop poles from the loop record"""

import os
import pathlib
import sys

import numpy as np

from . import rawfile
from .measure import F0, cycle_amplitudes, gate_pulses, transitions
from .turnon import turn_on_events

LOOPS = ["n_on", "n_off", "p_on", "p_off"]
TURN_ON = {"n_on": ("n", "gn"), "p_on": ("p", "gp")}
SIGNALS = ["time", "kick", "ac", "tank", "vout", "gn", "gp", *LOOPS, "soff_n", "soff_p"]
SAMPLE_WINDOW = 20e-9
POINTS_PER_CYCLE = 64
TAIL_CYCLES = 8
NOISE_FLOOR = 0.5e-3
NOISE_FACTOR = 4
EXCITATION = 10
MINIMUM_FIT_CYCLES = 6

# Settling bands
# A turn-on sample is ac's slope times the turn-on error, so its band is a turn-on error (s),
# taken at the slope that the record shows in the same cycles. A turn-off sample is Ron times
# the current left at turn-off, and its band stays a voltage.
ON_BAND = 0.1e-9
OFF_BAND = 3e-3


class LoopError(Exception):
    pass


def note(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Per-cycle values

def cycle_medians(t, y, first, count):
    """Median of y over cycle k = first .. first+count-1, time-weighted on an even grid."""
    offsets = (np.arange(POINTS_PER_CYCLE) + 0.5) / POINTS_PER_CYCLE
    grid = (first + np.arange(count)[:, None] + offsets[None, :]) / F0
    return np.median(np.interp(grid, t, y), axis=1)


def kick_pulses(t, kick):
    """(start, end, sign) of every kick pulse."""
    starts, ends = transitions(t, np.abs(kick) - 0.5)
    if len(ends) and (not len(starts) or ends[0] < starts[0]):
        raise LoopError("the record starts inside a kick")
    if len(ends) < len(starts):
        raise LoopError("the record ends inside a kick")
    pulses = []
    for start, end in zip(starts, ends):
        middle = np.interp((start + end) / 2, t, kick)
        pulses.append((start, end, 1 if middle > 0 else -1))
    return pulses


def turn_on_slopes(s):
    """Cycle and slope of every turn-on of each switch."""
    slopes = {}
    for name, (side, gate) in TURN_ON.items():
        events = turn_on_events(s["time"], s["ac"], s[gate], s["vout"], side)
        cycles = np.floor(events[:, 0] * F0).astype(int)
        slopes[name] = (cycles, events[:, 2])
    return slopes


def band(name, slopes, first, end):
    """Settling band of a loop over cycles first .. end-1."""
    if name not in TURN_ON:
        return OFF_BAND
    cycles, values = slopes[name]
    inside = values[(cycles >= first) & (cycles < end)]
    inside = inside[np.isfinite(inside)]
    if len(inside) < (end - first) / 2:
        raise LoopError(f"{name}: only {len(inside)} turn-ons with a slope in cycles {first} to {end - 1}")
    return ON_BAND * float(np.median(inside))


# Fits

def ar2_poles(d):
    """Poles of d[k] = a1 d[k-1] + a2 d[k-2] + c, least squares."""
    d = np.asarray(d, dtype=float)
    if len(d) < MINIMUM_FIT_CYCLES:
        raise LoopError(f"{len(d)} cycles are too few for a fit")
    rows = np.column_stack([d[1:-1], d[:-2], np.ones(len(d) - 2)])
    (a1, a2, _), *_ = np.linalg.lstsq(rows, d[2:], rcond=None)
    return np.roots([1.0, -a1, -a2])


def fit_poles(d, floor):
    """Poles of the two-mode fit whose own mode reaches floor somewhere in d.

    With one mode in the data the two-mode fit is ill-conditioned, and its second pole is set
    by the noise, anywhere up to and beyond the unit circle; its mode is then no larger than
    the noise, so it is dropped.
    """
    d = np.asarray(d, dtype=float)
    poles = ar2_poles(d)
    k = np.arange(len(d))
    basis = np.column_stack([poles[0] ** k, poles[1] ** k, np.ones(len(d))])
    amplitudes, *_ = np.linalg.lstsq(basis, d.astype(complex), rcond=None)
    reach = np.abs(amplitudes[:2]) * np.max(np.abs(basis[:, :2]), axis=0)
    kept = poles[reach > floor]
    return kept if len(kept) else poles[[np.argmax(reach)]]


class Response:
    """One loop's per-cycle held difference after one kick, judged against its band.

    The noise is the smaller spread of the loop while locked before the kicks and at the end
    of this response, so that a ring in either one does not hide the response.
    """

    def __init__(self, values, band, locked_spread):
        values = np.asarray(values, dtype=float)
        if len(values) < TAIL_CYCLES + MINIMUM_FIT_CYCLES:
            raise LoopError(f"{len(values)} cycles are too few")
        self.band = band
        tail = values[-TAIL_CYCLES:]
        self.spread = tail.max() - tail.min()
        self.settled = tail.mean()
        self.deviation = values - self.settled
        self.noise = max(NOISE_FLOOR, NOISE_FACTOR * min(locked_spread, tail.std()))

        # Count the cycles until the deviation stays inside the band
        outside = np.flatnonzero(np.abs(self.deviation) > band)
        self.settle_cycles = int(outside[-1]) + 1 if len(outside) else 0

        # Fit the free response, from the peak to the last cycle above the noise
        # The cycles before the peak still carry the kick through the hold and the amplifier, so
        # a two-mode fit over them reads a pole too large. A response too short for a fit still
        # bounds its pole by how fast it falls into the noise. One still moving at the end gets
        # a fit over all its cycles after the peak, for the log alone.
        magnitude = np.abs(self.deviation)
        self.start = int(np.argmax(magnitude))
        above = np.flatnonzero(magnitude > self.noise)
        self.fit_cycles = int(above[-1]) + 1 if len(above) else 0
        self.poles = None
        self.bound = None
        peak = magnitude[self.start]
        if self.still_moving:
            self.fit_cycles = len(values)
            self.poles = fit_poles(self.deviation[self.start:], self.noise)
        elif peak >= EXCITATION * self.noise:
            if self.fit_cycles - self.start >= MINIMUM_FIT_CYCLES:
                self.poles = fit_poles(self.deviation[self.start:self.fit_cycles], self.noise)
            else:
                self.bound = float((self.noise / peak) ** (1 / (self.fit_cycles - self.start)))

    @property
    def still_moving(self):
        return bool(self.spread > self.band)

    @property
    def pole(self):
        if self.poles is not None:
            return float(np.abs(self.poles).max())
        return self.bound

    def describe(self):
        if self.poles is not None:
            return (("unsettled, " if self.still_moving else "") + "poles "
                    + ", ".join(f"{p.real:.3f}{p.imag:+.3f}j" for p in self.poles)
                    + f" over cycles {self.start} to {self.fit_cycles - 1}")
        if self.bound is not None:
            return f"inside the noise after {self.fit_cycles} cycles, pole below {self.bound:.3f}"
        return "no fit, deviation within the noise"


# Turn-off sample timing

def sample_residual(t, gate, sample, vout, on_high, start, end):
    """Median of gate half-swing minus turn-off sample opening over turn-offs in start .. end."""
    offs = gate_pulses(t, gate, vout, on_high)[:, 1]
    offs = offs[(offs >= start) & (offs < end)]
    _, openings = transitions(t, sample - vout / 2)
    residuals = []
    for off in offs:
        near = openings[np.abs(openings - off) < SAMPLE_WINDOW]
        if len(near) != 1:
            raise LoopError(f"{len(near)} turn-off sample openings within "
                            f"{SAMPLE_WINDOW * 1e9:.0f} ns of the turn-off at {off * 1e6:.4f} us")
        residuals.append(off - near[0])
    if len(residuals) < (end - start) * F0 / 2:
        raise LoopError(f"only {len(residuals)} turn-offs between {start * 1e6:.3f} and "
                        f"{end * 1e6:.3f} us")
    return float(np.median(residuals))


# Record

def load(path):
    plot = rawfile.read_first(path)
    signals = {name: plot.get(name) for name in SIGNALS}
    if np.iscomplexobj(signals["time"]):
        raise rawfile.RawError(f"{path}: complex data, not a transient")
    return signals


def measure_record(s):
    """pole and settle_cycles over every loop and kick; raises LoopError where one cannot be had."""
    t = s["time"]
    count = int(np.floor(t[-1] * F0 + 1e-9))
    if count < 2 * (TAIL_CYCLES + MINIMUM_FIT_CYCLES):
        raise LoopError(f"record too short ({t[-1] * 1e6:.3f} us)")

    # Find the kicks and the first whole cycle after each
    pulses = kick_pulses(t, s["kick"])
    if not pulses:
        raise LoopError("the controls are never kicked")
    firsts = [int(np.ceil(end * F0 - 1e-9)) for _, end, _ in pulses]
    ends = [int(np.floor(start * F0 + 1e-9)) for start, _, _ in pulses[1:]] + [count]
    locked = int(np.floor(pulses[0][0] * F0 + 1e-9))
    if locked < TAIL_CYCLES:
        raise LoopError(f"the first kick comes in cycle {locked}, before the loops can lock")
    note(f"kicks at {', '.join(f'{start * 1e6:.4f} us ({sign:+d})' for start, _, sign in pulses)}, "
         f"first whole cycles {', '.join(str(k) for k in firsts)} of {count}")
    swing = cycle_amplitudes(t, s["tank"], locked - TAIL_CYCLES, TAIL_CYCLES)
    note(f"tank amplitude {swing.mean():.4f} V and vout {np.median(s['vout']):.4f} V before the kicks")

    # Check the lock before the first kick, and take each loop's spread there
    slopes = turn_on_slopes(s)
    held = {name: cycle_medians(t, s[name], 0, count) for name in LOOPS}
    problems = []
    spread = {}
    for name in LOOPS:
        before = held[name][locked - TAIL_CYCLES:locked]
        spread[name] = before.std()
        limit = band(name, slopes, locked - TAIL_CYCLES, locked)
        if before.max() - before.min() > limit:
            problems.append(f"{name} moves {(before.max() - before.min()) * 1e3:.2f} mV in the "
                            f"{TAIL_CYCLES} cycles before the first kick, band {limit * 1e3:.2f} mV")

    # Fit every loop after every kick
    pole, settle, worst = 0.0, 0, None
    fitted = {name: 0 for name in LOOPS}
    for first, end in zip(firsts, ends):
        for name in LOOPS:
            try:
                response = Response(held[name][first:end], band(name, slopes, first, end),
                                    spread[name])
            except LoopError as error:
                raise LoopError(f"{name} after the kick at cycle {first}: {error}") from None
            if response.pole is not None:
                fitted[name] += 1
                if response.pole > pole:
                    pole, worst = response.pole, f"{name} at cycle {first}"
            note(f"{name} at cycle {first}: peak {np.abs(response.deviation).max() * 1e3:.2f} mV, "
                 f"band {response.band * 1e3:.2f} mV, last {TAIL_CYCLES} cycles within "
                 f"{response.spread * 1e3:.2f} mV, settled in {response.settle_cycles} cycles, "
                 f"{response.describe()}")
            if response.still_moving:
                problems.append(f"{name} moves {response.spread * 1e3:.2f} mV in the last "
                                f"{TAIL_CYCLES} cycles after the kick at cycle {first}, band "
                                f"{response.band * 1e3:.2f} mV")
            settle = max(settle, response.settle_cycles)

    missing = [name for name in LOOPS if not fitted[name]]
    if missing:
        problems.append(f"no kick moved {', '.join(missing)} above the noise")
    if problems:
        raise LoopError("; ".join(problems))
    note(f"largest pole from {worst}")

    # Time each turn-off sample against its gate while locked
    start, end = (locked - TAIL_CYCLES) / F0, locked / F0
    residual = {side: sample_residual(t, s[gate], s[f"soff_{side}"], s["vout"], side == "n",
                                      start, end)
                for side, gate in (("n", "gn"), ("p", "gp"))}
    note("gate half-swing after the turn-off sample opens: "
         + ", ".join(f"{side} {value * 1e9:.3f} ns" for side, value in residual.items()))
    return pole, settle, residual


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        note("SIGNOFF_DIR is not set")
        return 1
    path = pathlib.Path(folder) / "loop.raw"
    note(f"reading {path}")
    try:
        signals = load(path)
        note(f"{len(signals['time'])} points to {signals['time'][-1] * 1e6:.4f} us")
        pole, settle, residual = measure_record(signals)
    except (OSError, rawfile.RawError, LoopError) as error:
        note(f"no figures: {error}")
        return 1
    print(f"pole = {pole:.4f}")
    print(f"settle_cycles = {settle}")
    print(f"sample_residual_n_ns = {residual['n'] * 1e9:.3f}")
    print(f"sample_residual_p_ns = {residual['p'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
