diomix_iq operating point at a commutation
.include cells/diomix_iq.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 0.9

* GATES AT A COMMUTATION
* g0 hands over to g90: both at vblo, g180 and g270 at the off level, 0.45 Vpp swing
rsp rfp 0 50
rsn rfn 0 50
egate gmid 0 vblo 0 1
vg0 g0 gmid 0
vg90 g90 gmid 0
vg180 g180 gmid -0.225
vg270 g270 gmid -0.225

* IF LOAD
* itp and itn inject the differential test current of the ac run, itq and itqn that of the Q pair
cipi ifp_i 0 1p
ripi ifp_i 0 10k
cini ifn_i 0 1p
rini ifn_i 0 10k
cipq ifp_q 0 1p
ripq ifp_q 0 10k
cinq ifn_q 0 1p
rinq ifn_q 0 10k
iti 0 ifp_i dc 0 ac 1
itin ifn_i 0 dc 0 ac 1
itq 0 ifp_q dc 0 ac 1
itqn ifn_q 0 dc 0 ac 1

xdut rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn 0 pdb vdd 0 diomix_iq_rf

.control
op

* HEADROOM
* vds - vdsat of the sinks, the CG pair, the four on switches and the load PMOS
let sink_p = abs(@m.xdut.xopen.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
let sink_n = abs(@m.xdut.xopen.xcore.xmsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let cg_p = abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let cg_n = abs(@m.xdut.xopen.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let sw_0p = abs(@m.xdut.xopen.xcore.xm0p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm0p.msky130_fd_pr__nfet_01v8[vdsat])
let sw_0n = abs(@m.xdut.xopen.xcore.xm0n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm0n.msky130_fd_pr__nfet_01v8[vdsat])
let sw_90p = abs(@m.xdut.xopen.xcore.xm90p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm90p.msky130_fd_pr__nfet_01v8[vdsat])
let sw_90n = abs(@m.xdut.xopen.xcore.xm90n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm90n.msky130_fd_pr__nfet_01v8[vdsat])
let load_i = abs(@m.xdut.xopen.xloadi.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xloadi.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let load_q = abs(@m.xdut.xopen.xloadq.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xloadq.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let cg_min = min(cg_p, cg_n)
let sink_min = min(sink_p, sink_n)
let sw_min = min(min(sw_0p, sw_0n), min(sw_90p, sw_90n))
let load_min = min(load_i, load_q)
echo "cg_margin_v = $&cg_min"
echo "sink_margin_v = $&sink_min"
echo "switch_on_margin_v = $&sw_min"
echo "load_margin_v = $&load_min"

* LEVELS
let i_cg = 1e3 * abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[id])
let v_sp = v(xdut.xopen.sp)
let v_xsp = v(xdut.xopen.xcore.xp) - v(xdut.xopen.sp)
let v_blo = v(vblo)
let v_blq = v(vblq)
let v_offset = 1e3 * (v(vblo) - v(vblq))
let v_ctli = v(xdut.vctl_i)
let v_ctlq = v(xdut.vctl_q)
let v_ifpi = v(ifp_i)
let v_ifni = v(ifn_i)
let v_ifpq = v(ifp_q)
let v_ifnq = v(ifn_q)
echo "cg_ma = $&i_cg"
echo "sp_v = $&v_sp"
echo "xp_sp_v = $&v_xsp"
echo "vblo_v = $&v_blo"
echo "vblq_v = $&v_blq"
echo "vblo_vblq_mv = $&v_offset"
echo "vctl_i_v = $&v_ctli"
echo "vctl_q_v = $&v_ctlq"
echo "ifp_i_v = $&v_ifpi"
echo "ifn_i_v = $&v_ifni"
echo "ifp_q_v = $&v_ifpq"
echo "ifn_q_v = $&v_ifnq"

* VBLQ LEG
* bias itself runs as its extraction, whose devices are renumbered, so only the leg that
* bias_iq adds is probed by name
let i_leg = abs(@m.xdut.xopen.xbias.xmqd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmqm.msky130_fd_pr__pfet_01v8[id])
let i_leg = i_leg + abs(@m.xdut.xopen.xbias.xmvp.msky130_fd_pr__pfet_01v8[id])
let leg_ma = 1e3 * i_leg
let leg_ua = 1e6 * abs(@m.xdut.xopen.xbias.xmqm.msky130_fd_pr__pfet_01v8[id])
let sink_ua = 1e6 * abs(@m.xdut.xopen.xbias.xmvs.msky130_fd_pr__nfet_01v8[id])
let vgs_q = @m.xdut.xopen.xbias.xmswq.msky130_fd_pr__nfet_01v8[vgs]
echo "vblq_leg_supply_ma = $&leg_ma"
echo "vblq_leg_ua = $&leg_ua"
echo "vblq_supply_term_ua = $&sink_ua"
echo "vblq_replica_vgs_v = $&vgs_q"

* IF LOAD RESISTANCE
* Differential test current at 1 MHz; the 10 kohm bench loads are taken out again.
ac lin 1 1meg 1meg
let z_i = real(v(ifp_i) - v(ifn_i)) / 2
let z_q = real(v(ifp_q) - v(ifn_q)) / 2
let rl_i = 1 / (1 / z_i - 1e-4)
let rl_q = 1 / (1 / z_q - 1e-4)
echo "rl_i_ohm = $&rl_i"
echo "rl_q_ohm = $&rl_q"
.endc
.end
