freq_lo: closed-loop gain at eleven tones from 2 kHz to 90 kHz, low range, choppers running
* The blocks of pocketbridgeamp as its top level wires them, but with settle, hi and lo from the bench:
* the control logic's standard cells triple the run time and play no part once settle has fallen.
* KLU, as in the sign-off transients of the whole IP
.option klu
.param period=5u f0=2k amplitude=10m t_window=30u range_level=0

Vdd vdd 0 {vdd}
Iref vdd ibias 5u

* Tones at multiples of f0 with Schroeder phases, so that the sum peaks at 5.5 times one tone.
* Every tone and the clock fit a whole number of times into one period of f0, and none lies at
* 200 kHz less another.
Bsig sig 0 V = {amplitude}*(
+ sin({2*pi*1*f0}*time+0.0000) +
+ sin({2*pi*2*f0}*time+5.7120) +
+ sin({2*pi*5*f0}*time+4.5696) +
+ sin({2*pi*10*f0}*time+2.8560) +
+ sin({2*pi*15*f0}*time+0.5712) +
+ sin({2*pi*20*f0}*time+3.9984) +
+ sin({2*pi*25*f0}*time+0.5712) +
+ sin({2*pi*30*f0}*time+2.8560) +
+ sin({2*pi*35*f0}*time+4.5696) +
+ sin({2*pi*40*f0}*time+5.7120) +
+ sin({2*pi*45*f0}*time+0.0000))

* bridge, 2.5 kOhm legs around vdd/2, each leg carries half of sig
Vbcm bcm 0 {vdd/2}
Ebp bp bcm sig 0 0.5
Ebn bcm bn sig 0 0.5
Rbp bp inp 2.5k
Rbn bn inn 2.5k

* clock, settle high for the first two periods, range
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk clk_src clk 1k
Vsettle settle 0 PWL(0 {vdd} {2*period} {vdd} {2*period+2n} 0)
* the integrator frozen until 2 periods after settle falls and cleared until it falls, as ccia_ctrl does
Vfreeze freeze 0 PWL(0 {vdd} {4*period} {vdd} {4*period+2n} 0)
Vclear clear 0 PWL(0 {vdd} {2*period} {vdd} {2*period+2n} 0)
Vhi hi 0 {vdd*range_level}
Vlo lo 0 {vdd*(1-range_level)}

Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd 0 ccia_bias
Xclock clk settle pi1 pi1b pi2 pi2b p1 p1b p2 p2b vdd 0 ccia_clkgen
Xchin inp inn ap an pi1 pi1b pi2 pi2b vdd 0 ccia_chopper
Xcapnet ap an xp xn fp fn hi lo settle vcmi vrb vdd 0 ccia_capnet
Xcore xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp vrn cm cm vdd 0 ccia_core
Xrrl outp outn vrp vrn p1 p2 freeze clear vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb outn outp fp fn pi1 pi1b pi2 pi2b vdd 0 ccia_chopper
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(settle) v(vdd) v(sig)
tran 20n 530u 0 50n
wrdata out.txt v(outp) v(outn) v(settle) v(vdd)
wrdata bridge.txt v(sig)
.endc
.end
