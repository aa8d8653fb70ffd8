* made-up extraction in the form that signoff extract writes
.subckt ccia_capnet ap an xp xn fp fn hi lo settle vcmi vrb vdd vss
C0 settle xp 0.2f
C1 xn settle 0.25f
C2 xp fp 1.9f
C3 xn fp 0.01f
.ends
