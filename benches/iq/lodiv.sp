diomix_iq divider driving the phase gates: division, duty, I-to-Q skew and current after a supply ramp
.include cells/diomix_iq.spice

.param lo_diff = 0.6

* SUPPLY AND POWER-DOWN
vddlo vddlo 0 pwl(0 0 100n {vdd})
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpdb pdb 0 pwl(0 0 20n 0 20.1n {vdd})

* TAIL BIAS
* stands in for the bias block's xmnn
ibn 0 vbn 19u
xmnn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LO SOURCE
* 4.8 GHz, lo_diff peak differential, 50 ohm per side
vlop losp 0 sin(0 {lo_diff / 2} 4.8g)
vlon losn 0 sin(0 {-lo_diff / 2} 4.8g)
rlp losp lo2p 50
rln losn lo2n 50

* OUTPUT LOADS
* the phase gates on a supply of their own, with the wire estimates of diomix_iq_lo, and the
* switch gates loaded by wire alone; vblq stands in for bias_iq's
vddph vddph 0 pwl(0 0 100n {vdd})
vblq vblq 0 1.29
xphase vddph 0 pd pdb ip in qp qn vblq g0 g90 g180 g270 lophase
cw_ip ip 0 10f
cw_in in 0 10f
cw_qp qp 0 10f
cw_qn qn 0 10f
cw_g0 g0 0 15f
cw_g90 g90 0 15f
cw_g180 g180 0 15f
cw_g270 g270 0 15f

xdut vddlo 0 pd pdb vbn lo2p lo2n ip in qp qn lodiv

.control
save v(ip) v(in) v(qp) v(qn) i(vddlo) v(xdut.mp) v(xdut.mn)
tran 1p 201n 148n 2p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lodiv.txt v(ip) v(in) v(qp) v(qn) i(vddlo) v(xdut.mp) v(xdut.mn)
.endc
.end
