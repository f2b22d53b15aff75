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
     - comparator, offset sources, two differential sample-and-holds, gate detector and
       pulse generator, with the loop amplifiers (``loops_[np]``: two error amplifiers
       integrating on MIM, with their preset)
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
the turn-off branch while it is on. The NMOS comparator switches M1's gate between the two.
The PMOS comparator has one input transistor on each branch's gate and switches their drains
onto the output node, because its gate level, about 1 V below ``vout``, leaves a switch there
nearly off at 2.1 V. Each branch is a wide, starved diode-connected transistor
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
each shared afterwards onto a 0.125 pF hold capacitor, so the hold moves about 0.7 of the way
to each new sample.

Each loop is an integrator behind the hold's own pole, so its characteristic equation is about
(z - 1)(z - b) + a k = 0, where a is the share, b = 1 - a the hold's pole and k the loop gain
a cycle. Once the pole pair is complex its magnitude is the square root of b + a k, so the
share sets a floor under the loop pole that no lower gain removes, and a lower gain only
slows the loop's large-signal response. The loop bench's fits bear this out (typical,
schematic): with an even share the pole pairs of 2 pF and 5 pF integrators summed to 1.45 and
1.31, giving a of 0.55 and 0.69 after the hold node's own capacitance, and the largest pole was
0.865 and 0.789. With the 0.125 pF hold and 2 pF integrators it is 0.795 at typical, 0.873 at
ss_cold and 0.757 at ff_hot (``signoff sim ... loop``, schematic), and the amplifiers keep the
slew of 2 pF. The 5 pF integrators that first met the typical bar slewed too slowly to follow
the load step at Ready (see the failures document). The capacitors sample against the reference and are shared with their bottom plates on
``vss``, so a PMOS-channel sample taken near ``vout`` reaches its amplifier near ``vss``.

- The turn-on sample tracks ``ac`` while the switch is off and opens four gate delays after the
  comparator's command, before the driver has brought the gate to threshold. It then holds
  ``ac`` just before conduction: positive (NMOS) if the switch is early, the body diode's
  voltage if it is late.
- The turn-off sample tracks ``ac`` while the switch's gate is past half its swing, and opens
  two inverters after the gate falls through half its swing (MN) or rises through it (MP). The
  first inverter's 3:1 ratio puts its trip near half the swing. The driver's delay therefore
  stays out of the lock point. The sample holds -Ron*i with a little of the swing that follows
  the opening, and also the gate's own feedthrough into ``ac``, which still sets the lock point
  late (see the failures document). In the loop bench at
  typical (1.5 V into 500 ohm, schematic) the gate crossed half its swing 0.37 ns (MN) and
  0.43 ns (MP) before the sample opened; the bench prints this as ``sample_residual_n_ns`` and
  ``sample_residual_p_ns``.

The pulse generator also makes a 10 ns minimum on-time and a 50 ns block after every turn-off,
which masks the comparator so that the switch closes once a cycle. The masked output of the
NMOS channel is the sequencer's clock. Its delays are pull-downs starved from the
bias line ``nb`` onto small MIM capacitors (5 to 55 fF). On the drawn channel the wiring on
those nodes is a large share of each delay (see the failures document).

Sequence
--------

``vok`` (vout above 1.80 V, below 1.65 V) enables the comparators and, through the level
shifters, releases the sequencer's reset once ``vl`` is good and about 0.6 us has passed, so
that the clock runs while the flip-flops are still held. ``act``, ``acq`` and ``ready`` are held
low in the ``vout`` domain while ``vok`` is low. That hold must also work from ``vout`` = 0,
before any device conducts. Each output therefore has a MIM capacitor to ``vss``, which keeps
its share of a rising ``vout`` small, and the inverted ``vok`` has one from ``vout``, so that
the output's pull-down is the first device to conduct.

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

Sequencer flow
--------------

