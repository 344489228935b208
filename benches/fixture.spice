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

* The channel filter's inputs as the first stage sees them, for benches of rxfe_core
* that stand in for the filter: its 20 kohm input resistors (the devices of
* cfilter.spice) into virtual grounds held at the IP's vcm, which the filter's
* op-amps hold there.
.subckt filter_inputs outip outin outqp outqn vcm vss
evground vground 0 vcm 0 1
xrip outip vground vss sky130_fd_pr__res_high_po w=0.69 l=42.34
xrin outin vground vss sky130_fd_pr__res_high_po w=0.69 l=42.34
xrqp outqp vground vss sky130_fd_pr__res_high_po w=0.69 l=42.34
xrqn outqn vground vss sky130_fd_pr__res_high_po w=0.69 l=42.34
.ends filter_inputs

* ADC input on each IF output: a 1 pF sampling capacitor, and 40 kohm to the ADC's
* common mode at vcm, the average load of 1 pF switched at 24 MS/s
.subckt adc_input out vground vss
xr out vground vss sky130_fd_pr__res_high_po w=0.69 l=85.83
xc out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends adc_input

.subckt adc_loads outip outin outqp outqn vss
vground vground 0 {0.35*vdd}
xadcip outip vground vss adc_input
xadcin outin vground vss adc_input
xadcqp outqp vground vss adc_input
xadcqn outqn vground vss adc_input
.ends adc_loads

* one LO phase, 25% at half swing, 30 ps edges through 50 ohm
* Duty is taken at half swing and edge is the whole linear ramp. extra delays this
* phase alone, for skew against the others.
.subckt lo_phase out delay=0 duty={lo_duty} edge={lo_edge} extra=0
vlo raw 0 pulse(0 {vdd} {delay+extra} {edge} {edge} {duty*lo_period-edge} {lo_period})
rs raw out 50
.ends lo_phase

* The same phase as a behavioural source, for the benches that run the receiver
* with an RF tone. The pulse source puts a breakpoint at every corner of its edges,
* and the simulator restarts from a 1 ps step after each, so a 75 ns chain run took
* 11740 steps where this one takes 7510 at the 10 ps ceiling. Against runs with a
* 2 ps ceiling it also reads the conversion gain closer (design notes, Sign-off cost).
.subckt lo_trap out delay=0 duty={lo_duty} edge={lo_edge} extra=0
.param start={delay+extra}
blo raw 0 v={time < start ? 0 : vdd*max(0, min(1, min((time - start - lo_period*floor((time - start)/lo_period))/edge, (duty*lo_period + edge - (time - start - lo_period*floor((time - start)/lo_period)))/edge)))}
rs raw out 50
.ends lo_trap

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

* trim code, 0 to 63, as six CMOS levels
.subckt trim_code t0 t1 t2 t3 t4 t5 code=32
vt0 t0 0 {vdd*(floor(code) - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
.ends trim_code

* the IF side: trim code from the parameter ftune, and the ADC inputs
.subckt if_side ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn vss
xcode ft0 ft1 ft2 ft3 ft4 ft5 trim_code code={ftune}
* the simulation's temperature, for the trim search to come back to
btemp corner_temp 0 v=temper
xadc ifip ifin ifqp ifqn vss adc_loads
.ends if_side

.param ftune=32
.param lo_period={1/2.444e9}
.param source_noisy=1

* LO and RF pin conditions, swept by make lo-inputs and make pad-capacitance
.param lo_duty=0.25 lo_edge=30p lo_skew90=0
.param rf_pad_capacitance=200f
