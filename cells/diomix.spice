* BLOCKS
* signoff replaces each listed block with its own netlist, so that a bench
* takes drawn blocks extracted and the others as these schematics.
.include rfin.spice
.include core.spice
.include bias.spice
.include load.spice
.include cmfb.spice
.include lolim.spice

* CMFB LOOP OPEN AT VCTL
* The loop-gain bench breaks vctl here; diomix_rf joins the two ends.
.subckt diomix_rf_open rfp rfn glp gln ifp ifn vcm vblo pd pdb vdd vss vctl vctl_load
xin rfp rfn sp sn vss rfin
xcore sp sn vbs vgcg glp gln ifp ifn vss core
xbias vdd vss pd pdb vbs vgcg vblo vbn bias
xload vdd ifp ifn vctl_load load
xcm vdd vss pd pdb ifp ifn vcm vctl vbn cmfb

* WIRE ESTIMATES
cw_sp sp vss 20f
cw_sn sn vss 20f
cw_ifp ifp vss 20f
cw_ifn ifn vss 20f
cw_vctl vctl vss 10f
cw_vblo vblo vss 20f
cw_vgcg vgcg vss 10f
.ends diomix_rf_open

* EVERY BLOCK BUT THE LIMITER
.subckt diomix_rf rfp rfn glp gln ifp ifn vcm vblo pd pdb vdd vss
xopen rfp rfn glp gln ifp ifn vcm vblo pd pdb vdd vss vctl vctl diomix_rf_open
.ends diomix_rf

* WHOLE MIXER
* The limiter has its own supply pin so that its switching current stays off the RF supply.
.subckt diomix rfp rfn lop lon ifp ifn vcm pd vdd vddlo vss
xrf rfp rfn glp gln ifp ifn vcm vblo pd pdb vdd vss diomix_rf
xlo vddlo vss pd pdb lop lon vblo glp gln lolim

* WIRE ESTIMATES
cw_glp glp vss 15f
cw_gln gln vss 15f
.ends diomix
