* noise_gain: conversion gain of the transistor chain for the noise estimate
.include fixture.spice
.include ../cells/rxfe.spice
.include chain_circuit.spice

* 130 ns to settle, then one IF period
.tran 2p 300n 125n 10p
.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata noise_gain.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
.endc
.end
