LO gap at the mixer switch gates, whole rxfe
.include fixture.spice
.include ../cells/rxfe.spice

vdd vdd 0 {vdd}
vss vss 0 0

* RF input quiet
vemf emfp emfn 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

* phases with a start offset so that the first edges are clean
xlo0 lo0 lo_phase delay=50p
xlo90 lo90 lo_phase delay={50p+lo_period/4} extra={lo_skew90}
xlo180 lo180 lo_phase delay={50p+lo_period/2}
xlo270 lo270 lo_phase delay={50p+3*lo_period/4}

* tm, holds and mux selects low, normal reception
x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref vss vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core

* next filter stage
xloads outip outin outqp outqn vss next_stage_loads

.control
save v(vdd) v(x1.xcore.g0) v(x1.xcore.g90) v(x1.xcore.g180) v(x1.xcore.g270)
* A 2 ps ceiling on the step moves the gaps by 0.02 ps at most against 0.5 ps, at a
* third of the cost.
tran 0.5p 1.85n 0 2p

meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let per = 1/2.444e9
let t0 = 2*per + 50e-12
let t1 = t0 + 2*per

* A gate that never turns off overlaps both neighbours throughout, and the
* crossings below would not exist. The gap is then given as minus one period.
meas tran floor0 min v(x1.xcore.g0) from=$&t0 to=$&t1
meas tran floor90 min v(x1.xcore.g90) from=$&t0 to=$&t1
meas tran floor180 min v(x1.xcore.g180) from=$&t0 to=$&t1
meas tran floor270 min v(x1.xcore.g270) from=$&t0 to=$&t1
let floor = max(max(floor0, floor90), max(floor180, floor270))

* gate peaks, lowest phase as a share of the supply
* A gate can pass the supply by some tens of millivolts as lo_final's input rises,
* through the final stage's gate-drain capacitance, so 100 is not a ceiling.
meas tran peak0 max v(x1.xcore.g0) from=$&t0 to=$&t1
meas tran peak90 max v(x1.xcore.g90) from=$&t0 to=$&t1
meas tran peak180 max v(x1.xcore.g180) from=$&t0 to=$&t1
meas tran peak270 max v(x1.xcore.g270) from=$&t0 to=$&t1
let gate_peak_pct = 100*min(min(peak0, peak90), min(peak180, peak270))/vsup
echo "gate_peak_pct = $&gate_peak_pct"

if floor > vh
  let gap_ps = -per*1e12
  echo "gap_ps = $&gap_ps"
else
  * crossings, one settled cycle from phase 0 on
  meas tran r0 when v(x1.xcore.g0)=$&vh rise=1 td=$&t0
  meas tran f0 when v(x1.xcore.g0)=$&vh fall=1 td=$&r0
  meas tran r90 when v(x1.xcore.g90)=$&vh rise=1 td=$&r0
  meas tran f90 when v(x1.xcore.g90)=$&vh fall=1 td=$&r90
  meas tran r180 when v(x1.xcore.g180)=$&vh rise=1 td=$&r90
  meas tran f180 when v(x1.xcore.g180)=$&vh fall=1 td=$&r180
  meas tran r270 when v(x1.xcore.g270)=$&vh rise=1 td=$&r180
  meas tran f270 when v(x1.xcore.g270)=$&vh fall=1 td=$&r270
  meas tran r360 when v(x1.xcore.g0)=$&vh rise=1 td=$&r270

  let gap0 = r90 - f0
  let gap90 = r180 - f90
  let gap180 = r270 - f180
  let gap270 = r360 - f270
  let gap_ps = min(min(gap0, gap90), min(gap180, gap270))*1e12

  let width0 = f0 - r0
  let width90 = f90 - r90
  let width180 = f180 - r180
  let width270 = f270 - r270
  let pulse_min_ps = min(min(width0, width90), min(width180, width270))*1e12
  let duty0_pct = 100*width0/per
  let duty90_pct = 100*width90/per
  let duty180_pct = 100*width180/per
  let duty270_pct = 100*width270/per

  echo "gap_ps = $&gap_ps"
  echo "pulse_min_ps = $&pulse_min_ps"
  echo "duty0_pct = $&duty0_pct"
  echo "duty90_pct = $&duty90_pct"
  echo "duty180_pct = $&duty180_pct"
  echo "duty270_pct = $&duty270_pct"
end
.endc
.end
