"""Turn-on sample against turn-on error"""

import os
import pathlib
import sys

import numpy as np

from . import rawfile
from .loop import cycle_medians
from .measure import F0, cycle_amplitudes, transitions
from .turnon import turn_on_events

SIDES = {"n": ("gn", "on_n"), "p": ("gp", "on_p")}
SIGNALS = ["time", "ac", "tank", "vout", "gn", "gp", "lock", "step", "on_n", "on_p"]
SETTLE_CYCLES = 9
MEASURE_CYCLES = 3

# A held sample counts as settled once it moves less than this much turn-on error (s) over
# the measured cycles, taken at ac's own slope there, or less than this share of itself. Far
# from zero only the sample's sign counts, so a slow creep of the tank there is allowed.
HOLD_BAND = 0.1e-9
HOLD_SHARE = 0.05


class OnSampleError(Exception):
    pass


def note(text):
    print(f"onsample: {text}", file=sys.stderr, flush=True)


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
    events = turn_on_events(t, signals["ac"], signals[gate], signals["vout"], side)
    points = []
    for begin, end, level in windows:
        if (end - begin) * F0 < SETTLE_CYCLES + MEASURE_CYCLES - 0.02:
            raise OnSampleError(f"step {level:+.0f} lasts {(end - begin) * F0:.2f} cycles, fewer "
                                f"than {SETTLE_CYCLES + MEASURE_CYCLES}")
        span = end - MEASURE_CYCLES / F0, end
        inside = events[(events[:, 0] >= span[0]) & (events[:, 0] < span[1])]
        if len(inside) != MEASURE_CYCLES:
            raise OnSampleError(f"M{side.upper()} step {level:+.0f}: {len(inside)} turn-ons in "
                                f"{MEASURE_CYCLES} cycles")
        if np.isnan(inside[:, 1]).any():
            raise OnSampleError(f"M{side.upper()} step {level:+.0f}: ac never reaches its "
                                f"reference in some cycle")

        # Check the hold against the band, in turn-on error at this step's slope
        slope = float(np.median(inside[:, 2]))
        values = cycle_medians(t, signals[held], span[0] * F0, MEASURE_CYCLES)
        timed, shared = HOLD_BAND * slope, HOLD_SHARE * np.abs(values).min()
        spread = values.max() - values.min()
        if spread > max(timed, shared):
            raise OnSampleError(f"M{side.upper()} step {level:+.0f}: held sample still moves "
                                f"{spread * 1e3:.1f} mV, more than {timed * 1e3:.1f} mV "
                                f"({HOLD_BAND * 1e9:.2f} ns at {slope * 1e-6:.0f} mV/ns) and "
                                f"{shared * 1e3:.1f} mV ({HOLD_SHARE:.0%} of the sample)")
        points.append((level, float(np.median(inside[:, 1])), float(np.median(values)), slope))
    return points


def zero_crossings(points):
    """Turn-on errors where the held sample changes sign between neighbouring steps."""
    points = sorted(points)
    found = []
    for (_, error_a, held_a, *_), (_, error_b, held_b, *_) in zip(points[:-1], points[1:]):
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

    # Log the tank's amplitude over the steps
    first, last = int(np.ceil(windows[0][0] * F0)), int(np.floor(windows[-1][1] * F0))
    if last > first:
        swing = cycle_amplitudes(t, signals["tank"], first, last - first)
        note(f"tank amplitude {swing.min():.3f} to {swing.max():.3f} V over the steps")

    # Measure each side on its own, so that one side's unsettled step leaves the other's figures
    figures = {}
    for side in SIDES:
        try:
            figures.update(side_figures(t, signals, side, windows))
        except OnSampleError as error:
            note(f"M{side.upper()} not measured: {error}")
    if not figures:
        raise OnSampleError("neither side gave a figure")
    return figures


def side_figures(t, signals, side, windows):
    """Turn-on error at the held sample's zero, and at the steps' ends, of one side."""
    figures = {}
    points = step_points(t, signals, side, windows)
    for level, error, held, slope in points:
        note(f"M{side.upper()} step {level:+.0f}: turn-on {error * 1e9:+.3f} ns, "
             f"held sample {held * 1e3:+.2f} mV, slope {slope * 1e-6:.0f} mV/ns")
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
