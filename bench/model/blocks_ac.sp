model blocks_ac: core gain through the loop break, the capacitors on xp/xn, Gm4 and the ripple loop's capacitors, choppers held in phase 1
.include @HEADER@
.include @NETLIST@

* Newton needs more than the default 100 iterations for several loops at once (as in bench stability).
.options itl1=1000

Vdd vdd 0 {vdd}
Iref vdd ibias 5u
Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd 0 ccia_bias

Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vsettle settle 0 0
* ripple-reduction loop held frozen and cleared, so its loading and Gm4's noise count and no inner loop closes
Vhold hold 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vbcm bcm 0 {vdd/2}

* high range, differential loop opened between the outputs and the feedback chopper
Rbp1 bcm inp1 2.5k
Rbn1 bcm inn1 2.5k
Xchin1 inp1 inn1 ap1 an1 p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap1 ap1 an1 xp1 xn1 fp1 fn1 on off settle vcmi vrb vdd 0 ccia_capnet
Xcore1 xp1 xn1 outp1 outn1 p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp1 vrn1 cm1 cm1 vdd 0 ccia_core
Xrrl1 outp1 outn1 vrhp1 vrhn1 p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
* Gm4 drive, in series with the held loop's outputs
Vrp1 vrp1 vrhp1 DC 0 AC 0
Vrn1 vrn1 vrhn1 DC 0 AC 0
Xchfb1 outn1b outp1b fp1 fn1 p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp1 outp1 outp1b 1g
Lbn1 outn1 outn1b 1g
Cip1 outp1b injp1 1
Cin1 outn1b injn1 1
Clp1 outp1 0 2p
Cln1 outn1 0 2p
Crp1 outp1 0 0.03p
Crn1 outn1 0 0.03p
Vinjp1 injp1 0 AC 0.5
Vinjn1 injn1 0 AC -0.5

* high, low and mid range, same break, xp/xn held or driven through 1 F; Rb still sets their DC
Vsp2 bp2 bcm DC 0 AC 0
Vsn2 bcm bn2 DC 0 AC 0
Rbp2 bp2 inp2 2.5k
Rbn2 bn2 inn2 2.5k
Xchin2 inp2 inn2 ap2 an2 p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap2 ap2 an2 xp2 xn2 fp2 fn2 on off settle vcmi vrb vdd 0 ccia_capnet
Vxp2 xp2 xhp2 DC 0 AC 0
Vxn2 xn2 xhn2 DC 0 AC 0
Chp2 xhp2 0 1
Chn2 xhn2 0 1
Xcore2 xp2 xn2 outp2 outn2 p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp2 vrn2 cm2 cm2 vdd 0 ccia_core
Xrrl2 outp2 outn2 vrp2 vrn2 p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb2 outn2b outp2b fp2 fn2 p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp2 outp2 outp2b 1g
Lbn2 outn2 outn2b 1g
Cip2 outp2b injp2 1
Cin2 outn2b injn2 1
Clp2 outp2 0 2p
Cln2 outn2 0 2p
Vinjp2 injp2 0 AC 0
Vinjn2 injn2 0 AC 0

Vsp3 bp3 bcm DC 0 AC 0
Vsn3 bcm bn3 DC 0 AC 0
Rbp3 bp3 inp3 2.5k
Rbn3 bn3 inn3 2.5k
Xchin3 inp3 inn3 ap3 an3 p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap3 ap3 an3 xp3 xn3 fp3 fn3 off on settle vcmi vrb vdd 0 ccia_capnet
Vxp3 xp3 xhp3 DC 0 AC 0
Vxn3 xn3 xhn3 DC 0 AC 0
Chp3 xhp3 0 1
Chn3 xhn3 0 1
Xcore3 xp3 xn3 outp3 outn3 p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp3 vrn3 cm3 cm3 vdd 0 ccia_core
Xrrl3 outp3 outn3 vrp3 vrn3 p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb3 outn3b outp3b fp3 fn3 p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp3 outp3 outp3b 1g
Lbn3 outn3 outn3b 1g
Cip3 outp3b injp3 1
Cin3 outn3b injn3 1
Clp3 outp3 0 2p
Cln3 outn3 0 2p
Vinjp3 injp3 0 AC 0
Vinjn3 injn3 0 AC 0

