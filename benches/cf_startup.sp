cfilter start-up: supply ramp, inputs falling from the rail as the first stage's do
.include fixture.spice
.include ../cells/cfilter.spice
.options klu

.param ramp=50n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* bias current and vcm, made as in the chain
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
.save v(ifip) v(ifin) v(ifqp) v(ifqn) v(vcm)

.control
set num_threads=1
tran 1n 6u 0 5n uic

* each output within 20 mV of its mean over the last 500 ns
let settle = 0
foreach node ifip ifin ifqp ifqn
  meas tran final avg v($node) from=5.5u to=6u
  let deviation = abs(v($node) - final)
  meas tran last when deviation=0.02 cross=last
  if last > settle
    let settle = last
  end
  let final_{$node} = final
end
meas tran reference avg v(vcm) from=5.5u to=6u
let settle_us = (settle - 50n) * 1e6
let cm_i = (final_ifip + final_ifin)/2
let cm_q = (final_ifqp + final_ifqn)/2
let cm_error_mv = max(abs(cm_i - reference), abs(cm_q - reference)) * 1e3
echo "settle_us = $&settle_us"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
