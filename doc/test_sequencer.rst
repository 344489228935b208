Test sequencer
==============

The test sequencer (``rtl/test_seq.sv``) lets a tester with no RF source walk the
receiver through its test mode with a single strobe line. It runs from a 20 MHz system
clock on sky130hd standard cells. Each rising edge of the strobe moves it one step on,
and after the last step it returns to off.

Each LO predriver computes NOT(hold OR (lo AND NOT tm)), so the receiver has two ways to
turn a phase on without an RF LO. In the hold steps tm is high and the hold input turns
the phase on. In the LO steps tm is low and a static high level on that phase's LO pin
turns it on through the LO devices of the predriver's AOI (xalp, xaln), its tm stack
device (xatn) and the tm inverter (xtmp, xtmn). A hold step depends on none of these, so
an open xaln, for example, passes every hold step but takes the phase's gain away in its
LO step. The sequencer gives the four LO levels on ``lo_static0`` to ``lo_static270``, and
the load board (or, in a system, the LO generator's static override) applies them to the
LO pins during the test.

In the hold steps all four LO pins are driven high. A predriver that ignored tm would
then turn its own phase on next to the held one, and the gains of the hold steps would
be wrong.

.. list-table::
   :header-rows: 1

   * - Step
     - Name
     - tm
     - Hold high
     - LO pins high
     - sel1 sel0
     - What the tester measures
   * - 0
     - off
     - 0
     - none
     - none
     - 00
     - nothing, the receiver runs normally
   * - 1
     - hold 0
     - 1
     - hold0
     - all four
     - 00
     - 100 kHz gain of the I path
   * - 2
     - hold 90
     - 1
     - hold90
     - all four
     - 00
     - 100 kHz gain of the Q path
   * - 3
     - hold 180
     - 1
     - hold180
     - all four
     - 00
     - 100 kHz gain of the I path, inverted
   * - 4
     - hold 270
     - 1
     - hold270
     - all four
     - 00
     - 100 kHz gain of the Q path, inverted
   * - 5
     - LO 0
     - 0
     - none
     - lo_static0
     - 00
     - 100 kHz gain of the I path
   * - 6
     - LO 90
     - 0
     - none
     - lo_static90
     - 00
     - 100 kHz gain of the Q path
   * - 7
     - LO 180
     - 0
     - none
     - lo_static180
     - 00
     - 100 kHz gain of the I path, inverted
   * - 8
     - LO 270
     - 0
     - none
     - lo_static270
     - 00
     - 100 kHz gain of the Q path, inverted
   * - 9
     - mux bias
     - 0
     - none
     - none
     - 01
     - LNA bias (vbias) on atest
   * - 10
     - mux cm
     - 0
     - none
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
   * - lo_static0, lo_static90, lo_static180, lo_static270
     - out
     - Static level for each LO pin
   * - sel0, sel1
     - out
     - Analog test mux select
   * - step[3:0]
     - out
     - Current step, for the tester to read back

Operation
---------

The strobe passes two flops to reach the clock domain, and a third flop keeps its last
value so that only a rising edge counts. The outputs change on the third clock edge
after the strobe rises, 100 to 150 ns later. The strobe must stay high for at least
three clock periods (150 ns) and low for as long again before the next edge.

Every output is a flop loaded from the decoded next step, so no output glitches between
steps, and in every step at most one phase is on. A hold is only ever high with tm, and
an LO level is high with tm low only in its own LO step.

Note that tm and the LO levels change on the same clock edge when the sequencer enters
hold 0 from off and LO 0 from hold 270. For the skew between them, on the chip and
through the load board, more than one phase can be on (for example phases 90 to 270
while tm has fallen and their LO pins are still high). The switches then short the
baseband inputs for that time, which does no harm, and the tester's settling time before
each measurement covers it.

Reset clears every flop as soon as rst_n falls, so the outputs are off from power-up on.
It is released on a clock edge through two flops. The synchroniser flops reset high, so a
strobe that is already high when reset is released is not taken for an edge, and the
tester has to raise it again.

Verification
------------

The ``seq_sim`` bench (``benches/seq_sim``) runs the sequencer with the real-number model
in Icarus. The parameter file is ``tests/cases/model_params_tt.txt``, and the model runs
with its noise off. The tester's strobe rises at a seeded random phase of the clock and
stays high for 5 to 20 clocks. A 2 mV EMF test tone at 100 kHz and a 1 mV RF envelope
tone 500 kHz above the LO are applied throughout. The bench checks the following:

- After each strobe, the outputs and the step readback match the table, four clocks
  after the strobe rises, after it falls and again at the end of the step.
- In each hold and LO step, the phase's own path (I for 0 and 180, Q for 90 and 270)
  has the signed gain in the parameter file within 1%, the magnitude with the sign of
  the phase's cosine. The gain is an in-phase Fourier sum over four test tone periods
  after two periods of settling. The other path stays below 1% of that gain, the RF tone
  stays below 0.1 mV at both outputs, and atest_on is low.
- In the off step the RF tone reaches both outputs at 1 mV or more, so the bench's RF
  measurement is shown to see a received tone.
- In the mux steps, atest is within 1 mV of ``atest_bias_v`` or ``atest_cm_v`` with
  atest_on high. When off, atest is 0 with atest_on low.
- On every clock, the outputs match the row of the step that is read back, at most one
  hold is high, a hold is high only with tm, and tm is high only with one hold and all
  four LO levels. With tm low at most one LO level is high, and the mux select is only
  driven with tm low and no LO level high. The model's illegal_states must stay 0.
- Reset is asserted at power-up with every flop unknown, and released at an arbitrary
  phase. From then on, every output bit that is X or Z on a clock counts in
  ``unknown_outputs``. Reset is asserted again in the hold 180 step and later in the
  LO 180 step. Each time, the outputs must be off 2 ns later and stay off with a strobe
  held high across the release, and then the whole sequence is run again from off.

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

The model turns phase k on when hold_k is high, or when tm is low and lo_static_k is
high. A phase that is on passes the test tone to its own path at the test-mode gain of
its hold step (``tm_gain`` and ``tm_phase`` in the parameter file) and nothing of the RF
input. With tm high the LO levels are ignored. Two phases on at once give no tone,
because on the transistors they join their paths' inputs. The model counts a sample in
``illegal_states`` when two or more phases would be on, when a hold is high without tm,
or when a control that matters is unknown.

A planted fault (``tests/faults/strobe_level.patch``) makes the sequencer step on the
strobe's level instead of its edge, and ``seq_sim`` then reports failures.

Results
-------

The figures below come from ``signoff sim`` of ``seq_flow`` and of ``seq_sim``, each with
one job, on the RTL as it now stands. The clean-clone CI run of 633e696 gave the same
route violations, slack and failures. The faulted figure comes from ``benches/seq_sim/run.sh``
on a copy of the tree with the fault patch applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Cells after synthesis
     - 91 (20 flops)
     - seq_flow
   * - Cells in the routed block, taps and buffers included, fillers left out
     - 140
     - seq_flow
   * - Route violations
     - 0
     - seq_flow
   * - Worst setup slack (slow corner, step[2] to its port)
     - 37.51 ns
     - seq_flow
   * - Worst hold slack (fast corner, removal of strobe_last against the synchronised reset)
     - 0.111 ns
     - seq_flow
   * - Setup and hold slack at the other corner (fast setup, slow hold)
     - 39.00 ns, 0.438 ns
     - seq_flow
   * - seq_sim failures, unknown outputs
     - 0, 0
     - seq_sim
   * - seq_sim failures with the planted fault
     - 310
     - run.sh on the faulted copy

The flow takes about 85 s on one thread, and the bench about 16 s.
