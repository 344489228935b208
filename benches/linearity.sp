* linearity: two equal tones at 2.452 and 2.454 GHz, third-order product on the 6 MHz channel
.include fixture.spice
.include ../cells/rxfe.spice

* EMF amplitude of each tone, differential peak, set by make linearity
.param tone_amplitude=10m
.param tone1_freq=2.452e9
.param tone2_freq=2.454e9

vdd vdd 0 {vdd}
vss vss 0 0

* two source EMFs in series
vtone1 emfp emfm sin(0 {tone_amplitude} {tone1_freq})
vtone2 emfm emfn sin(0 {tone_amplitude} {tone2_freq})

* The LO as pulse sources, with which the record was made. The products lie 80 dB
* under the tones, and in the model's mixer two-tone at the 10 ps ceiling the
* behavioural trapezoid read the switches' intercept 11% high and the pulse 13% low
* against 2 ps runs (design notes, Sign-off cost). This deck was not run at 2 ps.
xlo0 lo0 lo_phase delay=0
xlo90 lo90 lo_phase delay={lo_period/4} extra={lo_skew90}
xlo180 lo180 lo_phase delay={lo_period/2}
xlo270 lo270 lo_phase delay={3*lo_period/4}
.include receiving.spice

* 200 ns to settle, then 500 ns: 1226 and 1227 tone cycles, 1225 at 2.450 GHz, 1222 LO
* cycles and 3 to 6 IF cycles at 6, 8, 10 and 12 MHz. Saving starts a little early so
* that the window lies inside the data.
.tran 2p 700n 190n 10p
.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn) v(x1.xcore.outp) v(x1.xcore.outn)
+ v(x1.bip) v(x1.bin) v(x1.bqp) v(x1.bqn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn) v(x1.xcore.outp)-v(x1.xcore.outn) v(x1.bip)-v(x1.bin) v(x1.bqp)-v(x1.bqn)
.endc
.end
