* chain: 2.45 GHz RF to 6 MHz IF, I and Q, supply current
.include fixture.spice
.include ../cells/rxfe.spice
.include chain_circuit.spice

* 200 ns to settle, then 500 ns: 1225 RF, 1222 LO and 3 IF cycles. Saving starts
* a little early so that the window lies inside the data.
.tran 2p 700n 190n 10p
.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn) i(vdd)

.control
run
meas tran idd avg i(vdd) from=200n to=700n
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
.endc
.end
