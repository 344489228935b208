* trim_test: the tester's trim step through held phase 0 against the bench search, whole rxfe
.include fixture.spice
.include ../cells/rxfe.spice
.options klu

vdd vdd 0 {vdd}
vss vss 0 0

* tester's tone, off during the bench search
vemf emfp emfn dc 0 ac 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

* test pins, at rest for the bench search
vtm tm 0 0
vhold0 hold0 0 0
vhold90 hold90 0 0
vhold180 hold180 0 0
vhold270 hold270 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref tm hold0 hold90 hold180 hold270 sel0 sel1 atest
+ outip outin outqp outqn ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn rxfe
xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn vss if_side

* tester's probes on the I outputs of the first stage
cprobeip outip 0 0.5p
cprobein outin 0 0.5p

* test currents into the first stage's outputs, for the bench search as in chain_filter.sp
iinjip 0 outip dc 0 ac 0
iinjin 0 outin dc 0 ac 0
iinjqp 0 outqp dc 0 ac 0
iinjqn 0 outqn dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* bench search at rest, quadrature test currents
alter @iinjip[acmag] = 1
alter @iinjin[acmag] = 1
alter @iinjin[acphase] = 180
alter @iinjqp[acmag] = 1
alter @iinjqp[acphase] = 90
alter @iinjqn[acmag] = 1
alter @iinjqn[acphase] = 270
.include trim.control
set search_code = $best
alter @iinjip[acmag] = 0
alter @iinjin[acmag] = 0
alter @iinjqp[acmag] = 0
alter @iinjqn[acmag] = 0

* tester's condition: hold 0 with every LO pin high, tone at the RF pins
option temp=27
alter vdd dc=1.8
set supply = 1.8
alter vtm dc=1.8
alter vhold0 dc=1.8
alter vlo0 dc=1.8
alter vlo90 dc=1.8
alter vlo180 dc=1.8
alter vlo270 dc=1.8
alter @vemf[acmag] = 1

* The tester's bisection is the bench search's, on the same reading: the IF output over
* the first stage's output on the I path at each tone. Reading the IF output alone would
* add the first stage's own tilt (stage_tilt_db) to every step of the search.
.include trim_search.control
set test_code = $best

* How far a common offset on every tilt may go before the choice between the last two
* codes flips, and the tilt of one code step
let margin = abs($low_tilt + $high_tilt)/2
let code_step = $low_tilt - $high_tilt
set test_margin = "$&margin"
set test_step = "$&code_step"

* the first stage's own tilt and the two readings' offset, at the tester's code
let rest = $test_code
foreach bit 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*$supply
  let rest = floor(rest/2)
  alter @v.xif.xcode.vt{$bit}[dc] = $&level
end
ac lin 3 4.45e6 7.65e6
let stage = abs(v(outip) - v(outin))
let held = abs(v(ifip) - v(ifin))/stage
let if_i = abs(v(ifip) - v(ifin))
let stage_tilt_db = db(stage[2]/stage[0])
let stage_gain_db = db(stage[0])
let if_gain_low_db = db(if_i[0])
let if_gain_high_db = db(if_i[2])
echo "stage_tilt_db = $&stage_tilt_db"
echo "stage_gain_db = $&stage_gain_db"
echo "if_gain_low_db = $&if_gain_low_db"
echo "if_gain_high_db = $&if_gain_high_db"
let held_tilt = db(held[2]/held[0])
set held_tilt = "$&held_tilt"

* The test currents give quadrature at the first stage's outputs only at rest, where
* both stages look the same. With phase 0 held, Q's output impedance differs from I's.
alter @vemf[acmag] = 0
alter vtm dc=0
alter vhold0 dc=0
alter vlo0 dc=0
alter vlo90 dc=0
alter vlo180 dc=0
alter vlo270 dc=0
alter @iinjip[acmag] = 1
alter @iinjin[acmag] = 1
alter @iinjqp[acmag] = 1
alter @iinjqn[acmag] = 1
ac lin 3 4.45e6 7.65e6
let quadrature = abs(v(ifip) - v(ifin))/abs(v(outip) - v(outin))
let reading_offset_db = $held_tilt - db(quadrature[2]/quadrature[0])
echo "reading_offset_db = $&reading_offset_db"

echo "trim_search_code = $search_code"
echo "trim_test_code = $test_code"
let difference = $test_code - $search_code
echo "trim_code_difference = $&difference"
echo "trim_test_margin_db = $test_margin"
echo "trim_test_step_db = $test_step"
.endc
.end
