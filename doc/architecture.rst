Architecture
============

cocdoubler is a Greinacher voltage doubler for a 6.78 MHz wireless power receiver. The
receive tank drives the switching node ``ac`` through an external series capacitor. An NMOS
active diode (MN) clamps ``ac`` to ``vss`` and a PMOS active diode (MP) lifts it into
``vout``, which is also the controller's only supply. Each diode is a power switch behind a
tapered buffer, switched by a common-gate comparator whose turn-on and turn-off thresholds are
moved by two sampled feedback loops until the switch closes at zero voltage and opens at zero
current. A start-up detector, a bias with its reference, a 1.8 V logic rail, level shifters
and a sequencer in SystemVerilog take the doubler from a cold, diode-connected start to locked
operation and raise ``ready``.

Every device is a g5v0d10v5 transistor, a MIM capacitor or a ``res_high_po`` resistor. The
isolated start-up NMOS carries its p-well and deep n-well junctions as the kit's diode models.

Top cell
--------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ac``
     - in/out
     - switching node, behind the external 47 nF series capacitor
   * - ``vout``
     - out
     - rectified output and controller supply (10 nF external)
   * - ``vss``
     - ground
     - tank return and substrate
   * - ``ready``
     - out
     - high, at the ``vout`` level, once the loops have locked

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - channel_n, channel_p
     - ``cells/channel_[np].spice``
     - sensing block (``sense_[np]``: comparator, offset sources, two differential
       sample-and-holds, gate detector, pulse generator) and two error amplifiers
       (``ea_[np]``) integrating on MIM, with their preset
   * - drv_n, drv_p
     - ``cells/drv_[np].spice``
     - tapered buffers, power switches (MN 2 mm, MP 5 mm), passive-mode clamps, MP's well
       switch and the start-up diode
   * - startup
     - ``cells/startup.spice``
     - poly divider into a comparator with hysteresis against ``vref``
   * - bias
     - ``cells/bias.spice``
     - weak-inversion beta multiplier, PTAT plus VGS reference ``vref`` (1.19 V) and four
       2 uA outputs set by ``vref`` over a poly resistor
   * - vlogic
     - ``cells/vlogic.spice``
     - PMOS-pass regulator for the 1.8 V logic rail
   * - lvl
     - ``cells/lvl.spice``
     - up and down level shifters, vl-good detector and reset release
   * - seq
     - ``rtl/seq.sv``
     - sequencer, run through ``d_cosim`` in Icarus

Comparator and offset sources
-----------------------------

The comparator's input transistor M1 has its source on ``ac`` and its gate on one of two
reference branches, selected by the gate state: the turn-on branch while the switch is off,
the turn-off branch while it is on. Each branch is a wide, starved diode-connected transistor
whose source sits on a poly resistor to the reference (``vss`` for the NMOS channel, ``vout``
for the PMOS one), decoupled by 1 pF. An offset current into that resistor raises the branch's
source and so moves the threshold by I*R: 100 kohm for turn-on, 50 kohm for turn-off. With no
offset current the starved branch puts the threshold about 0.2 V on the late side of the
reference, so a unipolar source spans both signs. The turn-on range is about -0.2 V to +0.8 V
and the turn-off range about -0.2 V to +0.2 V, at tt.

Each offset source is a control transistor in series with a current-limiting mirror, so its
current runs from zero to a fixed maximum (10 uA turn-on, 8 uA turn-off). The error amplifier
integrates on 2 pF at the control transistor's gate. While ``acq`` is low, the gate is preset to
a replica's gate voltage at 0.25 uA, the low end of the range: the latest turn-on and the
earliest turn-off, both of which leave only body-diode conduction.

Sampling
--------

Both samples are differential: a 0.5 pF capacitor on ``ac`` and a matched one on the reference,
each shared afterwards onto a 0.5 pF hold capacitor, so the hold moves halfway to each new
sample. The capacitors sample against the reference and are shared with their bottom plates on
``vss``, so a PMOS-channel sample taken near ``vout`` reaches its amplifier near ``vss``.

- The turn-on sample tracks ``ac`` while the switch is off and opens four gate delays after the
  comparator's command, before the driver has brought the gate to threshold. It then holds
  ``ac`` just before conduction: positive (NMOS) if the switch is early, the body diode's
  voltage if it is late.
- The turn-off sample tracks ``ac`` while the switch conducts and opens four gate delays after
  the command drops, while the switch is still on. It then holds -Ron*i, which is linear in
  the turn-off error and has the same scale as the comparator's threshold, so the loop gain does
  not depend on the slope.

The pulse generator also makes a 10 ns minimum on-time and a 50 ns block after every turn-off,
which masks the comparator so that the switch closes once a cycle. The masked output of the
NMOS channel is the sequencer's clock.

Sequence
--------

``vok`` (vout above 1.80 V, below 1.65 V) enables the comparators and, through the level
shifters, releases the sequencer's reset once ``vl`` is good and about 0.6 us has passed, so
that the clock runs while the flip-flops are still held. ``act``, ``acq`` and ``ready`` are held
low in the ``vout`` domain while ``vok`` is low.

