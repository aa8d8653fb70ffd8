rrl_restart: ripple after two range changes with the ripple-reduction loop settled, full-scale bridge
.include ip/pocketbridgeamp.spice
* the routed logic as XSPICE gates; the top bench holds its standard cells
.include bench/pocketbridgeamp_gates.sp
* KLU takes about 14 % less CPU time than the default solver on the whole IP
.option klu
* High range until t_mid, mid range until t_low, then low range. Each window opens 8 periods
* after the fall of settle that follows its change and lasts 2 periods.
.param period=5u bridge=8m t_mid=70.3u t_low=152.8u t_end=240u open_periods=8 count=2

Vdd vdd 0 {vdd}
Iref vdd ibias 5u

* bridge at the high range's full scale, 2.5 kOhm legs around vdd/2
Vbcm bcm 0 {vdd/2}
Vbp bp bcm {bridge/4}
Vbn bcm bn {bridge/4}
Rbp bp inp 2.5k
Rbn bn inn 2.5k

Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk clk_src clk 1k
Vrst rst_n 0 PWL(0 0 {2*period} 0 {2*period+2n} {vdd})
Vrange range 0 PWL(0 {vdd} {t_mid} {vdd} {t_mid+2n} 0)
Vmid mid 0 PWL(0 {vdd} {t_low} {vdd} {t_low+2n} 0)
Vrrl rrl 0 {vdd}

Xdut inp inn outp outn clk range mid rrl rst_n ibias vdd 0 pocketbridgeamp_gates
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(xdut.settle) v(vdd)
tran 20n 240u 0 50n
wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)
.endc
.end
