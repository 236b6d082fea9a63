* BLOCKS
* rfin and cmfb are the single mixer's own; signoff replaces each listed block with its netlist.
.include rfin.spice
.include core_iq.spice
.include bias_iq.spice
.include load_iq.spice
.include cmfb.spice
.include lodiv.spice
.include lophase.spice

* CMFB LOOPS OPEN AT VCTL
* The loop-gain bench breaks one channel's vctl here; diomix_iq_rf joins all four ends.
.subckt diomix_iq_rf_open rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn pd pdb vdd vss
+ vctl_i vctl_i_load vctl_q vctl_q_load
xin rfp rfn sp sn vss rfin
xcore sp sn vbs vgcg g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vss core_iq
xbias vdd vss pd pdb vbs vgcg vblo vblq vbn bias_iq
xloadi vdd ifp_i ifn_i vctl_i_load load_iq
xloadq vdd ifp_q ifn_q vctl_q_load load_iq
xcmi vdd vss pd pdb ifp_i ifn_i vcm vctl_i vbn cmfb
xcmq vdd vss pd pdb ifp_q ifn_q vcm vctl_q vbn cmfb

* WIRE ESTIMATES
cw_sp sp vss 20f
cw_sn sn vss 20f
cw_ifp_i ifp_i vss 20f
cw_ifn_i ifn_i vss 20f
cw_ifp_q ifp_q vss 20f
cw_ifn_q ifn_q vss 20f
cw_vctl_i vctl_i vss 10f
cw_vctl_q vctl_q vss 10f
cw_vblq vblq vss 20f
cw_vgcg vgcg vss 10f
.ends diomix_iq_rf_open

* EVERY BLOCK BUT THE LO PATH
.subckt diomix_iq_rf rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn pd pdb vdd vss
xopen rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn pd pdb vdd vss
+ vctl_i vctl_i vctl_q vctl_q diomix_iq_rf_open
.ends diomix_iq_rf

* LO PATH
* Divider and phase gates have a supply port each, so that a bench can read their currents apart.
.subckt diomix_iq_lo vddlo_div vddlo_phase vss pd pdb vbn vblq lo2p lo2n g0 g90 g180 g270
xdiv vddlo_div vss pd pdb vbn lo2p lo2n ip in qp qn lodiv
xphase vddlo_phase vss pd pdb ip in qp qn vblq g0 g90 g180 g270 lophase

* WIRE ESTIMATES
cw_ip ip vss 10f
cw_in in vss 10f
cw_qp qp vss 10f
cw_qn qn vss 10f
cw_g0 g0 vss 15f
cw_g90 g90 vss 15f
cw_g180 g180 vss 15f
cw_g270 g270 vss 15f
.ends diomix_iq_lo

* WHOLE QUADRATURE MIXER
.subckt diomix_iq rfp rfn lo2p lo2n ifp_i ifn_i ifp_q ifn_q vcm pd vdd vddlo vss
xrf rfp rfn g0 g90 g180 g270 ifp_i ifn_i ifp_q ifn_q vcm vblo vblq vbn pd pdb vdd vss diomix_iq_rf
xlo vddlo vddlo vss pd pdb vbn vblq lo2p lo2n g0 g90 g180 g270 diomix_iq_lo
.ends diomix_iq
