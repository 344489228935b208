* mixer with its LO drivers, the LNA as a Norton source at the shared node

vdd vdd 0 {vdd}
vss vss 0 0

* the LNA biased and loaded by its source, with the EMF at zero
vemf emfp emfn dc 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

* the four LO phases lo0 to lo270 come from the deck that includes this file

vtm tm 0 0
x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref tm vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core
xloads outip outin outqp outqn vss next_stage_loads

* Norton currents of the LNA, pushed into outp and drawn from outn, set by the
* deck. The open-circuit voltage each stands for is the current times the
* output impedance from model_lna.
iinj x1.xcore.outn x1.xcore.outp dc 0 sin(0 {first_current} 2.450e9)
iinj2 x1.xcore.outn x1.xcore.outp dc 0 sin(0 {second_current} 2.453e9)

.save v(x1.xcore.outp) v(x1.xcore.outn) v(x1.bip) v(x1.bin) v(x1.bqp) v(x1.bqn) i(vdd)
