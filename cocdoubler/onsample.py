"""Turn-on sample against turn-on error"""

import os
import pathlib
import sys

import numpy as np

from . import rawfile
from .loop import cycle_medians
from .measure import F0, transitions

SIDES = {"n": ("gn", "on_n"), "p": ("gp", "on_p")}
SIGNALS = ["time", "ac", "vout", "gn", "gp", "lock", "step", "on_n", "on_p"]
SETTLE_CYCLES = 12
MEASURE_CYCLES = 4
HOLD_SPREAD = 10e-3
GATE_LEAD = 1e-9
SEARCH_SPAN = 40e-9
FIT_SPAN = 20e-9
PAST_REFERENCE = 30e-3


class OnSampleError(Exception):
    pass


def note(text):
    print(f"onsample: {text}", file=sys.stderr, flush=True)


# Turn-on error of one event

def gate_ons(t, gate, vout, side):
    """Instants where a gate turns its switch on, at half of vout."""
    d = gate - vout / 2 if side == "n" else vout / 2 - gate
    ons, _ = transitions(t, d)
    return ons


def reference_crossing(t, approach, t_gate):
    """Where approach (ac's distance past its reference) would reach zero, from its run-up.

    The run-up ends before the gate rises and before ac has gone PAST_REFERENCE beyond the
    reference, where a body diode or the switch starts to bend it. Until then ac follows the
    tank, so a sinusoid at f0 is fitted to it; a parabola would be off by a quarter of a
    nanosecond when it reaches 3 ns forward.
    """
    first = np.searchsorted(t, t_gate - SEARCH_SPAN)
    last = np.searchsorted(t, t_gate - GATE_LEAD)
    beyond = np.flatnonzero(approach[first:last] > PAST_REFERENCE)
    end = first + (beyond[0] if len(beyond) else last - first)
    if end < 1:
        return None
    t_end = t[end - 1]
    inside = (t >= t_end - FIT_SPAN) & (t <= t_end)
    if inside.sum() < 5 or t_end - t[inside][0] < FIT_SPAN / 2:
        return None

    # Fit offset + c cos + s sin, then solve offset + radius cos(x - phase) = 0
    x = 2 * np.pi * F0 * (t[inside] - t_end)
    rows = np.column_stack([np.ones_like(x), np.cos(x), np.sin(x)])
    (offset, c, s), *_ = np.linalg.lstsq(rows, approach[inside], rcond=None)
    radius, phase = np.hypot(c, s), np.arctan2(s, c)
    if radius == 0 or abs(offset) > radius:
        return None
    spread = np.arccos(-offset / radius)
    roots = phase + np.array([spread, -spread])
    rising = roots[-radius * np.sin(roots - phase) > 0]
    rising = (rising + np.pi) % (2 * np.pi) - np.pi
    near = rising[np.abs(rising) < 2 * np.pi * F0 * FIT_SPAN]
    if not len(near):
        return None
    return t_end + near[np.argmin(np.abs(near))] / (2 * np.pi * F0)


def turn_on_errors(t, ac, gate, vout, side):
    """(t_gate, error) of every turn-on; error = t_reference - t_gate, positive early, nan if none."""
    approach = -ac if side == "n" else ac - vout
    events = []
    for t_gate in gate_ons(t, gate, vout, side):
        t_ref = reference_crossing(t, approach, t_gate)
        events.append((t_gate, np.nan if t_ref is None else t_ref - t_gate))
    return np.array(events).reshape(-1, 2)


# Steps

def step_windows(t, lock, step):
    """(begin, end, level) of every constant step after the lock is released."""
    released = transitions(t, 0.5 - lock)[0]
    if not len(released):
        raise OnSampleError("the lock is never released")
    start = released[0]
    changes = np.flatnonzero(np.abs(np.diff(step)) > 0.1)
    edges = [start] + [t[i + 1] for i in changes if t[i + 1] > start] + [t[-1]]
    windows = []
    for begin, end in zip(edges[:-1], edges[1:]):
        if end - begin < 5e-9:
            continue
        middle = (begin + end) / 2
        windows.append((begin, end, float(np.interp(middle, t, step))))
    return windows


