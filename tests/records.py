"""Synthetic doubler records for the measurement tests"""

import math

import numpy as np

F0 = 6.78e6
PERIOD = 1 / F0
NAMES = ["time", "v(ac)", "i(iac)", "v(vout)", "i(iload)", "v(tank)", "v(gn)", "v(gp)",
         "v(ready)", "v(act)", "v(acq)", "v(target)", "v(vok)", "v(rstn)"]


def write_raw(path, columns, names=NAMES, binary=True, title="synthetic record"):
    """Write an ngspice raw file of real transient data."""
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for row, values in enumerate(table):
                handle.write(f" {row}\t{values[0]:.17e}\n".encode())
                for value in values[1:]:
                    handle.write(f"\t{value:.17e}\n".encode())


def irregular_time(t_end, low, high, seed, fine=(), fine_span=0.0, fine_low=0.0, fine_high=0.0):
    """Random steps between low and high, finer within fine_span of each instant in fine."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(t_end / low) + 2)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    parts = [t[t < t_end], [t_end]]
    for centre in fine:
        count = int(2 * fine_span / fine_low) + 2
        local = centre - fine_span + np.cumsum(rng.uniform(fine_low, fine_high, count))
        parts.append(local[(local > centre - fine_span) & (local < centre + fine_span)])
    t = np.unique(np.concatenate(parts))
    return t[(t >= 0) & (t <= t_end)]


def ramp_step(t, at, edge=1e-9):
    """0 to 1 with a linear edge centred on at."""
    return np.clip((t - at) / edge + 0.5, 0.0, 1.0)


def pulse_shape(t, ons, offs, edge=1e-9):
    """Sum of unit pulses, each crossing 0.5 at its on and off instants."""
    shape = np.zeros_like(t)
    for on, off in zip(ons, offs):
        inside = slice(np.searchsorted(t, on - edge), np.searchsorted(t, off + edge))
        shape[inside] += ramp_step(t[inside], on, edge) - ramp_step(t[inside], off, edge)
    return shape


# Turn-off records

def turn_off_record(side, errors, feedthrough=1e-3, decay=0.3e-9, share=0.02, seed=1):
    """One diode conducting once a cycle; errors in s, positive late, negative early.

    The tank current is a half sine of 50 mA peak over 50 ns. After t_off the switch no longer
    carries it, so it charges the node (2 nF) and ac peaks where it passes zero. The pin then
    keeps only a capacitive share of it and the decay of the switch current, plus a gate
    feedthrough pulse of the given peak in the reverse direction, centred on t_off.
    """
    forward = -1.0 if side == "n" else 1.0
    peak, width, node, ron, vout = 50e-3, 50e-9, 2e-9, 1.0, 2.5
    count = len(errors) + 1
    starts = (np.arange(len(errors)) + 0.2) * PERIOD
    zeros = starts + width
    offs = zeros + np.asarray(errors)
    t = irregular_time(count * PERIOD, 0.05e-9, 0.25e-9, seed)

    ac = np.full_like(t, vout if side == "p" else 0.0)
    iac = np.zeros_like(t)
    for start, zero, off in zip(starts, zeros, offs):
        # Tank current from turn-on, continuing into the reverse lobe
        lobe = (t >= start) & (t < start + 2 * width)
        tank = np.where(lobe, forward * peak * np.sin(math.pi * (t - start) / width), 0.0)
        during = (t >= start) & (t < off)
        after = (t >= off) & (t < start + 2 * width)

        # Pin current and ac during and after conduction
        at_off = forward * peak * math.sin(math.pi * (off - start) / width)
        iac[during] = tank[during]
        iac[after] = at_off * np.exp(-(t[after] - off) / decay) + share * tank[after]
        iac += -forward * feedthrough * np.exp(-0.5 * ((t - off) / 0.3e-9) ** 2)
        base = vout if side == "p" else 0.0
        ac[during] = base + ron * tank[during]
        charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (tank[1:] + tank[:-1]) / 2)])
        ac[after] = base + ron * at_off + (charge[after] - np.interp(off, t, charge)) / node

    shape = pulse_shape(t, starts, offs)
    gate = vout * shape if side == "n" else vout * (1 - shape)
    return t, gate, np.full_like(t, vout), ac, iac, offs, zeros


# Whole record

def doubler_record(errors_n=None, errors_p=None, rl=500.0, efficiency=0.85, phase=0.3,
                   end_cycle=445.0, seed=7):
    """Cold start, Ready at cycle 100.3, then holds at 1.7, 1.5 and 1.2 V joined by ramps."""
    errors_n = errors_n or {}
    errors_p = errors_p or {}
    t_vok, t_release = 12.3 * PERIOD, 18.3 * PERIOD
    t_act, t_acq, t_ready = 20.3 * PERIOD, 36.3 * PERIOD, 100.3 * PERIOD
    corners = [(0.0, 1.7), (200.0, 1.7), (220.0, 1.5), (320.0, 1.5), (340.0, 1.2), (end_cycle, 1.2)]

    # Gate turn-offs against the pin current's zeros, from the first cycle after act
    cycles = np.arange(21, int(end_cycle) - 1)
    zeros_n = (cycles + phase / (2 * math.pi)) / F0
    zeros_p = (cycles + 0.5 + phase / (2 * math.pi)) / F0
    offs_n = zeros_n + np.array([errors_n.get(k, 1.0e-9) for k in cycles])
    offs_p = zeros_p + np.array([errors_p.get(k, 0.5e-9) for k in cycles])
    t_end = end_cycle * PERIOD
    t = irregular_time(t_end, 0.8e-9, 2.2e-9, seed, fine=np.concatenate([offs_n, offs_p]),
                       fine_span=6e-9, fine_low=0.05e-9, fine_high=0.15e-9)

    # Target, tank and vout lagging 1.8 times the target
    target = np.interp(t * F0, [c for c, _ in corners], [v for _, v in corners])
    tank = target * np.sin(2 * math.pi * F0 * t + 0.7)
    vout = np.empty_like(t)
    vout[0] = 0.0
    gain = 1 - np.exp(-np.diff(t) / (8 * PERIOD))
    goal = 1.8 * target
    for index in range(1, len(t)):
        vout[index] = vout[index - 1] + (goal[index] - vout[index - 1]) * gain[index - 1]

    # Load, ac and pin current for the wanted efficiency
    iload = np.where(t >= t_ready, vout / rl, 0.0)
    wt = 2 * math.pi * F0 * t
    ac = vout / 2 * (1 - np.cos(wt))
    iac = 4 * vout / (rl * efficiency * math.sin(phase)) * np.sin(wt - phase)

    # Gates and logic
    gn = vout * pulse_shape(t, zeros_n - 50e-9, offs_n)
    gp = vout * (1 - pulse_shape(t, zeros_p - 50e-9, offs_p))
    act = vout * ramp_step(t, t_act)
    acq = vout * ramp_step(t, t_acq)
    ready = vout * ramp_step(t, t_ready)
    vok = vout * ramp_step(t, t_vok)
    rstn = 1.8 * ramp_step(t, t_release)
    return {"time": t, "v(ac)": ac, "i(iac)": iac, "v(vout)": vout, "i(iload)": iload,
            "v(tank)": tank, "v(gn)": gn, "v(gp)": gp, "v(ready)": ready, "v(act)": act,
            "v(acq)": acq, "v(target)": target, "v(vok)": vok, "v(rstn)": rstn}
