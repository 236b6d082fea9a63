diomix_iq divider alone: division, duty, I-to-Q skew and current after a supply ramp
.include cells/lodiv.spice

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
* two NAND inputs of the phase gates and their wire on each output
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f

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
