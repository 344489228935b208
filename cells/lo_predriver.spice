* lo_predriver: AOI21 then two inverters, out = NOT(hold OR (lo AND NOT tm))
* Junction areas: a device wider than 3 um is drawn as two or more fingers with
* the drain shared between them, so its drain has half the area of a single
* finger (ad = 0.145 w) and its sources the whole (as = 0.29 w).
* The gap between neighbouring phases comes from skewing the edge that turns the
* switch gate on (later) against the one that turns it off. Widths were chosen on
* a scan of the lo bench at twelve corners (design notes, LO chain).
.subckt lo_predriver lo hold tm out vdd vss
* test-mode inverter, static
xtmp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtmn tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AOI21, gatebar = NOT(hold OR (lo AND tmb))
* The devices on hold and tmb do not switch in reception, so they sit at the
* rails and are about five times the LO devices: each stack then switches almost
* as fast as its LO device alone, and the LO input carries only 12.6 um of gate.
xahp mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=6.96 as=13.92 pd=48.58 ps=97.16
xatn stack tmb vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=2.61 as=5.22 pd=18.58 ps=37.16
* LO devices, 12.6 um of gate on the 50 ohm source. A wider nfet narrows the gap
* at every corner (in the scan, 30% more width took about 9 ps from the tt gap).
xalp gatebar lo mid vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=1.247 as=2.494 pd=9.18 ps=18.36
xaln gatebar lo stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
* off in reception, minimum size
xatp gatebar tmb mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xahn gatebar hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverter, fan-out 1.4 into the second
* Near balanced (pfet 1.6 times the nfet): a weaker pfet here would add a skew
* that grows where pfets are slow, which widens the gap at ss, 1.62 V, -40 C and
* narrows the pulse that the test-mode tracking row needs there.
xbp gate gatebar vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=1.276 as=2.552 pd=9.38 ps=18.76
xbn gate gatebar vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=0.812 as=1.624 pd=6.18 ps=12.36

* second inverter, drives lo_final (28.5 um) and the route into the core
* The nfet at a third of the pfet delays the gate's rising edge. At 5 um the gates
* still reach 98% of the supply at ss, 1.62 V, 85 C, where nfets are slowest.
xop out gate vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=4.35 pd=15.58 ps=31.16
xon out gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.58 ps=11.16

* route into the core, wire estimate
cwroute out vss 10f
.ends lo_predriver
