thd_lo: THD at 1.6 Vppd output, 2 kHz tone, low range, choppers running
.include ip/pocketbridgeamp.spice
* the routed logic as XSPICE gates; the top bench holds its standard cells
.include bench/pocketbridgeamp_gates.sp
* KLU takes about 14 % less CPU time than the default solver on the whole IP
.option klu
.param period=5u tone=2k amplitude=80m t_tone=20u t_window=65u range_level=0

Vdd vdd 0 {vdd}
Iref vdd ibias 5u

* bridge, differential tone around vdd/2
Vbcm bcm 0 {vdd/2}
Vbp bp bcm SIN(0 {amplitude/2} {tone} {t_tone})
Vbn bcm bn SIN(0 {amplitude/2} {tone} {t_tone})
Rbp bp inp 2.5k
Rbn bn inn 2.5k

Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
Rclk clk_src clk 1k
* settle falls about 6 periods after the release; the window starts 4 periods after that
Vrst rst_n 0 PWL(0 0 {2*period} 0 {2*period+2n} {vdd})
Vrange range 0 {vdd*range_level}
Vmid mid 0 0
Vrrl rrl 0 {vdd}

Xdut inp inn outp outn clk range mid rrl rst_n ibias vdd 0 pocketbridgeamp_gates
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(xdut.settle) v(vdd)
tran 20n 565u 0 50n
wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)
.endc
.end
