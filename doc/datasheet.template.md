# pocketbridgeamp datasheet

pocketbridgeamp is a capacitively coupled chopper instrumentation amplifier for the resistive bridge of a
pressure sensor, on SKY130. The bridge's DC signal is chopped at 200 kHz on its way through the input
capacitors, brought back to baseband inside the amplifier, and fed back through a second set of
capacitors, so the gain is set by a capacitor ratio and the amplifier's offset and 1/f noise are moved
out of the signal band.

## Features

- Three gain ranges selected by two pins: 100 (40 dB), 100/3 (30.5 dB) and 10 (20 dB).
- Chopping at 200 kHz from an external clock, with the non-overlapping phases made inside.
- Amplifies DC: the bridge connects directly to the input chopper, with no trim of offset or gain.
- Differential output of 1.6 Vppd at full scale around a common mode just above vdd/2, for loads up
  to 2 pF a side.
- One supply of 1.62 V to 1.98 V and a 5 uA reference current, -40 C to 85 C.
- Reset and range changes are sequenced on chip, so no differential charge is trapped on the input
  capacitors.
- A ripple-reduction loop removes the 200 kHz tone that mismatch leaves at the output. It can be held
  off with the rrl pin.

## Block diagram

```
 bridge   +------+  Cin   xp,xn  +------------------------------+  outp,outn
 inp,inn->| CHin |--||--+------->| ccia_core                    |-----+---> filter, ADC
          +------+      | Rb,rst |  folded cascode, CHout at    |     |
                        |        |  both cascode sources, Gm4,  |     |
                        +--||----|  Miller stage; CMFB          |     |
                        |  Cfb   +------------------------------+     |
                        +-----------------<| CHfb |<------------------+
 clk --------------------> ccia_clkgen --> phases of CHin, CHfb, CHout and CH4
 rst_n, range, mid, rrl -> ccia_ctrl ----> settle, hi, lo, freeze, clear
 outp, outn -------------> ccia_rrl -----> vrp, vrn to Gm4 in ccia_core
 ibias ------------------> ccia_bias ----> bias voltages, vcmi, vcm, vrb
```

Cin is 100 capacitor units a side. Cfb is 1 unit in the high range, 3 units in the mid range and 10
units in the low range. A group of 2 units joins the fixed unit while hi is low, and a group of 7 more
while lo is high:

| Range | range | mid | hi | lo | Cfb units | Gain |
|---|---|---|---|---|---|---|
| high | 1 | any | 1 | 0 | 1 | 100 |
| mid | 0 | 1 | 0 | 0 | 3 | 100/3 |
| low | 0 | 0 | 0 | 1 | 10 | 10 |

While settle is high the amplifier inputs xp and xn are held at vcmi and every gate of CHin and CHfb
is closed, which shorts outp to outn and inp to inn.

## Ripple-reduction loop

