* model_mixer: mixer conversion with its LO drivers, the LNA as a Norton source at the shared node
.include fixture.spice
.include ../cells/rxfe.spice

vdd vdd 0 {vdd}
vss vss 0 0

* the LNA biased and loaded by its source, with the EMF at zero
vemf emfp emfn dc 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

xlo0 lo0 lo_phase delay=0
xlo90 lo90 lo_phase delay={lo_period/4}
xlo180 lo180 lo_phase delay={lo_period/2}
xlo270 lo270 lo_phase delay={3*lo_period/4}

vtm tm 0 {vdd}
x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref tm vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe
xloads outip outin outqp outqn vss next_stage_loads

* Norton current of the LNA, pushed into outp and drawn from outn. Its AC value
* gives the output impedance with the switches off, and its sine, set below,
* drives the running mixer. The open-circuit voltage it stands for is the
* current times that impedance.
iinj x1.xcore.outn x1.xcore.outp dc 0 ac 1 sin(0 0 2.45e9)

.save v(x1.xcore.outp) v(x1.xcore.outn) v(x1.bip) v(x1.bin) v(x1.bqp) v(x1.bqn) i(vdd)

.control
set num_threads=1

* output impedance, test mode on and every hold low
ac lin 1 2.45e9 2.45e9
let zout = v(x1.xcore.outp) - v(x1.xcore.outn)
let zout_re = real(zout)
let zout_im = imag(zout)
echo "@@ zout_re = $&zout_re"
echo "@@ zout_im = $&zout_im"
destroy all

* 30 uA at 2.45 GHz, about the open-circuit voltage of a 2 mV EMF
let norton_current = 30e-6
echo "@@ norton_current = $&norton_current"
alter @iinj[sin] = [ 0 $&norton_current 2.45e9 ]

* 50 ns to settle, then one IF period. The hold nodes are within 0.001 dB of
* their final phasor after 40 ns.
alter vtm = 0
tran 2p 220n 50n 10p
meas tran idd avg i(vdd) from=53.333n to=220n
let idd_ma = -idd*1e3
echo "@@ idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata model_mixer.dat v(x1.bip)-v(x1.bin) v(x1.bqp)-v(x1.bqn)
.endc
.end
