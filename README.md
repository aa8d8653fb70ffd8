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

RESULTS_TABLE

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
