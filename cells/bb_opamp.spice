* bb_opamp: two-stage Miller op-amp with CMFB on the second stage

* Core: bias, input stage, output stage, compensation. The second-stage
* pfet loads have their gates on cmfb, and vbp goes out to the CMFB tails.
.subckt bb_opamp_core inp inn outp outn cmfb vbp ibias vdd vss

* bias
* 20 uA from ibias into an nfet diode, L = 1 for output resistance in the mirrors
xmbn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA pfet diode sets vbp for the tail and the CMFB tails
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
* The whole load is under the CMFB, none of it fixed from vbp. With the mixer
* switches off, a fixed part can hold both outputs at vdd while the input pair,
* its gates pulled up through R2, stays cut off.
xm7p outp cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xm7n outn cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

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

* CMFB: resistive sense of the output common mode, pfet pair against vcm.
* The sense side's current is mirrored into the pfet diode on cmfb, so a high
* output common mode turns the loads down and, at the upper rail, off.
.subckt bb_cmfb outp outn vcm cmfb vbp vdd vss
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=100
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=100
* Capacitors across the sense resistors add a zero near 30 MHz for the CM
* loop's phase margin at slow.
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* two 40 uA tails, twice the bias diode
xmtr tr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmts ts vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* pair
* Minimum length, wide, and each body on its source, as in the input pair, so
* that it works with its gates at vcm at slow. The resistor between the
* sources sets the CM loop gain.
xmcr dr vcm tr tr sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmcs ds cms ts ts sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xrdeg tr ts vss sky130_fd_pr__res_high_po w=0.35 l=8

* nfet diodes, the ref side only matches the drain voltages
* L = 0.5 for a light ds node, whose pole sits near the CM crossover at ss.
xmdr dr dr vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmds ds ds vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.875x mirror, a little under 3 to centre the output common mode
xmm cmfb ds vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58

* diode on cmfb, 1/2 of each load
* The CM loop gain grows at ss, 1.62 V, cold and low resistance (more bias,
* tails near triode), and most of that growth is not from xrdeg. A heavier
* diode puts the cmfb pole, which the loads' Miller capacitance pulls down,
* three times higher at the same loop gain, so the crossover stays clear of it.
xmcd cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends bb_cmfb

.subckt bb_opamp inp inn outp outn vcm ibias vdd vss
xcore inp inn outp outn cmfb vbp ibias vdd vss bb_opamp_core
xcmfb outp outn vcm cmfb vbp vdd vss bb_cmfb
.ends bb_opamp
