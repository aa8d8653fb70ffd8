* bias_op: ccia_bias operating point with replica loads

* supplies, the bias on its own source so idd_ua counts it alone
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd}
Ibias vdda ibias 5u

Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdda 0 ccia_bias

* vbp loads: tail and both second-stage loads
XLtail tail vbp vddl vddl sky130_fd_pr__pfet_01v8 W=64 L=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=1
Vtail tail 0 {vdd-0.3}
XLla outp vbp vddl vddl sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
XLlb outn vbp vddl vddl sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
Voutp outp 0 {vdd/2}
Voutn outn 0 {vdd/2}

* vbn and vbnc loads: one folding branch, pair current from the bench
XLsink fa vbn 0 0 sky130_fd_pr__nfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
Ipair vddl fa 8u
XLncas o1n vbnc fa 0 sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
Vo1n o1n 0 0.7
XLcmt ct vbn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
Vct ct 0 0.3

* vbpc load: PMOS cascode under a 5 uA top source
Itop vddl ta 5u
XLpcas o1p vbpc ta vddl sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
Vo1p o1p 0 0.7

* vcmi load: 4 pF through a reset-switch resistance, far plate stepped in the transient
Rrst vcmi xl 3k
Cxl xl kick 4p
Vkick kick 0 pwl(0 0 2u 0 2.002u 0.7 8u 0.7 8.002u 0)

* vcm load: 270 fF switched by 0.8 V
Ccm vcm cmk 270f
Vcmk cmk 0 pwl(0 0 14u 0 14.002u 0.8)

.control
set num_threads=1
op
let vbp = v(vbp)
let vbn = v(vbn)
let vbnc = v(vbnc)
let vbpc = v(vbpc)
let vcmi = v(vcmi)
let vcm = v(vcm)
let vrb = v(vrb)
let idd_ua = -i(vdda)*1e6
let fold = v(fa)
let vsd_top = v(vddl)-v(ta)
let vds_sink_margin = v(fa)-@m.xlsink.msky130_fd_pr__nfet_01v8[vdsat]
let vds_cmi_sink_margin = v(vcmi)-@m.xbias.xmcmis.msky130_fd_pr__nfet_01v8[vdsat]
let itail_ua = abs(i(vtail))*1e6
let incas_ua = abs(i(vo1n))*1e6
print vbp vbn vbnc vbpc vcmi vcm vrb idd_ua
print fold vds_sink_margin vsd_top vds_cmi_sink_margin itail_ua incas_ua
let vcmi_hi = vcmi+0.01
let vcmi_lo = vcmi-0.01
set vhi = $&vcmi_hi
set vlo = $&vcmi_lo
set vcmop = $&vcm
tran 5n 16u
meas tran t_dn when v(xl)=$vhi cross=last from=2u to=8u
meas tran t_up when v(xl)=$vlo cross=last from=8u to=14u
meas tran vcm_peak max v(vcm) from=14u to=16u
meas tran vcm_end find v(vcm) at=16u
let vcmi_settle_dn_us = (t_dn-2u)*1e6
let vcmi_settle_up_us = (t_up-8u)*1e6
let vcm_kick_mv = (vcm_peak-$vcmop)*1e3
let vcm_left_mv = (vcm_end-$vcmop)*1e3
print vcmi_settle_dn_us vcmi_settle_up_us vcm_kick_mv vcm_left_mv
.endc
.end
