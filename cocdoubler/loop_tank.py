"""Tank states for the loop and turn-on sample benches"""

import pathlib
import sys
import tempfile

import numpy as np

from . import rawfile, tank
from .measure import cycle_amplitudes

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "loop_tank.inc"

# received amplitudes (V), the corners' and a step of 0.1 V from each, at the corners' load
AMPLITUDES = [1.2, 1.3, 1.4, 1.5, 1.6, 1.7]
LOAD = 500
QUANTITIES = ["vamp", "vout", "itank", "phase", "iinit", "vc0"]

# settled tank, on the doubler's side of the amplitude slope (V of tank per V of vout)
SLOPE_GUESS = 0.5
TOLERANCE = 1e-3
PASSES = 8


def tank_amplitude(workdir, state, vout):
    itank, phase, iinit, vc0 = state
    record = tank.simulate(workdir, itank, vout, phase, iinit, vc0)
    return float(np.mean(cycle_amplitudes(record["time"], record["tank"], 2, 4)))


def operating_point(workdir, amplitude, load):
    """vout and tank state where an ideal-diode doubler with the tank at amplitude delivers vout/load."""
    vouts, amplitudes = [2 * amplitude - 0.15], []
    for _ in range(PASSES):
        vout = vouts[-1]
        state = tank.search(workdir, f"{amplitude} V", vout, load)
        amplitudes.append(tank_amplitude(workdir, state, vout))
        print(f"loop_tank: vout {vout:.4f} V puts the tank at {amplitudes[-1]:.4f} V "
              f"(want {amplitude})", file=sys.stderr)
        if abs(amplitudes[-1] - amplitude) < TOLERANCE:
            return vout, state
        slope = SLOPE_GUESS
        if len(vouts) > 1:
            slope = (amplitudes[-1] - amplitudes[-2]) / (vouts[-1] - vouts[-2])
        if slope <= 0:
            raise tank.TankError(f"{amplitude} V: the tank does not grow with vout")
        vouts.append(vout + (amplitude - amplitudes[-1]) / slope)
    raise tank.TankError(f"{amplitude} V: the vout search did not converge")


def selector(name, keys, values):
    """A .func that picks the value of the state with the nearest amplitude, by nested conditions."""
    expression = f"{values[-1]:.6g}"
    for index in range(len(keys) - 2, -1, -1):
        middle = (keys[index] + keys[index + 1]) / 2
        expression = f"(a < {middle:.4g} ? {values[index]:.6g} : {expression})"
    return f".func tank_{name}(a) {{{expression}}}"


def main():
    states = []
    with tempfile.TemporaryDirectory() as scratch:
        workdir = pathlib.Path(scratch)
        for amplitude in AMPLITUDES:
            vout, state = operating_point(workdir, amplitude, LOAD)
            states.append((amplitude, vout) + state)

    lines = ["* Tank states for the loop and turn-on sample benches, written by python3 -m cocdoubler.loop_tank",
             "* The receive tank of the trim bench, driven by a Norton source. For each received amplitude",
             f"* vout is where an ideal-diode doubler with the tank at that amplitude delivers vout/{LOAD} ohm.",
             "* Each state starts at the tank's settled falling zero. tank_X(a) gives quantity X of the",
             "* state nearest to amplitude a. Use parameters, not these functions, inside B sources."]
    for amplitude, vout, itank, *_ in states:
        lines.append(f"* {amplitude} V received: vout {vout:.4f} V, drive {itank * 1e3:.4g} mA")
    lines.append(f".param tank_load={LOAD}")
    for index, name in enumerate(QUANTITIES):
        lines.append(selector(name, AMPLITUDES, [state[index] for state in states]))
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"loop_tank: wrote {OUTPUT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tank.TankError, rawfile.RawError) as error:
        print(f"loop_tank: {error}", file=sys.stderr)
        sys.exit(1)
