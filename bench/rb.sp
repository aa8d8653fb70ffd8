* rb: pseudo-resistor Rb read with 10 mV across, both sides and both signs

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd 0 ccia_bias
Xcap ap an xp xn fp fn hi lo settle vcmi vrb vdd 0 ccia_capnet

* settle low, high range, plates held at vdd/2
Vsettle settle 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vap ap 0 {vdd/2}
Van an 0 {vdd/2}
Vfp fp 0 {vdd/2}
Vfn fn 0 {vdd/2}

* xp and xn forced from vcmi
Vxp xp vcmi 0
Vxn xn vcmi 0

* Lower gmin so that leak_fa shows the junctions on xp/xn, not the
* simulator's 1 pS across each of them. leak_gmin_fa is the same reading at
* the default gmin.
.option gmin=1e-15

.control
set num_threads=1
op
let vcmi = v(vcmi)
let vrb = v(vrb)
let ip0 = i(vxp)
let in0 = i(vxn)
alter vxp dc=0.01
alter vxn dc=0.01
op
let ipp = i(vxp)
let inp = i(vxn)
alter vxp dc=-0.01
alter vxn dc=-0.01
op
let ipn = i(vxp)
let inn = i(vxn)

* the 0 V current is leakage of the other devices on xp/xn, so it is taken off
let r = vector(4)
let r[0] = -0.01/(op2.ipp-op1.ip0)/1e9
let r[1] = -0.01/(op2.inp-op1.in0)/1e9
let r[2] = -0.01/(op1.ip0-op3.ipn)/1e9
let r[3] = -0.01/(op1.in0-op3.inn)/1e9
let rb_min_gohm = vecmin(r)
let rb_max_gohm = vecmax(r)

* worst is the reading furthest from the middle of 1 to 5 GOhm on a log scale
let rb_gohm = rb_min_gohm
if abs(ln(rb_max_gohm/sqrt(5))) > abs(ln(rb_min_gohm/sqrt(5)))
  let rb_gohm = rb_max_gohm
end
let leak_fa = max(abs(op1.ip0), abs(op1.in0))*1e15
let vcmi = op1.vcmi
let vrb = op1.vrb
print rb_gohm rb_min_gohm rb_max_gohm vcmi vrb leak_fa
option gmin=1e-12
alter vxp dc=0
alter vxn dc=0
op
let leak_gmin_fa = max(abs(i(vxp)), abs(i(vxn)))*1e15
print leak_gmin_fa
.endc
.end
