diomix_iq chain: 2.41 GHz RF, 4.8 GHz LO, 10 MHz IF on I and Q
.include cells/diomix_iq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* RF SOURCE
* -30 dBm available from 100 ohm differential, 14 mV peak EMF per side
vrfp rfsp 0 sin(0 14m 2.41g)
vrfn rfsn 0 sin(0 -14m 2.41g)
rsp rfsp rfp 50
rsn rfsn rfn 50

* LO SOURCE
* 600 mV peak differential at twice the switching frequency, 50 ohm per side
vlop losp 0 sin(0 0.3 4.8g)
vlon losn 0 sin(0 -0.3 4.8g)
rlp losp lo2p 50
rln losn lo2n 50

* IF LOADS
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k

xdut rfp rfn lo2p lo2n ifp_i ifn_i ifp_q ifn_q vcm 0 vdd vddlo 0 diomix_iq

.control
save v(rfp) v(rfn) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(vcm) i(vdd) i(vddlo) v(xdut.xrf.xopen.xcore.xp) v(xdut.xrf.xopen.xcore.xn) v(xdut.xrf.xopen.sp) v(xdut.xrf.xopen.sn)
tran 5p 250n 150n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata iq_chain.txt v(rfp) v(rfn) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(vcm) i(vdd) i(vddlo) v(xdut.xrf.xopen.xcore.xp) v(xdut.xrf.xopen.xcore.xn) v(xdut.xrf.xopen.sp) v(xdut.xrf.xopen.sn)
.endc
.end
