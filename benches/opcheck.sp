diomix operating point at a frozen LO phase and at the crossing
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcm vcm 0 0.9

* FROZEN-PHASE MIXER
* gates at vblo +- 0.225 V, half of the 0.45 Vpp limiter swing at tt
rsp rfp 0 50
rsn rfn 0 50
egate gmid 0 vblo 0 1
vhigh glp gmid 0.225
vlow gln gmid -0.225
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k
xdut rfp rfn glp gln ifp ifn vcm vblo 0 pdb vdd 0 diomix_rf

.control
op
* HEADROOM
* vds - vdsat of the sink, the CG device, the switches and the load PMOS on the p side;
* with no RF signal the n side is its mirror image
let sink_p = abs(@m.xdut.xopen.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
let cg_p = abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sw_on = abs(@m.xdut.xopen.xcore.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let load_p = abs(@m.xdut.xopen.xload.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xload.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let i_cg = 1e3 * abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[id])
let v_sp = v(xdut.xopen.sp)
let v_blo = v(vblo)
let v_gcg = v(xdut.xopen.vgcg)
let i_bias = 1e6 * (abs(@m.xdut.xopen.xbias.xmpa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmpb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmps1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmps2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmpg1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmpg2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmpl1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmpl2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xopen.xbias.xmpn.msky130_fd_pr__pfet_01v8[id]))
let mirror_blo = abs(@m.xdut.xopen.xbias.xmpl1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xbias.xmpl1.msky130_fd_pr__pfet_01v8[vdsat])
let mirror_gcg = abs(@m.xdut.xopen.xbias.xmpg1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xbias.xmpg1.msky130_fd_pr__pfet_01v8[vdsat])
echo "frozen_sink_margin_v = $&sink_p"
echo "frozen_cg_margin_v = $&cg_p"
echo "frozen_switch_on_margin_v = $&sw_on"
echo "frozen_load_margin_v = $&load_p"
echo "frozen_cg_ma = $&i_cg"
echo "frozen_sp_v = $&v_sp"
echo "vblo_v = $&v_blo"
echo "vgcg_v = $&v_gcg"
echo "bias_mirror_ua = $&i_bias"
echo "vblo_mirror_margin_v = $&mirror_blo"
echo "vgcg_mirror_margin_v = $&mirror_gcg"

alter vhigh dc = 0
alter vlow dc = 0
op
let sink_p = abs(@m.xdut.xopen.xcore.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
let cg_p = abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let sw_a = abs(@m.xdut.xopen.xcore.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let sw_b = abs(@m.xdut.xopen.xcore.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat])
let load_p = abs(@m.xdut.xopen.xload.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xload.xmp.msky130_fd_pr__pfet_01v8[vdsat])
let v_sp = v(xdut.xopen.sp)
let v_xsp = v(xdut.xopen.xcore.xp) - v(xdut.xopen.sp)
echo "cross_sink_margin_v = $&sink_p"
echo "cross_cg_margin_v = $&cg_p"
echo "cross_switch_a_margin_v = $&sw_a"
echo "cross_switch_b_margin_v = $&sw_b"
echo "cross_load_margin_v = $&load_p"
echo "cross_sp_v = $&v_sp"
echo "cross_xp_sp_v = $&v_xsp"
.endc
.end
