diomix LO-to-IF isolation: LO only, RF port terminated
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* RF TERMINATION
rsp rfp 0 50
rsn rfn 0 50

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
save v(lop) v(lon) v(ifp) v(ifn)
tran 5p 60n 40n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata iso.txt v(lop) v(lon) v(ifp) v(ifn)
.endc
.end
