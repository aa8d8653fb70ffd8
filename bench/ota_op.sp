ota_op: amplifier operating point, every Vds - Vdsat margin, choppers held in phase 1

Vdd vdd 0 {vdd}
Iref vdd ibias 5u
Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd 0 ccia_bias

Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vsettle settle 0 0
Vhigh hi 0 {vdd}

Vbcm bcm 0 {vdd/2}
Rbp bcm inp 2.5k
Rbn bcm inn 2.5k

Xchin inp inn ap an p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap ap an xp xn fp fn hi settle vcm vcmi vrb vdd 0 ccia_capnet
Xcore xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc cm cm vdd 0 ccia_core
Xchfb outn outp fp fn p1 p1b p2 p2b vdd 0 ccia_chopper
Clp outp 0 2p
Cln outn 0 2p

.control
op
let worst = 1e6
foreach device xmtail xmp1a xmp2a xmta xmtb xmqa xmqb xmla xmlb
  let margin = 1000*(abs(@m.xcore.xota.$device.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.$device.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "margin_$device = $&margin"
  if margin < worst
    let worst = margin
  end
end
foreach device xmsa xmsb xmca xmcb xmda xmdb
  let margin = 1000*(abs(@m.xcore.xota.$device.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xota.$device.msky130_fd_pr__nfet_01v8[vdsat]))
  echo "margin_$device = $&margin"
  if margin < worst
    let worst = margin
  end
end
echo "margin_min_mv = $&worst"
let tail_vsd = v(vdd) - v(xcore.xota.tail)
echo "tail_vsd_v = $&tail_vsd"
let folding = v(xcore.xota.fa)
echo "folding_v = $&folding"
let first_stage = v(xcore.xota.o1a)
echo "first_stage_v = $&first_stage"
let vcmi_level = v(vcmi)
echo "vcmi_v = $&vcmi_level"
let output_cm = (v(outp)+v(outn))/2
echo "output_cm_v = $&output_cm"
.endc
.end
