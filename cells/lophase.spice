.subckt lophase vddlo vss pd pdb ip in qp qn vblq g0 g90 g180 g270

* POWER-DOWN HEADER
* one header for the four slices, so that its drop is common to every phase; sized as the
* limiter's, with the two MIMs holding the rail through the edge current pulses
xhd vsw pd vddlo vddlo sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=50 ad=290 as=290 pd=2029 ps=2029
xdc1 vsw vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xdc2 vsw vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* PHASE SLICES
* four equal slices, each a NAND of two adjacent quadrature inputs and one driver; g0 is
* ip and qn, g90 qp and ip, g180 in and qp, g270 qn and in. The input that starts the pulse
* (lead) sits at the top of the stack and the one that ends it (trail) at the bottom, so
* every input drives one lead and one trail position and all four are loaded alike.
* The trail PMOS and the driver NMOS end a pulse about 5 ps after the next one starts at
* tt (3 ps at ss_085C_1v62), so adjacent phases overlap at vblo and never leave a gap.
* The bottom NMOS is well over the top one because the stack sets how much the rise slows at
* ss_085C_1v62 against tt; with both at 12 um the overlap there came to 1 ps. The top NMOS
* sets the overlap on the divider's own edges: 4.6 ps at tt at 8.5 um, 9 ps at 9 um and a
* 6 ps gap at 6 um.
* The lead PMOS only holds the NAND output high while the lead input is low, so it is
* small; at the trail PMOS's size it fights the stack on every rise, and the overlap at
* ss_085C_1v62 then falls 1 to 2 ps further below tt's.

* SLICE 0
xna0 n0 ip s0 vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=18.16 ps=18.16
xnb0 s0 qn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpa0 n0 ip vsw vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb0 n0 qn vsw vddlo sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=54.32 ps=54.32
xdn0 e0 n0 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
xdp0 e0 n0 vsw vddlo sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
* output coupling over shunt, switch gates and wire (about 105 fF) sets the swing near a quarter
* of vddlo; the shunt is smaller than the limiter's, so that the driver sees about 40 fF
* through xco and the edges stay within 70 ps at ss_085C_1v62
* 10 kohm rather than the limiter's 20 kohm settles the gate bias in under 20 ns; the off level
* still moves only about 6 mV over the 312 ps between pulses
xco0 g0 e0 sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
xsh0 g0 vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xrb0 g0 vblq vss sky130_fd_pr__res_high_po w=0.35 l=10
cw_n0 n0 vss 3f
cw_e0 e0 vss 5f

* SLICE 90
xna90 n90 qp s90 vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=18.16 ps=18.16
xnb90 s90 ip vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpa90 n90 qp vsw vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb90 n90 ip vsw vddlo sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=54.32 ps=54.32
xdn90 e90 n90 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
xdp90 e90 n90 vsw vddlo sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xco90 g90 e90 sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
xsh90 g90 vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xrb90 g90 vblq vss sky130_fd_pr__res_high_po w=0.35 l=10
cw_n90 n90 vss 3f
cw_e90 e90 vss 5f

* SLICE 180
xna180 n180 in s180 vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=18.16 ps=18.16
xnb180 s180 qp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpa180 n180 in vsw vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb180 n180 qp vsw vddlo sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=54.32 ps=54.32
xdn180 e180 n180 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
xdp180 e180 n180 vsw vddlo sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xco180 g180 e180 sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
xsh180 g180 vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xrb180 g180 vblq vss sky130_fd_pr__res_high_po w=0.35 l=10
cw_n180 n180 vss 3f
cw_e180 e180 vss 5f

* SLICE 270
xna270 n270 qn s270 vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=18.16 ps=18.16
xnb270 s270 in vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpa270 n270 qn vsw vddlo sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb270 n270 in vsw vddlo sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=54.32 ps=54.32
xdn270 e270 n270 vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
xdp270 e270 n270 vsw vddlo sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xco270 g270 e270 sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75
xsh270 g270 vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xrb270 g270 vblq vss sky130_fd_pr__res_high_po w=0.35 l=10
cw_n270 n270 vss 3f
cw_e270 e270 vss 5f

.ends lophase
