"""Delay-loop poles from the loop record"""

import os
import pathlib
import sys

import numpy as np

from . import rawfile
from .measure import F0

LOOPS = ["n_on", "n_off", "p_on", "p_off"]
SIGNALS = ["time", "target", *LOOPS]
STEP_SIZE = 0.05
FLAT = 1e-3
POINTS_PER_CYCLE = 64
TAIL_CYCLES = 8
BAND = 2e-3
NOISE_FLOOR = 0.5e-3
NOISE_FACTOR = 4
EXCITATION = 10
MINIMUM_FIT_CYCLES = 6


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


def step_instants(t, target, levels):
    """Instants where the target passes halfway through a move of more than STEP_SIZE between
    two cycles, each with a level cycle beside it, so that a ramp does not count."""
    instants = []
    for k in range(2, len(levels) - 1):
        move = levels[k] - levels[k - 1]
        if abs(move) <= STEP_SIZE:
            continue
        if abs(levels[k - 1] - levels[k - 2]) > FLAT or abs(levels[k + 1] - levels[k]) > FLAT:
            continue
        inside = (t >= (k - 1) / F0) & (t <= (k + 1) / F0)
        times = t[inside]
        d = (target[inside] - (levels[k] + levels[k - 1]) / 2) * np.sign(move)
        crossing = np.flatnonzero((d[:-1] <= 0) & (d[1:] > 0))
        if not len(crossing):
            raise LoopError(f"the target's step near cycle {k} has no clean crossing")
        i = crossing[0]
        instants.append(times[i] - d[i] * (times[i + 1] - times[i]) / (d[i + 1] - d[i]))
    return instants


# Fits

def ar2_poles(d):
    """Poles of d[k] = a1 d[k-1] + a2 d[k-2] + c, least squares."""
    d = np.asarray(d, dtype=float)
    if len(d) < MINIMUM_FIT_CYCLES:
        raise LoopError(f"{len(d)} cycles are too few for a fit")
    rows = np.column_stack([d[1:-1], d[:-2], np.ones(len(d) - 2)])
    (a1, a2, _), *_ = np.linalg.lstsq(rows, d[2:], rcond=None)
    return np.roots([1.0, -a1, -a2])


class Response:
    """One loop's per-cycle held difference after one step."""

    def __init__(self, values):
        values = np.asarray(values, dtype=float)
        if len(values) < TAIL_CYCLES + MINIMUM_FIT_CYCLES:
            raise LoopError(f"{len(values)} cycles are too few")
        tail = values[-TAIL_CYCLES:]
        self.spread = tail.max() - tail.min()
        self.settled = tail.mean()
        self.deviation = values - self.settled
        self.noise = max(NOISE_FLOOR, NOISE_FACTOR * tail.std())

        # Count the cycles until the deviation stays inside the band
        outside = np.flatnonzero(np.abs(self.deviation) > BAND)
        self.settle_cycles = int(outside[-1]) + 1 if len(outside) else 0

        # Fit the cycles that stand above the noise
        # A response too short for a fit still bounds its pole by how fast it falls into the
        # noise. One still moving at the end gets a fit over all its cycles, for the log alone.
        above = np.flatnonzero(np.abs(self.deviation) > self.noise)
        self.fit_cycles = int(above[-1]) + 1 if len(above) else 0
        self.poles = None
        self.bound = None
        peak = np.abs(self.deviation).max()
        if self.still_moving:
            self.fit_cycles = len(values)
            self.poles = ar2_poles(self.deviation)
        elif peak >= EXCITATION * self.noise:
            if self.fit_cycles >= MINIMUM_FIT_CYCLES:
                self.poles = ar2_poles(self.deviation[:self.fit_cycles])
            else:
                self.bound = float((self.noise / peak) ** (1 / self.fit_cycles))

    @property
    def still_moving(self):
        return bool(self.spread > BAND)

    @property
    def pole(self):
        if self.poles is not None:
            return float(np.abs(self.poles).max())
        return self.bound

    def describe(self):
        if self.poles is not None:
            return (("unsettled, " if self.still_moving else "") + "poles "
                    + ", ".join(f"{p.real:.3f}{p.imag:+.3f}j" for p in self.poles)
                    + f" over {self.fit_cycles} cycles")
        if self.bound is not None:
            return f"inside the noise after {self.fit_cycles} cycles, pole below {self.bound:.3f}"
        return "no fit, deviation within the noise"


