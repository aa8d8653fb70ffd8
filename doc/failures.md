# Design failures

Each entry is a failure met while designing, with its cause and the fix now in the design.

## Amplifier core

**Outputs stuck at the supply with a PMOS common-mode error amplifier.** The error amplifier compared the sensed output common mode with vcm (vdd/2) on a PMOS pair. With |Vth| near 1 V that pair had no Vsg left at 1.8 V, the loop starved the top sources and both outputs went to vdd. Fixed with an NMOS pair whose sense-side drain is the diode of the top sources.

**No room for the PMOS cascode gate at ss_cold.** Cascodes and top sources of W = 10 um, L = 4 um needed a Vsg of 1.25 V to 1.35 V, which left vbpc below 0 V at 1.62 V. Fixed with W = 20 um, L = 2 um devices of the same area.

**The first stage collapsed at ss_cold with a single-device sink.** A sink drawn as one W = 8 um device, mirrored from a W = 2 um reference, did not carry four times the reference current, and the top sources fell into triode. Fixed by drawing every sink as four instances of the reference device.

**Folding sinks set the noise.** At gm/ID near 20 the sinks gave 27 nV/rtHz each, input-referred, and noise_hi read 45.5 nV/rtHz at tt. Fixed by running them at gm/ID near 9 (W/L = 0.25 units); noise_hi then read 36 nV/rtHz at tt.

**The residual offset missed at 60 uV (3 sigma).** A 1 mV step on one NMOS cascode gate moved the input offset by 13.7 uV, because the sinks' output conductance (0.97 uS a side) turned the unchopped cascode mismatch into current. Fixed with sinks of L = 16 um and NMOS cascodes of 160 um2; offset_hi then read -46 uV to +46 uV (3 sigma of 30 samples).

**Doubling the pair's current left the residual offset where it was.** With the tail at 32 uA and the
cascodes scaled with their current, offset_hi read -45.8 uV to +39.7 uV (3 sigma of 30 samples at tt),
against 40 uV wanted. The cascode term goes as g_F/gm1, and the folding node's conductance g_F (sinks
and pair) grew with the current as gm1 did. A 1 mV shift on one gate moved the input offset by 14.2 uV
for an NMOS cascode and 7.5 uV for a PMOS one, against 5.0 uV for the input pair and under 3 uV for a
sink or top source. Fixed by drawing the NMOS cascodes at 432 um2 and the PMOS cascodes at 216 um2, at a
lower density with their replicas in ccia_bias following. offset_hi then read -34.7 uV to +32.1 uV on
the schematic.

**Top sources with 6 mV of margin at ss_cold.** At ss_cold the top sources carry 9.6 uA while the vbpc
replica, whose sink is in triode there, carries 0.6 uA. With the PMOS cascodes at the replica's old
density they ran at 2.4 times its density and needed 58 mV more Vsg than it, which came out of the top
sources' Vsd. The larger PMOS cascodes and their replica run at a quarter of that density, closer to
weak inversion, where the same ratio costs less Vsg. The margin is now 53 mV.

## Capacitor network and bias

**Output common mode pulled to the rail at ff_hot.** In the high range the nine switched units were parked on vcm, and the off low-Vt range switches between them and the feedback plates leaked enough at 85 C to lift the 1 uA vcm divider, and with it the output common mode, until the loop railed. Fixed by parking the units on vss through a standard nfet; vcm now feeds only gates.

**PMOS pseudo-resistors could not be biased at 0.2 V.** Their gate cannot go below vss with |Vth| near 1.1 V. Fixed with NMOS pseudo-resistors and an NMOS replica that sets vrb above vcmi.

**An L = 1 um pseudo-resistor spread by 2.8 times over corners.** Drain-induced barrier lowering differs between the replica (Vds of 0.4 V) and Rb (Vds near 0), and its weight changes with temperature. Fixed with L = 4 um and replica fingers of exactly the Rb width.

**A series stack of pseudo-resistors was set by leakage at its inner nodes.** Fixed with one device a side.

**Narrow PMOS mirrors drifted by up to 1.7 times over corners.** Widths under 0.84 um follow the narrow-width effect. Fixed with a stack of W = 1 um, L = 20 um devices.

**Top sources with 0.14 V of Vsd at ss_cold.** The replica's margin resistor was too short; it is now 0.35 um by 380 um, for 0.23 V.

