diomix IF bandwidth: RF tones at 2.41 and 2.55 GHz, 2.4 GHz LO
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* RF SOURCE
* each tone -30 dBm available from 100 ohm differential, 14 mV peak EMF per side
vrfp1 rfsp rfsp2 sin(0 14m 2.41g)
vrfp2 rfsp2 0 sin(0 14m 2.55g)
vrfn1 rfsn rfsn2 sin(0 -14m 2.41g)
vrfn2 rfsn2 0 sin(0 -14m 2.55g)
rsp rfsp rfp 50
rsn rfsn rfn 50

* LO SOURCE
* 600 mV peak differential, 50 ohm per side
vlop losp 0 sin(0 0.3 2.4g)
vlon losn 0 sin(0 -0.3 2.4g)
rlp losp lop 50
rln losn lon 50

* IF LOAD
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut rfp rfn lop lon ifp ifn vcm 0 vdd vddlo 0 diomix

.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 5p 250n 150n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ifbw.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
