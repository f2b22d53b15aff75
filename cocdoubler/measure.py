"""Doubler record measurements"""

import math

import numpy as np

F0 = 6.78e6
CO = 10e-9

# A logic output counts as high above half of vout and above 1 V. While vout is below the 5 V
# devices' thresholds nothing drives the outputs, and they float at about half of vout: the typical
# run with a faster receive link read act, acq and ready at 0.2 to 0.4 V, with vout at 0.4 to 0.8 V.
LOGIC_FLOOR = 1.0
HOLD_TOLERANCE = 1e-3
WINDOW_CYCLES = 20
SETTLE_CYCLES = 10
SETTLE_SPAN = 5e-3
ENERGY_SHARE = 0.01
SEARCH_LIMIT = 30e-9
SETTLED_TIME = 3e-9


class MeasureError(Exception):
    pass


# Edges and crossings

def transitions(t, d):
    """Times where d turns positive and where it stops being positive, interpolated."""
    positive = d > 0
    change = np.flatnonzero(positive[1:] != positive[:-1])
    times = t[change] - d[change] * (t[change + 1] - t[change]) / (d[change + 1] - d[change])
    rising = positive[change + 1]
    return times[rising], times[~rising]


def logic_rises(t, y, vout):
    # Hold the threshold at LOGIC_FLOOR or more, so that an unpowered controller gives no edge
    rises, _ = transitions(t, y - np.maximum(vout / 2, LOGIC_FLOOR))
    return rises


def gate_pulses(t, gate, vout, on_high):
    """(t_on, t_off) of every whole pulse of a gate, threshold at half of vout."""
    d = gate - vout / 2 if on_high else vout / 2 - gate
    ons, offs = transitions(t, d)
    if len(offs) and (not len(ons) or offs[0] < ons[0]):
        offs = offs[1:]
    count = min(len(ons), len(offs))
    return np.column_stack([ons[:count], offs[:count]])


# Cycles and integrals

def integral_at(t, y, points):
    """Trapezoid integral of y from t[0] to each point."""
    points = np.asarray(points, dtype=float)
    if np.any(points < t[0]) or np.any(points > t[-1]):
        raise MeasureError("integration limit outside the record")
    steps = np.diff(t)
    running = np.concatenate([[0.0], np.cumsum(steps * (y[1:] + y[:-1]) / 2)])
    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, len(t) - 2)
    part = points - t[index]
    width = steps[index]
    slope = np.divide(y[index + 1] - y[index], width, out=np.zeros_like(part), where=width > 0)
    return running[index] + part * (2 * y[index] + slope * part) / 2


def cycle_edges(first, count):
    return (first + np.arange(count + 1)) / F0


def cycle_means(t, y, first, count):
    return np.diff(integral_at(t, y, cycle_edges(first, count))) * F0


def whole_cycles(t_begin, t_end):
    """First whole cycle inside [t_begin, t_end] and the number of them."""
    first = math.ceil(t_begin * F0 - 1e-9)
    last = math.floor(t_end * F0 + 1e-9)
    return first, max(last - first, 0)


def cycle_amplitudes(t, y, first, count):
    """Half peak-to-peak of y in each cycle."""
    edges = cycle_edges(first, count)
    ends = np.interp(edges, t, y)
    bounds = np.searchsorted(t, edges)
    result = np.empty(count)
    for k in range(count):
        inside = y[bounds[k]:bounds[k + 1]]
        top = max(ends[k], ends[k + 1], inside.max(initial=-np.inf))
        bottom = min(ends[k], ends[k + 1], inside.min(initial=np.inf))
        result[k] = (top - bottom) / 2
    return result


def conducting_cycles(pulses):
    """Cycle index of every pulse, taken at its turn-off."""
    return np.floor(pulses[:, 1] * F0).astype(int)


# Power

