diomix lo limiter in place: gate swing, edges and duty
.include cells/diomix.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddlo vddlo 0 {vdd}
vcm vcm 0 0.9

* LO SOURCE
* 600 mV peak differential, 50 ohm per side
vlop losp 0 sin(0 0.3 2.4g)
vlon losn 0 sin(0 -0.3 2.4g)
rlp losp lop 50
rln losn lon 50

* IDLE RF PORT AND IF LOAD
rsp rfp 0 50
rsn rfn 0 50
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut rfp rfn lop lon ifp ifn vcm 0 vdd vddlo 0 diomix

.control
save v(xdut.glp) v(xdut.gln) i(vddlo)
tran 2p 40n 30n

* WINDOW
* the last ten LO periods
let t1 = 40e-9
let t0 = t1 - 10/2.4e9

meas tran glp_hi max v(xdut.glp) from=$&t0 to=$&t1
meas tran glp_lo min v(xdut.glp) from=$&t0 to=$&t1
meas tran gln_hi max v(xdut.gln) from=$&t0 to=$&t1
meas tran idd_avg avg i(vddlo) from=$&t0 to=$&t1
let swing = glp_hi - glp_lo
let gate_max = glp_hi
if gln_hi > glp_hi
  let gate_max = gln_hi
end
let limiter = -1e3 * idd_avg
echo "swing_vpp = $&swing"
echo "gate_max_v = $&gate_max"
echo "limiter_ma = $&limiter"

* EDGES
* 10-90 % of the glp swing, one rising and one falling edge
let v10 = glp_lo + 0.1 * swing
let v90 = glp_lo + 0.9 * swing
meas tran t_r10 when v(xdut.glp)=$&v10 rise=1 td=$&t0
meas tran t_r90 when v(xdut.glp)=$&v90 rise=1 td=$&t_r10
meas tran t_f90 when v(xdut.glp)=$&v90 fall=1 td=$&t_r90
meas tran t_f10 when v(xdut.glp)=$&v10 fall=1 td=$&t_f90
let rise = 1e12 * (t_r90 - t_r10)
let fall = 1e12 * (t_f10 - t_f90)
let edge = rise
if fall > rise
  let edge = fall
end
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "edge_ps = $&edge"

* DUTY
* share of the period with glp above gln
let gdiff = v(xdut.glp) - v(xdut.gln)
meas tran t_up when gdiff=0 rise=1 td=$&t0
meas tran t_down when gdiff=0 fall=1 td=$&t_up
meas tran t_next when gdiff=0 rise=1 td=$&t_down
let duty = 100 * (t_down - t_up) / (t_next - t_up)
echo "duty_pct = $&duty"
.endc
.end
