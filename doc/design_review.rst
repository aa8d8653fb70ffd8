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
     - bench chopper_ron (every gate of the drawn chopper), row switch_ron; thd_lo and gain_hi at ss_cold
   * - R4
     - Unchopped cascodes after CHout leave about 100 uV of residual offset (3 sigma).
     - serious
     - NMOS cascodes of 432 um2 and PMOS cascodes of 216 um2, folding sinks of L = 16 um, dead time
       of 10 ns at most. A 1 mV shift on one cascode gate moves the input offset by 14 uV (NMOS) or
       7.5 uV (PMOS), so the cascodes are the largest devices of the core.
     - row offset_hi (30 samples at tt); ``make offset-mc`` (200 samples, figure below); rows
       dead_time_min and dead_time_max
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
     - The model carries the settling term e_s = 1 - G(2.5 kOhm) / G(0 Ohm), fitted at each corner.
     - the model bench's two gain runs at every corner and row model_gain (figures below)
   * - R7
     - The output swing left out the chopper ripple.
     - minor
     - Ripple added to the operating-point table; swing still closes at ss_cold.
     - bench ota_op prints the output common mode
   * - R8
     - MIM mismatch spreads the gain by about 0.54 % sigma. The plan took 0.76 % a unit; the kit's
       term is 0.47 % um over the square root of the area (sw_mm_cmim), 0.13 % for a 30 fF unit.
     - minor
     - Reported, not bound. Measured: 30 samples of gain_hi at tt read 99.10 to 99.44, sigma
       0.085 V/V (0.09 %), on main 83ef062 with ``signoff sim signoff/pocketbridgeamp.toml gain_hi
       --corner tt --samples 30``.
     - the gain_hi run above, outside CI
   * - R9
     - A 30 ns dead time puts CHout's switching 15 ns from CHin and CHfb.
     - minor
     - Dead time 3 ns to 10 ns.
     - rows dead_time_min and dead_time_max
   * - R10
     - The noise lines did not hold together; short folding sinks set the 1/f line.
     - minor
     - Sinks of L = 16 um at a gm/ID near 6, and the pair's current doubled (tail 32 uA), which
       cuts the folded branch's input-referred share by 2.5 to 4 times.
     - row noise_hi, which prints each device's share
   * - R11
     - The first-stage output and the PMOS cascode gate at ss_cold.
     - minor
     - Set by ccia_bias; see the operating-point bench.
     - bench ota_op

R6 was first run once outside CI, at tt on the schematic netlists: gain_hi read 99.89 with 0 Ohm legs
and 99.29 with the bench's 2.5 kOhm legs, so the source-impedance term is -0.60 %, four times the
-0.15 % of the corrected estimate and close to the first one. The model bench now runs both at every
corner. In the CI run on main cae7ce9 e_s read 0.604 %, 0.672 % and 0.541 % at tt, ss_cold and
ff_hot, and 4 f_ch R_leg C_in with C_in from the block run reads 0.598 %, 0.699 % and 0.506 %. The
corrected estimate of the plan took the series capacitance of C_in and the rest of the node, while
the loss follows C_in itself.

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

