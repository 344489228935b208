* chain: 2.45 GHz RF to 6 MHz IF, I and Q, supply current
.include fixture.spice
.include ../cells/rxfe.spice
.include chain_circuit.spice
.options klu

* 50 ns to settle, then one IF period (166.7 ns). The window holds whole cycles of the
* IF and its harmonics but not of the LO, whose remainder at the outputs is too small
* to matter: against a 500 ns window the gains moved by 0.002 dB at tt. Saving starts
* a little early so that the window lies inside the data.
.tran 2p 220n 48n 10p
.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn) i(vdd)

.control
run
meas tran idd avg i(vdd) from=53.333n to=220n
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
.endc
.end
