"""Offset-source trim bench"""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from . import measure, rawfile
from .measure import F0, MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"
TANK = ROOT / "benches" / "trim_tank.inc"

CELLS = ["channel_n", "channel_p", "drv_n", "drv_p", "bias"]
EDGES = {"steep": 0, "gentle": 1}
OFFSET_CASE = 2
# name, channel, reference-resistor node, control node
SOURCES = [
    ("n_on", "n", "xcn.ron", "xcn.ctlon"),
    ("n_off", "n", "xcn.roff", "xcn.ctloff"),
    ("p_on", "p", "xcp.ron", "xcp.ctlon"),
    ("p_off", "p", "xcp.roff", "xcp.ctloff"),
]
RANGE_VECTORS = ["v(sweep)", "v(vout)", "v(vref)", "v(ibn)", "v(ibp)"] + [f"v({node})" for _, _, node, _ in SOURCES]
LOCK_VECTORS = ["v(vout)", "v(ac)", "v(gn)", "v(gp)", "v(vref)"] + [f"v({node})" for _, _, node, _ in SOURCES] + \
    [f"v({control})" for _, _, _, control in SOURCES]
SAVED = list(dict.fromkeys(RANGE_VECTORS + LOCK_VECTORS + ["v(xcn.cmp)", "v(xcp.cmp)"]))

FIT_FIRST = 8
FIT_CYCLES = 16
# A gentle turn-off loop that locks near its source's empty end creeps there over up to four passes
PASSES = 6
POLE_LIMIT = 1.0
# A sustained ringing fits a pole of 1 only to within rounding (0.9999999999999999 with NumPy
# 2.4.6), so a pole that close below the limit counts as reaching it
POLE_ROUNDING = 1e-9
RESIDUAL_LIMIT = 0.02
MINIMUM_GAIN = 0.02
REACH = 0.1
MINIMUM_RANGE = 0.05
SAME_DRAW = 1e-6
# ac's approach to each switch is timed between these distances from its reference, before the
# switch closes (it closes near zero once locked)
APPROACH_FAR = 0.3
APPROACH_NEAR = 0.1
TRIP_RESOLUTION = 1e-3
BIAS_COMPLIANCE = 0.5
# vref of a running bias block, wider than its own row so that only a stopped core trips it
VREF_RUNNING = (1.0, 1.4)
LOG_ERRORS = re.compile(r"^\s*error\b|aborted|timestep too small|singular matrix", re.IGNORECASE)


class Unsettled(MeasureError):
    pass


