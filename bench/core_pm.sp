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

* The loop is AC coupled, so its crossover is the first fall of |T| through 1 above the peak.
let gain = mag(tlo)
let count = length(gain)
let peak = 0
let k = 1
while k < count
  if gain[k] > gain[peak]
    let peak = k
  end
  let k = k + 1
end
let k = peak
while k < count
  if gain[k] < 1
    break
  end
  let k = k + 1
end
if k >= count
  echo "error: the loop gain stays above 1"
  quit 1
end
let before = k - 1
let fraction = ln(gain[before])/(ln(gain[before]) - ln(gain[k]))
let ratio = tlo[k]/tlo[before]
let angle = 180/pi*ph(tlo[before]) + fraction*180/pi*ph(ratio)
while angle > 180
  let angle = angle - 360
end
while angle <= -180
  let angle = angle + 360
end
let margin = 180 + angle
if angle > 0
  let margin = angle - 180
end
let crossover = exp(ln(frequency[before]) + fraction*(ln(frequency[k]) - ln(frequency[before])))
let crossover_khz = real(crossover)/1000
echo "pm_lo_deg = $&margin"
echo "fc_lo_khz = $&crossover_khz"
.endc
.end
