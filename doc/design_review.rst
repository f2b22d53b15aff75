Design review
=============

The plan was reviewed before design by reading and hand calculation, in three passes
(ordinary operation; limits, errors and mode changes; budgets). A second reading of the plan
later added three cases, R1 to R3. Each finding below was taken into the design. The last
column names the test or run that covers it; where that test is not built yet, it is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - 1
     - Passive start stalls below vok at ss_cold, 1.7 V, Co empty: with MP's well switched,
       ac reaches vout only through MP's channel, so vout settles near 1.6 V.
     - breaks Ready at ss_cold
     - Start-up diode in drv_p (isolated NMOS and its p-well junction, 0.67 V at 1 mA at
       ss_cold); vok rises at 1.80 V and falls at 1.65 V.
     - ``passive`` bench, row ``passive_vout`` (at least 1.95 V) at every corner; row
       ``drv_diode``; ``ready`` at every corner.
   * - 2
     - Loop pole cannot go below 0.913 with 0.2 pF shared onto 1 pF.
     - breaks loop_pole
     - 0.5 pF shared onto 0.5 pF, so the hold pole is 0.5 and both loop poles sit near 0.7.
     - ``loop`` bench, rows ``loop_pole`` and ``loop_pole_typ`` (0.8 at tt).
   * - 3
     - A window during a 2 kohm amplitude step measures Co discharging, not the doubler.
     - breaks vcr, pce15, toff
     - Ramps limited by the load's charge over Cs + 2 Co (R3); windows open only after 10
       settled cycles with both diodes conducting, and are refused if Co's energy change
       exceeds 1 % of the output energy.
     - ``tests/test_measure.py``: drifting and settled known-answer windows.
   * - 4
     - Gate feedthrough of about 1 mA crosses zero within 0.5 ns of t_off, so an early
       turn-off would read 0.5 ns.
     - lets a failing design pass toff
     - t_zero is the pin current's zero before t_off (late), else the extremum of v(ac)
       after t_off (early).
     - ``tests/test_measure.py``: 1, 3 and 6 ns early and late with a 1 mA feedthrough
       pulse, each within 0.2 ns.
   * - 5
     - The turn-on sample taken 2.5 ns into conduction reads the tank's displacement current
       through Ron, so the loop locks 11 ns early.
     - breaks the turn-on loops
     - The turn-on sample tracks ac and opens four gate delays after the command, ahead of
       the driver's own delay, so it closes before the switch conducts. A 10 ns minimum
       on-time follows.
     - ``loop`` bench, rows ``on_sample_n`` and ``on_sample_p`` (the sample changes sign
       within 1 ns of exact turn-on).
   * - 6
     - act, acq and ready are undefined while vl is absent; an up-shifter latch can power
       up set and load a passive doubler.
     - breaks start-up
     - Each up-shifter output is held low by vok in the vdd domain, and the shifters are fed
       from vl-powered inverters.
     - ``lvl`` bench, row ``lvl_power_up``.
   * - 7
     - After turn-off the turn-on reference is selected while ac is still below it, so the
       comparator fires twice a cycle and the clock counts double.
     - costs lock margin
     - A block pulse of about 50 ns after every turn-off masks the comparator; the clock is
       the masked output.
     - ``doubler`` bench, rows ``active_length`` (16) and ``acquire_length`` (64).
   * - 8
     - A whole-circuit run of about 475 cycles takes about 27 minutes.
     - risks time-outs
     - A time allowance on the doubler bench, now 180 minutes for the slowest machine that
       has run it; planted circuit faults aim at short benches.
     - CPU time of the typical run in ``doc/architecture.rst``.
   * - 9
     - A beta multiplier moves 0.4 to 3 times over the corners, which breaks the current and
       on-range budgets.
     - costs PCE margin
     - Bias with a temperature-compensated current, held within 30 % of 2 uA.
     - Row ``bias_ib`` at every corner; stretch row ``iq_hot`` at ff_hot.
   * - 10
     - At 1.7 V into 200 ohm the turn-off slope is about 10 mV/ns, beyond a 60 mV off range.
     - breaks toff at 200 ohm
     - Off threshold range from about -0.2 to +0.2 V.
     - Locked toff rows at 200, 500 and 2000 ohm; the trim rows at both slopes.
   * - R1
     - At 1.7 V into 200 ohm ac falls at about 150 mV/ns at turn-on, so 8 ns of delay needs
       over 1 V of lead, beyond a 0.8 V source.
     - breaks the turn-on loops at 200 ohm
     - Measured 154 mV/ns on an ideal doubler with this link. The turn-on delay is cut to the
       comparator at large overdrive plus the driver (about 3 ns at tt), and the turn-on
       range runs from about -0.2 to +0.8 V.
     - Trim rows at the steepest slope (1.7 V, 200 ohm); rows ``trim_on_slope_n`` and
       ``trim_on_slope_p`` hold the trim bench's approach to each switch at 130 mV/ns or more
       (147 mV/ns at tt, trim bench, schematic).
   * - R2
     - vok can rise before vl is up, so the sequencer's flip-flops leave reset unpowered.
     - breaks start-up
     - rstn_l is held low in the vdd domain until a vl-good detector against vref trips.
     - ``lvl`` bench, row ``lvl_rstn_early``.
   * - R3
     - A 12 mV-a-cycle ramp ignores Cs; at 2 kohm MN then carries only reverse current.
     - breaks toff at 2 kohm
     - The bench ramps exponentially at 80 % of the rate at which the load pulls Cs + 2 Co
       down at each amplitude. The receive link follows the ramp to about 3 % under its set
       point at typical into 500 ohm (10 % under at the ramp's end with the earlier 1 ohm
       transmitter).
     - ``doubler`` bench at 2 kohm; toff rows.