# Record

def load(path):
    plot = rawfile.read_first(path)
    signals = {name: plot.get(name) for name in SIGNALS}
    if np.iscomplexobj(signals["time"]):
        raise rawfile.RawError(f"{path}: complex data, not a transient")
    return signals


def measure_record(s):
    """pole and settle_cycles over every loop and step; raises LoopError where one cannot be had."""
    t = s["time"]
    count = int(np.floor(t[-1] * F0 + 1e-9))
    if count < 2 * (TAIL_CYCLES + MINIMUM_FIT_CYCLES):
        raise LoopError(f"record too short ({t[-1] * 1e6:.3f} us)")

    # Find the steps and the first whole cycle after each
    levels = cycle_medians(t, s["target"], 0, count)
    instants = step_instants(t, s["target"], levels)
    if not instants:
        raise LoopError("the target never steps")
    steps = [int(np.ceil(instant * F0)) for instant in instants]
    if steps[0] < TAIL_CYCLES + 1:
        raise LoopError(f"the first step comes at cycle {steps[0]}, before the loops can lock")
    note(f"steps at {', '.join(f'{instant * 1e6:.4f} us' for instant in instants)}, "
         f"first whole cycles {', '.join(str(k) for k in steps)} of {count}")

    # Check the lock before the first step
    held = {name: cycle_medians(t, s[name], 0, count) for name in LOOPS}
    problems = []
    for name in LOOPS:
        before = held[name][steps[0] - 1 - TAIL_CYCLES:steps[0] - 1]
        if before.max() - before.min() > BAND:
            problems.append(f"{name} moves {(before.max() - before.min()) * 1e3:.2f} mV in the "
                            f"{TAIL_CYCLES} cycles before the first step")

    # Fit every loop after every step
    pole, settle, worst = 0.0, 0, None
    fitted = {name: 0 for name in LOOPS}
    ends = [k - 1 for k in steps[1:]] + [count]
    for step, end in zip(steps, ends):
        for name in LOOPS:
            try:
                response = Response(held[name][step:end])
            except LoopError as error:
                raise LoopError(f"{name} after the step at cycle {step}: {error}") from None
            if response.pole is not None:
                fitted[name] += 1
                if response.pole > pole:
                    pole, worst = response.pole, f"{name} at cycle {step}"
            note(f"{name} at cycle {step}: peak {np.abs(response.deviation).max() * 1e3:.2f} mV, "
                 f"last {TAIL_CYCLES} cycles within {response.spread * 1e3:.2f} mV, "
                 f"settled in {response.settle_cycles} cycles, {response.describe()}")
            if response.still_moving:
                problems.append(f"{name} moves {response.spread * 1e3:.2f} mV in the last "
                                f"{TAIL_CYCLES} cycles after the step at cycle {step}")
            settle = max(settle, response.settle_cycles)

    missing = [name for name in LOOPS if not fitted[name]]
    if missing:
        problems.append(f"no step moved {', '.join(missing)} above the noise")
    if problems:
        raise LoopError("; ".join(problems))
    note(f"largest pole from {worst}")
    return pole, settle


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
        pole, settle = measure_record(signals)
    except (OSError, rawfile.RawError, LoopError) as error:
        note(f"no figures: {error}")
        return 1
    print(f"pole = {pole:.4f}")
    print(f"settle_cycles = {settle}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
