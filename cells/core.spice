.subckt core sp sn vbs vgcg glp gln ifp ifn vss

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

* SWITCHING QUAD
* 6 um2 each; 40 um keeps Vgs at half current low enough that the vblo replica
* holds xp at the crossing above sp + Vdsat(CG) at ss_085C_1v62_rclow, where vblo is
* within 0.12 V of the supply
xm3 ifp glp xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm4 ifn gln xp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm5 ifn glp xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm6 ifp gln xn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
.ends core
