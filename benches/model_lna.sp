* model_lna: LNA gain from the EMF to the shared node and its output impedance at 2.45 GHz, every switch off
.include fixture.spice
.include ../cells/rxfe.spice

vdd vdd 0 {vdd}
vss vss 0 0

vemf emfp emfn dc 0 ac 1
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

vtm tm 0 {vdd}
x1 vdd vss rfp rfn vss vss vss vss iref tm vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core
xloads outip outin outqp outqn vss next_stage_loads

* differential test current at the shared node, for its impedance
iinj x1.xcore.outn x1.xcore.outp dc 0 ac 0

.control
set num_threads=1

ac lin 1 2.45e9 2.45e9
let lna = (v(x1.xcore.outp) - v(x1.xcore.outn)) / (v(emfp) - v(emfn))
let lna_re = real(lna)
let lna_im = imag(lna)
echo "@@ lna_re = $&lna_re"
echo "@@ lna_im = $&lna_im"

* output impedance with the EMF at zero
alter vemf acmag=0
alter iinj acmag=1
ac lin 1 2.45e9 2.45e9
let zout = v(x1.xcore.outp) - v(x1.xcore.outn)
let zout_re = real(zout)
let zout_im = imag(zout)
echo "@@ zout_re = $&zout_re"
echo "@@ zout_im = $&zout_im"
.endc
.end
