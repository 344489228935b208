* whole rxfe receiving one tone: 200 ohm source, four LO phases, ADC loads
.param rf_freq=2.450e9
.param emf_amplitude=2m

vdd vdd 0 {vdd}
vss vss 0 0

* source EMF, differential
vemf emfp emfn sin(0 {emf_amplitude} {rf_freq})

* one tone: the LO as the behavioural trapezoid, which reads the gain within 0.017 dB
* of runs with a 2 ps ceiling (design notes, Sign-off cost)
xlo0 lo0 lo_trap delay=0
xlo90 lo90 lo_trap delay={lo_period/4} extra={lo_skew90}
xlo180 lo180 lo_trap delay={lo_period/2}
xlo270 lo270 lo_trap delay={3*lo_period/4}
.include receiving.spice