def pce(t, vout, iload, ac, iac, first, count):
    """Load power over the power into the ac pin, in %, over whole cycles."""
    edges = cycle_edges(first, count)[[0, -1]]
    output = np.diff(integral_at(t, vout * iload, edges))[0]
    supplied = np.diff(integral_at(t, ac * iac, edges))[0]
    if supplied <= 0:
        raise MeasureError(f"input power is not positive ({supplied * F0 / count:.3e} W)")
    return 100 * output / supplied


# Sequence

def sequence_times(t, act, acq, ready, vout):
    """Rising instants of act, acq and ready for the first Ready."""
    ready_rises = logic_rises(t, ready, vout)
    if not len(ready_rises):
        raise MeasureError("ready never rises")
    t_ready = ready_rises[0]
    acq_rises = logic_rises(t, acq, vout)
    acq_rises = acq_rises[acq_rises <= t_ready]
    if not len(acq_rises):
        raise MeasureError("acq does not rise before ready")
    t_acq = acq_rises[-1]
    act_rises = logic_rises(t, act, vout)
    act_rises = act_rises[act_rises <= t_acq]
    if not len(act_rises):
        raise MeasureError("act does not rise before acq")
    return act_rises[-1], t_acq, t_ready


def phase_lengths(t_act, t_acq, t_ready):
    """ACTIVE and ACQUIRE lengths in cycles."""
    return (t_acq - t_act) * F0, (t_ready - t_acq) * F0


# Windows

def holds(t, target, level, after):
    """Intervals where target sits at level, cut to begin no earlier than after."""
    d = HOLD_TOLERANCE - np.abs(target - level)
    begins, ends = transitions(t, d)
    if d[0] > 0:
        begins = np.concatenate([[t[0]], begins])
    if d[-1] > 0:
        ends = np.concatenate([ends, [t[-1]]])
    spans = [(max(b, after), e) for b, e in zip(begins, ends) if e > after]
    return spans


class Window:
    def __init__(self, first, t, vout, iload, tank, ac, iac):
        self.first = first
        self.start = first / F0
        self.pce = pce(t, vout, iload, ac, iac, first, WINDOW_CYCLES)
        self.vout = cycle_means(t, vout, first, WINDOW_CYCLES).mean()
        self.amplitude = cycle_amplitudes(t, tank, first, WINDOW_CYCLES).mean()
        self.vcr = self.vout / self.amplitude


def find_window(t, vout, iload, conducting_n, conducting_p, span):
    """First window in a hold that passes the settling rule, or a reason for none."""
    first, count = whole_cycles(*span)
    if count < SETTLE_CYCLES + WINDOW_CYCLES:
        return None, f"hold has {count} whole cycles, fewer than {SETTLE_CYCLES + WINDOW_CYCLES}"

    # Per-cycle figures over the hold
    means = cycle_means(t, vout, first, count)
    energy = np.diff(integral_at(t, vout * iload, cycle_edges(first, count)))
    cycles = first + np.arange(count)
    both = np.isin(cycles, conducting_n) & np.isin(cycles, conducting_p)
    boundary = np.interp(cycle_edges(first, count), t, vout)

    # Slide until every rule holds
    rejected = {"drift": 0, "conduction": 0, "energy": 0}
    for offset in range(SETTLE_CYCLES, count - WINDOW_CYCLES + 1):
        settle = means[offset - SETTLE_CYCLES:offset]
        if settle.max() - settle.min() >= SETTLE_SPAN:
            rejected["drift"] += 1
            continue
        if not both[offset - SETTLE_CYCLES:offset + WINDOW_CYCLES].all():
            rejected["conduction"] += 1
            continue
        stored = 0.5 * CO * (boundary[offset + WINDOW_CYCLES] ** 2 - boundary[offset] ** 2)
        delivered = energy[offset:offset + WINDOW_CYCLES].sum()
        if not abs(stored) < ENERGY_SHARE * delivered:
            rejected["energy"] += 1
            continue
        return first + offset, None
    reasons = ", ".join(f"{value} by {key}" for key, value in rejected.items() if value)
    return None, f"no window in {count} cycles (candidates rejected: {reasons or 'none'})"


