* ccia_cmfb: continuous-time common-mode feedback onto the top current sources
.subckt ccia_cmfb outp outn vcm vtop vbn vdd vss

* output common-mode sense
XRsa outp vsense vss sky130_fd_pr__res_high_po W=0.5 L=400
XRsb outn vsense vss sky130_fd_pr__res_high_po W=0.5 L=400
XCsa outp vsense sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCsb outn vsense sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* error amplifier tail, one unit of the sink bias
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMt ct vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS pair, because vcm at vdd/2 leaves a PMOS pair no headroom at ss_cold
* make size DEV=nfet_01v8 L=1 ID=1.625u GMID=19.5 CORNER=tt
XMr cr vcm ct vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=1 ID=1.625u GMID=19.5 CORNER=tt
XMs vtop vsense ct vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode of the top sources (20/2 each, 5 uA) and its twin
* make size DEV=pfet_01v8 L=2 ID=1.625u GMID=15.5 CORNER=ss_cold
XMpd vtop vtop vdd vdd sky130_fd_pr__pfet_01v8 W=6.5 L=2 ad=1.89 as=1.89 pd=13.6 ps=13.6
* make size DEV=pfet_01v8 L=2 ID=1.625u GMID=15.5 CORNER=ss_cold
XMpr cr cr vdd vdd sky130_fd_pr__pfet_01v8 W=6.5 L=2 ad=1.89 as=1.89 pd=13.6 ps=13.6
.ends ccia_cmfb
