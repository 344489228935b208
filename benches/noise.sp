* noise: LNA at the LO harmonics with every switch off, baseband and filter at the IF with phase 0 held
.include fixture.spice
.include ../cells/rxfe.spice
.param source_noisy=0

vdd vdd 0 {vdd}
vss vss 0 0
vtm tm 0 {vdd}
vhold0 hold0 0 0
vemf emfp emfn dc 0 ac 1
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source
x1 vdd vss rfp rfn vss vss vss vss iref tm hold0 vss vss vss vss vss atest
+ outip outin outqp outqn ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn rxfe
xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn vss if_side

.control
set num_threads=1

* LNA alone, gain and input noise at k times the LO
foreach k 1 3 5 7
  let frequency = $k*2.444e9
  noise v(x1.xcore.outp, x1.xcore.outn) vemf lin 1 $&frequency $&frequency
  let input = inoise_spectrum
  echo "@@ input_k$k = $&input"
  ac lin 1 $&frequency $&frequency
  let gain = mag(v(x1.xcore.outp) - v(x1.xcore.outn))
  echo "@@ gain_k$k = $&gain"
end

* baseband at the IF through the held switch pair
op
let supply = v(vdd)
set supply = "$&supply"
alter vhold0 = $supply
ac lin 1 6e6 6e6
let baseband_gain = mag((v(outip) - v(outin)) / (v(x1.xcore.outp) - v(x1.xcore.outn)))
echo "@@ baseband_gain = $&baseband_gain"
noise v(outip, outin) vemf lin 1 6e6 6e6 1
print all > baseband_noise.txt

* the same at the filter's I output, for the filter's own devices
noise v(ifip, ifin) vemf lin 1 6e6 6e6 1
print all > filter_noise.txt
.endc
.end
