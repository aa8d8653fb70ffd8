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
ff_hot: 1.98 V, 85 C) from the sign-off run of `make test` (`signoff run signoff/pocketbridgeamp.toml`),
on the schematic netlists of every block. No block is drawn yet, so no figure is from an extracted
layout.

| Row | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| Input-referred noise at 200 kHz, high range (estimate from .noise, choppers held) | at most 45 nV/rtHz | 41.3 nV/rtHz | ff_hot | noise_hi |
| THD at 1.6 Vppd, 2 kHz, high range | at most -60 dB | -77.0 dB | tt | thd_hi |
| THD at 1.6 Vppd, 2 kHz, low range | at most -60 dB | -65.6 dB | ss_cold | thd_lo |
| Residual input offset, high range, mean and 3 sigma of 30 samples, clock duty 50.2 % | within 50 uV | -47.1 uV to +45.8 uV | tt | offset |
| Gain, high range | 97.5 to 102.5 | 99.07 | ss_cold | gain_hi |
| Gain, low range | 9.75 to 10.25 | 9.938 | ss_cold | gain_lo |
| Phase margin, low range, choppers held | at least 55 deg | 87.2 deg | ff_hot | stability |
| Common-mode loop phase margin | at least 45 deg | 56.2 deg | ff_hot | stability |
| Power, whole IP with the 5 uA reference | at most 180 uW | 105.5 uW | tt | top |
| Gain of the whole IP from power-up, high range | 97.5 to 102.5 | 99.06 | ss_cold | top |
| Start-up, outputs within 1 % of full scale (clock-period averages) | at most 200 us | 30 us | every corner | top |
| Output ripple after power-up at full-scale input | at most 340 mVppd | 100.5 mVppd | tt | top |
| Pseudo-resistor, 10 mV across | 1 GOhm to 5 GOhm | 1.58 GOhm to 3.24 GOhm | ff_hot, ss_cold | rb |
| Chopper gate on-resistance, 0.3 V to 1.3 V | at most 1 kOhm | 946 Ohm | ss_cold | switch_ron |
| Output-chopper dead time | 3 ns to 10 ns | 3.60 ns to 8.48 ns | ff_hot, ss_cold | clkgen |
| Smallest Vds - Vdsat in the amplifier | at least 0 mV | 37.9 mV | ss_cold | ota_op |

The stretch rows of 1 % gain error hold on the schematic as well (gain_hi 99.07, gain_lo 9.938, both
at ss_cold). The model's rows, the control logic's rows and the extracted-core figures are open; see
signoff/pending.

## Using it

```
make bench RANGE=high CORNER=tt    # gain bench of one range at one corner (installs what it needs first)
make test                          # the tests: pytest, signoff run, the pending list
```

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
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| doc/ | design review, design failures, sizing |
| tests/ | pytest cases; tests/cases holds the project's own inputs, tests/faults the planted faults |

## Not built yet

The Python model, the control logic ccia_ctrl with its bench and flow, the layout of ccia_core and
the datasheet are not built yet; signoff/pending lists them with every row they leave open. Until
the control logic exists, the top level makes settle from rst_n and hi from range with kit
inverters.
