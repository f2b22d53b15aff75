"""Tank states for the trim bench"""

import math
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

from . import rawfile
from .measure import F0, cycle_means

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "trim_tank.inc"

# name, received amplitude (V), load (ohm), vout of the doubler (V)
CASES = [
    ("steep", 1.7, 200, 3.05),
    ("gentle", 1.2, 2000, 2.27),
]

RON_N = 1.3
RON_P = 1.6
CYCLES = 60
TOLERANCE = 2e-3

DECK = """tank state search, ideal-diode doubler with vout held
.param itank={itank} vcase={vout} phase={phase} iinit={iinit} vc0={vc0}
.param f0={f0} w0={{2*3.14159265*f0}} l2=1u cpin=4p
.param ctune={{1/(w0*w0*l2)}} rp={{30*w0*l2}}

* receive tank with the transmitter as a Norton source
* Rlink is the transmitter's branch seen through the coupling at resonance, Rs/k^2 = 20/0.2^2.
Itx 0 tank sin(0 {{itank}} {{f0}} 0 0 {{phase}})
Iinit 0 tank pwl(0 {{iinit}} 0.1n 0)
L2 tank 0 {{l2}}
C2 tank 0 {{ctune-cpin}}
Rp tank 0 {{rp}}
Rlink tank 0 500
Cs tank ac 47n
Cpin ac 0 {{cpin}}

* switches as ideal diodes with the power switches' on-resistance
Dn 0 ac dn
Dp ac vout dp
.model dn d is=1e-12 n=0.05 rs={ron_n}
.model dp d is=1e-12 n=0.05 rs={ron_p}
Vout vout 0 {{vcase}}
.ic v(ac)={{vc0}}

.control
set num_threads=1
save v(ac) v(tank) i(vout) @l2[i]
tran 0.05n {tend}
let ac = v(ac)
let tank = v(tank)
let iout = i(vout)
let il = @l2[i]
set filetype=binary
write {raw} ac tank iout il
.endc
.end
"""


class TankError(Exception):
    pass


def simulate(workdir, itank, vout, phase=0.0, iinit=0.0, vc0=None):
    deck = workdir / "tank.sp"
    raw = workdir / "tank.raw"
    raw.unlink(missing_ok=True)
    deck.write_text(DECK.format(itank=itank, vout=vout, phase=phase, iinit=iinit,
                                vc0=vout / 2 if vc0 is None else vc0, f0=F0, ron_n=RON_N,
                                ron_p=RON_P, tend=CYCLES / F0, raw=raw.name))
    ran = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    if ran.returncode != 0 or not raw.exists():
        raise TankError(f"ngspice failed on {deck}:\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    plot = rawfile.read_first(raw)
    return {name: plot.get(name) for name in ("time", "ac", "tank", "iout", "il")}


def output_current(record, cycles=5):
    """Mean current into vout over the last whole cycles."""
    means = cycle_means(record["time"], record["iout"], CYCLES - cycles, cycles)
    return float(np.mean(means))


def falling_zero_state(record):
    """Phase, inductor current and Cs voltage where the tank last falls through zero."""
    t = record["time"]
    tank = record["tank"]
    start = np.searchsorted(t, t[-1] - 1.5 / F0)
    falls = np.flatnonzero((tank[start:-1] > 0) & (tank[start + 1:] <= 0)) + start
    if not len(falls):
        raise TankError("the tank does not swing through zero in the last cycle")
    index = falls[-1]
    share = tank[index] / (tank[index] - tank[index + 1])

    def at(y):
        return y[index] + share * (y[index + 1] - y[index])

    time = at(t)
    return (360 * F0 * time) % 360, at(record["il"]), at(record["ac"]) - at(record["tank"])


def search(workdir, name, vout, load):
    target = vout / load

    # Step the drive by secant until vout takes the load current
    # The first guess is the load current's fundamental plus the tank's own loss.
    drives = [4 * target + vout / 359]
    currents = []
    for _ in range(10):
        itank = drives[-1]
        currents.append(output_current(simulate(workdir, itank, vout)))
        print(f"tank: {name} drive {itank * 1e3:.3f} mA gives {currents[-1] * 1e3:.4f} mA "
              f"(want {target * 1e3:.4f})", file=sys.stderr)
        if abs(currents[-1] / target - 1) < TOLERANCE:
            break
        if len(drives) == 1:
            drives.append(itank * 0.9)
            continue
        slope = (currents[-1] - currents[-2]) / (drives[-1] - drives[-2])
        if slope <= 0:
            raise TankError(f"{name}: the output current does not grow with the drive")
        drives.append(itank + (target - currents[-1]) / slope)
    else:
        raise TankError(f"{name}: the drive search did not converge")

    # Restart from the state at a falling zero and check that it holds
    record = simulate(workdir, itank, vout)
    phase, current_l2, cs_volts = falling_zero_state(record)
    iinit = current_l2 - itank * math.sin(math.radians(phase))
    restart = simulate(workdir, itank, vout, phase, iinit, cs_volts)
    first = cycle_means(restart["time"], restart["iout"], 1, 3)
    if np.max(np.abs(first / target - 1)) > 5 * TOLERANCE:
        raise TankError(f"{name}: the restarted tank is not settled ({first * 1e3} mA)")
    return itank, phase, iinit, cs_volts


def main():
    lines = ["* Tank states for the trim bench, written by python3 -m cocdoubler.tank",
             "* The receive tank (L2 1 uH, Q 30, the transmitter's 500 ohm at resonance) is driven by a",
             "* Norton source sized so that an ideal-diode doubler with vout held delivers vout/RL. Each",
             "* run starts at the tank's falling zero with the inductor current and the Cs voltage of the",
             "* settled cycle, so the first cycle is already periodic."]
    with tempfile.TemporaryDirectory() as scratch:
        workdir = pathlib.Path(scratch)
        for name, amplitude, load, vout in CASES:
            itank, phase, iinit, cs_volts = search(workdir, name, vout, load)
            lines.append(f"* {name}: {amplitude} V received, {load} ohm, vout {vout} V")
            lines.append(f".param {name}_vout={vout} {name}_itank={itank:.6g} {name}_phase={phase:.6g} "
                         f"{name}_iinit={iinit:.6g} {name}_vc0={cs_volts:.6g}")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"tank: wrote {OUTPUT.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TankError, rawfile.RawError) as error:
        print(f"tank: {error}", file=sys.stderr)
        sys.exit(1)
