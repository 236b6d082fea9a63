.subckt load_iq vdd ifp ifn vctl

* CURRENT SOURCES
* half the single load's 15 um fingers for half its current, so vctl stays where the CMFB precharge puts it
xmp ifp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=5 ad=21.75 as=21.75 pd=152.9 ps=152.9
xmn ifn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=5 ad=21.75 as=21.75 pd=152.9 ps=152.9

* DIFFERENTIAL LOAD
* The bodies sit on the n-well at vdd, because the cell has no ground pin.
xrp ifp mid vdd sky130_fd_pr__res_high_po w=5.73 l=10.25
xrn ifn mid vdd sky130_fd_pr__res_high_po w=5.73 l=10.25
.ends load_iq
