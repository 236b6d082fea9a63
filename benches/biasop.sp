diomix bias operating point at the LO crossing
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 0.9

* MIXER AT THE CROSSING
* both quad gates held at vblo
rsp rfp 0 50
rsn rfn 0 50
eglp glp 0 vblo 0 1
egln gln 0 vblo 0 1
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k
xdut rfp rfn glp gln ifp ifn vcm vblo 0 pdb vdd 0 diomix_rf

* BIAS ON A SUPPLY OF ITS OWN
* Every bias output drives only gates at DC, so this copy with open outputs sits at the
* operating point of the one in the mixer, and vddb carries the whole block current.
xref vddb 0 0 pdbref vbsref vgcgref vbloref vbnref bias

* REFERENCE GUESS
.nodeset v(xdut.xopen.xbias.vn)=0.8 v(xdut.xopen.xbias.vp)=0.7 v(xref.vn)=0.8 v(xref.vp)=0.7

.control
op
let supply = -1e6 * i(vddb)
let level_lo = v(vblo)
let level_cg = v(xdut.xopen.vgcg)
let margin_p = abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_n = abs(@m.xdut.xopen.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin_p, margin_n)
echo "bias_supply_ua = $&supply"
echo "vblo_v = $&level_lo"
echo "vgcg_v = $&level_cg"
echo "cg_margin_v = $&margin"
.endc
.end