The figures of the next four entries are from `signoff sim signoff/pocketbridgeamp.toml` (gain_hi,
gain_mid and gain_lo at ss_cold, top at tt) and `signoff extract signoff/ccia_capnet.toml ccia_capnet`
on the layout as it stood at each step, and from the CI runs they name.

**The drawn capacitor network lost 0.3 % of gain at ss_cold.** With the first drawn array in every
bench, gain_hi fell from 99.233 to 98.932, gain_mid to 32.969 and gain_lo to 9.896, below the 1 %
gain-error rows. Two things added up. Every ratio read about 0.12 % low, because a feedback unit's
met2 track climbs past five input units to the middle row and the column's strap sees it in every gap
between rows (2.31 fF of wiring from x to a feedback unit against 2.27 fF to an average input unit).
The bridge settling loss also rose from 0.576 % to 0.724 %, because the 1 um bottom-plate margins and
the 0.6 um gaps between plates put 226 fF of x-to-a wiring, 117 fF and 100 fF to vss and 55.6 fF
between ap and an on the nets that the bridge legs charge. The plates are now 0.5 um wider than capm
and 1.6 um apart at the same pitch, the feedback tracks run on met1 under the input tracks, and the
input tracks are 0.7 um wide so that the straps see as much of an input unit's wiring as of a
feedback unit's. cap_ratio reads within 0.025 % at every corner, x to a is 188.9 fF and ap to an
34.4 fF, and at ss_cold gain_hi reads 99.027, gain_mid 33.014 and gain_lo 9.911.

**settle coupled 0.086 fF more into xn than into xp.** The xn reset block was drawn like the xp block
with its tracks on the other side, so its rows were not the mirror of the xp rows, and the extraction
read 0.177 fF from settle to xp against 0.264 fF to xn. settle's falling edge then left a differential
charge on x that the output chopper turned into a tone, and the top bench read rrl_correction 2.6 mV at
tt. The xn block is now the xp block turned over about the axis, settle reaches both with 0.177 fF, and
rrl_correction reads 0.17 mV.

**Evening out ap and an to vss cost gain at first.** ap saw 111.6 fF to vss and an 100.1 fF, because
ap has both outer columns beside the dummies and its collector ran beside the bottom dummy row. With
an's collector beside the row instead and fp's next to ap's, the two read 106.6 fF and 104.8 fF, but
gain_hi at ss_cold fell from 99.027 to 98.996. In the high range fp moves a hundred times as far as ap
and the other way, so the 3.4 fF that ap gained to fp loaded the bridge like 340 fF, while an lost its
coupling to fp, which had worked the other way. A vss shield under an (112.0 fF and 110.9 fF) kept both
off the f collectors and read 99.013. fn's collector now runs next to ap's, and gain_hi reads 99.037,
gain_mid 33.015 and gain_lo 9.911 at ss_cold.

**The planted fault gain_unit_model crashed the model bench instead of being caught.** In the CI run of
main 4e62520 the fault's copy, with two fixed feedback units a side, drew an array of 12 rows whose
feedback units took two rows, so some columns held two feedback nets. The second net's met1 track ran
down through the first net's met1 stub, which shorted every feedback unit to fp. Cfb was then 11 units
in every range, and the model bench's loop-gain run found no flat low end to read. gain_unit itself was
still caught (gain_hi far below 97.5), for the wrong reason. A second feedback net in a column now drops
on the other side of the column onto its own track, and the feedback units of a column are wired from
the top down, so that track runs only below the first net's stub. The normal array is unchanged,
polygon for polygon, and the copies of gain_unit and group_split pass DRC and LVS of
signoff/ccia_capnet.toml, with cap_ratio reading 50 % and 25 % off.

## Ripple-reduction loop

**The first loop ran away.** With CH4 straight on p1 and Gm4's gate vrp on the integrator output
driven from ip, the loop fed the ripple back in phase: the tone grew from 50 mVppd to 610 mVppd within
40 us and the integrator railed. The integrator's outputs are now named the other way round, and the
same samples fell to 3 mVppd to 4 mVppd.

**The integrator railed at ss_cold.** Its common-mode loop sensed the outputs on an NMOS pair whose
drains sat on a standard PMOS diode, about 0.6 V at ss_cold, while the pair's sources sat near 0.64 V
under a 1.09 V reference, so the sense pair had no drain voltage and both outputs went to 1.58 V. The
diode and its mirror are now pfet_01v8_lvt, and the sense pair nfet_01v8_lvt.

