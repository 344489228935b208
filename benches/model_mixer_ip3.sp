* model_mixer_ip3: mixer two-tone at 6 and 9 MHz, the LNA as a Norton source at the shared node
.include fixture.spice
.include ../cells/rxfe.spice
.options klu
* 100 uA a tone, about the open-circuit voltage of a 10 mV EMF
.param first_current=100u second_current=100u
.include model_mixer_circuit.spice

* The LO as pulse sources. At the 10 ps ceiling the products, 80 dB under the tones,
* carry the step's error: against runs with a 2 ps ceiling (4.11 and 4.13 V at tt, both
* sources) the pulse reads the switches' intercept 13% low and the behavioural
* trapezoid 11% high. The low side is kept (design notes, Sign-off cost).
xlo0 lo0 lo_phase delay=0
xlo90 lo90 lo_phase delay={lo_period/4}
xlo180 lo180 lo_phase delay={lo_period/2}
xlo270 lo270 lo_phase delay={3*lo_period/4}

.control
set num_threads=1
let norton_current = 100e-6
echo "@@ norton_current = $&norton_current"

* 50 ns to settle, then 333 ns: 2, 3 and 4 cycles at 6, 9 and 12 MHz, one at 3 MHz
tran 2p 384n 50n 10p
meas tran idd avg i(vdd) from=50.667n to=384n
let idd_ma = -idd*1e3
echo "@@ idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata model_mixer_ip3.dat v(x1.bip)-v(x1.bin) v(x1.bqp)-v(x1.bqn)
.endc
.end
