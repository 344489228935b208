* lo_final: last inverter of one LO chain
.subckt lo_final in out vdd vss
* two 16 um switch gates plus wiring, about 80 fF
* The pfet is sized for the slow corner, where a 12 um pfet left the gate at
* 84% of the supply and the switch barely on above its 0.55 V source.
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58
.ends lo_final
