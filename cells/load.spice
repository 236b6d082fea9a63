.subckt load vdd ifp ifn vctl

* CURRENT SOURCES
xmp ifp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8 $ gm 7.9 mS at 1.69 mA, vdsat 0.51 V at 2.79 mA
xmn ifn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8 $ same as xmp

* DIFFERENTIAL LOAD
* The bodies sit on the n-well at vdd, because the cell has no ground pin.
xrp ifp mid vdd sky130_fd_pr__res_high_po w=5.73 l=7.35 $ 490 ohm half of Rdiff
xrn ifn mid vdd sky130_fd_pr__res_high_po w=5.73 l=7.35 $ 490 ohm half of Rdiff

.ends
