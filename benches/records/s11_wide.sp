diomix input match from 0.5 to 3 GHz at a frozen LO phase and at the crossing
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* FROZEN-PHASE MIXER
* The quad gates are held by DC about vblo: a frozen LO phase is a DC state of the quad.
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac -0.5
rsp rfsp rfp 50
rsn rfsn rfn 50
egate gmid 0 vblo 0 1
vhigh glp gmid 0.225
vlow gln gmid -0.225
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k
xdut rfp rfn glp gln ifp ifn vcm vblo 0 pdb vdd 0 diomix_rf

* LIMITER REFERENCE
* A whole mixer with the LO running, for the gate swing only.
vlop losp 0 sin(0 0.3 2.4g)
vlon losn 0 sin(0 -0.3 2.4g)
rlp losp lop 50
rln losn lon 50
rrrp rfrp 0 50
rrrn rfrn 0 50
cirp rifp 0 1p
rirp rifp 0 10k
cirn rifn 0 1p
rirn rifn 0 10k
xref rfrp rfrn lop lon rifp rifn vcm 0 vdd vddlo 0 diomix

.control
save v(xref.glp) v(rfp) v(rfn)
tran 5p 40n 30n
meas tran glp_max max v(xref.glp)
meas tran glp_min min v(xref.glp)
let half = (glp_max - glp_min) / 2
let swing = 2 * half
echo "gate_swing_vpp = $&swing"
alter vhigh dc = $&half
let lowside = -half
alter vlow dc = $&lowside

* S11 = 2 V / E - 1 with a unit differential EMF behind 100 ohm
* 25 MHz steps, which hold every point of the 0.8 to 2.5 GHz sweep
ac lin 101 0.5g 3g
let s11 = 2 * (v(rfp) - v(rfn)) - 1
let s11_db = db(s11)
let s11_re = real(s11)
let s11_im = imag(s11)
meas ac s11_frozen max s11_db from=0.8g to=2.5g
meas ac s11_wide max s11_db
echo "s11_max_db = $&s11_frozen"
echo "s11_wide_max_db = $&s11_wide"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata s11_frozen.txt s11_db s11_re s11_im

alter vhigh dc = 0
alter vlow dc = 0
ac lin 101 0.5g 3g
let s11c = 2 * (v(rfp) - v(rfn)) - 1
let s11c_db = db(s11c)
meas ac s11_cross max s11c_db from=0.8g to=2.5g
meas ac s11_cross_wide max s11c_db
echo "s11_cross_max_db = $&s11_cross"
echo "s11_cross_wide_max_db = $&s11_cross_wide"
wrdata s11_cross.txt s11c_db
.endc
.end
