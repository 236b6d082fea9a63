diomix_iq wake-up: pd falls with the supply steady, the LO off and vddlo held at 0 V
.include cells/diomix_iq.spice

.param tfall = 1u
.param trun = 40u

* SUPPLIES
vdd vdd 0 {vdd}
* The LO path stays unpowered: with no LO the divider free-runs and holds the time step
* at a few ps for the whole run. The figures are the bias reference and the IF common modes.
vddlo vddlo 0 0
vcm vcm 0 0.9

* POWER-DOWN PIN
* The dc value gives the running operating point; the transient starts powered down.
vpd pd 0 dc 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 2n} 0)
vtfall tfall 0 {tfall}
vtrun trun 0 {trun}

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

xdut rfp rfn lo2p lo2n ifp_i ifn_i ifp_q ifn_q vcm pd vdd vddlo 0 diomix_iq

* REFERENCE GUESS
.nodeset v(xdut.xrf.xopen.xbias.xbias.vn)=0.8 v(xdut.xrf.xopen.xbias.xbias.vp)=0.7

.control
save v(xdut.xrf.xopen.xbias.xbias.ns) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(vcm) v(tfall) v(trun)

* running reference level, a check on the settled state
op
let ns_op = v(xdut.xrf.xopen.xbias.xbias.ns)
let fall = v(tfall)
let run = v(trun)
set ns_op_value = "$&ns_op"
set fall_value = "$&fall"
set run_value = "$&run"

let tstop = $fall_value + $run_value
* Gear integration, because the trapezoidal rule rings on the reference at a 10 ns step
* (ns alternating by 4 % at ff_n40C_1v98) and the ringing reads as settling time.
let tmax = 10n
option method=gear
tran $&tmax $&tstop

* SETTLED VALUES
let ns = v(xdut.xrf.xopen.xbias.xbias.ns)
let cm_i = (v(ifp_i) + v(ifn_i)) / 2
let cm_q = (v(ifp_q) + v(ifn_q)) / 2
let last = length(time) - 1
let ns_end = ns[last]
let cm_i_end = cm_i[last]
let cm_q_end = cm_q[last]
echo "ref_settled_v = $&ns_end"
echo "cm_i_settled_v = $&cm_i_end"
echo "cm_q_settled_v = $&cm_q_end"

* LAST TIME OUTSIDE EACH BAND
let ns_out = abs(ns - ns_end) gt 0.02 * abs(ns_end)
let cm_i_out = abs(cm_i - cm_i_end) gt 0.02
let cm_q_out = abs(cm_q - cm_q_end) gt 0.02
let ns_wake = 1e6 * (vecmax(time * ns_out) - $fall_value)
let cm_i_wake = 1e6 * (vecmax(time * cm_i_out) - $fall_value)
let cm_q_wake = 1e6 * (vecmax(time * cm_q_out) - $fall_value)
let cm_wake = cm_i_wake
if cm_q_wake > cm_i_wake
  let cm_wake = cm_q_wake
end
let wake = ns_wake
if cm_wake > ns_wake
  let wake = cm_wake
end

* A wake-up in the second half of the run may not have settled, and a reference or common
* mode that ends far from its operating point never woke: none of them gives a figure.
let half = 0.5e6 * $run_value
let cm_miss = abs(cm_i_end - v(vcm)[last])
let cm_q_miss = abs(cm_q_end - v(vcm)[last])
if cm_q_miss > cm_miss
  let cm_miss = cm_q_miss
end
if abs(ns_end / $ns_op_value - 1) > 0.05
  echo "ERROR: the reference ended at $&ns_end V against $ns_op_value V in the operating point"
else
  if cm_miss > 0.02
    echo "ERROR: the IF common mode ended $&cm_miss V away from vcm"
  else
    if wake > half
      echo "ERROR: the run is too short to show settling"
    else
      echo "wake_ref_us = $&ns_wake"
      echo "wake_cm_i_us = $&cm_i_wake"
      echo "wake_cm_q_us = $&cm_q_wake"
      echo "wake_cm_us = $&cm_wake"
      echo "wake_us = $&wake"
    end
  end
end
.endc
.end
