* testmode: 100 kHz gain with each LO phase held on, then turned on through its LO input, mux readings
.include fixture.spice
.include ../cells/rxfe.spice

vdd vdd 0 {vdd}
vss vss 0 0

vemf emfp emfn dc 0 ac 1
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

vtm tm 0 {vdd}
vhold0 hold0 0 0
vhold90 hold90 0 0
vhold180 hold180 0 0
vhold270 hold270 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0

* static LO levels from the tester's digital channels
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 0
vlo270 lo270 0 0

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref tm hold0 hold90 hold180 hold270 sel0 sel1 atest
+ outip outin outqp outqn rxfe_core

xloads outip outin outqp outqn vss next_stage_loads

* The LO is static in test mode, so the tester's tone is a small-signal AC
* run about each held operating point.
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* held phases, LO pins low
alter vhold0 = $supply
ac lin 1 100k 100k
let gain0_db = db(v(outip) - v(outin))
echo "gain0_db = $&gain0_db"
set held0 = "$&gain0_db"
alter vhold0 = 0

alter vhold90 = $supply
ac lin 1 100k 100k
let gain90_db = db(v(outqp) - v(outqn))
echo "gain90_db = $&gain90_db"
set held90 = "$&gain90_db"
alter vhold90 = 0

alter vhold180 = $supply
ac lin 1 100k 100k
let gain180_db = db(v(outip) - v(outin))
echo "gain180_db = $&gain180_db"
set held180 = "$&gain180_db"
alter vhold180 = 0

alter vhold270 = $supply
ac lin 1 100k 100k
let gain270_db = db(v(outqp) - v(outqn))
echo "gain270_db = $&gain270_db"
set held270 = "$&gain270_db"
alter vhold270 = 0

* held phases with every LO pin high
* tm must keep the three other phases off. A predriver that passed its LO input
* in test mode would join I to Q, and the held path's gain would fall.
set worst = "0"
set idle = "-1000"
alter vlo0 = $supply
alter vlo90 = $supply
alter vlo180 = $supply
alter vlo270 = $supply

alter vhold0 = $supply
ac lin 1 100k 100k
let blocked_gain0_db = db(v(outip) - v(outin))
echo "blocked_gain0_db = $&blocked_gain0_db"
let worst = max($worst, abs(blocked_gain0_db - $held0))
set worst = "$&worst"
let idle = max($idle, db(v(outqp) - v(outqn)))
set idle = "$&idle"
alter vhold0 = 0

alter vhold90 = $supply
ac lin 1 100k 100k
let blocked_gain90_db = db(v(outqp) - v(outqn))
echo "blocked_gain90_db = $&blocked_gain90_db"
let worst = max($worst, abs(blocked_gain90_db - $held90))
set worst = "$&worst"
let idle = max($idle, db(v(outip) - v(outin)))
set idle = "$&idle"
alter vhold90 = 0

alter vhold180 = $supply
ac lin 1 100k 100k
let blocked_gain180_db = db(v(outip) - v(outin))
echo "blocked_gain180_db = $&blocked_gain180_db"
let worst = max($worst, abs(blocked_gain180_db - $held180))
set worst = "$&worst"
let idle = max($idle, db(v(outqp) - v(outqn)))
set idle = "$&idle"
alter vhold180 = 0

alter vhold270 = $supply
ac lin 1 100k 100k
let blocked_gain270_db = db(v(outqp) - v(outqn))
echo "blocked_gain270_db = $&blocked_gain270_db"
let worst = max($worst, abs(blocked_gain270_db - $held270))
set worst = "$&worst"
let idle = max($idle, db(v(outip) - v(outin)))
set idle = "$&idle"
alter vhold270 = 0

alter vlo0 = 0
alter vlo90 = 0
alter vlo180 = 0
alter vlo270 = 0

* each phase turned on through its LO input, tm low
alter vtm = 0

alter vlo0 = $supply
ac lin 1 100k 100k
let lo_gain0_db = db(v(outip) - v(outin))
echo "lo_gain0_db = $&lo_gain0_db"
let worst = max($worst, abs(lo_gain0_db - $held0))
set worst = "$&worst"
let idle = max($idle, db(v(outqp) - v(outqn)))
set idle = "$&idle"
alter vlo0 = 0

alter vlo90 = $supply
ac lin 1 100k 100k
let lo_gain90_db = db(v(outqp) - v(outqn))
echo "lo_gain90_db = $&lo_gain90_db"
let worst = max($worst, abs(lo_gain90_db - $held90))
set worst = "$&worst"
let idle = max($idle, db(v(outip) - v(outin)))
set idle = "$&idle"
alter vlo90 = 0

alter vlo180 = $supply
ac lin 1 100k 100k
let lo_gain180_db = db(v(outip) - v(outin))
echo "lo_gain180_db = $&lo_gain180_db"
let worst = max($worst, abs(lo_gain180_db - $held180))
set worst = "$&worst"
let idle = max($idle, db(v(outqp) - v(outqn)))
set idle = "$&idle"
alter vlo180 = 0

alter vlo270 = $supply
ac lin 1 100k 100k
let lo_gain270_db = db(v(outqp) - v(outqn))
echo "lo_gain270_db = $&lo_gain270_db"
let worst = max($worst, abs(lo_gain270_db - $held270))
set worst = "$&worst"
let idle = max($idle, db(v(outip) - v(outin)))
set idle = "$&idle"
alter vlo270 = 0

* every phase off with tm low and the LO pins low, as in the mux steps
ac lin 1 100k 100k
let idle = max($idle, max(db(v(outip) - v(outin)), db(v(outqp) - v(outqn))))
set idle = "$&idle"
alter vtm = $supply

* largest step against its held gain, and the least held gain over the loudest
* path that should be silent
echo "lo_step_error_db = $worst"
let isolation_db = min(min($held0, $held90), min($held180, $held270)) - $idle
echo "isolation_db = $&isolation_db"

* mux: 01 LNA bias, 10 LNA output common mode
alter vsel0 = $supply
op
let atest_vbias = v(atest)
let vbias = v(x1.vbias)
echo "atest_vbias = $&atest_vbias"
echo "vbias = $&vbias"
alter vsel0 = 0
alter vsel1 = $supply
op
let atest_vcm_lna = v(atest)
let vcm_lna = v(x1.vcm_lna)
echo "atest_vcm_lna = $&atest_vcm_lna"
echo "vcm_lna = $&vcm_lna"
.endc
.end
