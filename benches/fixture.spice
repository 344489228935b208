* bench fixture: RF source, reference current, LO phases, next-stage load

* 200 ohm differential source, off-chip 10 nF blocks, 200 fF pad per pin
* The 1 Gohm legs only give the floating EMF a DC reference and are kept silent.
.subckt rf_source emfp emfn rfp rfn pad={rf_pad_capacitance}
rgp emfp 0 1e9 noisy=0
rgn emfn 0 1e9 noisy=0
rsp emfp sp 100 noisy={source_noisy}
rsn emfn sn 100 noisy={source_noisy}
cbp sp rfp 10n
cbn sn rfn 10n
cpadp rfp 0 {pad}
cpadn rfn 0 {pad}
.ends rf_source

* 20 uA as a bandgap voltage over res_high_po, so it follows the resistor corner
.subckt iref_source iref vdd
vbg bg 0 1.2
vsense bg rs 0
xr rs 0 0 sky130_fd_pr__res_high_po w=0.69 l=126
fmirror vdd iref vsense 1
.ends iref_source

* next filter stage, 20 kohm to its virtual ground and 0.5 pF per output
.subckt next_stage out vground vss
xr out vground vss sky130_fd_pr__res_high_po w=0.69 l=41
xc out vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends next_stage

* the four outputs into the next stage, whose virtual ground sits at the IP's vcm
.subckt next_stage_loads outip outin outqp outqn vss
vground vground 0 {0.35*vdd}
xloadip outip vground vss next_stage
xloadin outin vground vss next_stage
xloadqp outqp vground vss next_stage
xloadqn outqn vground vss next_stage
.ends next_stage_loads

* one LO phase, 25% at half swing, 30 ps edges through 50 ohm
* Duty is taken at half swing and edge is the whole linear ramp. extra delays this
* phase alone, for skew against the others.
.subckt lo_phase out delay=0 duty={lo_duty} edge={lo_edge} extra=0
vlo raw 0 pulse(0 {vdd} {delay+extra} {edge} {edge} {duty*lo_period-edge} {lo_period})
rs raw out 50
.ends lo_phase

* The same phase with tanh edges of 30 ps (10 to 90%), so that the simulator
* takes no breakpoints at the edges. It crosses half swing at the same times as
* lo_phase and saves a fifth of a run, but the edge shape moves the chain's gain
* by 0.05 dB at slow, so only the start-up bench, whose settling does not see it
* (0.1 ns at tt), uses it.
.subckt lo_smooth out delay=0
.param omega={2*3.14159265358979/lo_period}
.param width={omega*30p/2.2}
blo raw 0 v={vdd/2*(1 + tanh((cos(omega*(time - delay) - 0.785398163) - 0.707106781)/(0.707106781*width)))}
rs raw out 50
.ends lo_smooth

.param lo_period={1/2.444e9}
.param source_noisy=1

* LO and RF pin conditions, swept by make lo-inputs and make pad-capacitance
.param lo_duty=0.25 lo_edge=30p lo_skew90=0
.param rf_pad_capacitance=200f