Vsp4 bp4 bcm DC 0 AC 0
Vsn4 bcm bn4 DC 0 AC 0
Rbp4 bp4 inp4 2.5k
Rbn4 bn4 inn4 2.5k
Xchin4 inp4 inn4 ap4 an4 p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap4 ap4 an4 xp4 xn4 fp4 fn4 off off settle vcmi vrb vdd 0 ccia_capnet
Vxp4 xp4 xhp4 DC 0 AC 0
Vxn4 xn4 xhn4 DC 0 AC 0
Chp4 xhp4 0 1
Chn4 xhn4 0 1
Xcore4 xp4 xn4 outp4 outn4 p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp4 vrn4 cm4 cm4 vdd 0 ccia_core
Xrrl4 outp4 outn4 vrp4 vrn4 p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb4 outn4b outp4b fp4 fn4 p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp4 outp4 outp4b 1g
Lbn4 outn4 outn4b 1g
Cip4 outp4b injp4 1
Cin4 outn4b injn4 1
Clp4 outp4 0 2p
Cln4 outn4 0 2p
Vinjp4 injp4 0 AC 0
Vinjn4 injn4 0 AC 0

* ripple-reduction loop alone, integrating, CH4 held in phase 1
* It drives no core, so it closes no loop, and its inputs take the AC drive that reads Csens and Cint.
Vop5 outp5 bcm DC 0 AC 0
Von5 bcm outn5 DC 0 AC 0
Xrrl5 outp5 outn5 vrp5 vrn5 p1 p2 off off vbp vbn vcmi vrb vdd 0 ccia_rrl

* the core's Miller capacitors as the kit gives them at this corner, two 38 x 38 um units
Vmiller miller 0 DC 0 AC 0
XCm1 miller 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38
XCm2 miller 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38

.control
set num_threads=1
op
let xp_error = 0
foreach node xp1 xn1 xp2 xn2 xp3 xn3 xp4 xn4
  let error = 1000*abs(v($node)-v(vcmi))
  if error > xp_error
    let xp_error = error
  end
end
echo "xp_vcmi_mv = $&xp_error"

* core gain and loop gain, high range
ac dec 20 0.01 10meg
let gain = -(v(outp1)-v(outn1))/(v(xp1)-v(xn1))
let loop = -(v(outp1)-v(outn1))/(v(outp1b)-v(outn1b))
let beta = (v(xp1)-v(xn1))/(v(outp1b)-v(outn1b))
wrdata loop.txt real(gain) imag(gain) real(loop) imag(loop) real(beta) imag(beta)

* the held instances, driven in turn from the bridge, the feedback side and xp/xn
alter @vinjp1[acmag] = 0
alter @vinjn1[acmag] = 0

* bridge drive, with Gm4, the lone integrator and the Miller pair driven too
* Gm4 gets 1 mV only. Core 1's outputs swing 9 V per volt on vrp1/vrn1, and at 1 V their coupling
* into the shared bias moved the fitted Cp by 0.1 fF.
alter @vrp1[acmag] = 0.5m
alter @vrn1[acmag] = -0.5m
alter @vop5[acmag] = 0.5
alter @von5[acmag] = 0.5
alter @vmiller[acmag] = 1
alter @vsp2[acmag] = 0.5
alter @vsn2[acmag] = 0.5
alter @vsp3[acmag] = 0.5
alter @vsn3[acmag] = 0.5
alter @vsp4[acmag] = 0.5
alter @vsn4[acmag] = 0.5
ac lin 5 8k 12k
let ixh = i(vxp2)-i(vxn2)
let ixl = i(vxp3)-i(vxn3)
let vah = v(ap2)-v(an2)
let val = v(ap3)-v(an3)
let vfh = v(fp2)-v(fn2)
let vfl = v(fp3)-v(fn3)
let vxh = v(xp2)-v(xn2)
let vxl = v(xp3)-v(xn3)
let ixm = i(vxp4)-i(vxn4)
let vam = v(ap4)-v(an4)
let vfm = v(fp4)-v(fn4)
let vxm = v(xp4)-v(xn4)
wrdata caps_bridge.txt real(ixh) imag(ixh) real(vah) imag(vah) real(vfh) imag(vfh) real(vxh) imag(vxh) real(ixl) imag(ixl) real(val) imag(val) real(vfl) imag(vfl) real(vxl) imag(vxl) real(ixm) imag(ixm) real(vam) imag(vam) real(vfm) imag(vfm) real(vxm) imag(vxm)
* the input chopper's on-resistance from the drops across it and across the 2.5 kOhm legs
let legs = v(bp2)-v(bn2)-v(inp2)+v(inn2)
let chopper = v(inp2)-v(inn2)-v(ap2)+v(an2)
wrdata chopper.txt real(legs) imag(legs) real(chopper) imag(chopper)

