rxcore: LNA gain at 2.45 GHz into the held phase-0 switch
.include fixture.spice
.include ../cells/bias.spice
.include ../cells/rxcore.spice

vdd vdd 0 {vdd}
vss vss 0 0

* source EMF, split into halves
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac -0.5
xsource emfp emfn rfp rfn rf_source

xiref iref vdd iref_source
xbias iref ibias ibb_i ibb_q icf vcm vdd vss bias
vbbi ibb_i vss 0.9
vbbq ibb_q vss 0.9
vcf icf vss 0.9

* phase 0 held on: the final drivers invert, so d0 is low and the others high
vd0 d0 0 0
vd90 d90 0 {vdd}
vd180 d180 0 {vdd}
vd270 d270 0 {vdd}

xcore rfp rfn ibias vbias vcm_lna d0 d90 d180 d270 bip bin bqp bqn vdd vss rxcore

* baseband stand-in: R1 of 5 kohm to a 0.65 V virtual ground on every output
vbb vbb 0 0.65
xr1ip bip vbb vss sky130_fd_pr__res_high_po w=1.41 l=21
xr1in bin vbb vss sky130_fd_pr__res_high_po w=1.41 l=21
xr1qp bqp vbb vss sky130_fd_pr__res_high_po w=1.41 l=21
xr1qn bqn vbb vss sky130_fd_pr__res_high_po w=1.41 l=21

.control
op
let vbias_v = v(vbias)
let vcm_lna_v = v(vcm_lna)
echo "vbias = $&vbias_v"
echo "vcm_lna = $&vcm_lna_v"

* gain from the EMF to the held switch's output
ac lin 1 2.45e9 2.45e9
let gain_db = vdb(bip,bin)
echo "gain_db = $&gain_db"
.endc
.end
