"""Doubler model"""

import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from . import rawfile
from .measure import MeasureError, transitions

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# Receive link, as in the benches
F0 = 6.78e6
OMEGA = 2 * math.pi * F0
L2 = 1e-6
Q_TANK = 30
CPIN = 4e-12
C2 = 1 / (OMEGA ** 2 * L2) - CPIN
RP = Q_TANK * OMEGA * L2
RLINK = 500
CS = 47e-9
CO = 10e-9
CAC = 1 / (1 / (C2 + CPIN) + 1 / CS)

# Samplers: 0.5 pF on each side of a differential sample
C_SAMPLE = 0.5e-12
BOLTZMANN = 1.380649e-23

# Operating range and figures
PCE_AMPLITUDES = {"pce15_pct": 1.5, "pce17_pct": 1.7}
SUPPLIES = (2.1, 2.7, 3.3)
TURN_OFF_LIMIT = 3e-9
MODEL_SAMPLES = 1000
MODEL_SEED = 20261224
MISMATCH_SEEDS = tuple(range(1, 9))
# A worst cycle's turn-off error is the lock point plus this many sigma of jitter
JITTER_SIGMAS = 3

# Conduction solver
STEPS_PER_CYCLE = 400
SETTLE_SPAN = 2e-4
AMPLITUDE_TOLERANCE = 2e-3
MAX_CYCLES = 1500

# Turn-off sample bench: gate input falls at each of these, the current's zero at T_ZERO
T_ZERO = 30e-9
INPUT_FALLS = (26e-9, 29e-9, 32e-9)
LINEAR_RESIDUAL = 2e-3

LOG_ERRORS = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix", re.IGNORECASE)


class ModelError(MeasureError):
    pass


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Tank and conduction

