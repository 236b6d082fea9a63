load_iq own capacitance and resistance at each IF pin
.include cells/load_iq.spice

* SUPPLY AND BIAS
* vctl at the level that the CMFB sets at the commutation on the typical corner
vdd vdd 0 {vdd}
vctl vctl 0 0.436
vifp ifp 0 dc 0.9 ac 1
vifn ifn 0 dc 0.9 ac 0

xdut vdd ifp ifn vctl load_iq

.control
op
let i_side = 1e3 * abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id])
echo "load_side_ma = $&i_side"

* One pin driven, the other at ac ground; the imaginary part of the pin admittance gives its capacitance.
ac lin 1 1g 1g
let y = -vifp#branch
let c_pin = 1e12 * imag(y) / (2 * pi * 1e9)
echo "if_pin_cap_pf = $&c_pin"
.endc
.end
