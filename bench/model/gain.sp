model gain: DC gain of the whole IP from a bridge step in one range, choppers running
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @GATES@
* KLU takes about 14 % less CPU time than the default solver on the whole IP
.option klu
.param period=5u step=@STEP@ t_release=10u t_flip=95u t_end=145u average=6 leg=@LEG@
.param range_level=@RANGE_LEVEL@ mid_level=@MID_LEVEL@

Vdd vdd 0 {vdd}
Iref vdd ibias 5u

* bridge around vdd/2, each leg moves a quarter of the step
Vbcm bcm 0 {vdd/2}
Vbp bp bcm PWL(0 {step/4} {t_flip} {step/4} {t_flip+100n} {-step/4})
Vbn bcm bn PWL(0 {step/4} {t_flip} {step/4} {t_flip+100n} {-step/4})
Rbp bp inp {leg}
Rbn bn inn {leg}

Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk clk_src clk 1k
Vrst rst_n 0 PWL(0 0 {t_release} 0 {t_release+2n} {vdd})
Vrange range 0 {vdd*range_level}
Vmid mid 0 {vdd*mid_level}
Vrrl rrl 0 {vdd}

Xdut inp inn outp outn clk range mid rrl rst_n ibias vdd 0 pocketbridgeamp_gates
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.settle) v(vdd)
tran 20n 145u 0 50n
wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)
.endc
.end
