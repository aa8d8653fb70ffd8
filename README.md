# pocketbridgeamp

pocketbridgeamp is a capacitively coupled chopper instrumentation amplifier (CCIA) for the resistive
bridge of a pressure-sensor chip, on SKY130. It has two gain ranges, 100 (40 dB) and 10 (20 dB), chops
at 200 kHz and runs from 1.62 V to 1.98 V over -40 C to 85 C. Every analog block is a hand-written
SPICE subcircuit of kit devices, sized with the project's gm/ID tool.

```
 bridge   +------+  Cin   xp,xn  +------------------------------+  outp,outn
 inp,inn->| CHin |--||--+------->| ccia_core                    |-----+---> next stage
          +------+      | Rb,rst |  folded cascode, CHout at    |     |
                        |        |  both cascode sources,       |     |
                        +--||----|  Miller stage; CMFB          |     |
                        |  Cfb   +------------------------------+     |
                        +-----------------<| CHfb |<------------------+
 clk --> ccia_clkgen --> p1 p1b p2 p2b (CHout), pi1 pi1b pi2 pi2b (CHin, CHfb)
 ibias --> ccia_bias --> vbp vbn vbnc vbpc vcmi vcm vrb
```

The input chopper turns the bridge's DC signal into a 200 kHz square wave that the input capacitors
carry to the amplifier's virtual ground. The output chopper sits at the cascode sources of the
first stage, so the signal is back at baseband before the Miller integrator, and the amplifier's
offset and 1/f noise end up at 200 kHz where the integrator averages them. The feedback chopper and
capacitors close the loop, so the gain is Cin/Cfb.

## Results

Every figure below is the worst over the three corners (tt: 1.8 V, 27 C; ss_cold: 1.62 V, -40 C;
ff_hot: 1.98 V, 85 C) from the sign-off run of `make test` (`signoff run signoff/pocketbridgeamp.toml`)
on main 9272d54. ccia_core is drawn, and every bench that holds it simulates its extracted netlist
(Magic, capacitance only). The other blocks are simulated from their schematics, which is why signoff
labels each row "met on the schematic".

The five rows that the specification holds on the extracted core, beside the same benches on the
schematic of ccia_core (`signoff sim signoff/pocketbridgeamp.toml BENCH --corner C --schematic`, same
commit):

| Row | Limit | Schematic | Extracted | Bench |
|---|---|---|---|---|
| Input-referred noise at 200 kHz, high range (estimate from .noise, choppers held) | at most 45 nV/rtHz | 30.2 nV/rtHz (ff_hot) | 28.9 nV/rtHz (ff_hot) | noise_hi |
| Gain, high range | 97.5 to 102.5 | 99.07 (ss_cold) | 99.08 (ss_cold) | gain_hi |
| Gain, low range | 9.75 to 10.25 | 9.933 (ss_cold) | 9.932 (ss_cold) | gain_lo |
| Phase margin, low range, choppers held | at least 55 deg | 87.3 deg (ff_hot) | 87.1 deg (ff_hot) | stability |
| Common-mode loop phase margin | at least 45 deg | 68.5 deg (ff_hot) | 69.4 deg (ff_hot) | stability |

The other rows, with the extracted core:

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| THD at 1.6 Vppd, 2 kHz, high range | at most -60 dB | -77.4 dB | ss_cold | thd_hi |
| THD at 1.6 Vppd, 2 kHz, low range | at most -60 dB | -66.7 dB | ss_cold | thd_lo |
| Residual input offset, high range, mean and 3 sigma of 30 samples, clock duty 50.2 % | within 50 uV | -24.6 uV to +29.4 uV | tt | offset |
| Power, whole IP with the 5 uA reference | at most 180 uW | 142.3 uW | tt | top |
| Gain of the whole IP from power-up, high range | 97.5 to 102.5 | 99.08 | ss_cold | top |
| Start-up, outputs within 1 % of full scale (clock-period averages) | at most 200 us | 30 us | every corner | top |
| Output ripple after power-up at full-scale input | at most 340 mVppd | 96.3 mVppd | tt | top |
| Pseudo-resistor, 10 mV across | 1 GOhm to 5 GOhm | 1.58 GOhm to 3.24 GOhm | ff_hot, ss_cold | rb |
| Chopper gate on-resistance, 0.3 V to 1.3 V | at most 1 kOhm | 946 Ohm | ss_cold | switch_ron |
| Output-chopper dead time | 3 ns to 10 ns | 3.60 ns to 8.48 ns | ff_hot, ss_cold | clkgen |
| Smallest Vds - Vdsat in the amplifier | at least 0 mV | 39.1 mV | ff_hot | ota_op |

The stretch rows of 1 % gain error hold too (gain_hi 99.08, gain_lo 9.932, both at ss_cold). Over 200
fixed-seed mismatch samples at tt (`make offset-mc`, outside CI, on main 9272d54) the residual offset
has a mean of +0.04 uV and a sigma of 8.6 uV, so mean and 3 sigma span -25.8 uV to +25.9 uV
(single samples from -26.5 uV to +28.3 uV). The model's rows and the control logic's rows are open; see signoff/pending.

The drawn core takes 37,445 um2 (ccia_core.area_um2 of `signoff run signoff/ccia_core.toml`) and passes
Magic's and KLayout's DRC and netgen's LVS there. Its low-range loop (the stability bench) reads 87.1 deg of phase margin at
ff_hot in that configuration, but the row stays pending, because signoff counts it as met on the
schematic while the blocks around the core are not drawn.

