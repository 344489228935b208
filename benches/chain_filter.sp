* chain_filter: the whole rxfe at rest: filter outputs, trim, the filter's transfer
.include fixture.spice
.include ../cells/rxfe.spice
.include chain_circuit.spice
.options klu

* Differential test currents into the first stage's outputs, for the filter's own
* transfer. They carry no current at the operating point.
iinjip 0 outip dc 0 ac 0
iinjin 0 outin dc 0 ac 0
iinjqp 0 outqp dc 0 ac 0
iinjqn 0 outqn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* at rest, with the LO held at its start: the filter's outputs, the first stage's
* outputs (which the transient deck must read the same, from the same draw), and
* the supply current
op
let if_offset_i_mv = (v(ifip) - v(ifin))*1e3
let if_offset_q_mv = (v(ifqp) - v(ifqn))*1e3
let if_cm_i_v = (v(ifip) + v(ifin))/2
let if_cm_q_v = (v(ifqp) + v(ifqn))/2
let vcm_v = v(x1.vcm)
let supply = v(vdd)
set supply = "$&supply"
echo "if_offset_i_mv = $&if_offset_i_mv"
echo "if_offset_q_mv = $&if_offset_q_mv"
echo "if_cm_i_v = $&if_cm_i_v"
echo "if_cm_q_v = $&if_cm_q_v"
let if_offset_mv = max(abs(if_offset_i_mv), abs(if_offset_q_mv))
let if_cm_error_mv = max(abs(if_cm_i_v - vcm_v), abs(if_cm_q_v - vcm_v))*1e3
echo "if_offset_mv = $&if_offset_mv"
echo "if_cm_error_mv = $&if_cm_error_mv"
.include rest.control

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
* microseconds, so its outputs are worked out from the stage's in the command.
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
.endc
.end
