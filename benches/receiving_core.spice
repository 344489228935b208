* rxfe without its channel filter behind a differential EMF: source impedance and LO
* phases. The deck that includes it loads the first stage's outputs with its own
* stand-in for the filter.
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

xlo0 lo0 lo_trap delay=0
xlo90 lo90 lo_trap delay={lo_period/4} extra={lo_skew90}
xlo180 lo180 lo_trap delay={lo_period/2}
xlo270 lo270 lo_trap delay={3*lo_period/4}

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref vss vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core

