diomix core LO-to-IF isolation: core alone, LO at the quad gates, RF port terminated
.include cells/rfin.spice
.include cells/load.spice
.include cells/cmfb.spice

.param flo = 2.4g
.param tedge = 75p
.param lo_mid = 1.4
.param lo_swing = 0.45

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcm vcm 0 0.9

* SINK AND CG GATE REFERENCES
* Copies of the bias cell's replicas, fed with its tt current of 40 uA at every corner.
* A replica's own mismatch moves both sinks alike, so the imbalance that puts LO on
* the IF comes from the sinks in the core.
ibs vdd vbs 40u
xmsd vbs vbs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
icg vdd vgcg 40u
xmcgr vgcg vgcg spr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.165 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsp spr 0 0 sky130_fd_pr__res_high_po w=1.41 l=30
xcg vgcg 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* DDA TAIL REFERENCE
ibn vdd vbn 20u
xmnn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF PORT
* the input coupling cell and the 100 ohm differential source
xin rfp rfn sp sn 0 rfin
rsp rfp 0 50
rsn rfn 0 50

* LO AT THE QUAD GATES
* 0.45 Vpp a gate about the vblo level, 75 ps ramps (60 ps from 10 to 90 %), 50 ohm a side
vlop lop 0 pulse({lo_mid - lo_swing/2} {lo_mid + lo_swing/2} 0 {tedge} {tedge} {0.5/flo - tedge} {1/flo})
vlon lon 0 pulse({lo_mid + lo_swing/2} {lo_mid - lo_swing/2} 0 {tedge} {tedge} {0.5/flo - tedge} {1/flo})
rlp lop glp 50
rln lon gln 50

* IF LOAD
* The product's own load and CMFB cells are used rather than an equivalent. They set
* the IF impedance at 2.4 GHz, and the loop holds the IF common mode at every corner
* and sample, which a fixed vctl cannot.
xload vdd ifp ifn vctl load
xcm vdd 0 0 vdd ifp ifn vcm vctl vbn cmfb
cip ifp 0 1p
rip ifp 0 10k
cin ifn 0 1p
rin ifn 0 10k

xdut sp sn vbs vgcg glp gln ifp ifn 0 core

.control
save v(glp) v(gln) v(ifp) v(ifn) v(vcm)
tran 5p 60n 40n
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata coreiso.txt v(glp) v(gln) v(ifp) v(ifn) v(vcm)
.endc
.end