Review of the first landing
---------------------------

A review of the first landing read the cells, the benches, the local CI run's records and the
open items, and ran the typical whole-circuit bench on a fresh clone. Its cases and the state of
each are below. Where a case is still open, its row is in ``signoff/pending`` with its best
figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - Fix taken
     - Test or run, and state
   * - L1
     - The comparators are one common-gate transistor against a fixed current, so the output
       node slews at a fixed rate whatever the overdrive.
     - Comparator bench added. Two push-pull comparators were tried and not taken (slower at tt,
       46 % more controller current, wider offset spread). The PMOS comparator's 46 ns at
       ss_cold came from its reference select on M1's gate; it now selects in the drains of
       one input device on each reference.
     - ``comp`` bench, rows ``comp_delay_n`` and ``comp_delay_p`` (at most 6 ns at 20 mV) and
       ``comp_i_n``, ``comp_i_p``. ``comp_delay_p`` reads 3.87 ns at ss_cold (signoff sim,
       schematic).
   * - L2
     - act, acq and ready float up to 50 to 73 % of vout while vout passes 1 V, before vok can
       exist.
     - Each up-shifter output has a MIM capacitor to vss and the inverted vok one from vout,
       so that the output's pull-down is the first device to conduct.
     - ``lvl_ramp`` bench (vout ramps from 0 shaped like the whole circuit's, 1 us and 100 us),
       row ``lvl_ramp``: at most 0.19 V (ss_cold), against 0.82 V before.
   * - L3
     - Ready late at ss_cold, about 9 us of it the bench's own 10 us set-point ramp.
     - The link starts with a 3 us ramp and a drive that follows the tank's needs. The doubler
       bench prints each part of Ready: ``vok_us``, ``release_us``, ``act_us``, ``acq_us`` and
       ``ready_us``.
     - ``ready`` at every corner and load (20.5 to 26.8 us in the last local CI run).
   * - L4
     - Turn-off error at light load: about 2 mV/ns at 2 kohm against amplifier offset, charge
       injection and ripple.
     - The turn-off amplifiers' DC gain is four times higher, which cut the held difference at
       lock from -1.9 to -0.7 mV (NMOS) and -4.4 to -2.0 mV (PMOS), and the sample is timed from
       the gate (L5). The residual that remains is the gate's feedthrough into ac at the sample
       instant; a sample 1.5 ns later reduced the error to 0.37 ns (MN) and 0.73 ns (MP) on the
       loop bench's tank but needs larger integrators, and is not taken yet.
     - ``toff_n`` and ``toff_p`` at every load and corner. Open: toff_p 4.21 ns at tt into 500
       ohm, toff_n 10.2 ns at ss_cold into 2 kohm.
   * - L5
     - The turn-off sample is timed from the command, so the lock point moves with the driver.
     - The sample opens two inverters after the gate crosses half its swing.
     - ``loop`` bench prints ``sample_residual_n_ns`` and ``sample_residual_p_ns`` (-0.37 and
       -0.43 ns at tt, schematic).
   * - L6
     - Windows that never open: the 1.5 V window at typical into 500 ohm, and at ss_cold into
       2 kohm, where the bench's settle detector ended the hold before Co's energy settled.
     - Peak trackers, a drive that follows the tank, holds that end 24 cycles after the bench
       sees vout settle; into 2 kohm that detector uses the window's energy rule. The doubler
       bench prints each window's opening time in its hold (``open17_us``, ``open15_us``).
     - ``doubler`` bench at every corner and load; rows ``doubling_typ``, ``pce15``, ``vcr``.
       In the last local CI run every 1.5 V window read by a row opened (vcr 1.944, 1.950 and
       1.966 into 2 kohm). With 2 pF integrators, CI's run at ss_cold into 2 kohm again found
       no 1.5 V window: the tank was still creeping when the bench's nine-cycle test settled.
       Holds into 2 kohm now run 40 cycles past that point, and both windows opened there (vcr
       1.965; doubler bench, signoff sim, schematic). Open: the 1.7 V window at ss_cold into
       200 ohm.
   * - L7
     - Numerical spread of about 1 ns in toff between step caps of 0.5 and 2 ns.
     - The typical run into 500 ohm repeated at a 1 ns cap: every doubler figure within a tenth
       of its limit, toff_n closest (0.27 ns against 0.3 ns).
     - Spread table in the architecture document.
   * - L8
     - The trim bench feeds the channels from ideal 2 uA sinks, and 12 of 90 samples gave no
       figure.
     - The trim bench takes its currents from the bias block, and a loop that is still settling
       gets up to six passes. Of the 12 samples, 11 now lock. ss_cold sample 23 does not: its
       50 ns turn-off block lasts about 150 ns, so MN closes every other steep cycle.
     - Trim rows over all 30 samples at every corner. Open: trim_n_off_gentle at tt (5 of 30
       samples lock at the empty end of the range) and ss_cold sample 23.
   * - L9
     - A drawn channel_n hides the sub-blocks that the trim and turn-on sample benches build.
     - The sensing block is folded into each channel, and every bench that forces or probes a
       channel's nets (trim, turn-on sample, loop) instantiates the channel whole and reaches
       ``ctlon``, ``ctloff``, the hold nodes, ``ron``, ``roff``, ``cmp``, ``soff`` and ``soffb``
       by name. The drawn channel labels each of them in its top cell. The trim bench includes
       only the schematics of the blocks that the sign-off netlist lacks.
     - ``signoff/channel_n.toml`` (DRC, LVS, extraction, ``trim_n_off_steep`` on the extracted
       channel, the planted fault ``layout_pair_drain``); ``tests/test_trim.py``. Open: the
       whole-circuit benches still run the schematic, because the loop bench did not settle
       on the extracted channel.
   * - L10
     - Run time: nine single-threaded doubler runs take CI to 75 to 86 minutes.
     - Windows that open sooner with the 2 pF loops end their holds sooner, the trim bench of
       the drawn channel's configuration locks only the steep edge that its rows read, and
       ``set xtrtol=7`` was tried once more and refused (see the failures document). The drawn
       channel's configuration took 27 minutes of 8 cores whole (90 trim samples, 172 minutes
       of CPU) in a local CI run, and side by side with the whole design's run it left five
       whole-circuit runs past the doubler bench's time allowance, then 90 minutes.
       CI therefore runs that configuration's drawn checks, lock and fault only, and
       ``make check-channel`` runs it whole.
     - CI wall time, measured once at the end of each change: 6,616 s for 2761ef9. Open, as
       ``ci_time`` in ``signoff/pending``.
   * - L11
     - Rows whose decks make their own supply had no reason, and loop_pole had a 'tool:' row.
     - Each such row (active_length, acquire_length, passive_vout, on_sample_n, on_sample_p and
       the start-up rows) says why vdd is not applied; the lock gives loop_pole its reason.
     - ``signoff run`` accepts the rows; no 'tool:' row is left in ``signoff/pending``.
   * - L12
     - loop_pole_typ at 0.844, over the plan's 0.8 at typical: the PMOS loops ring as a pair
       through the tank.
     - The pole's floor is the hold's own pole. 5 pF integrators met 0.8 but slewed too slowly;
       degenerated amplifiers lost DC gain. A 0.125 pF hold on 2 pF integrators brings the
       share to about 0.7.
     - ``loop`` bench, rows ``loop_pole`` and ``loop_pole_typ``: 0.795 at tt, 0.873 at ss_cold,
       0.757 at ff_hot (schematic); 0.823 at tt with the PMOS comparator's drain select of L1.
       Open: loop_pole_typ, with three attempts recorded in the failures document.

A reading of the first whole-circuit runs found the case below; its fix is in the bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run
   * - L6
     - Typical, 500 ohm: the 1.5 V window did not open in its 7.5 us hold. The tank sat 1 to 2 %
       below its set point and crept back, and vout followed by 10 to 15 mV.
     - no figure for doubling_typ, pce15 or vcr
     - Peak trackers that overshoot by about 1 mV, a drive in proportion to the set point, and
       holds that end 24 cycles after the bench sees vout settle, with a limit. Each window's
       opening time is printed in the doubler post script's log.
     - ``doubler`` bench at every corner and load; rows ``doubling_typ``, ``pce15``, ``vcr``.

