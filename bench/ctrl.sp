ccia_ctrl from its routed netlist: settle after reset release and after a range change

Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
Rclk clk_src clk 1k
Vrst rst_n 0 pwl(0 0 10u 0 10.002u {vdd})
Vrange range 0 pwl(0 {vdd} 61.3u {vdd} 61.302u 0)
Xctrl clk rst_n range settle hi vdd vss ccia_ctrl
Csettle settle 0 20f
Chi hi 0 20f

.tran 20n 100u 0 50n

* rising clk edges from the release of rst_n to the fall of settle (a count, read to 0.5 of an edge)
.meas tran release_fall when v(settle)={vdd/2} fall=1
.meas tran release_edges param='(release_fall - 10u) / 5u + 0.5'

* the range change
.meas tran change_rise when v(settle)={vdd/2} rise=1 td=40u
.meas tran change_fall when v(settle)={vdd/2} fall=1 td=40u
.meas tran hi_fall when v(hi)={vdd/2} fall=1 td=40u
.meas tran settle_periods param='(change_fall - change_rise) / 5u'
.meas tran hi_delay_periods param='(hi_fall - change_rise) / 5u'
.meas tran hi_before find v(hi) at=60u
.meas tran hi_after find v(hi) at=99u
.meas tran hi_swing param='(hi_before - hi_after) / vdd'
.end
