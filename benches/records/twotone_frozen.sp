diomix two-tone at a frozen LO phase: RF tones at 2.410 and 2.412 GHz, quad gates held by DC
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 0.9

* RF SOURCE
* pin_dbm is the available power of each tone from 100 ohm differential
.param level = {pin_dbm}
.param emf = {sqrt(0.8 * pwr(10, level / 10)) / 2}
vrfp1 rfsp rfsp2 sin(0 {emf} 2.41g)
vrfp2 rfsp2 0 sin(0 {emf} 2.412g)
vrfn1 rfsn rfsn2 sin(0 {-emf} 2.41g)
vrfn2 rfsn2 0 sin(0 {-emf} 2.412g)
rsp rfsp rfp 50
rsn rfsn rfn 50

* FROZEN LO PHASE
* glp on and gln off at vblo +- 0.225 V, half of the 0.45 Vpp limiter swing at tt; the
* products stay at RF and are read on the IF pins, where fundamentals and products see one load
egate gmid 0 vblo 0 1
vhigh glp gmid 0.225
vlow gln gmid -0.225

* IF LOAD
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut rfp rfn glp gln ifp ifn vcm vblo 0 pdb vdd 0 diomix_rf

.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 5p 650n 150n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata twotone_frozen.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
