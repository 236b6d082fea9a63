diomix wake-up: pd falls with the supply steady and the LO off
.include cells/diomix.spice

.param tfall = 1u
.param trun = 40u

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* POWER-DOWN PIN
* The dc value gives the running operating point; the transient starts powered down.
vpd pd 0 dc 0 pwl(0 {vdd} {tfall} {vdd} {tfall + 2n} 0)
vtfall tfall 0 {tfall}
vtrun trun 0 {trun}

* IDLE PORTS
rsp rfp 0 50
rsn rfn 0 50
rlp lop 0 50
rln lon 0 50
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut rfp rfn lop lon ifp ifn vcm pd vdd vddlo 0 diomix

* REFERENCE GUESS
.nodeset v(xdut.xrf.xopen.xbias.vn)=0.8 v(xdut.xrf.xopen.xbias.vp)=0.7

.control
save v(xdut.xrf.xopen.xbias.ns) v(ifp) v(ifn) v(vcm) v(tfall) v(trun)

* running reference level, a check on the settled state
op
let ns_op = v(xdut.xrf.xopen.xbias.ns)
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
let ns = v(xdut.xrf.xopen.xbias.ns)
let cm = (v(ifp) + v(ifn)) / 2
let last = length(time) - 1
let ns_end = ns[last]
let cm_end = cm[last]
echo "ref_settled_v = $&ns_end"
echo "cm_settled_v = $&cm_end"

* LAST TIME OUTSIDE EACH BAND
let ns_out = abs(ns - ns_end) gt 0.02 * abs(ns_end)
let cm_out = abs(cm - cm_end) gt 0.02
let ns_wake = 1e6 * (vecmax(time * ns_out) - $fall_value)
let cm_wake = 1e6 * (vecmax(time * cm_out) - $fall_value)
let wake = ns_wake
if cm_wake > ns_wake
  let wake = cm_wake
end

* A wake-up in the second half of the run may not have settled, and a reference or common
* mode that ends far from its operating point never woke: none of them gives a figure.
let half = 0.5e6 * $run_value
let cm_miss = abs(cm_end - v(vcm)[last])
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
      echo "wake_cm_us = $&cm_wake"
      echo "wake_us = $&wake"
    end
  end
end
.endc
.end
