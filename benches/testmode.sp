* testmode: 100 kHz gain with each LO phase held on, mux readings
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

x1 vdd vss rfp rfn vss vss vss vss iref tm hold0 hold90 hold180 hold270 sel0 sel1 atest
+ outip outin outqp outqn rxfe

xloads outip outin outqp outqn vss next_stage_loads

* The LO is static in test mode, so the tester's tone is a small-signal AC
* run about each held operating point.
.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

alter vhold0 = $supply
ac lin 1 100k 100k
let gain0_db = db(v(outip) - v(outin))
echo "gain0_db = $&gain0_db"
alter vhold0 = 0

alter vhold90 = $supply
ac lin 1 100k 100k
let gain90_db = db(v(outqp) - v(outqn))
echo "gain90_db = $&gain90_db"
alter vhold90 = 0

alter vhold180 = $supply
ac lin 1 100k 100k
let gain180_db = db(v(outip) - v(outin))
echo "gain180_db = $&gain180_db"
alter vhold180 = 0

alter vhold270 = $supply
ac lin 1 100k 100k
let gain270_db = db(v(outqp) - v(outqn))
echo "gain270_db = $&gain270_db"
alter vhold270 = 0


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