``make flow`` (``python3 flow/flow.py``) takes ``rtl/seq.sv`` through the kit's stock
OpenROAD flow for sky130hd, from Yosys synthesis to the final report, with its build in
``build/flow``. The die is 70 um square, enough for two of the platform's met5 power straps, and
every other setting is the flow's default. The flow repairs timing at the slow and fast corners
together. The script then times the routed netlist with OpenSTA, once for each corner in its own
session, with the SPEF that the flow extracts, and prints the worst setup slack, the worst hold
slack and the detailed router's violations (routing and antenna). Recovery and removal of the
asynchronous reset count as setup and hold. A missing report line, a second one, or any
warning from the timer fails the script, and ``tests/test_flow.py`` checks those readers.

The clock is the link's period of 147.5 ns with 15 ns of setup uncertainty. The clock is the
masked comparator, whose edge moves by up to the comparator and buffer delay (15 ns at
ss_cold) when ``acq`` releases the offset sources from their preset. Jitter from noise is far
smaller. The reset and the outputs have 20 % of the period outside the block. Both corners are
derated by 5 % (early 0.95, late 1.05).

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Setup slack
     - Hold slack
   * - slow
     - ss, 100 C, 1.60 V
     - 100.94 ns
     - 0.584 ns
   * - fast
     - ff, -40 C, 1.95 V
     - 102.27 ns
     - 0.109 ns

The routed block has 103 instances, 57 of them logic and buffers (11 flip-flops), and the
router left no violation. These figures come from the routed layout with the flow's own
extraction (``signoff sim signoff/cocdoubler.toml flow``, 57 s on two cores). That extraction
has one RC corner, so both Liberty corners use the same parasitics. The setup slack is large
because the link's period is long. The fast corner's hold slack is the smaller margin.

The flow's ``make lvs`` fails as installed, so it is left out, and the block has no LVS of its
own. Only the routing, antenna and timing figures above are judged.

Departures from the plan
------------------------

- The turn-off sample is a tracking sample that opens at the gate's edge, not a 2 ns pulse. An
  earlier detector at the gate's threshold, four gates ahead of the sample switches, opened the
  sample only after the switch was off, so it held the body diode's or the reverse current's
  voltage and the loop worked as a bang-bang control. The detector at half the swing, two
  stages ahead of the switches, opens it within half a nanosecond of the gate's half swing.
- The turn-on sample is timed from the comparator's command, inside the channel, not from a
  buffer stage of the driver, because the channel's ports do not reach the driver. The four gate
  delays are shorter than the driver's delay to threshold at every corner.
- The thresholds come from two separate reference branches, selected at the input
  transistor's gate (NMOS) or by two input transistors' drains (PMOS), rather than two currents
  into one reference input. Each branch keeps
  its own decoupled gate voltage, so a change of state needs no settling.
- The offset sources are unipolar; the bipolar range in threshold comes from the reference
  branch's pedestal.
- The benches that hold or probe a channel's control voltages (trim, turn-on sample, loop)
  instantiate the channel whole and reach its nets by name. In the drawn NMOS channel those
  nets are labelled in the top cell, so the same benches run on the extracted netlist.
- The PMOS channel's samplers share against ``vss`` (flying capacitors), so both channels use
  one amplifier type, with a PMOS input pair.
- The level shifters delay the reset release, because in co-simulation a flip-flop's
  asynchronous reset acts only on an edge, and the clock and reset otherwise rise together
  with ``vl``.
- The bias's reference is MOS-only (a PTAT voltage on a VGS), because the specification allows
  no bipolar device.

Model
-----

