# cocdoubler

cocdoubler is a self-calibrating 6.78 MHz active voltage doubler for the wireless power
receiver of an industrial sensor chip, in SKY130 at transistor level. The receive tank drives
the switching node `ac` through an external series capacitor; an NMOS active diode clamps `ac`
to ground and a PMOS active diode lifts it into `vout`. Each active diode's comparator carries
two sampled feedback loops, one for turn-on and one for turn-off, which move its thresholds
until the switch closes at zero voltage and opens at zero current. A start-up detector, a bias,
a 1.8 V logic rail and a sequencer take the doubler from a cold, diode-connected start to
locked operation and raise `ready`. The design is described in `doc/architecture.rst`.

```
 TX + link ── tank (L2 1 uH, Q 30) ── Cs 47 nF ── ac ──┬───────────────┬── MP ── vout ── Co 10 nF, RL at ready
                                                      MN              drv_p
                                                       │ drv_n          ▲
                                      channel_n: comparator, two S/H loops   channel_p
                                      bias ── startup (vok) ── lvl ── seq (clk, vok → act, acq, ready)
                                      vlogic (1.8 V for the sequencer and the shifters)
```

## Getting started

```
make          # builds the sequencer and runs the typical whole-circuit bench, then plots it
make check    # the project's tests, then signoff run on every configuration
```

`make` leaves the run in `build/doubler_tt` and its plot (vout, the set point, ready, and one
cycle of `ac` and both gates) in `build/doubler_tt.png`. `make check` is what CI runs
(`.ci/run` installs what it needs first).

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus
Verilog, Python 3 with NumPy (and Matplotlib for the plot), the SKY130 PDK under `$PDK_ROOT`,
and **signoff**, the sign-off command that judges every row of the specification. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed, with its reason, in `signoff/pending`.

## Results

Figures from the schematic; no block is drawn yet. Each cell names its run: **sim** is `signoff
sim signoff/cocdoubler.toml BENCH --corner tt` of the present benches, **ci** the last local run
of `.ci/run` on a clean clone of the present bench, **ci-1** the CI run of an earlier bench (fixed
holds, a 1 ohm transmitter), which ended SIGNOFF FAIL because its pending list did not yet name
its misses. Every miss is listed, with its best figure, in `signoff/pending`.

| Row | Limit | tt | ff_hot | ss_cold |
|---|---|---|---|---|
| doubling_typ, vout at 1.5 V into 500 ohm | at least 2.1 V | 2.874 V (sim) | 2.81 V (ci-1) | no run finished (open) |
| pce17 into 500 ohm | at least 80 % | 90.2 % (sim) | 88.5 % (ci-1) | no run finished (open) |
| pce15 into 500 ohm | at least 80 % | 90.4 % (sim) | 89.8 % (ci-1) | no run finished (open) |
| ready, 200 ohm to 2 kohm | at most 30 us | 26.1 us (ci, 200 ohm; sim, 500 ohm) | 23.4 us (ci, 200 ohm) | 30.2 us into 500 ohm (a rerun of the ci deck to 33 us, open) |
| toff_n at 200 and 500 ohm | at most 3 ns | 1.31 ns (ci), 2.35 ns (sim) | 0.53 ns (ci, 200 ohm), 0.88 ns (ci-1) | open |
| toff_p at 200 and 500 ohm | at most 3 ns | 2.27 ns (ci), 3.59 ns (sim, open) | 2.06 ns (ci, 200 ohm), 4.17 ns (ci-1, open) | open |
| loop_pole_typ | at most 0.8 | 0.844 (ci-1, open) | | |
| iq at 3.3 V | at most 300 uA | 94.1 uA (ci) | | |

The runs into 2 kohm have no figure on the present bench: none finished within the bench's 90
minutes. In the local CI run nine doubler runs ran side by side on 8 cores, and only the two
into 200 ohm finished (ff_hot in 65 minutes, tt in 69); on this machine the whole-circuit runs
do not yet fit the bench's 90 minutes or CI's two hours, which `signoff/pending` holds open as
`doubler_runtime`. That CI run is therefore not green: after 124 minutes its trim samples were
still running, and its verdict was not read. iq is from the CI run before it.

The rows of the support blocks (bias, start-up, logic rail, shifters, drivers) and the
sequencer's bench are in the spec table that `make check` writes
(`build/signoff/cocdoubler/spec/table.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cocdoubler.spice` is the top |
| `rtl/` | the sequencer in SystemVerilog and its build rule |
| `benches/` | ngspice decks, one a bench, and the receive link |
| `cocdoubler/` | measurement and bench scripts (Python) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, with their cases and planted faults |
| `doc/` | architecture, design review, design failures |
