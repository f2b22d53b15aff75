"""Turn-on error and slope of each switch closure"""

import numpy as np

from .measure import F0, transitions

GATE_LEAD = 1e-9
SEARCH_SPAN = 40e-9
FIT_SPAN = 20e-9
PAST_REFERENCE = 30e-3


def gate_ons(t, gate, vout, side):
    """Instants where a gate turns its switch on, at half of vout."""
    d = gate - vout / 2 if side == "n" else vout / 2 - gate
    ons, _ = transitions(t, d)
    return ons


def reference_crossing(t, approach, t_gate):
    """(instant, slope) where approach (ac's distance past its reference) would reach zero.

    The run-up ends before the gate rises and before ac has gone PAST_REFERENCE beyond the
    reference, where a body diode or the switch starts to bend it. Until then ac follows the
    tank, so a sinusoid at f0 is fitted to it; a parabola would be off by a quarter of a
    nanosecond when it reaches 3 ns forward. Returns None where the run-up gives no crossing.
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
    omega = 2 * np.pi * F0
    x = omega * (t[inside] - t_end)
    rows = np.column_stack([np.ones_like(x), np.cos(x), np.sin(x)])
    (offset, c, s), *_ = np.linalg.lstsq(rows, approach[inside], rcond=None)
    radius, phase = np.hypot(c, s), np.arctan2(s, c)
    if radius == 0 or abs(offset) > radius:
        return None
    spread = np.arccos(-offset / radius)
    roots = phase + np.array([spread, -spread])
    rising = roots[-radius * np.sin(roots - phase) > 0]
    rising = (rising + np.pi) % (2 * np.pi) - np.pi
    near = rising[np.abs(rising) < omega * FIT_SPAN]
    if not len(near):
        return None
    root = near[np.argmin(np.abs(near))]
    return t_end + root / omega, float(-radius * omega * np.sin(root - phase))


def turn_on_events(t, ac, gate, vout, side):
    """(t_gate, error, slope) of every turn-on; error = t_reference - t_gate, positive early.

    slope is how fast ac approaches its reference there (V/s). Both are nan where the run-up
    gives no crossing.
    """
    approach = -ac if side == "n" else ac - vout
    events = []
    for t_gate in gate_ons(t, gate, vout, side):
        crossing = reference_crossing(t, approach, t_gate)
        if crossing is None:
            events.append((t_gate, np.nan, np.nan))
        else:
            events.append((t_gate, crossing[0] - t_gate, crossing[1]))
    return np.array(events).reshape(-1, 3)
