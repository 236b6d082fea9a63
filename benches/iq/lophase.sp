diomix_iq phase gates in place: pulse widths, overlap, edges, swing, vblq and current, LO only
.include cells/diomix_iq.spice

* SUPPLIES
* the divider and the phase gates each on a source of their own, so that each current is read
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vddlo_div vddlo_div 0 {vdd}
vcm vcm 0 0.9

* LO SOURCE
* 600 mV peak differential at 4.8 GHz, 50 ohm per side
vlop losp 0 sin(0 0.3 4.8g)
vlon losn 0 sin(0 -0.3 4.8g)
rlp losp lo2p 50
rln losn lo2n 50

* RF TERMINATION AND IF LOADS
rsp rfp 0 50
rsn rfn 0 50
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k

xrf rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn 0 pdb vdd 0 diomix_iq_rf
xlo vddlo_div vddlo 0 0 pdb vbn vblq lo2p lo2n g0 g90 g180 g270 diomix_iq_lo

.control
save v(g0) v(g90) v(g180) v(g270) v(vblo) v(vblq) i(vddlo) i(vddlo_div) v(xlo.ip) v(xlo.qp) v(xlo.xdiv.mp) v(xlo.xdiv.mn)
tran 1p 60n 0 2p
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lophase.txt v(g0) v(g90) v(g180) v(g270) v(vblo) v(vblq) i(vddlo)
meas tran idiv avg i(vddlo_div) from=55n to=60n
let div_ma = -1e3 * idiv
echo "divider_ma = $&div_ma"
wrdata lodiv_nodes.txt v(xlo.ip) v(xlo.qp) v(xlo.xdiv.mp) v(xlo.xdiv.mn)
.endc
.end
