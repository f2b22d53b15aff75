Crossings
=========

The locked corners put slow devices with cold, high resistance and the lowest supply, and fast
devices with hot, low resistance and the highest supply. The ranges of the specification also
allow the crossings below, which no locked corner holds. Each block's shortest bench was run
once at each of them, outside CI, on the schematic, from the configuration
``benches/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Temperature
     - vdd (vout)
     - Resistors and capacitors
     - vamp
   * - ss_cold_high
     - ss
     - -40 C
     - 3.3 V
     - high
     - 1.7 V
   * - ff_hot_low
     - ff
     - 125 C
     - 2.1 V
     - low
     - 1.2 V
   * - ss_rc_low
     - ss
     - 27 C
     - 2.7 V
     - low
     - 1.5 V
   * - ff_rc_high
     - ff
     - 27 C
     - 2.7 V
     - high
     - 1.5 V

Each bench was run with
``signoff sim benches/crossings.toml BENCH --corner ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high -j 1``,
and its figures were read against the rows of the specification and of the project that the
bench serves.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Result
     - Action
   * - bias
     - ib 1.67 to 2.51 uA, start 1.19 to 1.41 us, slow-start current and vref through supply
       steps within their rows. vref reads 1.2248 V at ss_rc_low and 1.1506 V at ff_rc_high,
       outside 1.16 to 1.22 V: the VGS part of the reference follows the devices while the
       PTAT part follows the resistor ratio, and these crossings pull them apart.
     - Listed in ``signoff/pending`` as ``crossing_bias_vref``.
   * - startup
     - vok rises at 1.8598 V and falls at 1.7058 V at ss_rc_low, over 1.85 and 1.70 V, because
       its divider compares against that vref. 1.7532 and 1.6062 V at ff_rc_high, inside. Early
       output and supply steps within their rows everywhere.
     - Listed as ``crossing_startup_trips``; it follows the bias.
   * - vlogic
     - Phase margin 58 to 62 degrees, vl 1.73 to 1.84 V. Through the supply steps vl reaches
       1.9503 V at ss_rc_low, 0.3 mV over 1.95 V.
     - Listed as ``crossing_vlogic_slew``.
   * - drv
     - Delays at most 1.85 ns and edges at most 0.95 ns (ff_hot_low), clamps and the start-up
       diode within their rows. MN's on-resistance reads 2.13 ohm at ff_hot_low (2.1 V gate
       drive at 125 C), over 2 ohm; MP's 2.43 ohm is within 3 ohm.
     - Listed as ``crossing_drv_ron_n``.
   * - lvl
     - Every row met: outputs at most 0.14 mV at power-up, release 427 to 839 ns, reset held
       with vref absent and through supply steps.
     - None.
   * - comp
     - Delay at 20 mV at most 2.50 ns (NMOS) and 3.53 ns (PMOS), current at most 36.4 uA
       (NMOS) and 33.3 uA (PMOS).
     - None.
   * - loop
     - Run first with RC delay cells in the pulse generator: with ss devices and low res and
       cap, and fast and hot at the lowest supply, the comparators fired twice a cycle, the
       tank rose to 1.74 to 1.80 V and no pole was fitted; slow and cold at the highest supply
       left the PMOS turn-off loop moving 3.8 mV after its kick; with ff devices and high res
       and cap the pole read 0.838. Those cells were removed. With the restored starved cells
       (the same bench at ss_rc_low only) the pole read 0.800.
     - The RC cells were not kept (see the failures document). The other three crossings are
       listed as ``crossing_loop`` until they are rerun.
