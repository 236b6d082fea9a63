.subckt cmfb vdd vss pd pdb ifp ifn vcm vctl vbn

* TAILS
xta ta vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA copy of vbn
xtb tb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA copy of vbn

* INPUT PAIRS
xip x ifp ta vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion, low vgs for tail headroom
xrp y vcm ta vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xin x ifn tb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrn y vcm tb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* PMOS MIRRORS, 16 TO 1
* The 1/16 ratio sets the transconductance low enough for the dominant pole at vctl.
xdx x x vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ 16 fingers of the output unit
xdy y y vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ 16 fingers of the output unit
xox vctl x vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output unit, 1.25 uA
xoy z y vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ output unit, 1.25 uA

* NMOS MIRROR
xdz z z vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, so xoz saturates near 0.1 V
xoz vctl z vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPENSATION
xcc vctl vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF dominant pole

* WIRE ESTIMATES
cw_x x vss 10f
cw_y y vss 10f
cw_ifp ifp vss 5f
cw_ifn ifn vss 5f

.ends
