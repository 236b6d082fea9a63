diomix_iq phase gates alone on ideal quadrature inputs: pulse widths, overlap, edges, swing and current
.include cells/lophase.spice

.param per = {1 / 2.4e9}
.param tedge = {25p / 0.8}
.param vblo = 1.40

* SUPPLIES AND LEVELS
vddlo vddlo 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vblq vblq 0 1.29

* CROSSING LEVEL
* written out for the post script, which measures widths and overlap at v(vblo); a fixed
* stand-in for the single mixer's vblo until the bench takes it from bias_iq
vvblo vblo 0 {vblo}

* DIVIDER OUTPUTS
* 2.4 GHz rail-to-rail squares, 25 ps 10-90 % edges, 50 % duty at mid-swing; Q lags I by T/4
* and each complement is exact
vip ip 0 pulse(0 {vdd} {0.1n} {tedge} {tedge} {per / 2 - tedge} {per})
vin in 0 pulse({vdd} 0 {0.1n} {tedge} {tedge} {per / 2 - tedge} {per})
vqp qp 0 pulse(0 {vdd} {0.1n + per / 4} {tedge} {tedge} {per / 2 - tedge} {per})
vqn qn 0 pulse({vdd} 0 {0.1n + per / 4} {tedge} {tedge} {per / 2 - tedge} {per})

xdut vddlo 0 pd pdb ip in qp qn vblq g0 g90 g180 g270 lophase

* SWITCH LOAD
* two core_iq switches on each gate, drains and sources held at their chain levels
vsd sd 0 0.9
vss ss 0 0.6
xl0a sd g0 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xl0b sd g0 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xl90a sd g90 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xl90b sd g90 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xl180a sd g180 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xl180b sd g180 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xl270a sd g270 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xl270b sd g270 ss 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
cw_g0 g0 0 15f
cw_g90 g90 0 15f
cw_g180 g180 0 15f
cw_g270 g270 0 15f

.control
* 60 periods: the gate bias settles in the first 20 ns, and the whole run is written so that
* the gate peak covers the first pulses too
save v(g0) v(g90) v(g180) v(g270) v(vblo) v(vblq) i(vddlo)
tran 1p 25n 0 2p
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lophase.txt v(g0) v(g90) v(g180) v(g270) v(vblo) v(vblq) i(vddlo)
.endc
.end
