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

`make check` runs the drawn channel's configuration (`signoff/channel_n.toml`) for its drawn
checks, lock and planted fault only, because its trim row's 90 samples would take CI past its
time limit; `make check-channel` runs it whole. This is listed in `signoff/pending`.

`make` leaves the run in `build/doubler_tt` and its plot (vout, the set point, ready, and one
cycle of `ac` and both gates) in `build/doubler_tt.png`. `make check` is what CI runs
(`.ci/run` installs what it needs first).

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus
Verilog, Python 3 with NumPy (and Matplotlib for the plot), Magic, Netgen and KLayout for the
drawn channel, the SKY130 PDK under `$PDK_ROOT`, and **signoff**, the sign-off command that judges every row of the specification. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed, with its reason, in `signoff/pending`.

## Results

Figures from the schematic; no block is drawn yet. Each figure comes from the last local run of
`.ci/run` on a clean clone with an empty HOME (`signoff run`'s spec table, schematic), on the
channels with the gate-timed turn-off sample and 5 pF loop integrators. That run ended
SIGNOFF FAIL in 115 minutes on this project's 8-core machine, because pce15 and pce17 missed at
ff_hot and ss_cold and were not yet listed; they are now. Every miss is listed, with its best
figure, in `signoff/pending`.

| Row | Limit | tt | ff_hot | ss_cold |
|---|---|---|---|---|
| doubling_typ, doubling: vout at 1.5 V into 500 ohm | at least 2.1 V | 2.874 V | 2.192 V | 2.889 V |
| pce17 into 500 ohm | at least 80 % | 90.0 % | 67.7 % (open) | no 1.7 V window (open) |
| pce15 into 500 ohm | at least 80 % | 90.5 % | 72.8 % (open) | 91.5 % |
| vcr at 1.5 V into 2 kohm | at least 1.75 | 1.944 | 1.950 | 1.966 |
| ready, every load | at most 30 us | 22.8 us | 20.5 us | 26.8 us |
| toff_n at 200, 500, 2000 ohm | at most 3 ns | no lock, 1.60, 7.03 ns (open) | 7.25, 10.21, 1.13 ns (open) | no lock, 4.03, 9.81 ns (open) |
| toff_p at 200, 500, 2000 ohm | at most 3 ns | no lock, 4.21, 4.75 ns (open) | 17.04, 16.65, 4.15 ns (open) | no lock, 3.38, 3.10 ns (open) |
| ACTIVE and ACQUIRE, every load | 16 and 64 cycles, each within 0.5 | 16.0, 64.0 | 16.0, 64.0 | 16.0, 64.0 |
| loop_pole (loop_pole_typ at tt) | at most 0.9 (0.8) | 0.789 | 0.885 | 0.816 |
| comp_delay_n, comp_delay_p at 20 mV | at most 6 ns | 2.42, 2.68 ns | 2.66, 2.51 ns | 3.68, 48.8 ns (open) |

The 5 pF integrators brought the loop pole under 0.8 at tt but slowed the loops' slewing five
times. After the load step at Ready they then follow 200 ohm only after some 80 cycles, vout
falls to about 1.8 V meanwhile, and at ff_hot MP's turn-off loop stays out of lock, which costs
PCE there. This is the first item to mend (see `doc/failures.rst`). The turn-off error is also
still set by the gate's feedthrough into `ac` at the sample instant.

The rows of the support blocks (bias, start-up, logic rail, shifters, drivers, comparators)
and the sequencer's bench are in the spec table that `make check` writes
(`build/signoff/cocdoubler/spec/table.md`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cocdoubler.spice` is the top |
| `rtl/` | the sequencer in SystemVerilog and its build rule |
| `benches/` | ngspice decks, one a bench, and the receive link |
| `cocdoubler/` | measurement and bench scripts (Python) |
| `layout/` | the script that draws the NMOS channel (`make layout`, into `build/layout`) |
| `signoff/` | the configurations (`cocdoubler.toml` for the whole design, `channel_n.toml` for the drawn channel), the locked limits and the pending list |
| `tests/` | the project's own tests, with their cases and planted faults |
| `doc/` | architecture, design review, design failures, the crossings run outside CI, the layout's picture |
