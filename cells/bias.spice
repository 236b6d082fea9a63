.subckt bias vdd vss pd pdb vbs vgcg vblo vbn

* POWER-DOWN INVERTER
* drives the switch gates on pdb in every block within a few ns
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* CONSTANT-GM REFERENCE
* K = 4 beta multiplier, 19 uA a branch at tt; gm of the unit device follows 1/rs.
* The loop turns a threshold offset of xmna into a current error of 1.6 to 2.2 %/mV (each xmnb
* unit a quarter of that), so both pairs are drawn large (16 and 160 um2); rs is wide to quiet
* its head mismatch.
* The NMOS pair runs at W/L = 16 in moderate inversion, which holds the current down at the
* low-resistor corners. At 8/2 um the CG current rose 10 % at ff_085C_1v62_rclow and the
* chain lost 0.5 dB there.
xmna vn vn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmnb1 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmnb2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmnb3 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmnb4 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrs ns vss vss sky130_fd_pr__res_high_po w=2.82 l=25.8
xmpa vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xmpb vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28

* START-UP
* weak pull-up lifts su while vn is low, so xmsu3 pulls vp down; the running reference turns it off again
* Its gate is on pd, so that it draws nothing into su while power-down holds su low.
xmsu1 su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsu2 su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsu3 vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SINK MIRROR
* 100 uA into a 1/16 replica of each core sink, in the sinks' own 5/0.5 um fingers
xmps1 vbs vp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=40 ad=58 as=58 pd=423.2 ps=423.2
xmps2 vbs vp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 nf=40 ad=58 as=58 pd=423.2 ps=423.2
xmsd vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* CG GATE
* CG replica at the CG's current density (80 uA in 4 um) over rsp; sp sits at I * rsp
xmpg1 vgcg vp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xmpg2 vgcg vp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xmcgr vgcg vgcg spr vss sky130_fd_pr__nfet_01v8 w=4 l=0.165 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp spr vss vss sky130_fd_pr__res_high_po w=1.41 l=13.1
xcg vgcg vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* QUAD GATE BIAS
* switch replica at 80 uA in 4 um over rx. vblo is kept no higher than the CG margin needs,
* because every 30 mV more costs up to 0.13 dB of chain gain.
* At ss_085C_1v62_rclow xmpl sits in triode and vblo stops about 0.13 V under the supply.
xmpl1 vblo vp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xmpl2 vblo vp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56
xmswr vblo vblo xr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrx xr vss vss sky130_fd_pr__res_high_po w=1.41 l=29.4
xcl vblo vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* DDA TAIL BIAS
* every PMOS mirror is 5/2 um fingers, so the ratios hold over the supply
xmpn vbn vp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xmnn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN PULLS
* With vp at vdd every PMOS mirror is off, so the pulls to vss fight nothing.
xpdvp vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdsu su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up held off
xpdbs vbs pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdcg vgcg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges xcg
xpdlo vblo pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges xcl
xpdbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias
