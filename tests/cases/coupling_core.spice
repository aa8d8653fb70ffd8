* made-up extraction in the form that signoff extract writes
.subckt ccia_core xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp vrn cmo cmi vdd vss
C0 p1 xp 0.05f
C1 outp xn 0.02f
.ends
