diomix_iq RF part with ideal gates: 2.41 and 2.55 GHz RF, 2.4 GHz quadrature gates
.include cells/diomix_iq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 0.9

* RF SOURCE
* each tone -30 dBm available from 100 ohm differential, 14 mV peak EMF per side;
* the 2.41 GHz tone gives the 10 MHz IF and the 2.55 GHz tone the 150 MHz IF
vrfp1 rfsp rfsp2 sin(0 14m 2.41g)
vrfp2 rfsp2 0 sin(0 14m 2.55g)
vrfn1 rfsn rfsn2 sin(0 -14m 2.41g)
vrfn2 rfsn2 0 sin(0 -14m 2.55g)
rsp rfsp rfp 50
rsn rfsn rfn 50

* QUADRATURE GATES
* 25 % pulses of 0.45 Vpp about vblq with 40 ps edges, so that they sit at vblo -+ 0.225 V
* and adjacent phases cross at vblo. Each pulse is 4 ps wider at vblo than a quarter period,
* an overlap of 4 ps with each neighbour. All four start high, so the operating point has
* every switch on.
egq gq 0 vblq 0 1
vg0 g0 gq pulse(0.3375 -0.1125 86.1667p 40p 40p 268.5p 416.6667p)
vg90 g90 gq pulse(0.3375 -0.1125 190.3333p 40p 40p 268.5p 416.6667p)
vg180 g180 gq pulse(0.3375 -0.1125 294.5p 40p 40p 268.5p 416.6667p)
vg270 g270 gq pulse(0.3375 -0.1125 398.6667p 40p 40p 268.5p 416.6667p)

* IF LOAD
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k

xdut rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn 0 pdb vdd 0 diomix_iq_rf

.control
save v(rfp) v(rfn) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(vcm) i(vdd) v(g0) v(g90) v(vblo) v(xdut.xopen.xcore.xp) v(xdut.xopen.xcore.xn) v(xdut.xopen.sp) v(xdut.xopen.sn)
tran 5p 150n 50n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain_gates.txt v(rfp) v(rfn) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(vcm) i(vdd) v(g0) v(g90) v(vblo) v(xdut.xopen.xcore.xp) v(xdut.xopen.xcore.xn) v(xdut.xopen.sp) v(xdut.xopen.sn)
.endc
.end
