.subckt lodiv vddlo vss pd pdb vbn lo2p lo2n ip in qp qn

* TAIL BIAS
* vbn reaches the tail gates through xrbt, so that the LO kick on the tail drains stays off the
* vbn line that the CMFB tails share; xpdt pulls the tail gates down in power-down
xrbt vbn vbt vss sky130_fd_pr__res_high_po w=0.35 l=10
xpdt vbt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCK GATE LEVEL
* A clock device replica at near the pair's current density stands on a 0.3 V drop in xrrep, so
* vck follows the pair's gate-source voltage and the tails keep their drain voltage over the corners.
* xmbm gives five units, because vck charges both input MIMs through xrcp and xrcn after the
* supply ramp; at one unit the tails came up 60 ns late.
xmbn pb vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd pb pb vddlo vddlo sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbm vck pb vddlo vddlo sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
xmrep vck vck rep vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrrep rep vss vss sky130_fd_pr__res_high_po w=1 l=8.5
xcck vck vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* INPUT COUPLING
* bottom plate on the pin; 20 by 20 um against about 0.13 pF of clock gates on each side
xcip ckp lo2p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcin ckn lo2n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrcp ckp vck vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcn ckn vck vss sky130_fd_pr__res_high_po w=0.35 l=20

* MASTER LATCH
* transparent while ckp is high; its data inputs take the slave crossed, the loop's inversion
* Clock pair 12/0.5 um: the kit gives nfet_01v8 a threshold sigma of 3.356 mV um / sqrt(W L)
* times its size factors (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), so 1.52 mV
* for each device and 2.16 mV for the pair offset.
xtm tm vbt vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=18 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ 18 units of vbn, 0.34 mA
xckm1 md ckp tm vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xckm2 mr ckn tm vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xdm1 mn sn md vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xdm2 mp sp md vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xxm1 mn mp mr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xxm2 mp mn mr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xrmp vddlo mp vss sky130_fd_pr__res_high_po w=2 l=6.5
xrmn vddlo mn vss sky130_fd_pr__res_high_po w=2 l=6.5

* SLAVE LATCH
* transparent while ckn is high
xts ts vbt vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=18 ad=20.88 as=20.88 pd=154.44 ps=154.44 $ 18 units of vbn, 0.34 mA
xcks1 sd ckn ts vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xcks2 sr ckp ts vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xds1 sn mp sd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xds2 sp mn sd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xxs1 sn sp sr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xxs2 sp sn sr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xrsp vddlo sp vss sky130_fd_pr__res_high_po w=2 l=6.5
xrsn vddlo sn vss sky130_fd_pr__res_high_po w=2 l=6.5

* CONVERTER HEADER
xhd vsw pd vddlo vddlo sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xdc1 vsw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdc2 vsw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CML TO CMOS
* AC-coupled, self-biased at the trip point by xrf; three inversions, so ip follows mp
* through mn and qp follows sp through sn
* Each output drives two NAND inputs of lophase, about 67 fF, and 10 fF of wire, so the
* second and last stages taper up by about three; at 2/4 um the last stage left ip short of
* the rails and the NANDs never switched.
xcc_ip ip_a mn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf_ip ip_b ip_a vss sky130_fd_pr__res_high_po w=0.35 l=20
xn1_ip ip_b ip_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_ip ip_b ip_a vsw vddlo sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn2_ip ip_c ip_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2_ip ip_c ip_b vsw vddlo sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xn3_ip ip ip_c vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xp3_ip ip ip_c vsw vddlo sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

xcc_in in_a mp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf_in in_b in_a vss sky130_fd_pr__res_high_po w=0.35 l=20
xn1_in in_b in_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_in in_b in_a vsw vddlo sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn2_in in_c in_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2_in in_c in_b vsw vddlo sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xn3_in in in_c vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xp3_in in in_c vsw vddlo sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

xcc_qp qp_a sn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf_qp qp_b qp_a vss sky130_fd_pr__res_high_po w=0.35 l=20
xn1_qp qp_b qp_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_qp qp_b qp_a vsw vddlo sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn2_qp qp_c qp_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2_qp qp_c qp_b vsw vddlo sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xn3_qp qp qp_c vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xp3_qp qp qp_c vsw vddlo sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

xcc_qn qn_a sp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrf_qn qn_b qn_a vss sky130_fd_pr__res_high_po w=0.35 l=20
xn1_qn qn_b qn_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_qn qn_b qn_a vsw vddlo sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xn2_qn qn_c qn_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2_qn qn_c qn_b vsw vddlo sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xn3_qn qn qn_c vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xp3_qn qn qn_c vsw vddlo sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* CROSS-COUPLING
* weak against the second stage, which holds each pair complementary
xnx_ip in_c ip_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_ip in_c ip_c vsw vddlo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnx_in ip_c in_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_in ip_c in_c vsw vddlo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnx_qp qn_c qp_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_qp qn_c qp_c vsw vddlo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnx_qn qp_c qn_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_qn qp_c qn_c vsw vddlo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WIRE ESTIMATES
cw_ckp ckp vss 10f
cw_ckn ckn vss 10f
cw_mp mp vss 5f
cw_mn mn vss 5f
cw_sp sp vss 5f
cw_sn sn vss 5f
cw_vsw vsw vss 20f
cw_vck vck vss 5f
cw_ip_a ip_a vss 2f
cw_ip_c ip_c vss 2f
cw_in_a in_a vss 2f
cw_in_c in_c vss 2f
cw_qp_a qp_a vss 2f
cw_qp_c qp_c vss 2f
cw_qn_a qn_a vss 2f
cw_qn_c qn_c vss 2f

.ends lodiv