**Gm4's gate bias left the integrator no room at ss_cold.** With standard NMOS in Gm4 the replica put
vrr at 1.2 V at ss_cold, within 0.1 V of the top of the integrator's output range (its PMOS pair's
sources sit near vcmi + 1.05 V). Gm4 and its replica diode are now nfet_01v8_lvt, which puts vrr at
1.09 V at ss_cold, 1.00 V at tt and 0.90 V at ff_hot, and the integrator keeps 135 mV of margin at
ss_cold (rrl_margin_min_mv of bench ota_op).

**Gm4 fed 0.23 uA a side into the common-mode loop.** Its tails (1.25/16 from vbn) carry 0.88 uA at
their 0.46 V drain, while its sources (4/2 from vbp) gave 1.11 uA, so the difference went through the
cascodes into the top sources' budget. The sources are trimmed to 2.9/2, and ota_op prints the
difference (gm4_imbalance_na): 34 nA at tt, 79 nA at ss_cold and -7 nA at ff_hot, which moves the output
common mode by under 1 mV.

**The residual tone was set by the integrator's offset.** CH4 chops the integrator's input offset
onto Csens, which leaves a triangle of twice that offset at the output that the loop cannot remove
(about 1.7 mVppd of tone per mV). The first integrator, two 12/2 fingers a side, read 1.16 mV sigma over
12 samples of a held integrator at tt, and three mismatch samples of the whole loop all stopped near
4 mVppd. The pair is now four fingers a side (1.03 mV sigma), and degenerating the loads by 400 kOhm took
it only to 0.95 mV, so they stay plain. Over the 30 offset samples the worst tone is 5.5 mVppd.

**A 0.35 um resistor made every transient five times slower.** Gm4's resistor was drawn 0.35 um wide,
and Magic extracts that width as sky130_fd_pr__res_high_po_0p35, whose body is a behavioural resistor
with abs() and min() of its own voltage. Across Gm4's sources that voltage sits near zero, and gain_hi
at tt ran past 600 CPU seconds against 117. The resistor is now 0.5 um wide and 560 um long, which
extracts as the plain res_high_po, in the schematic as in the layout. The 0p35 model also reads 14 %
more resistance than res_high_po of the same size, so the two views would not have agreed.

**The loop hid the charge trapped at the reset release.** With the planted fault reset_trap, which runs
CHin and CHfb on the free phases, the top bench read 96 mVppd of output ripple at tt against 550 mVppd
before the loop, so row reset_charge no longer caught it: the trapped charge leaves a 200 kHz square
wave at the output, and the loop nulls that tone like any other. The integrator then holds the
correction instead, 346 mV of vrp - vrn at tt, 433 mV at ss_cold and 272 mV at ff_hot against under
0.02 mV without the fault (top bench on main 351f706 with and without the patch). The top bench now
prints that correction (rrl_correction_mv), and row rrl_correction (at most 50 mV at every corner)
catches the fault. Row reset_charge stays, for the chopper-edge glitches.

## Choppers and clock generator

**pfet_01v8_lvt below L = 0.35 um has no model.** The PMOS halves of the low-Vt gates use L = 0.35 um.

**Low-Vt gates of 1 um to 3 um read 10 kOhm to 80 kOhm near 0.85 V at ss_cold.** Both thresholds with body effect nearly fill 1.62 V. The gates are now nfet W = 16 um and pfet W = 24 um, 946 Ohm at worst.

**Phase skew of 1.1 ns at ss_cold.** The splitter's inverter and pass gate were fed from a slow delay node and switched at different levels. Two small inverters now sharpen the edge first.

**Dead time of 18 ns at tt.** The first delay stage was too slow (L = 4 um, 18 fF). It is now L = 2.1 um with 8 fF, 3.6 ns to 8.5 ns over the corners.

## Drawn chopper

**a and b coupled unequally to p1b and p2b.** The first layout ran a on the lower of the two top
tracks across the whole row and b on the upper one. The lower track passes 0.55 um above the ends of
the p gates, so the extraction read 0.021 fF more from p1b and from p2b to a than to b, against 0.02 fF
allowed. The tracks now change places at the axis, with a crossing over b on met3, and the difference
is 0.004 fF on p2b and none on the other phases.

