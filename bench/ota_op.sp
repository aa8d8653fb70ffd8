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
Xcap ap an xp xn fp fn hi settle vcmi vrb vdd 0 ccia_capnet
Xcore xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc cm cm vdd 0 ccia_core
Xchfb outn outp fp fn p1 p1b p2 p2b vdd 0 ccia_chopper
Clp outp 0 2p
Cln outn 0 2p

.control
op
let worst = 1e6
let margin_xmtail = 1000*(abs(@m.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmtail = $&margin_xmtail"
if margin_xmtail < worst
  let worst = margin_xmtail
end
let margin_xmp1a = 1000*(abs(@m.xcore.xota.xmp1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmp1a = $&margin_xmp1a"
if margin_xmp1a < worst
  let worst = margin_xmp1a
end
let margin_xmp2a = 1000*(abs(@m.xcore.xota.xmp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmp2a = $&margin_xmp2a"
if margin_xmp2a < worst
  let worst = margin_xmp2a
end
let margin_xmta = 1000*(abs(@m.xcore.xota.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmta.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmta = $&margin_xmta"
if margin_xmta < worst
  let worst = margin_xmta
end
let margin_xmtb = 1000*(abs(@m.xcore.xota.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmtb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmtb = $&margin_xmtb"
if margin_xmtb < worst
  let worst = margin_xmtb
end
let margin_xmqa = 1000*(abs(@m.xcore.xota.xmqa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmqa.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmqa = $&margin_xmqa"
if margin_xmqa < worst
  let worst = margin_xmqa
end
let margin_xmqb = 1000*(abs(@m.xcore.xota.xmqb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmqb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmqb = $&margin_xmqb"
if margin_xmqb < worst
  let worst = margin_xmqb
end
let margin_xmla = 1000*(abs(@m.xcore.xota.xmla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmla.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmla = $&margin_xmla"
if margin_xmla < worst
  let worst = margin_xmla
end
let margin_xmlb = 1000*(abs(@m.xcore.xota.xmlb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xota.xmlb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmlb = $&margin_xmlb"
if margin_xmlb < worst
  let worst = margin_xmlb
end
let margin_xmsa1 = 1000*(abs(@m.xcore.xota.xmsa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xota.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmsa1 = $&margin_xmsa1"
if margin_xmsa1 < worst
  let worst = margin_xmsa1
end
let margin_xmsb1 = 1000*(abs(@m.xcore.xota.xmsb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xota.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmsb1 = $&margin_xmsb1"
if margin_xmsb1 < worst
  let worst = margin_xmsb1
end
let margin_xmca = 1000*(abs(@m.xcore.xota.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xota.xmca.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmca = $&margin_xmca"
if margin_xmca < worst
  let worst = margin_xmca
end
let margin_xmcb = 1000*(abs(@m.xcore.xota.xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xota.xmcb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmcb = $&margin_xmcb"
if margin_xmcb < worst
  let worst = margin_xmcb
end
let margin_xmda = 1000*(abs(@m.xcore.xota.xmda.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xota.xmda.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmda = $&margin_xmda"
if margin_xmda < worst
  let worst = margin_xmda
end
let margin_xmdb = 1000*(abs(@m.xcore.xota.xmdb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xota.xmdb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmdb = $&margin_xmdb"
if margin_xmdb < worst
  let worst = margin_xmdb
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
