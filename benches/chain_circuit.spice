* whole rxfe receiving one tone: 200 ohm source, four LO phases, ADC loads
.param rf_freq=2.450e9
.param emf_amplitude=2m

vdd vdd 0 {vdd}
vss vss 0 0

* source EMF, differential
vemf emfp emfn sin(0 {emf_amplitude} {rf_freq})
.include receiving.spice
