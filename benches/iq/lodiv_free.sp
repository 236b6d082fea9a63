diomix_iq divider with no LO: free-running frequency and current
.include cells/lodiv.spice

* SUPPLY AND POWER-DOWN
vddlo vddlo 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* TAIL BIAS
* stands in for the bias block's xmnn
ibn 0 vbn 19u
xmnn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LO PINS
* No LO, only a 200 mV differential kick at 1 ns in place of the noise that starts a real
* divider; without it the balanced operating point holds for an unknown time.
vlop losp 0 pwl(0 0 1n 0 1.05n 100m 1.25n 100m 1.3n 0)
vlon losn 0 pwl(0 0 1n 0 1.05n -100m 1.25n -100m 1.3n 0)
rlp losp lo2p 50
rln losn lo2n 50

* OUTPUT LOADS
cip ip 0 20f
cin in 0 20f
cqp qp 0 20f
cqn qn 0 20f

xdut vddlo 0 pd pdb vbn lo2p lo2n ip in qp qn lodiv

.control
save v(ip) v(in) v(vddlo) i(vddlo)
tran 2p 50n 0 4p

* the last 20 ns; ten whole periods from the first rise in it
let vmid = 0.5 * v(vddlo)[0]
meas tran t_first when v(ip)=$&vmid rise=1 td=30n
meas tran t_last when v(ip)=$&vmid rise=11 td=30n
meas tran idd avg i(vddlo) from=30n to=50n
meas tran ip_max max v(ip) from=30n to=50n
meas tran ip_min min v(ip) from=30n to=50n
let free = 10 / (t_last - t_first) / 1e9
let free_current = -1e3 * idd
echo "free_ghz = $&free"
echo "free_ma = $&free_current"
.endc
.end
