"""Tank states for the loop and turn-on sample benches"""

import pathlib
import sys
import tempfile

import numpy as np

from . import rawfile, tank
from .measure import cycle_amplitudes

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "loop_tank.inc"

# held vout (V), every 0.2 V over the supply range, at the corners' load
VOUTS = [2.1, 2.3, 2.5, 2.7, 2.9, 3.1, 3.3]
LOAD = 500
QUANTITIES = ["itank", "phase", "iinit", "vc0", "vout"]


def selector(name, vouts, values):
    """A .func that picks the value of the nearest held vout, by nested conditions."""
    expression = f"{values[-1]:.6g}"
    for index in range(len(vouts) - 2, -1, -1):
        middle = (vouts[index] + vouts[index + 1]) / 2
        expression = f"(v < {middle:.4g} ? {values[index]:.6g} : {expression})"
    return f".func tank_{name}(v) {{{expression}}}"


def amplitude(workdir, state, vout):
    itank, phase, iinit, vc0 = state
    record = tank.simulate(workdir, itank, vout, phase, iinit, vc0)
    return float(np.mean(cycle_amplitudes(record["time"], record["tank"], 2, 4)))


def main():
    states = []
    with tempfile.TemporaryDirectory() as scratch:
        workdir = pathlib.Path(scratch)
        for vout in VOUTS:
            state = tank.search(workdir, f"vout {vout}", vout, LOAD)
            states.append(state + (vout, amplitude(workdir, state, vout)))
            print(f"loop_tank: vout {vout} V takes {state[0] * 1e3:.3f} mA, tank at "
                  f"{states[-1][-1]:.3f} V", file=sys.stderr)

    lines = ["* Tank states for the loop and turn-on sample benches, written by python3 -m cocdoubler.loop_tank",
             "* The receive tank of the trim bench, driven by a Norton source so that an ideal-diode",
             f"* doubler with vout held delivers vout/{LOAD} ohm, and started at the settled falling zero.",
             "* tank_X(v) gives quantity X of the state nearest to a held vout v; tank_vout(v) gives",
             "* that state's own vout, for a check."]
    for itank, phase, iinit, vc0, vout, swing in states:
        lines.append(f"* vout {vout} V: drive {itank * 1e3:.4g} mA, ideal tank amplitude {swing:.3f} V")
    lines.append(f".param tank_load={LOAD}")
    for index, name in enumerate(QUANTITIES):
        lines.append(selector(name, VOUTS, [state[index] for state in states]))
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"loop_tank: wrote {OUTPUT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tank.TankError, rawfile.RawError) as error:
        print(f"loop_tank: {error}", file=sys.stderr)
        sys.exit(1)
