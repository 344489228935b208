* rxcore: LNA, shared node into the eight mixer switches, four final LO drivers
.include lna.spice
.include mixer.spice
.include lo_final.spice

.subckt rxcore rfp rfn ibias vbias vcm_lna d0 d90 d180 d270 bip bin bqp bqn vdd vss
xlna rfp rfn outp outn ibias vbias vcm_lna vdd vss lna

* final drivers, one per phase
xlo0 d0 g0 vdd vss lo_final
xlo90 d90 g90 vdd vss lo_final
xlo180 d180 g180 vdd vss lo_final
xlo270 d270 g270 vdd vss lo_final

xmix outp outn g0 g90 g180 g270 bip bin bqp bqn vss mixer
.ends rxcore
