stability: differential and common-mode loop gains with the choppers held in phase 1

* At ss_cold with vdd 1.98 V Newton needs more than the default 100 iterations to find the
* operating point of the three loops at once, and gmin and source stepping both fail.
.options itl1=1000

Vdd vdd 0 {vdd}
Iref vdd ibias 5u
Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd 0 ccia_bias

* choppers held in phase 1
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vsettle settle 0 0
* ripple-reduction loop held frozen and cleared, so its loading and Gm4's noise count and no inner loop closes
Vhold hold 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* bridge at rest
Vbcm bcm 0 {vdd/2}
Rbp bcm inp 2.5k
Rbn bcm inn 2.5k

* low range, differential loop opened between the outputs and the feedback chopper
Xchin1 inp inn ap1 an1 p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap1 ap1 an1 xp1 xn1 fp1 fn1 off on settle vcmi vrb vdd 0 ccia_capnet
Xcore1 xp1 xn1 outp1 outn1 p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp1 vrn1 cm1 cm1 vdd 0 ccia_core
Xrrl1 outp1 outn1 vrp1 vrn1 p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb1 outn1b outp1b fp1 fn1 p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp1 outp1 outp1b 1g
Lbn1 outn1 outn1b 1g
Cip1 outp1b injp 1
Cin1 outn1b injn 1
Clp1 outp1 0 2p
Cln1 outn1 0 2p
* the feedback network's own load, which the break removes from the outputs
Crp1 outp1 0 0.3p
Crn1 outn1 0 0.3p
Vinjp injp 0 AC 0.5
Vinjn injn 0 AC -0.5

* high range, same break
Xchin2 inp inn ap2 an2 p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap2 ap2 an2 xp2 xn2 fp2 fn2 on off settle vcmi vrb vdd 0 ccia_capnet
Xcore2 xp2 xn2 outp2 outn2 p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp2 vrn2 cm2 cm2 vdd 0 ccia_core
Xrrl2 outp2 outn2 vrp2 vrn2 p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb2 outn2b outp2b fp2 fn2 p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp2 outp2 outp2b 1g
Lbn2 outn2 outn2b 1g
Cip2 outp2b injp 1
Cin2 outn2b injn 1
Clp2 outp2 0 2p
Cln2 outn2 0 2p
Crp2 outp2 0 0.03p
Crn2 outn2 0 0.03p

* low range, common-mode loop opened between the error amplifier and the top sources
Xchin3 inp inn ap3 an3 p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap3 ap3 an3 xp3 xn3 fp3 fn3 off on settle vcmi vrb vdd 0 ccia_capnet
Xcore3 xp3 xn3 outp3 outn3 p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp3 vrn3 cmo3 cmi3 vdd 0 ccia_core
Xrrl3 outp3 outn3 vrp3 vrn3 p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
Xchfb3 outn3 outp3 fp3 fn3 p1 p1b p2 p2b vdd 0 ccia_chopper
Clp3 outp3 0 2p
Cln3 outn3 0 2p
Lcm3 cmo3 cmi3 1g
Ccm3 cmi3 injc 1
Vinjc injc 0 AC 1
* gates of the two top sources, which the break removes from the error amplifier
XMload3 vdd cmo3 vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

.control
save v(outp1) v(outn1) v(outp1b) v(outn1b) v(outp2) v(outn2) v(outp2b) v(outn2b) v(cmo3) v(cmi3) v(xp1) v(xn1) v(xp2) v(xn2) v(vcmi)
op
let xp_error = 0
foreach node xp1 xn1 xp2 xn2
  let error = 1000*abs(v($node)-v(vcmi))
  if error > xp_error
    let xp_error = error
  end
end
echo "xp_vcmi_mv = $&xp_error"
ac dec 20 0.01 1g
let tlo = -(v(outp1)-v(outn1))/(v(outp1b)-v(outn1b))
let thi = -(v(outp2)-v(outn2))/(v(outp2b)-v(outn2b))
let tcm = -v(cmo3)/v(cmi3)
wrdata loops.txt real(tlo) imag(tlo) real(thi) imag(thi) real(tcm) imag(tcm)
.endc
.end
