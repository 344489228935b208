* waveforms: shared node, hold nodes and switch gates over two LO cycles
.include fixture.spice
.include ../cells/rxfe.spice
.include chain_circuit.spice
.param emf_amplitude=20m

* 150 ns to settle, then two LO cycles at a fine step
.tran 1p 150.9n 150n 1p
.save v(emfp) v(emfn) v(x1.xcore.outp) v(x1.xcore.outn) v(x1.bip) v(x1.bin) v(x1.bqp) v(x1.bqn)
+ v(x1.xcore.g0) v(x1.xcore.g90) v(x1.xcore.g180) v(x1.xcore.g270) v(x1.xbbi.sump) v(x1.xbbi.sumn)

.control
run
let ripple_bip_mv = (vecmax(v(x1.bip)) - vecmin(v(x1.bip)))*1e3
let ripple_sump_mv = (vecmax(v(x1.xbbi.sump)) - vecmin(v(x1.xbbi.sump)))*1e3
let shared_swing_mv = (vecmax(v(x1.xcore.outp)) - vecmin(v(x1.xcore.outp)))*1e3
echo "ripple_bip_mv = $&ripple_bip_mv"
echo "ripple_sump_mv = $&ripple_sump_mv"
echo "shared_swing_mv = $&shared_swing_mv"
set wr_singlescale
set wr_vecnames
wrdata waveforms.dat v(emfp)-v(emfn) v(x1.xcore.outp) v(x1.xcore.outn) v(x1.bip) v(x1.bin) v(x1.bqp) v(x1.bqn)
+ v(x1.xcore.g0) v(x1.xcore.g90) v(x1.xcore.g180) v(x1.xcore.g270) v(x1.xbbi.sump) v(x1.xbbi.sumn)
.endc
.end
