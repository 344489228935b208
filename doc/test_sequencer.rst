Test sequencer
==============

The test sequencer (``rtl/test_seq.sv``) lets a tester with no RF source walk the
receiver through its test mode with a single strobe line. It runs from a 20 MHz system
clock on sky130hd standard cells. Each rising edge of the strobe moves it one step on,
and after the last step it returns to off. A second strobe line with a data line loads
the channel filter's trim code, which the sequencer puts on ftune in its trim step.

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
   * - 11
     - trim
     - 1
     - hold0
     - all four
     - 00
     - filter's I output against the first stage's at 4.45 and 7.65 MHz, ftune from the
       trim code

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
   * - trim_strobe
     - in
     - Trim code strobe, asynchronous to clk. Each rising edge shifts trim_data into the code
   * - trim_data
     - in
     - Trim code bit, most significant first, asynchronous to clk
   * - ftune_in[5:0]
     - in
     - Trim code from the radio's controller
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
   * - ftune[5:0]
     - out
     - Channel filter trim, to ftune0 to ftune5 of rxfe: the trim code in the trim step,
       ftune_in in every other step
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
hold 0 from off, LO 0 from hold 270 and trim from mux cm. For the skew between them, on the chip and
through the load board, more than one phase can be on (for example phases 90 to 270
while tm has fallen and their LO pins are still high). The switches then short the
baseband inputs for that time, which does no harm, and the tester's settling time before
each measurement covers it.

Reset clears every flop as soon as rst_n falls, so the outputs are off from power-up on.
It is released on a clock edge through two flops. The synchroniser flops reset high, so a
strobe that is already high when reset is released is not taken for an edge, and the
tester has to raise it again.

Trim code
~~~~~~~~~

The trim step holds phase 0 exactly as hold 0 does, and drives ftune from a 6-bit code
register. The register shifts left by one bit on each rising edge of trim_strobe, taking
trim_data into bit 0, so six edges load a code with its most significant bit first. It can
be loaded in any step, and it keeps its value across steps until the next load or reset,
which clears it to 0. trim_strobe passes a synchroniser and edge detector like the step
strobe's, with the same timing (150 ns high and low at least), and trim_data passes two
flops beside it. trim_data must therefore be set at least 150 ns before trim_strobe rises
and held until it falls. A trim strobe never moves the step, and the step strobe never
changes the code.

Outside the trim step ftune follows ftune_in through one mux, so in normal operation the
controller's code reaches the filter with one cell's delay and no clock. This is the only
output that is not a flop. Its select is a flop loaded from the next step, so it changes
only on entering and leaving the trim step, and a glitch there on the static trim inputs
does no harm. While a code is shifted in during the trim step, ftune passes through the
partly shifted values, and the tester waits for the sixth bit before it measures (the
datasheet's Production test gives the procedure). For example, code 29 (011101) is
loaded with trim_data at 0, 1, 1, 1, 0, 1 on six successive trim strobes.

Verification
------------

The ``seq_sim`` bench (``benches/seq_sim``) runs the sequencer with the real-number model
in Icarus. The parameter file is ``tests/cases/model_params_tt.txt``, and the model runs
with its noise off. The tester's strobe rises at a seeded random phase of the clock and
stays high for 5 to 20 clocks. A 2 mV EMF test tone at 100 kHz and a 1 mV RF envelope
tone 500 kHz above the LO are applied throughout. The bench checks the following:

- After each strobe, the outputs and the step readback match the table, four clocks
  after the strobe rises, after it falls and again at the end of the step.
- In the trim step, ftune equals the code last loaded (0 after a reset) on entry, and
  each new code after its sixth trim strobe, while ftune_in changes. In every other step,
  and on every clock, ftune equals ftune_in, which takes a new random value in each
  step. Codes are loaded with seeded random strobe phases and widths in the trim step
  and, in the first sequence, in LO 90, and no load may move the step.
- In each hold, LO and trim step, the phase's own path (I for 0 and 180, Q for 90 and 270)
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
  LO 180 step. Each time, the outputs must be off 2 ns later and stay off with both
  strobes held high across the release (trim_data high), and then the whole sequence is
  run again from off, where the trim step must find code 0.

The model runs without its filter here, so the bench checks the trim step's gain at the
first stage as for hold 0, and checks ftune at the sequencer's port. The ``trim_test``
bench checks the step itself on the transistors.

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
one job, on the RTL with the trim step. No clean-clone CI run has been made of it yet. The
faulted figure comes from ``benches/seq_sim/run.sh`` on a copy of the RTL and bench with the
fault patch applied.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Cells after synthesis
     - 123 (32 flops)
     - seq_flow
   * - Cells in the routed block, taps and buffers included, fillers left out
     - 187
     - seq_flow
   * - Route violations
     - 0
     - seq_flow
   * - Worst setup slack (slow corner, ftune_in[0] through the trim mux to ftune[0])
     - 28.30 ns
     - seq_flow
   * - Worst hold slack (fast corner, removal of trim_meta against the synchronised reset)
     - 0.102 ns
     - seq_flow
   * - Setup and hold slack at the other corner (fast setup, slow hold)
     - 29.32 ns, 0.437 ns
     - seq_flow
   * - seq_sim failures, unknown outputs
     - 0, 0
     - seq_sim
   * - seq_sim failures with the planted fault
     - 374
     - run.sh on the faulted copy

The setup slack is set by the combinational path from ftune_in to ftune, which has the
port budgets of both ends (10 ns each) and no flop. On one thread of a shared machine the
flow took 252 s and the bench 60 s, where the bench without the trim step took 41 s.
