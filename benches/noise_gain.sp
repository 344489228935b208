* noise_gain: conversion gain of the transistor chain for the noise estimate
.include fixture.spice
.include ../cells/rxfe.spice
.options klu

* The receiver without its filter, which only loads the first stage here and would
* double the run. The filter's input stand-in loads the stage instead.
.param rf_freq=2.450e9
.param emf_amplitude=2m
vdd vdd 0 {vdd}
vss vss 0 0
vemf emfp emfn sin(0 {emf_amplitude} {rf_freq})
.include receiving_core.spice
xloads outip outin outqp outqn vss next_stage_loads

* 50 ns to settle, then a 25 ns window for the fit, as in the chain bench
.tran 2p 75n 48n 10p
.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata noise_gain.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
.endc
.end
