# pocketbridgeamp

pocketbridgeamp is a capacitively coupled chopper instrumentation amplifier (CCIA) for the resistive
bridge of a pressure-sensor chip, on SKY130. It has three gain ranges, 100 (40 dB), 100/3 (30.5 dB)
and 10 (20 dB), chops at 200 kHz and runs from 1.62 V to 1.98 V over -40 C to 85 C. Every analog block is a hand-written
SPICE subcircuit of kit devices, sized with the project's gm/ID tool.

```
 bridge   +------+  Cin   xp,xn  +------------------------------+  outp,outn
 inp,inn->| CHin |--||--+------->| ccia_core                    |-----+---> next stage
          +------+      | Rb,rst |  folded cascode, CHout at    |     |
                        |        |  both cascode sources,       |     |
                        +--||----|  Miller stage; CMFB          |     |
                        |  Cfb   +------------------------------+     |
                        +-----------------<| CHfb |<------------------+
                                   vrp,vrn ^                          |
                                 +---------+--------------------+     |
                                 | ccia_rrl: Csens, CH4, Cint   |<----+
                                 +------------------------------+
 clk --> ccia_clkgen --> p1 p1b p2 p2b (CHout, CH4), pi1 pi1b pi2 pi2b (CHin, CHfb)
 ibias --> ccia_bias --> vbp vbn vbnc vbpc vcmi vcm vrb
 rst_n, range, mid, rrl --> ccia_ctrl --> settle, hi, lo, freeze, clear
```

The input chopper turns the bridge's DC signal into a 200 kHz square wave that the input capacitors
carry to the amplifier's virtual ground. The output chopper sits at the cascode sources of the
first stage, so the signal is back at baseband before the Miller integrator, and the amplifier's
offset and 1/f noise end up at 200 kHz where the integrator averages them. The feedback chopper and
capacitors close the loop, so the gain is Cin/Cfb. Cin is 100 unit capacitors a side, and Cfb is one
fixed unit plus two range groups:

| Range | range | mid | hi | lo | Cfb units | Gain |
|---|---|---|---|---|---|---|
| high | 1 | any | 1 | 0 | 1 | 100 |
| mid | 0 | 1 | 0 | 0 | 1 + 2 | 100/3 |
| low | 0 | 0 | 0 | 1 | 1 + 2 + 7 | 10 |

The amplifier's own mismatch, chopped by the output chopper, would leave a 200 kHz triangle at the
output. The ripple-reduction loop (ccia_rrl, pin rrl) senses that triangle through two small
capacitors, demodulates it with CH4 and integrates it, and Gm4, a small pair inside the core, feeds
the correcting current back ahead of the output chopper, so the triangle goes away. ccia_ctrl freezes
the loop while settle is high and for 2 periods after it falls, and clears it in reset and while rrl
is 0.

## Results

Every figure below is from the CI run of main 7913142 (`.ci/run` in a clean clone, which runs `make
test` and with it `signoff run` on every configuration in signoff/), whose spec/values.csv is the
same, value for value, as that of the CI run of main 7a7bac1. It ended SIGNOFF PASS for
pocketbridgeamp, ccia_capnet and ccia_chopper and SIGNOFF OPEN for ccia_core on its one pending row.
Where a row holds at every corner, the figure is the worst of tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C) and ff_hot (1.98 V, 85 C). ccia_core (with Gm4), ccia_capnet and ccia_chopper are drawn, and
every bench that holds them simulates their extracted netlists (Magic, capacitance only), the "drawn
blocks" of the view column. ccia_ctrl is simulated from its routed netlist, in the kit's standard
cells in the top and ctrl benches and as XSPICE gates written from the same netlist in the other
transient benches of the whole IP (row ctrl_gate_view holds the two views together). The other blocks, ccia_rrl among them, are simulated from their schematics, which is why signoff labels
rows "met on the schematic". The view column says which of these a figure comes from. Every transient
bench runs with the ripple-reduction loop on (rrl = 1), and every bench with the clock held holds the
loop frozen and cleared but biased, so its noise and loading count.

| Row | Limit | Result | Corner | Bench | View |
|---|---|---|---|---|---|
| Input-referred noise at 200 kHz, high range (estimate from .noise, choppers held) | at most 45 nV/rtHz | 29.7 nV/rtHz | ff_hot | noise_hi | drawn blocks extracted |
| Gain, high range | 97.5 to 102.5 | 99.04 | ss_cold | gain_hi | drawn blocks extracted, routed logic as gates |
| Gain, low range | 9.75 to 10.25 | 9.911 | ss_cold | gain_lo | drawn blocks extracted, routed logic as gates |
| THD at 1.6 Vppd, 2 kHz, high range | at most -60 dB | -81.0 dB | ss_cold | thd_hi | drawn blocks extracted, routed logic as gates |
| THD at 1.6 Vppd, 2 kHz, low range | at most -60 dB | -65.6 dB | ss_cold | thd_lo | drawn blocks extracted, routed logic as gates |
| Residual input offset, high range, mean and 3 sigma of 30 samples, clock duty 50.2 % | within 50 uV | -25.8 uV to +23.9 uV | tt | offset | drawn blocks extracted, routed logic as gates |
| Phase margin, low range, choppers held | at least 55 deg | 87.0 deg | ff_hot | stability | drawn blocks extracted |
| Common-mode loop phase margin | at least 45 deg | 67.9 deg | ff_hot | stability | drawn blocks extracted |
| Power, whole IP with the 5 uA reference | at most 180 uW | 153.2 uW | tt | top | drawn blocks extracted, routed logic in cells |
| Gain of the whole IP from power-up, high range | 97.5 to 102.5 | 99.02 | ss_cold | top | drawn blocks extracted, routed logic in cells |
| Start-up, outputs within 1 % of full scale (clock-period averages) | at most 200 us | 60 us | every corner | top | drawn blocks extracted, routed logic in cells |
| High-range gain, model against transistors | at most 0.5 % | 0.23 % | ss_cold | model | model, fitted to block runs |
| Dynamic range, 10 Hz to 2 kHz, low range (stretch) | at least 88 dB | 92.7 dB | ff_hot | model | model |
| Control logic, self-checking bench | 0 failures | 0 | | logic | RTL in Icarus |
| Control logic, reset test | 0 unknown outputs | 0 | | logic | RTL in Icarus |
| Setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 8.60 ns and 0.146 ns | | flow | routed logic (OpenROAD) |
| Violations after detailed routing | 0 | 0 | | flow | routed logic |

