* lo_predriver: AOI21 then two inverters, out = NOT(hold OR (lo AND NOT tm))
.subckt lo_predriver lo hold tm out vdd vss
* test-mode inverter, static
xtmp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtmn tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AOI21, gatebar = NOT(hold OR (lo AND tmb))
* The 50 ohm LO source drives the large input easily. A 5 um nfet stack keeps
* the slow corner steady, about 3.5 ps of gap there for a 5% change in its width.
xahp mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xalp gatebar lo mid vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xatp gatebar tmb mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xaln gatebar lo stack vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xatn stack tmb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* hold is static, so its pull-down is minimum size
xahn gatebar hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverter
* Both inverters favour the edges that turn the switch gate off, the nfet here
* and the pfet in the second. The gate's falling edge then comes early, which
* makes the gap between neighbouring phases, and its rising edge stays fast.
xbp gate gatebar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn gate gatebar vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second inverter, drives lo_final (28.5 um) and the route into the core
* A 5 um nfet keeps the ss, 1.62 V, 85 C corner switching (gate peak 88% against
* 78% at 4.5 um, and 22 dB of chain gain against 10), at the price of the gap at
* sf, 1.62 V, -40 C (-4.6 ps against +0.7 ps).
xop out gate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xon out gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* route into the core, wire estimate
cwroute out vss 10f
.ends lo_predriver
