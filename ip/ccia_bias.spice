* ccia_bias: amplifier gate biases, vcmi, vcm and vrb from the 5 uA bench current
.subckt ccia_bias ibias vbp vbn vbnc vbpc vcmi vcm vrb vdd vss

* Every branch is mirrored from the bench current, so the block starts from a
* supply ramp without a start-up circuit. The replicas copy the device type, L
* and current density of the devices they bias in ccia_ota.

* reference diode, a quarter of a folding sink plus a trim so it carries 3.25 of 5 uA
* make size DEV=nfet_01v8 L=16 ID=3.25u GMID=5.6 CORNER=tt
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* make size DEV=nfet_01v8 L=16 ID=1.75u GMID=5.7 CORNER=tt
XMtrim ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2.24 L=16 ad=0.65 as=0.65 pd=5.06 ps=5.06 nf=1

* vbn is the reference gate itself, joined through a short poly link
XRlink ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=1

* vbp, one PMOS unit at 2 uA
* make size DEV=pfet_01v8 L=2 ID=2u GMID=13 CORNER=tt
XMvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* make size DEV=nfet_01v8 L=16 ID=2u GMID=5.6 CORNER=tt
XMvbps vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=2.46 L=16 ad=0.713 as=0.713 pd=5.5 ps=5.5 nf=1

* vbnc, cascode replica at 0.0625 uA/um standing on the folding-node resistor
* make size DEV=pfet_01v8 L=2 ID=1u GMID=13 CORNER=tt
XMvbncs vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* make size DEV=nfet_01v8 L=4 ID=1u GMID=21.3 CORNER=tt
XMvbncr vbnc vbnc fold vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XRfold fold vss vss sky130_fd_pr__res_high_po w=0.35 l=380

* vbpc, PMOS cascode replica below the top-source resistor
* At ss_cold vbpc wants to sit near 50 mV, so the sink drops into triode and
* the replica runs at a little less than 1 uA. That raises vbpc slightly and
* still leaves the top sources about 0.23 V.
* make size DEV=nfet_01v8 L=16 ID=1u GMID=5.6 CORNER=tt
XMvbpcs vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=1.23 L=16 ad=0.357 as=0.357 pd=3.04 ps=3.04 nf=1
* make size DEV=pfet_01v8 L=2 ID=1u GMID=16.6 CORNER=tt
XMvbpcr vbpc vbpc top vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XRtop vdd top vss sky130_fd_pr__res_high_po w=0.35 l=380

* vcmi, one finger of the input pair at the pair's density
* The n-well is tied to the source, as in the pair, and the source sits one
* tail margin below vdd.
* make size DEV=nfet_01v8 L=16 ID=2u GMID=5.6 CORNER=tt
XMcmis vcmi vbn vss vss sky130_fd_pr__nfet_01v8 W=2.46 L=16 ad=0.713 as=0.713 pd=5.5 ps=5.5 nf=1
* make size DEV=pfet_01v8 L=1 ID=2u GMID=16.2 CORNER=tt
XMcmir vcmi vcmi tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
XRtail vdd tail vss sky130_fd_pr__res_high_po w=0.35 l=130

* vrb, replica of the Rb pseudo-resistor
* The stack of twelve long PMOS gives about 4 nA. The diode is 300 fingers of
* the Rb device with its source on vcmi, so each Rb device carries a forward
* current near 12 pA, which puts it between 1.5 and 3.5 GOhm.
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb1 rb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb2 rb2 vbp rb1 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb3 rb3 vbp rb2 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb4 rb4 vbp rb3 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb5 rb5 vbp rb4 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb6 rb6 vbp rb5 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb7 rb7 vbp rb6 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb8 rb8 vbp rb7 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb9 rb9 vbp rb8 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb10 rb10 vbp rb9 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb11 rb11 vbp rb10 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=pfet_01v8 L=20 ID=4n GMID=16.8 CORNER=tt
XMrb12 vrb vbp rb11 vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* make size DEV=nfet_01v8 L=4 ID=4n GMID=26.46 CORNER=tt
XMrbr vrb vrb vcmi vss sky130_fd_pr__nfet_01v8 W=126 L=4 ad=36.54 as=36.54 pd=252.58 ps=252.58 nf=300

* vcm divider, ten matched segments a side
XRcm1 vdd cm1 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm2 cm1 cm2 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm3 cm2 cm3 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm4 cm3 cm4 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm5 cm4 cm5 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm6 cm5 cm6 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm7 cm6 cm7 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm8 cm7 cm8 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm9 cm8 cm9 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm10 cm9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm11 vcm cm11 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm12 cm11 cm12 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm13 cm12 cm13 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm14 cm13 cm14 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm15 cm14 cm15 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm16 cm15 cm16 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm17 cm16 cm17 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm18 cm17 cm18 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm19 cm18 cm19 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRcm20 cm19 vss vss sky130_fd_pr__res_high_po w=0.35 l=90

* vcm decoupling, bottom plates on vss
XCcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ends ccia_bias
