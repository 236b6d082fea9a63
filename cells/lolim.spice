.subckt lolim vdd vss pd pdb lop lon vblo glp gln

* INPUT COUPLING
* bottom plate on the pin, where the 50 ohm source drives it
xcip ap lop sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin an lon sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FIRST STAGE
* self-biased at its own trip point by xrf; as wide as the second stage, because at ss_n40C
* its gain at 2.4 GHz falls below one into a larger load
* every inverter is built of 1.5 um n and 4 um p fingers, so the trip points track
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=20
xrfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=20

* SECOND STAGE
* fanout one, still small-signal at the slow corners
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* THIRD STAGE
* fanout 2; its output is the first to swing rail to rail
xn3p dp cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32
xp3p dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xn3n dn cn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32
xp3n dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* CROSS-COUPLED PAIR
* a quarter of the third stage, on its full-swing outputs; on the small-signal second stage
* a latch of this size held its state at ss_n40C
xnxp dn dp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpxp dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxn dp dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpxn dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* fanout about 2; drives the coupling capacitor in series with the gate node, about 0.1 pF
* p over n is 3.4 here, not 2.7, to even the rise against the fall at ss_085C
xn4p ep dp vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=7 ad=3.045 as=3.045 pd=25.06 ps=25.06
xp4p ep dp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22
xn4n en dn vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=7 ad=3.045 as=3.045 pd=25.06 ps=25.06
xp4n en dn vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22

* OUTPUT COUPLING
* xco over xsh and the switch gates sets the gate swing to about a quarter of the supply;
* the MIM shunt keeps the ratio from following the switch gate capacitance
xcop glp ep sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcon gln en sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xshp glp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xshn gln vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* GATE BIAS
* 20 kohm against about 0.4 pF: an 8 ns time constant, far longer than the LO period
xrbp glp vblo vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbn gln vblo vss sky130_fd_pr__res_high_po w=0.35 l=20

* WIRE ESTIMATES
cw_ep ep vss 5f
cw_en en vss 5f
.ends lolim
