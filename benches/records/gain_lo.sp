diomix conversion gain against LO amplitude: 2.41 GHz RF, 2.4 GHz LO, 10 MHz IF
.include cells/diomix.spice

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
* lo_diff is the peak differential EMF at lop-lon, half of it a side, 50 ohm per side
.param lo_peak = {lo_diff}
vlop losp 0 sin(0 {lo_peak / 2} 2.4g)
vlon losn 0 sin(0 {-lo_peak / 2} 2.4g)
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
wrdata gain_lo.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
