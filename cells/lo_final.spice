* lo_final: last inverter of one LO chain
.subckt lo_final in out vdd vss
* two 16 um switch gates plus wiring, about 80 fF, near fan-out 2.5 from the 18 um input
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* route to the two switch gates, wire estimate
cwgate out vss 10f
.ends lo_final
