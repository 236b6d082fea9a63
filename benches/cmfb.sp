cmfb loop stability
.include cells/diomix.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref vcm 0 0.9

xdut rfp rfn glp gln ifp ifn vcm vblo 0 pdb vdd 0 vctl vctl_load diomix_rf_open

* FROZEN LO PHASE
elo lo 0 vblo 0 1
vlop glp lo 0.225
vlon lo gln 0.225

* RF TERMINATION AND IF LOAD
rrfp rfp 0 50
rrfn rfn 0 50
cifp ifp 0 1p
cifn ifn 0 1p
rifp ifp 0 10k
rifn ifn 0 10k

* LOOP BREAK
* Tian's probe: vinj carries the voltage injection and iinj the current injection,
* each switched on in its own ac run.
vinj vctl_load vctl dc 0 ac 1
iinj 0 vctl dc 0 ac 0

.control
save v(ifp) v(ifn) v(vcm) v(vctl) v(vctl_load) vinj#branch

op
let vcm_err = 1e3*((v(ifp)+v(ifn))/2 - v(vcm))
let vcm_err_abs = abs(vcm_err)
let vctl_dc = v(vctl)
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
let tv = -ac1.v(vctl)/ac1.v(vctl_load)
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
