cfilter start-up: supply ramp, inputs falling from the rail as the first stage's do
.include fixture.spice
.include ../cells/cfilter.spice
.options klu

.param ramp=50n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* vcm made as in the chain; the reference current feeds ibias directly, where in
* rxfe it comes through the bias cell's icf mirror
xiref ib vdd iref_source
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.69 l=260
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.69 l=140

* First-stage outputs: at the upper rail until 150 ns, then down to 0.35 vdd over
* 300 ns, slower than the stage's own start-up at every corner, through the stage's
* closed-loop output resistance.
vstage stage 0 pwl(0 0 {ramp} {vdd} 150n {vdd} 450n {0.35*vdd})
rip stage outip 50
rin stage outin 50
rqp stage outqp 50
rqn stage outqn 50

xf outip outin outqp outqn ifip ifin ifqp ifqn vcm ib ft0 ft1 ft2 ft3 ft4 ft5 vdd 0 cfilter
xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn 0 if_side

.ic v(ifip)={vdd} v(ifin)={vdd} v(ifqp)={vdd} v(ifqn)={vdd}
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vcm) v(vdd)

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* At both ends of the trim code and in the middle: each output within 20 mV of its
* mean over the last 500 ns, and the outputs' difference still in the last
* microsecond, which a slowly growing oscillation of the complex poles would not be.
set settle = 0
set cm_error = 0
set ripple = 0
foreach code 0 32 63
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2*floor(rest/2))*$supply
    let rest = floor(rest/2)
    alter @v.xif.xcode.vt{$bit}[dc] = $&level
  end
  tran 1n 10u 0 5n uic
  foreach node ifip ifin ifqp ifqn
    meas tran final avg v($node) from=9.5u to=10u
    let deviation = abs(v($node) - final)
    meas tran last when deviation=0.02 cross=last
    let elapsed = (last - 50n)*1e6
    if elapsed > $settle
      set settle = "$&elapsed"
    end
    let final_{$node} = final
  end
  meas tran reference avg v(vcm) from=9.5u to=10u
  let cm_i = (final_ifip + final_ifin)/2
  let cm_q = (final_ifqp + final_ifqn)/2
  let error = max(abs(cm_i - reference), abs(cm_q - reference))*1e3
  if error > $cm_error
    set cm_error = "$&error"
  end
  let difference_i = v(ifip) - v(ifin)
  let difference_q = v(ifqp) - v(ifqn)
  meas tran high_i max difference_i from=9u to=10u
  meas tran low_i min difference_i from=9u to=10u
  meas tran high_q max difference_q from=9u to=10u
  meas tran low_q min difference_q from=9u to=10u
  let swing = max(high_i - low_i, high_q - low_q)*1e3
  if swing > $ripple
    set ripple = "$&swing"
  end
end
echo "settle_us = $settle"
echo "cm_error_mv = $cm_error"
echo "last_swing_mv = $ripple"
.endc
.end
