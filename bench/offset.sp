offset: residual input offset, balanced bridge, high range, clock duty at its 50.2 % limit
.include ip/pocketbridgeamp.spice
* the routed logic as XSPICE gates; the top bench holds its standard cells
.include bench/pocketbridgeamp_gates.sp
* KLU takes about 14 % less CPU time than the default solver on the whole IP
.option klu
.param period=5u duty=0.502 t_end=115u average=8 gain_nominal=100 rrl_level=1

Vdd vdd 0 {vdd}
Iref vdd ibias 5u

* balanced bridge
Vbcm bcm 0 {vdd/2}
Rbp bcm inp 2.5k
Rbn bcm inn 2.5k

Vclk clk_src 0 PULSE(0 {vdd} {period/2} 2n 2n {duty*period-2n} {period})
Rclk clk_src clk 1k
* settle falls about 6 periods after the release; the window starts 4 periods after that
Vrst rst_n 0 PWL(0 0 {2*period} 0 {2*period+2n} {vdd})
Vrange range 0 {vdd}
Vmid mid 0 0
* the ripple-reduction loop runs; make ripple-off sets rrl_level to 0
Vrrl rrl 0 {vdd*rrl_level}

Xdut inp inn outp outn clk range mid rrl rst_n ibias vdd 0 pocketbridgeamp_gates
Clp outp 0 2p
Cln outn 0 2p

.control
save v(outp) v(outn) v(xdut.settle) v(vdd)
tran 20n 115u 0 50n
wrdata out.txt v(outp) v(outn) v(xdut.settle) v(vdd)
.endc
.end
