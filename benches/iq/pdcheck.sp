diomix_iq RF part in power-down, then waking
.include cells/diomix_iq.spice

* SUPPLIES
* pd is held high for the operating point and falls at 20 ns in the transient
vdd vdd 0 {vdd}
vcm vcm 0 0.9
vpd pd 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* GATES
* held at vblq, where the lophase output bias rests with no LO
rsp rfp 0 50
rsn rfn 0 50
rg0 g0 vblq 10k
rg90 g90 vblq 10k
rg180 g180 vblq 10k
rg270 g270 vblq 10k

* IF LOAD
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k

xdut rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn pd pdb vdd 0 diomix_iq_rf

.control
op
let i_pd = -1e6 * i(vdd)
let v_blq = v(vblq)
echo "pd_vdd_ua = $&i_pd"
echo "pd_vblq_v = $&v_blq"

* WAKE-UP
* levels 3 us after pd falls, against the operating point above
save v(vblo) v(vblq) v(ifp_i) v(ifn_i) v(ifp_q) v(ifn_q) i(vdd)
tran 1n 3u
meas tran wake_vblo_v find v(vblo) at=3u
meas tran wake_vblq_v find v(vblq) at=3u
meas tran wake_ifp_i_v find v(ifp_i) at=3u
meas tran wake_ifp_q_v find v(ifp_q) at=3u
meas tran wake_supply_a find i(vdd) at=3u
let wake_ma = -1e3 * wake_supply_a
echo "wake_supply_ma = $&wake_ma"
.endc
.end