* Gm4 of the idle high-range instance, driven from vrp1/vrn1
let vo = v(outp1)-v(outn1)
let vx = v(xp1)-v(xn1)
let vr = v(vrp1)-v(vrn1)
wrdata gm4.txt real(vo) imag(vo) real(vx) imag(vx) real(vr) imag(vr)
* Csens and Cint from the lone integrator's input current, and the Miller pair
let isense = -i(vop5)-i(von5)
let vsense = v(outp5)-v(outn5)
let vint = v(vrp5)-v(vrn5)
let imim = -i(vmiller)
let vmim = v(miller)
wrdata rrl.txt real(isense) imag(isense) real(vsense) imag(vsense) real(vint) imag(vint) real(imim) imag(imim) real(vmim) imag(vmim)

* feedback drive
alter @vsp2[acmag] = 0
alter @vsn2[acmag] = 0
alter @vsp3[acmag] = 0
alter @vsn3[acmag] = 0
alter @vsp4[acmag] = 0
alter @vsn4[acmag] = 0
alter @vinjp2[acmag] = 0.5
alter @vinjn2[acmag] = -0.5
alter @vinjp3[acmag] = 0.5
alter @vinjn3[acmag] = -0.5
alter @vinjp4[acmag] = 0.5
alter @vinjn4[acmag] = -0.5
ac lin 5 8k 12k
let ixh = i(vxp2)-i(vxn2)
let ixl = i(vxp3)-i(vxn3)
let vah = v(ap2)-v(an2)
let val = v(ap3)-v(an3)
let vfh = v(fp2)-v(fn2)
let vfl = v(fp3)-v(fn3)
let vxh = v(xp2)-v(xn2)
let vxl = v(xp3)-v(xn3)
let ixm = i(vxp4)-i(vxn4)
let vam = v(ap4)-v(an4)
let vfm = v(fp4)-v(fn4)
let vxm = v(xp4)-v(xn4)
wrdata caps_feedback.txt real(ixh) imag(ixh) real(vah) imag(vah) real(vfh) imag(vfh) real(vxh) imag(vxh) real(ixl) imag(ixl) real(val) imag(val) real(vfl) imag(vfl) real(vxl) imag(vxl) real(ixm) imag(ixm) real(vam) imag(vam) real(vfm) imag(vfm) real(vxm) imag(vxm)

* input drive
alter @vinjp2[acmag] = 0
alter @vinjn2[acmag] = 0
alter @vinjp3[acmag] = 0
alter @vinjn3[acmag] = 0
alter @vinjp4[acmag] = 0
alter @vinjn4[acmag] = 0
alter @vxp2[acmag] = 0.5
alter @vxn2[acmag] = -0.5
alter @vxp3[acmag] = 0.5
alter @vxn3[acmag] = -0.5
alter @vxp4[acmag] = 0.5
alter @vxn4[acmag] = -0.5
ac lin 5 8k 12k
let ixh = i(vxp2)-i(vxn2)
let ixl = i(vxp3)-i(vxn3)
let vah = v(ap2)-v(an2)
let val = v(ap3)-v(an3)
let vfh = v(fp2)-v(fn2)
let vfl = v(fp3)-v(fn3)
let vxh = v(xp2)-v(xn2)
let vxl = v(xp3)-v(xn3)
let ixm = i(vxp4)-i(vxn4)
let vam = v(ap4)-v(an4)
let vfm = v(fp4)-v(fn4)
let vxm = v(xp4)-v(xn4)
wrdata caps_input.txt real(ixh) imag(ixh) real(vah) imag(vah) real(vfh) imag(vfh) real(vxh) imag(vxh) real(ixl) imag(ixl) real(val) imag(val) real(vfl) imag(vfl) real(vxl) imag(vxl) real(ixm) imag(ixm) real(vam) imag(vam) real(vfm) imag(vfm) real(vxm) imag(vxm)
.endc
.end
