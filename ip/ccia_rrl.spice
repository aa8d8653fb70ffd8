* ccia_rrl: ripple-reduction loop, sense capacitors, demodulator and integrator driving Gm4
.subckt ccia_rrl outp outn vrp vrn p1 p2 freeze clear vbp vbn vcmi vrb vdd vss

* The integrator's inputs sit at vcmi, so its PMOS pair has the input pair's tail margin and
* every switch on that side can be a plain NMOS. Its outputs sit at a replica of Gm4's own gate
* bias (vrr), never at vcm.

* sense capacitors, bottom plates on the outputs
XCsp sp outp sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCsn sn outn sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* demodulator CH4, straight on p1 and crossed on p2
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMd1 sp p1 dp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMd2 sn p1 dn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMd3 sp p2 dn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMd4 sn p2 dp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* freeze: CH4 cut from the integrator and the sense plates parked at vcmi
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMfp dp freezeb ip vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMfn dn freezeb in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMkp sp freeze vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMkn sn freeze vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear: both inputs to vcmi and the outputs shorted, so Cint holds no differential charge
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMcp ip clear vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=nfet_std L=0.15 RON=10k VCH=0.15:0.4 CORNER=ss_cold
XMcn in clear vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size SWITCH=tg_lvt L=0.15 RON=40k VCH=0.7:1.3 CORNER=ss_cold RATIO=1
XMcon vrp clear vrn vss sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* make size SWITCH=tg_lvt L=0.15 RON=40k VCH=0.7:1.3 CORNER=ss_cold RATIO=1
XMcop vrp clearb vrn vdd sky130_fd_pr__pfet_01v8_lvt W=0.65 L=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* input bias, the pseudo-resistor of ccia_capnet, so the inputs never float on gmin
* make size DEV=nfet_01v8 L=4 ID=12p GMID=26.48 CORNER=tt
XMbp ip vrb vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size DEV=nfet_01v8 L=4 ID=12p GMID=26.48 CORNER=tt
XMbn in vrb vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrator, PMOS pair at an eighth of the input pair's density
* The pair is large for its current because the residual ripple is about 1.7 times the
* integrator's offset (1 mV sigma).
* make size DEV=pfet_01v8 L=2 ID=2u GMID=13 CORNER=tt
XMit it vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMia1 vrp ip it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMia2 vrp ip it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMia3 vrp ip it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMia4 vrp ip it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMib1 vrn in it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMib2 vrn in it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMib3 vrn in it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=2 ID=0.25u GMID=17.3 CORNER=tt
XMib4 vrn in it vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=nfet_01v8 L=16 ID=1u GMID=5.6 CORNER=tt
XMla vrp cmc vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=16 ad=0.363 as=0.363 pd=3.08 ps=3.08
* make size DEV=nfet_01v8 L=16 ID=1u GMID=5.6 CORNER=tt
XMlb vrn cmc vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=16 ad=0.363 as=0.363 pd=3.08 ps=3.08
XCia ip vrp sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCib in vrn sky130_fd_pr__cap_mim_m3_1 W=28 L=28

* output common mode against vrr
* make size DEV=nfet_01v8 L=16 ID=0.5u GMID=5.6 CORNER=tt
XMcta cta vbn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
* make size DEV=nfet_01v8 L=16 ID=0.5u GMID=5.6 CORNER=tt
XMctb ctb vbn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
* make size DEV=nfet_01v8_lvt L=2 ID=0.25u GMID=20 CORNER=tt
XMsa cms vrp cta vss sky130_fd_pr__nfet_01v8_lvt W=1.15 L=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* make size DEV=nfet_01v8_lvt L=2 ID=0.25u GMID=20 CORNER=tt
XMra vdd vrr cta vss sky130_fd_pr__nfet_01v8_lvt W=1.15 L=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* make size DEV=nfet_01v8_lvt L=2 ID=0.25u GMID=20 CORNER=tt
XMsb cms vrn ctb vss sky130_fd_pr__nfet_01v8_lvt W=1.15 L=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* make size DEV=nfet_01v8_lvt L=2 ID=0.25u GMID=20 CORNER=tt
XMrb vdd vrr ctb vss sky130_fd_pr__nfet_01v8_lvt W=1.15 L=2 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* low-Vt diode, so the sense pair keeps its drain above its source at ss_cold
* make size DEV=pfet_01v8_lvt L=2 ID=0.5u GMID=13 CORNER=tt
XMcd cms cms vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=pfet_01v8_lvt L=2 ID=0.5u GMID=13 CORNER=tt
XMcm cmc cms vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=0.5u GMID=5.6 CORNER=tt
XMcl cmc cmc vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=16 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Gm4 gate bias: one Gm4 device on a resistor that gives its tail the same drop
* make size DEV=pfet_01v8 L=2 ID=1u GMID=13 CORNER=tt
XMrs vrr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8_lvt L=2 ID=1u GMID=20 CORNER=tt
XMrd vrr vrr rr vss sky130_fd_pr__nfet_01v8_lvt W=4.65 L=2 ad=1.349 as=1.349 pd=9.88 ps=9.88
XRr rr vss vss sky130_fd_pr__res_high_po W=0.5 L=560

* complements of freeze and clear
* make size DEV=pfet_01v8 L=0.15 ID=10u GMID=7.2 CORNER=tt
XMfbp freezeb freeze vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size DEV=nfet_01v8 L=0.15 ID=10u GMID=5 CORNER=tt
XMfbn freezeb freeze vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* make size DEV=pfet_01v8 L=0.15 ID=10u GMID=7.2 CORNER=tt
XMcbp clearb clear vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size DEV=nfet_01v8 L=0.15 ID=10u GMID=5 CORNER=tt
XMcbn clearb clear vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cwsp sp vss 10f
Cwsn sn vss 10f
Cwip ip vss 10f
Cwin in vss 10f
Cwrp vrp vss 20f
Cwrn vrn vss 20f
.ends ccia_rrl
