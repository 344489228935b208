* lna: gain, input capacitance and operating point, mixer switches as the load
.include fixture.spice
.include ../cells/bias.spice
.include ../cells/lna.spice
.include ../cells/mixer.spice

vdd vdd 0 {vdd}
vss vss 0 0
* LNA supply through a sense source
vlna vdd vdd_lna 0

* source EMF, split into halves
* The AC part drives the small-signal runs. For the transient each half also carries two tones
* at 2.40 and 2.45 GHz, tone_amplitude each in differential EMF.
.param tone_amplitude=50m
vemfp emfp 0 dc 0 ac 0.5 sin(0 {tone_amplitude/2} 2.40e9)
vemfn emfn 0 dc 0 ac -0.5 sin(0 {-tone_amplitude/2} 2.40e9)
vtonep emfp2 emfp dc 0 sin(0 {tone_amplitude/2} 2.45e9)
vtonen emfn2 emfn dc 0 sin(0 {-tone_amplitude/2} 2.45e9)
xsource emfp2 emfn2 rfp rfn rf_source
* the pad capacitance sits inside rf_source, so these see the LNA alone
vinp rfp rfp_lna 0
vinn rfn rfn_lna 0

xiref iref vdd iref_source
xbias iref ilna ibb_i ibb_q icf vcm vdd vss bias
* baseband bias outputs parked
vbbi ibb_i vss 0.9
vbbq ibb_q vss 0.9
vcf icf vss 0.9

* ibias sense
vilna ilna ibias 0
xlna rfp_lna rfn_lna outp outn ibias vbias vcm_lna vdd_lna vss lna

* phase 0 held on, as in test mode
vg0 g0 0 {vdd}
vg90 g90 0 0
vg180 g180 0 0
vg270 g270 0 0
xmix outp outn g0 g90 g180 g270 bip bin bqp bqn vss mixer

* baseband stand-in: R1 of 5 kohm to a 0.65 V virtual ground on every output
vbb vbb 0 0.65
xr1ip bip vbb vss sky130_fd_pr__res_high_po w=1.41 l=21
xr1in bin vbb vss sky130_fd_pr__res_high_po w=1.41 l=21
xr1qp bqp vbb vss sky130_fd_pr__res_high_po w=1.41 l=21
xr1qn bqn vbb vss sky130_fd_pr__res_high_po w=1.41 l=21

* current into the shared node, off unless the output impedance is measured
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

* copies of the load resistors and of R1, to read their values at this corner
vrupsense rupsense 0 0.6
xrupcopy rupsense 0 0 sky130_fd_pr__res_high_po w=5.73 l=11.55
vrsense rsense 0 0.6
xrcopy rsense 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.18
vr1sense r1sense 0 0.6
xr1copy r1sense 0 0 sky130_fd_pr__res_high_po w=1.41 l=21

.control
op
let vout_cm = (v(outp)+v(outn))/2
let rdown = 0.6/abs(i(vrsense))
let rup = 0.3/abs(i(vrupsense))
let r1 = 0.6/abs(i(vr1sense))
set r1_ohm = $&r1
let iload = (v(outp)+v(outn))/rdown
let ipair = (2*v(vdd)-v(outp)-v(outn))/rup - iload
let idd_lna_ma = abs(i(vlna))*1e3
let iload_ma = iload*1e3
let ipair_ma = ipair*1e3
let vbias_v = v(vbias)
let vcm_lna_v = v(vcm_lna)
let vout_diff_mv = (v(outp)-v(outn))*1e3
echo "vout_cm = $&vout_cm"
echo "ipair_ma = $&ipair_ma"
echo "iload_ma = $&iload_ma"
echo "idd_lna_ma = $&idd_lna_ma"
echo "vbias = $&vbias_v"
let ibias_ua = abs(i(vilna))*1e6
echo "ibias_ua = $&ibias_ua"
echo "rdown_ohm = $&rdown"
echo "vcm_lna = $&vcm_lna_v"
echo "vout_offset_mv = $&vout_diff_mv"

* gain at 100 kHz, and the division into R1 through the held switch
ac lin 1 100e3 100e3
let lna_gain_lf_db = vdb(outp,outn)
let division = mag(v(bip)-v(bin))/mag(v(outp)-v(outn))
let rsw_ohm = $r1_ohm*(1/division-1)
echo "lna_gain_lf_db = $&lna_gain_lf_db"
echo "rsw_ohm = $&rsw_ohm"
set rsw_val = $&rsw_ohm

* gain and input capacitance at 2.45 GHz
ac lin 1 2.45e9 2.45e9
let omega = 2*pi*2.45e9
let lna_gain_db = vdb(outp,outn)
let yinp = i(vinp)/v(rfp)
let yinn = i(vinn)/v(rfn)
let cin_ff = 0.5*imag(yinp+yinn)/omega*1e15
let cin_pad_ff = cin_ff + 200
let rin_kohm = 2e-3/real(yinp+yinn)
echo "lna_gain_db = $&lna_gain_db"
echo "cin_pad_ff = $&cin_pad_ff"
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

* shared node: differential current in, source EMF off
alter vemfp ac = 0
alter vemfn ac = 0
alter iop ac = 1
alter ion ac = -1
ac lin 1 2.45e9 2.45e9
let omega = 2*pi*2.45e9
let ynode = 1/v(outp)
let cout_ff = imag(ynode)/omega*1e15
let rout_ohm = 1/real(ynode)
echo "cout_ff = $&cout_ff"
echo "rout_ohm = $&rout_ohm"

* LNA output resistance at 100 kHz without the held path, and the mixer loss it implies
* The 25% mixer divides R1 against 4 x (LNA + switch) and samples with a gain of 0.9.
ac lin 1 100e3 100e3
let rnode = real(v(outp))
let rlna = 1/(1/rnode - 1/($r1_ohm + $rsw_val))
let rout_lf_ohm = rlna
let mixer_est_db = 20*log10($r1_ohm/($r1_ohm + 4*(rlna + $rsw_val))) + 20*log10(0.9003)
echo "rout_lf_ohm = $&rout_lf_ohm"
echo "mixer_est_db = $&mixer_est_db"

* two-tone IM3, 50 MHz apart, so 20 ns holds a whole number of cycles of every product
alter iop ac = 0
alter ion ac = 0
tran 2p 25n 5n
linearize v(outp) v(outn) v(emfp2) v(emfn2)
let vout = v(outp) - v(outn)
let vemf = v(emfp2) - v(emfn2)
let phase = 2*pi*time
let a1 = 2*sqrt(mean(vout*cos(phase*2.40e9))^2 + mean(vout*sin(phase*2.40e9))^2)
let a2 = 2*sqrt(mean(vout*cos(phase*2.45e9))^2 + mean(vout*sin(phase*2.45e9))^2)
let a3l = 2*sqrt(mean(vout*cos(phase*2.35e9))^2 + mean(vout*sin(phase*2.35e9))^2)
let a3h = 2*sqrt(mean(vout*cos(phase*2.50e9))^2 + mean(vout*sin(phase*2.50e9))^2)
let fund = 0.5*(a1+a2)
let im3 = max(a3l, a3h)
let im3_dbc = 20*log10(im3/fund)
let emf1 = 2*sqrt(mean(vemf*cos(phase*2.40e9))^2 + mean(vemf*sin(phase*2.40e9))^2)
let tone_dbm = 10*log10((emf1/sqrt(2))^2/800/1e-3)
let iip3_dbm = tone_dbm - 0.5*im3_dbc
echo "im3_dbc = $&im3_dbc"
echo "lna_iip3_dbm = $&iip3_dbm"
.endc
.end
