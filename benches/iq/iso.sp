diomix_iq LO-to-IF isolation: LO only, RF port terminated, both IF pairs
.include cells/diomix_iq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* RF TERMINATION
rsp rfp 0 50
rsn rfn 0 50

* LO SOURCE
* 600 mV peak differential at 4.8 GHz, 50 ohm per side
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
save v(lo2p) v(lo2n) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q)
tran 5p 60n 40n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata iq_iso.txt v(lo2p) v(lo2n) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q)
.endc
.end
