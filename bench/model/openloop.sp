model openloop: third harmonic of ccia_core through the loop break, high range, choppers held in phase 1
.include @HEADER@
.include @NETLIST@
.param tone=2k ramp=2m amplitude=@AMPLITUDE@

.options itl1=1000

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

Vbcm bcm 0 {vdd/2}
Rbp bcm inp 2.5k
Rbn bcm inn 2.5k

Xchin inp inn ap an p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap ap an xp xn fp fn hi lo settle vcmi vrb vdd 0 ccia_capnet
Xcore xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp vrn cm cm vdd 0 ccia_core
Xrrl outp outn vrp vrn p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb outnb outpb fp fn p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp outp outpb 1g
Lbn outn outnb 1g
Cip outpb injp 1
Cin outnb injn 1
Clp outp 0 2p
Cln outn 0 2p
Crp outp 0 0.03p
Crn outn 0 0.03p

* The tone fades in over four cycles. The open loop integrates its input, so an abrupt start
* would leave the outputs offset by about their own amplitude for the dominant pole's 16 ms.
Binjp injp 0 V = 0.5*amplitude * (time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1) * sin(2*pi*tone*time)
Binjn injn 0 V = -v(injp)

.control
set num_threads=1
tran 1u 3.5m 0 1u
wrdata openloop.txt v(outp)-v(outn) v(xp)-v(xn)
.endc
.end
