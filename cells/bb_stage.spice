* bb_stage: active-RC baseband stage, gain R2/(R1 + mixer source)
.include bb_opamp.spice

* Passive network: hold capacitors, R1, and R2 with C2. sump and sumn are the
* summing nodes. R2 from sump goes to outn, so the stage does not invert.
.subckt bb_network inp inn sump sumn outp outn vss

* hold capacitors
* 1.2 pF across the inputs (two plates swapped for symmetry) and 0.3 pF a
* side to vss: 2.7 pF a side for the difference, a pole near 60 MHz with the
* mixer's effective 1 kohm.
xchd1 inp inn sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xchd2 inn inp sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xchp inp vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xchn inn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* R1, 4.5 kohm
* Lower than the 5 kohm first chosen, because R1 is the largest baseband noise
* term. It makes the RF gain a little more sensitive to the mixer source (LO
* pulse width, switch resistance), which the test-mode tracking sees. R2 and C2
* follow R1, so gain and pole stay put.
xr1p inp sump vss sky130_fd_pr__res_high_po w=1.41 l=18.45
xr1n inn sumn vss sky130_fd_pr__res_high_po w=1.41 l=18.45

* R2, 33 kohm (about 5.7 times R1 and source), and C2 for a pole near 47 MHz
* One dB more than the first choice, because the extracted core left the chain
* 0.4 dB over its limit at ff, 85 C, 1.62 V.
xr2p sump outn vss sky130_fd_pr__res_high_po w=1.41 l=142.1
xr2n sumn outp vss sky130_fd_pr__res_high_po w=1.41 l=142.1
xc2p sump outn sky130_fd_pr__cap_mim_m3_1 w=7.17 l=7.17
xc2n sumn outp sky130_fd_pr__cap_mim_m3_1 w=7.17 l=7.17

* wire estimate
cwsp sump 0 10f
cwsn sumn 0 10f
.ends bb_network

.subckt bb_stage inp inn outp outn vcm ibias vdd vss
xnet inp inn sump sumn outp outn vss bb_network
xamp sump sumn outp outn vcm ibias vdd vss bb_opamp
.ends bb_stage
