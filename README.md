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

Figures from the schematic, in one CI run of ``.ci/run`` (``signoff run
signoff/cocdoubler.toml``, 75 minutes on 8 cores). That run ended SIGNOFF FAIL because its pending
list did not yet name its misses; every miss is now listed, with its best figure, in
``signoff/pending``. No block is drawn yet.

| Row | Limit | tt | ff_hot | ss_cold |
|---|---|---|---|---|
| doubling_typ, vout at 1.5 V into 500 ohm | at least 2.1 V | no 1.5 V window (open) | 2.81 V | no sequence (open) |
| pce17 into 500 ohm | at least 80 % | 90.1 % | 88.5 % | no sequence (open) |
| ready, 200 ohm to 2 kohm | at most 30 us | 28.1 us | 24.9 us | no sequence (open) |
| toff_n, worst of 200, 500, 2000 ohm | at most 3 ns | 6.23 ns (open) | 0.88 ns | open |
| toff_p, worst of 200, 500, 2000 ohm | at most 3 ns | 4.54 ns (open) | 4.17 ns (open) | open |
| loop_pole_typ | at most 0.8 | 0.844 (open) | | |
| iq at 3.3 V | at most 300 uA | met (signoff sim 96.8 uA) | | |

Since that run the doubler bench ends each hold that a row reads once vout has settled, and its
receive link follows its set point (a transmitter with 20 ohm in series, as the block benches
assume). `signoff sim signoff/cocdoubler.toml doubler --corner tt` then measured, from the
schematic: into 500 ohm, doubling_typ 2.874 V, pce17 90.2 %, pce15 90.4 %, vcr 1.919, toff_n
2.35 ns and toff_p 3.59 ns (over its limit of 3 ns), ready 26.1 us; into 200 ohm, toff_n 1.31 ns
and toff_p 2.27 ns. On this machine, with four other runs beside it, the run into 500 ohm took
84 minutes of CPU and the run into 2 kohm did not finish within the bench's 90 minutes; the
run time is open in `signoff/pending`.

The rows of the support blocks (bias, start-up, logic rail, shifters, drivers) and the
sequencer's bench are in that run's spec table (``build/signoff/cocdoubler/spec/table.md`` after
``make check``).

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