def step_points(t, signals, side, windows):
    """Median turn-on error and held sample over the last cycles of each step."""
    gate, held = SIDES[side]
    events = turn_on_errors(t, signals["ac"], signals[gate], signals["vout"], side)
    points = []
    for begin, end, level in windows:
        if (end - begin) * F0 < SETTLE_CYCLES + MEASURE_CYCLES - 0.02:
            raise OnSampleError(f"step {level:+.0f} lasts {(end - begin) * F0:.2f} cycles, fewer "
                                f"than {SETTLE_CYCLES + MEASURE_CYCLES}")
        span = end - MEASURE_CYCLES / F0, end
        values = cycle_medians(t, signals[held], span[0] * F0, MEASURE_CYCLES)
        if values.max() - values.min() > HOLD_SPREAD:
            raise OnSampleError(f"M{side.upper()} step {level:+.0f}: held sample still moves "
                                f"{(values.max() - values.min()) * 1e3:.1f} mV")
        inside = events[(events[:, 0] >= span[0]) & (events[:, 0] < span[1])]
        if len(inside) != MEASURE_CYCLES:
            raise OnSampleError(f"M{side.upper()} step {level:+.0f}: {len(inside)} turn-ons in "
                                f"{MEASURE_CYCLES} cycles")
        if np.isnan(inside[:, 1]).any():
            raise OnSampleError(f"M{side.upper()} step {level:+.0f}: ac never reaches its "
                                f"reference in some cycle")
        points.append((level, float(np.median(inside[:, 1])), float(np.median(values))))
    return points


def zero_crossings(points):
    """Turn-on errors where the held sample changes sign between neighbouring steps."""
    points = sorted(points)
    found = []
    for (_, error_a, held_a), (_, error_b, held_b) in zip(points[:-1], points[1:]):
        if held_a == 0:
            found.append(error_a)
        elif held_a * held_b < 0:
            found.append(error_a + (error_b - error_a) * held_a / (held_a - held_b))
    if points and points[-1][2] == 0:
        found.append(points[-1][1])
    return found


# Record

def load(path):
    plot = rawfile.read_first(path)
    signals = {name: plot.get(name) for name in SIGNALS}
    if np.iscomplexobj(signals["time"]):
        raise rawfile.RawError(f"{path}: complex data, not a transient")
    return signals


def measure_record(signals):
    t = signals["time"]
    windows = step_windows(t, signals["lock"], signals["step"])
    if len(windows) < 2:
        raise OnSampleError(f"{len(windows)} steps after the lock, too few")
    note(f"{len(windows)} steps from {windows[0][0] * 1e6:.3f} us")
    figures = {}
    for side in SIDES:
        points = step_points(t, signals, side, windows)
        for level, error, held in points:
            note(f"M{side.upper()} step {level:+.0f}: turn-on {error * 1e9:+.3f} ns, "
                 f"held sample {held * 1e3:+.2f} mV")
        crossings = zero_crossings(points)
        if not crossings:
            raise OnSampleError(f"M{side.upper()}: held sample keeps one sign over the steps")
        if len(crossings) > 1:
            note(f"M{side.upper()}: held sample changes sign {len(crossings)} times, the worst is kept")
        errors = [point[1] for point in points]
        figures[f"on_zero_{side}_ns"] = max(crossings, key=abs) * 1e9
        figures[f"on_early_{side}_ns"] = max(errors) * 1e9
        figures[f"on_late_{side}_ns"] = min(errors) * 1e9
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        note("SIGNOFF_DIR is not set")
        return 1
    path = pathlib.Path(folder) / "onsample.raw"
    note(f"reading {path}")
    try:
        signals = load(path)
        note(f"{len(signals['time'])} points to {signals['time'][-1] * 1e6:.4f} us")
        figures = measure_record(signals)
    except (OSError, rawfile.RawError, OnSampleError) as error:
        note(f"no figures: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
