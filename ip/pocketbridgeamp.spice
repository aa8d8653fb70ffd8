* pocketbridgeamp: chopper instrumentation amplifier, top level: every analog block and the routed
* control logic that drives them
.subckt pocketbridgeamp inp inn outp outn clk range mid rrl rst_n ibias vdd vss
Xanalog inp inn outp outn clk settle hi lo freeze clear ibias vdd vss pocketbridgeamp_analog
* settle, hi, lo, freeze and clear from the routed control logic
Xctrl clk rst_n range mid rrl settle hi lo freeze clear vdd vss ccia_ctrl
.ends pocketbridgeamp

* the analog blocks, run by the control logic's five outputs
.subckt pocketbridgeamp_analog inp inn outp outn clk settle hi lo freeze clear ibias vdd vss
Xbias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd vss ccia_bias
Xclock clk settle pi1 pi1b pi2 pi2b p1 p1b p2 p2b vdd vss ccia_clkgen
Xchin inp inn ap an pi1 pi1b pi2 pi2b vdd vss ccia_chopper
Xcapnet ap an xp xn fp fn hi lo settle vcmi vrb vdd vss ccia_capnet
Xcore xp xn outp outn p1 p1b p2 p2b vcm vbp vbn vbnc vbpc vrp vrn cm cm vdd vss ccia_core
Xchfb outn outp fp fn pi1 pi1b pi2 pi2b vdd vss ccia_chopper
Xrrl outp outn vrp vrn p1 p2 freeze clear vbp vbn vcmi vrb vdd vss ccia_rrl
.ends pocketbridgeamp_analog