def note(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def figure_names(edges=EDGES):
    names = [f"used_{source}_{edge}" for source, _, _, _ in SOURCES for edge in edges]
    names += ["offset_n_mv", "offset_p_mv"]
    return names + (["on_slope_n_mv_ns", "on_slope_p_mv_ns"] if "steep" in edges else [])


# Source range and lock point

def source_range(control, level, reference, empty_at_high):
    """Reference-resistor voltage with the source off and fully on, from a sweep of its control."""
    control = np.asarray(control, dtype=float)
    level = np.asarray(level, dtype=float)
    if control.size < 2 or control.size != level.size or not np.all(np.isfinite(level)):
        raise MeasureError("control sweep is missing or garbled")
    if np.any(np.diff(control) <= 0):
        raise MeasureError("control sweep does not rise")
    high, low = level[-1], level[0]
    empty, full = (high, low) if empty_at_high else (low, high)
    if not abs(full - reference) > abs(empty - reference):
        raise MeasureError(f"the source adds no drop: {empty:.4f} V off, {full:.4f} V on, reference {reference:.4f} V")
    if abs(full - empty) < MINIMUM_RANGE:
        raise MeasureError(f"source range of {abs(full - empty) * 1e3:.1f} mV is too small to share")
    return empty, full


def share_used(level, empty, full):
    """Place of a level in the source's range, -1 with the source off to +1 fully on."""
    if not np.isfinite(empty) or not np.isfinite(full) or full == empty:
        raise MeasureError("source range is not usable")
    return 2 * (np.asarray(level, dtype=float) - empty) / (full - empty) - 1


def lock_point(used):
    """Level that a ringing loop settles at: the fixed point of u[k] = a1 u[k-1] + a2 u[k-2] + d fitted to the per-cycle share."""
    used = np.asarray(used, dtype=float)
    if used.size < 8 or not np.all(np.isfinite(used)):
        raise MeasureError("too few cycles to fit the loop's settling")
    regressors = np.column_stack([used[1:-1], used[:-2], np.ones(used.size - 2)])
    fit, *_ = np.linalg.lstsq(regressors, used[2:], rcond=None)
    first, second, constant = fit
    pole = float(np.max(np.abs(np.roots([1.0, -first, -second]))))
    residual = float(np.sqrt(np.mean((used[2:] - regressors @ fit) ** 2)))
    if not pole < POLE_LIMIT - POLE_ROUNDING:
        raise Unsettled(f"the loop does not settle (pole {pole:.3f} a cycle)")
    if not residual < RESIDUAL_LIMIT:
        raise Unsettled(f"the loop does not settle as a second-order system (residual {residual:.3f})")
    gain = 1 - first - second
    if not gain > MINIMUM_GAIN:
        raise Unsettled(f"the loop creeps too slowly to extrapolate (1 - a1 - a2 = {gain:.4f})")
    level = constant / gain
    if not used.min() - REACH <= level <= used.max() + REACH:
        raise Unsettled(f"the fitted lock at {level:+.3f} lies outside the cycles seen "
                        f"({used.min():+.3f} to {used.max():+.3f})")
    return float(level), pole


def single_pulses(t, gate, vout, on_high, first, count, name="the switch"):
    """Check that the switch closes exactly once in each cycle of the window."""
    pulses = measure.gate_pulses(t, gate, vout, on_high)
    cycles = np.floor(pulses[:, 0] * F0 + 1e-9).astype(int)
    inside = cycles[(cycles >= first) & (cycles < first + count)]
    counts = np.bincount(inside - first, minlength=count)
    if np.any(counts != 1):
        raise MeasureError(f"{name} closes {counts.tolist()} times in cycles {first} to {first + count}, "
                           "not once each")


def approach_slopes(t, ac, vout, first, count):
    """Gentlest slope of ac towards vss (MN) and towards vout (MP) over the cycles, in V/s."""
    edges = measure.cycle_edges(first, count)
    slopes = []
    for target, distance in (("vss", ac), ("vout", vout - ac)):
        gentlest = np.inf
        for begin, end in zip(edges[:-1], edges[1:]):
            inside = (t >= begin) & (t < end)
            _, far = measure.transitions(t[inside], distance[inside] - APPROACH_FAR)
            _, near = measure.transitions(t[inside], distance[inside] - APPROACH_NEAR)
            if far.size == 0 or near.size == 0 or not near[0] > far[0]:
                raise MeasureError(f"ac does not approach {target} in cycle {int(round(begin * F0))}")
            gentlest = min(gentlest, (APPROACH_FAR - APPROACH_NEAR) / (near[0] - far[0]))
        slopes.append(gentlest)
    return tuple(slopes)


def read_echoes(text, names):
    """Numbers echoed by the deck as 'name = value', each exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{len(lines)} lines for {name} in the log, not one")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {lines[0]!r}") from None
        if not np.isfinite(found[name]):
            raise MeasureError(f"{name} is not finite")
    return found


def bisected_trip(below, above, low, high, supply, high_below):
    """Trip level from the bisection's final bracket, once both ends of the search have been seen to differ."""
    half = supply / 2
    expected = (below > half, above > half)
    if expected != (high_below, not high_below):
        raise MeasureError(f"the comparator reads {below:.3g} V and {above:.3g} V at the ends of the search, "
                           "so the trip is not inside it")
    if not 0 < high - low < TRIP_RESOLUTION:
        raise MeasureError(f"bisection ended on a bracket of {(high - low) * 1e3:.4g} mV")
    return (low + high) / 2


def compliance(level):
    """Check that a channel's bias input leaves the bias block's output device in saturation."""
    lowest = float(np.min(level))
    if not lowest > BIAS_COMPLIANCE:
        raise MeasureError(f"bias input at {lowest:.3f} V, below the {BIAS_COMPLIANCE} V that the bias "
                           "output needs")


def bias_running(vref):
    """Check that the bias block is on its working point and not on its zero-current one."""
    low, high = VREF_RUNNING
    vref = np.asarray(vref, dtype=float)
    if vref.size == 0 or not np.all(np.isfinite(vref)):
        raise MeasureError("vref is missing or garbled")
    if vref.min() < low or vref.max() > high:
        raise MeasureError(f"vref spans {np.min(vref):.3f} to {np.max(vref):.3f} V, outside {low} to {high} V, "
                           "so the bias block is not running")


# Records

def load(path, names):
    plot = rawfile.read_first(path)
    signals = {name: plot.get(name) for name in names}
    for name, values in signals.items():
        if np.iscomplexobj(values):
            raise rawfile.RawError(f"{path}: {name} is complex")
    return signals


def load_ranges(folder, tag):
    nodes = [node for _, _, node, _ in SOURCES]
    sweep = load(folder / f"{tag}-range.raw", ["sweep", "vout", "vref", "ibn", "ibp"] + nodes)
    bias_running(sweep["vref"])
    compliance(sweep["ibn"])
    compliance(sweep["ibp"])
    ranges = {}
    for source, channel, node, _ in SOURCES:
        reference = 0.0 if channel == "n" else float(np.mean(sweep["vout"]))
        ranges[source] = source_range(sweep["sweep"], sweep[node], reference, channel == "n")
    return ranges


def measure_edge(folder, tag):
    """Lock point of every source in one record, the reason for each that cannot be taken, and the
    controls' last levels."""
    ranges = load_ranges(folder, tag)
    names = ["time", "vout", "vref", "gn", "gp"] + [node for _, _, node, _ in SOURCES] + \
        [control for _, _, _, control in SOURCES]
    record = load(folder / f"{tag}.raw", names)
    bias_running(record["vref"])
    t = record["time"]
    count = int(np.floor(t[-1] * F0))
    if count < FIT_FIRST + FIT_CYCLES:
        raise MeasureError(f"{tag}: record has {count} whole cycles, fewer than {FIT_FIRST + FIT_CYCLES}")
    last = count - FIT_CYCLES
    vout = record["vout"]
    note(f"{tag}: vout {vout.mean():.3f} V, fitting cycles {last} to {count}")

    # Both switches close once a cycle
    single_pulses(t, record["gn"], vout, True, last, FIT_CYCLES, "MN")
    single_pulses(t, record["gp"], vout, False, last, FIT_CYCLES, "MP")

    figures = {}
    missing = {}
    ends = {}
    for source, _, node, control in SOURCES:
        empty, full = ranges[source]
        ends[control] = float(measure.cycle_means(t, record[control], count - 1, 1)[0])
        try:
            levels = measure.cycle_means(t, record[node], last, FIT_CYCLES)
            used, pole = lock_point(share_used(levels, empty, full))
        except MeasureError as error:
            missing[source] = error
            continue
        start = share_used(measure.cycle_means(t, record[node], 0, 1), empty, full)[0]
        note(f"{tag}: {source} range {empty:.4f} to {full:.4f} V, started at {start:+.3f}, "
             f"locks at {used:+.3f} (pole {pole:.2f} a cycle)")
        figures[source] = used
    return figures, missing, ends, ranges


def measure_slopes(folder, tag):
    """ac's slope as each switch is about to close, over the last pass's fitted cycles."""
    names = ("on_slope_n_mv_ns", "on_slope_p_mv_ns")
    try:
        record = load(folder / f"{tag}.raw", ["time", "vout", "ac"])
        count = int(np.floor(record["time"][-1] * F0))
        if count < FIT_CYCLES:
            raise MeasureError(f"{tag}: record has {count} whole cycles, fewer than {FIT_CYCLES}")
        slopes = approach_slopes(record["time"], record["ac"], record["vout"], count - FIT_CYCLES,
                                 FIT_CYCLES)
    except (MeasureError, rawfile.RawError, OSError) as error:
        return {}, {name: str(error) for name in names}
    note(f"{tag}: ac approaches vss at {slopes[0] * 1e-6:.1f} mV/ns and vout at {slopes[1] * 1e-6:.1f} mV/ns")
    return {name: slope * 1e-6 for name, slope in zip(names, slopes)}, {}


def measure_offsets(log):
    figures = {}
    missing = {}
    for channel, high_below in (("n", True), ("p", False)):
        name = f"offset_{channel}_mv"
        keys = [f"trip_{channel}_{part}" for part in ("at_low", "at_high", "low", "high")]
        try:
            found = read_echoes(log, ["supply"] + keys)
            level = bisected_trip(*(found[key] for key in keys), found["supply"], high_below)
        except MeasureError as error:
            missing[name] = str(error)
            continue
        reference = 0.0 if channel == "n" else found["supply"]
        figures[name] = (level - reference) * 1e3
        note(f"comparator {channel} trips at {level:.4f} V with no offset current")
    return figures, missing


# Control sections

def start_source(source):
    """The bench's source that holds a loop control's start, vstartonn for n_on."""
    channel, kind = source.split("_")
    return f"vstart{kind}{channel}"


def lock_control(case, tag, starts=None):
    """Sweep the controls for the sources' ranges, start each loop, and lock."""
    lines = [f"alterparam case = {case}", "reset"] if case else []
    lines += ["let step = vsup/16", "dc vsweep 0 $&vsup $&step", f"write {tag}-range.raw {' '.join(RANGE_VECTORS)}"]
    for source, channel, node, control in SOURCES:
        start = start_source(source)
        if starts is None:
            # Start mid-range; an NMOS-channel source is off with its control high
            off, on = ("length(v(sweep))-1", "0") if channel == "n" else ("0", "length(v(sweep))-1")
            lines += [f"let middle = (v({node})[{off}] + v({node})[{on}])/2",
                      f"meas dc {start} when v({node})=$&middle",
                      f"alter {start} = $&{start}"]
        else:
            lines.append(f"alter {start} = {starts[control]:.6f}")
    lines += ["tran 0.5n $&tend", f"write {tag}.raw {' '.join(LOCK_VECTORS)}"]
    return lines


def bisect_control(channel, low, high, high_below):
    keep_low, keep_high = ("low", "high") if high_below else ("high", "low")
    return [f"set low = {low}", f"set high = {high}",
            "alter vprobe = $low", "op", f"let out = v(xc{channel}.cmp)", f'echo "trip_{channel}_at_low = $&out"',
            "alter vprobe = $high", "op", f"let out = v(xc{channel}.cmp)", f'echo "trip_{channel}_at_high = $&out"',
            "repeat 14",
            "  let centre = ($low + $high)/2",
            '  set middle = "$&centre"',
            "  alter vprobe = $middle",
            "  op",
            f"  let out = v(xc{channel}.cmp)",
            "  if out > midsupply",
            f"    set {keep_low} = $middle",
            "  else",
            f"    set {keep_high} = $middle",
            "  end",
            "end",
            f'echo "trip_{channel}_low = $low"', f'echo "trip_{channel}_high = $high"']


def offset_control():
    """Bisect ac for each comparator's trip with its sources off, at the corner's vdd.
    Every DC point of this deck needs gmin stepping under the sign-off's simulator settings, so the
    trip is found with single operating points rather than a sweep."""
    lines = [f"alterparam case = {OFFSET_CASE}", "reset",
             "alter vstartonn = $&vsup", "alter vstartoffn = $&vsup", 'echo "supply = $&vsup"']
    lines += bisect_control("n", "-0.6", "0.2", True)
    lines += ["let edge = vsup - 0.2", 'set lower = "$&edge"', "let edge = vsup + 0.6", 'set upper = "$&edge"']
    lines += bisect_control("p", "$lower", "$upper", False)
    return lines


def schematics_to_add(netlist):
    """Schematic files of the bench's blocks that the sign-off netlist does not define.

    A configuration that checks one drawn block hands over only that block, extracted; the
    blocks around it in this bench then run from their schematics."""
    text = pathlib.Path(netlist).read_text(errors="replace")
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    return [ROOT / "cells" / f"{cell}.spice" for cell in CELLS if cell not in defined]


def compose(folder, name, header, netlist, seed, control):
    """Deck of the bench with the models, the cells and the tank states ahead of it and the control after it."""
    title, _, body = DECK.read_text().partition("\n")
    lines = [title,
             f".include {header}",
             ".param MC_MM_SWITCH=1",
             f".option seed={seed}",
             f".include {netlist}",
             *[f".include {path}" for path in schematics_to_add(netlist)],
             f".include {TANK}",
             body.rstrip(),
             "",
             ".control",
             "set num_threads=1",
             "set filetype=binary",
             f"save {' '.join(SAVED)}",
             *control,
             "rusage time",
             ".endc",
             ".end",
             ""]
    path = folder / name
    path.write_text("\n".join(lines))
    return path


# Run

def simulate(deck, folder, outputs):
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        ran = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                             stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    note(f"{deck.name}: ngspice took {seconds:.1f} s of CPU")

    # Refuse a run with any error or a missing record
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if ran.returncode != 0:
        errors.append(f"ngspice exited with {ran.returncode}")
    errors += [f"{name} was not written" for name in outputs if not (folder / name).exists()]
    for line in errors[:20]:
        note(f"{deck.name} failed: {line}")
    return not errors, text


def same_draw(first, again):
    """Check that a later pass simulated the very sample of the first, by its source ranges."""
    for source, ends in first.items():
        if not np.allclose(ends, again[source], rtol=0, atol=SAME_DRAW):
            raise MeasureError(f"the mismatch draw changed between passes ({source}: {ends} then {again[source]})")


def main(arguments):
    # Take the edges to lock at from the command line, both by default
    unknown = [edge for edge in arguments if edge not in EDGES]
    if unknown:
        note(f"unknown edge {unknown[0]!r}; the edges are {', '.join(EDGES)}")
        return 1
    edges = {edge: case for edge, case in EDGES.items() if not arguments or edge in arguments}

    settings = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED"):
        settings[key] = os.environ.get(key)
        if not settings[key]:
            note(f"{key} is not set")
            return 1
    if not re.fullmatch(r"\d+", settings["SIGNOFF_SEED"]):
        note(f"SIGNOFF_SEED {settings['SIGNOFF_SEED']!r} is not a whole number")
        return 1
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    note(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {settings['SIGNOFF_SEED']}, in {folder}")
    for path in schematics_to_add(settings["SIGNOFF_NETLIST"]):
        note(f"{path.stem} is not in the sign-off netlist, so its schematic is included")

    def run(name, control, outputs):
        deck = compose(folder, name, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                       settings["SIGNOFF_SEED"], control)
        return simulate(deck, folder, outputs)

    # Lock at each edge asked for, then find the comparator trips
    control = []
    outputs = []
    for edge, case in edges.items():
        control += lock_control(case, edge)
        outputs += [f"{edge}-range.raw", f"{edge}.raw"]
    passed, log = run("trim.sp", control + offset_control(), outputs)
    if not passed:
        return 1

    figures = {}
    missing = {}
    for edge, case in edges.items():
        names = {source: f"used_{source}_{edge}" for source, _, _, _ in SOURCES}
        tag = edge
        try:
            found, lost, ends, ranges = measure_edge(folder, edge)

            # Run on from where the loops stopped while any of them is still settling
            for again in range(2, PASSES + 1):
                if not any(isinstance(error, Unsettled) for error in lost.values()):
                    break
                for source, error in lost.items():
                    note(f"{edge}: {source} {error}; running on")
                tag = f"{edge}-{again}"
                passed, _ = run(f"trim-{tag}.sp", lock_control(case, tag, ends),
                                [f"{tag}-range.raw", f"{tag}.raw"])
                if not passed:
                    return 1
                more, lost_more, ends, ranges_more = measure_edge(folder, tag)
                same_draw(ranges, ranges_more)
                for source in list(lost):
                    if source in more:
                        found[source] = more[source]
                        del lost[source]
                    else:
                        lost[source] = lost_more.get(source, lost[source])
        except (MeasureError, rawfile.RawError, OSError) as error:
            found = {}
            lost = {source: error for source in names}
        figures.update({names[source]: value for source, value in found.items()})
        missing.update({names[source]: str(error) for source, error in lost.items()})
        if edge == "steep":
            found, lost = measure_slopes(folder, tag)
            figures.update(found)
            missing.update(lost)

    found, lost = measure_offsets(log)
    figures.update(found)
    missing.update(lost)

    for name in figure_names(edges):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
        else:
            note(f"{name} not measured: {missing.get(name, 'unknown reason')}")
    return 1 if len(figures) < len(figure_names(edges)) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
