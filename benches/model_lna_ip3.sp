* model_lna_ip3: LNA two-tone at 2.425 and 2.45 GHz, every switch off
.include fixture.spice
.include ../cells/rxfe.spice
.options klu

vdd vdd 0 {vdd}
vss vss 0 0

* two tones in series on the EMF, levels set below
vtone1 emfp mid sin(0 10m 2.425e9)
vtone2 mid emfn sin(0 10m 2.45e9)
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

vtm tm 0 {vdd}
x1 vdd vss rfp rfn vss vss vss vss iref tm vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core
xloads outip outin outqp outqn vss next_stage_loads

.save v(emfp) v(emfn) v(x1.xcore.outp) v(x1.xcore.outn)

* 20 ns to settle, then 40 ns: 96 to 99 cycles of the tones and their products at
* 2.400 and 2.475 GHz. Against tones 10 MHz apart in a 100 ns window the intercept
* reads 2% lower at tt. The step is held to 5 ps because at 10 ps the upper product
* read 15% low.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 10m 20m
  alter @vtone1[sin] = [ 0 $level 2.425e9 ]
  alter @vtone2[sin] = [ 0 $level 2.45e9 ]
  tran 2p 60n 19n 5p
  wrdata model_lna_ip3_{$level}.dat v(emfp)-v(emfn) v(x1.xcore.outp)-v(x1.xcore.outn)
  destroy all
end
.endc
.end
