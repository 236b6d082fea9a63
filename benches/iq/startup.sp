diomix_iq start-up: supply ramp from 0 V with every node at 0 V, vddlo held at 0 V
.include cells/diomix_iq.spice

* SUPPLIES
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* The LO path stays unpowered: with no LO the divider free-runs and holds the time step
* at a few ps for the whole ramp. The figures are the bias reference and the IF common modes.
vddlo vddlo 0 0
vtramp tramp 0 {tramp}
vcm vcm 0 0.9

* IDLE PORTS
rsp rfp 0 50
rsn rfn 0 50
rlp lo2p 0 50
rln lo2n 0 50
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k

xdut rfp rfn lo2p lo2n ifp_i ifn_i ifp_q ifn_q vcm 0 vdd vddlo 0 diomix_iq

* REFERENCE GUESS
* Helps the operating point find the running state; without it the op can land in the zero-current state.
.nodeset v(xdut.xrf.xopen.xbias.xbias.vn)=0.8 v(xdut.xrf.xopen.xbias.xbias.vp)=0.7

.control
save v(xdut.xrf.xopen.xbias.xbias.ns) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(vdd) v(tramp)

* operating point at the full supply
op
let ramp = v(tramp)
let ns_op = v(xdut.xrf.xopen.xbias.xbias.ns)
echo "ns_op_v = $&ns_op"

* The op vectors stay in the op plot, so the value is carried in a variable.
set ns_op_value = "$&ns_op"

* ramp from zero
let tstop = ramp + 5e-6
let tmax = tstop / 2000
tran $&tmax $&tstop uic
let last = length(time) - 1
let ns_end = v(xdut.xrf.xopen.xbias.xbias.ns)[last]
let cm_i_end = (v(ifp_i)[last] + v(ifn_i)[last]) / 2
let cm_q_end = (v(ifp_q)[last] + v(ifn_q)[last]) / 2
let ratio = 100 * ns_end / $ns_op_value
let cm_err_i = 1000 * abs(cm_i_end - 0.9)
let cm_err_q = 1000 * abs(cm_q_end - 0.9)
let cm_err = cm_err_i
if cm_err_q > cm_err_i
  let cm_err = cm_err_q
end
echo "cm_err_i_mv = $&cm_err_i"
echo "cm_err_q_mv = $&cm_err_q"
echo "ref_ratio_pct = $&ratio"
echo "cm_err_mv = $&cm_err"
.endc
.end
