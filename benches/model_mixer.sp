* model_mixer: mixer conversion with its LO drivers, the LNA as a Norton source at the shared node
.include fixture.spice
.include ../cells/rxfe.spice
.options klu
* 30 uA at 2.450 GHz, about the open-circuit voltage of a 2 mV EMF
.param first_current=30u second_current=0
.include model_mixer_circuit.spice

* The LO as the chain's behavioural trapezoid. At the nominal tt corner, runs of both
* sources with a 2 ps ceiling differ by 0.005 dB and 0.05 degree, and this one reads
* within 0.007 dB and 0.06 degree of both, as the pulse source does at 10 ps, with a
* quarter less CPU. On mismatch samples the 10 ps ceiling reads the I/Q balance up to
* 0.2 dB and 0.5 degree off with either source (design notes, Sign-off cost).
xlo0 lo0 lo_trap delay=0
xlo90 lo90 lo_trap delay={lo_period/4}
xlo180 lo180 lo_trap delay={lo_period/2}
xlo270 lo270 lo_trap delay={3*lo_period/4}

.control
set num_threads=1
let norton_current = 30e-6
echo "@@ norton_current = $&norton_current"

* 50 ns to settle, then a 25 ns window in which the extraction fits a constant and
* the IF, as the chain bench does. The hold nodes are within 0.001 dB of their final
* phasor after 40 ns.
tran 2p 75n 48n 10p
meas tran idd avg i(vdd) from=50n to=75n
let idd_ma = -idd*1e3
echo "@@ idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata model_mixer.dat v(x1.bip)-v(x1.bin) v(x1.bqp)-v(x1.bqn)
.endc
.end
