* model_baseband: baseband stages at 6 MHz from the hold-capacitor nodes, every switch off
.include fixture.spice
.include ../cells/rxfe.spice

vdd vdd 0 {vdd}
vss vss 0 0

vemf emfp emfn dc 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

vtm tm 0 {vdd}
x1 vdd vss rfp rfn vss vss vss vss iref tm vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core
xloads outip outin outqp outqn vss next_stage_loads

* Test currents into the stage inputs. The gain is taken between node voltages,
* so the drive's own impedance does not enter.
iini x1.bin x1.bip dc 0 ac 1
iinq x1.bqn x1.bqp dc 0 ac 0

.control
set num_threads=1

ac lin 1 6e6 6e6
let bb_i = (v(outip) - v(outin)) / (v(x1.bip) - v(x1.bin))
let bb_i_re = real(bb_i)
let bb_i_im = imag(bb_i)
echo "@@ bb_i_re = $&bb_i_re"
echo "@@ bb_i_im = $&bb_i_im"

alter @iini[acmag] = 0
alter @iinq[acmag] = 1
ac lin 1 6e6 6e6
let bb_q = (v(outqp) - v(outqn)) / (v(x1.bqp) - v(x1.bqn))
let bb_q_re = real(bb_q)
let bb_q_im = imag(bb_q)
echo "@@ bb_q_re = $&bb_q_re"
echo "@@ bb_q_im = $&bb_q_im"
.endc
.end
