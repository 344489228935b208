* startup: supply ramp with the LO running, baseband outputs starting at the upper rail
.include fixture.spice
.include ../cells/rxfe.spice

.param ramp=50n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0
vhalf vhalf 0 {vdd/2}

vemf emfp emfn 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

xlo0 lo0 lo_phase delay=0
xlo90 lo90 lo_phase delay={lo_period/4}
xlo180 lo180 lo_phase delay={lo_period/2}
xlo270 lo270 lo_phase delay={3*lo_period/4}

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref vss vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe

xloadip outip vhalf vss next_stage
xloadin outin vhalf vss next_stage
xloadqp outqp vhalf vss next_stage
xloadqn outqn vhalf vss next_stage

.ic v(outip)={vdd} v(outin)={vdd} v(outqp)={vdd} v(outqn)={vdd}
.save v(outip) v(outin) v(outqp) v(outqn) v(rfp)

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
tran 10p 800n 0 20p uic

let settle = 0
foreach node outip outin outqp outqn
  meas tran final avg v($node) from=750n to=800n
  let deviation = abs(v($node) - final)
  meas tran last when deviation=0.02 cross=last
  if last > settle
    let settle = last
  end
end
let settle_ns = (settle - 50n) * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end
