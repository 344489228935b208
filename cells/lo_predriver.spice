* lo_predriver: AOI21 then two inverters, out = NOT(hold OR (lo AND NOT tm))
.subckt lo_predriver lo hold tm out vdd vss
* test-mode inverter, static
xtmp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtmn tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AOI21, gatebar = NOT(hold OR (lo AND tmb))
* The nfet stack width trims the gap, by about 4 ps for a 10% change.
xahp mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xalp gatebar lo mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xatp gatebar tmb mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaln gatebar lo stack vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xatn stack tmb vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* hold is static, so its pull-down is minimum size
xahn gatebar hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverter
* The pfet is kept weak against the nfet. Its rising edge becomes the switch
* gate's rising edge, about 14 ps later than the matching falling edge, so each
* gate pulse is about 17 ps shorter than its LO phase at typical. That shrink is
* the gap between neighbouring phases, which would be zero with balanced chains.
xbp gate gatebar vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbn gate gatebar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second inverter, drives lo_final (18 um) and the route into the core
xop out gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xon out gate vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* route into the core, wire estimate
cwroute out vss 10f
.ends lo_predriver
