.subckt lolim vdd vss pd pdb lop lon vblo glp gln

* POWER-DOWN HEADER
* one device for both sides, so its drop cannot skew one side against the other; 1000 um keeps
* the drop near 9 mV at ss_085C, where each 1 % of drop slows the edges by 4 to 6 %
* 20 um fingers rather than 4 um: every drawn finger is a device of its own in the extraction,
* and 250 of them more than doubled the chain's run time for the same figures
* the two MIMs hold the rail through the edge current pulses
xhd vsw pd vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=50 ad=290 as=290 pd=2029 ps=2029
xdc1 vsw vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xdc2 vsw vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* INPUT COUPLING
* bottom plate on the pin, where the 50 ohm source drives it; 14 by 14 um, so that more of the
* LO reaches the first gate at ss_n40C
xcip ap lop sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcin an lon sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* FIRST STAGE
* self-biased at its own trip point by xrf; at ss_n40C that point is in weak inversion
* (a few uA a finger), so the first three stages use 4 um n and 5.6 um p fingers, which give
* more gm for their capacitance there than 1.5 and 4 um fingers
* the n wells sit on vdd, so the header drop adds only a few mV of body bias
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp1p bp ap vsw vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp1n bn an vsw vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56
xrfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=20
xrfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=20

* SECOND STAGE
* equal to the first; still small-signal at ss_n40C
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp2p cp bp vsw vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xp2n cn bn vsw vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56

* THIRD STAGE
* first full-swing output, in the fingers of the first two stages
* one n finger only, which slows the falling dp to the pace of the rising one; with two the
* rising gate led the falling one by 39 ps, so the quad gates crossed 120 mV above mid-swing
* and both switches of a pair shared the current for longer
xn3p dp cp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3p dp cp vsw vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56
xn3n dn cn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3n dn cn vsw vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=3.248 as=3.248 pd=23.56 ps=23.56

* CROSS-COUPLED PAIR
* weak against the third stage, on its full-swing outputs; a longer channel draws more
* crowbar current without freeing the edges
xnxp dn dp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpxp dn dp vsw vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnxn dp dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpxn dp dn vsw vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* sized for the 80 ps edges at ss_085C against the smaller output divider below
xn4p ep dp vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=2.61 as=2.61 pd=21.48 ps=21.48
xp4p ep dp vsw vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xn4n en dn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=6 ad=2.61 as=2.61 pd=21.48 ps=21.48
xp4n en dn vsw vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* OUTPUT COUPLING
* xco over xsh and the switch gates sets the gate swing to about a quarter of the supply;
* the MIM shunt keeps the ratio from following the switch gate capacitance
* the shunt is 7 by 7 um rather than 10 by 10 um, which takes about 0.2 mA off the output
* stage at tt, at the cost of a swing that moves more with the MIM corner (0.40 Vpp at cap low)
xcop glp ep sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
xcon gln en sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
xshp glp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xshn gln vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* GATE BIAS
* 20 kohm against about 0.3 pF: a 6 ns time constant, far longer than the LO period
xrbp glp vblo vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbn gln vblo vss sky130_fd_pr__res_high_po w=0.35 l=20

.ends lolim