![ccia_core as drawn](doc/layout.png)

doc/layout.png is drawn by `make layout-picture` (layout/plot.py) from the GDS that layout/ccia_core.py
writes. doc/corners.md has the supply crossings.

## Using it

```
make bench RANGE=high CORNER=tt    # gain bench of one range at one corner (installs what it needs first)
make test                          # the tests: pytest, signoff run, the pending list
```

`make layout` writes build/gds/ccia_core.gds from layout/ccia_core.py, and `make extract` extracts it
with signoff. `make crossings` and `make offset-mc` run the longer checks outside CI (doc/corners.md).

`make charts DEV=nfet_01v8 L=0.5 CORNER=tt` builds one gm/ID chart and `make size DEV=nfet_01v8 L=0.5
GM=100u GMID=15` sizes a device from it; doc/sizing.md explains both.

The project needs `signoff`, the sign-off tool installed on the design machines, which runs the
benches at the corners and holds every figure to the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which `make test` prints.

## Blocks

| Block | Ports | What it does |
|---|---|---|
| ccia_chopper | a b c d p1 p1b p2 p2b vdd vss | four low-Vt transmission gates, a-c and b-d on p1, a-d and b-c on p2; used as CHin and CHfb |
| ccia_capnet | ap an xp xn fp fn hi settle vcmi vrb vdd vss | Cin of 100 units a side, Cfb of 1 unit plus 9 switched units, NMOS pseudo-resistors and reset switches to vcmi |
| ccia_core | xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc cmo cmi vdd vss | ccia_ota and ccia_cmfb; the common-mode loop leaves the core at cmo and comes back at cmi, so that the top level joins them and a bench can open the loop |
| ccia_ota | (inside ccia_core) | PMOS-input folded cascode with CHout split over the NMOS and PMOS cascode sources, NMOS Miller stage with nulling resistors |
| ccia_cmfb | (inside ccia_core) | poly-resistor sense, NMOS error pair, diode of the top current sources |
| ccia_bias | ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd vss | mirrors from the 5 uA reference, cascode gates, vcmi from a replica of the input pair, vcm from a poly divider, vrb from a replica of the pseudo-resistors |
| ccia_clkgen | clk settle pi1 pi1b pi2 pi2b p1 p1b p2 p2b vdd vss | non-overlapping phases; p1 to p2b run CHout all the time, pi1 to pi2b run CHin and CHfb and are all closed while settle is high |

While settle is high the reset switches hold xp and xn at vcmi and all four gates of CHin and CHfb
are closed, so the input capacitors' bottom plates sit at the bridge common mode and no differential
charge is trapped when settle falls. In the high range the nine switched feedback units are parked on
vss. The output chopper is make-before-break: its NMOS half runs on p2b and p1b and its PMOS half on
p2 and p1, so it switches in the middle of the 3.6 ns to 8.5 ns dead time.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| inp, inn | input | bridge outputs, common mode near vdd/2, 5 kOhm bridge |
| outp, outn | output | differential output, 1.6 Vppd full scale, common mode vdd/2, up to 2 pF on each side |
| clk | input | 200 kHz chopper clock, 50 % duty within 0.2 % |
| range | input | static; 1 selects gain 100, 0 gain 10 |
| rst_n | input | active-low reset; while low the amplifier inputs are held at vcmi |
| ibias | input | 5 uA reference current, sunk by the IP |

The clock's duty cycle matters for the residual offset: the loop nulls the average of the
demodulated input, so unequal phases leave (2D - 1) of the chopped offset. At 50.2 % this is about
5 uV (1 sigma) at the input, and the offset bench runs at that limit.

## Files

| Path | Contents |
|---|---|
| ip/ | one block a file: ccia_chopper, ccia_capnet (written by ip/gen_capnet.py), ccia_ota, ccia_cmfb, ccia_core, ccia_bias, ccia_clkgen and the top level pocketbridgeamp |
| bench/ | plain ngspice decks, one for each row of the specification and for the design's own rows |
| pocketbridgeamp/ | the gm/ID sizing tool (gmid.py) and the bench measurements (measure.py, benches.py) |
| layout/ | the gdstk script that draws ccia_core (ccia_core.py) and the script of its picture (plot.py) |
| signoff/ | the sign-off configurations (pocketbridgeamp.toml for the specification's rows, ccia_core.toml for the drawn core), the locked limits and corners, and the pending list |
| doc/ | design review, design failures, supply crossings, sizing, the layout picture |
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

xp and xn leave the pair upwards between tail lines and never run beside a clock phase, so the
extraction shows no capacitance from p1, p1b, p2 or p2b to either input (doc/design_review.rst). Only
vss taps the substrate.

Two asymmetries remain in the extraction. The output-chopper rows put pa and na at both row ends, so
p2 couples 0.34 fF to pa against 0.10 fF to pb, and p2b 0.22 fF to na against 0.03 fF to nb. Each
edge's charge is returned by the opposite edge, and the mean offset over 200 samples is +0.04 uV. The
outn wiring is longer than outp's, 27.4 fF against 17.8 fF to vss, beside the 2 pF loads.

## Not built yet

The Python model, the control logic ccia_ctrl with its bench and flow, and the datasheet are not built
yet; signoff/pending lists them with every row they leave open. Until the control logic exists, the
top level makes settle from rst_n and hi from range with kit inverters. ccia_bias, ccia_capnet,
ccia_chopper and ccia_clkgen are not drawn: the specification draws the core alone.
