* rxfe behind a differential EMF on emfp and emfn: source impedance, LO phases, loads
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

xlo0 lo0 lo_trap delay=0
xlo90 lo90 lo_trap delay={lo_period/4} extra={lo_skew90}
xlo180 lo180 lo_trap delay={lo_period/2}
xlo270 lo270 lo_trap delay={3*lo_period/4}

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref vss vss vss vss vss vss vss atest
+ outip outin outqp outqn ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn rxfe

xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn vss if_side
