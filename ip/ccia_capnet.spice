* ccia_capnet: written by ip/gen_capnet.py, edit the script and rerun it
.subckt ccia_capnet ap an xp xn fp fn hi lo settle vcmi vrb vdd vss

* Every unit is its own instance so that each draws its own mismatch.
* The bottom plate (c1, metal3) faces the choppers and the range
* switches, the top plate (c0, capm) faces xp/xn.

* input capacitors, p side
XCinp0 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp1 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp2 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp3 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp4 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp5 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp6 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp7 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp8 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp9 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp10 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp11 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp12 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp13 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp14 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp15 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp16 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp17 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp18 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp19 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp20 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp21 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp22 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp23 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp24 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp25 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp26 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp27 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp28 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp29 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp30 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp31 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp32 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp33 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp34 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp35 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp36 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp37 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp38 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp39 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp40 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp41 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp42 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp43 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp44 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp45 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp46 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp47 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp48 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp49 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp50 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp51 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp52 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp53 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp54 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp55 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp56 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp57 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp58 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp59 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp60 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp61 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp62 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp63 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp64 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp65 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp66 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp67 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp68 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp69 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp70 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp71 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp72 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp73 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp74 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp75 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp76 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp77 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp78 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp79 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp80 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp81 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp82 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp83 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp84 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp85 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp86 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp87 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp88 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp89 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp90 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp91 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp92 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp93 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp94 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp95 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp96 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp97 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp98 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinp99 xp ap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715

* fixed feedback capacitor, p side
XCfbp0 xp fp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715

* range groups, p side
* Each gate keeps 1.2 kOhm for nine units, so every group settles its
* charge with the same time constant. Open groups are parked on vss, not
* vcm: the off lvt gates to fp leak up to a microamp at ff_hot, which
* pulled the vcm divider and with it the output common mode to the rail.
XCswap0 xp sap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswap1 xp sap sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
* make size SWITCH=tg_lvt L=0.15 RON=5.4k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsanp sap hib fp vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=5.4k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsapp sap hi fp vdd sky130_fd_pr__pfet_01v8_lvt W=5.25 L=0.35 ad=1.522 as=1.522 pd=11.08 ps=11.08 nf=1
* make size SWITCH=nfet_std L=0.15 RON=870 VCH=0:0.1 CORNER=ss_cold
XMparkap sap hi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCswbp0 xp sbp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbp1 xp sbp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbp2 xp sbp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbp3 xp sbp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbp4 xp sbp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbp5 xp sbp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbp6 xp sbp sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
* make size SWITCH=tg_lvt L=0.15 RON=1.543k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsbnp sbp lo fp vss sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=1.543k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsbpp sbp lob fp vdd sky130_fd_pr__pfet_01v8_lvt W=19 L=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=870 VCH=0:0.1 CORNER=ss_cold
XMparkbp sbp lob vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* reset and Rb, p side
* The reset switch is a standard nfet_01v8. At vcmi it still has 1.4 V
* of gate drive, and when off it leaks less onto xp than the lvt device.
* Rb gets its gate from a 300-finger replica in ccia_bias, so its
* forward current is 1/300 of the replica current at every corner.
* make size SWITCH=nfet_std L=0.15 RON=400k VCH=0.15:0.8 CORNER=ss_cold
XMrstp xp settle vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size DEV=nfet_01v8 L=4 ID=12p GMID=26.48 CORNER=tt
XMrbp xp vrb vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* input capacitors, n side
XCinn0 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn1 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn2 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn3 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn4 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn5 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn6 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn7 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn8 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn9 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn10 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn11 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn12 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn13 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn14 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn15 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn16 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn17 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn18 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn19 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn20 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn21 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn22 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn23 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn24 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn25 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn26 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn27 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn28 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn29 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn30 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn31 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn32 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn33 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn34 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn35 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn36 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn37 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn38 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn39 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn40 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn41 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn42 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn43 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn44 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn45 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn46 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn47 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn48 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn49 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn50 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn51 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn52 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn53 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn54 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn55 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn56 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn57 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn58 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn59 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn60 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn61 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn62 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn63 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn64 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn65 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn66 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn67 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn68 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn69 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn70 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn71 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn72 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn73 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn74 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn75 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn76 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn77 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn78 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn79 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn80 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn81 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn82 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn83 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn84 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn85 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn86 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn87 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn88 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn89 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn90 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn91 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn92 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn93 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn94 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn95 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn96 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn97 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn98 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCinn99 xn an sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715

* fixed feedback capacitor, n side
XCfbn0 xn fn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715

* range groups, n side
XCswan0 xn san sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswan1 xn san sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
* make size SWITCH=tg_lvt L=0.15 RON=5.4k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsann san hib fn vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=5.4k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsapn san hi fn vdd sky130_fd_pr__pfet_01v8_lvt W=5.25 L=0.35 ad=1.522 as=1.522 pd=11.08 ps=11.08 nf=1
* make size SWITCH=nfet_std L=0.15 RON=870 VCH=0:0.1 CORNER=ss_cold
XMparkan san hi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCswbn0 xn sbn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbn1 xn sbn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbn2 xn sbn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbn3 xn sbn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbn4 xn sbn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbn5 xn sbn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
XCswbn6 xn sbn sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715
* make size SWITCH=tg_lvt L=0.15 RON=1.543k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsbnn sbn lo fn vss sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=1.543k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XMsbpn sbn lob fn vdd sky130_fd_pr__pfet_01v8_lvt W=19 L=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=870 VCH=0:0.1 CORNER=ss_cold
XMparkbn sbn lob vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* reset and Rb, n side
* make size SWITCH=nfet_std L=0.15 RON=400k VCH=0.15:0.8 CORNER=ss_cold
XMrstn xn settle vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size DEV=nfet_01v8 L=4 ID=12p GMID=26.48 CORNER=tt
XMrbn xn vrb vcmi vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* complements of hi and lo
* make size DEV=pfet_01v8 L=0.15 ID=10u GMID=7.2 CORNER=tt
XMinvhibp hib hi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=nfet_01v8 L=0.15 ID=10u GMID=5 CORNER=tt
XMinvhibn hib hi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size DEV=pfet_01v8 L=0.15 ID=10u GMID=7.2 CORNER=tt
XMinvlobp lob lo vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=nfet_01v8 L=0.15 ID=10u GMID=5 CORNER=tt
XMinvlobn lob lo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends ccia_capnet