``python3 -m cocdoubler.model`` is written as a command bench that signoff calls. It simulates
the doubler's blocks at the corner it is called at, through the sign-off's header and netlist,
and takes every parameter from those runs, in about 9 minutes of one core a condition. The
mismatch runs take their trips and offsets from slow transient ramps, not DC sweeps: the
sign-off runs ngspice in its HSPICE compatibility mode, where every DC point starts from the
whole operating-point search. Each mismatch run includes a copy of the corner's model header
with mismatch on and its own seed. The tank and the doubler are then solved in Python: the receive tank
(L2 1 uH, Q 30, the link's 500 ohm), Cs 47 nF and Co 10 nF, with each switch an ideal diode in
series with its on-resistance, stepped exactly between switch states until vout settles, with the
drive set so that the tank's half peak-to-peak voltage is the received amplitude. That solution
gives vout, the switch currents and their slopes at each edge. PCE is the output power over the
output power plus the loss terms, and VCR is vout over the amplitude.

.. list-table::
   :header-rows: 1

   * - Term
     - Equation
     - Parameters from
   * - conduction
     - Ron * I_rms^2 for each switch
     - Ron from the driver run, I_rms from the tank solution
   * - switching
     - f * (Qg_n + Qg_p) * vout
     - gate charge a cycle from the driver run, at 2.1, 2.7 and 3.3 V
   * - controller
     - Iq * vout
     - operating point of bias, start-up detector, logic rail and both channels, enabled
   * - turn-off lock
     - e = (Vos - a) / b, where the held sample is a + b * e
     - turn-off sample run: each switch carries a current ramp through zero at the tank's slope
       while its driver opens it about 3 ns early, on time and 3 ns late, and the channel's own sensing
       opens the sample; Vos, the turn-off amplifier's offset, from the mismatch runs
   * - reverse current
     - returned charge S * e^2 / 2, lost at vout each cycle (late turn-off)
     - S from the tank solution, e from the lock
   * - body diode
     - f * Vd * S * dt^2 / 2 (early turn-off, late turn-on)
     - Vd at 10 mA from the driver run; the turn-on residual is the driver's delay to 1 mA of
       conduction less the channel's delay from its command to the turn-on sample
   * - lock range
     - turn-off trip -Ron S (t_d - e) (MN) or +Ron S (t_d - e) (MP); turn-on trip Vos plus or minus
       dv/dt * t_l
     - trips at each source's ends from the mismatch runs; t_d and t_l from the comparator ramps,
       the channel's command timing and the driver delays
   * - jitter
     - sqrt(v_n^2 + 2kT/C) / (Ron S)
     - v_n from ``.noise`` of each comparator at its turn-off trip, C the 0.5 pF sampler

Yield draws 1000 model samples. Each trip at each source's end and each loop amplifier's offset is
normal about the mean of eight mismatch runs (seeds 1 to 8) with their sigma. A sample counts
when every loop's needed trip lies between its source's ends and each switch's turn-off error,
the lock error plus three sigma of jitter, is within 3 ns. The samplers' own charge injection and
the hold's ripple are not modelled. The controller's current is its operating point, without the
switching of the pulse logic, the samplers and the level shifters, so it reads low.

Jitter is an estimate from ``.noise``, because ngspice has no periodic noise analysis. Each
comparator sits at its turn-off trip with the off reference selected. The kit gives a fully-on
nfet_g5v0d10v5 negative thermal noise, so in the noise run MN and MP are kit poly resistors of
their on-resistance and the NMOS comparator's reference select is one of its on-resistance, read
at its operating point. None carries DC current, so the operating point is unchanged. The noise
copies leave out the inverters after the first, whose output sits at a rail. The run fails on any
negative or undefined contribution and when the poly resistors make no noise. The samplers'
kT/C is added in the model as a whole sample on each cycle, which overstates it, since the loop
averages its held samples.

``pce_curve`` gives model PCE against received amplitude into a load, for the datasheet's
curves at 200, 500 and 2000 ohm.

Layout
------

The NMOS channel is drawn by ``layout/channel_n.py``, which reads every size from the
schematic and paints Magic's layers in hand-listed rows: the pulse logic with each delay
cell's capacitor beside its own pull-down, the comparator references and the samplers under their
capacitors, the S/H capacitors in one row, the loop amplifiers, and the two integrators. Each
net has a metal3 track in the channel above its row, as long as its span, and a metal4 trunk
where it joins rows. The S/H capacitors of each sampler sit in one row as CSB, CHB, CHA, CSA,
so that both the sampling pair and the hold pair share one centre, and the two samplers mirror
each other about the block's axis. Each amplifier's input pair is one interleaved ABBA strip in
its own well. ``make layout`` draws it into ``build/layout``; the picture is
``doc/channel_n_layout.png``.

The trim bench of ``signoff/channel_n.toml`` simulates the netlist that signoff extracts from
it with capacitance only. The whole-circuit and block benches of ``signoff/cocdoubler.toml``
still run the channel's schematic: on the extracted channel the loop bench did not settle at
typical, for a cause not yet found (``signoff/pending``). The extracted wiring on the nets
that set the loop and pulse timing is, in fF: 10 to 12 on each delay cell's capacitor node
(5 to 55 fF of its own), 28 to 34 on each hold node (125 fF of its own), 18 to 23 on each
sampling capacitor's plates, 8 on the comparator's output (``signoff extract``, summed over
every capacitor on the net).

Benches and the receive link
----------------------------

The benches drive the doubler through ``benches/link.inc``: a series-resonant transmitter
coupled (k = 0.2) to the receive tank (L2 = 1 uH, C2 tuned with 4 pF of pin capacitance, Q of
30). The transmitter has 20 ohm in series, which the tank sees through the coupling as 500 ohm
across it at resonance, the ``Rlink`` of the loop, trim and turn-on sample benches. A controller
in the bench holds the tank's half peak-to-peak voltage, measured over each whole cycle, at a
set point. The drive follows what the tank needs, in units of the transmitter branch's
conductance: the open tank's own share (1 + 500/Rp), the load's share once the bench has
connected it (500/req, with the doubler's input resistance req = rl*eta/(2*vcr^2) for eta 0.9
and vcr 1.9, 61 ohm into 500 ohm), and a trim x that a PI control integrates from the relative
error, in proportion to the whole factor so that its loop gain does not move with the load. An
amplitude ramp therefore needs no integration, and the load step at Ready is met at once rather
than integrated. The set point rises from zero over 3 us, as a transmitter turns on. The trim is
bounded at 3 in those units, on top of the open tank's 1.39, so the drive is at most about 3.2
times what the open tank needs: during the passive start the doubler clamps the
tank while Co charges, and an unbounded trim wound up there and carried the amplitude over its
set point once the doubler stopped drawing.

The transmitter first had 1 ohm in series. Its own resonance (Q 43, a time constant of 2 us)
then set the control's speed. In the typical run into 500 ohm (schematic, ``signoff sim``), the
tank's peak fell to 1.33 V after the load step at Ready and came back within 1 % of its set
point 4.6 us later; at the end of the ramp to 1.5 V it was 10 % under its set point, so the ramp
ran faster than the load's own rate there, and it took 7 us to come within 1 %. The gains of
the present link (kp 3, ki 1e7/s) were chosen on a stand-in doubler of ideal diodes with the
same tank, Cs and Co, into 200 ohm, 500 ohm and 2 kohm: of the pairs swept, the one that settled
vout soonest after the load step and after a ramp at all three loads. kp 8 with ki 3e7/s left a
two-cycle limit cycle into 200 ohm, where the loaded tank answers fastest. The stand-in is a tuning aid, not a bench of
the project, and it did not foresee the whole circuit's answer at 500 ohm.

The two links compared in typical runs of the whole circuit (schematic, ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Load
     - Link
     - First 1.7 V window after Ready
     - Tank at the end of the ramp to 1.5 V
   * - 200 ohm
     - 1 ohm, kp 4, ki 2e6/s
     - 9.5 us
     -
   * - 200 ohm
     - 20 ohm, kp 3, ki 1e7/s
     - 7.0 us
     -
   * - 500 ohm
     - 1 ohm, kp 4, ki 2e6/s
     - 9.8 us
     - 10 % under its set point
   * - 500 ohm
     - 20 ohm, kp 3, ki 1e7/s
     - 11.2 us
     - 3 % under its set point

With the earlier form of the present link (the drive a fixed gain times the set point, times
the exponential of the whole PI output) the amplitude rang for about 6 us after the load step
into 500 ohm (between 1.48 and 1.76 V), and between 10 us and Ready it moved between 1.35 and
1.86 V: that drive's gain suited the loaded tank, about ten times what the open tank needs, so
the drive started ten times too high and the integrator had to wind it down through the start. A 3 us start
with it overshot to 1.95 V (15 %), so that bench kept a 10 us soft start.

With the feed-forward of the tank's needs, the bounded trim and the 3 us start (typical, 500
ohm, schematic, ``signoff sim``; the run before it, of the earlier link, in brackets): Ready at
22.8 us (26.1), ACTIVE at 11.0 us, the 1.7 V window 5.1 us after Ready and the 1.5 V window 4.6
us after its ramp, the run over at 50.2 us (59.8) in 26.6 minutes (31.0) with the two side by
side. PCE, vout and VCR in both windows agree with the earlier run within 0.01 points and 0.2
mV; the worst turn-off errors read 1.60 ns for MN (2.35) and 3.57 ns for MP (3.59). The start
still overshoots a little: the cycle's amplitude reached 1.737 V at 10 us, dipped to 1.41 V when
ACTIVE began, and rose again to 1.740 V (2.4 %) as Co finished charging; just after the load step it
read 1.764 V, and it settled within 0.3 % 3.5 us
later. At each ramp's end the amplitude fell about 3 % below its set point and came back in about 3
us: on the stand-in the trim went low during the ramps, where Co carries part of the load. A feed-forward of that share
(the drive's load part scaled by 1 + rl(Cs + 2Co)/2 times the set point's relative slope) was
tried on the ideal-diode stand-in and overcorrected (the amplitude 5 % under its set point in
the ramp into 500 ohm), so it was not kept.

The peak and trough trackers have a 0.1 S slope with a 0.5 mV knee. Their first form (35 mA
at a 2 mV knee) overshot each peak by 1 to 2 %, and the tank then sat that much below its set
point (1.477 V at a set point of 1.5 V in the typical run into 500 ohm).

Once the doubler is loaded it is a slow plant for this control. The tank is clamped to about
half of vout, and vout follows a change of drive with a time constant of 3 to 6 us (200 ohm to 2
kohm), set by Co, Cs and the load rather than by the link. A fixed hold therefore either wastes
time or ends before vout has settled. In the whole-circuit bench the load is switched in when
``ready`` rises, and the amplitude then holds at 1.7 V, ramps to 1.5 V, holds, ramps to 1.2 V
and holds. A hold whose window a row reads (1.7 V at every load, the turn-off rows' lock point,
and 1.5 V at 500 ohm and 2 kohm) ends 24 cycles after the bench has seen vout settle, which
leaves a 20-cycle window and four spare starts; in the typical run into 500 ohm the window's
rule was met four cycles before the bench's detector settled. The bench sees vout settle when each cycle mean
stays within 4 mV of the means 3, 6 and 9 cycles before it for three cycles, which is stricter
than the window's own rule (5 mV over 10 cycles). Three matched transmission lines delay the
held cycle mean. A hold also ends at its limit (20 us at 1.7 V, 16 us at 1.5 V) and the run
stops if Ready has not risen by 31 us (its limit is 30 us), so a doubler that never settles
still ends and fails its rows for want of a window. The other holds (1.5 V into 200 ohm, 1.2 V
at every load) last 1 us, seven cycles at the level: they only carry the turn-off rows, which
count every conducting cycle after lock, in the ramps as in the holds.

A ramp is an exponential at 80 % of the rate at which the load (about 2A/rl) can pull Cs and two
Co down, so both diodes keep conducting every cycle: a time constant of 84 us at 2 kohm (3 mV a
cycle at 1.7 V), 21 us at 500 ohm and 8.4 us at 200 ohm.

The trim bench (``python3 -m cocdoubler.trim`` with ``benches/trim.sp``) runs both channels
with their drivers on one ``ac`` node, vout held at the case's level and the receive tank started
from its settled state, at the steepest case (1.7 V into 200 ohm) and the gentlest (1.2 V into
2 kohm), for each mismatch sample. The channels take their currents from the bias block, as in
the chip, so each offset source's range and the comparator's current follow the corner as they
do there. A DC sweep of the four loop controls gives each source's range. The loops then start
mid-range and run 24 cycles, and each lock point is the fixed point of a second-order fit to
the last 16 cycle means. A fit counts only with a pole under 1, a residual under 0.02, a gain of
at least 0.02 a cycle and the lock within 0.1 of the levels seen. A loop that misses any of
these runs on from where it stopped, for up to six passes in all, and a sample with a loop that
never locks leaves its figure unmeasured and fails. The bench then bisects each comparator's trip
with its sources off, at the corner's vdd.

Simulation time
---------------

A whole-circuit run is 567 BSIM4 transistors and the sequencer in co-simulation. Once the
doubler is active, the switching edges (comparators, sample pulses, gates) take most of the
steps, about 750 a cycle. Three settings were compared on the first 20 us of the typical run:

- KLU in place of ngspice's default Sparse solver: the same sequence times and gate edges in
  two thirds of the CPU time. The whole-circuit bench and the loop, turn-on sample, current and
  passive benches use it. The trim bench keeps Sparse, whose sweeps' operating points KLU
  failed to find; KLU chosen for its lock runs alone (``option klu`` before each ``tran``)
  took longer than Sparse on the typical sample with seed 1. A 2 ns step cap on those lock runs
  (0.5 ns now) took 0.8 of their CPU time there, but moved the steep PMOS turn-off lock point
  from -0.17 to -0.31 of its range and left two loops unsettled for a second pass, so the
  trim bench keeps its 0.5 ns steps.
- A 2 ns cap on the step (0.5 ns before): gate edges within 0.1 ns, 0.88 of the CPU time.
- ``set xtrtol=7``: ngspice holds the truncation tolerance at 1 whenever a circuit has XSPICE
  devices, as here; 7 halved the steps and took 0.82 of the CPU time, but over a whole run vout
  wandered by about 10 mV every 2 us and no window opened at typical into 500 ohm. The bench
  keeps the tolerance at 1.

Moving from 0.5 ns to 2 ns steps also moved the worst turn-off error of the typical run into
500 ohm, from 2.75 to 3.35 ns for MP and from 0.71 to 1.59 ns for MN (schematic, the holds of
the time); the figures carry that much numerical spread.

The typical run into 500 ohm was then repeated with a 1 ns cap, half the bench's, on the
channels with the gate-timed turn-off sample and 5 pF integrators (``signoff sim`` with the
step cap edited in a copy of the bench, schematic). Every figure moved by less than a tenth
of its row's limit, so the bench keeps its 2 ns cap:

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ns cap
     - 1 ns cap
     - Spread
     - Tenth of the limit
   * - pce15, pce17
     - 90.457, 89.980 %
     - 90.459, 89.954 %
     - 0.03 points
     - 8 points
   * - vcr (1.5 V, 500 ohm)
     - 1.9186
     - 1.9186
     - below 0.0001
     - 0.175
   * - vout at 1.5 V
     - 2.8738 V
     - 2.8738 V
     - 0.1 mV
     - 0.21 V
   * - toff_n
     - 1.60 ns
     - 1.32 ns
     - 0.27 ns
     - 0.3 ns
   * - toff_p
     - 4.21 ns
     - 4.21 ns
     - 0.01 ns
     - 0.3 ns
   * - ready
     - 22.814 us
     - 22.814 us
     - below 0.001 us
     - 3 us
   * - ACTIVE, ACQUIRE
     - 16.03, 63.99
     - 16.03, 63.99
     - below 0.01 cycles
     - 0.05 cycles (of 0.5)

Both runs opened the 1.7 V window 16.1 us after Ready and the 1.5 V window 4.7 us into its
hold. toff_n's spread is close to its tenth, so its figures carry about 0.3 ns of numerical
uncertainty.

With the adaptive holds and the corrected receive link, the tolerances were compared again on
the first 25 us of the typical run into 500 ohm (the last 10 us of it switching, up to five
runs side by side), with ngspice's ``rusage``:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time
     - Accepted and rejected steps
     - Gate edges at 23 to 25 us against the bench's setting
   * - bench (truncation tolerance 1, Trap, KLU)
     - 1,095 to 1,171 s
     - 82,168 and 31,011
     -
   * - ``set xtrtol=2``
     - 975 s
     - 61,565 and 22,227
     - up to 1.8 ns (MN), 2.7 ns (MP)
   * - ``set xtrtol=3``
     - 791 s
     - 50,167 and 17,038
     - up to 3.3 ns
   * - ``option reltol=2e-3``
     - 958 s
     - 61,561 and 22,269
     - up to 1.6 ns (MN), 2.9 ns (MP)
   * - ``option abstol=1e-10 vntol=1e-5``
     - 1,158 s
     - 82,080 and 30,900
     - 0.07 ns
   * - ``option method=gear``
     - 1,328 s
     - 113,175 and 44,070
     -
   * - bench without its three delay lines
     - 1,123 s
     -
     -

Of the time, 75 % is device evaluation (567 BSIM4 transistors) and 12 % factoring; a step takes
3.7 Newton iterations. Over whole typical runs into 500 ohm, ``xtrtol=7`` took 36 minutes
(65.9 us) but opened no 1.7 V window (106 of 135 candidates rejected for drift), and moved the
turn-off error of MN from 1.70 to 2.86 ns; ``xtrtol=3`` took 48 minutes (73.4 us) and opened no
window at all: vout wandered by 20 mV from cycle to cycle at 1.7 V, where the bench's tolerance
holds it within 1 mV. The loops' held samples need the tight tolerance, so it stays at 1.

About 80 of the 815 steps of an active cycle (typical, 500 ohm, 18 to 20 us) fall in the 6 ns
around the cycle boundary, where the link's detectors take and reset their peaks and the bench
takes the cycle mean. On the ideal-diode stand-in, 2 ns detector pulses with slower switches
(100 and 300 ohm in place of 10 ohm) saved 16 of 147 steps a cycle; the slower switches alone,
with the 1 ns pulses, made the amplitude control oscillate by about 3 % peak to peak with a
period of about 6 us. The detectors are unchanged.

Run time of CI
--------------

``make check`` is what CI runs. After the project's tests and the drawn channel's checks (under
a minute together) it runs the whole design's configuration with one job a core. signoff
queues the nine whole-circuit runs first, the three into 200 ohm last, so on 8 cores the ninth
(ff_hot into 200 ohm, 29 to 46 minutes) starts when the first ends and still ends long
before the runs into 2 kohm; the trim samples, the model bench and the block benches take cores
as the whole-circuit runs end. On the project's 8-core machine CI of 2761ef9 took 6,616 s (110
minutes), and a local run of ``.ci/run`` on a clean clone of 785c9f1 (empty HOME, schematic)
took 9,970 s (166 minutes) and ended SIGNOFF OPEN: both are over the specification's aim of 30
minutes, and the second over the 7,200 s that CI allows. This stands open in
``signoff/pending`` (``ci_time``). In that run the whole-circuit runs took, from start to
record:

