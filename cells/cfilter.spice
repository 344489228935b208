* cfilter: complex channel filter, third-order 1 dB Chebyshev shifted to +6 MHz
.include cf_opamp.spice

* One integrating capacitor and its trim bank. 53% of the nominal is fixed and six
* binary units of 1.41% each switch in on the virtual-ground side, so code 0 to 63
* spans 0.53 to 1.42 times the nominal. The RC product moves from 0.75 to 1.31 over
* the corners, and the op-amps' finite bandwidth lowers every pole by about 10%.
* Each unit's nfet switch scales with its capacitor.
.subckt cf_cap vground out t0 t1 t2 t3 t4 t5 vss fixed=1 unit=1
xfixed vground out sky130_fd_pr__cap_mim_m3_1 w={fixed} l={fixed}
xc0 b0 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc1 b1 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2 mf=2
xc2 b2 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4 mf=4
xc3 b3 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=8 mf=8
xc4 b4 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=16 mf=16
xc5 b5 out sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=32 mf=32
xs0 b0 t0 vground vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 b1 t1 vground vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
xs2 b2 t2 vground vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
xs3 b3 t3 vground vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 mult=8
xs4 b4 t4 vground vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
xs5 b5 t5 vground vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32 mult=32
.ends cf_cap

* Passives of one path: three integrators of a leapfrog ladder. Node 1 sits at 384
* kohm, which keeps the noise of its loss and shift resistors and of its op-amp low
* against the 20 kohm input. Node 2 sits at 60 kohm, where its shift resistors' noise
* halves in power against 120 kohm. Node 3 sits at 80 kohm and is scaled up 1.4 times
* against node 2 (R32 divided and R23 multiplied by 1.4), so the output swings about
* 8 times the input at 6 MHz (18 dB at tt). At 1 dB compression node 1 then
* swings about as far as the output, and the output op-amps clip first. sN are the
* summing nodes, xN the integrator outputs, cN the other path's outputs for
* the shift of each pole by 6 MHz, wired with the sign that the path needs.
.subckt cf_network inp inn s1p s1n s2p s2n s3p s3n x1p x1n x2p x2n x3p x3n
+ c1p c1n c2p c2n c3p c3n t0 t1 t2 t3 t4 t5 vss

* node 1: input, loss, feedback from node 2, shift
xrinp inp s1p vss sky130_fd_pr__res_high_po w=0.69 l=42.34
xrinn inn s1n vss sky130_fd_pr__res_high_po w=0.69 l=42.34
xr1p x1n s1p vss sky130_fd_pr__res_high_po w=0.35 l=394.42
xr1n x1p s1n vss sky130_fd_pr__res_high_po w=0.35 l=394.42
xr12p x2n s1p vss sky130_fd_pr__res_high_po w=0.35 l=246.02
xr12n x2p s1n vss sky130_fd_pr__res_high_po w=0.35 l=246.02
* 50.6 kohm, 1/(2 pi 6 MHz C1)
xrx1p c1p s1p vss sky130_fd_pr__res_high_po w=0.69 l=109.12
xrx1n c1n s1n vss sky130_fd_pr__res_high_po w=0.69 l=109.12
* C1 0.524 pF, g1/(2 pi 1.6 MHz 384 kohm)
xc1p s1p z1n t0 t1 t2 t3 t4 t5 vss cf_cap fixed=11.61 unit=1.747
xc1n s1n z1p t0 t1 t2 t3 t4 t5 vss cf_cap fixed=11.61 unit=1.747
* Phase lead for the op-amps' lag. Each integrator's excess phase is the frequency
* over its loop bandwidth, and a resistor in series with the capacitor leads by the
* frequency times RzC, so the two cancel across the band. 3.2 kohm against node 1's
* loop of about 24 MHz (its 20 kohm input keeps the feedback factor near 0.18), set
* a little under the full lead, which keeps the adjacent channels at low passives. Rz
* is res_high_po so that RzC stays put when the trim follows the sheet resistance.
xrz1p z1n x1n vss sky130_fd_pr__res_high_po w=0.69 l=5.64
xrz1n z1p x1p vss sky130_fd_pr__res_high_po w=0.69 l=5.64