def expm(a):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    norm = np.max(np.sum(np.abs(a), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = a / 2 ** squarings
    result = np.eye(len(a))
    term = np.eye(len(a))
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def tank_matrices(load, ron_n, ron_p, drive, extra_current, step):
    """Transition matrices of the tank and doubler over one step, for each switch state.

    State z = [v_tank, i_L2, v_Cs, vout, sin wt, cos wt, 1], with ac = v_tank - v_Cs:
      C2 dv_tank/dt = drive sin wt - i_L2 - v_tank (1/Rp + 1/Rlink) - i_ac
      L2 di_L2/dt = v_tank
      Cs dv_Cs/dt = i_ac
      Co dvout/dt = i_MP - vout/RL - extra_current
    where i_ac = ac/Ron_n while MN conducts, (ac - vout)/Ron_p while MP conducts, else 0.
    """
    matrices = {}
    for state in ("off", "n", "p"):
        a = np.zeros((7, 7))
        a[0, 4] = drive / C2
        a[0, 1] = -1 / C2
        a[0, 0] = -(1 / RP + 1 / RLINK) / C2
        a[1, 0] = 1 / L2
        a[3, 3] = -1 / (load * CO)
        a[3, 6] = -extra_current / CO
        a[4, 5] = OMEGA
        a[5, 4] = -OMEGA
        if state == "n":
            conductance = np.array([1, 0, -1, 0, 0, 0, 0]) / ron_n
        elif state == "p":
            conductance = np.array([1, 0, -1, -1, 0, 0, 0]) / ron_p
        else:
            conductance = np.zeros(7)
        a[0] -= conductance / C2
        a[2] += conductance / CS
        if state == "p":
            a[3] += conductance / CO
        matrices[state] = expm(a * step)
    return matrices


def switch_state(z):
    """The switch that conducts, as ideal diodes would: MN below vss, MP above vout."""
    ac = z[0] - z[2]
    if ac < 0:
        return "n"
    if ac > z[3]:
        return "p"
    return "off"


def run_cycles(z, matrices, cycles):
    """Step the tank for whole cycles, recording ac, the current into ac and the switch state."""
    count = cycles * STEPS_PER_CYCLE
    record = np.empty((count, 4))
    states = np.empty(count, dtype="<U3")
    for index in range(count):
        state = switch_state(z)
        z = matrices[state] @ z
        states[index] = state
        record[index] = z[0], z[0] - z[2], z[3], 0.0
    return z, record, states


def conduction(amplitude, load, ron_n, ron_p, extra_current):
    """Periodic steady state of the tank and the doubler, with the drive that holds the tank's
    half peak-to-peak voltage at the amplitude, as the link's control does."""
    step = 1 / (F0 * STEPS_PER_CYCLE)
    vout = 1.9 * amplitude
    z = np.array([0.0, -amplitude / (OMEGA * L2), -vout / 2, vout, 0.0, 1.0, 1.0])

    # Start from the tank's own loss plus the load's fundamental
    drive = amplitude * (1 / RP + 1 / RLINK) + 2 * vout ** 2 / (load * amplitude)
    tried = []
    for _ in range(12):
        matrices = tank_matrices(load, ron_n, ron_p, drive, extra_current, step)
        cycles = 0
        while True:
            z, record, states = run_cycles(z, matrices, 20)
            cycles += 20
            vouts = record[:, 2].reshape(20, STEPS_PER_CYCLE).mean(axis=1)
            if abs(vouts[-1] - vouts[-11]) < SETTLE_SPAN:
                break
            if cycles > MAX_CYCLES:
                raise ModelError(f"the tank does not settle at {amplitude} V into {load} ohm")
        last = record[-STEPS_PER_CYCLE:]
        held = (last[:, 0].max() - last[:, 0].min()) / 2
        tried.append((drive, held))
        if abs(held / amplitude - 1) < AMPLITUDE_TOLERANCE:
            break
        if len(tried) == 1:
            drive *= amplitude / held
        else:
            (d0, h0), (d1, h1) = tried[-2], tried[-1]
            drive = d1 + (amplitude - h1) * (d1 - d0) / (h1 - h0) if h1 != h0 else d1 * amplitude / h1
    else:
        raise ModelError(f"no drive holds the tank at {amplitude} V into {load} ohm")
    return waveforms(z, matrices, step, load, ron_n, ron_p)


def waveforms(z, matrices, step, load, ron_n, ron_p):
    """Currents, powers and edge slopes over one settled cycle."""
    z, record, states = run_cycles(z, matrices, 1)
    ac = record[:, 1]
    vout = record[:, 2]
    i_n = np.where(states == "n", -ac / ron_n, 0.0)
    i_p = np.where(states == "p", (ac - vout) / ron_p, 0.0)
    i_ac = i_p - i_n
    result = {
        "vout": float(vout.mean()),
        "p_in": float(np.mean(ac * i_ac)),
        "i_out": float(i_p.mean()),
        "i_rms_n": float(np.sqrt(np.mean(i_n ** 2))),
        "i_rms_p": float(np.sqrt(np.mean(i_p ** 2))),
    }

    # Take each switch's edges from its state changes, with the cycle wrapped round
    for side, current, level in (("n", i_n, 0.0), ("p", i_p, vout)):
        on = states == side
        starts = np.flatnonzero(on & ~np.roll(on, 1))
        ends = np.flatnonzero(~on & np.roll(on, 1))
        if len(starts) != 1 or len(ends) != 1:
            raise ModelError(f"switch {side} conducts {len(starts)} times a cycle, not once")
        end, start = ends[0], starts[0]
        result[f"slope_off_{side}"] = float((current[end - 2] - current[end - 1]) / step)
        result[f"slope_current_on_{side}"] = float((current[(start + 1) % len(current)] - current[start]) / step)
        before = ac[start - 2] - ac[start - 1]
        result[f"slope_on_{side}"] = float(abs(before) / step)
        if not (result[f"slope_off_{side}"] > 0 and result[f"slope_on_{side}"] > 0):
            raise ModelError(f"switch {side}: the current does not fall to zero or ac does not approach")
    return result


# Loss terms

def conduction_loss(i_rms, ron):
    """P = Ron * I_rms^2 in a switch."""
    return ron * i_rms ** 2


def edge_charge(slope, delay):
    """Q = S * dt^2 / 2, the charge of a current ramp of slope S over dt."""
    return slope * delay ** 2 / 2


def body_diode_loss(vdiode, slope, delay):
    """P = f * Vd * S dt^2/2, the body diode carrying a ramp over dt (late turn-on, early turn-off)."""
    return F0 * vdiode * edge_charge(slope, max(delay, 0.0))


def reverse_loss(vout, slope, delay):
    """P = f * vout * S dt^2/2: reverse current after the zero, whose charge returns from vout."""
    return F0 * vout * edge_charge(slope, max(delay, 0.0))


def gate_loss(charge_n, charge_p, vout):
    """P = f * (Qg_n + Qg_p) * vout, the drivers' charge each cycle from vout."""
    return F0 * (charge_n + charge_p) * vout


def controller_loss(current, vout):
    """P = Iq * vout."""
    return current * vout


def sample_noise(capacitance, temperature):
    """v = sqrt(2 k T / C), kT/C of a differential sample on two capacitors."""
    return math.sqrt(2 * BOLTZMANN * temperature / capacitance)


def jitter(noise, ac_slope):
    """sigma_t = v_n / (dv_ac/dt), noise on the trip or the held sample read through ac's slope."""
    return noise / ac_slope


# Block runs

def sample_header(folder, header, seed):
    """A copy of the corner's model header that draws mismatch with a given seed. The header
    sets mismatch off and its own seed, and ngspice keeps the first seed that a deck names, so
    a later line cannot change either: the copy rewrites both lines, each found exactly once."""
    text = pathlib.Path(header).read_text()
    for pattern, line in ((r"^\.param MC_MM_SWITCH=\S+[ \t]*$", ".param MC_MM_SWITCH=1"),
                          (r"^\.option seed=\S+[ \t]*$", f".option seed={seed}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise ModelError(f"{header}: {count} lines match {pattern!r}, not one")
    path = folder / f"header-seed{seed}.spice"
    path.write_text(text)
    return path


def compose(folder, name, deck, header, netlist, control, seed=None, extra=""):
    """Deck of a block bench with the models, the cells and any extra text ahead of it and the
    control section after it; with a seed, the models draw that mismatch sample."""
    title, _, body = (BENCHES / deck).read_text().partition("\n")
    if seed is not None:
        header = sample_header(folder, header, seed)
    lines = [title, f".include {header}"]
    lines += [f".include {netlist}", extra, body.rstrip(), "", ".control", "set num_threads=1",
              "set filetype=binary", *control, "rusage time", ".endc", ".end", ""]
    path = folder / name
    path.write_text("\n".join(lines))
    return path


def simulate(deck, outputs):
    """Run ngspice on a deck and refuse the run on any error or missing record."""
    folder = deck.parent
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        ran = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    note(f"{deck.name}: ngspice took {seconds:.1f} s of CPU")
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if ran.returncode != 0:
        errors.append(f"ngspice exited with {ran.returncode}")
    errors += [f"{name} was not written" for name in outputs if not (folder / name).exists()]
    if errors:
        raise ModelError(f"{deck.name} failed: " + "; ".join(errors[:5]))
    return text


def load(path, names):
    """Real vectors of the first plot in a record, each finite."""
    plot = rawfile.read_first(path)
    vectors = {}
    for name in names:
        values = plot.get(name)
        if np.iscomplexobj(values):
            raise ModelError(f"{path.name}: {name} is complex")
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ModelError(f"{path.name}: {name} is empty or not finite")
        vectors[name] = np.asarray(values, dtype=float)
    return vectors


def crossing(t, y, level, after=-np.inf, rising=None):
    """First time after a given one where y crosses a level, in the direction asked for."""
    up, down = transitions(t, y - level)
    times = up if rising else down if rising is not None else np.sort(np.concatenate([up, down]))
    times = times[times > after]
    if times.size == 0:
        raise ModelError(f"no crossing of {level:.4g} after {after:.4g}")
    return float(times[0])


def sweep_trip(sweep, output, half):
    """Input level where a comparator's output crosses half its supply in a DC sweep, once."""
    up, down = transitions(sweep, output - half)
    found = np.concatenate([up, down])
    if found.size != 1:
        raise ModelError(f"the comparator crosses {found.size} times in its sweep, not once")
    return float(found[0])


def zero_crossing(x, y):
    """Where y crosses zero, once, in a sweep over x."""
    up, down = transitions(x, y)
    found = np.concatenate([up, down])
    if found.size != 1:
        raise ModelError(f"{found.size} zero crossings in the sweep, not one")
    return float(found[0])


# Drivers, switches and the controller's current

def driver_control(supplies):
    vectors = "v(in_n) v(in_p) v(vg_n) v(vg_p) v(ac_n) v(ac_p) v(dio_n) v(dio_p) vdn#branch vsp#branch"
    lines = [f"save {vectors}"]
    for index, supply in enumerate(supplies):
        lines += [f"alterparam vsup={supply}", "reset", "tran 20p 300n 0 20p", f"write drv{index}.raw {vectors}"]
    return lines


def controller_control(supplies):
    lines = []
    for index, supply in enumerate(supplies):
        lines += [f"alterparam vsup={supply}", "reset", "op", f"let iq = -i(vctl)", f'echo "iq{index} = $&iq"']
    return lines


def driver_figures(path, supply):
    """On-resistances, gate charge a cycle, delays and body-diode drops."""
    names = ["time", "in_n", "in_p", "vg_n", "vg_p", "ac_n", "ac_p", "dio_n", "dio_p", "i(vdn)", "i(vsp)"]
    r = load(path, names)
    t = r["time"]
    half = supply / 2
    period = 147.5e-9
    first, last = 150e-9, 150e-9 + period
    inside = (t >= first) & (t <= last)
    if t[-1] < last:
        raise ModelError(f"{path.name} ends before its second cycle does")

    # Take the second cycle's edges, 50 % of the input to 50 % of the gate
    rise_n = crossing(t, r["in_n"], half, first, rising=True)
    fall_n = crossing(t, r["in_n"], half, first, rising=False)
    rise_p = crossing(t, r["in_p"], half, first, rising=True)
    fall_p = crossing(t, r["in_p"], half, first, rising=False)
    figures = {
        "delay_off_n": crossing(t, r["vg_n"], half, fall_n, rising=False) - fall_n,
        "delay_off_p": crossing(t, r["vg_p"], half, fall_p, rising=True) - fall_p,
        # the switch conducts once its load carries 1 mA
        "conduct_n": crossing(t, r["ac_n"], 0.49, rise_n, rising=False) - rise_n,
        "conduct_p": crossing(t, r["ac_p"], supply + 0.49, rise_p, rising=False) - rise_p,
    }

    # Take Ron late in the on-time, through the 10 ohm load
    ac_n = float(np.interp(177e-9, t, r["ac_n"]))
    ac_p = float(np.interp(177e-9, t, r["ac_p"]))
    figures["ron_n"] = ac_n / ((0.5 - ac_n) / 10)
    figures["ron_p"] = (ac_p - supply) / ((supply + 0.5 - ac_p) / 10)

    # Take the gate charge a cycle from each driver's supply
    figures["qg_n"] = -np.trapezoid(r["i(vdn)"][inside], t[inside])
    figures["qg_p"] = np.trapezoid(r["i(vsp)"][inside], t[inside])
    figures["vdiode_n"] = -float(r["dio_n"][-1])
    figures["vdiode_p"] = float(r["dio_p"][-1]) - supply
    for name, value in figures.items():
        if not (np.isfinite(value) and value > 0):
            raise ModelError(f"{path.name}: {name} = {value:.4g}, not a positive figure")
    return figures


def interpolate_supply(table, vout):
    """Driver figures at a supply, linear between the supplies run."""
    supplies = sorted(table)
    return {name: float(np.interp(vout, supplies, [table[s][name] for s in supplies]))
            for name in table[supplies[0]]}


# Turn-off sample and turn-on lead

def timing_control(cases):
    vectors = ("v(acn) v(acp) v(gn) v(gp) v(xcn.soff) v(xcp.soff) v(acrn) v(acrp) v(xrn.son) v(xrp.son) "
               "v(outrn) v(outrp) v(xrn.cmp) v(xrp.cmp) v(vdd)")
    lines = [f"save {vectors}"]
    for index, case in enumerate(cases):
        lines += [f"alterparam vsup={case['vout']:.4f}",
                  f"alterparam slope_n={case['slope_off_n']:.6g}",
                  f"alterparam slope_p={case['slope_off_p']:.6g}",
                  f"alterparam slope_on_n={case['slope_on_n']:.6g}",
                  f"alterparam slope_on_p={case['slope_on_p']:.6g}",
                  ]
        for fall, time in enumerate(INPUT_FALLS):
            lines += [f"alterparam tin_n={time:.4g}", f"alterparam tin_p={time:.4g}", "reset",
                      "tran 20p 40n 0 20p", f"write case{index}-off{fall}.raw {vectors}"]
    return lines


def held_sample(record, side, supply):
    """Gate's half-swing time against the current's zero, and v(ac) against its reference where
    the turn-off sample opens."""
    t = record["time"]
    gate = record[f"g{side}"]
    if side == "n":
        t_gate = crossing(t, gate, supply / 2, 2e-9, rising=False)
        reference = 0.0
    else:
        t_gate = crossing(t, gate, supply / 2, 2e-9, rising=True)
        reference = supply
    t_sample = crossing(t, record[f"xc{side}.soff"], supply / 2, t_gate - 2e-9, rising=False)
    return t_gate - T_ZERO, float(np.interp(t_sample, t, record[f"ac{side}"])) - reference, t_sample - t_gate


def sample_line(shifts, held):
    """Held sample against the gate's shift, v = a + b dt, fitted over the shifts run."""
    shifts = np.asarray(shifts)
    held = np.asarray(held)
    b, a = np.polyfit(shifts, held, 1)
    residual = float(np.max(np.abs(held - (a + b * shifts))))
    if not residual < LINEAR_RESIDUAL:
        raise ModelError(f"the held sample is not linear in the gate's shift (residual {residual * 1e3:.2f} mV)")
    if b == 0:
        raise ModelError("the held sample does not move with the gate's shift")
    return float(a), float(b)


def lock_error(line, offset):
    """Turn-off error where the loop holds the sample at its amplifier's offset: dt = (Vos - a) / b."""
    a, b = line
    return (offset - a) / b


def timing_figures(folder, index, supply):
    figures = {}
    samples = {"n": [], "p": []}
    for fall in range(len(INPUT_FALLS)):
        names = ["time", "acn", "acp", "gn", "gp", "xcn.soff", "xcp.soff", "acrn", "acrp", "xrn.son",
                 "xrp.son", "outrn", "outrp", "xrn.cmp", "xrp.cmp"]
        record = load(folder / f"case{index}-off{fall}.raw", names)
        for side in ("n", "p"):
            samples[side].append(held_sample(record, side, supply))
    for side in ("n", "p"):
        shifts, held, detector = zip(*samples[side])
        figures[f"line_{side}"] = sample_line(shifts, held)
        figures[f"detector_{side}"] = float(np.mean(detector))

        # Time the command and the turn-on sample from the comparator's edge as ac approaches
        t = record["time"]
        t_compare = crossing(t, record[f"xr{side}.cmp"], supply / 2, 12e-9)
        t_sample = crossing(t, record[f"xr{side}.son"], supply / 2, t_compare, rising=False)
        t_command = crossing(t, record[f"outr{side}"], supply / 2, t_compare, rising=True)
        figures[f"command_to_sample_{side}"] = t_sample - t_command
        figures[f"compare_to_command_{side}"] = t_command - t_compare
    return figures


# Comparators and their noise

def comparator_control(supply, ramp_n, ramp_p, ramp_on_n, ramp_on_p):
    end = 10e-9 + 0.8 / min(ramp_n, ramp_p)
    on_end = 10e-9 + 1.8 / min(ramp_on_n, ramp_on_p)
    return ["save v(acn) v(acp) v(cmpn) v(cmpp) v(vdd) v(aon) v(aop) v(cmpon) v(cmpop)", f"alterparam vsup={supply:.4f}",
            f"alterparam ramp_n={ramp_n:.6g}", f"alterparam ramp_p={ramp_p:.6g}",
            f"alterparam ramp_on_n={ramp_on_n:.6g}", f"alterparam ramp_on_p={ramp_on_p:.6g}", "reset",
            "dc vaon -0.4 1.0 5m", "write comp-on-n.raw v(aon) v(cmpon)",
            "dc vaop -1.4 0.4 5m", "write comp-on-p.raw v(aop) v(cmpop) v(vdd)",
            f"tran 0.05n {on_end:.6g}", "write comp-on-ramp.raw v(aon) v(aop) v(cmpon) v(cmpop) v(vdd)",
            "dc van -0.4 0.4 5m", "write comp-n.raw v(acn) v(cmpn)",
            "dc vap -0.4 0.4 5m", "write comp-p.raw v(acp) v(cmpp) v(vdd)",
            "op",
            "let gsel = @m.xcn.xtf.xn.msky130_fd_pr__nfet_g5v0d10v5[gds] + "
            "@m.xcn.xtf.xp.msky130_fd_pr__pfet_g5v0d10v5[gds]",
            'echo "gsel = $&gsel"',
            f"tran 0.1n {end:.6g}", "write comp-ramp.raw v(acn) v(acp) v(cmpn) v(cmpp) v(vdd)"]


def read_echo(text, name):
    """A number that the deck echoed as 'name = value', exactly once."""
    lines = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ModelError(f"{len(lines)} lines for {name} in the log, not one")
    try:
        value = float(lines[0])
    except ValueError:
        raise ModelError(f"{name} is not a number: {lines[0]!r}") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def comparator_figures(folder, log, supply):
    """Trips and ramp delays of both comparators near turn-off, and the select's on-resistance."""
    sweep_n = load(folder / "comp-n.raw", ["acn", "cmpn"])
    sweep_p = load(folder / "comp-p.raw", ["acp", "cmpp", "vdd"])
    trip_n = sweep_trip(sweep_n["acn"], sweep_n["cmpn"], supply / 2)
    trip_p = sweep_trip(sweep_p["acp"] - sweep_p["vdd"], sweep_p["cmpp"], supply / 2)
    ramp = load(folder / "comp-ramp.raw", ["time", "acn", "acp", "cmpn", "cmpp", "vdd"])
    t = ramp["time"]
    delays = {}
    for side, ac, trip in (("n", ramp["acn"], trip_n), ("p", ramp["acp"] - ramp["vdd"], trip_p)):
        at_trip = crossing(t, ac, trip, 1e-9)
        delays[side] = crossing(t, ramp[f"cmp{side}"], supply / 2, at_trip) - at_trip
    sweep_n = load(folder / "comp-on-n.raw", ["aon", "cmpon"])
    sweep_p = load(folder / "comp-on-p.raw", ["aop", "cmpop", "vdd"])
    on_trips = {"n": sweep_trip(sweep_n["aon"], sweep_n["cmpon"], supply / 2),
                "p": sweep_trip(sweep_p["aop"] - sweep_p["vdd"], sweep_p["cmpop"], supply / 2)}
    ramp = load(folder / "comp-on-ramp.raw", ["time", "aon", "aop", "cmpon", "cmpop", "vdd"])
    t = ramp["time"]
    for side, ac in (("n", ramp["aon"]), ("p", ramp["aop"] - ramp["vdd"])):
        at_trip = crossing(t, ac, on_trips[side], 1e-9)
        delays[f"on_{side}"] = crossing(t, ramp[f"cmpo{side}"], supply / 2, at_trip) - at_trip
    conductance = read_echo(log, "gsel")
    if not conductance > 0:
        raise ModelError(f"the reference select conducts {conductance:.3g} S")
    return {"trip_off_n": trip_n, "trip_off_p": trip_p, "delay_compare_off_n": delays["n"],
            "delay_compare_off_p": delays["p"], "delay_compare_on_n": delays["on_n"],
            "delay_compare_on_p": delays["on_p"], "rsel": 1 / conductance}


def replace_once(text, old, new):
    found = len(re.findall(rf"^{re.escape(old)}\s*$", text, re.MULTILINE | re.IGNORECASE))
    if found != 1:
        raise ModelError(f"'{old}' is in the comparator {found} times, not once")
    return re.sub(rf"^{re.escape(old)}\s*$", new, text, flags=re.MULTILINE | re.IGNORECASE)


def noise_copies(netlist):
    """comp_n_noise and comp_p_noise: the comparators with the select's stand-in and without the
    inverters after the first."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    copies = []
    for cell, edits in (
            ("comp_n", [("XTF vg vbf sel selb vdd vss tg", "XTF vg vbf sky130_fd_pr__res_generic_po w={wsel} l={lsel}"),
                        ("XI1 x y vdd vss inv", "XI1 x cmp vdd vss inv"),
                        ("XI2 y yb vdd vss inv", ""), ("XI3 yb cmp vdd vss inv", "")]),
            ("comp_p", [("XI1 x y vdd vss inv", "XI1 x cmp vdd vss inv"), ("XI2 y cmp vdd vss inv", "")])):
        blocks = re.findall(rf"^\.subckt {cell}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if len(blocks) != 1:
            raise ModelError(f"{cell} is defined {len(blocks)} times in the netlist, not once")
        block = re.sub(rf"^\.subckt {cell}\b", f".subckt {cell}_noise", blocks[0], flags=re.IGNORECASE)
        for old, new in edits:
            block = replace_once(block, old, new)
        copies.append(block)
    return "\n".join(copies)


def noise_control(supply, comparators, ron_n, ron_p):
    lines = [f"alterparam vsup={supply:.4f}", f"alterparam trip_n={comparators['trip_off_n']:.6g}",
             f"alterparam trip_p={comparators['trip_off_p']:.6g}",
             f"alterparam rsw_n={ron_n:.6g}", f"alterparam rsw_p={ron_p:.6g}",
             f"alterparam rsel={comparators['rsel']:.6g}", "reset"]
    for side, source in (("n", "van"), ("p", "vap")):
        lines += [f"noise v(xq{side}.x) {source} dec 20 1k 10G 1",
                  f"write noise-{side}-total.raw all", "setplot previous",
                  f"write noise-{side}-spectra.raw inoise_spectrum onoise_spectrum"]
    return lines


def noise_figures(folder, side):
    """Input-referred noise of one comparator at its trip, refused on any negative or undefined
    contribution, and with the poly resistors' contributions seen."""
    plot = rawfile.read_first(folder / f"noise-{side}-total.raw")
    contributions = {rawfile.bare_name(name): float(np.real(plot.vectors[name][0])) for name in plot.names()
                     if rawfile.bare_name(name).startswith("onoise_total")}
    if not contributions:
        raise ModelError(f"noise run {side}: no output noise contributions")
    bad = [name for name, value in contributions.items() if not np.isfinite(value) or value < 0]
    if bad:
        raise ModelError(f"noise run {side}: negative or undefined contributions from {', '.join(bad[:5])}")
    poly = [value for name, value in contributions.items()
            if re.search(r"_r\.xq.\.xr[fn]\.rbody_thermal$|_r\.xrs.\.", name) and "1overf" not in name]
    if len(poly) < 3 or min(poly) <= 0:
        raise ModelError(f"noise run {side}: the poly resistors make no noise ({poly})")
    total = contributions.get("onoise_total")
    if total is None or not total > 0:
        raise ModelError(f"noise run {side}: no total output noise")

    # Refer the output noise to the input through the low-frequency gain
    spectra = load(folder / f"noise-{side}-spectra.raw", ["inoise_spectrum", "onoise_spectrum"])
    gain = spectra["onoise_spectrum"][0] / spectra["inoise_spectrum"][0]
    return total / gain


# Trips, source ranges and amplifier offsets, one mismatch sample a run

TRIP_SWEEPS = [("on", "empty", {}), ("on", "full", {"vctn": 0, "vctp": "vsup"}),
               ("off", "full", {"vvgn": "vsup", "vvgp": 0}), ("off", "empty", {"vctn": "vsup", "vctp": 0})]
AMPLIFIERS = {"on_n": "vlonn", "off_n": "vloffn", "on_p": "vlonp", "off_p": "vloffp"}
# Ramp lengths of the trip deck, set from here: ac over its 1.6 V and the difference over its
# 300 mV, each in 1600 and 1200 steps (1 mV and 0.25 mV a step)
TRIP_RAMP = 100e-6
OFFSET_RAMP = 60e-6


def trip_control(supply, seed):
    lines = ["save v(sweep) v(xcn.cmp) v(xcp.cmp)", f"alterparam vsup={supply:.4f}",
             f"alterparam tsweep={TRIP_RAMP:.6g}", f"alterparam tdiff={OFFSET_RAMP:.6g}", "reset"]
    trip_step, offset_step = TRIP_RAMP / 1600, OFFSET_RAMP / 1200
    for reference, end, settings in TRIP_SWEEPS:
        for source, value in settings.items():
            lines.append(f"alter {source} = {supply if value == 'vsup' else value}")
        lines += [f"tran {trip_step:.6g} {TRIP_RAMP:.6g} 0 {trip_step:.6g}", f"write seed{seed}-{reference}-{end}.raw v(sweep) v(xcn.cmp) v(xcp.cmp)"]
    currents = " ".join(f"i({source})" for source in AMPLIFIERS.values())
    lines += [f"tran {offset_step:.6g} {OFFSET_RAMP:.6g} 0 {offset_step:.6g}", f"write seed{seed}-amplifiers.raw v(diff) {currents}"]
    return lines


def trip_figures(folder, seed, supply):
    """Each reference's trip with its source off and fully on, as ac against its reference, and
    each loop amplifier's offset, the held difference at which its output current is zero."""
    figures = {}
    for reference, end, _ in TRIP_SWEEPS:
        record = load(folder / f"seed{seed}-{reference}-{end}.raw", ["sweep", "xcn.cmp", "xcp.cmp"])
        figures[f"n_{reference}_{end}"] = sweep_trip(record["sweep"], record["xcn.cmp"], supply / 2)
        figures[f"p_{reference}_{end}"] = -sweep_trip(record["sweep"], record["xcp.cmp"], supply / 2)
    names = [f"i({source})" for source in AMPLIFIERS.values()]
    record = load(folder / f"seed{seed}-amplifiers.raw", ["diff"] + names)
    for amplifier, source in AMPLIFIERS.items():
        figures[f"offset_{amplifier}"] = zero_crossing(record["diff"], record[f"i({source})"])
    return figures


# Model

def operating_point(amplitude, load, drivers):
    """Conduction at an amplitude and a load, with the switches' on-resistance and the drivers' and
    controller's current taken at the vout that results."""
    vout = 1.9 * amplitude
    for _ in range(4):
        at = interpolate_supply(drivers, vout)
        extra = F0 * (at["qg_n"] + at["qg_p"]) + at["iq"]
        point = conduction(amplitude, load, at["ron_n"], at["ron_p"], extra)
        settled = abs(point["vout"] - vout) < 0.01
        vout = point["vout"]
        if settled:
            break
    point.update(at, amplitude=amplitude, load=load)
    return point


def turn_on_residual(point, timing, side):
    """Late turn-on after lock: the switch conducts this long after its turn-on sample opens."""
    return point[f"conduct_{side}"] - timing[f"command_to_sample_{side}"]


def losses(point, timing, offsets):
    """Every loss term at an operating point, in W, with the loops at their nominal lock."""
    vout = point["vout"]
    terms = {
        "conduction_n": conduction_loss(point["i_rms_n"], point["ron_n"]),
        "conduction_p": conduction_loss(point["i_rms_p"], point["ron_p"]),
        "gate": gate_loss(point["qg_n"], point["qg_p"], vout),
        "controller": controller_loss(point["iq"], vout),
    }
    for side in ("n", "p"):
        error = lock_error(timing[f"line_{side}"], offsets[f"offset_off_{side}"])
        slope = point[f"slope_off_{side}"]
        terms[f"reverse_{side}"] = reverse_loss(vout, slope, error)
        terms[f"early_off_{side}"] = body_diode_loss(point[f"vdiode_{side}"], slope, -error)
        terms[f"late_on_{side}"] = body_diode_loss(point[f"vdiode_{side}"], point[f"slope_current_on_{side}"],
                                                   turn_on_residual(point, timing, side))
    return terms


def efficiency(point, terms):
    """PCE = Pout / (Pout + sum of losses), Pout = vout^2 / RL."""
    output = point["vout"] ** 2 / point["load"]
    return output / (output + sum(terms.values()))


def required_trips(point, timing, comparators, draws):
    """Trip of each reference, as ac against its reference, that the loops need at lock.

    Turn-off: the comparator, the command and the driver take t_d, so the trip comes t_d - e
    before the current's zero, where ac = -Ron_n S (t_d - e) for MN and +Ron_p S (t_d - e) for MP.
    Turn-on: the sample opens t_l after the trip (comparator, command and sample delays) and holds ac at the on amplifier's offset,
    so the trip is Vos + dv/dt t_l before vss (MN) or Vos - dv/dt t_l before vout (MP).
    """
    trips = {}
    errors = {}
    for side, sign in (("n", -1), ("p", 1)):
        errors[side] = lock_error(timing[f"line_{side}"], draws[f"offset_off_{side}"])
        delay = (comparators[f"delay_compare_off_{side}"] + timing[f"compare_to_command_{side}"]
                 + point[f"delay_off_{side}"])
        trips[f"{side}_off"] = sign * point[f"ron_{side}"] * point[f"slope_off_{side}"] * (delay - errors[side])
        lead = (comparators[f"delay_compare_on_{side}"] + timing[f"compare_to_command_{side}"]
                + timing[f"command_to_sample_{side}"])
        trips[f"{side}_on"] = draws[f"offset_on_{side}"] - sign * point[f"slope_on_{side}"] * lead
    return trips, errors


def locked(trips, draws):
    """Each loop locks where its needed trip lies between its source's ends."""
    inside = True
    for loop, needed in trips.items():
        ends = np.stack([draws[f"{loop}_empty"], draws[f"{loop}_full"]])
        inside = inside & (needed >= ends.min(axis=0)) & (needed <= ends.max(axis=0))
    return inside


def mismatch_draws(samples, count, seed=MODEL_SEED):
    """Model samples drawn from the block runs' mismatch: each figure normal about the runs' mean
    with their sigma."""
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples, too few for a sigma")
    generator = np.random.default_rng(seed)
    draws = {}
    for name in sorted(samples[0]):
        values = np.array([sample[name] for sample in samples])
        draws[name] = values.mean() + values.std(ddof=1) * generator.standard_normal(count)
    return draws


def turn_off_jitter(point, comparators, noise, temperature):
    """Turn-off jitter of each switch, sigma_t = sqrt(v_comparator^2 + 2kT/C) / (Ron S)."""
    result = {}
    for side in ("n", "p"):
        voltage = math.hypot(noise[side], sample_noise(C_SAMPLE, temperature))
        result[side] = jitter(voltage, point[f"ron_{side}"] * point[f"slope_off_{side}"])
    return result


def yield_share(point, timing, comparators, samples, sigma_jitter, count=MODEL_SAMPLES):
    """Share of model samples that lock with the worst cycle's turn-off error, |e| + 3 sigma_t, within
    3 ns on both switches."""
    draws = mismatch_draws(samples, count)
    trips, errors = required_trips(point, timing, comparators, draws)
    good = locked(trips, draws)
    for side in ("n", "p"):
        good = good & (np.abs(errors[side]) + JITTER_SIGMAS * sigma_jitter[side] <= TURN_OFF_LIMIT)
    return float(np.mean(good)), trips, errors, draws


def timing_at(timings, slopes, slope_n, slope_p):
    """Turn-off sample lines at other slopes: a and b interpolated in log S between the slopes run."""
    order = np.argsort(slopes["n"])
    result = dict(timings[order[0]])
    for side, slope in (("n", slope_n), ("p", slope_p)):
        logs = np.log([slopes[side][i] for i in order])
        lines = [timings[i][f"line_{side}"] for i in order]
        result[f"line_{side}"] = tuple(float(np.interp(math.log(slope), logs, [line[k] for line in lines]))
                                       for k in (0, 1))
    return result


def pce_curve(parameters, load, amplitudes):
    """Model PCE in % against received amplitude into a load, for the datasheet's curves."""
    curve = []
    for amplitude in amplitudes:
        point = operating_point(amplitude, load, parameters["drivers"])
        timing = timing_at(parameters["timings"], parameters["slopes"], point["slope_off_n"], point["slope_off_p"])
        curve.append(100 * efficiency(point, losses(point, timing, parameters["offsets"])))
    return curve


PARAMETERS = "parameters.json"


def save_parameters(folder, parameters):
    """The parameters that the PCE curves need, written beside the run's records for the
    datasheet; the bench itself never reads them back."""
    record = {"drivers": [[supply, figures] for supply, figures in sorted(parameters["drivers"].items())],
              "timings": parameters["timings"], "slopes": parameters["slopes"], "offsets": parameters["offsets"]}
    (pathlib.Path(folder) / PARAMETERS).write_text(json.dumps(record, indent=1, default=float))


def load_parameters(folder):
    """The PCE curves' parameters from a model run's folder; a missing or garbled record fails."""
    path = pathlib.Path(folder) / PARAMETERS
    try:
        record = json.loads(path.read_text())
        parameters = {"drivers": {float(supply): {name: float(value) for name, value in figures.items()}
                                  for supply, figures in record["drivers"]},
                      "timings": record["timings"], "offsets": {name: float(value) for name, value
                                                                 in record["offsets"].items()},
                      "slopes": {side: [float(value) for value in record["slopes"][side]] for side in "np"}}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{path}: no model parameters ({error})") from error
    if len(parameters["drivers"]) < 2 or len(parameters["timings"]) != len(parameters["slopes"]["n"]):
        raise ModelError(f"{path}: the drivers or the timings are incomplete")
    return parameters


# Run

def block_parameters(folder, header, netlist, amplitude, load):
    """Every model parameter from this corner's block runs."""
    def run(name, deck, control, outputs, seed=None, extra=""):
        path = compose(folder, name, deck, header, netlist, control, seed, extra)
        return simulate(path, outputs)

    # Characterise the drivers and switches at each supply
    run("model-drv.sp", "model_drv.sp", driver_control(SUPPLIES), [f"drv{i}.raw" for i in range(len(SUPPLIES))])
    drivers = {supply: driver_figures(folder / f"drv{index}.raw", supply) for index, supply in enumerate(SUPPLIES)}

    # Take the controller's current at each supply
    log = run("model-iq.sp", "model_iq.sp", controller_control(SUPPLIES), [])
    for index, supply in enumerate(SUPPLIES):
        drivers[supply]["iq"] = read_echo(log, f"iq{index}")
        if not drivers[supply]["iq"] > 0:
            raise ModelError(f"the controller draws {drivers[supply]['iq']:.3g} A at {supply} V")
    for supply, figures in drivers.items():
        note(f"drivers at {supply} V: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))

    # Find the operating points, then time the turn-off samples and turn-on leads at their slopes
    amplitudes = sorted({amplitude, *PCE_AMPLITUDES.values()})
    points = {a: operating_point(a, load, drivers) for a in amplitudes}
    for a, point in points.items():
        note(f"{a} V into {load:g} ohm: vout {point['vout']:.4f} V, S off {point['slope_off_n'] * 1e-6:.3f} and "
             f"{point['slope_off_p'] * 1e-6:.3f} mA/ns, ac approach {point['slope_on_n'] * 1e-6:.1f} and "
             f"{point['slope_on_p'] * 1e-6:.1f} mV/ns")
    cases = [points[a] for a in amplitudes]
    outputs = [f"case{i}-off{k}.raw" for i in range(len(cases)) for k in range(len(INPUT_FALLS))]
    run("model-timing.sp", "model_off.sp", timing_control(cases), outputs)
    timings = {a: timing_figures(folder, index, points[a]["vout"]) for index, a in enumerate(amplitudes)}
    for a, timing in timings.items():
        note(f"timing at {a} V: " + ", ".join(f"{name} {value}" for name, value in timing.items()))

    # Take the comparators' trips, delays and noise at the asked amplitude's vout
    point = points[amplitude]
    log = run("model-comp.sp", "model_comp.sp",
              comparator_control(point["vout"], point["ron_n"] * point["slope_off_n"],
                                 point["ron_p"] * point["slope_off_p"], point["slope_on_n"], point["slope_on_p"]),
              ["comp-n.raw", "comp-p.raw", "comp-ramp.raw", "comp-on-n.raw", "comp-on-p.raw", "comp-on-ramp.raw"])
    comparators = comparator_figures(folder, log, point["vout"])
    note("comparators: " + ", ".join(f"{name} {value:.4g}" for name, value in comparators.items()))
    run("model-noise.sp", "model_noise.sp", noise_control(point["vout"], comparators, point["ron_n"], point["ron_p"]),
        [f"noise-{side}-{part}.raw" for side in "np" for part in ("total", "spectra")], extra=noise_copies(netlist))
    noise = {side: noise_figures(folder, side) for side in "np"}
    note(f"comparator input noise {noise['n'] * 1e6:.1f} uV (n) and {noise['p'] * 1e6:.1f} uV (p) rms")

    # Draw the mismatch samples' trips, source ranges and amplifier offsets
    samples = []
    for seed in MISMATCH_SEEDS:
        outputs = [f"seed{seed}-{reference}-{end}.raw" for reference, end, _ in TRIP_SWEEPS] + [f"seed{seed}-amplifiers.raw"]
        run(f"model-trip-{seed}.sp", "model_trip.sp", trip_control(point["vout"], seed), outputs, seed=seed)
        samples.append(trip_figures(folder, seed, point["vout"]))
        note(f"mismatch seed {seed}: " + ", ".join(f"{name} {value * 1e3:.1f} mV" for name, value in samples[-1].items()))
    offsets = {name: float(np.mean([sample[name] for sample in samples])) for name in samples[0] if name.startswith("offset_")}

    slopes = {side: [points[a][f"slope_off_{side}"] for a in amplitudes] for side in "np"}
    return {"drivers": drivers, "points": points, "timings": [timings[a] for a in amplitudes],
            "timing": timings, "slopes": slopes, "comparators": comparators, "noise": noise,
            "samples": samples, "offsets": offsets}


def figures(parameters, amplitude, temperature):
    result = {}
    for name, level in PCE_AMPLITUDES.items():
        point = parameters["points"][level]
        terms = losses(point, parameters["timing"][level], parameters["offsets"])
        result[name] = 100 * efficiency(point, terms)
        note(f"{level} V: vout {point['vout']:.4f} V, VCR {point['vout'] / level:.4f}, losses in mW: " +
             ", ".join(f"{term} {value * 1e3:.3f}" for term, value in terms.items()))
    point = parameters["points"][amplitude]
    sigma = turn_off_jitter(point, parameters["comparators"], parameters["noise"], temperature)
    share, trips, errors, draws = yield_share(point, parameters["timing"][amplitude], parameters["comparators"],
                                              parameters["samples"], sigma)
    for side in "np":
        note(f"turn-off {side}: lock error {np.mean(errors[side]) * 1e9:.3f} ns mean, "
             f"{np.std(errors[side]) * 1e9:.3f} ns sigma, jitter {sigma[side] * 1e12:.1f} ps")
    for loop, needed in trips.items():
        note(f"{loop} loop needs a trip of {np.mean(needed) * 1e3:.1f} mV; its source spans "
             f"{np.mean(draws[loop + '_empty']) * 1e3:.1f} to {np.mean(draws[loop + '_full']) * 1e3:.1f} mV")
    result["yield_pct"] = 100 * share
    result["jitter_ps"] = max(sigma.values()) * 1e12
    return result


def main():
    settings = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VAMP", "SIGNOFF_RL", "SIGNOFF_TEMP"):
        settings[key] = os.environ.get(key)
        if not settings[key]:
            note(f"{key} is not set")
            return 1
    try:
        amplitude = float(settings["SIGNOFF_VAMP"])
        load_ohm = float(settings["SIGNOFF_RL"])
        temperature = float(settings["SIGNOFF_TEMP"]) + 273.15
    except ValueError as error:
        note(f"corner settings are not numbers: {error}")
        return 1
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    note(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {amplitude} V into {load_ohm:g} ohm, in {folder}")
    try:
        parameters = block_parameters(folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], amplitude,
                                      load_ohm)
        result = figures(parameters, amplitude, temperature)
        save_parameters(folder, parameters)
    except (MeasureError, rawfile.RawError, OSError) as error:
        note(f"failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
