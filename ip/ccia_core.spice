* ccia_core: amplifier and its common-mode loop, the drawn block
.include ip/ccia_ota.spice
.include ip/ccia_cmfb.spice

* The common-mode loop is closed outside the core (cmo to cmi) so that a bench can open it.
.subckt ccia_core xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp vrn cmo cmi vdd vss
Xota xp xn outp outn p1 p1b p2 p2b cmi vbp vbn vbnc vbpc vrp vrn vdd vss ccia_ota
Xcmfb outp outn vcm cmo vbn vdd vss ccia_cmfb
.ends ccia_core
