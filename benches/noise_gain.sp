* noise_gain: conversion gain of the transistor chain for the noise estimate
.include fixture.spice
.include ../cells/rxfe.spice
.include chain_circuit.spice
.options klu

* 50 ns to settle, then one IF period, as in the chain bench
.tran 2p 220n 48n 10p
.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata noise_gain.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
.endc
.end
