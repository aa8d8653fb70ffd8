* ccia_chopper: low-Vt transmission-gate chopper, straight on p1 and crossed on p2

.subckt ccia_chopper a b c d p1 p1b p2 p2b vdd vss

* The four gates are identical and drawn the same way round (drain on a/b,
* source on c/d), so c and d each see one p1 gate and one p2 gate and the
* clock coupling into them matches.
* Every instance is one drawn finger (layout/ccia_chopper.py). We keep one
* finger per device because the kit's width bins raise the resistance of a
* folded gate: the same total width read 960 Ohm in 2 fingers, 1044 Ohm in 4
* and 1160 Ohm in 8 at ss_cold, against 946 Ohm in one.
* Junction areas are the drawn ones. Each c or d strip is shared by two
* fingers, so the source side carries half of it.
* At ss_cold the two low thresholds add up to about 1.5 V, so the worst point
* is near 0.87 V, where both devices are barely on. That point sets W.
* The PMOS halves use L = 0.35 because the kit has no pfet_01v8_lvt model
* below that length.

* straight, a to c
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XN1 a p1 c vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=10.08 as=5.04 pd=33.26 ps=16.63 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XP1 a p1b c vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=10.32 as=5.16 pd=48.86 ps=24.43 nf=1

* straight, b to d
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XN2 b p1 d vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=10.08 as=5.04 pd=33.26 ps=16.63 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XP2 b p1b d vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=10.32 as=5.16 pd=48.86 ps=24.43 nf=1

* crossed, a to d
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XN3 a p2 d vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=10.08 as=5.04 pd=33.26 ps=16.63 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XP3 a p2b d vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=10.32 as=5.16 pd=48.86 ps=24.43 nf=1

* crossed, b to c
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XN4 b p2 c vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=10.08 as=5.04 pd=33.26 ps=16.63 nf=1
* make size SWITCH=tg_lvt L=0.15 RON=1.2k VCH=0.3:1.3 CORNER=ss_cold RATIO=1.5
XP4 b p2b c vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=10.32 as=5.16 pd=48.86 ps=24.43 nf=1

.ends ccia_chopper
