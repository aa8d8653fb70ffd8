top: whole IP from a supply ramp, high range, full-scale bridge from power-up, then a step
.include ip/pocketbridgeamp.spice
* KLU takes about 14 % less CPU time than the default solver on the whole IP
.option klu
.param period=5u step=15m t_ramp=10u t_reset=20u t_flip=150u t_end=200u average=6 full_scale=1.6

* supply ramp; the bias current follows it
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Iref vdd ibias PWL(0 0 {t_ramp} 5u)

* bridge, 2.5 kOhm legs around vdd/2: +7.5 mV from power-up, then -7.5 mV
Vbcm bcm 0 PWL(0 0 {t_ramp} {vdd/2})
Vbp bp bcm PWL(0 {step/4} {t_flip} {step/4} {t_flip+100n} {-step/4})
Vbn bcm bn PWL(0 {step/4} {t_flip} {step/4} {t_flip+100n} {-step/4})
Rbp bp inp 2.5k
Rbn bn inn 2.5k

Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk clk_src clk 1k
Vrst rst_n 0 PWL(0 0 {t_reset} 0 {t_reset+2n} {vdd})
Vrange range 0 PWL(0 0 {t_ramp} {vdd})
Vmid mid 0 0
Vrrl rrl 0 {vdd}

Xdut inp inn outp outn clk range mid rrl rst_n ibias vdd 0 pocketbridgeamp
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(xdut.settle) i(Vdd) v(vdd) v(xdut.xanalog.vrp) v(xdut.xanalog.vrn)
tran 20n 200u 0 50n
wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)
* the ripple loop's integrator output, which takes up any charge trapped at the reset release
wrdata rrl.txt v(xdut.xanalog.vrp) v(xdut.xanalog.vrn)
let supply_power = -v(vdd)*i(Vdd)
wrdata power.txt supply_power
.endc
.end