The offset of every device ahead of the output chopper leaves a DC current that the chopper turns into
a 200 kHz square wave into the Miller capacitors, so the output carries a triangle of about pi GBW
V_chop / f_ch (the model's ripple equation) at the chopper frequency. The ripple-reduction loop
(ccia_rrl) servos this tone away. Two sense capacitors Csens (15 um by 15 um MIM, one a side) take the
triangle from outp and outn, a fourth chopper CH4 on p1 and p2 demodulates it, and a fully
differential Miller integrator (Cint, 28 um by 28 um MIM a side) accumulates it. The integrator drives
Gm4, an NMOS pair in ccia_core on the top-source nodes ta and tb, ahead of the output chopper, so
Gm4's current cancels the offset current before it is chopped. Gm4 has a tail for each half and a
560 um res_high_po between its sources, which sets its small transconductance. A signal in the 2 kHz
band leaves CH4 at the chopper frequency, where the integrator averages it out, so the loop does not
act on the signal.

The loop is controlled by the static pin rrl, through clear from ccia_ctrl:

| rst_n | rrl | clear | Loop |
|---|---|---|---|
| 0 | any | 1 | integrator emptied |
| 1 | 0 | 1 | integrator held at zero, Gm4 balanced, full mismatch tone |
| 1 | 1 | 0 | running |

Tie rrl to vdd in normal use. rrl at 0 is meant for evaluation. Raising it while the amplifier
runs starts the loop from an empty integrator straight away.

The loop's time constant is 5 us to 7.5 us in the high range. In the low range the main loop flattens
the triangle that Csens senses, which slows the loop about 3.6 times, to 18 us to 30 us; the model's
table below gives both time constants at each corner. After the release of rst_n and
after every range change, ccia_ctrl asserts freeze while settle is high and for 2 clock periods after
settle falls. freeze cuts CH4 from the integrator and parks the sense capacitors at vcmi, so the
output transient of the restart does not reach Cint. The integrator keeps its state through freeze,
so after a range change the loop resumes from the correction it had, and only rst_n low or rrl at 0
empties it. The tone rows of the electrical characteristics read their windows 7.5 periods (37.5 us)
after settle falls in the high range, 20 periods (100 us) in the low range and 8 periods after each
range change, which is how long to wait before relying on them. In the low range at ss_cold, where
the time constant is longest, 100 us after settle falls is only about 3 time constants past the
freeze, so allow about 130 us there (the freeze and 4 time constants) for the tone to reach its floor.

## Pins

{{pins}}

## Operating conditions

{{operating}}

The electrical characteristics are simulated at three corners:

{{corners}}

## Electrical characteristics

Unless a row says otherwise, the bridge has 2.5 kOhm legs, each output carries 2 pF and the clock runs
at 200 kHz with a 50 % duty cycle. Typ is the tt corner. Min and Max are the least and the greatest
value over the three corners, each with the corner where it occurs. They are simulated values at three
corners and not limits of a production test. The limit is the specification's row that the sign-off
holds at every corner, or the design's own row where it says so.

Every row comes from the sign-off run of `signoff run signoff/pocketbridgeamp.toml` at commit
{{commit}}. The source column names the bench and its netlist: "extracted" names the drawn blocks
that the bench simulated from their extracted layouts (Magic, capacitance only), the other blocks
being simulated from their schematics, and "schematic" means that the bench holds no drawn block. The routed control logic is
simulated in the kit's standard cells in the top bench (power, start-up) and as XSPICE gates written
from the same routed netlist in the other transient benches of the whole IP.

{{electrical}}

THD and gain are read from clock-period averages of the output, so the chopper ripple is left out of
them. The noise row is an estimate: ngspice has no periodic noise analysis, so the bench runs .noise
with the choppers held in one phase and reads the density at 200 kHz, which is the band that the
output chopper brings down to baseband. The limit of a tone row holds on every mismatch sample, not
on a statistic of them.

## Typical curves

The curves are drawn by `make datasheet` (pocketbridgeamp/datasheet.py). The gain, noise and THD
sweeps run the benches of doc/curves.toml through `signoff sim` at tt. The step, the offset histogram
and the THD point at 1.6 Vppd are read from the sign-off run. The ripple histogram under Output ripple
also reads the offset samples of `make ripple-off`. Each caption names the netlist, bench, corner and
commit.

![Closed-loop gain against frequency](gain_frequency.png)

*{{caption_gain_frequency}}* The gain is fitted at each tone of one multi-tone run, over a whole
period of the 2 kHz base tone, with the bridge voltage as the reference.

![Input-referred noise](noise_spectrum.png)

*{{caption_noise_spectrum}}* With the choppers running, the band around 200 kHz is what reaches the
output at baseband. The rise at low frequency is the held amplifier's 1/f noise and the high-pass of
the pseudo-resistors, which the running choppers move away from the signal.

![Output for a bridge step](bridge_step.png)

*{{caption_bridge_step}}* The right panel is the ripple at full scale just before the step.

![THD against output amplitude](thd_amplitude.png)

*{{caption_thd_amplitude}}*

![Offset histogram](offset_histogram.png)

*{{caption_offset_histogram}}*

## Model

The Python model (pocketbridgeamp.model) predicts the gain, the offset and ripple, the distortion
and the dynamic range from parameters fitted to block runs at each corner. The amplifier of DC gain
A_0 sees the capacitive feedback factor beta, with C_p everything else on xp, and the bridge's legs
leave a settling loss e_s on the input capacitors after each chopper edge:

```
beta   = C_fb / (C_in + C_fb + C_p)
G      = (C_in / C_fb) * (1 - e_s) / (1 + 1 / (A_0 * beta))
V_os   = (2D - 1) * V_chop * (C_in + C_fb + C_p) / C_in          D the clock's duty cycle
ripple = pi * GBW * V_chop / f_ch                                 peak to peak
T(f)   = A_0 * beta / (1 + j * f * A_0 / GBW)
HD3    = k_3 * V_o^2 / 4 / |1 + T(3 f)|                           V_o the peak output
DR     = 20 log10((FS / (2 sqrt 2) / G) / (v_n * sqrt(2 kHz - 10 Hz)))
```

V_chop is the offset at xp and xn that CHout chops, f_ch is 200 kHz and FS is the full-scale
output of 1.6 Vppd. The ripple equation gives the tone with the ripple-reduction loop held.

e_s is fitted at each corner as 1 - G(2.5 kOhm legs) / G(0 Ohm) from two transient runs of the whole
IP, and the 2.5 kOhm run is also the transistor-level gain that the model is compared with. So the
agreement row tests the capacitor ratio and the loop gain against the transistors' gain with 0 Ohm
legs. The row "from block runs alone" replaces the fitted e_s with the estimate
4 f_ch (R_leg + R_on) C_in, where R_on is the input chopper's gate resistance from an AC block run,
and uses no transient run at all.

{{model}}

The model's HD3, from the core's open-loop transfer curve, lies 10 dB to 40 dB below the THD rows of the
electrical characteristics. The distortion of the transistors therefore comes from the chopper edges
and not from the core's compression, and the model does not predict THD.

## Power

Supply power of the whole IP with its 5 uA reference and the clock running, from the top bench of
the sign-off run ({{top_netlist}}), as clock-period averages of vdd times its current after start-up.
The specification states power at tt only, where the row above holds it.

{{power}}

## Output ripple

The output carries two kinds of ripple. The 200 kHz tone is the triangle that mismatch makes ahead
of the output chopper, and the ripple-reduction loop removes it. The chopper edges also leave narrow
glitches, which grow with the signal. The glitches differ from the tone because they carry almost
no 200 kHz fundamental, which is what the loop nulls, so the loop leaves them as they are.

The tone is read from the {{offset_samples}} mismatch samples of the offset bench at tt, with the bridge
balanced, in the high range, over the last 8 clock periods: the 200 kHz fundamental as peak to peak,
and the raw peak to peak with the glitches. The samples with rrl at 1 are those of the sign-off run.
`make ripple-off` runs the same bench and seeds with rrl at 0, so a sample number stands for the
same mismatch in both columns.

{{ripple_loop}}

The loop lowers the worst tone by {{ripple_reduction}} dB, from the worst sample with rrl at 0 to the
worst with rrl at 1.

![Histogram of the 200 kHz tone](ripple_histogram.png)

*{{caption_ripple_histogram}}*

Without mismatch and with the bridge balanced, the offset bench reads a tone of 0.05 mVppd at tt
(`signoff sim signoff/pocketbridgeamp.toml offset --corner tt --samples 0` on main d695333, before the
loop was added), which is what the glitches alone leave in the fundamental. The glitches are read from
the top bench of the sign-off run ({{top_netlist}}) as the peak-to-peak differential output over the
last clock periods before the bridge step, with a full-scale bridge since power-up, no mismatch and
rrl at 1:

{{ripple}}

## Area and layout

The drawn blocks, each checked for DRC and LVS and extracted in a sign-off configuration of its own:

{{areas}}

ccia_bias, ccia_clkgen and ccia_rrl are not drawn yet, and neither is the whole IP as a macro, so the
area of the whole IP is not known yet.

![ccia_core as drawn](layout_ccia_core.png)

*ccia_core as drawn, by `make layout-picture` from the GDS of layout/ccia_core.py.*

![ccia_capnet as drawn](layout_ccia_capnet.png)

*ccia_capnet as drawn, by `make layout-picture` from the GDS of layout/ccia_capnet.py.*

![ccia_chopper as drawn](layout_ccia_chopper.png)

*ccia_chopper as drawn, by `make layout-picture` from the GDS of layout/ccia_chopper.py.*

The capacitor ratio Cin/Cfb of the extracted ccia_capnet in each range, from bench cap_ratio of
signoff/ccia_capnet.toml (xp and xn held at vcmi by sources, each plate net driven in turn), with
the error of the mean of both sides against the nominal ratio and the cross term from xp to fn:

{{ratios}}

## Application notes

### Bridge connection

Connect the bridge outputs directly to inp and inn, with the bridge's common mode near vdd/2. Every
figure above is simulated with 2.5 kOhm legs (a 5 kOhm bridge). The input capacitors are charged
through the bridge in each chopper phase, so the source resistance lowers the gain a little: e_s in
the model table, 0.55 % to 0.71 % in the high range with 2.5 kOhm legs, close to 4 f_ch R_leg C_in. A
bridge of other resistance moves the gain in proportion to its leg resistance.

### Clock

The clock must be 200 kHz with a duty cycle of 50 % within 0.2 %. The loop nulls the average of the
demodulated input, so unequal phases leave (2D - 1) of the chopped offset at the input, about 5 uV
(1 sigma) at 50.2 %. The offset row is simulated at that limit. The clock generator makes the dead
time between the output chopper's phases itself.

### Filtering the ripple

The residual tone and the edge glitches at 200 kHz must be filtered downstream. An ADC that averages
over a whole number of clock periods, such as an integrating or sinc filter with its notches at
200 kHz, removes them, which is how the benches read gain and THD. A first-order low-pass at 20 kHz
attenuates the fundamental by about 20 dB. Note that the closed-loop bandwidth in the curves above
reaches well beyond the 2 kHz signal band, so such a filter also sets the noise bandwidth.

### Reset and range changes

After rst_n rises, and after every change of the selected range, the control block synchronises the
pins with two flip-flops each on clk and then holds settle high for 4 clock periods, about 6 periods
(30 us) in all. A change of mid while range is 1 leaves the high range selected and restarts nothing.
While settle is high the outputs are shorted, inp is tied to inn through the closed input chopper, and
the amplifier inputs are held at vcmi, so the input capacitors take the bridge voltage without trapping
a differential charge. The new range takes effect one clock after settle rises. Discard the output
until settle has fallen and the loop has settled, as the start-up row gives. The ripple-reduction
loop is frozen for 2 more periods and then needs the time given in its section to null the tone
again. {{control_note}}
