.subckt core sp sn vgcg glp gln ifp ifn vss

* COMMON-GATE PAIR
* 1/(gm+gmb) = 50 ohm per side at 1.6 mA, gm/Id about 12, short L for fT
xm1 xp vgcg sp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=169.3 ps=169.3
xm2 xn vgcg sn vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=169.3 ps=169.3

* SWITCHING QUAD
* 3 um2 each for offset, small gate load for the limiter
xm3 ifp glp xp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xm4 ifn gln xp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xm5 ifn glp xn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
xm6 ifp gln xn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* WIRE ESTIMATES
cw_xp xp vss 10f
cw_xn xn vss 10f
.ends core
