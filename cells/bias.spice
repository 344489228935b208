* bias: iref mirror, LNA and baseband currents, baseband common-mode reference
.subckt bias iref ilna ibb_i ibb_q icf vcm vdd vss
* iref diode, two units of 10 uA
xn0a iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0b iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink into the pfet diode, 20 uA
xn1a pgate iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b pgate iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet diode, two units of 10 uA
xp0a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LNA replica, five and a half units, 55 uA
* The half unit lowers the shared node by about 65 mV, so the switches keep more
* overdrive on ss transistors at 1.62 V, where the RF gain fell against the held
* path and the test-mode tracking reached 1.01 dB (design notes).
xpl1 ilna pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 ilna pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl3 ilna pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl4 ilna pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl5 ilna pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl6 ilna pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* baseband op-amps, two units each, 20 uA
xpi1 ibb_i pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi2 ibb_i pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpq1 ibb_q pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpq2 ibb_q pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* channel filter, two units, 20 uA
xpf1 icf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf2 icf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm at 0.35 vdd, about 9 uA
* Below half supply, because with the mixer switches off the baseband inputs
* settle at vcm, and the op-amp's pfet pair tops out near 0.7 V at slow.
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=260
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=140
* 2 pF keeps LO and supply ripple off the CMFB reference
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends bias
