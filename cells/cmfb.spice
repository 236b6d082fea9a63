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

* POWER-DOWN
* vctl at vdd turns the loads off; the tails are off through vbn
xpdct vctl pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE TIMER
* tm charges through xrt once pd falls, and pre stays high until tm crosses the first trip point.
* xtmp cuts the resistor off in power-down, where xtmn holds tm low.
xtmp tr pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt tr tm vss sky130_fd_pr__res_high_po w=0.35 l=440 $ about 440 kohm
xct tm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF
xtmn tm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xti1n tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, tm crosses slowly
xti1p tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti2n tmd tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xti2p tmd tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre = nor(tmd, pd), preb its inverse
xnr1p nr tmd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr2p pre pd nr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr1n pre tmd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr2n pre pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpin preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpip preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE LEVEL
* One finger of the load PMOS, diode-connected, carries a vbn copy scaled to one tenth of a
* load side's current. The sink gate is switched rather than its drain, so no switch drop moves vpre.
xpgon vbp pre vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgof vbp preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xprs vpre vbp vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ eight tail units
xpru vpre vpre vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one load finger

* PRECHARGE SWITCH
xprc vctl pre vpre vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
