gain_mid: DC gain from a bridge step, mid range, choppers running
.include ip/pocketbridgeamp.spice
* the routed logic as XSPICE gates; the top bench holds its standard cells
.include bench/pocketbridgeamp_gates.sp
* KLU takes about 14 % less CPU time than the default solver on the whole IP
.option klu
.param period=5u step=30m t_flip=95u t_end=145u average=6 range_level=0 mid_level=1

Vdd vdd 0 {vdd}
Iref vdd ibias 5u

* bridge, 2.5 kOhm legs around vdd/2, each leg moves a quarter of the step
Vbcm bcm 0 {vdd/2}
Vbp bp bcm PWL(0 {step/4} {t_flip} {step/4} {t_flip+100n} {-step/4})
Vbn bcm bn PWL(0 {step/4} {t_flip} {step/4} {t_flip+100n} {-step/4})
Rbp bp inp 2.5k
Rbn bn inn 2.5k

* clock, reset, range
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk clk_src clk 1k
* settle falls about 6 periods after the release; both windows start 4 periods after that
Vrst rst_n 0 PWL(0 0 {2*period} 0 {2*period+2n} {vdd})
Vrange range 0 {vdd*range_level}
Vmid mid 0 {vdd*mid_level}
Vrrl rrl 0 {vdd}

Xdut inp inn outp outn clk range mid rrl rst_n ibias vdd 0 pocketbridgeamp_gates
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(xdut.settle) v(vdd)
tran 20n 145u 0 50n
wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)
.endc
.end
