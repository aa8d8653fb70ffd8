ota_op: amplifier operating point, every Vds - Vdsat margin, choppers held in phase 1
.include ip/ccia_ota.spice
.include ip/ccia_cmfb.spice

Vdd vdd 0 {vdd}
Iref vdd ibias 5u
Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd 0 ccia_bias

Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vsettle settle 0 0
Vhigh hi 0 {vdd}
Vlow lo 0 0

Vbcm bcm 0 {vdd/2}
Rbp bcm inp 2.5k
Rbn bcm inn 2.5k

Xchin inp inn ap an p1 p1b p2 p2b vdd 0 ccia_chopper
Xcap ap an xp xn fp fn hi lo settle vcmi vrb vdd 0 ccia_capnet

* amplifier and common-mode loop wired as in ccia_core
* The two halves are placed here rather than through ccia_core, because the extracted core is
* flat and renumbered, and the device probes below need the schematic names.
Xota xp xn outp outn p1 p1b p2 p2b cm vbp vbn vbnc vbpc vdd 0 ccia_ota
Xcmfb outp outn vcm cm vbn vdd 0 ccia_cmfb

Xchfb outn outp fp fn p1 p1b p2 p2b vdd 0 ccia_chopper
Clp outp 0 2p
Cln outn 0 2p

.control
op
let margins = vector(15)
let margin = 1000*(abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmtail = $&margin"
let margins[0] = margin
let margin = 1000*(abs(@m.xota.xmp1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp1a.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmp1a = $&margin"
let margins[1] = margin
let margin = 1000*(abs(@m.xota.xmp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmp2a = $&margin"
let margins[2] = margin
let margin = 1000*(abs(@m.xota.xmta.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmta.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmta = $&margin"
let margins[3] = margin
let margin = 1000*(abs(@m.xota.xmtb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmtb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmtb = $&margin"
let margins[4] = margin
let margin = 1000*(abs(@m.xota.xmqa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmqa.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmqa = $&margin"
let margins[5] = margin
let margin = 1000*(abs(@m.xota.xmqb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmqb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmqb = $&margin"
let margins[6] = margin
let margin = 1000*(abs(@m.xota.xmla.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmla.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmla = $&margin"
let margins[7] = margin
let margin = 1000*(abs(@m.xota.xmlb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmlb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmlb = $&margin"
let margins[8] = margin
let margin = 1000*(abs(@m.xota.xmsa1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmsa1 = $&margin"
let margins[9] = margin
let margin = 1000*(abs(@m.xota.xmsb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmsb1 = $&margin"
let margins[10] = margin
let margin = 1000*(abs(@m.xota.xmca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmca.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmca = $&margin"
let margins[11] = margin
let margin = 1000*(abs(@m.xota.xmcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmcb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmcb = $&margin"
let margins[12] = margin
let margin = 1000*(abs(@m.xota.xmda.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmda.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmda = $&margin"
let margins[13] = margin
let margin = 1000*(abs(@m.xota.xmdb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmdb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmdb = $&margin"
let margins[14] = margin
let worst = vecmin(margins)
echo "margin_min_mv = $&worst"
let tail_vsd = v(vdd) - v(xota.tail)
echo "tail_vsd_v = $&tail_vsd"
let folding = v(xota.fa)
echo "folding_v = $&folding"
let first_stage = v(xota.o1a)
echo "first_stage_v = $&first_stage"
let vcmi_level = v(vcmi)
echo "vcmi_v = $&vcmi_level"
let output_cm = (v(outp)+v(outn))/2
echo "output_cm_v = $&output_cm"
.endc
.end
