diomix_iq input match with one phase on and at a commutation
.include cells/diomix_iq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* FROZEN-PHASE MIXER
* The switch gates are held by DC about vblo, each state of the quad a DC state.
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac -0.5
rsp rfsp rfp 50
rsn rfsn rfn 50
egate gmid 0 vblo 0 1
vg0 g0 gmid 0.225
vg90 g90 gmid -0.225
vg180 g180 gmid -0.225
vg270 g270 gmid -0.225
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k
xdut rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn 0 pdb vdd 0 diomix_iq_rf

* LO PATH REFERENCE
* A whole mixer with the LO running, for the gate swing only.
vlop losp 0 sin(0 0.3 4.8g)
vlon losn 0 sin(0 -0.3 4.8g)
rlp losp lo2p 50
rln losn lo2n 50
rrrp rfrp 0 50
rrrn rfrn 0 50
cirpi rifp_i 0 1p
rirpi rifp_i 0 10k
cirni rifn_i 0 1p
rirni rifn_i 0 10k
cirpq rifp_q 0 1p
rirpq rifp_q 0 10k
cirnq rifn_q 0 1p
rirnq rifn_q 0 10k
xref rfrp rfrn lo2p lo2n rifp_i rifn_i rifp_q rifn_q vcm 0 vdd vddlo 0 diomix_iq

.control
save v(xref.g0) v(rfp) v(rfn)
tran 5p 40n 30n
meas tran g0_max max v(xref.g0)
meas tran g0_min min v(xref.g0)
let half = (g0_max - g0_min) / 2
let swing = 2 * half
let lowside = -half
echo "gate_swing_vpp = $&swing"

* S11 = 2 V / E - 1 with a unit differential EMF behind 100 ohm
* g0 on, the other three off
alter vg0 dc = $&half
alter vg90 dc = $&lowside
alter vg180 dc = $&lowside
alter vg270 dc = $&lowside
ac lin 35 0.8g 2.5g
let s11 = 2 * (v(rfp) - v(rfn)) - 1
let s11_db = db(s11)
meas ac s11_on max s11_db
echo "s11_on_max_db = $&s11_on"
* the value is carried in a variable, because the next ac run makes another plot current
set s11_on_value = "$&s11_on"

* g0 handing over to g90 at vblo, the other two off
alter vg0 dc = 0
alter vg90 dc = 0
ac lin 35 0.8g 2.5g
let s11c = 2 * (v(rfp) - v(rfn)) - 1
let s11c_db = db(s11c)
meas ac s11_cross max s11c_db
echo "s11_cross_max_db = $&s11_cross"

let s11_worst = $s11_on_value
if s11_cross > s11_worst
  let s11_worst = s11_cross
end
echo "s11_max_db = $&s11_worst"
.endc
.end
