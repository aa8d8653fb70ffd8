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
* ripple-reduction loop frozen and cleared, its integrator at its operating point
Vhold hold 0 {vdd}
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
Xota xp xn outp outn p1 p1b p2 p2b cm vbp vbn vbnc vbpc vrp vrn vdd 0 ccia_ota
Xrrl outp outn vrp vrn p1 p2 hold hold vbp vbn vcmi vrb vdd 0 ccia_rrl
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
* Gm4
let margins = vector(6)
let margin = 1000*(abs(@m.xota.xmga.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmga.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_xmga = $&margin"
let margins[0] = margin
let margin = 1000*(abs(@m.xota.xmgb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xmgb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_xmgb = $&margin"
let margins[1] = margin
let margin = 1000*(abs(@m.xota.xmgta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmgta.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmgta = $&margin"
let margins[2] = margin
let margin = 1000*(abs(@m.xota.xmgtb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmgtb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmgtb = $&margin"
let margins[3] = margin
let margin = 1000*(abs(@m.xota.xmgsa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmgsa.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmgsa = $&margin"
let margins[4] = margin
let margin = 1000*(abs(@m.xota.xmgsb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xmgsb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmgsb = $&margin"
let margins[5] = margin
let worst = vecmin(margins)
echo "gm4_margin_min_mv = $&worst"

* integrator of the ripple-reduction loop
let margins = vector(11)
let margin = 1000*(abs(@m.xrrl.xmit.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrrl.xmit.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmit = $&margin"
let margins[0] = margin
let margin = 1000*(abs(@m.xrrl.xmia1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrrl.xmia1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmia1 = $&margin"
let margins[1] = margin
let margin = 1000*(abs(@m.xrrl.xmib1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrrl.xmib1.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmib1 = $&margin"
let margins[2] = margin
let margin = 1000*(abs(@m.xrrl.xmla.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrrl.xmla.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmla = $&margin"
let margins[3] = margin
let margin = 1000*(abs(@m.xrrl.xmlb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrrl.xmlb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmlb = $&margin"
let margins[4] = margin
let margin = 1000*(abs(@m.xrrl.xmcta.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrrl.xmcta.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmcta = $&margin"
let margins[5] = margin
let margin = 1000*(abs(@m.xrrl.xmctb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrrl.xmctb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xmctb = $&margin"
let margins[6] = margin
let margin = 1000*(abs(@m.xrrl.xmsa.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrrl.xmsa.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_xmsa = $&margin"
let margins[7] = margin
let margin = 1000*(abs(@m.xrrl.xmsb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrrl.xmsb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_xmsb = $&margin"
let margins[8] = margin
let margin = 1000*(abs(@m.xrrl.xmcm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrrl.xmcm.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_xmcm = $&margin"
let margins[9] = margin
let margin = 1000*(abs(@m.xrrl.xmrs.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrrl.xmrs.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xmrs = $&margin"
let margins[10] = margin
let worst = vecmin(margins)
echo "rrl_margin_min_mv = $&worst"
let level = v(vrp)
echo "rrl_output_v = $&level"
let level = v(xrrl.vrr)
echo "rrl_reference_v = $&level"
let imbalance = 1e9*(@m.xota.xmgsa.msky130_fd_pr__pfet_01v8[id] - @m.xota.xmga.msky130_fd_pr__nfet_01v8_lvt[id])
echo "gm4_imbalance_na = $&imbalance"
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
