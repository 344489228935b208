* startup: supply ramp with the LO running, baseband outputs starting at the upper rail
.include fixture.spice
.include ../cells/rxfe.spice
.options klu

.param ramp=50n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0

vemf emfp emfn 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

xlo0 lo0 lo_smooth delay=0
xlo90 lo90 lo_smooth delay={lo_period/4}
xlo180 lo180 lo_smooth delay={lo_period/2}
xlo270 lo270 lo_smooth delay={3*lo_period/4}

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref vss vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe

xloads outip outin outqp outqn vss next_stage_loads

.ic v(outip)={vdd} v(outin)={vdd} v(outqp)={vdd} v(outqn)={vdd}
.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(x1.vcm)

* The off-chip DC blocks charge through the gate bias resistors in about
* 100 us, a board matter, so they start at their operating point and
* everything on chip starts from zero.
.control
set num_threads=1
op
let block = -v(rfp)
set block = "$&block"
alter @c.xsource.cbp[ic] = $block
alter @c.xsource.cbn[ic] = $block
* 600 ns is the least run that can still show the 500 ns row failing. The final
* value then lies about 1.4 mV short of the one at 800 ns at tt, which moves
* settle_ns by about 4 ns.
tran 10p 600n 0 20p uic

let settle = 0
foreach node outip outin outqp outqn
  meas tran final avg v($node) from=550n to=600n
  let deviation = abs(v($node) - final)
  meas tran last when deviation=0.02 cross=last
  if last > settle
    let settle = last
  end
end
let settle_ns = (settle - 50n) * 1e9
echo "settle_ns = $&settle_ns"

* An output held at a rail also settles, so the final common mode is
* checked against vcm as well.
meas tran reference avg v(x1.vcm) from=550n to=600n
let common_i = (v(outip) + v(outin))/2
let common_q = (v(outqp) + v(outqn))/2
meas tran cm_i avg common_i from=550n to=600n
meas tran cm_q avg common_q from=550n to=600n
let cm_error_mv = max(abs(cm_i - reference), abs(cm_q - reference)) * 1e3
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
