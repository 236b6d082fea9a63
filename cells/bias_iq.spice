.subckt bias_iq vdd vss pd pdb vbs vgcg vblo vblq vbn

xbias vdd vss pd pdb vbs vgcg vblo vbn bias

* QUAD-GATE LEVEL FOR 25 % GATES
* A second switch replica, fed from a copy of the vbn current, sits a quarter of the gate
* swing under vblo, so the IQ gates cross where the single quad's do.
xmqn qd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 19 uA copy of vbn
xmqd qd qd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmqm vblq qd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xmswq vblq vblq xq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq xq vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ trimmed for 112.5 mV at tt with the supply term
xclq vblq vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* SUPPLY TERM
* V_sw/4 scales with vddlo through the lophase MIM divider (101 mV at 1.62 V, 124 mV at 1.98 V),
* while the replica step alone follows the constant-gm reference: it stays near 112 mV over
* the supply and grows about 15 mV from -40 to 85 C. A sink of about (vdd - Vgs)/118 kohm
* taken from the replica gives the offset a supply slope and cancels most of that drift.
* It reads vdd, so it follows V_sw only while vddlo equals vdd.
xmvp vtr pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the branch in power-down
xrv vtr vd vss sky130_fd_pr__res_high_po w=0.35 l=120
xmvd vd vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvs vblq vd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 9 uA at tt

* POWER-DOWN PULLS
xpdqd qd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdvd vd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdlq vblq pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges xclq
.ends bias_iq
