.subckt rfin rfp rfn sp sn vss

* SERIES COUPLING
* 12 pF, 10.6 pF at cap low: under 19 ohm at 0.8 GHz; top plate (c0) on sp, bottom plate on the pin
xcp sp rfp sky130_fd_pr__cap_mim_m3_1 w=77 l=77
xcn sn rfn sky130_fd_pr__cap_mim_m3_1 w=77 l=77

.ends rfin
