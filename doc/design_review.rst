Design review
=============

The plan was reviewed twice before design, by reading it against the specification and the kit's model
cards. The table keeps each finding that held for the plan, what the design does about it, and the run
that would show it again. Runs named by bench are rows of ``signoff/pocketbridgeamp.toml`` unless the
table says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An input common mode of 0.5 V leaves the tail of the PMOS pair without headroom at ss_cold
       (pair Vsg about 1.1 V), so gm1, GBW and A0 collapse.
     - serious
     - vcmi of about 0.2 V at ss_cold from a replica of the pair's Vsg in ccia_bias.
     - bench ota_op, rows ota_saturation and ota_tail at every corner; gain_hi and thd_hi at ss_cold
   * - R2
     - With the clock held, xp/xn sit wherever the simulator's gmin puts them, so held-clock benches
       measure a false operating point.
     - serious
     - Gate-biased pseudo-resistors held between 1 and 5 GOhm by a replica (made NMOS after the second
       review, case 3); every transient starts with settle high.
     - bench rb, rows rb_low and rb_high; rows xp_bias_noise and xp_bias_stability (at most 10 mV)
   * - R3
     - Standard-Vt transmission gates have a dead zone around vdd/2 at ss_cold, so CHin, CHfb and
       the range switches read kOhms there.
     - serious
     - Low-Vt gates (nfet_01v8_lvt, pfet_01v8_lvt) in CHin, CHfb, the range switches and the PMOS half
       of CHout, sized for 1 kOhm from 0.3 V to 1.3 V at ss_cold.
     - bench switch_ron, row switch_ron; thd_lo and gain_hi at ss_cold
   * - R4
     - Unchopped cascodes after CHout leave about 100 uV of residual offset (3 sigma).
     - serious
     - Cascodes of 40 um2, long folding sinks, dead time of 10 ns at most.
     - row offset_hi (30 samples at tt); rows dead_time_min and dead_time_max
   * - R5
     - THD was budgeted with the loop gain at the fundamental, not at each harmonic.
     - serious
     - THD budgeted per harmonic; the Miller stage carries the linearity; GBW is not raised for THD.
     - rows thd_hi and thd_lo at every corner; bench stability prints t_hi_6k, the high-range loop gain
       at 6 kHz
   * - R6
     - The source-impedance gain term was four times too large, so a model carrying it would miss the
       transistors.
     - serious
     - The model carries the corrected settling term, fitted from block runs.
     - gain_hi at tt with 0 Ohm and with 2.5 kOhm legs, run once outside CI (figures below)
   * - R7
     - The output swing left out the chopper ripple.
     - minor
     - Ripple added to the operating-point table; swing still closes at ss_cold.
     - bench ota_op prints the output common mode
   * - R8
     - MIM mismatch spreads the gain by about 0.54 % sigma.
     - minor
     - Reported, not bound.
     - none yet (the model and its bench are not built)
   * - R9
     - A 30 ns dead time puts CHout's switching 15 ns from CHin and CHfb.
     - minor
     - Dead time 3 ns to 10 ns.
     - rows dead_time_min and dead_time_max
   * - R10
     - The noise lines did not hold together; short folding sinks set the 1/f line.
     - minor
     - Sinks of L = 8 um.
     - row noise_hi
   * - R11
     - The first-stage output and the PMOS cascode gate at ss_cold.
     - minor
     - Set by ccia_bias; see the operating-point bench.
     - bench ota_op

R6 was run once outside CI, at tt on the schematic netlists: gain_hi read 99.89 with 0 Ohm legs and
99.29 with the bench's 2.5 kOhm legs, so the source-impedance term is -0.60 %, four times the
-0.15 % of the corrected estimate and close to the first one. The model must carry the measured
term.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Reset release with the bridge at full scale traps the chopped bridge voltage on Cin, so the
       output settles at different levels in the two phases. It held for the plan: with the input
       and feedback choppers on the free-running phases the top bench at tt read 616 mVppd of
       ripple where the design reads 101 mVppd, while the period-averaged gain stayed right.
     - serious
     - ccia_clkgen closes all four gates of CHin and CHfb while settle is high and keeps CHout's
       phases running. The top bench starts with the bridge at +7.5 mV from power-up. The control
       logic must raise settle on every range change as well.
     - row reset_charge (top.ripple_mvpp at most 340 mVppd) at every corner, and its planted fault
       reset_trap
   * - S2
     - The residual offset depends on the clock's duty cycle, which had no tolerance. It held:
       with a 1 mV offset placed on the input pair, the offset bench at 50.2 % read 5.0 uV, the
       (2D - 1) Ctot/Cin of the case.
     - serious
     - clk duty is 50 % within 0.2 %, about 5 uV (1 sigma) in the offset budget. The offset bench
       runs at 50.2 %.
     - row offset_hi (30 samples at 50.2 % duty)
   * - S3
     - PMOS pseudo-resistors at 0.2 V cannot be biased to 1 to 5 GOhm, because their gate cannot go
       below vss. It held for the plan.
     - serious
     - NMOS pseudo-resistors, with vrb generated above vcmi by an NMOS replica in ccia_bias.
     - bench rb, rows rb_low and rb_high at every corner
