"""Whole-circuit figures from the doubler record"""

import os
import pathlib
import sys

import numpy as np

from . import measure, rawfile
from .measure import F0, MeasureError

SIGNALS = ["time", "ac", "iac", "vout", "iload", "tank", "gn", "gp", "ready", "act", "acq", "target",
           "vok", "rstn"]
LEVELS = [("17", 1.7), ("15", 1.5), ("12", 1.2)]
MINIMUM_CYCLES = 10


def figure_names():
    names = ["vok_us", "release_us", "act_us", "acq_us", "ready_us", "active_cycles",
             "acquire_cycles"]
    for tag, _ in LEVELS:
        names += [f"pce{tag}_pct", f"vout{tag}_v", f"vcr{tag}", f"amp{tag}_v", f"open{tag}_us"]
    return names + ["toff_n_ns", "toff_p_ns"]


def note(text):
    print(f"doubler: {text}", file=sys.stderr, flush=True)


def load(path):
    plot = rawfile.read_first(path)
    signals = {name: plot.get(name) for name in SIGNALS}
    if np.iscomplexobj(signals["time"]):
        raise rawfile.RawError(f"{path}: complex data, not a transient")
    span = signals["time"][-1] - signals["time"][0]
    if span * F0 < MINIMUM_CYCLES:
        raise rawfile.RawError(f"{path}: record too short ({span * 1e6:.3f} us)")
    return signals


def measure_record(s):
    """Every figure that can be taken, and the reason for each that cannot."""
    t = s["time"]
    figures = {}
    missing = {}

    # Sequence
    try:
        t_act, t_acq, t_ready = measure.sequence_times(t, s["act"], s["acq"], s["ready"], s["vout"])
    except MeasureError as error:
        for name in figure_names():
            missing[name] = str(error)
        return figures, missing
    note(f"act {t_act * 1e6:.4f} us, acq {t_acq * 1e6:.4f} us, ready {t_ready * 1e6:.4f} us")
    figures["act_us"], figures["acq_us"], figures["ready_us"] = t_act * 1e6, t_acq * 1e6, t_ready * 1e6

    # Ready's parts: vok after the passive charge, then the sequencer's reset release
    for name, signal in (("vok_us", "vok"), ("release_us", "rstn")):
        rises = measure.logic_rises(t, s[signal], s["vout"])
        rises = rises[rises <= t_act]
        if len(rises):
            figures[name] = rises[-1] * 1e6
        else:
            missing[name] = f"{signal} does not rise before act"
    figures["active_cycles"], figures["acquire_cycles"] = measure.phase_lengths(t_act, t_acq, t_ready)

    # Conducting cycles of both diodes
    pulses_n = measure.gate_pulses(t, s["gn"], s["vout"], on_high=True)
    pulses_p = measure.gate_pulses(t, s["gp"], s["vout"], on_high=False)
    cycles_n = measure.conducting_cycles(pulses_n)
    cycles_p = measure.conducting_cycles(pulses_p)

    # Windows in the holds
    locked = None
    for tag, level in LEVELS:
        names = [f"pce{tag}_pct", f"vout{tag}_v", f"vcr{tag}", f"amp{tag}_v", f"open{tag}_us"]
        spans = measure.holds(t, s["target"], level, t_ready)
        if not spans:
            for name in names:
                missing[name] = f"no hold at {level} V after Ready"
            continue
        span = spans[0]
        note(f"hold {level} V from {span[0] * 1e6:.4f} to {span[1] * 1e6:.4f} us")
        first, reason = measure.find_window(t, s["vout"], s["iload"], cycles_n, cycles_p, span)
        if first is None:
            for name in names:
                missing[name] = f"{level} V: {reason}"
            continue
        try:
            window = measure.Window(first, t, s["vout"], s["iload"], s["tank"], s["ac"], s["iac"])
        except MeasureError as error:
            for name in names:
                missing[name] = f"{level} V: {error}"
            continue
        note(f"window {level} V opens at cycle {first} ({window.start * 1e6:.4f} us)")
        if locked is None:
            locked = window.start
        figures.update(zip(names, [window.pce, window.vout, window.vcr, window.amplitude,
                                   (window.start - span[0]) * 1e6]))

    # Turn-off error after lock
    # The loops lock again after the load is switched in at Ready, so the first settled window
    # under load marks the lock; every conduction after it counts, in holds and ramps alike.
    for side, gate in (("n", "gn"), ("p", "gp")):
        name = f"toff_{side}_ns"
        if locked is None:
            missing[name] = "no settled window under load, so no lock to measure from"
            continue
        errors, kinds, pulses = measure.turn_off_errors(t, s[gate], s["vout"], s["ac"], s["iac"],
                                                         side, locked)
        measured = ~np.isnan(errors)
        counts = {kind: kinds.count(kind) for kind in sorted(set(kinds))}
        note(f"M{side.upper()}: {measured.sum()} conducting cycles measured of {len(pulses)} "
             f"({', '.join(f'{value} {key}' for key, value in counts.items())})")
        if not measured.any():
            missing[name] = f"M{side.upper()} has no measured conduction after lock"
            continue
        worst = int(np.nanargmax(errors))
        note(f"M{side.upper()} worst at {pulses[worst, 1] * 1e6:.4f} us ({kinds[worst]})")
        figures[name] = errors[worst] * 1e9

    return figures, missing


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        note("SIGNOFF_DIR is not set")
        return 1
    path = pathlib.Path(folder) / "doubler.raw"
    note(f"reading {path}")
    try:
        signals = load(path)
    except (OSError, rawfile.RawError) as error:
        note(f"no usable record: {error}")
        return 1
    note(f"{len(signals['time'])} points to {signals['time'][-1] * 1e6:.4f} us")

    figures, missing = measure_record(signals)
    for name in figure_names():
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
        else:
            note(f"{name} not measured: {missing.get(name, 'unknown reason')}")
    # A figure that could not be taken is left unprinted, so every row that needs it fails as not
    # measured; the run's other figures still stand. No figure at all is a failed run.
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main())
