* made-up extraction in the form that signoff extract writes
.subckt ccia_chopper a b c d p1 p1b p2 p2b vdd vss
X0 a p1 c vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
C0 p1 c 0.3f
C1 c p1 0.1f
C2 p1 d 0.4f
C3 p2b a 2e-16
C4 p2b internal_1 5f
.ends
