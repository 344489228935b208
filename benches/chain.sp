* chain: 2.45 GHz RF to 6 MHz IF at the first stage's outputs, wanted and image
.include fixture.spice
.include ../cells/rxfe.spice
.options klu

* The receiver without its channel filter, which is linear and only loads the first
* stage at the IF: its input resistors into virtual grounds at vcm stand in for it
* here, and its own transfer comes from the whole rxfe at the same corner and draw
* (chain_filter.sp). With the filter's devices in it, this run took 1.9 times as long.
.param rf_freq=2.450e9
.param emf_amplitude=2m
vdd vdd 0 {vdd}
vss vss 0 0
vemf emfp emfn sin(0 {emf_amplitude} {rf_freq})
.include receiving_core.spice
xfin outip outin outqp outqn x1.vcm vss filter_inputs

* The image run is made only in mismatch samples, where its row is judged.
vmismatch mismatch 0 {mc_mm_switch}

.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn) v(vdd) i(vdd) v(x1.vcm) v(mismatch)

.control
set wr_singlescale
set wr_vecnames

* at rest, as in chain_filter.sp
op
.include rest.control
let sample = v(mismatch)
set sample = "$&sample"

* Wanted channel: 50 ns to settle from the operating point, then a 25 ns window, in
* which the command fits a constant and the IF to each output. Against a Fourier sum
* over one whole IF period ending at 260 ns (400 ns at tt), the fit read the gains
* within 0.008 dB and the I/Q phase within 0.005 degree at tt, slow and fast (design
* notes, Sign-off cost). Saving starts a little early so that the window lies inside
* the data.
tran 2p 75n 48n 10p
meas tran idd avg i(vdd) from=50n to=75n
let idd_core_ma = -idd*1e3
echo "idd_core_ma = $&idd_core_ma"
wrdata chain.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
wrdata chain_dc.dat v(outip) v(outin) v(outqp) v(outqn) v(x1.vcm)

* image, LO - 6 MHz, at the same EMF
if $sample > 0.5
  let emf = v(emfp) - v(emfn)
  meas tran emf_peak max emf from=50n to=75n
  alter @vemf[sin] = [ 0 $&emf_peak 2.438e9 ]
  tran 2p 75n 48n 10p
  wrdata chain_image.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
end
echo "image_run = $sample"
.endc
.end
