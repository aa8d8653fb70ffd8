ripple_lo: mismatch ripple with the ripple-reduction loop, balanced bridge, low range
.include ip/pocketbridgeamp.spice
* the routed logic as XSPICE gates; the top bench holds its standard cells
.include bench/pocketbridgeamp_gates.sp
* KLU takes about 14 % less CPU time than the default solver on the whole IP
.option klu
* The low range's main loop flattens the triangle that Csens senses, which makes the ripple loop
* three to four times slower than in the high range (tau about 20 us). The window opens 20 periods
* after settle falls, 4.5 time constants after the freeze ends.
.param period=5u duty=0.502 t_window=137.5u t_end=167.5u rrl_level=1

Vdd vdd 0 {vdd}
Iref vdd ibias 5u

* balanced bridge
Vbcm bcm 0 {vdd/2}
Rbp bcm inp 2.5k
Rbn bcm inn 2.5k

Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {duty*period-2n} {period})
Rclk clk_src clk 1k
* settle falls 6 periods after the release, at 37.5 us, and freeze 2 periods later
Vrst rst_n 0 PWL(0 0 {2*period} 0 {2*period+2n} {vdd})
Vrange range 0 0
Vmid mid 0 0
Vrrl rrl 0 {vdd*rrl_level}

Xdut inp inn outp outn clk range mid rrl rst_n ibias vdd 0 pocketbridgeamp_gates
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(xdut.settle) v(vdd)
tran 20n 167.5u 0 50n
wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)
.endc
.end
