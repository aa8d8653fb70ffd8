ccia_ctrl from its routed netlist, with its gate view beside it: settle and freeze after reset release, mid toggled in the high range, three range changes and clear

* high range through reset, rrl low from 20.3u to 30.3u, mid toggled at 41.3u and 51.3u, then high to
* low at 61.3u, low to mid at 96.3u and mid to high at 131.3u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 pulse(0 {vdd} 2.5u 2n 2n 2.498u 5u)
Rclk clk_src clk 1k
Vrst rst_n 0 pwl(0 0 10u 0 10.002u {vdd})
Vrange range 0 pwl(0 {vdd} 61.3u {vdd} 61.302u 0 131.3u 0 131.302u {vdd})
Vmid mid 0 pwl(0 0 41.3u 0 41.302u {vdd} 51.3u {vdd} 51.302u 0 96.3u 0 96.302u {vdd})
Vrrl rrl 0 pwl(0 {vdd} 20.3u {vdd} 20.302u 0 30.3u 0 30.302u {vdd})
Xctrl clk rst_n range mid rrl settle hi lo freeze clear vdd vss ccia_ctrl
Csettle settle 0 20f
Chi hi 0 50f
Clo lo 0 50f
Cfreeze freeze 0 50f
Cclear clear 0 50f

* the gate view of the same routed netlist, which the long transient benches run, on the same pins
Xgates clk rst_n range mid rrl gsettle ghi glo gfreeze gclear vdd vss ccia_ctrl_gates

.tran 20n 170u 0 50n

* rising clk edges from the release of rst_n to the fall of settle (a count, read to 0.5 of an edge)
.meas tran release_fall when v(settle)={vdd/2} fall=1
.meas tran release_edges param='(release_fall - 10u) / 5u + 0.5'

* mid toggled in the high range, up to the edge before the next restart
.meas tran toggle_settle_max max v(settle) from=40u to=70u
.meas tran mid_toggle_settle param='toggle_settle_max / vdd'

* Latency from a pin change to the restart, in periods. Each pin moves 1.3 us after a falling edge,
* so the next rising edge samples it 0.24 period later and settle rises two edges after that, 2.24
* periods after the pin.
* A synchroniser that races through shows one period less.

* high to low
.meas tran change_pin when v(range)={vdd/2} fall=1 td=60u
.meas tran change_rise when v(settle)={vdd/2} rise=1 td=60u
.meas tran latency_change_periods param='(change_rise - change_pin) / 5u'
.meas tran change_fall when v(settle)={vdd/2} fall=1 td=60u
.meas tran hi_fall when v(hi)={vdd/2} fall=1 td=60u
.meas tran lo_rise when v(lo)={vdd/2} rise=1 td=60u
.meas tran settle_periods param='(change_fall - change_rise) / 5u'
.meas tran hi_delay_periods param='(hi_fall - change_rise) / 5u'
.meas tran lo_delay_periods param='(lo_rise - change_rise) / 5u'
.meas tran hi_before find v(hi) at=60u
.meas tran hi_after find v(hi) at=95u
.meas tran hi_swing param='(hi_before - hi_after) / vdd'
.meas tran lo_before find v(lo) at=60u
.meas tran lo_after find v(lo) at=95u
.meas tran lo_swing param='(lo_after - lo_before) / vdd'

* low to mid: lo falls and hi stays low
.meas tran mid_in_pin when v(mid)={vdd/2} rise=1 td=95u
.meas tran mid_in_rise when v(settle)={vdd/2} rise=1 td=95u
.meas tran latency_mid_in_periods param='(mid_in_rise - mid_in_pin) / 5u'
.meas tran mid_in_fall when v(settle)={vdd/2} fall=1 td=95u
.meas tran mid_in_lo_fall when v(lo)={vdd/2} fall=1 td=95u
.meas tran mid_in_periods param='(mid_in_fall - mid_in_rise) / 5u'
.meas tran mid_in_lo_delay_periods param='(mid_in_lo_fall - mid_in_rise) / 5u'
.meas tran mid_in_lo_after find v(lo) at=130u
.meas tran mid_in_lo_swing param='(lo_after - mid_in_lo_after) / vdd'
.meas tran mid_in_hi_max max v(hi) from=95u to=130u
.meas tran mid_in_hi_peak param='mid_in_hi_max / vdd'

* mid to high: hi rises and lo stays low
.meas tran mid_out_pin when v(range)={vdd/2} rise=1 td=130u
.meas tran mid_out_rise when v(settle)={vdd/2} rise=1 td=130u
.meas tran latency_mid_out_periods param='(mid_out_rise - mid_out_pin) / 5u'
.meas tran mid_out_fall when v(settle)={vdd/2} fall=1 td=130u
.meas tran mid_out_hi_rise when v(hi)={vdd/2} rise=1 td=130u
.meas tran mid_out_periods param='(mid_out_fall - mid_out_rise) / 5u'
.meas tran mid_out_hi_delay_periods param='(mid_out_hi_rise - mid_out_rise) / 5u'
.meas tran mid_out_hi_after find v(hi) at=169u
.meas tran mid_out_hi_swing param='(mid_out_hi_after - hi_after) / vdd'
.meas tran mid_out_lo_max max v(lo) from=130u to=170u
.meas tran mid_out_lo_peak param='mid_out_lo_max / vdd'

* freeze: two periods after settle falls, and rising with settle
.meas tran freeze_release_fall when v(freeze)={vdd/2} fall=1
.meas tran freeze_release_periods param='(freeze_release_fall - release_fall) / 5u'
.meas tran freeze_change_rise when v(freeze)={vdd/2} rise=1 td=60u
.meas tran freeze_change_fall when v(freeze)={vdd/2} fall=1 td=60u
.meas tran freeze_change_periods param='(freeze_change_fall - change_fall) / 5u'
.meas tran freeze_lead_ns param='(change_rise - freeze_change_rise) / 1n'

* clear: held by rrl low after the release, low while running
.meas tran clear_rrl_low find v(clear) at=25.3u
.meas tran clear_during_rrl_low param='clear_rrl_low / vdd'
.meas tran clear_running_max max v(clear) from=40u to=170u
.meas tran clear_running param='clear_running_max / vdd'

* The gate view against the cells: the time that each output differs, in periods, summed over the
* five outputs from 20 us, once hi and lo have followed the pins through reset (the cells' range
* synchronisers have no reset, and start where the operating point leaves them). One decision taken
* apart is a whole period; the views' edges lie some ns apart, about 0.002 period an edge.
.meas tran view_settle integ par('abs(v(settle) - v(gsettle))') from=20u to=170u
.meas tran view_hi integ par('abs(v(hi) - v(ghi))') from=20u to=170u
.meas tran view_lo integ par('abs(v(lo) - v(glo))') from=20u to=170u
.meas tran view_freeze integ par('abs(v(freeze) - v(gfreeze))') from=20u to=170u
.meas tran view_clear integ par('abs(v(clear) - v(gclear))') from=20u to=170u
.meas tran gate_view_periods param='(view_settle + view_hi + view_lo + view_freeze + view_clear) / (vdd * 5u)'
.end
