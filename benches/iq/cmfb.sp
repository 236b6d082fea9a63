diomix_iq cmfb loop stability, I channel
.include cells/diomix_iq.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref vcm 0 0.9

* The Q loop stays closed; the I loop is broken at vctl_i.
xdut rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn 0 pdb vdd 0
+ vctl_i vctl_i_load vctl_q vctl_q diomix_iq_rf_open

* GATES AT A COMMUTATION
* g0 and g90 at vblo, the other two at the off level, so that every IF node carries its
* mean current of half a side
egate gmid 0 vblo 0 1
vg0 g0 gmid 0
vg90 g90 gmid 0
vg180 g180 gmid -0.225
vg270 g270 gmid -0.225

* RF TERMINATION AND IF LOAD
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

* LOOP BREAK
* Tian's probe: vinj carries the voltage injection and iinj the current injection,
* each switched on in its own ac run.
vinj vctl_i_load vctl_i dc 0 ac 1
iinj 0 vctl_i dc 0 ac 0

.control
save v(ifp_i) v(ifn_i) v(vcm) v(vctl_i) v(vctl_i_load) vinj#branch

op
let vcm_err = 1e3*((v(ifp_i)+v(ifn_i))/2 - v(vcm))
let vcm_err_abs = abs(vcm_err)
let vctl_dc = v(vctl_i)
echo "vcm_err_mv = $&vcm_err"
echo "vcm_err_abs_mv = $&vcm_err_abs"
echo "vctl_v = $&vctl_dc"

* INJECTIONS
ac dec 40 1k 10G
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10G

* LOOP GAIN
* Positive at low frequency when the loop is negative.
let tv = -ac1.v(vctl_i)/ac1.v(vctl_i_load)
let ti = -(1 + ac2.vinj#branch)/ac2.vinj#branch
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let low_db = loop_db[0]
let high_db = loop_db[length(loop_db) - 1]
echo "dc_gain_db = $&low_db"

if low_db > 0 and high_db < 0
  meas ac ugf_hz when loop_db=0 fall=last
  meas ac phase_at_ugf find loop_deg at=ugf_hz

  * The phase is wrapped into (-360, 0] deg, so that a loop that feeds back
  * positively reads a negative margin instead of 180 deg more.
  let phase_wrapped = phase_at_ugf - 360 * ceil(phase_at_ugf / 360)
  let pm = 180 + phase_wrapped
  echo "pm_deg = $&pm"
else
  echo "ERROR: the cmfb loop gain never crosses unity between 1 kHz and 10 GHz"
end
.endc
.end
