* ccia_ota: folded cascode with split output chopper, Miller second stage
.subckt ccia_ota xp xn outp outn p1 p1b p2 p2b vtop vbp vbn vbnc vbpc vrp vrn vdd vss

* tail, 16 units of the bias PMOS
* make size DEV=pfet_01v8 L=2 ID=32u GMID=15.5 CORNER=ss_cold
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=2 ad=37.12 as=37.12 pd=256.6 ps=256.6

* input pair, eight fingers a side for a common-centroid layout
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1a fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1b fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1c fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1d fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1e fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1f fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1g fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp1h fa xp tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2a fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2b fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2c fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2d fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2e fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2f fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2g fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMp2h fb xn tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folding sinks, seven units of the bias reference each, at low gm/ID so that
* their thermal noise stays below the pair's, and long for low flicker noise and
* a low output conductance, which turns the cascodes' mismatch into offset
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsa1 fa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsa2 fa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsa3 fa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsa4 fa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsa5 fa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsa6 fa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsa7 fa vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsb1 fb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsb2 fb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsb3 fb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsb4 fb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsb5 fb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsb6 fb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMsb7 fb vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output chopper, NMOS half: straight on p2b, crossed on p1b
* make size SWITCH=nfet_std L=0.15 RON=2.2k VCH=0:0.5 CORNER=ss_cold
XMna1 fa p2b na vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size SWITCH=nfet_std L=0.15 RON=2.2k VCH=0:0.5 CORNER=ss_cold
XMnb1 fb p2b nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size SWITCH=nfet_std L=0.15 RON=2.2k VCH=0:0.5 CORNER=ss_cold
XMna2 fa p1b nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size SWITCH=nfet_std L=0.15 RON=2.2k VCH=0:0.5 CORNER=ss_cold
XMnb2 fb p1b na vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascodes, 432 um2 each. Their Vgs mismatch is not chopped: through the
* folding node's conductance it sets most of the residual offset (14 uV per mV).
* make size DEV=nfet_01v8 L=4 ID=6.75u GMID=21.3 CORNER=tt
XMca o1a vbnc na vss sky130_fd_pr__nfet_01v8 W=108 L=4 ad=31.32 as=31.32 pd=216.6 ps=216.6
* make size DEV=nfet_01v8 L=4 ID=6.75u GMID=21.3 CORNER=tt
XMcb o1b vbnc nb vss sky130_fd_pr__nfet_01v8 W=108 L=4 ad=31.32 as=31.32 pd=216.6 ps=216.6

* top current sources, gate from the common-mode loop
* make size DEV=pfet_01v8 L=2 ID=6.75u GMID=15.5 CORNER=ss_cold
XMta ta vtop vdd vdd sky130_fd_pr__pfet_01v8 W=27 L=2 ad=7.83 as=7.83 pd=54.58 ps=54.58
* make size DEV=pfet_01v8 L=2 ID=6.75u GMID=15.5 CORNER=ss_cold
XMtb tb vtop vdd vdd sky130_fd_pr__pfet_01v8 W=27 L=2 ad=7.83 as=7.83 pd=54.58 ps=54.58

* Gm4, the ripple-reduction loop's injection pair on the top-source nodes
* Each half has its own tail and the two sources are joined by a poly resistor, so gm4 is set
* mostly by the resistor (about 2 % of the pair's gm) and the pair needs no DC drop for it. The
* two sources above give back exactly the current that the tails take, so the top sources and
* the common-mode loop see none of it.
* make size DEV=nfet_01v8_lvt L=2 ID=1u GMID=20 CORNER=tt
XMga ta vrp ga vss sky130_fd_pr__nfet_01v8_lvt W=4.65 L=2 ad=1.349 as=1.349 pd=9.88 ps=9.88
* make size DEV=nfet_01v8_lvt L=2 ID=1u GMID=20 CORNER=tt
XMgb tb vrn gb vss sky130_fd_pr__nfet_01v8_lvt W=4.65 L=2 ad=1.349 as=1.349 pd=9.88 ps=9.88
XRg ga gb vss sky130_fd_pr__res_high_po W=0.5 L=560
* make size DEV=nfet_01v8 L=16 ID=1u GMID=5.6 CORNER=tt
XMgta ga vbn vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=16 ad=0.363 as=0.363 pd=3.08 ps=3.08
* make size DEV=nfet_01v8 L=16 ID=1u GMID=5.6 CORNER=tt
XMgtb gb vbn vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=16 ad=0.363 as=0.363 pd=3.08 ps=3.08
* The tails read 0.88 uA at their 0.46 V drain, so the sources are trimmed to that.
* make size DEV=pfet_01v8 L=2 ID=0.725u GMID=13 CORNER=tt
XMgsa ta vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2.9 L=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
* make size DEV=pfet_01v8 L=2 ID=0.725u GMID=13 CORNER=tt
XMgsb tb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2.9 L=2 ad=0.841 as=0.841 pd=6.38 ps=6.38

* output chopper, PMOS half: straight on p2, crossed on p1
* make size SWITCH=pfet_lvt L=0.35 RON=8.443k VCH=1.2:1.62 CORNER=ss_cold
XMpa1 ta p2 pa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size SWITCH=pfet_lvt L=0.35 RON=8.443k VCH=1.2:1.62 CORNER=ss_cold
XMpb1 tb p2 pb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size SWITCH=pfet_lvt L=0.35 RON=8.443k VCH=1.2:1.62 CORNER=ss_cold
XMpa2 ta p1 pb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* make size SWITCH=pfet_lvt L=0.35 RON=8.443k VCH=1.2:1.62 CORNER=ss_cold
XMpb2 tb p1 pa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascodes, 216 um2 each for the same reason (7.5 uV per mV)
* make size DEV=pfet_01v8 L=2 ID=6.75u GMID=16.6 CORNER=tt
XMqa o1a vbpc pa vdd sky130_fd_pr__pfet_01v8 W=108 L=2 ad=31.32 as=31.32 pd=216.6 ps=216.6
* make size DEV=pfet_01v8 L=2 ID=6.75u GMID=16.6 CORNER=tt
XMqb o1b vbpc pb vdd sky130_fd_pr__pfet_01v8 W=108 L=2 ad=31.32 as=31.32 pd=216.6 ps=216.6

* second stage
* make size DEV=nfet_01v8 L=1 ID=10u GMID=16.5 CORNER=tt
XMda outp o1a vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* make size DEV=nfet_01v8 L=1 ID=10u GMID=16.5 CORNER=tt
XMdb outn o1b vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* make size DEV=pfet_01v8 L=2 ID=10u GMID=15.5 CORNER=ss_cold
XMla outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.6 ps=80.6
* make size DEV=pfet_01v8 L=2 ID=10u GMID=15.5 CORNER=ss_cold
XMlb outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Miller compensation with nulling resistors
XRza o1a za vss sky130_fd_pr__res_high_po W=1 L=30
XRzb o1b zb vss sky130_fd_pr__res_high_po W=1 L=30
* two units a side, because the kit's rules allow no MIM plate over 40 um
XCca1 outp za sky130_fd_pr__cap_mim_m3_1 W=38 L=38
XCca2 outp za sky130_fd_pr__cap_mim_m3_1 W=38 L=38
XCcb1 outn zb sky130_fd_pr__cap_mim_m3_1 W=38 L=38
XCcb2 outn zb sky130_fd_pr__cap_mim_m3_1 W=38 L=38

.ends ccia_ota
