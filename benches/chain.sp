* chain: 2.45 GHz RF to 6 MHz IF, I and Q, supply current
.include fixture.spice
.include ../cells/rxfe.spice

.param rf_freq=2.450e9
.param emf_amplitude=2m

vdd vdd 0 {vdd}
vss vss 0 0

* source EMF, differential
vemf emfp emfn sin(0 {emf_amplitude} {rf_freq})
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

xlo0 lo0 lo_phase delay=0
xlo90 lo90 lo_phase delay={lo_period/4}
xlo180 lo180 lo_phase delay={lo_period/2}
xlo270 lo270 lo_phase delay={3*lo_period/4}

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref vss vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe

xloads outip outin outqp outqn vss next_stage_loads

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