Review of the plan for the drawn core, the model and the logic
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A control logic that holds settle for several periods after the synchronised reset release
       covers the measurement windows of every transient bench, so gain reads about half and THD
       about -20 dB.
     - serious
     - settle lasts 4 periods after the synchronised release, so it falls on the sixth rising clock
       edge after rst_n rises (37.5 us in the benches). Every transient bench of the whole IP
       (gain_hi, gain_lo, thd_hi, thd_lo, offset, top and the model's own gain runs) starts its
       windows at least 4 periods after that, saves v(xdut.settle) and fails when settle is high
       inside a window.
     - rows ctrl_release and ctrl_settle (the routed netlist in ngspice) and every row of the
       benches named, at every corner, in the sign-off run named in the README; the pytest case
       with settle falling inside the gain window
   * - T2
     - Once the core is simulated from its flat extracted netlist, the device probes of bench ota_op
       no longer exist and rows ota_saturation and ota_tail fail at every corner.
     - serious
     - ota_op instantiates ccia_ota and ccia_cmfb from their files, which are not listed cells, and
       its rows no longer name ccia_core. Every bench that holds ccia_core runs its extracted
       netlist.
     - bench ota_op at every corner; every row of noise_hi, gain_hi, gain_lo, stability, thd_hi,
       thd_lo, offset and top on the extracted core (README, results)
   * - T3
     - The noise margin cannot be won by degenerating the folding sinks or lowering their gm/ID,
       because they have 36 mV of headroom at ff_hot with vdd 1.62 V.
     - serious
     - The pair's current is doubled at its gm/ID (tail 32 uA), the sinks grow to seven units a side
       and the Miller capacitors to two 38 um units a side. noise_hi fell from 41.3 to 30.2 nV/rtHz
       at ff_hot on the schematic, for 142 uW at tt.
     - row noise_hi at every corner; the wiring run below
   * - T4
     - A bench of the core alone with ideal bias or feedback capacitors has no DC path at xp/xn, as
       in case R2, and stands an ideal element in for an IP block.
     - serious
     - The analog configuration of the core runs the stability bench itself, whose loops have the
       real ccia_bias, ccia_capnet and ccia_chopper around the extracted core. It prints
       xp_vcmi_mv.
     - row core_pm_lo of ``signoff/ccia_core.toml`` (pending until ccia_bias, ccia_capnet and
       ccia_chopper are drawn, see signoff/pending)
   * - T5
     - Neither planted circuit fault moved a figure of the model.
     - minor
     - The model bench prints its predicted high-range gain, gain_hi_model, and a row of the
       design's own, model_gain_hi, holds it within 2.5 % of 100. The gain fault gets a second
       entry, gain_unit_model, caught by that row: its doubled fixed Cfb unit reads 59.8 fF in the
       capacitor block run and the model predicts 49.7.
     - faults gain_unit (spec:gain_hi) and gain_unit_model (spec:model_gain_hi) in the sign-off run
       named in the README

Over 200 fixed-seed mismatch samples at tt, ``make offset-mc`` (``signoff sim
signoff/pocketbridgeamp.toml offset --corner tt --samples 200``, extracted core) on main 9272d54 read
a mean of +0.04 uV and a sigma of 8.6 uV: -25.8 uV to +25.9 uV at 3 sigma, against 50 uV. The 30
samples of CI read -24.6 uV to +29.4 uV.

The cost of wiring was measured once on the schematic at ff_hot, with 100 fF more on each of xp, xn,
fa and fb: noise_hi rose from 30.24 to 31.08 nV/rtHz, and pm_lo stayed at 87.3 deg (run on main
9272d54 with ``signoff sim ... --schematic``, outside CI). The extracted core reads 28.9 nV/rtHz there.

The extracted core (``make extract`` on main 9272d54) has no capacitance from any of p1, p1b, p2 and
p2b to xp or xn: Magic reports coupling only within its halo, and the clock wires run in the left
channel more than 40 um from the input wires. xp and xn see 15.51 and 15.49 fF to tail, 0.80 and
0.82 fF to vss, and 5.27 fF each to their own folding node.

Review of the plan for the mid range
------------------------------------

The mid range and the ripple-reduction loop were reviewed together. Cases M1 to M3 and M5 concern the
loop and are kept with it. These two concern the mid range.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M4
     - CI would pass 30 minutes. gain_mid at three corners, thd_mid at three corners and six more
       flops in ccia_ctrl would take CI from 155 to about 216 CPU minutes, and the flops alone add
       about 30 % to every transient of the whole IP.
     - serious
     - thd_mid runs at ss_cold only, the worst THD corner of both other ranges. ccia_ctrl adds two
       flops for mid and one for lo. The flow leaves the ports unbuffered and the clock tree without
       dummy loads, and the transients of the whole IP use KLU. gain_hi at tt took 96 CPU seconds
       with the first 11-flop netlist and takes 76 now (Design failures, Control logic). thd_mid
       simulates the blocks with settle, hi and lo from the bench, because signoff starts it after
       every locked row, and the model bench starts its three transient runs together, because the
       planted fault gain_unit_model runs it at its corners one after another.
     - the CI run of main e21991a, 23 min 26 s and 160 CPU minutes. With the ripple-reduction loop
       CI took 40 min 25 s and 282 CPU minutes (CI run of main 75f8b47). The long transient benches
       now hold the routed logic as XSPICE gates from the same netlist (Design failures, CI time),
       and the CI run of main 36e335d took 20 min 54 s and 117 CPU minutes, its table of runs in
       the README (Simulation time)
   * - minor
     - A change of mid while range is 1 restarted settle and blanked the output for 30 us, although
       the gain does not change.
     - minor
     - ccia_ctrl decodes the selected range from the synchronised range and mid, and compares that
       with hi and lo, so a change of mid in the high range restarts nothing.
     - the testbench's case of mid toggled while range is 1 (row logic_bench), and row
       ctrl_mid_quiet on the routed netlist at every corner

Review of the plan for the ripple-reduction loop
------------------------------------------------

These cases of the same review concern the loop. Its figures below come from the CI run of main
75f8b47 unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Every restart kicks the integrator. With a full-scale bridge the outputs are shorted when
       settle rises and rise again when it falls, and CH4 passes 0.8 V times Csens/Cint into Cint,
       0.6 uA to 1.0 uA at the injection node, so the ripple returns at 0.18 Vppd to 0.31 Vppd.
     - serious
     - ccia_ctrl raises freeze on the edge where settle rises and drops it 2 periods after settle
       falls. While freeze is high the integrator's inputs are cut from CH4 and the sense plates are
       parked at vcmi, so Cint keeps its charge across the range change.
     - row rrl_restart (tone after a change from the high to the mid and from the mid to the low
       range with a full-scale bridge, windows 8 periods after settle falls): 2.53 mVppd at most
       over its 2 samples; rows ctrl_freeze_release and ctrl_freeze_change on the routed netlist at
       every corner
   * - M2
     - A PMOS Gm4 with its gates at vcm is off at ss_cold, and the extra current then comes out of
       the cascodes. ripple_rrl runs only at tt, so CI would pass.
     - serious
     - Gm4 is an NMOS pair (nfet_01v8_lvt) on the top-source nodes ta and tb, with its own tails
       and its own sources, and the integrator's outputs sit at vrr, a replica of Gm4's gate bias
       (one Gm4 device on a copy of the tail's drop), never at vcm. Its inputs sit at vcmi.
     - bench ota_op at every corner, rows gm4_saturation (56.2 mV at ss_cold, worst) and
       rrl_saturation (68.8 mV at ff_hot, worst); ``make crossings`` runs ota_op at ss_cold with
       1.98 V and at ff_hot with 1.62 V
   * - M3
     - The low range's main loop flattens the triangle that Csens senses, so the loop is up to 3.6
       times slower there, and a settling row relative to its final value fails by construction.
     - serious
     - Absolute limits in windows that open at least 7 periods after settle falls. Cint is not
       split, so the low range keeps its own time constant: 22.4 us at tt and 29.3 us at ss_cold
       (model bench), stated in the datasheet, and ripple_lo opens its window 20 periods after
       settle falls, 4 time constants after the freeze at tt. The model predicts the slowdown from
       the main loop's gain at 200 kHz.
     - rows ripple_rrl (4.52 mVppd at most, 1.44 mVppd on average over 30 samples at tt) and
       ripple_rrl_lo (3.75 mVppd at most over 4 samples); the model bench's tau_rrl_hi_us and
       tau_rrl_lo_us at every corner
   * - M5
     - With CH4 and CHout held, Csens, the integrator and Gm4 close a baseband loop that chopped
       operation does not have, which would lower t_hi_6k from 8 to 1.8 and flatter pm_lo.
     - serious
     - Every held-clock deck (noise_hi, stability, ota_op and the model's block runs) instantiates
       ccia_rrl with freeze and clear high: the integrator is biased at vrr and cleared, Gm4 is
       balanced and loaded as in operation, and Csens loads the outputs.
     - bench stability: t_hi_6k 8.01 at tt (8.0 before the loop), pm_lo 86.6 deg and pm_cm
       68.3 deg at worst; noise_hi 29.4 nV/rtHz at ff_hot
   * - hazard
     - Glitch charge at the chopper edges that CH4 splits unevenly between its phases becomes a DC
       current at the injection node and a ripple that grows with the signal.
     - serious
     - CH4 runs on p1 and p2, which open before CHout switches in the middle of the dead time, so
       each phase's charge is taken between the same two points of the output's trajectory.
     - row rrl_restart, whose bridge is at full scale in every range
   * - hazard
     - The integrator's inputs need a DC bias that does not depend on the simulator's gmin (R2).
     - serious
     - Each input has the pseudo-resistor of ccia_capnet to vcmi, and clear ties both inputs to
       vcmi and shorts the outputs.
     - the held-clock benches' operating points; ota_op's rrl_output_v against rrl_reference_v
   * - hazard
     - Charge trapped on Cin at the reset release (case S1) leaves a 200 kHz square wave at the
       output, which the loop nulls like any other tone, so the output ripple no longer shows it.
     - serious
     - The top bench prints the integrator's correction after power-up with a full-scale bridge and
       no mismatch, which the trapped charge would take up.
     - row rrl_correction (at most 50 mV, 0.020 mV at worst, at ff_hot, without the fault), and
       its planted fault reset_trap

Review of the plan for the rest of the IP drawn
-----------------------------------------------

The plan draws the rest of the IP in three steps: the input network (ccia_capnet and ccia_chopper),
then ccia_bias and ccia_rrl, then ccia_clkgen and the whole IP as a macro. D1 to D3 concern the first
step and are covered by the CI run of main 7a7bac1. D4 and D5 concern the second and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Magic extracts every drawn finger as its own device, and the kit's width bins move the
       threshold: a chopper gate of the same total width reads 946 Ohm in one finger, 960 in two,
       1044 in four and 1160 in eight at ss_cold, against 1 kOhm. LVS passes and switch_ron fails on
       the extraction.
     - serious
     - The finger width is chosen first. Every chopper gate and every range gate is drawn as one
       finger of its whole width, written one instance per drawn finger in ip/ccia_chopper.spice and
       ip/gen_capnet.py, so the extraction holds the schematic's devices and no resize is needed.
     - row switch_ron of signoff/ccia_chopper.toml on the extracted chopper, every gate: 946 Ohm at
       ss_cold; row switch_ron of pocketbridgeamp.toml, now on the extraction too
   * - D2
     - Once ccia_capnet has a layout key, every bench simulates the extraction of the drawn array,
       so a fault that patches only the schematic moves nothing, and at best fails the match.
     - serious
     - layout/ccia_capnet.py imports the unit counts, the group split and the gates' sizes from
       ip/gen_capnet.py, and gain_unit, gain_unit_model and group_split patch that one source with
       build = "make layout", so the faulted copy stays LVS-clean and its extraction carries the slip.
     - faults gain_unit (row gain_hi), gain_unit_model (row model_gain_hi) and group_split (row
       gain_mid), each caught on the drawn array in that run, and capnet_cross (LVS of
       signoff/ccia_capnet.toml)
   * - D3
     - A 290-unit MIM array at 2 to 3 minutes an extraction, extracted again in every fault copy,
       and arrays of hundreds of fingers in every transient, would break the CI budget.
     - serious
     - One extraction of a small form of the array was timed before its form was fixed (1.25 s for
       89 MIM units); no block has more than a few fingers a device.
     - the final extractions, 1 s to 2 s each (287 MIM units in ccia_capnet), 27 of them in that
       CI run, which took 23 min 50 s and 133 CPU minutes, and in the CI run of main 7913142, 24 min
       56 s and 142 CPU minutes (its table of runs and extractions in the README, Simulation time)
   * - D4
     - The output common mode sits above vdd/2 at every corner (README, Ports) and no row holds it;
       the common-mode repair must include Gm4's current.
     - serious
     - open: the current-balance fix comes with the drawn ccia_bias and ccia_rrl
     - not yet
   * - D5
     - core_pm_lo cannot close while the stability bench holds an undrawn ccia_bias and ccia_rrl.
     - serious
     - open: ccia_bias and ccia_rrl are drawn in the next step; until then the row stays in
       signoff/pending, its bench naming them as its undrawn blocks
     - not yet
