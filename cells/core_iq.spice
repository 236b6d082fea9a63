.subckt core_iq sp sn vbs vgcg g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vss

* CG SINKS
* 1.4 mA each at tt; wide for Vdsat under sp - 50 mV at 1.7x current
xmsp sp vbs vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6
xmsn sn vbs vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6

* COMMON-GATE PAIR
* 1/(gm+gmb) = 51 ohm per side at 1.4 mA, (gm+gmb)/Id about 14
* l=0.165, not 0.15: the minimum length doubles gds at ff and 85 C, which cost 1.2 dB at
* ff_085C_1v62_rclow; 0.18 gives its headroom at the crossing away at ss_085C_1v62_rclow
xm1 xp vgcg sp vss sky130_fd_pr__nfet_01v8 w=80 l=0.165 nf=16 ad=11.6 as=11.6 pd=169.3 ps=169.3
xm2 xn vgcg sn vss sky130_fd_pr__nfet_01v8 w=80 l=0.165 nf=16 ad=11.6 as=11.6 pd=169.3 ps=169.3

* SWITCHES, ONE PHASE A PAIR
* The single quad's 40 um switch: at a commutation two adjacent switches share one side's
* current exactly as the single quad's pair does at its crossing, so Vgs at half current and
* the CG margin that it leaves carry over. The four sources on xp do not argue for less width.
* At 32 um the chain lost 0.12 dB and the CG margin at ss_085C_1v62_rclow fell from 97 to 77 mV,
* and 48 um lost 0.07 dB.
xm0p ifp_i g0 xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm0n ifn_i g0 xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm90p ifp_q g90 xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm90n ifn_q g90 xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm180p ifn_i g180 xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm180n ifp_i g180 xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm270p ifn_q g270 xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm270n ifp_q g270 xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* WIRE ESTIMATES
* xp and xn each strap four switch sources to the CG drain
cw_xp xp vss 10f
cw_xn xn vss 10f
.ends core_iq
