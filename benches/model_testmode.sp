* model_testmode: 100 kHz gain and phase with each LO phase held on, mux readings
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
+ outip outin outqp outqn rxfe_core
xloads outip outin outqp outqn vss next_stage_loads

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* held phases, I for 0 and 180, Q for 90 and 270
foreach phase 0 90 180 270
  alter vhold{$phase} = $supply
  ac lin 1 100k 100k
  if $phase = 0 or $phase = 180
    let gain = (v(outip) - v(outin)) / (v(emfp) - v(emfn))
  else
    let gain = (v(outqp) - v(outqn)) / (v(emfp) - v(emfn))
  end
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "@@ tm{$phase}_re = $&gain_re"
  echo "@@ tm{$phase}_im = $&gain_im"
  alter vhold{$phase} = 0
end

* mux: 01 LNA bias, 10 LNA output common mode
alter vsel0 = $supply
op
let atest_bias = v(atest)
echo "@@ atest_bias_v = $&atest_bias"
alter vsel0 = 0
alter vsel1 = $supply
op
let atest_cm = v(atest)
echo "@@ atest_cm_v = $&atest_cm"
.endc
.end
