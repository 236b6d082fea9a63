diomix_iq power-down current: pd high, LO and RF running
.include cells/diomix_iq.spice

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
vlop losp 0 sin(0 0.3 4.8g)
vlon losn 0 sin(0 -0.3 4.8g)
rlp losp lo2p 50
rln losn lo2n 50

* IF LOAD
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k

xdut rfp rfn lo2p lo2n ifp_i ifn_i ifp_q ifn_q vcm pd vdd vddlo 0 diomix_iq

.control
save i(vdd) i(vddlo)

* The window holds 48 LO periods at the end of the run.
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