.. list-table::
   :header-rows: 1

   * - Corner
     - 200 ohm
     - 500 ohm
     - 2 kohm
   * - tt
     - 39 min (37.8 us)
     - 69 min (54.8 us)
     - 104 min (79.9 us)
   * - ff_hot
     - 46 min (33.4 us)
     - 54 min (46.4 us)
     - 102 min (76.3 us)
   * - ss_cold
     - 63 min (51.7 us)
     - 75 min (60.5 us)
     - 106 min (89.4 us)

Each ran the same simulated time as in the local CI run of a92a73e, where they took 29 to 87
minutes; the runs into 2 kohm would have been stopped at the 90 minutes then allowed. ff_hot
into 200 ohm waited 39 minutes for a core. The 90 trim samples took 2 to 11 minutes each, the
model bench 11 to 12 minutes a condition, and the block benches up to 16 minutes a corner (the
turn-on sample bench; the loop, passive and shifter benches 9 to 11).

The time of a run follows the machine's speed more than anything in the bench. A whole-circuit
step (567 BSIM4 transistors, about 3.7 Newton iterations) has taken from 8 to 18 ms of wall
time on the machines that ran this bench. The typical run into 500 ohm took 48 minutes for its
283,733 steps (54.8 us, 10.2 ms a step) in a ``signoff sim`` run of 2761ef9 on 8 cores, with up
to seven other runs on the machine at times. Other runs on the machine slow a run by up to
about a third: one trim sample (typical, seed 1) took 134 s with one other run on the machine
and 160 to 181 s with seven copies beside it.

The whole-circuit bench ends each run by its own rule (after its last hold, or at 31 us when
Ready has not come; 200 us at most), so its time allowance in the configuration only stops a
run that has hung. It is 180 minutes: at 18 ms a step the run at ss_cold into 2 kohm would take
about 150 minutes. The trim samples, the model bench and the block benches stay within
signoff's default 30 minutes at that speed.
