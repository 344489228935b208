* bb_opamp: two-stage Miller op-amp with CMFB on the second stage

* Core: bias, input stage, output stage, compensation. The second-stage
* pfet loads that the CMFB steers have their gates on cmfb.
.subckt bb_opamp_core inp inn outp outn cmfb ibias vdd vss

* bias
* 20 uA from ibias into an nfet diode, L = 1 for output resistance in the mirrors
xmbn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA pfet diode sets vbp for the tail and the fixed second-stage loads
xmbm vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail, 10x the bias diode at a low overdrive for headroom at slow
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

* input pair
* Body on the common source (own n-well), so there is no body effect on the
* headroom. Minimum length because the pfet threshold falls steeply at short
* L (Vsg about 0.89 V against 1.06 V at L = 0.25, ss, -40 C), and sixteen
* fingers a side for weak inversion. This is the headroom limit at slow.
* four groups of four fingers a side, mult scales the mismatch draw to the group
xm1a d1 inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xm1b d1 inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xm1c d1 inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xm1d d1 inp tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xm2a d2 inn tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xm2b d2 inn tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xm2c d2 inn tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xm2d d2 inn tail tail sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
* first-stage loads
* Gates on the average of d1 and d2 through two large resistors: a diode for
* common mode, a current source for the difference. This sets the first-stage
* common mode at the Vgs that the second stage mirrors, without a second CMFB.
xm3a d1 x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b d1 x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4a d2 x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b d2 x vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrx1 d1 x vss sky130_fd_pr__res_high_po w=0.35 l=200
xrx2 d2 x vss sky130_fd_pr__res_high_po w=0.35 l=200

* second stage
* nfet drivers, 2.5x the first-stage load
xm5pa outp d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5pb outp d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5pc outp d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5pd outp d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5pe outp d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5na outn d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5nb outn d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5nc outn d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5nd outn d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5ne outn d2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pfet loads
* A fixed part from vbp (7.5x the bias diode) and a part steered by the CMFB.
* The fixed part keeps the cmfb node light and the CM loop gain moderate.
xm6p outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm6n outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58
xm7p outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm7n outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Miller compensation
* Series res_high_po puts the zero in the left half plane.
xrzp d1 zp vss sky130_fd_pr__res_high_po w=1.41 l=4
xrzn d2 zn vss sky130_fd_pr__res_high_po w=1.41 l=4
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3

* wire estimate
cwd1 d1 0 5f
cwd2 d2 0 5f
cwop outp 0 10f
cwon outn 0 10f
.ends bb_opamp_core

* CMFB: resistive sense of the output common mode, nfet pair against vcm.
* The diode on the vcm side drives the steered loads, so a high output
* common mode takes current away from them.
.subckt bb_cmfb outp outn vcm cmfb ibias vdd vss
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=100
* Capacitors across the sense resistors add a zero near 30 MHz for the CM
* loop's phase margin at slow.
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* 40 uA tail, 2x the bias diode
xmct ct ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcr cmfb vcm ct vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcs ds cms ct vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* diode on the vcm side is 1/5 of each steered load
xmcd cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcl ds ds vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bb_cmfb

.subckt bb_opamp inp inn outp outn vcm ibias vdd vss
xcore inp inn outp outn cmfb ibias vdd vss bb_opamp_core
xcmfb outp outn vcm cmfb ibias vdd vss bb_cmfb
.ends bb_opamp