## Benches

**No operating point for the stability bench at ss_cold with vdd 1.98 V.** Gmin stepping, source
stepping and the transient op all failed, and the bias nodes went to nan, while the single-loop benches
converged at the same point. The three loops of the bench need more Newton iterations at once than the
default 100. The bench now sets itl1 = 1000. Setting gmin to 1e-15 S or gear integration instead found
false operating points with xp 0.15 V to 0.44 V off vcmi.

**THD read -53 dB at ss_cold in the high range.** Integration error at ngspice's default reltol, not the circuit: the same run read -77.4 dB at reltol = 1e-4 and -77.3 dB at 2e-5, while a 10 ns step limit alone read -59.6 dB. Every simulation now runs at reltol = 1e-4, which also moved gain_hi at ss_cold from 98.92 to 99.07.

**Gain read 198 in the first gain run.** Each bridge leg moved by half the step, so the differential input moved by twice the step. Each leg now moves by a quarter of the step.

**Clock-generator dead times off by 0.7 ns.** A 1 ns step limit misplaced the crossings; the bench uses 0.1 ns.

**Row rrl_correction failed without a fault.** In the CI run of main 5861bbe the top bench printed
rrl_correction_mv = 0.009 to 0.020 at the three corners, the true correction without mismatch, and
signoff judged the figure as one that seems to lack its unit's prefix (about 1/2500 of its 50 mV
limit), so the row failed and the planted fault reset_trap, which fails that row, could not be judged.
The figure is in mV as printed (346 mV at tt with reset_trap), so the top bench lists it in as_printed,
and the CI run of main 75f8b47 met the row and caught the fault.

## Control logic

**The routed logic raced in ngspice at the default reltol.** At 1e-3, or with gear integration, a flop of the range synchroniser took its data one edge early, so hi moved early and settle missed a restart. At reltol = 1e-4, which every bench of the project uses, the routed netlist matched the RTL at every corner except for one cell: dfstp_1, the flop with an asynchronous set, switched on the falling clock edge at ff_hot (right at 1e-5 or with trtol = 1, a 1 ns step limit did not help). The flow now leaves the set-type flops out (DONT_USE_CELLS), and synthesis builds settle's flop from a reset flop and an inverter. Row ctrl_release and ctrl_settle hold the routed netlist to the RTL's timing at every corner.

**The logic tripled the CPU time of every transient bench.** The first routed netlist had 384 transistors, more than the analog blocks together, and the gain bench went from 35 to 95 CPU seconds at tt with the same number of time points (matrix load time 18 s to 53 s). A clock tree of clkbuf_2 instead of clkbuf_8 took it to 344 transistors. The nine flops are the bulk of what remains. At tt thd_hi now takes 337 CPU seconds and the 30 offset samples 39 CPU minutes, over the plan's 3 minutes for one bench and 20 minutes for the offset run. The whole CI run still took 19 min 35 s on 8 cores (main cae7ce9).

**The mid range made every transient of the whole IP 18 % slower.** ccia_ctrl grew from 9 to 11 flops
for the mid range (its synchroniser and the lo register), and the first routed netlist had 478
transistors against 344. Of the 134 more, 68 were the two flops that load hi and lo with an enable,
48 were the six delay buffers that the flow puts on the ports, and 6 a dummy load that clock-tree
synthesis added to balance its two leaves. gain_hi at tt took 86 CPU seconds in ngspice on one thread
against 73 for the old netlist, run side by side on the same day, with the same number of time
points; the matrix load time went from 48 s to 55 s. The ports are now left unbuffered
(DONT_BUFFER_PORTS), because the inputs are static pins and each output flop can drive its switch
gates at 200 kHz, and the clock tree has no dummy loads. With hi and lo loaded by their real 50 fF
in the constraints the flow adds two buf_4, so the netlist has 444 transistors (428 once mapped for
area, below). The transient decks of
the whole IP also use ngspice's KLU solver, which took 14 % off each of the three netlists in the same
comparison (74 s for 478 transistors, 61 s for 344). gain_hi at tt now takes 76 CPU seconds through
`signoff sim` and reads 99.304, as before.

