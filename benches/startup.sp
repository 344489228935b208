* startup: supply ramp with the LO running, baseband outputs starting at the upper rail
.include fixture.spice
.include ../cells/rxfe.spice
* A relative tolerance of 2e-3 halves the run and moves settle_ns by 0.6 ns at tt.
* A 40 ps step ceiling with trtol of 20 halves the steps (15023 against 30133 in
* 600 ns at tt) and moves settle_ns by 0.3 ns at tt and 0.8 ns at slow, and the CM
* error by 0.6 and -0.4 mV (design notes, Sign-off cost).
.options klu reltol=2e-3 trtol=20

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
+ outip outin outqp outqn rxfe_core

xloads outip outin outqp outqn vss next_stage_loads

.ic v(outip)={vdd} v(outin)={vdd} v(outqp)={vdd} v(outqn)={vdd}
.save v(outip) v(outin) v(outqp) v(outqn) v(rfp) v(x1.vcm)

* The off-chip DC blocks charge through the LNA's 20 kohm gate feeds with a
* time constant of about 0.2 ms, a board matter, so they start at their
* operating point and everything on chip starts from zero.
.control
set num_threads=1
op
let block = -v(rfp)
set block = "$&block"
alter @c.xsource.cbp[ic] = $block
alter @c.xsource.cbn[ic] = $block
* 600 ns is the least run that can still show the 500 ns row failing. Most corners
* have settled long before, so the run pauses at 450 ns and goes on only where that
* first look cannot decide.
stop when time > 450n
tran 10p 600n 0 40p uic

* The outputs close on their final value with a time constant of about 90 ns at
* tt, so the run's last 50 ns still lie about 1.4 mV short of it. Three 50 ns
* averages give the final value by Aitken's extrapolation while they close
* geometrically (ratio under 0.9). A tail slower than that, still moving by more
* than 1 mV in 50 ns, counts as not settled by the end of the run. At 450 ns the
* figures stand only if every output and vcm closes geometrically and every output
* left its 20 mV band by 400 ns. Otherwise the run goes on to 600 ns and they are
* taken again there.
let decided = 0
dowhile decided < 1
  let stop_time = time[length(time) - 1]
  let final_run = stop_time > 590n
  let w0 = stop_time - 150n
  let w1 = stop_time - 100n
  let w2 = stop_time - 50n
  let settle = 0
  let correction = 0
  let geometric = 1
  foreach node outip outin outqp outqn
    meas tran early avg v($node) from=$&w0 to=$&w1
    meas tran middle avg v($node) from=$&w1 to=$&w2
    meas tran final avg v($node) from=$&w2 to=$&stop_time
    let step1 = middle - early
    let step2 = final - middle
    let ratio = 0
    if abs(step1) > 1e-5
      let ratio = step2 / step1
    end
    let moving = 0
    if ratio > 0 and ratio < 0.9
      let final = final + step2 * ratio / (1 - ratio)
      let correction = max(correction, abs(step2 * ratio / (1 - ratio)))
    else
      let geometric = 0
      if abs(step2) > 1e-3
        let moving = 1
      end
    end
    let final_{$node} = final
    let deviation = abs(v($node) - final)
    meas tran last when deviation=0.02 cross=last
    if moving > 0
      let last = stop_time
    end
    if last > settle
      let settle = last
    end
  end

  * An output held at a rail also settles, so the final common mode is
  * checked against vcm as well.
  * vcm closes on its value as slowly, so it is extrapolated the same way.
  meas tran early avg v(x1.vcm) from=$&w0 to=$&w1
  meas tran middle avg v(x1.vcm) from=$&w1 to=$&w2
  meas tran reference avg v(x1.vcm) from=$&w2 to=$&stop_time
  let step1 = middle - early
  let step2 = reference - middle
  let ratio = 0
  if abs(step1) > 1e-5
    let ratio = step2 / step1
  end
  if ratio > 0 and ratio < 0.9
    let reference = reference + step2 * ratio / (1 - ratio)
  else
    let geometric = 0
  end

  if final_run > 0.5 or (geometric > 0.5 and settle < w2)
    let decided = 1
  else
    delete all
    resume
  end
end

let settle_ns = (settle - 50n) * 1e9
let correction_mv = correction * 1e3
let stop_ns = stop_time * 1e9
echo "settle_ns = $&settle_ns"
echo "final_correction_mv = $&correction_mv"
echo "run_end_ns = $&stop_ns"
let cm_i = (final_outip + final_outin)/2
let cm_q = (final_outqp + final_outqn)/2
let cm_error_mv = max(abs(cm_i - reference), abs(cm_q - reference)) * 1e3
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
