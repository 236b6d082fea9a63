diomix_iq cmfb loop stability, each channel's loop in turn
.include cells/diomix_iq.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref vcm 0 0.9

xdut rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn 0 pdb vdd 0
+ vctl_i vctl_i_load vctl_q vctl_q_load diomix_iq_rf_open

* FROZEN LO PHASE
* g0 on, the other three off
egate gmid 0 vblo 0 1
vg0 g0 gmid 0.225
vg90 g90 gmid -0.225
vg180 g180 gmid -0.225
vg270 g270 gmid -0.225

* RF TERMINATION AND IF LOADS
rrfp rfp 0 50
rrfn rfn 0 50
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k

* LOOP BREAKS
* Tian's probe in each loop: vinj carries the voltage injection and iinj the current injection.
* Each is switched on in its own ac run, and the other loop stays closed through its probe.
vinj_i vctl_i_load vctl_i dc 0 ac 0
iinj_i 0 vctl_i dc 0 ac 0
vinj_q vctl_q_load vctl_q dc 0 ac 0
iinj_q 0 vctl_q dc 0 ac 0

.control
save v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) v(vcm) v(vctl_i) v(vctl_i_load) v(vctl_q) v(vctl_q_load) vinj_i#branch vinj_q#branch

op
let err_i = 1e3*((v(ifp_i)+v(ifn_i))/2 - v(vcm))
let err_q = 1e3*((v(ifp_q)+v(ifn_q))/2 - v(vcm))
let err_abs = abs(err_i)
if abs(err_q) > err_abs
  let err_abs = abs(err_q)
end
echo "vcm_err_i_mv = $&err_i"
echo "vcm_err_q_mv = $&err_q"
echo "vcm_err_abs_mv = $&err_abs"

* INJECTIONS
alter @vinj_i[acmag]=1
ac dec 40 1k 10G
alter @vinj_i[acmag]=0
alter @iinj_i[acmag]=1
ac dec 40 1k 10G
alter @iinj_i[acmag]=0
alter @vinj_q[acmag]=1
ac dec 40 1k 10G
alter @vinj_q[acmag]=0
alter @iinj_q[acmag]=1
ac dec 40 1k 10G

* LOOP GAINS
* Positive at low frequency when the loop is negative.
let tv_i = -ac1.v(vctl_i)/ac1.v(vctl_i_load)
let ti_i = -(1 + ac2.vinj_i#branch)/ac2.vinj_i#branch
let loop_i = (tv_i*ti_i - 1)/(tv_i + ti_i + 2)
let tv_q = -ac3.v(vctl_q)/ac3.v(vctl_q_load)
let ti_q = -(1 + ac4.vinj_q#branch)/ac4.vinj_q#branch
let loop_q = (tv_q*ti_q - 1)/(tv_q + ti_q + 2)
let loop_i_db = db(loop_i)
let loop_i_deg = 180/pi*cph(loop_i)
let loop_q_db = db(loop_q)
let loop_q_deg = 180/pi*cph(loop_q)

* A loop that never crosses unity gives no margin; the phase is wrapped into (-360, 0] deg,
* so that a loop that feeds back positively reads a negative margin instead of 180 deg more.
let low_i = loop_i_db[0]
let high_i = loop_i_db[length(loop_i_db) - 1]
let low_q = loop_q_db[0]
let high_q = loop_q_db[length(loop_q_db) - 1]
echo "dc_gain_i_db = $&low_i"
echo "dc_gain_q_db = $&low_q"
if low_i > 0 and high_i < 0 and low_q > 0 and high_q < 0
  meas ac ugf_i_hz when loop_i_db=0 fall=last
  meas ac phase_i find loop_i_deg at=ugf_i_hz
  meas ac ugf_q_hz when loop_q_db=0 fall=last
  meas ac phase_q find loop_q_deg at=ugf_q_hz
  let pm_i = 180 + phase_i - 360 * ceil(phase_i / 360)
  let pm_q = 180 + phase_q - 360 * ceil(phase_q / 360)
  let pm = pm_i
  if pm_q < pm_i
    let pm = pm_q
  end
  echo "pm_i_deg = $&pm_i"
  echo "pm_q_deg = $&pm_q"
  echo "pm_deg = $&pm"
else
  echo "ERROR: a cmfb loop gain never crosses unity between 1 kHz and 10 GHz"
end
.endc
.end