**The first sign-off runs with the mid range took 33 minutes.** The rows took 21.6 minutes and the
planted faults 10.4 in the first, and the CI run of main 9216b35 took 33 min 35 s. signoff starts the
runs of the locked rows first and those of the design's own rows after them, so thd_mid (about 8 CPU
minutes at ss_cold with the routed logic) started after 14 minutes and ran alone at the end. Including
the mid range's rows before the locked ones did not change that order. signoff runs the faults side by
side but each fault's corners one after another, so gain_unit_model ran the model bench, then at 3.5
minutes a corner, three times in a row. thd_mid now simulates the blocks with settle, hi and lo from
the bench, as the curve benches do, the model bench starts its block run and its three transient runs
of the whole IP together, the routed logic is mapped for area, the top bench ends 50 us after its
bridge step as the gain benches do, and `make test` runs pytest and both sign-off configurations side
by side. The CI run of main e21991a then took 23 min 26 s.

**The new routed logic raced through a synchroniser in ngspice.** With freeze added, the routed
netlist at reltol = 1e-4 and a 50 ns step limit let mid_sync take mid on the same edge as mid_meta, so
a change from the mid to the low range at 152.8 us restarted one edge early (settle rose at 162.5 us
against the RTL's 167.5 us, at every corner), and in the whole IP the range synchroniser did the same
once. At reltol = 1e-5 or a 1 ns step limit the netlist matched the RTL, so it is the same simulation
race as before, on a path with 0.146 ns of hold slack. Moving the first flop of each synchroniser to
the falling edge moved the race to the path from mid_sync into settle's flop (mid_sync flipped at the
first time point after the clock source's breakpoint, about 0.8 ns before its own clock leaf rose),
and in the CI run of main 5270516 that netlist restarted settle with static pins in 3 of the 30 offset
samples, so it was taken out again. trtol = 1 fixes the stimulus for 1.5 times the CPU time of every
transient and a 5 ns step limit for 4 times, so neither is used. The ctrl bench now reads the latency
from each pin change to settle's rise (rows ctrl_latency_change, ctrl_latency_mid_in and
ctrl_latency_mid_out, 2.24 periods as in Icarus, at every corner). The race moves only the edge on
which a restart begins, never the length of settle or of the freeze, and every transient bench measures
from settle's fall.

## CI time

**CI took 40 minutes and 280 CPU minutes with the ripple-reduction loop, against the aim of 30
minutes and 180 CPU minutes.** The CI run of main 5270516 took 60 min 48 s and 339 CPU minutes, that
of 5861bbe 39 min 40 s and 276 CPU minutes, and those of 75f8b47 and 6b53ac7, whose circuits and
benches are the same, 40 min 25 s and 282 CPU minutes and 40 min 53 s and 283 CPU minutes (user
time of `/usr/bin/time` around `.ci/run`). The machine was busy throughout, so the wall time
followed the CPU time. Against e21991a (160 CPU minutes, before the loop) every transient of the
whole IP cost 1.4 to 1.7 times as much, and the loop's own benches and fault added 28 CPU minutes.
The cause was the routed logic's standard cells, which every transient of the whole IP simulated in
transistors: 474 BSIM4 instances against the analog blocks' few hundred, about two thirds of each
run's CPU time (the gain_hi deck at tt took 28 CPU seconds with settle, hi and lo from ideal sources
against 93 with the cells, before the loop). The flops were already as few as the sequencing allows.

Fix: flow.py writes a second view of the same routed instances, ccia_ctrl_gates, with every cell as
XSPICE gates and flops built from its Liberty function (d_lut tables and d_dff), bridged to the
analog pins at vdd/2. The long transient benches hold it through bench/pocketbridgeamp_gates.sp,
which joins it to pocketbridgeamp_analog, the top level's analog blocks. The top bench keeps the
cells, because power counts the logic's supply current. The ctrl bench runs both views side by side
on the same pins, and row ctrl_gate_view holds the time that any output differs to 0.5 periods (it
reads 0.022 to 0.025, the gate view's edges some ns later than the cells'). The planted fault
gate_order writes the tables in the wrong bit order and is caught there (13.5 periods at tt). The
gain_hi deck at tt takes 38 CPU seconds with the gates against 72 with the cells (`signoff sim` at tt,
with at most one other run on the machine). The
CI run of main 36e335d took 20 min 54 s and 117 CPU minutes, with every row as before to the printed
digits but thd_hi (-79.9 dB against -79.7 dB at ss_cold) and the restart tones. The last six
minutes are the three top runs of reset_trap one after another on one core.
