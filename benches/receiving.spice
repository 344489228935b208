* rxfe behind a differential EMF on emfp and emfn: source impedance, LO phases, loads
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

* the four LO phases lo0 to lo270 come from the deck that includes this file

x1 vdd vss rfp rfn lo0 lo90 lo180 lo270 iref vss vss vss vss vss vss vss atest
+ outip outin outqp outqn ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn rxfe

xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn vss if_side
