noise_spectrum: input-referred noise from 20 Hz to 20 MHz, high range, choppers held in phase 1, bridge included
* ngspice has no periodic noise analysis, so this .noise run is an estimate of the chopped amplifier.

Vdd vdd 0 {vdd}
Iref vdd ibias 5u
Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd 0 ccia_bias

Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vsettle settle 0 0
* ripple-reduction loop held frozen and cleared, so its loading and Gm4's noise count and no inner loop closes
Vhold hold 0 {vdd}
Vhigh hi 0 {vdd}
Vlow lo 0 0

* bridge: the signal source sits in the inp leg, 2.5 kOhm each leg
Vbcm bcm 0 {vdd/2}
Vsig bp bcm DC 0 AC 1
Rbp bp inp 2.5k
Rbn bcm inn 2.5k

Xchin inp inn ap an p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap ap an xp xn fp fn hi lo settle vcmi vrb vdd 0 ccia_capnet
Xcore xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp vrn cm cm vdd 0 ccia_core
Xrrl outp outn vrp vrn p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb outn outp fp fn p1 p1b p2 p2b vdd 0 ccia_chopper
Clp outp 0 2p
Cln outn 0 2p

.control
option sparse
* ten points a decade from 20 Hz put point 40 at exactly 200 kHz
noise v(outp,outn) Vsig dec 10 20 20meg
setplot noise1
wrdata spectrum.txt inoise_spectrum onoise_spectrum
let vn_200k_nv = 1e9*inoise_spectrum[40]
echo "vn_200k_nv = $&vn_200k_nv"
.endc
.end
