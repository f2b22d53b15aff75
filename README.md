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
make                          # builds the sequencer and runs the typical whole-circuit bench, then plots it
make check                    # the project's tests, then signoff run on every configuration
make datasheet                # doc/datasheet.rst, its plots and the results below, from make check's run
make sim BENCH=loop CORNER=tt # one bench at one corner, into build/sim_loop_tt
make flow                     # the sequencer through the stock OpenROAD flow, timed at slow and fast
```

`make check` runs the drawn channel's configuration (`signoff/channel_n.toml`) for its drawn
checks, lock and planted fault only, because its trim row's 90 samples would take CI past its
time limit; `make check-channel` runs it whole. This is listed in `signoff/pending`.

`make` leaves the run in `build/doubler_tt` and its plot (vout, the set point, ready, and one
cycle of `ac` and both gates) in `build/doubler_tt.png`. `make check` is what CI runs
(`.ci/run` installs what it needs first).

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus
Verilog, Python 3 with NumPy (and Matplotlib for the plot), Magic, Netgen and KLayout for the
drawn channel, Yosys, OpenROAD and its stock flow under `$FLOW_HOME` for the sequencer, the SKY130 PDK under `$PDK_ROOT`, and **signoff**, the sign-off command that judges every row of the specification. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed, with its reason, in `signoff/pending`.

## Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification at each corner, with
its limit, margin and source (model, schematic or extracted layout) and the run that made it.
`make datasheet` writes it, with its plots, from the spec table that `make check` leaves in
`build/signoff/cocdoubler/`, and writes the table between the marker lines below from the same
run. `make datasheet PCE_PLOT=no` leaves out the model's PCE plot, and the datasheet says so.

<!-- results: written by make datasheet from the sign-off run; do not edit -->
No datasheet has been written from a sign-off run of this design yet, so the text up to the end
marker is the last local run's, written by hand.

The figures below are from the schematic, in a local run of `.ci/run` on a clean clone with an
empty HOME, on the design as it now stands (2 pF loop integrators with a 0.125 pF hold, the
PMOS comparator selecting its reference in the drains, the starved delay cells). That run put
the drawn channel's whole configuration beside the whole design's on the same cores, so the
whole-circuit runs at typical and ss_cold into 500 ohm and every run into 2 kohm went past the
doubler bench's 90-minute limit and were stopped; they are marked so below. CI now runs the
drawn channel's drawn checks only (see above), and every figure is in the spec table that
`make check` writes (`build/signoff/cocdoubler/spec/table.md`). Every miss is listed, with its
best figure, in `signoff/pending`.

| Row | Limit | tt | ff_hot | ss_cold |
|---|---|---|---|---|
| pce17 into 500 ohm | at least 80 % | stopped at 90 min | 89.0 % | stopped at 90 min |
| pce15 into 500 ohm | at least 80 % | stopped at 90 min | 89.1 % | stopped at 90 min |
| doubling: vout at 1.5 V into 500 ohm | at least 2.1 V | stopped at 90 min | 2.849 V | stopped at 90 min |
| ready, 200 ohm | at most 30 us | 22.8 us | 20.5 us | 26.8 us |
| toff_n at 200 ohm | at most 3 ns | 1.37 ns | 0.61 ns | no settled window (open) |
| toff_n at 500 ohm | at most 3 ns | stopped at 90 min | 1.02 ns | stopped at 90 min |
| toff_p at 200 ohm | at most 3 ns | 2.42 ns | 2.23 ns | no settled window (open) |
| toff_p at 500 ohm | at most 3 ns | stopped at 90 min | 3.76 ns (open) | stopped at 90 min |

Block benches of the same design (`signoff sim`, schematic):

| Row | Limit | tt | ff_hot | ss_cold |
|---|---|---|---|---|
| comp_delay_n, comp_delay_p at 20 mV | at most 6 ns | 2.42, 3.21 ns | 2.66, 3.24 ns | 3.68, 3.87 ns |
| loop_pole (loop_pole_typ at tt) | at most 0.9 (0.8) | 0.823 (open) | not rerun | not rerun |

The sequencer's flow (`signoff sim signoff/cocdoubler.toml flow`, the routed layout with the
flow's own extraction) left no routing violation, with a worst setup slack of 100.94 ns (slow
corner) and a worst hold slack of 0.109 ns (fast corner), both with a 5 % derate.

The drawn NMOS channel passes DRC (the kit's KLayout deck and Magic), LVS and extraction, and
LVS catches its planted fault. On the extracted channel the trim row gave no value in 46 of 90
samples (`make check-channel`), because the pulse delays carry their drawn wiring; the
whole-circuit benches therefore still run the channel's schematic.
<!-- end of results -->

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cocdoubler.spice` is the top |
| `rtl/` | the sequencer in SystemVerilog and its build rule |
| `benches/` | ngspice decks, one a bench, and the receive link |
| `cocdoubler/` | measurement and bench scripts (Python) |
| `flow/` | the sequencer's flow script, its configuration and constraints, and its timing script |
| `layout/` | the script that draws the NMOS channel (`make layout`, into `build/layout`) |
| `signoff/` | the configurations (`cocdoubler.toml` for the whole design, `channel_n.toml` for the drawn channel), the locked limits and the pending list |
| `tests/` | the project's own tests, with their cases and planted faults |
| `doc/` | architecture, design review, design failures, the crossings run outside CI, the layout's picture |