* node 2: from node 1, feedback from node 3, shift
xr21p x1p s2p vss sky130_fd_pr__res_high_po w=0.35 l=98.41
xr21n x1n s2n vss sky130_fd_pr__res_high_po w=0.35 l=98.41
xr23p x3n s2p vss sky130_fd_pr__res_high_po w=0.35 l=114.06
xr23n x3p s2n vss sky130_fd_pr__res_high_po w=0.35 l=114.06
* 16.1 kohm
xrx2p c2p s2p vss sky130_fd_pr__res_high_po w=0.69 l=34.425
xrx2n c2n s2n vss sky130_fd_pr__res_high_po w=0.69 l=34.425
* C2 1.65 pF, g2/(2 pi 1.6 MHz 60 kohm)
xc2p s2p z2n t0 t1 t2 t3 t4 t5 vss cf_cap fixed=20.67 unit=3.183
xc2n s2n z2p t0 t1 t2 t3 t4 t5 vss cf_cap fixed=20.67 unit=3.183
* 0.39 kohm and 0.2 kohm, the same lead at nodes 2 and 3
xrz2p z2n x2n vss sky130_fd_pr__res_high_po w=1.41 l=0.5
xrz2n z2p x2p vss sky130_fd_pr__res_high_po w=1.41 l=0.5

* node 3: from node 2, loss, shift
xr32p x2p s3p vss sky130_fd_pr__res_high_po w=0.35 l=43.76
xr32n x2n s3n vss sky130_fd_pr__res_high_po w=0.35 l=43.76
xr3p x3n s3p vss sky130_fd_pr__res_high_po w=0.35 l=81.48
xr3n x3p s3n vss sky130_fd_pr__res_high_po w=0.35 l=81.48
* 10.5 kohm
xrx3p c3p s3p vss sky130_fd_pr__res_high_po w=0.69 l=22.1
xrx3n c3n s3n vss sky130_fd_pr__res_high_po w=0.69 l=22.1
* C3 2.52 pF, g3/(2 pi 1.6 MHz 80 kohm)
xc3p s3p z3n t0 t1 t2 t3 t4 t5 vss cf_cap fixed=25.65 unit=4.02
xc3n s3n z3p t0 t1 t2 t3 t4 t5 vss cf_cap fixed=25.65 unit=4.02
xrz3p z3n x3n vss sky130_fd_pr__res_high_po w=2.85 l=0.505
xrz3n z3p x3p vss sky130_fd_pr__res_high_po w=2.85 l=0.505

* wire estimate on the summing nodes
cw1p s1p 0 10f
cw1n s1n 0 10f
cw2p s2p 0 10f
cw2n s2n 0 10f
cw3p s3p 0 10f
cw3n s3n 0 10f
.ends cf_network

* The Q path takes I's outputs crossed, so the pass band is where Q leads I by a
* quarter cycle, the wanted channel with the LO below the RF.
.subckt cfilter inip inin inqp inqn outip outin outqp outqn vcm ibias
+ t0 t1 t2 t3 t4 t5 vdd vss

* bias, 20 uA into a 4/1 um diode for the six op-amps, mirrored 1:4 into each
* op-amp and 1:2 into each first integrator's
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* networks
xni inip inin s1ip s1in s2ip s2in s3ip s3in x1ip x1in x2ip x2in outip outin
+ x1qp x1qn x2qp x2qn outqp outqn t0 t1 t2 t3 t4 t5 vss cf_network
xnq inqp inqn s1qp s1qn s2qp s2qn s3qp s3qn x1qp x1qn x2qp x2qn outqp outqn
+ x1in x1ip x2in x2ip outin outip t0 t1 t2 t3 t4 t5 vss cf_network

* op-amps, the first integrators at twice the current for less noise at node 1
xa1i s1ip s1in x1ip x1in vcm ibias vdd vss cf_opamp_double
xa2i s2ip s2in x2ip x2in vcm ibias vdd vss cf_opamp
xa3i s3ip s3in outip outin vcm ibias vdd vss cf_opamp
xa1q s1qp s1qn x1qp x1qn vcm ibias vdd vss cf_opamp_double
xa2q s2qp s2qn x2qp x2qn vcm ibias vdd vss cf_opamp
xa3q s3qp s3qn outqp outqn vcm ibias vdd vss cf_opamp
.ends cfilter
