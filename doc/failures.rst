Design failures
===============

Each entry is a failure met while designing, with its cause and the fix taken.

Channels
--------

- **Turn-off range short in circuit.** The turn-off threshold reached only -37 mV in the
  closed loop against +28 mV in a DC sweep, because the 6 uA source gave about 4.7 uA there.
  The turn-off source now gives 8 uA into 50 kohm.
- **Control transistor too weak.** A 1/8 um control device needed about 2 V of overdrive for
  10 uA, so the error amplifier ran into its rail before the source reached its top. It is now
  4/2 um (NMOS channel) and 1/4 um (PMOS channel).
- **Preset far from the range.** With the integrator preset to vdd, the amplifier slewed about
  1.2 V, some 30 cycles, before the source conducted at all. The preset is now a replica gate
  voltage at 0.25 uA, the low end of the range.
- **Samples taken on the wrong side of the switching edge.** Ending both samples on gate
  detectors put four gate delays after the gate crossed its level, by which time the gate had
  moved 2 V. The turn-on sample then held -Ron*i of a conducting switch and drove the turn-on
  source to its top; the turn-off sample held the body diode's voltage. Both samples now end a few
  gate delays after the comparator's command edge, ahead of the driver.
- **PMOS turn-on loop at half the cycle rate.** With a 2/2 um NMOS control device the loop gain
  was above the stable limit of the two-pole loop and the held sample changed sign every cycle.
  The control device is now 1/4 um.
- **Turn-off sample timed from the command.** Timed four gates after the command, the
  turn-off sample's opening depended on the driver's delay and on its own slow switch drive:
  in the loop bench at typical it opened 0.63 ns after both gates had crossed half their swing,
  and the held samples did not reach zero (below). toff_p read 2.3 to 4.6 ns late at typical in
  the last local CI run. The sample is now timed from the switch's own gate at half its swing,
  through drivers sized for the sample switches.
- **Turn-off amplifiers' gain.** At lock the loop bench (typical, schematic) held -1.9 mV
  (NMOS) and -4.1 mV (PMOS) of turn-off sample, where the integrating amplifier's output had
  come to rest away from its balance point: about 1.3 ns of turn-off error at 500 ohm, and four
  times that at 2 kohm. The turn-off amplifiers' mirrors and outputs went to L 8 um, and the
  held differences fell to -0.7 and -1.4 mV. The same change on the turn-on amplifiers made the
  PMOS turn-on loop ring at 100 to 200 mV for 30 cycles after the preset, because its leak had
  damped the PMOS pair's coupling through the tank; those keep L 2 um, and the PMOS turn-on
  amplifier now runs on a quarter of the NMOS one's current (pole 0.865 at tt, loop bench).
- **Loop poles above 0.8 after the gate-timed sample.** Sampling at the switch's opening raised
  the turn-off loops' gain, and with the leak gone every loop's pole pair sat at 0.83 to 0.87
  at tt. Degenerating the turn-off amplifiers' pairs (twice lower gm) gave 0.851 but doubled
  the PMOS held difference at lock, to -5.9 mV, because the DC gain fell with the gm. The
  integrating capacitors went from 2 pF to 3.5 pF (0.838), then to 5 pF for all four loops:
  0.789 at tt and 0.816 at ss_cold (loop bench, schematic), with the DC gain unchanged, but
  they slewed too slowly for the load step (below). Third attempt: 2 pF again with a 0.125 pF
  hold, which moves the hold's own pole from about 0.45 to 0.3: 0.795 at tt, 0.873 at ss_cold,
  0.757 at ff_hot, and 0.823 at tt once the PMOS comparator selected its reference in the
  drains. Open in the design (loop_pole_typ).
- **Comparator delay at ss_cold, and a push-pull comparator not yet adopted.** The comparator
  bench (20 mV overdrive, schematic) gave the fixed-current comparators 2.4 ns (NMOS) and 2.7 ns
  (PMOS) at tt but 46.4 ns for the PMOS one at ss_cold. There the input transistor's gate sits
  near half the supply, where both devices of the reference select are nearly off, so the input
  step couples into the gate through the transistor's own capacitance and the threshold follows
  the input until the gate recovers. Two push-pull comparators were tried, each with a twin of
  the input device that feeds a fold current mirrored back onto the output node. With a 4/0.5 um
  pair the turn-off edge took 5.3 ns (NMOS) and 6.4 ns (PMOS) at tt, because the pair saturated
  deeply on the idle side. With a 1/0.5 um pair it took 3.9 and 4.2 ns at tt and 12.4 ns (PMOS)
  at ss_cold; three select gates in parallel brought that to 9.3 ns and 50 fF on the gate to
  8.4 ns, each sharing charge between the two references at every change of state. That
  comparator also raised the controller current from 94.1 to 138.1 uA at tt, and its small pair
  raised the offset spread over two trim samples from 21.7 to 36.0 mV (NMOS). It was not taken;
  the select's drive at ss_cold is the cause to mend first.
