* ccia_clkgen: non-overlapping two-phase clock for the choppers

.subckt ccia_clkgen clk settle pi1 pi1b pi2 pi2b p1 p1b p2 p2b vdd vss

* input buffer
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XIN1N clk_n clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XIN1P clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XIN2N clk_buf clk_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XIN2P clk_buf clk_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* settle inverter
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSETN settle_n settle vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSETP settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Each side's NOR takes the other side's pre-driver output (pre1, pre2) as
* its feedback, so one phase starts only after the other has passed the
* whole delay and buffer chain. The dead time is that chain's delay.

* phase 1 NOR: clk_n and pre2
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XNOR1NA latch1 clk_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XNOR1NB latch1 pre2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=6.6k VCH=1.42:1.62 CORNER=ss_cold
XNOR1PA nor1_stack clk_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=6.6k VCH=1.42:1.62 CORNER=ss_cold
XNOR1PB latch1 pre2 nor1_stack vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* phase 1 delay
* Long-L inverters into 8 fF MIM loads set most of the dead time (about 5 ns
* at tt). L and the MIM side are chosen so that ff_hot stays above 3 ns and
* ss_cold below 10 ns, also with the kit's low and high capacitor corners.
* make size SWITCH=nfet_std L=2.1 RON=20k VCH=0:0.2 CORNER=ss_cold
XDLY1AN delay1_mid latch1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=2.1 RON=210k VCH=1.42:1.62 CORNER=ss_cold
XDLY1AP delay1_mid latch1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCDLY1A delay1_mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* make size SWITCH=nfet_std L=2.1 RON=20k VCH=0:0.2 CORNER=ss_cold
XDLY1BN delay1 delay1_mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=2.1 RON=210k VCH=1.42:1.62 CORNER=ss_cold
XDLY1BP delay1 delay1_mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCDLY1B delay1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* phase 1 edge sharpener
* The splitter must see a fast edge. Fed straight from the slow delay node,
* the inverter and the pass gate below switch at different levels, which gave
* 1.1 ns of skew between p1 and p1b at ss_cold.
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSHP1AN sharp1_n delay1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSHP1AP sharp1_n delay1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSHP1BN sharp1 sharp1_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSHP1BP sharp1 sharp1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* phase 1 splitter
* The pass gate is always on. It matches the delay of the inverter beside it,
* so both polarities leave with the same number of gate delays.
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSPL1TN split1 vdd sharp1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSPL1TP split1 vss sharp1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSPL1N split1_n sharp1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSPL1P split1_n sharp1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* phase 1 pre-drivers
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XPRE1AN pre1_a split1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XPRE1AP pre1_a split1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XPRE1BN pre1_b split1_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XPRE1BP pre1_b split1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XPRE1CN pre1 pre1_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XPRE1CP pre1 pre1_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XPRE1DN pre1_n pre1_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XPRE1DP pre1_n pre1_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* phase 1 output chopper drivers, 60 fF each
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XDRV1N p1 pre1_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=2.6k VCH=1.42:1.62 CORNER=ss_cold
XDRV1P p1 pre1_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XDRV1BN p1b pre1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=2.6k VCH=1.42:1.62 CORNER=ss_cold
XDRV1BP p1b pre1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1

* phase 1 input chopper drivers, 100 fF each
* pi1 is a NAND with settle_n and pi1b a NOR with settle, so a high settle
* closes every input and feedback chopper gate while p1 keeps running.
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XGATE1PA pi1 pre1_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XGATE1PB pi1 settle_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=500 VCH=0:0.2 CORNER=ss_cold
XGATE1NA pi1 pre1_n nand1_stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=500 VCH=0:0.2 CORNER=ss_cold
XGATE1NB nand1_stack settle_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XGATE1BNA pi1b pre1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XGATE1BNB pi1b settle vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* Wide series pfets keep the rise of pi1b within 0.35 ns of the fall of pi1.
* make size SWITCH=pfet_std L=0.15 RON=1.1k VCH=1.42:1.62 CORNER=ss_cold
XGATE1BPA nor1b_stack pre1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=1.1k VCH=1.42:1.62 CORNER=ss_cold
XGATE1BPB pi1b settle nor1b_stack vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* phase 2 NOR: clk_buf and pre1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XNOR2NA latch2 clk_buf vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XNOR2NB latch2 pre1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=6.6k VCH=1.42:1.62 CORNER=ss_cold
XNOR2PA nor2_stack clk_buf vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=6.6k VCH=1.42:1.62 CORNER=ss_cold
XNOR2PB latch2 pre1 nor2_stack vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* phase 2 delay
* make size SWITCH=nfet_std L=2.1 RON=20k VCH=0:0.2 CORNER=ss_cold
XDLY2AN delay2_mid latch2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=2.1 RON=210k VCH=1.42:1.62 CORNER=ss_cold
XDLY2AP delay2_mid latch2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCDLY2A delay2_mid vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* make size SWITCH=nfet_std L=2.1 RON=20k VCH=0:0.2 CORNER=ss_cold
XDLY2BN delay2 delay2_mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=2.1 RON=210k VCH=1.42:1.62 CORNER=ss_cold
XDLY2BP delay2 delay2_mid vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCDLY2B delay2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* phase 2 edge sharpener
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSHP2AN sharp2_n delay2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSHP2AP sharp2_n delay2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSHP2BN sharp2 sharp2_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSHP2BP sharp2 sharp2_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* phase 2 splitter
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSPL2TN split2 vdd sharp2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSPL2TP split2 vss sharp2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XSPL2N split2_n sharp2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XSPL2P split2_n sharp2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* phase 2 pre-drivers
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XPRE2AN pre2_a split2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XPRE2AP pre2_a split2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=2.4k VCH=0:0.2 CORNER=ss_cold
XPRE2BN pre2_b split2_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* make size SWITCH=pfet_std L=0.15 RON=7.7k VCH=1.42:1.62 CORNER=ss_cold
XPRE2BP pre2_b split2_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XPRE2CN pre2 pre2_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XPRE2CP pre2 pre2_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XPRE2DN pre2_n pre2_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XPRE2DP pre2_n pre2_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* phase 2 output chopper drivers, 60 fF each
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XDRV2N p2 pre2_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=2.6k VCH=1.42:1.62 CORNER=ss_cold
XDRV2P p2 pre2_n vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XDRV2BN p2b pre2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=2.6k VCH=1.42:1.62 CORNER=ss_cold
XDRV2BP p2b pre2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1

* phase 2 input chopper drivers, 100 fF each
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XGATE2PA pi2 pre2_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=3.2k VCH=1.42:1.62 CORNER=ss_cold
XGATE2PB pi2 settle_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=500 VCH=0:0.2 CORNER=ss_cold
XGATE2NA pi2 pre2_n nand2_stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=500 VCH=0:0.2 CORNER=ss_cold
XGATE2NB nand2_stack settle_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XGATE2BNA pi2b pre2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=nfet_std L=0.15 RON=1k VCH=0:0.2 CORNER=ss_cold
XGATE2BNB pi2b settle vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=1.1k VCH=1.42:1.62 CORNER=ss_cold
XGATE2BPA nor2b_stack pre2 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
* make size SWITCH=pfet_std L=0.15 RON=1.1k VCH=1.42:1.62 CORNER=ss_cold
XGATE2BPB pi2b settle nor2b_stack vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

.ends ccia_clkgen
