diomix start-up: supply ramp from 0 V with every node at 0 V
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddlo vddlo 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vtramp tramp 0 {tramp}
vcm vcm 0 0.9

* IDLE PORTS
rsp rfp 0 50
rsn rfn 0 50
rlp lop 0 50
rln lon 0 50
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut rfp rfn lop lon ifp ifn vcm 0 vdd vddlo 0 diomix

* REFERENCE GUESS
* Helps the operating point find the running state; without it the op can land in the zero-current state.
.nodeset v(xdut.xrf.xopen.xbias.vn)=0.8 v(xdut.xrf.xopen.xbias.vp)=0.7

.control
save v(xdut.xrf.xopen.xbias.ns) v(ifp) v(ifn) v(vdd) v(tramp)

* operating point at the full supply
op
let ramp = v(tramp)
let ns_op = v(xdut.xrf.xopen.xbias.ns)
echo "ns_op_v = $&ns_op"

* The op vectors stay in the op plot, so the value is carried in a variable.
set ns_op_value = "$&ns_op"

* ramp from zero
let tstop = ramp + 5e-6
let tmax = tstop / 2000
tran $&tmax $&tstop uic
let last = length(time) - 1
let ns_end = v(xdut.xrf.xopen.xbias.ns)[last]
let ifp_end = v(ifp)[last]
let ifn_end = v(ifn)[last]
let ratio = 100 * ns_end / $ns_op_value
let cm_err = 1000 * abs((ifp_end + ifn_end) / 2 - 0.9)
echo "ref_ratio_pct = $&ratio"
echo "cm_err_mv = $&cm_err"
.endc
.end
