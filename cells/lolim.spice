.subckt lolim vdd vss lop lon vblo glp gln

* INPUT COUPLING
* bottom plate on the pin, where the 50 ohm source drives it
xcip ap lop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin an lon sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FIRST STAGE
* self-biased at its own trip point by rf; small, because it idles in its class-A region
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=20
xrfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=20

* SECOND STAGE
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSS-COUPLED PAIR
* a quarter of the second stage; pulls the two sides into antiphase and the crossing to mid-supply
xnxp cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xpxp cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnxn cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.68 ps=1.68
xpxn cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* THIRD STAGE
xn3p dp cp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3p dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
xn3n dn cn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3n dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16

* OUTPUT STAGE
* drives the coupling capacitor in series with the gate node, about 0.1 pF
xn4p ep dp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp4p ep dp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
xn4n en dn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp4n en dn vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

* OUTPUT COUPLING
* xco over xsh and the switch gates sets the gate swing to about a quarter of the supply;
* the MIM shunt keeps the ratio from following the switch gate capacitance
xcop glp ep sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcon gln en sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xshp glp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xshn gln vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* GATE BIAS
* 20 kohm against about 0.4 pF: an 8 ns time constant, far below the LO
xrbp glp vblo vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbn gln vblo vss sky130_fd_pr__res_high_po w=0.35 l=20

* WIRE ESTIMATES
cw_ep ep vss 5f
cw_en en vss 5f
.ends lolim
