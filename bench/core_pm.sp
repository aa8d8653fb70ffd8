core_pm: low-range differential loop gain around the drawn core, choppers held in phase 1

* more Newton iterations for the operating point, as in the stability bench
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
Vlow lo 0 0

* bridge at rest
Vbcm bcm 0 {vdd/2}
Rbp bcm inp 2.5k
Rbn bcm inn 2.5k

* loop opened between the outputs and the feedback chopper, as in the stability bench
Xchin inp inn ap an p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap ap an xp xn fp fn lo settle vcmi vrb vdd 0 ccia_capnet
Xcore xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc cm cm vdd 0 ccia_core
Xchfb outnb outpb fp fn p1 p1b p2 p2b vdd 0 ccia_chopper
Lbp outp outpb 1g
Lbn outn outnb 1g
Cip outpb injp 1
Cin outnb injn 1
Clp outp 0 2p
Cln outn 0 2p
* the feedback network's own load, which the break removes from the outputs
Crp outp 0 0.3p
Crn outn 0 0.3p
Vinjp injp 0 AC 0.5
Vinjn injn 0 AC -0.5

.control
save v(outp) v(outn) v(outpb) v(outnb) v(xp) v(xn) v(vcmi)
op
let xp_error = 1000*abs(v(xp)-v(vcmi))
let xn_error = 1000*abs(v(xn)-v(vcmi))
if xn_error > xp_error
  let xp_error = xn_error
end
echo "xp_vcmi_mv = $&xp_error"

ac dec 20 0.01 1g
let tlo = -(v(outp)-v(outn))/(v(outpb)-v(outnb))
wrdata loop_lo.txt real(tlo) imag(tlo)
.endc
.end