# Turn-off error

def turn_off_errors(t, gate, vout, ac, iac, side, after):
    """|t_off - t_zero| of every pulse of one diode that turns off after the given instant (nan if cut off)."""
    on_high = side == "n"
    forward = -1.0 if side == "n" else 1.0
    pulses = gate_pulses(t, gate, vout, on_high)
    pulses = pulses[pulses[:, 1] > after]
    errors = np.full(len(pulses), np.nan)
    kinds = []
    for index, (t_on, t_off) in enumerate(pulses):
        t_leave = leaving_time(t, gate, vout, on_high, t_on, t_off)
        t_zero, kind = zero_current(t, ac, forward * iac, forward, t_on, t_leave, t_off)
        if t_zero is not None:
            errors[index] = abs(t_off - t_zero)
        kinds.append(kind)
    return errors, kinds, pulses


def leaving_time(t, gate, vout, on_high, t_on, t_off):
    """Where the gate last leaves 90 % of its on swing before t_off (t_off if it never got there)."""
    inside = slice(np.searchsorted(t, t_on, side="right"), np.searchsorted(t, t_off, side="right"))
    level = 0.9 * vout[inside]
    d = gate[inside] - level if on_high else (vout[inside] - level) - gate[inside]
    _, leaves = transitions(t[inside], d)
    return leaves[-1] if len(leaves) else t_off


def zero_current(t, ac, flow, forward, t_on, t_leave, t_off):
    """t_zero of one conduction; flow is the pin current with the forward sign positive.

    A late turn-off is judged only up to t_leave, where the gate starts to fall, because its
    feedthrough then pulls the pin current the reverse way while the channel still conducts.
    """
    inside = slice(np.searchsorted(t, t_on, side="right"), np.searchsorted(t, t_leave, side="left"))
    times = np.concatenate([[t_on], t[inside], [t_leave]])
    values = np.concatenate([[np.interp(t_on, t, flow)], flow[inside], [np.interp(t_leave, t, flow)]])

    # No forward current at all: the whole pulse is error
    if not np.any(values > 0):
        return t_on, "no forward current"

    # Late: the last sign change before t_leave goes from forward to reverse
    if values[-1] <= 0:
        last = np.flatnonzero(values > 0)[-1]
        a, b = values[last], values[last + 1]
        return times[last] + a * (times[last + 1] - times[last]) / (a - b), "late"

    # Early: extremum of ac after t_off, until the current settles or 30 ns
    t_end = min(t_off + SEARCH_LIMIT, t[-1])
    after = slice(np.searchsorted(t, t_off, side="right"), np.searchsorted(t, t_end, side="right"))
    times = np.concatenate([[t_off], t[after]])
    current = np.concatenate([[np.interp(t_off, t, flow)], flow[after]])
    voltage = forward * np.concatenate([[np.interp(t_off, t, ac)], ac[after]])
    settled = settle_index(times, current)
    if settled is not None:
        times, voltage = times[:settled + 1], voltage[:settled + 1]
    if t_end < t_off + SEARCH_LIMIT and settled is None:
        return None, "record ends before the current settles"
    return peak_time(times, voltage), "early"


def settle_index(times, current):
    """Index where the current has kept the reverse sign (or zero) for 3 ns, if it does."""
    start = None
    for index, value in enumerate(current):
        if value > 0:
            start = None
        elif start is None:
            start = times[index]
        if start is not None and times[index] - start >= SETTLED_TIME:
            return index
    return None


def peak_time(times, values):
    """Time of the largest value, refined by a parabola through its neighbours."""
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        return times[index]
    x = (times[index - 1:index + 2] - times[index]) * 1e9
    y = values[index - 1:index + 2]
    a, b, _ = np.polyfit(x, y, 2)
    if a >= 0:
        return times[index]
    return times[index] + float(np.clip(-b / (2 * a), x[0], x[2])) * 1e-9