The stretch rows of 1 % gain error hold too, with little to spare at ss_cold: gain_hi 99.04,
gain_mid 33.01 and gain_lo 9.911. Against the CI run of main 36e335d, where the input network was
still a schematic with estimated wire loads, the drawn capacitor network and choppers cost 0.20 % of
gain at ss_cold (99.233 then). The ratio itself is within 0.025 % (row cap_ratio of
signoff/ccia_capnet.toml), and the loss is the bridge settling loss e_s, which grows with everything
that the 2.5 kOhm legs charge on ap and an at each chopper edge (0.576 % then, 0.709 % now, model
bench at ss_cold; Design failures, Capacitor network and bias). The same wiring slows the input
charge path against the feedback path, so thd_lo at ss_cold fell from -67.0 dB to -65.6 dB. The
other rows read as before within their margins: noise_hi 29.7 nV/rtHz at ff_hot against 29.4 (the
design's own target is 30), pm_lo 87.0 deg, pm_cm 67.9 deg, thd_hi -81.0 dB against -79.9 dB, and the
offset's mean -1.0 uV against -2.0 uV with a 3 sigma of 24.8 uV against 23.4 uV, so |mean| + 3 sigma
is 25.8 uV against the design's own target of 35 uV.

The mid range has rows of the design's own, as the specification leaves it to later work:

| Row | Limit | Result | Corner | Bench | View |
|---|---|---|---|---|---|
| Gain, mid range (within 2.5 % of 100/3) | 32.5 to 34.17 | 33.01 (33.09 at tt) | ss_cold | gain_mid | drawn blocks extracted, routed logic as gates |
| Gain error, mid range (stretch, within 1 %) | 33.0 to 33.67 | 33.01 | ss_cold | gain_mid | drawn blocks extracted, routed logic as gates |
| THD at 1.6 Vppd, 2 kHz, mid range, ss_cold only | at most -60 dB | -79.0 dB | ss_cold | thd_mid | drawn blocks extracted, settle, hi and lo from the bench |

thd_mid runs at ss_cold alone, the worst THD corner of both other ranges, and simulates the blocks as
the top level wires them with settle, hi, lo, freeze and clear from the bench, as the curve benches
do, to keep CI shorter (Simulation time, below). With the routed logic the same bench read -79.1 dB
in the sign-off run of main d695333, before the loop.

The ripple-reduction loop's rows, all of the design's own. The tone is the 200 kHz fundamental of
the differential output, peak to peak, from a DFT over whole clock periods:

| Row | Limit | Result | Corner | Bench | View |
|---|---|---|---|---|---|
| Tone, balanced bridge, high range, every one of 30 samples, window 7.5 periods after settle falls | at most 10 mVppd | 3.22 mVppd (mean 1.30, least 0.19) | tt | offset | drawn blocks extracted, routed logic as gates |
| Tone, balanced bridge, low range, every one of 4 samples, window 20 periods after settle falls | at most 10 mVppd | 2.66 mVppd (least 0.14) | tt | ripple_lo | drawn blocks extracted, routed logic as gates |
| Tone after a change from the high to the mid and from the mid to the low range, full-scale bridge, windows 8 periods after settle falls, 2 samples | at most 10 mVppd | 0.80 mVppd (least 0.45) | tt | rrl_restart | drawn blocks extracted, routed logic as gates |
| Integrator output after power-up, full-scale bridge, no mismatch | at most 50 mV | 0.19 mV | ff_hot | top | drawn blocks extracted, routed logic in cells |
| Smallest Vds - Vdsat of Gm4, its tails and its sources | at least 0 mV | 56.2 mV | ss_cold | ota_op | core schematic, capacitor network and chopper extracted |
| Smallest Vds - Vdsat of the integrator and its common-mode loop | at least 0 mV | 68.8 mV | ff_hot | ota_op | core schematic, capacitor network and chopper extracted |
| freeze after the fall of settle, after the release of rst_n and after a range change | 1.9 to 2.1 periods | 2.00 | every corner | ctrl | routed logic |
| From a pin change to the rise of settle (high to low, low to mid, mid to high) | 2.14 to 2.34 periods | 2.240 | every corner | ctrl | routed logic |
| clear while rrl is low with rst_n high | at least 0.9 of vdd | 1.00 | every corner | ctrl | routed logic |
| Highest clear while the loop runs | at most 0.1 of vdd | 2e-7 | ff_hot | ctrl | routed logic |
| Time that an output of the gate view differs from the standard cells', summed over the five outputs | at most 0.5 periods | 0.025 | ff_hot | ctrl | routed logic, both views |

With rrl at 0 the same 30 offset samples read 61.4 mVppd on average and 195.1 mVppd at most
(`make ripple-off` in the clone of the CI run of 7a7bac1, 18 CPU minutes and 2 min 31 s with 8 runs at a time).
The loop takes that worst sample, sample 11, from 195.1 mVppd to 0.93 mVppd (a factor of 211) and the
worst of the 30 from 195.1 mVppd to 3.22 mVppd (sample 25), 35.7 dB. The samples draw other values
than in earlier runs, because the drawn blocks' extracted devices draw their own mismatch. The low range's loop is the slowest (M3 of the design review): its time constant is
22.2 us at tt and 29.0 us at ss_cold against 6.2 us and 7.4 us in the high range (model bench), so
the low range needs about 90 us at tt, 4 time constants past the freeze, before its tone has
settled, and ripple_lo opens its window 20 periods after settle falls.

The other rows of the design's own:

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| Model's predicted high-range gain | 97.5 to 102.5 | 99.27 to 99.35 | every corner | model |
| Output ripple after power-up at full-scale input (chopper-edge glitches) | at most 340 mVppd | 111.9 mVppd | tt | top |
| Pseudo-resistor, 10 mV across | 1 GOhm to 5 GOhm | 1.58 GOhm to 3.24 GOhm | ff_hot, ss_cold | rb |
| Amplifier inputs against vcmi, clock held | at most 10 mV | 3.89 mV | ff_hot | noise_hi, stability |
| Chopper gate on-resistance, 0.3 V to 1.3 V, worst of the four gates, extracted chopper | at most 1 kOhm | 946 Ohm | ss_cold | chopper_ron |
| Output-chopper dead time | 3 ns to 10 ns | 3.60 ns to 8.48 ns | ff_hot, ss_cold | clkgen |
| Smallest Vds - Vdsat in the amplifier | at least 0 mV | 39.1 mV | ff_hot | ota_op |
| Source-drain voltage of the input pair's tail | at least 0.15 V | 0.241 V | ff_hot | ota_op |
| Clock edges from the release of rst_n to the fall of settle | 5.5 to 6.5 | 6.00 | every corner | ctrl |
| settle after a change from the high to the low range | 3.9 to 4.1 periods | 4.00 | every corner | ctrl |
| settle after a change from the low to the mid range | 3.9 to 4.1 periods | 4.00 | every corner | ctrl |
| settle after a change from the mid to the high range | 3.9 to 4.1 periods | 4.00 | every corner | ctrl |
| Highest settle while mid toggles with range high | at most 0.1 of vdd | 0.00006 | ff_hot | ctrl |

The model's figures at each corner (model bench of the same run):

| Corner | Model | Block runs alone | Transistors | Transistors, 0 Ohm legs | e_s | A0 | Mid range, model | Mid range, transistors | gm4 | Loop time constant, high and low range | Tone per 1 mV chopped, loop held and on (high range) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 99.337 | 99.292 | 99.279 | 99.904 | 0.626 % | 7.2e5 | 33.124 | 33.094 | 3.40 uS | 6.22 us, 22.2 us | 95.6 mVppd, 1.86 mVppd |
| ss_cold | 99.266 | 99.060 | 99.037 | 99.744 | 0.709 % | 1.5e6 | 33.097 | 33.015 | 3.23 uS | 7.38 us, 29.0 us | 104.9 mVppd, 2.56 mVppd |
| ff_hot | 99.351 | 99.332 | 99.299 | 99.844 | 0.546 % | 1.8e5 | 33.144 | 33.119 | 3.62 uS | 5.18 us, 17.7 us | 92.7 mVppd, 1.68 mVppd |

e_s is fitted as 1 - G(2.5 kOhm) / G(0 Ohm) from two runs of the whole IP, and the 2.5 kOhm run is also
the transistor gain that the model is compared with, so row model_gain tests the capacitor ratio and
the loop gain against the transistors. The column "block runs alone" uses 4 f_ch (R_leg + R_on) C_in
instead, from AC block runs only, and agrees within 0.1 %. The mid range has its own Cfb and Cp,
fitted from a held instance in the mid range, and uses the high range's e_s, because the bridge loss
depends on the legs and Cin and not on the range. Its prediction is within 0.25 % of a transistor run
of the mid range at every corner. The model's tones are for 1 mV of chopped offset at xp and xn and 1 mV
of integrator offset, fixed figures and not fits: with the loop held, the triangle pi GBW V_chop /
f_ch, peak to peak; with the loop on, the fundamental that is left in the offset bench's window. The
model's HD3 from the core's open-loop curve (-90 dB in the high range at ff_hot) is far below the THD
benches, so the THD of the transistors comes from the chopper edges and not from the core's
compression. Planted faults, each caught in the same run: reset_trap (row rrl_correction), gain_unit
(row gain_hi), gain_unit_model (row model_gain_hi), group_split (row gain_mid, with the range groups
split 3 and 6), rrl_open (row ripple_rrl_lo, with Gm4's gates tied together), gate_order (row
ctrl_gate_view, with the gate view's tables written in the wrong bit order), ctrl_settle (row
logic_bench), in signoff/ccia_core.toml pair_gate (LVS) and in signoff/ccia_capnet.toml capnet_cross
(LVS, with one input unit's bottom plate on the other side's net). gain_unit, gain_unit_model and
group_split patch ip/gen_capnet.py, from which both the schematic and layout/ccia_capnet.py take the
unit counts, and rebuild the layout, so their faulted copies stay LVS-clean and every bench simulates
the faulted array's extraction.

Over 200 fixed-seed mismatch samples at tt (`make offset-mc`, outside CI, on main 9272d54, before the
logic and the loop were in) the residual offset had a mean of +0.04 uV and a sigma of 8.6 uV, so mean
and 3 sigma spanned -25.8 uV to +25.9 uV.

The drawn blocks, each with its own configuration of kind analog that checks Magic's and KLayout's
DRC, netgen's LVS and the extraction, and holds one row on the block alone:

| Block | Area | Row on the block alone | Result | Corner |
|---|---|---|---|---|
| ccia_core (with Gm4) | 41,489 um2 | low-range phase margin, core_pm_lo (at least 55 deg) | 87.0 deg, pending (below) | ff_hot |
| ccia_capnet | 21,469 um2 | Cin/Cfb within 0.3 % of 100, 100/3 and 10, cap_ratio | 0.024 % | ff_hot |
| ccia_chopper | 665 um2 | worst gate on-resistance from 0.3 V to 1.3 V, switch_ron (at most 1 kOhm) | 946 Ohm | ss_cold |

The ratios of the extracted array read 99.986, 33.332 and 10.001 on the xp side at tt, with 0.011 fF
from xp to fn in the high range. No clock phase couples to xp or xn in the extractions, and each phase
reaches ap and an, and fp and fn, with the same capacitance to 0.001 fF; settle reaches xp and xn with
0.177 fF each (doc/coupling.md, `make coupling`). Row core_pm_lo stays pending, because the stability
bench closes the drawn core, capacitor network and chopper with ccia_bias and ccia_rrl, which are not
drawn yet, so signoff judges it on the schematic. Row pm_lo of pocketbridgeamp.toml holds the same
loop.

![ccia_core as drawn](doc/layout_ccia_core.png)

doc/layout_ccia_core.png is drawn by `make layout-picture` (layout/plot.py) from the GDS that layout/ccia_core.py
writes. doc/corners.md has the supply crossings. doc/datasheet.md is the datasheet: its tables come
from the sign-off run of main 395c8ae and its curves from `make datasheet` in the clone of 7a7bac1,
and each table and caption names its run.

### Simulation time

The CI run above took 24 min 56 s on 8 cores and 142 CPU minutes (user time of `/usr/bin/time`
around `.ci/run`): about a minute for the charts, the layouts and the flow, 13.8 minutes for the
rows of pocketbridgeamp.toml, with pytest and the three drawn blocks' configurations beside them, and
10.0 minutes for its planted faults. That is within the specification's aim of 30 minutes and the
project's budget of 180 CPU minutes. The CPU seconds of its ngspice runs, read from /proc every 2 s
while it ran (runs shorter than that are missed):

| Runs | Corners | Samples | Count | CPU s each | CPU s in all |
|---|---|---|---|---|---|
| offset | tt | 30 | 30 | 33 to 60 | 1336 |
| thd_hi, thd_lo | 3 each | | 6 | 245 to 279 | 1560 |
| model (seven runs a corner) | 3 | | 21 | 1 to 155 | 1100 |
| top | 3 | | 3 | 232 to 258 | 728 |
| gain_hi, gain_lo, gain_mid | 3 each | | 9 | 42 to 76 | 518 |
| thd_mid | ss_cold | | 1 | 156 | 156 |
| ripple_lo | tt | 4 | 4 | 50 to 65 | 226 |
| rrl_restart | tt | 2 | 2 | 76 to 85 | 160 |
| clkgen, ctrl | 3 each | | 6 | 34 to 51 | 261 |
| noise_hi, stability (both configurations), ota_op, rb, cap_ratio, chopper_ron (both configurations) | 3 each | | 24 | under 16 | 73 |
| faults gain_unit, group_split (gain_hi, gain_mid) | 3 each | | 6 | 48 to 54 | 308 |
| fault gain_unit_model (model) | 3 | | 21 | 1 to 87 | 644 |
| fault reset_trap (top) | 3 | | 3 | 150 to 214 | 571 |
| fault rrl_open (ripple_lo) | tt | 4 | 4 | 43 to 58 | 205 |
| fault gate_order (ctrl) | 3 | | 3 | 55 to 57 | 168 |
| charts, pytest and the tools | | | | | 161 |
| all | | | | | 8175 |

Magic extracted a drawn block 27 times, each in 1 s to 2 s: ccia_core, ccia_capnet and ccia_chopper
once for pocketbridgeamp.toml and again in each of the five fault copies that simulate them (gain_unit,
gain_unit_model, group_split, reset_trap, rrl_open), all three once for ccia_core.toml and again for
pair_gate, ccia_capnet once for its configuration and again for capnet_cross, and ccia_chopper once.
The same circuits cost different CPU time from run to run on this machine: the THD runs took 180 to
211 CPU seconds in the CI run of 7a7bac1 (23 min 50 s and 133 CPU minutes) and 245 to 279 here.
Against the CI run of main 36e335d (20 min 54 s and 117 CPU minutes, input network as schematics),
the top runs took 240 to 280 CPU seconds in the run of 7a7bac1 against 205 to 238, and the model's
loop-gain run (blocks_ac, four capnet instances in one .ac deck) 57 to 171 against 43 to 46. Every
transient bench of the whole IP but the top bench simulates the routed logic as XSPICE gates
(ccia_ctrl_gates), which took CI from 282 CPU minutes (CI run of main 75f8b47, the logic's standard
cells in every such bench) to 117 on main 36e335d: an offset sample took 29 to 44 CPU seconds there
against 101 to 152, a THD run 192 to 208 against 602 to 722, and the gain_hi deck at tt 38 CPU seconds
against 72 with the cells (`signoff sim` at tt, with at most one other run on the machine). The top
bench keeps the cells, because its power row counts the logic's supply current, and so do the ctrl
bench's rows. The machine is busy (5.2 to 7.9 of its 8 cores in each minute) until the faults are
half done. signoff runs the faults side by side, each at its corners one after another, so reset_trap
(three top runs with the logic in cells) takes the last six minutes on one core.
`make datasheet` took 9.8 CPU minutes in the clone of 7a7bac1 after its CI run (5 min 50 s with up
to eight simulations at a time), with its curve benches at tt, which leave the logic out.

## Using it

```
make charts DEV=nfet_01v8 L=0.5 CORNER=tt          # one gm/ID chart
make size DEV=nfet_01v8 L=0.5 GM=100u GMID=15      # a device sized from it
make bench RANGE=mid CORNER=ss_cold                # gain bench of one range (high, mid or low) at one corner
make layout extract                                # the drawn blocks and their extractions
make model datasheet                               # the model at one corner, then the datasheet
make test                                          # pytest, signoff run on every configuration, the pending list
```

`.ci/run` checks the tools, installs the Python packages and runs `make test` from a clean clone.
doc/sizing.md explains the charts and the sizing call. `make layout` writes
build/gds/BLOCK.gds from layout/BLOCK.py for every drawn block (ccia_core, ccia_capnet and
ccia_chopper), `make extract` extracts them with signoff, `make coupling` writes doc/coupling.md from
the extractions and `make layout-picture` the blocks' pictures in doc/.

`make model` runs the model bench at one corner (CORNER=tt by default, 4 CPU minutes in the CI run) and
prints the fitted parameters and predictions beside the transistor figures, among them the mid-range
gain gain_mid_model beside a transistor run of the mid range, and the ripple loop's gm4, Csens, Cint,
time constants and predicted tone. `python3 -m
pocketbridgeamp.model` evaluates the model's equations from typed-in or fitted parameters without
simulating (`--list` names them, `--set cfb_ff=60` changes one, `--params FILE` reads the fitted.json
that the model bench writes into its run folder).

`make datasheet` runs the curve benches of doc/curves.toml at tt (about 9 CPU minutes) and writes
doc/datasheet.md and its curves from the last sign-off runs in build/signoff and the samples of `make
ripple-off`, which must have been made on the same sources. `make ripple-off` runs the 30 offset
samples with rrl at 0 (about 18 CPU minutes); it succeeds once all 30 tones are printed, although row
ripple_rrl is missed with the loop off, as it must be. `make datasheet-tables` rewrites only the tables.

The control logic has its own targets: `make logic` runs the Icarus testbench, `make flow` the
OpenROAD flow (about a minute) and `make ctrl-netlist` writes build/ctrl/ccia_ctrl.spice, the routed
netlist as a subcircuit of kit cells (ccia_ctrl), which the top bench simulates, and as XSPICE gates
and flops from each cell's Liberty function (ccia_ctrl_gates), which the other transient benches of
the whole IP simulate; the ctrl bench runs both side by side on the same pins (row ctrl_gate_view). `make
test` builds both first. `make crossings`, `make offset-mc` and `make ripple-off` run the longer
checks outside CI (doc/corners.md).

The project needs `signoff`, the sign-off tool installed on the design machines, which runs the
benches at the corners and holds every figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make test` prints.

## Blocks

| Block | Ports | What it does | Layout |
|---|---|---|---|
| ccia_chopper | a b c d p1 p1b p2 p2b vdd vss | four low-Vt transmission gates, a-c and b-d on p1, a-d and b-c on p2; used as CHin and CHfb | drawn, 665 um2 ([picture](doc/layout_ccia_chopper.png)) |
| ccia_capnet | ap an xp xn fp fn hi lo settle vcmi vrb vdd vss | Cin of 100 units a side, Cfb of 1 unit plus a group of 2 units closed while hi is low and a group of 7 closed while lo is high, NMOS pseudo-resistors and reset switches to vcmi | drawn, 21,469 um2 ([picture](doc/layout_ccia_capnet.png)) |
| ccia_core | xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp vrn cmo cmi vdd vss | ccia_ota and ccia_cmfb; the common-mode loop leaves the core at cmo and comes back at cmi, so that the top level joins them and a bench can open the loop | drawn, 41,489 um2 with ccia_ota and ccia_cmfb ([picture](doc/layout_ccia_core.png)) |
| ccia_ota | (inside ccia_core) | PMOS-input folded cascode with CHout split over the NMOS and PMOS cascode sources, NMOS Miller stage with nulling resistors, and Gm4, the ripple loop's injection pair on the top-source nodes | in ccia_core |
| ccia_cmfb | (inside ccia_core) | poly-resistor sense, NMOS error pair, diode of the top current sources | in ccia_core |
| ccia_rrl | outp outn vrp vrn p1 p2 freeze clear vbp vbn vcmi vrb vdd vss | ripple-reduction loop: Csens a side from the outputs, CH4 on p1 and p2, a fully differential Miller integrator with its own common-mode loop whose outputs vrp and vrn drive Gm4, freeze and clear switches | not drawn yet |
| ccia_bias | ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd vss | mirrors from the 5 uA reference, cascode gates, vcmi from a replica of the input pair, vcm from a poly divider, vrb from a replica of the pseudo-resistors | not drawn yet |
| ccia_clkgen | clk settle pi1 pi1b pi2 pi2b p1 p1b p2 p2b vdd vss | non-overlapping phases; p1 to p2b run CHout all the time, pi1 to pi2b run CHin and CHfb and are all closed while settle is high | not drawn yet |
| ccia_ctrl | clk rst_n range mid rrl settle hi lo freeze clear vdd vss | rtl/ccia_ctrl.sv, synthesised and routed on sky130hd (12 flops); range and mid through two-flop synchronisers and decoded into the selected range, rst_n asserted at once and released through two flops, settle high in reset and for 4 clock periods after the release or a change of the selected range, hi and lo one clock after settle rises, freeze high with settle and for 2 periods after it falls, clear high while rst_n or rrl is low; simulated from the routed netlist, in the kit's standard cells (ccia_ctrl) or as XSPICE gates from the cells' Liberty functions (ccia_ctrl_gates, in the long transient benches) | routed by the OpenROAD flow (sky130hd) |

While settle is high the reset switches hold xp and xn at vcmi and all four gates of CHin and CHfb
are closed, so the input capacitors' bottom plates sit at the bridge common mode and no differential
charge is trapped when settle falls. A range group that is open is parked on vss, and each group's
transmission gate is sized for the same RC product, so the feedback charge settles as fast in every
range. A change of mid while range is high does not change the selected range and restarts nothing.
range and mid are synchronised apart, so a change of both can be caught one period apart and pass
through another range for one period, while settle is already high. settle falls on the sixth rising clock edge after rst_n rises, so every
transient bench releases rst_n at 10 us and starts measuring at least 4 periods after settle falls (at 65 us
or later), and fails when settle is high inside a window. The output chopper is make-before-break: its NMOS half runs on p2b and p1b and its PMOS half on
p2 and p1, so it switches in the middle of the 3.6 ns to 8.5 ns dead time.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | bridge outputs, common mode near vdd/2, 5 kOhm bridge |
| outp, outn | output | differential output, 1.6 Vppd full scale, common mode 49 mV to 94 mV above vdd/2 (0.904 V at ss_cold to 1.039 V at ff_hot, ota_op in the sign-off run of main 395c8ae), up to 2 pF on each side |
| clk | input | 200 kHz chopper clock, 50 % duty within 0.2 % |
| range | input | static; 1 selects the high range (gain 100) |
| mid | input | static, read while range is 0; 1 selects the mid range (gain 100/3), 0 the low range (gain 10) |
| rrl | input | static; 1 runs the ripple-reduction loop, 0 holds its integrator at zero with Gm4 balanced |
| rst_n | input | active-low reset; while low the amplifier inputs are held at vcmi and the ripple loop's integrator is cleared |
| ibias | input | 5 uA reference current, sunk by the IP |

The clock's duty cycle matters for the residual offset: the loop nulls the average of the
demodulated input, so unequal phases leave (2D - 1) of the chopped offset. At 50.2 % this is about
5 uV (1 sigma) at the input, and the offset bench runs at that limit.

## Files

| Path | Contents |
|---|---|
| ip/ | one block a file: ccia_chopper, ccia_capnet (written by ip/gen_capnet.py), ccia_ota, ccia_cmfb, ccia_core, ccia_rrl, ccia_bias, ccia_clkgen and the top level pocketbridgeamp (its analog blocks in pocketbridgeamp_analog, beside the routed logic) |
| bench/ | plain ngspice decks, one for each row of the specification and for the design's own rows; bench/pocketbridgeamp_gates.sp is the top level with the logic's gate view, which the long transient benches hold; bench/model holds the model bench's deck templates and bench/curves the datasheet's curve decks |
| rtl/, tb/ | ccia_ctrl in SystemVerilog and its self-checking Icarus testbench with the reset test |
| flow/ | the OpenROAD-flow-scripts configuration of ccia_ctrl (sky130hd, slow and fast corners, 5 % derate) and flow.mk |
| pocketbridgeamp/ | the gm/ID sizing tool (gmid.py), the bench measurements (measure.py, benches.py), the model (model.py) and its command bench (model_bench.py), the logic and flow benches (logic.py, flow.py, which also writes the routed netlist in SPICE, in standard cells and as gates) and the datasheet generator (datasheet.py) |
| layout/ | the gdstk scripts of the drawn blocks (ccia_core.py, ccia_capnet.py, ccia_chopper.py), the drawing primitives they share (draw.py), the script of their pictures (plot.py) and the chopper's clock coupling from its extraction (coupling.py) |
| signoff/ | the sign-off configurations (pocketbridgeamp.toml for the specification's rows and the design's own, ccia_core.toml for the drawn core, ccia_capnet.toml for the drawn capacitor network, ccia_chopper.toml for the drawn chopper), the locked limits and corners, and the pending list |
| doc/ | the datasheet (written by pocketbridgeamp/datasheet.py from doc/datasheet.template.md) and its curves, design review, design failures, supply crossings, sizing, the layout pictures |
| tests/ | pytest cases; tests/cases holds the project's own inputs, tests/faults the planted faults |

## Layout

layout/ccia_core.py draws the core from the kit's rules with gdstk: every device as fingers on one
diffusion per row, each group of rows in its own tap ring, met1 tracks in a channel at the left for the
bias, clock and folding nets, and met3 tracks at the right for the outputs. The device table at the top
of the script gives each group's finger width and order, so that a new size is a one-line change; the
totals must stay equal to the schematic's, which LVS checks.

| Group | Fingers, A for the xp side and B for the xn side | Matching |
|---|---|---|
| input pair | AABBBBAA over BBAAAABB, 12/1 each, a shorted dummy at each row end | common centroid, own n-well tied to tail |
| folding sinks | ABBAABB over BAABBAA, 4/16 each | common centroid |
| NMOS cascodes | AAABBBBBBAAA, 18/4 each | interleaved |
| top sources, PMOS cascodes, second stage | AABBBBAA, AAAABBBBBBBBAAAA, ABBA | interleaved |
| Miller capacitors, nulling and sense resistors, sense capacitors | two 38 um MIM units a side | mirrored about one axis |
| Gm4 pair | ABBA, 2.325/2 each (low Vt), drains on the outer strips | common centroid, one finger of each orientation a side, in its own substrate ring with its tails |
| Gm4 tails, Gm4 sources | AB on a shared vss strip, 1.25/16; AB on a shared vdd strip, 2.9/2 in the top sources' well | mirrored |
| Gm4 degeneration resistor | 16-leg meander, 0.5 um wide and 560 um long | beside the Gm4 ring |

xp and xn leave the pair upwards between tail lines and never run beside a clock phase, so the
extraction shows no capacitance from p1, p1b, p2 or p2b to either input (doc/design_review.rst). Only
vss taps the substrate. vrp and vrn end on short met1 tracks inside the Gm4 ring, about 16 um from the
nearest clock wire and 50 um from xp and xn, and ga and gb run on met3 beside the ring to the resistor.
No clock phase, xp or xn couples to vrp or vrn in the extraction. Each sees about 1.4 fF to the other
and 1.55 fF to vss, vrp 0.54 fF to ta and 0.33 fF to ga, and vrn 0.30 fF to tb and 0.85 fF to gb, where
its wire runs beside the tails' gb wire. Beside Gm4's gate capacitance of about 50 fF these differences
shift nothing that the loop does not null. The clock phases couple 0.03 fF to ta and tb, as before Gm4,
and 0.07 fF to 0.08 fF to vbn, whose track now runs past the chopper rows to the Gm4 tails.

Two asymmetries remain in the extraction. The output-chopper rows put pa and na at both row ends, so
p2 couples 0.34 fF to pa against 0.10 fF to pb, and p2b 0.22 fF to na against 0.03 fF to nb. Each
edge's charge is returned by the opposite edge, and the mean offset over 200 samples is +0.04 uV. The
outn wiring is longer than outp's, 27.4 fF against 17.8 fF to vss, beside the 2 pF loads.

### ccia_chopper

layout/ccia_chopper.py draws the chopper that the top level places as CHin and CHfb. Every device is
one finger, nfet_01v8_lvt 16/0.15 and pfet_01v8_lvt 24/0.35 as in ip/ccia_chopper.spice, because
folding a gate costs resistance through the kit's width bins. A DC sweep of one gate alone at
ss_cold, with the same total width, reads 946 Ohm at worst in one finger, 960 Ohm in two, 1044 Ohm in
four and 1160 Ohm in eight, so with one finger the schematic's size holds without a resize.

The left half holds an n diffusion (a, p1, c, p2, b) and a p diffusion (a, p1b, c, p2b, b), so the
a-c gate and the b-c gate share one c strip in each row. The right half is its mirror image with a
and b swapped and c and d swapped, so d has the same neighbours on the right that c has on the left.
a and b leave at the top and change tracks at the axis (b jogs on met2 and a crosses over it on met3),
which keeps the right half's wiring the mirror of the left's. The four clock lines run below the rows
and c and d below them, each on its own half. Both p diffusions share one n-well, tied to vdd by its
tap ring, and one substrate ring (vss) encloses the block. It is 18.8 um by 35.4 um, 665 um2
(ccia_chopper.area_um2).

![ccia_chopper as drawn](doc/layout_ccia_chopper.png)

signoff/ccia_chopper.toml checks DRC, LVS and the extraction and holds row switch_ron on the
extracted chopper. Its bench, bench/chopper_ron.sp, holds one chopper in each phase, puts 10 mV across
every closed gate from 0.3 V to 1.3 V and prints the worst of the four gates. The four read alike at
every corner, where the largest difference between two gates at one level (ron_spread_ohm) stays
below 2e-8 Ohm. From `signoff run signoff/ccia_chopper.toml`:

| Corner | Worst on-resistance | Channel level |
|---|---|---|
| tt | 306.7 Ohm | 1.13 V |
| ss_cold | 946.4 Ohm | 0.87 V |
| ff_hot | 202.7 Ohm | 1.30 V |

`python3 layout/coupling.py` sums the wiring capacitors of build/extracted/ccia_chopper.spice
between each clock phase and a, b, c and d. The devices' own overlap capacitance is in their models
and not in these figures. The difference between the two sides must stay within 0.02 fF:

| Phase | a | b | c | d | a - b | c - d |
|---|---|---|---|---|---|---|
| p1 | 0.221 fF | 0.221 fF | 0.377 fF | 0.377 fF | 0 | 0 |
| p1b | 0.612 fF | 0.612 fF | 0.917 fF | 0.917 fF | 0 | 0 |
| p2 | 0.179 fF | 0.179 fF | 0.420 fF | 0.420 fF | 0 | 0 |
| p2b | 0.616 fF | 0.612 fF | 1.456 fF | 1.456 fF | 0.004 fF | 0 |

The 0.004 fF between a and b comes from a's met3 crossing, whose vias sit above a p2b gate on one
side. p2b couples most to c and d because theirs are the lines next to it, but the two sides see the
same. In the top level c and d are ap and an (CHin) or fp and fn (CHfb), so a common-mode kick is
all that reaches the capacitors.

### Capacitor network

layout/ccia_capnet.py draws ccia_capnet. It imports ip/gen_capnet.py and takes the unit counts, the
group split and the range gates' widths and fingers from it, so a change of those constants moves the
schematic and the layout together. Both sides' 220 units sit in one array of 20 columns and 11 rows
(6.315 um pitch), each column of one side in the order ABBA ABBA ..., so that the two sides share a
centroid. The middle row holds the feedback units in mirror pairs about the centre: the fixed unit next
to the centre (column 8 for xp, 10 for xn) with one unit of the 7-group as its mirror, the 2-group one
pair further out and the other six units of the 7-group in the outer pairs. A ring of dummy units on
vss surrounds the array, with the top row shifted half a pitch, because the straps leave between its
units. Every bottom plate, the dummies' too, is 0.5 um wider than its capm on each side, which is about
the least that keeps the via2 clear of capm, so the plates stand 1.6 um apart.

| Layer | Use |
|---|---|
| met4 | one strap a column over the top plates, to the xp bus (met4) or the xn bus (met3) above the array |
| met3 | every unit's own bottom plate, the collectors under the array, the rails |
| met2 | the input net's track under each column, 0.7 um wide, fed by one via2 in every plate's lower margin |
| met1 | the feedback net's track, directly under the input track, and the device tracks and stacks |

Every unit is wired alike, and the bottom-plate tracks run under the plates, which shield them from the
straps. Between two rows a track is open to its column's strap, though. A feedback track climbs past
five input units to the middle row, so on met2 beside the input track it saw six gaps for its one unit
while an input track sees about one a unit. The feedback track therefore runs on met1 under the input
track and leaves it only below its own plate. The width of the input track sets how much of it the
strap sees, and at 0.7 um an input unit carries the same wiring to x as a feedback unit. The straps
cross only their own column's units and the vss dummies. The reset switches and pseudo-resistors sit
above the buses on the core's edge, and the range gates, parks and inverters below the collectors, each
device in its own ring. The xn reset block is the xp block turned over about the array's axis, so
settle and vrb meet xn through the same geometry as xp. The range gates are static, so each is drawn
as one finger of its whole width and the extraction holds the same device as the schematic.

From the extraction (`signoff extract signoff/ccia_capnet.toml ccia_capnet`), each input unit carries
1.89 fF of wiring from x to its bottom plate (188.9 fF over the 100 units of the xp side) and each
feedback unit 1.88 fF to 1.89 fF. Row cap_ratio (bench/cap_ratio.sp, xp and xn held by sources, from
`signoff run signoff/ccia_capnet.toml`) reads:

| Range | Ratio, xp side (tt) | Cross terms xp-fn and xn-fp | Worst error over the corners |
|---|---|---|---|
| high | 99.986 | 0.011 fF | 0.024 % (ff_hot) |
| mid | 33.332 | 0.044 fF | |
| low | 10.001 | 0.164 fF | |

The bridge legs must charge everything on ap and an at each chopper edge, so their wiring costs gain
through the settling loss as well. The extraction holds, per side:

| Capacitance | ap | an |
|---|---|---|
| to x, outside the MIM devices | 188.9 fF | 189.2 fF |
| to vss | 106.6 fF | 104.8 fF |
| to the other input net | 34.1 fF | 34.1 fF |
| to its own side's sb net | 32.1 fF | 31.6 fF |
| to its own side's sa and f nets | 15.8 fF | 13.7 fF |
| to the other side's f net | 4.0 fF | 0.1 fF |

The ABBA order puts the xp side in both outer columns, next to the dummies, so ap sees more vss than an
in the array. The collectors even that out: an's runs next to the bottom dummy row and ap's below it.
The order of the collectors also matters for gain. In the high range f moves about a hundred times as
far as a, the other way, so every femtofarad from a to its own side's f net loads the bridge like
100 fF, while a femtofarad to the other side's f net takes about as much back. With fn's collector
next to ap's, gain_hi at ss_cold reads 99.037 (`signoff sim signoff/pocketbridgeamp.toml gain_hi
--corner ss_cold`), against 98.996 with fp's there.

No range or clock line couples to xp or xn in the extraction. settle reaches xp and xn with 0.177 fF each
(`python3 layout/coupling.py` after `make extract`), and vrb, which is static, reaches them with 0.42 fF
and 0.38 fF. The array, with its devices, covers 21,469 um2.

## Not built yet

ccia_bias, ccia_clkgen and ccia_rrl are not drawn, and neither is the whole IP as a macro, so the area
of the whole IP is not known. Row core_pm_lo of signoff/ccia_core.toml closes the drawn core with
ccia_bias and ccia_rrl, so it stays in signoff/pending until they are drawn. They are drawn next, then
ccia_clkgen and the whole IP as a macro.

