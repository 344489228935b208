* chain: 2.45 GHz RF to 6 MHz IF, I and Q, image, filter transfer, offsets, supply current
.include fixture.spice
.include ../cells/rxfe.spice
.include chain_circuit.spice
.options klu

* Differential test currents into the first stage's outputs, for the filter's own
* transfer. They carry no current in the transient.
iinjip 0 outip dc 0 ac 0
iinjin 0 outin dc 0 ac 0
iinjqp 0 outqp dc 0 ac 0
iinjqn 0 outqn dc 0 ac 0

* The image run is made only in mismatch samples, where its row is judged.
vmismatch mismatch 0 {mc_mm_switch}

.save v(emfp) v(emfn) v(outip) v(outin) v(outqp) v(outqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
+ v(vdd) i(vdd) v(x1.vcm) v(mismatch)

.control
set wr_singlescale
set wr_vecnames

* filter outputs at rest
op
let if_offset_i_mv = (v(ifip) - v(ifin))*1e3
let if_offset_q_mv = (v(ifqp) - v(ifqn))*1e3
let if_cm_i_v = (v(ifip) + v(ifin))/2
let if_cm_q_v = (v(ifqp) + v(ifqn))/2
let vcm_v = v(x1.vcm)
let supply = v(vdd)
set supply = "$&supply"
let sample = v(mismatch)
set sample = "$&sample"
echo "if_offset_i_mv = $&if_offset_i_mv"
echo "if_offset_q_mv = $&if_offset_q_mv"
echo "if_cm_i_v = $&if_cm_i_v"
echo "if_cm_q_v = $&if_cm_q_v"
let if_offset_mv = max(abs(if_offset_i_mv), abs(if_offset_q_mv))
let if_cm_error_mv = max(abs(if_cm_i_v - vcm_v), abs(if_cm_q_v - vcm_v))*1e3
echo "if_offset_mv = $&if_offset_mv"
echo "if_cm_error_mv = $&if_cm_error_mv"

* trim, with the test currents in quadrature
alter @iinjip[acmag] = 1
alter @iinjin[acmag] = 1
alter @iinjin[acphase] = 180
alter @iinjqp[acmag] = 1
alter @iinjqp[acphase] = 90
alter @iinjqn[acmag] = 1
alter @iinjqn[acphase] = 270
.include trim.control
alter @iinjqp[acmag] = 0
alter @iinjqn[acmag] = 0

* The filter's 2 by 2 transfer at 6 MHz, from the first stage's output differences
* to its own, one test current at a time. The filter is linear and settles in some
* microseconds, so its outputs are worked out from the stage's in post.
ac lin 1 6e6 6e6
wrdata chain_filter_i.dat v(outip)-v(outin) v(outqp)-v(outqn) v(ifip)-v(ifin) v(ifqp)-v(ifqn)
alter @iinjip[acmag] = 0
alter @iinjin[acmag] = 0
alter @iinjqp[acmag] = 1
alter @iinjqp[acphase] = 0
alter @iinjqn[acmag] = 1
alter @iinjqn[acphase] = 180
ac lin 1 6e6 6e6
wrdata chain_filter_q.dat v(outip)-v(outin) v(outqp)-v(outqn) v(ifip)-v(ifin) v(ifqp)-v(ifqn)
alter @iinjqp[acmag] = 0
alter @iinjqn[acmag] = 0

* Wanted channel: 50 ns to settle, then one IF period (166.7 ns). The window holds
* whole cycles of the IF and its harmonics but not of the LO, whose remainder at the
* outputs is too small to matter: against a 500 ns window the gains moved by 0.002 dB
* at tt. Saving starts a little early so that the window lies inside the data.
tran 2p 220n 48n 10p
meas tran idd avg i(vdd) from=53.333n to=220n
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
meas tran dc_ip avg v(outip) from=53.333n to=220n
meas tran dc_in avg v(outin) from=53.333n to=220n
meas tran dc_qp avg v(outqp) from=53.333n to=220n
meas tran dc_qn avg v(outqn) from=53.333n to=220n
meas tran dc_vcm avg v(x1.vcm) from=53.333n to=220n
let bb_offset_i_mv = (dc_ip - dc_in)*1e3
let bb_offset_q_mv = (dc_qp - dc_qn)*1e3
let bb_cm_i_v = (dc_ip + dc_in)/2
let bb_cm_q_v = (dc_qp + dc_qn)/2
echo "bb_offset_i_mv = $&bb_offset_i_mv"
echo "bb_offset_q_mv = $&bb_offset_q_mv"
echo "bb_cm_i_v = $&bb_cm_i_v"
echo "bb_cm_q_v = $&bb_cm_q_v"
echo "vcm_v = $&dc_vcm"
let bb_offset_mv = max(abs(bb_offset_i_mv), abs(bb_offset_q_mv))
let bb_cm_error_mv = max(abs(bb_cm_i_v - dc_vcm), abs(bb_cm_q_v - dc_vcm))*1e3
echo "bb_offset_mv = $&bb_offset_mv"
echo "bb_cm_error_mv = $&bb_cm_error_mv"
wrdata chain.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)

* image, LO - 6 MHz, at the same EMF
if $sample > 0.5
  let emf = v(emfp) - v(emfn)
  meas tran emf_peak max emf from=53.333n to=220n
  alter @vemf[sin] = [ 0 $&emf_peak 2.438e9 ]
  tran 2p 220n 48n 10p
  wrdata chain_image.dat v(emfp)-v(emfn) v(outip)-v(outin) v(outqp)-v(outqn)
end
echo "image_run = $sample"
.endc
.end