- **PMOS comparator's reference select nearly off at ss_cold.** A probe of the comparator bench
  at ss_cold (schematic) showed M1's gate at 1.06 V, about 1 V below vdd, where the select's
  NMOS and PMOS are each near threshold. The 120 mV input step lifted that gate by up to 60 mV,
  and 100 ns later it still sat 11 mV high, so the delay read 48.8 ns. A native NMOS in the
  select read 4.02 ns but is not a g5v0d10v5 device, and a select ten times wider read 4.65 ns.
  The comparator now has one input device on each reference's gate, with a 1 um PMOS switch in
  each drain, where the switch has most of the supply as drive. The references are then never
  switched. The comparator bench reads 3.87 ns at ss_cold, 3.21 ns at tt and 3.24 ns at ff_hot
  (signoff sim, schematic), against 2.68 ns at tt before, and the current fell slightly. In a
  probe with the select flipping at 6.78 MHz and the input held, the selected gate sat at most
  2.5 mV off its held value from 50 ns after each flip on, at all three corners, against up to
  8.1 mV at ff_hot with the shared gate. In five trim samples at tt (trim bench, schematic) the
  PMOS sources' 3-sigma use of their range was 0.46 to 0.55, against 0.56 to 0.68 before.
- **Turn-off sample in the gate's feedthrough (open).** With the sample opening 0.4 ns after
  the gate's half swing, the typical whole-circuit run into 500 ohm still read toff_p 3.9 ns and
  toff_n 1.9 ns late. In that record MP's current passed zero 3 ns before its gate's half swing,
  and at the gate's edge its charge through MP's overlap capacitance lifted ac by about 7 mV,
  back to the reference, just as the sample opened, so the held sample read near zero with
  6.5 mA still flowing backwards. A sample opening about 1.5 ns (NMOS) and 1.8 ns (PMOS) after
  the edge, behind two loaded inverters, gave 0.37 and 0.73 ns median turn-off error at 1.5 V
  into 500 ohm (loop bench's tank, schematic, no kick), because the swing that the current left
  on the tank then outweighs the feedthrough. Its detector gain is about three times higher,
  so the turn-off loops' poles rose to 0.87 at tt and the loops did not settle at ss_cold with
  5 pF integrators. Not taken yet; the turn-off integrators need about three times the
  capacitance with it.
- **Slow acquisition on 5 pF.** With 5 pF integrators the PMOS turn-off amplifier, on 0.25 uA,
  slews at about 7 mV a cycle, and in the turn-on sample bench MP opened at its preset (the
  earliest turn-off) for about 60 cycles. The bench's search for the turn-on zero, 10 cycles
  long, then found the NMOS sample positive at every step and gave no figure at tt. The search
  now runs for 75 cycles (on_sample_n -0.29 ns, on_sample_p 0.18 ns at tt). In the doubler
  the same slewing lasts into READY, and at typical into 500 ohm the 1.7 V window opened 16 us
  after Ready. The 2 pF integrators that replaced them slew two and a half times faster; the
  search keeps its 75 cycles.
- **Load step into 200 ohm with 5 pF integrators.** In the local CI run of the 5 pF
  integrators, connecting 200 ohm at Ready pulled vout from 3.3 V to 1.7 to 1.9 V for about
  12 us at typical, because the loops, slewing at a fifth of their earlier rate, took some 80
  cycles to follow the load, and no 1.7 V window opened. At ff_hot vout settled at 2.33 V
  with MP's turn-off loop stuck (44 of 142 cycles without forward current), pce15 read 72.8 %
  and toff_p 17 ns. Cause: the loop pole's floor is the hold's own pole (see the architecture
  document), which 5 pF only hid by lowering the gain, at the cost of the slew. Fix: 2 pF
  integrators again and a 0.125 pF hold, so that each sample moves the hold about 0.7 of the
  way. Loop bench (schematic): 0.795 at tt, 0.873 at ss_cold, 0.757 at ff_hot. In the
  whole-circuit runs of that design (``signoff sim ... doubler``, schematic) the 1.7 V window
  into 200 ohm opened 6.1 us into its hold at typical, and at ff_hot into 500 ohm pce17 and
  pce15 read 89.0 and 89.1 %.
- **Offset current's headroom with 1 V of lead.** A single reference branch would have had to
  move its gate by up to 1 V at each change of state, through a starved diode; the branch is
  now split in two, one per state, each with its own decoupling capacitor.

Bias, start-up and logic rail
-----------------------------

- **Bipolar device in the reference.** The first bias was a current-mode bandgap on the kit's
  vertical PNP, which the specification does not allow. It is now MOS-only: a weak-inversion
  beta multiplier's PTAT drop added to a VGS.
- **Start-up injector reversed at low vdd.** An injector between the PMOS and NMOS gate lines
  reversed when the PMOS line fell below the NMOS one, and held a partial state at ss_cold. The
  kick now pulls the PMOS line to vss.
- **Kick released too early.** A weak stack against the NMOS line released the kick at a few
  nanoamperes, and the core took 5 to 10 us to regenerate. The release is now a current
  comparison at about a third of the working current.
- **Kick held on.** A four-device pull-up stack still passed 0.4 uA at 3.3 V and held the kick.
  The stack has twelve devices.
- **vref overshoot.** vref overshot to about 2 V after the kick and could fall only through its
  load resistor behind a Miller capacitor, so start took 2.7 us. The Miller capacitor has a
  series resistor and the driver carries 2 uA.
- **Mirror ratio moved with vdd.** Channel-length modulation moved vref by 1.6 % from 1.8 V to
  2.7 V. The mirror is self-cascoded (0.4 %).
- **Follower in triode at 1.4 V.** At ss_cold the follower's loads left saturation and vref
  followed vdd. The loads are wider and the input pair narrower and longer.
- **Bias loop phase margin.** The first loop had -11 degrees at 1.9 MHz; longer mirrors, a
  smaller diode current and small capacitors across the upper tap resistors fixed it.
- **Start-up detector early output.** vok reached 0.72 V at vdd 0.6 V on a slow ramp, and
  glitched at 1.27 V (tt) and 1.40 V (ff) because ib flowed before vref settled. A capacitor
  from the inverted output to vdd, a vref check and a 3 us filter on the rise fixed both.
- **Detector crowbar.** At ff the output node stuck mid-rail with a 10 uA crowbar between a bleed
  and the pull-up. The bleed is gone and the pull-down is switched by the comparator.

Level shifters and sequencer
----------------------------

- **Start-up detector early on a fast ramp (open).** On the ``lvl_ramp`` bench's vout ramp
  shaped like the whole circuit's, at ff_hot, ``vok`` rose at 1.668 V, below the 1.75 V bound
  that the start-up bench holds on its own slower ramp. The cause is not yet found.

- **Reset lifted through gate capacitance.** rstn_l floated while vl was near 0 V and rose by
  up to 0.3 V at ss -40 C; a 32 fF MIM capacitor holds it.
- **Reset released with vref absent.** Under a fast ramp the detector's nodes started at 0 V and
  briefly released reset with no vref. A MIM capacitor from vdd holds the check node.
- **Sequencer never left reset.** The clock and the reset both rise with vl, so Icarus saw no
  clock edge and no reset edge while reset was low, and the flip-flops stayed unknown; ``act``
  never rose. The reset release is now delayed by about 0.6 us after vok and vl-good, so the
  clock runs while reset is held.
- **Outputs lifted by a rising vout.** In the whole-circuit run at ss_cold into 500 ohm (doubler
  bench, schematic, the local CI run of the link's feed-forward), ``acq`` reached 0.69 V,
  ``ready`` 0.52 V and ``act`` 0.48 V as vout passed 0.97 V, before ``vok`` existed. At typical
  ``acq`` reached 0.52 V. Below the thresholds every node of the output NOR floats, and each
  output sat where its capacitances to vout and to vss divided vout, about half, until vokb took
  hold near 1 V. The power-up row missed it because its 100 ns ramp to 3.3 V turns vokb on at
  once. Each output now has a 5 by 5 um MIM capacitor to vss, with the NOR twice as wide, and
  vokb a 4 by 4 um one from vout. On the ramp bench's circuit the highest output before ``vok``
  fell from 0.82 V to 0.19 V at ss_cold (schematic).
- **Clock counted twice.** An ``adc_bridge`` with a 0.6 to 1.2 V band passes every edge through
  X, and the Verilog counts 0 to X and X to 1 as two rising edges, so ACTIVE and ACQUIRE lasted 8
  and 32 cycles. Both thresholds are now 0.9 V.

Drivers
-------

- **Switch beyond the model bins.** A 2 mm single instance gave "could not find a valid
  modelname": the bins go by total W up to 1010 um. The switches are repeated 1000 um instances.
- **Junction model with no series resistance.** The parasitic ``diode_pw2dn`` divides its series
  resistance by an area the kit does not scale, which stopped the operating point. The p-well
  junction uses ``diode_pw2nd_05v5``.
- **Buffer charge.** The first chain drew 50 % more charge than the bare gate; smaller last
  stages cut it by 10 % at the same delay.

Benches and measurements
------------------------

- **Link drive with no operating point.** The link controller's integrator had no DC path, so
  the operating point put it near 1e5 V and the tank at kilovolts. It has a leak and starts at
  1 ns.
- **Amplitude control.** A peak detector with a 20 us droop hid amplitude drops, and a linear PI
  control with high gain oscillated at light load. The bench now takes each whole cycle's peak
  and trough and controls the logarithm of the drive.
- **Windows that never opened.** At typical into 500 ohm the 1.5 V window did not open in its
  7.5 us hold, so doubling_typ had no figure. Three causes were found in the bench. The peak
  trackers overshot each peak, so the tank sat 1 to 2 % below the set point. The PI control,
  with no feed-forward, undershot after each ramp and then rang with a period of about 4 us.
  The holds were fixed, while vout follows the drive with a time constant of 3 to 6 us. The
  trackers now overshoot by about 1 mV, the drive is proportional to the set point, and each
  hold that a row reads ends 30 cycles after the bench sees vout settle, or at its limit.
  On a bench doubler of two junction diodes, a sweep of the PI gains and a drive lead over
  each ramp gave no shorter settling, and a cascade that regulated vout under the amplitude
  loop did not settle within its holds.
- **A slow transmitter.** The link's transmitter had 1 ohm in series, and its own resonance (Q
  43, a time constant of 2 us) set the amplitude control's speed: at typical into 500 ohm vout
  took 66 cycles from Ready to its first window, and after the ramp to 1.5 V the tank sat 10 %
  under its set point and crept back over 7 us. The transmitter now has 20 ohm in series, which
  the tank sees as the 500 ohm of the block benches' ``Rlink``, and the integral gain is five
  times higher (kp 3, ki 1e7/s). At typical into 200 ohm the first 1.7 V window now comes 7.0 us after
  Ready (9.5 us before), and the tank follows the ramp to 1.5 V within 3 %; into 500 ohm the load
  step now rings for about 6 us and the first window comes 11.2 us after Ready (9.8 us before).
  Before Ready, with either link, the amplitude still overshoots by 6 to 9 % at the end of the
  soft start and dips by up to 20 % as the doubler changes state (the start-up overshoot below).
- **Floating outputs read as a sequence.** With vout at 0.4 to 0.8 V nothing drives the
  sequencer's shifted outputs, and they float at about half of vout; with the faster link vout
  rose sooner, act, acq and ready read as high at 6 us, and the measurement reported that act
  did not rise before acq. A logic level now counts as high only above 1 V as well as above half
  of vout. The ss_cold runs of the earlier CI runs had reported the same message, with act, acq
  and ready floating up while vout rose, and were listed as having no sequence; a rerun of the
  ss_cold deck into 500 ohm, run to 33 us, reads act at 18.39 us, acq at 20.75 us and Ready at
  30.20 us (ACTIVE 16.0 and ACQUIRE 64.07 cycles): the sequence runs at ss_cold, and Ready comes
  0.2 us past its limit.
- **Bench latch with no DC path.** The Ready latch and its timer had only capacitors, so the
  operating point failed and ngspice went on from a transient one.
- **pwl() in a B source.** ngspice accepts only literal points there; the amplitude schedule is
  written with min and max.
- **Icarus reset.** In the sequencer's testbench a reset set to 0 at its declaration never made a
  falling edge, so the outputs stayed X; the testbench drives it from X to 0.
- **Truncated ASCII record accepted.** A file cut inside its last number still parsed; an
  unterminated last line now counts as cut short.
- **Feedthrough case too weak.** With a 0.3 ns decay and a 2 % share the test's feedthrough
  never crossed zero; the case uses a 0.1 ns decay and a 1 % share.
- **Ringing on the bias bench's sense node.** Trapezoidal integration rang and start_us read
  10 us; the bias bench uses Gear integration.
- **Samples a gate delay ahead of the switch.** With the samples opening two gate delays after
  the command, both loops locked about 1 ns late (the driver's own delay less the two gates), so
  the switches turned off with a little reverse current. The samples now open four gate delays
  after the command.
- **Turn-off error read as zero.** The turn-off measurement took any zero crossing of the pin
  current before t_off as a late turn-off; MN's and MP's gate feedthrough, 3 to 5 mA while the
  gate falls, crossed zero just before t_off on every cycle, so every turn-off read about 0 ns.
  A late turn-off now needs the crossing before the gate leaves 90 % of its swing.
- **Spurious brown-out at Ready.** When the load is switched in, vout falls at up to 2 V/us; vl
  drooped to 1.16 V and vref dipped to 0.99 V, so the vl-good detector reset the sequencer and the
  doubler fell back to its passive state. The fixes, each at its block:

  - vlogic: its Miller capacitor from the pass gate to vl needed Cc*dV/dt from a sub-microamp
    amplifier and pushed it into vl. Cc is 1 pF and two slope sensors, one for each direction of
    the supply, drive the pass gate through a dead band. Current-buffer compensation (unstable
    over the load range) and a current-mode gate (about 100 pF) were tried first.
  - bias: the PMOS mirror gates lagged the step and the core current dipped 25 %; the cascodes
    now have their own gate bias and the core an NMOS cascode. vref comes from a filtered replica
    through a buffer with an NMOS output stage, which has no capacitor to a node that moves with
    vdd.
  - start-up detector and level shifters: nodes released by slow pull-ups lagged a rising supply
    by about 1.2 V for 10 us; each has a weak keeper once released.
- **Slope sensors' mismatch.** Small weak-inversion mirrors gave the vlogic slope sensors ±50 %
  gain under mismatch; they are longer, and the falling dead band is a matched difference.
- **No window at ss_cold into 200 ohm.** In the last local CI run the amplitude swung between
  1.56 and 1.95 V after the load step, with a period of about six cycles, for the whole 20 us
  hold, so no 1.7 V window opened and the turn-off rows had no lock there. At tt and ff_hot into
  200 ohm the same link settled. Cause not isolated yet: the loaded tank answers fastest at 200
  ohm, and at ss_cold the loop bench also found the PMOS turn-on loop unsettled before its kick,
  so either the link's control or the channels' loops may be ringing. Open.
- **A hold ended before its window.** At ss_cold into 2 kohm the bench's settle detector ended
  the 1.5 V hold after 44 cycles, but no 20-cycle window in it passed the window's rules (11
  starts rejected by drift, 4 by the energy rule), so vcr had no figure there. The detector
  checks nine cycles of means, while the post script's energy rule spans 20 cycles, and vout's
  time constant into 2 kohm is about 20 us, so the tank was still creeping when the detector
  settled. Holds into 2 kohm now run 40 cycles past the detector's settling, not 24. At ss_cold
  into 2 kohm both windows then opened (1.7 V at 38.6 us, 1.5 V at 64.0 us) and vcr read 1.965
  (doubler bench, signoff sim, schematic).

Delay-loop benches
------------------

- **Loops not excited.** A 0.1 V amplitude step moved the loops less than their own cycle-to-cycle
  spread, so the pole fits were fits to noise. The loop bench kicks each control node instead.
- **Simulator jitter.** A 0.5 ns maximum step gave 0.15 ns of turn-on jitter; the loop benches
  run at 0.2 ns.
- **PMOS loops ringing together.** The PMOS turn-on and turn-off loops rang as a coupled pair
  through the tank at 0.885 a cycle. The PMOS amplifiers now run on half and a quarter of the
  NMOS channel's tail current (0.846 at tt).
- **Forced control fed the bench's integrator.** Once the turn-on sample bench instantiated
  each channel whole, its forcing source sat between the control node and the bench's own
  integrator node. The channel's amplifier then drove its output current through that source
  into the integrator, which drifted, and MN's held sample kept one sign over every step
  (typical, schematic). The control is now forced from ground at the integrator's voltage plus
  the step.
- **PMOS loops still creeping at the kick.** With the 0.25 uA PMOS turn-off amplifier on 2 pF,
  the PMOS turn-off sample still moved 8 mV in the 8 cycles before the kick at 8.5 us (typical,
  schematic), so the bench refused to fit. The kick now comes at 10 us.
- **One side's unsettled step voided both.** In the CI run of the restored delay cells, the
  turn-on sample bench at ss_cold gave no figure for either channel, because MP's held sample
  still moved 7.9 mV at the end of its 12-cycle step -1, where the settle band allows 7.3 mV.
  The post script now measures each channel on its own, and each step lasts 16 cycles. At
  ss_cold, tt and ff_hot both channels then met their rows (turn-on sample bench, signoff sim,
  schematic).
- **MP's turn-on loop too quick to fit at ss_cold.** After the kick, MP's turn-on sample came
  back inside its noise band within 9 cycles, so the loop bench fitted no pole and loop_pole
  has no figure at ss_cold (loop bench, signoff sim, schematic). Open.

Trim bench
----------

- **Ideal bias sinks.** The trim bench fed each channel from an ideal 2 uA sink, because the
  bias block was thought to cost hundreds of Newton iterations at each DC point of the sweeps.
  The sinks do not follow the corner as the bias block's current (vref over a poly resistor)
  does, so the offset sources' ranges and the comparators' currents differed from the chip's.
  In the last local CI run 12 of 90 samples left a trim figure unmeasured. The bench now takes
  the channels' currents from the bias block, as the loop and turn-on sample benches do. Its
  sweeps need gmin stepping at the same 136 points as before, and the first deck of typical
  seed 1 took 163 s of CPU against 128 s with the sinks. With the bias block, typical seed 14
  locks every loop in its first pass (its gentle NMOS turn-off loop at +0.04 of its range,
  where it had crept towards -0.92), and at ss_cold seed 18 MN closes in every steep cycle
  (with the sinks it stayed on from the tenth cycle and every steep figure was lost). In run
  tt30 (typical, 30 samples, schematic) every sample measured every figure, and at ss_cold seed
  30 every loop locked in its first pass, where MP had missed three of 16 cycles.
- **Gentle NMOS turn-off loop locking near its empty end.** In some samples this loop locks at
  -0.9 to -1.0 of its range, where the source's control device is nearly off and a cycle moves
  the level by little. Started mid-range, it crept there at 1 - a1 - a2 = 0.002 to 0.012 a
  cycle, under the 0.02 that the lock rule asks, and three passes of 24 cycles did not reach
  the lock (the last local CI run: typical seeds 14, 17 and 29, ff_hot seed 14). The bench now
  runs up to six passes. In run tt30, five of the 30 samples (seeds 7, 10, 22, 23 and 26)
  locked this loop at -0.91 to -1.01, seed 7 in its fourth pass, and the other 25 between
  -0.17 and +0.58. The row reads -1.42 to +1.41 (mean +- 3 sigma) there, against +-0.75: at the
  gentlest slope the turn-off source's empty end does not reach far enough for every sample.
  At ss_cold the gentle NMOS turn-off loop of seed 28 locked at -1.00 in its second pass, and
  the gentle PMOS turn-off loops of seeds 2 and 18 at -1.00 and -0.99. Open in the design.
- **Turn-off block longer than a cycle at ss_cold.** At ss_cold seed 23 (bias block, schematic,
  a 12-cycle rerun of the steep case with the pulse generator's nodes saved) the 50 ns block
  after each MN turn-off lasted 146 to 150 ns. The comparator called for MN 15 to 23 ns into
  every other cycle, but the block was still on, so MN closed only in alternate cycles from the
  third cycle on, the NMOS loops ran to +0.95 of their ranges, and the sample lost every lock
  and slope figure. The block's delay cell is starved by ``nb``, which now follows the bias block. Open in
  the pulse generator.
- **Steep PMOS turn-on loop ringing at ss_cold.** At ss_cold seed 18 (bias block, run b_ss18,
  schematic) the steep PMOS turn-on loop swung between -0.23 and +0.14 of its range with a period
  of about ten cycles, a fitted pole of 1.005 to 1.037, through three passes of 24 cycles. With
  six passes (run g_ss_cold_18) it locked in the fourth, at -0.07 with a pole of 0.78. The
  loop bench also finds this loop unsettled at ss_cold. Open in the design (the PMOS turn-on
  amplifier's gain at ss_cold).
- **Steep NMOS turn-on range short at ss_cold.** In the same sample the steep NMOS turn-on loop
  locked at +0.99 of a range of 0.115 to 0.881 V, 0.77 V wide (0.95 V with the ideal sink). The
  lock is measured, and fails the row. Open in the design.
- **Sustained ringing read as settling.** The lock fit refused a loop whose pole was not under
  1.0, but on a ringing of constant amplitude NumPy 2.4.6 fits a pole of 0.9999999999999999, so
  the lock rule took it as settled and the project's test of that case failed in a local run of
  .ci/run. A pole within 1e-9 of the limit now counts as reaching it.

Run time
--------

- **CI over its time limit.** The whole-circuit bench at 0.5 ns steps with ngspice's default
  Sparse solver took 70 minutes of CPU at typical into 500 ohm (74 us), and nine of them with the
  trim samples ran past the two hours that CI allows. About 750 steps a cycle go to the
  switching edges once the doubler is active, and ngspice had silently cut the truncation
  tolerance to 1 because the sequencer's bridges are XSPICE devices. The bench now uses KLU and
  a 2 ns cap on the step, ramps exponentially at the load's own rate, and holds only as long as
  its rows' windows need.
- **Windows lost to a coarse tolerance.** With ``set xtrtol=7`` vout wandered by about 10 mV
  every 2 us once loaded, and no window opened at typical into 500 ohm, so doubling_typ had no
  figure. The truncation tolerance stays at ngspice's 1 for this circuit.
- **Whole-circuit runs over the bench's time allowance.** A whole-circuit run is 33 to 89 us
  of simulated time, about 6,000 steps a microsecond once the doubler switches, and the wall
  time of a step has ranged from 8 to 18 ms on the machines that ran the bench. The runs into
  2 kohm took up to 87 minutes on a fast machine; on slower ones they reached the 90 minutes
  that the bench allowed and left their rows with no figure (SIGNOFF FAIL), and on one the
  typical run into 500 ohm gave no figure either. Looser tolerances cost accuracy (the entries
  on tolerances here, and the architecture document's table), so the steps stay. The bench
  ends each run by its own rule, and its allowance is now 180 minutes, set for the slowest
  machine seen; in a local CI run of 785c9f1 the runs into 2 kohm took 102 to 106 minutes and
  finished. CI's whole time stays over the specification's aim, listed as ci_time.
- **Two configurations side by side.** Running the drawn channel's configuration (90 trim
  samples) beside the whole design's on 8 cores gave each whole-circuit run about half a core
  while the trim samples lasted, and five of the nine went past the doubler bench's 90-minute
  limit and were stopped (local CI run, schematic). The drawn channel's configuration alone
  had taken 27 minutes of the 8 cores in the run before. CI now runs that configuration's drawn
  checks, lock and fault only; ``make check-channel`` runs it whole.
- **xtrtol=7 once more.** With the link settling within a few microseconds and 2 pF loops, the
  typical run into 500 ohm with ``set xtrtol=7`` (schematic) again found no 1.5 V window in 108
  cycles (79 candidates refused for drift) and read toff_p 18.6 ns. The tolerance stays at 1.
- **Device bypass moved the samples.** With ``.option bypass=1`` as well, the turn-on sample
  bench found the held sample of one sign over every step, and the controller current read
  135 uA instead of 97 uA. Bypass is off.
- **KLU and the trim sweeps.** With KLU the trim bench's operating points failed gmin and
  source stepping and fell back to slow transient ones. The trim bench keeps Sparse.
- **A 2 ns step moved the trim lock points.** Capping the trim bench's lock runs at 2 ns steps
  (typical, seed 1) saved a fifth of their CPU time but moved the steep PMOS turn-off lock point
  from -0.17 to -0.31 of its range and left two loops unsettled for a second pass. Cause: the
  loops' held samples need the finer step. A 1 ns cap (typical, seeds 1 and 2) took about 0.8 of the
  first deck's CPU time but moved the steep PMOS turn-on lock point of seed 2 from +0.18 to -0.09
  of its range, and the steep NMOS turn-on loop of both seeds gave no lock in the first pass. The lock runs keep their 0.5 ns steps.
- **A start-up integrator frozen outside a band drifted.** On the ideal-diode stand-in, freezing
  the link's integrator while the error exceeded 5 % (to stop its wind-up during the 3 us start)
  left the proportional term alone holding the error outside the band, so the integrator never
  engaged again and the amplitude rose to 2.44 V (1.98 V with the link of the time). Not
  adopted.
- **A start-up overshoot from a drive sized for the load.** The link's drive was a fixed gain
  times the set point, times the exponential of its PI output. The gain suited the tank loaded
  by the doubler into 500 ohm, about ten times what the open tank needs, so every start began
  ten times over-driven and the integrator had to wind the drive down while Co charged: with a
  3 us start the amplitude overshot to 1.95 V, and the bench kept a 10 us soft start. Cause: a
  feed-forward of the wrong tank. Fix: the drive now follows the tank's needs (the open tank's
  share, and the load's share from the moment RL is connected), the integrator only trims, and
  the trim is bounded during the passive start. With a 3 us start the typical run into 500 ohm
  reached Ready at 22.8 us (26.1 before) with the amplitude at most 2.4 % over its set point
  before Ready and 3.8 % just after the load step.

Model
-----

- **Turn-on trip outside its sweep.** The model's comparator deck found no trip for the PMOS
  turn-on comparator at typical ("the comparator crosses 0 times in its sweep"). With its
  turn-on source at half its control, the source passes most of its 12 uA and pulls the
  reference 1.27 V below vout, so the trip lay near 0.85 V below vout, outside the sweep's
  -0.8 to 0.4 V. Fix: the PMOS sweep and ramp start 1.4 V below vout, the NMOS ones 1.0 V above
  ground.
- **DC sweeps that ran the whole operating-point search at every point.** Each mismatch sample's
  trip deck took about 730 s of CPU at typical, where the same deck run outside the sign-off
  took 9 s. The sign-off runs ngspice in its HSPICE compatibility mode, in which a DC sweep
  starts every point from the full operating-point search (gmin stepping each time, 0.4 s a
  point). Fix: the trips and the loop amplifiers' offsets come from slow transient ramps (ac at
  16 mV/us, the difference at 5 mV/us). A ramp four times slower, and a falling one, moved the
  trips by under 0.5 mV at typical; a sample now takes about 25 s.
- **Every mismatch sample the same.** The first run gave identical trips for seeds 1 and 2:
  the corner's model header sets mismatch off and its own seed, and ngspice keeps the first
  seed a deck names, so the deck's later lines changed neither. Fix: each sample's deck
  includes a copy of the header with both lines rewritten, each found exactly once or the run
  fails (a test covers both cases).
- **Amplifier offsets beyond the sweep.** With mismatch off, the turn-on amplifiers' currents
  crossed zero near -45 mV (NMOS) and +48 mV (PMOS) with their outputs held at half the supply,
  outside the first sweep's 30 mV each way, so the run found no offset. The ramp now spans
  150 mV each way.

- **Yield far below 99 %.** The first whole model runs gave 42.8 % at ss_cold and 1.2 V (42.4 %
  at tt and 1.2 V, 5.3 % at tt and 1.5 V; model bench, signoff sim, schematic). Every loop's
  needed trip lies inside its source's range; the loss is the turn-off lock error, 1.86 ns
  (NMOS) and 2.51 ns (PMOS) on average at ss_cold with 0.75 and 0.88 ns sigma. Its cause is the
  intercept of the held-sample line: with the switch opening exactly at zero current, the
  sample still reads about +0.006 vout (PMOS: 14.4, 17.4 and 19.5 mV at vout 2.29, 2.89 and
  3.28 V, tt) and -0.003 vout (NMOS: -7.5, -8.7 and -9.5 mV), the gate's edge coupled into ac
  at the sample instant, and the loop zeroes the sample, not the current. The transistor runs
  read the same residual (toff_p 3.91 ns at tt into 500 ohm, local CI run of a92a73e). Not
  mended yet. Since the intercept follows vout, an offset that follows vout cancels it. A
  capacitor from a sample edge onto the reference sample capacitor's top plate does this: it
  moves that plate by Cy vout / (0.5 pF + Cy) as the sample opens. It was tried on a copy of the
  loop bench's typical run (1.5 V into 500 ohm, schematic, with ideal capacitors, errors read
  with the doubler bench's turn-off measure over 6 to 9.9 us). With 3 fF from soffb in MP's
  turn-off sampler, MP's error fell from 2.70 ns mean (2.88 ns worst) to 0.35 ns (0.38 ns).
  With 1.5 fF from soff in MN's, MN's error fell from 1.06 ns to 0.36 ns. With 3.4 fF on MP,
  the lock came within about 0.1 ns of zero current. Eight of 27 cycles then read 3.6 to 3.8 ns
  "early": the measure places zero current at the peak of ac after turn-off, and after a turn-off
  barely early that peak is the gate's feedthrough, not the end of the body diode's conduction.
  The design change (MIM capacitors of 3 and 1.5 fF, and channel_n's layout with them) and a
  turn-off measure that handles a small early error are not made yet.

Build
-----

- **make built only the sequencer.** The sequencer's make rules are included ahead of ``all``,
  so a bare ``make`` took ``seq`` as its goal and never ran the doubler or its plot. The Makefile
  names ``all`` as its default goal.

Layout
------

- **Wells tied too far from their devices.** With a tap every eight devices, the first drawing
  of the NMOS channel left the middle of the wide sampler PMOS and of the 43 um interleaved
  input pair more than 15 um from an N-tap, and three 8 um NMOS mirrors more than 15 um from a
  P-tap (Magic's LU.3 and LU.2). Each run of devices on one body net now stands on a tap stripe
  that runs along its whole length.
- **Pulse delays in the drawn wiring.** The first drawing put 58 to 83 fF of wiring on the
  capacitor nodes of the pulse generator's delay cells, whose own capacitance was 10 to 60 fF.
  On the extracted channel the 50 ns block after each turn-off lasted about 120 ns, longer than
  the time to the next turn-on, so MN closed only every other cycle and the trim bench had no
  lock (typical, seed 1). Cells eight times larger, still starved from the bias line, came out
  at 66 ns in the schematic and 112 ns extracted: each switching edge kicked the starving gate
  line through the larger devices, and a starved cell's current follows its gate
  exponentially. A 1 pF capacitor on that line brought it to 95 ns only. RC cells (a poly
  resistor discharging a 130 to 400 fF MIM capacitor beside its own switch) read 55 ns in the
  schematic and 63 ns extracted, and MN closed every cycle, but in the schematic they made the
  comparators fire twice a cycle at ff_hot (turn-on sample bench) and with ss devices and low
  resistors and capacitors (loop bench, crossings), where the old cells did not. They were not
  kept. The starved cells are back at their first sizes, each capacitor beside its pull-down,
  with 10 to 12 fF of wiring on each capacitor node; the delays on the drawn channel are open.
- **Wiring on the sample and hold nodes.** The first drawing ran one track a net across the
  whole block and joined rows through a central spine, which put 67 to 80 fF on each hold node
  (0.125 pF of its own) and 98 fF on the comparator's output. The rows now keep each track to
  its net's span, each trunk in the gap nearest its net, and the S/H capacitors in one row
  above their switches: 28 to 34 fF on the hold nodes, 18 to 23 fF on the sampling plates and
  10 fF on the comparator's output.
- **Top-plate contact larger than a small capacitor.** With the 1.5 um delay capacitors back,
  the script's fixed 1.6 um top-plate contact outgrew the plate: Magic grew the MIM to 2.88 um2
  (2.25 in the schematic), LVS refused the size and both DRC decks the enclosures. The contact
  is now sized to the capacitor, 0.2 um inside its plate.
- **Resistor heads' metal1.** Metal1 covered the reference resistors' head contacts by 0.03 um
  all round, where the kit wants 0.06 um on two adjacent edges (m1.5 in KLayout's deck, met1.5
  in Magic's). The metal now runs 0.06 um past the contacts along the head.
