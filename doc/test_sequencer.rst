Test sequencer
==============

The test sequencer (``rtl/test_seq.sv``) lets a tester with no RF source walk the
receiver through its test mode with a single strobe line. It runs from a 20 MHz system
clock on sky130hd standard cells. Each rising edge of the strobe moves it one step on,
and after the last step it returns to off.

.. list-table::
   :header-rows: 1

   * - Step
     - Name
     - tm
     - Hold high
     - sel1 sel0
     - What the tester measures
   * - 0
     - off
     - 0
     - none
     - 00
     - nothing, the receiver runs normally
   * - 1
     - hold 0
     - 1
     - hold0
     - 00
     - 100 kHz gain of the I path
   * - 2
     - hold 90
     - 1
     - hold90
     - 00
     - 100 kHz gain of the Q path
   * - 3
     - hold 180
     - 1
     - hold180
     - 00
     - 100 kHz gain of the I path, inverted
   * - 4
     - hold 270
     - 1
     - hold270
     - 00
     - 100 kHz gain of the Q path, inverted
   * - 5
     - mux bias
     - 0
     - none
     - 01
     - LNA bias (vbias) on atest
   * - 6
     - mux cm
     - 0
     - none
     - 10
     - LNA output common mode (vcm_lna) on atest

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 20 MHz system clock
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously
   * - strobe
     - in
     - Tester strobe, asynchronous to clk
   * - tm
     - out
     - Test mode
   * - hold0, hold90, hold180, hold270
     - out
     - Hold one LO phase on
   * - sel0, sel1
     - out
     - Analog test mux select
   * - step[2:0]
     - out
     - Current step, for the tester to read back

Operation
---------

The strobe passes two flops to reach the clock domain, and a third flop keeps its last
value so that only a rising edge counts. The outputs change on the third clock edge
after the strobe rises, 100 to 150 ns later. The strobe must stay high for at least
three clock periods (150 ns) and low for as long again before the next edge.

Every output is a flop loaded from the decoded next step, so the holds never glitch and
at most one of them is high at a time. A hold is only ever high with tm.

Reset clears every flop as soon as rst_n falls, so the outputs are off from power-up on.
It is released on a clock edge through two flops. The synchroniser flops reset high, so a
strobe that is already high when reset is released is not taken for an edge, and the
tester has to raise it again.

Verification
------------

The ``seq_sim`` bench (``benches/seq_sim``) runs the sequencer with the real-number model
in Icarus. The parameter file is ``tests/cases/model_params_tt.txt``, and the model runs
with its noise off. The tester's strobe rises at a seeded random phase of the clock and
stays high for 5 to 20 clocks. A 2 mV EMF tone at 100 kHz is applied throughout. The
bench checks the following:

- After each strobe, the outputs and the step readback match the table, four clocks
  after the strobe rises, after it falls and again at the end of the step.
- In each hold step, the held path's gain, as an in-phase Fourier sum over four tone
  periods after two periods of settling, is within 1% of the signed gain in the
  parameter file (the magnitude with the sign of the phase's cosine). The other path
  stays below 1% of that gain, and atest_on is low.
- In the mux steps, atest is within 1 mV of ``atest_bias_v`` or ``atest_cm_v`` with
  atest_on high. When off, atest is 0 with atest_on low.
- On every clock, at most one hold is high, a hold is high only with tm, tm is high only
  with one hold, and the mux select is only driven with tm low. The model's
  illegal_states must stay 0.
- Reset is asserted at power-up with every flop unknown, and released at an arbitrary
  phase. From then on, every output bit that is X or Z on a clock counts in
  ``unknown_outputs``. Reset is asserted a second time in the hold 180 step. The outputs
  must be off 2 ns later, with a strobe held high across the release, and then the whole
  sequence is run again from off.

The bench prints ``failures`` and ``unknown_outputs``, and both must be 0.

The ``seq_flow`` bench (``benches/seq_flow/run.sh``) takes the RTL through the kit's stock
OpenROAD flow, with synthesis reading SystemVerilog through Yosys's read_slang. The flow
repairs the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
together with a 0.1 ns hold margin. The routed ``6_final.odb`` is then timed once for each
corner on its own, in a fresh OpenROAD session, with wires extracted by OpenRCX using the
kit's maximum RC rules at slow and minimum at fast, and a derate of 0.95 early and 1.05
late on cell and net delays. The bench prints the worst setup and hold slack over the two
corners (recovery and removal on the reset included), and the detailed router's
violations plus any nets that still break the antenna rule.

A planted fault (``tests/faults/strobe_level.patch``) makes the sequencer step on the
strobe's level instead of its edge, and ``seq_sim`` then reports failures.

Results
-------

From ``signoff sim`` runs of both benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after synthesis
     - 35 (15 flops)
   * - Cells in the routed block, taps and buffers included, fillers left out
     - 82
   * - Route violations
     - 0
   * - Worst setup slack (slow corner, step[2] to its port)
     - 37.78 ns
   * - Worst hold slack (fast corner, removal of the synchronised reset)
     - 0.077 ns
   * - seq_sim failures, unknown outputs
     - 0, 0
   * - seq_sim failures with the planted fault
     - 103

The flow takes about 70 s on two threads, and the bench about 3 s.