.. list-table::
   :header-rows: 1

   * - State
     - act
     - acq
     - ready
     - Leaves when
   * - PASSIVE
     - 0
     - 0
     - 0
     - reset released
   * - ACTIVE
     - 1
     - 0
     - 0
     - after 16 cycles
   * - ACQUIRE
     - 1
     - 1
     - 0
     - after 64 cycles
   * - READY
     - 1
     - 1
     - 1
     - vok falls (to PASSIVE at once)

Departures from the plan
------------------------

- The turn-off sample opens on the command edge, not as a 2 ns pulse at the gate's falling
  edge. A detector on the gate, with its logic, opened the sample only after the switch was
  off, so it held the body diode's or the reverse current's voltage and the loop worked as a
  bang-bang control.
- The turn-on sample is timed from the comparator's command, inside the channel, not from a
  buffer stage of the driver, because the channel's ports do not reach the driver. The four gate
  delays are shorter than the driver's delay to threshold at every corner.
- The thresholds come from two separate reference branches with the input transistor's gate
  switched between them, rather than two currents into one reference input. Each branch keeps
  its own decoupled gate voltage, so a change of state needs no settling.
- The offset sources are unipolar; the bipolar range in threshold comes from the reference
  branch's pedestal.
- The channel is split into a sensing block and its two error amplifiers, so that the trim and
  turn-on sample benches can hold the control voltages.
- The PMOS channel's samplers share against ``vss`` (flying capacitors), so both channels use
  one amplifier type, with a PMOS input pair.
- The level shifters delay the reset release, because in co-simulation a flip-flop's
  asynchronous reset acts only on an edge, and the clock and reset otherwise rise together
  with ``vl``.
- The bias's reference is MOS-only (a PTAT voltage on a VGS), because the specification allows
  no bipolar device.

Benches and the receive link
----------------------------

The benches drive the doubler through ``benches/link.inc``: a series-resonant transmitter
coupled (k = 0.2) to the receive tank (L2 = 1 uH, C2 tuned with 4 pF of pin capacitance, Q of
30). A controller in the bench holds the tank's half peak-to-peak voltage, measured over each
whole cycle, at a set point by adjusting the logarithm of the transmitter's drive, so the loop
gain does not move with the load. While Co charges at start-up the load falls away faster than
this control can follow, and the tank overshoots the set point by up to about 6 % for a few
microseconds; the set point therefore rises over 10 us.

In the whole-circuit bench the load is switched in when ``ready`` rises. The amplitude then
holds at 1.7 V for 15 us, ramps to 1.5 V, holds, ramps to 1.2 V and holds. The first hold is the
longest because the tank's control and the doubler's loops take about 10 us at typical to
settle from the load step (the 1.7 V window opened 9.6 us after Ready at 200 ohm and 10.2 us
at 500 ohm in the typical runs of the schematic). Each later window opens about 3 us into its
hold and lasts 3 us. The rows take the 1.5 V window at 500 ohm and 2 kohm and the 1.2 V window
at 500 ohm, so those holds last 7.5 and 8 us; the others last 3 us and only cover the amplitude
range of the turn-off rows. A ramp is an exponential at 80 % of the rate at which the load
(about 2A/rl) can pull Cs and two Co down, so both diodes keep conducting every cycle: a time
constant of 84 us at 2 kohm (3 mV a cycle at 1.7 V), 21 us at 500 ohm and 8.4 us at 200 ohm.

Simulation time
---------------

A whole-circuit run is 567 BSIM4 transistors and the sequencer in co-simulation. Once the
doubler is active, the switching edges (comparators, sample pulses, gates) take most of the
steps, about 750 a cycle. Three settings were compared on the first 20 us of the typical run:

- KLU in place of ngspice's default Sparse solver: the same sequence times and gate edges in
  two thirds of the CPU time. The whole-circuit bench and the loop, turn-on sample, current and
  passive benches use it. The trim bench keeps Sparse, whose sweeps' operating points KLU
  failed to find.
- A 2 ns cap on the step (0.5 ns before): gate edges within 0.1 ns, 0.88 of the CPU time.
- ``set xtrtol=7``: ngspice holds the truncation tolerance at 1 whenever a circuit has XSPICE
  devices, as here; 7 halved the steps and took 0.82 of the CPU time, but over a whole run vout
  wandered by about 10 mV every 2 us and no window opened at typical into 500 ohm. The bench
  keeps the tolerance at 1.

Moving from 0.5 ns to 2 ns steps also moved the worst turn-off error of the typical run into
500 ohm, from 2.75 to 3.35 ns for MP and from 0.71 to 1.59 ns for MN (schematic, the holds of
the time); the figures carry that much numerical spread.

CPU time recorded: the typical run into 500 ohm (66 us, 298,215 steps) took 40 minutes of one
core, and into 2 kohm (83 us) 50 minutes, in the CI run of ``.ci/run`` on a clean clone on 8
cores, whose whole took 75 minutes (4,498 s).
