diomix power-down current: pd high, LO and RF running
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9
vpd pd 0 {vdd}

* RF SOURCE
vrfp rfsp 0 sin(0 14m 2.41g)
vrfn rfsn 0 sin(0 -14m 2.41g)
rsp rfsp rfp 50
rsn rfsn rfn 50

* LO SOURCE
vlop losp 0 sin(0 0.3 2.4g)
vlon losn 0 sin(0 -0.3 2.4g)
rlp losp lop 50
rln losn lon 50

* IF LOAD
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut rfp rfn lop lon ifp ifn vcm pd vdd vddlo 0 diomix

.control
save i(vdd) i(vddlo)

* The window holds 24 LO periods at the end of the run.
tran 5p 30n
meas tran ivdd avg i(vdd) from=20n to=30n
meas tran ivddlo avg i(vddlo) from=20n to=30n
let pd_vdd = -1e6 * ivdd
let pd_vddlo = -1e6 * ivddlo
let pd_total = pd_vdd + pd_vddlo
echo "pd_vdd_ua = $&pd_vdd"
echo "pd_vddlo_ua = $&pd_vddlo"
echo "pd_ua = $&pd_total"
.endc
.end
