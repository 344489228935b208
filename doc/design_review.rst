Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete failing case.
The table keeps the fix and the test or run that now covers it. Where the covering
test does not exist yet, the entry says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Cgs plus a Miller-multiplied Cgd puts 0.5 to 2 pF on each input pin, and the input
       pole at 1 to 3 GHz costs 3 to 11 dB at 2.45 GHz.
     - fatal
     - Cross-coupled neutralising capacitors from each drain to the opposite gate. Input
       budget of 350 fF per pin including the pad.
     - Rows ``function_typ`` and ``conv_gain`` (bench ``chain``) at every corner. The
       ``lna`` bench prints ``cin_ff``, the input capacitance per pin at 2.45 GHz, at
       every corner (no row).
   * - The LNA output node carries 150 to 250 fF, so the load must be 150 to 200 ohm and
       the LNA gives 13 to 15 dB, not 18.
     - serious
     - Budget rebuilt with 14 dB in the baseband.
     - ``conv_gain`` at every corner.
   * - With the predriver inverted by the final driver, each switch is on 75% of the time
       and I is shorted to Q.
     - fatal
     - Predriver output is the complement, so the switch gate is hold OR (lo AND NOT tm).
     - ``lo`` bench prints the duty of every gate. The planted fault
       ``predriver_polarity`` must turn ``lo_nonoverlap`` from pass to fail. The
       ``testmode`` bench measures the held path for each hold.
   * - Exactly 25% bench phases through identical chains give a gap of 0 ps, and the
       slow corner's rise-fall skew makes it negative.
     - serious
     - Gap built into the predriver.
     - ``lo_nonoverlap`` at every corner, ``lo_gap_mismatch`` (10 samples at tt), and in
       the range configuration ``lo_gap_range`` and ``lo_gap_skewed_mismatch``.
   * - With a fixed iref, slow cold transistors and low resistors leave the switches with
       50 mV of overdrive and the op-amp input above its range.
     - fatal
     - iref is a bandgap voltage over res_high_po, made so in every bench.
     - Every bench takes iref from ``iref_source`` in ``benches/fixture.spice``. The
       shortest bench of each block and the chain were run outside CI at four
       crossings (``make crossings``, recorded in ``doc/crossings.txt``).
   * - The op-amp input common mode (0.52 V at slow) leaves a pfet pair with body effect
       no room.
     - serious
     - Pair in its own n-well tied to its source.
     - ``chain`` and ``stability`` at the slow corner. The ``bb_opamp`` bench prints the
       input common-mode range (no row).
   * - The DC block and gate-bias resistor put a high-pass near 158 kHz that moves 1.3 dB
       over corners.
     - serious
     - 10 nF per side, bias resistors of at least 10 kohm, the same network in every
       bench.
     - ``testmode`` at every corner and the ``tm_track`` goals.
   * - The DC-coupled op-amp can power up with its outputs at vdd and stay there.
     - serious
     - CMFB acts on the second stage.
     - ``startup`` bench and its rows ``startup_settle`` and ``startup_cm`` at every corner. The second row exists because an output latched at a rail also counts as settled.
   * - gain_db, the test-mode gains and nf_db had no reference.
     - serious
     - Gains against the source EMF, the test-mode gain on the held path, NF as the
       per-path double-sideband figure.
     - ``tests/test_chain.py``: an ideal 25% voltage-mode mixer gives -0.91 dB, and the
       gain does not move with the source amplitude.
   * - The test-mode goals compared each held path with the lesser of I and Q.
     - minor
     - Goals on the held phase's own path.
     - The ``tm_track`` goals.
   * - The noise budget left out R2, and .noise takes the source at the circuit
       temperature, so at 85 C a true 10.2 dB reads 9.3 dB.
     - serious
     - R2 in the budget, source noise taken at 290 K.
     - ``noise`` bench, and ``tests/test_noise.py`` with a resistor network at 85 C.
   * - A cubic model fitted to the output swing misjudges IIP3 by up to 2 dB, and the LNA
       drain nears triode at slow.
     - serious
     - Model fitted to each block's two-tone IM3 at each corner.
     - ``model`` bench, ``iip3`` at tt, slow and fast, with two-tone runs of the LNA,
       the switches and the baseband stage at each corner (the LNA's at slow included);
       ``make linearity`` on the transistor chain at tt and slow, within 0.62 dB of the
       model (``doc/linearity.txt``). The switches, not the LNA, set the slow corner's
       3.7 dB of margin.
   * - A configuration of kind models runs no DRC or LVS, so a drawn core could go
       unchecked.
     - partly true
     - rxcore gets its own configuration of kind analog once drawn.
     - ``signoff/rxcore.toml``: DRC in the kit's KLayout deck and Magic, LVS, capacitance
       extraction and the ``core_gain`` row. Both other configurations simulate the
       extracted core.
   * - A 175 ohm load to vdd alone leaves the shared node near 1.3 V, where the switches
       do not turn on.
     - fatal
     - res_high_po divider to vdd and vss on each output.
     - ``conv_gain`` at every corner, and the ``testmode`` bench reads the LNA output
       common mode through the analog mux (``atest_vcm_lna``).

Review of the first cut
-----------------------

The first cut was run at the crossings and skewed corners once it worked. Each case
below was a failure or a missing proof, and each now has a row or stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise estimate read 10.32 dB at ff, 1.62 V, 85 C with low passives, and 9.79
       dB at ss, 1.62 V, 85 C. The op-amp's first-stage loads (mostly 1/f) and R1 gave
       most of the baseband's share.
     - serious
     - Degenerated first-stage loads, 250 uA a side in the first stage, R1 at 4.5 kohm.
     - ``nf`` at tt, slow and fast, and ``nf_range`` at the nine range corners.
   * - The estimate combined through the ideal 25% conversion and read 0.7 dB above the
       chain's gain, so the noise figure was optimistic.
     - serious
     - The noise command runs its own chain transient and combines through that gain.
     - Goals ``noise_gain_agreement_tt``, ``_slow`` and ``_fast`` (within 0.2 dB of the
       chain), and ``tests/test_noise.py``.
   * - LO phases overlap at sf, 1.62 V, -40 C (2.2 ps nominal, -1.2 ps worst of 10
       samples), and the chain collapses at ss, 1.62 V, 85 C (gate peak 78%, chain
       gain 9.9 dB once drawn).
     - serious
     - Mended in part. Four gap-by-construction circuits and a resizing of the skewed
       chain did not hold the gap and the 80 ps pulse at slow together. A faster chain
       (static AOI devices five times the LO devices, fingered junctions, widths from
       a twelve-corner scan) does: no overlap at any corner or mismatch sample, least
       nominal gap 6.9 ps, gates at 98% at ss, 1.62 V, 85 C. Under mismatch at sf,
       1.62 V, -40 C the worst sample is 4.65 ps against the 5 ps row, which trades
       against the test-mode tracking at slow (design notes, LO chain).
     - ``lo_gap_range`` and ``lo_gate_peak_range`` (met); ``lo_gap_skewed_mismatch``
       (open, in ``signoff/pending``).
   * - The LNA's input resistance was negative (-22.6 kohm at tt, -2.55 kohm at slow),
       so the LNA could oscillate with an open RF pin.
     - serious
     - Neutralising capacitors at about half of Cgd, which leaves room for the drawn
       core's crossed coupling and the MIM's high corner.
     - ``lna_input_passive`` at tt, slow and fast and ``lna_input_passive_range``, the
       least input conductance from 10 MHz to 30 GHz, on the extracted core.
   * - Test-mode tracking had 0.21 dB of margin at slow on the schematic.
     - minor
     - Analysed: the LNA output pole moves with the resistor corner (about 0.45 dB at
       slow), the baseband pole 0.1 dB, the mixer's pulse width and switch resistance
       the rest. No circuit change; see the design notes.
     - The ``tm_track`` goals at slow and fast, on the extracted core.
   * - The stability bench returned the next-stage load to vdd/2, while the outputs sit
       at 0.35 vdd.
     - minor
     - Both baseband benches take the load from the fixture.
     - ``bb_stability`` and ``bb_cm_stability``.
   * - Each hold node carried about 40 mV of LO-rate ripple, as large as the IF.
     - minor
     - Explained: it is common mode (charge injection onto 0.3 pF a side), about 2 mV
       differential. No resize.
     - ``make figures`` (bench ``waveforms``) and the design notes.
   * - The noise decks were strings inside the Python.
     - minor
     - Plain decks ``benches/noise.sp`` and ``benches/noise_gain.sp``, which the command
       fills with the corner's header and netlist.
     - ``tests/test_noise.py`` (``fill_deck``).
   * - A gap made by skewing rise against fall is never run where nfet and pfet speeds
       part, so the corners alone cannot show that phases never overlap.
     - serious
     - The range configuration runs the lo bench at sf and fs at both ends of supply and
       temperature.
     - ``lo_gap_range`` and ``lo_gap_skewed_mismatch`` (open, as above).

Review of the changed plan
--------------------------

The changes after the first cut (neutralisation, the baseband's noise remedy, the noise
estimate through the chain's own gain, the unchanged LO chain, the drawn core and the
range configuration) were reviewed the same way, from the specification and the changed
plan alone, with hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Neutralising capacitors at 0.7 of Cgd leave no margin once drawn. The extracted
       core couples each output 5 fF more to the opposite input than to its own, and
       the MIM's high corner adds 20% (area and edge), so the ratio reaches about 1.0 at
       ff with high passives and the input conductance can go negative.
     - serious
     - Capacitors of 2.5 um (about 14 fF, half of Cgd), counting the drawn coupling.
     - ``lna_input_passive`` and ``lna_input_passive_range`` on the extracted core at
       twelve corners. Mismatch is not run on this row.
   * - The LO gap at sf, 1.62 V, -40 C is 2.2 ps against the 5 ps target, before
       mismatch, and the capacitance-only extraction leaves the switch gates' poly
       resistance out, so the no-overlap claim is unproven there.
     - serious
     - The gap there is 6.9 ps nominal and 4.65 ps in the worst mismatch sample (see the
       first-cut table). Gate resistance is not extracted.
     - ``lo_gap_range`` (met) and ``lo_gap_skewed_mismatch`` (open, in
       ``signoff/pending``).
   * - The op-amp's input common mode is about 0.87 of the mixer's plus 0.13 of vcm, and
       the degeneration lifts the first-stage output, so the input pair could leave
       saturation at sf, -40 C. Given as a risk, not shown.
     - none shown
     - None. The ``bb_opamp`` bench at sf and fs, 1.62 V, -40 C with high passives gave
       an input range of 0 to 0.69 V and 0.17 to 0.84 V around a 0.54 V input.
     - Run outside CI with the ``bb_opamp`` bench at those two corners.
   * - The drawn core's 60 fF on each RF pin and 56 fF on each side of the shared node
       could take the noise estimate at ff, 1.62 V, 85 C to about 10 dB. Given as a
       risk.
     - risk
     - None needed: the extracted core reads 9.49 dB there.
     - ``nf_range`` on the extracted core.
   * - Test-mode tracking at ss with high resistors and ff with low resistors is not run
       by the range configuration. Given as a risk.
     - risk
     - None needed: those are the slow and fast corners of the locked configuration.
     - The ``tm_track`` goals, on the extracted core.
   * - The conversion gain at the crossings is only recorded, though the noise command
       already measures it.
     - minor
     - Rows on the noise command's I and Q gain over the range. They showed 9.9 dB at ss,
       1.62 V, 85 C, where the LO gates peaked at 78%. A 5 um second-inverter nfet in
       the predriver brings it to 22.2 dB, and moves the gap at sf, 1.62 V, -40 C from
       +0.7 to -4.6 ps.
     - ``conv_gain_range_i`` and ``conv_gain_range_q``.
   * - The harmonic weight sin(k pi/4)/(k pi/4) must be taken against its value at the
       fundamental, or k = 3 is 0.9 dB low.
     - wrong
     - Already so: harmonic k is scaled by its conversion over the fundamental's.
     - ``tests/test_noise.py`` (k = 3 gives a third of the fundamental).

Review of the production test and the sign-off cost
---------------------------------------------------

The production test was read against the design, and the changed plan (LO steps, the
sequencer's new outputs, the model's static LO inputs, the tracking goals over the
range and the cheaper benches) went to one more reviewer who saw only the
requirements and that plan. Cases 1 to 5 come from the first reading, the rest from
the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every test step ran with tm = 1 and the LO pins low, so the predrivers' LO
       devices (xalp, xaln), the tmb stack device (xatn) and the tm inverter (xtmp,
       xtmn) were never exercised. An open xaln or xatn, or a stuck tmb, passed every
       step.
     - serious
     - Four steps with tm low turn each phase on through its LO pin, and the four hold
       steps run with every LO pin high, so tm must block them. The sequencer drives
       the levels on ``lo_static0`` to ``lo_static270``.
     - Row ``lo_steps`` (bench ``testmode``) at tt, slow and fast and ``lo_steps_range``
       at the nine range corners. The planted fault ``predriver_lo_open`` (xaln's drain
       on a misspelled net) fails it at all three corners, with the LO steps 147 dB
       down. An open xtmn, tried once outside CI, failed it by 248 dB through the hold
       steps. ``seq_sim`` checks the eleven steps on the model.
   * - The gain limits came from the corner tracking, but the tester measures at 1.8 V
       and 27 C, so a part's 100 kHz gain there must bound its RF gain at its own worst
       supply and temperature.
     - serious
     - Limits from ``make test-limits``: the test-mode gain at 1.8 V and 27 C and the
       RF gain at the four supply and temperature crossings for seven process parts.
     - ``doc/test_limits.txt`` and the datasheet's production test.
   * - Test-mode tracking read 1.01 dB at ss, 1.62 V, 85 C with high passives, and the
       range configuration had no tracking rows to show it.
     - serious
     - Tracking goals at the nine range corners and at that corner (``ss_hot_high``),
       against a tt corner in the range configuration, from the noise command's own
       transient and the testmode deck. The cause is the switches' overdrive on ss
       transistors at 1.62 V. The LNA now runs at 55 uA, which lowers the shared node
       by about 65 mV, and the CMFB mirror is re-centred so that the output common
       mode after start-up stays within its row. The tracking there is 0.72 dB
       (design notes, three recorded attempts).
     - Goals ``tm_track_high_*`` and ``tm_track_low_*`` in ``signoff/rxfe_range.toml``,
       and ``startup_cm`` and ``startup_cm_range``.
   * - The mux windows held no mismatch. By the 31 mV sigma of the shared node's common
       mode, the 0.53 V lower limit sat about 2.2 sigma below typical, and about 1.4%
       of good parts would fail (estimate).
     - minor
     - A ten-sample mismatch run of the testmode bench, and windows from it.
     - Stretch rows ``mux_bias_mismatch`` and ``mux_cm_mismatch``. The windows are
       fixed numbers in the ``model_test`` rows.
   * - CI used 652 CPU minutes and passed signoff's 30-minute time-out on a loaded
       machine.
     - serious
     - Shorter transients (one IF period after 50 ns), the KLU solver, a 2 ps step
       ceiling in the lo bench, a 40 ns LNA two-tone, a 600 ns start-up run with an
       extrapolated final value, and the model-moving fault on a short bench.
     - The cost table in the README, from a clean-clone run of ``.ci/run``.
   * - One open LO pfet (xalp) in the phase 180 predriver leaves that gate on once its
       LO step has turned it on, because with tm low nothing else pulls it off. The
       next step then reads its own path with the I path loading the shared node,
       about 0.4 dB low, and passes a lower limit alone.
     - serious
     - The tester reads both outputs in every step. The path that must be silent has
       to lie at least 30 dB under the held gain, both paths must be silent in the
       mux steps, and each LO step must read within 0.2 dB of the same phase's hold
       step.
     - Row ``test_isolation`` (least held gain over the loudest silent output, 114 dB
       at tt) and ``lo_steps`` show a good part's margins, and the datasheet's
       procedure carries the limits. The stuck-open case itself needs a transient
       bench of the step sequence, which does not exist yet (``signoff/pending``,
       ``test-sequence-transient``).
   * - The testmode bench solves an operating point for each step, so a node left
       floating by an open device is set by leakage, not by the previous step.
     - serious
     - None yet. For the planted open xaln the leakage of the 9.4 um of pfet against
       0.42 um of nfet pulls the node high at tt, slow and fast, as the preceding hold
       step leaves it on a real part, and the fault is caught by 146 dB.
     - ``predriver_lo_open`` fault; the transient bench is pending as above.
   * - The start-up bench took its final value from the last 50 ns of its own run. An
       output closing with a 200 ns time constant, truly settled 572 ns after the
       ramp, would read 408 ns and pass.
     - serious
     - Final values of the outputs and vcm extrapolated from three 50 ns averages when
       they close geometrically. A tail still moving by more than 1 mV in 50 ns
       without closing so counts as not settled. The off-chip DC blocks start at
       their operating point, as before; a start-up with discharged blocks belongs to
       the wake-up of a power-down mode.
     - ``startup_settle`` and ``startup_cm`` at every corner of both configurations.
       At tt the bench reads 261.8 ns against 261.3 ns from the earlier 800 ns run.
   * - Rows on the model's test readings at the slow and fast corners would compare
       readings at 1.62 and 1.98 V with windows that hold at 1.8 V and 27 C.
     - serious
     - The rows run at 1.8 V and 27 C with each corner's process and passives.
     - ``model_test_gain_low``, ``model_test_gain_high``, ``model_mux_bias`` and
       ``model_mux_cm`` (``at`` 1.8 V, 27 C).
   * - Windows computed in CI from the design under test would follow a fault, and
       windows from the extremes of ten samples fail about one good part in six.
     - serious
     - Fixed windows: the range over the seven process parts at 1.8 V and 27 C plus
       4.5 sigma of the ten-sample mismatch run (LNA bias 0.81 to 0.99 V, output
       common mode 0.37 to 0.71 V).
     - ``model_mux_bias`` and ``model_mux_cm``; the planted ``lna_bias_unit`` reads
       0.82 to 0.83 V at all three corners and fails. A run of about 100 samples to
       check the fallout was not made.
   * - The lower gain limit had no guard for what the 100 kHz test cannot see.
     - serious
     - The record runs on the extracted core, and 4.5 sigma (0.13 dB) of the test
       offset's spread over the chain's and testmode's ten samples, drawn with the
       same seeds, is added.
       Tester accuracy is left to the test program.
     - ``doc/test_limits.txt``, the datasheet and ``model_test_gain_low``. The limit
       (29.4 dB) leaves the nominal ff part with low passives only 0.07 dB.
   * - The model passed the test tone at full gain with two phases on, where the
       transistors short or load the paths, and tm and the LO levels change on the
       same clock edge.
     - minor
     - The model gives no tone while two phases are on. The edges are left as they
       are, because the overlap lasts only the skew and the tester settles for
       20 us after every step.
     - ``seq_sim`` checks one phase at most on every clock.
   * - The LNA two-tone's new tones sit outside the IF band, where the N-path load of
       the running mixer differs, and 40 ns is not a whole number of LO cycles.
     - none shown
     - None. In that deck every switch is off and no LO runs, so the LNA sees no N-path
       load and there is no LO-rate content.
     - ``model_lna_ip3`` deck.
   * - The tracking goals bound the largest offset at a corner against the least at tt,
       which is stricter than each phase against its own.
     - minor
     - Kept. Without mismatch the four phases differ by 0.02 dB at most, so the goal is
       stricter by that much.
     - ``tm_track_high_*`` and ``tm_track_low_*``.
   * - Smooth LO edges with no breakpoints could let the start-up run step over an
       edge.
     - none shown
     - None. The deck holds the step to 20 ps, under a twentieth of the LO period.
     - ``startup`` deck.

Review of the channel filter
----------------------------

The changed plan (the complex filter, its trim, the new ports, and the benches that run
without it) went to one reviewer who saw only the requirements and that plan. Cases 1 to
3 were open from the previous turn; the rest are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The LO input requirements were unstated. At sf, 1.62 V, -40 C with high passives
       the gap is 6.56 ps. Phase 90 late or early by 3 ps takes it to 4.16 and 4.04 ps,
       60 ps edges to 4.18 ps, 26% duty to 1.58 ps, and 100 ps edges overlap two phases
       by 0.21 ps.
     - serious
     - LO input limits in the datasheet: duty 24.0 to 25.1%, edges at most 36 ps (0 to
       100%), skew within 0.6 ps, all at once. Under mismatch only 0.4 ps of the gap is
       left for the LO inputs at that corner, which the datasheet states.
     - ``make lo-inputs`` (``doc/lo_inputs.txt``): lo and chain at tt, slow and sf_cold,
       one factor at a time. No run moves two factors at once or adds mismatch.
   * - The outputs' DC offset was never characterised, and the filter amplifies what
       reaches it.
     - moderate
     - The chain prints the first stage's offset and common mode with the LO running,
       and the filter's with the LO static. The filter's DC gain from its inputs is about
       40 dB under its pass band, so its own op-amps set its offset.
     - Rows ``bb_offset``, ``bb_cm``, ``if_offset`` and ``if_cm`` (chain, 10 samples).
   * - The RF pin capacitance had no budget. At ff, 1.62 V, 85 C with low passives, 400 fF
       per pin gives 10.39 dB against the 10 dB row, and 300 fF 10.47 dB at the IF outputs.
     - serious
     - 215 fF per pin outside the IP (the 200 fF pad of the testbenches and at most
       15 fF for ESD and package), set by the noise estimate at the IF outputs, which
       reaches 10 dB at 218 fF. At the first stage's outputs it reaches 10 dB at 333 fF,
       so a system that takes the noise figure there may allow 300 fF. The allowance is
       tight; the datasheet states both.
     - ``make pad-capacitance`` on e736f81 (``doc/pad_capacitance.txt``), noise and chain
       at ff_hot_low with 200, 300 and 400 fF. ss_hot_high was not swept.
   * - By a hand model with single-pole op-amps, the ladder goes unstable below about
       140 MHz of op-amp bandwidth at code 32, and the stability bench looked only at
       code 63.
     - serious
     - On transistors the least margin is 49.6 degrees at code 63 and higher at code 0
       (55.9 against 53.1 at tt). The start-up bench now runs at codes 0, 32 and 63 for
       10 us and prints how far the outputs still move in the last microsecond, which a
       slowly growing oscillation of the complex poles would show.
     - ``cf_stability`` (code 63, all 13 corners; code 0 at tt, slow and fast outside
       CI), ``cf_startup`` at the three codes, every corner.
   * - AC benches give a finite answer for an unstable filter, and the 220 ns chain run
       cannot show a pole growing over microseconds.
     - serious
     - As above: the 10 us start-up runs at three codes.
     - ``cf_startup`` rows at every corner.
   * - The IF outputs compress near -45 dBm of input, 41 dB of gain after the source, and
       node 2 peaks at 8.8 times the input at 5 MHz. No bench checks the filter's
       compression.
     - serious
     - Not fixed. A filter gain of 1 would cost about 0.7 dB more noise figure, which the
       worst corners cannot take. The datasheet states the estimate.
     - ``cf_compression`` at every corner (row of at least 0.5 V at the outputs), since
       2843524. The datasheet gives the input at 1 dB compression from it and the
       chain's gain.
   * - No gated row judged the IF outputs.
     - serious
     - Rows on the IF outputs at every corner: response, gain, noise.
     - ``cf_*`` rows, ``if_gain``, ``nf_if`` and ``nf_if_range`` (the last pending at
       ff_hot_low), ``image_rejection_chain``, and the planted fault
       ``cfilter_cross_phase``. A swapped Q pair was already caught by
       ``iq_phase_error``, which is worked from the signed phase.
   * - The production test does not reach the filter (the 100 kHz tone is 51 dB down at
       the IF outputs), and nothing says how a tester sets the trim code.
     - moderate
     - The tester's trim step (datasheet, Production test, Filter trim): the same flank
       comparison through a held phase, with the sequencer's trim register on ftune.
     - Row ``trim_test_code`` at tt and slow, since 2843524.
   * - The flank frequencies 4.45 and 7.65 MHz average to 6.05 MHz, so by the ideal
       response the search centres 50 kHz high.
     - minor
     - Kept: on transistors a symmetric pair centred 40 kHz low, and the op-amps tilt
       the pass band. The trimmed centre is within 80 kHz of 6 MHz at every corner.
     - ``cf_centre`` at every corner.

Review of the doubled first integrator
--------------------------------------

The first integrators at twice the current, with their compensation and bias, were
read against the specification and the plan alone, with operating-point, noise and
loop-gain runs of node 1 of one path at tt and at the slow, fast and skewed corners.
The bias points, the 1:2 mirror, the differential loop (74 degrees or more at code 63)
and the supply current held. The whole filter, its start-up and a mismatch run were
not part of that reading.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The doubled op-amp's comments gave 10 and 250 uA for its bias and tail, doubled
       from cf_opamp's own 5 and 125 uA. With 20 uA on vbn the runs read 8.7 and 155 uA
       at tt, and cf_opamp 4.35 and 78 uA.
     - minor
     - The comments give the simulated currents. The supply current was right (0.38 mA
       more for the pair).
     - ``chain`` (``idd_filter_ma``) at every corner.
   * - The CMFB's comment said that the halved degeneration keeps the CM loop gain. The
       doubled loads against the same network raise it from 16.9 to 21.6 dB at sf,
       1.62 V, -40 C.
     - minor
     - The comment is corrected. The CM margin stays at 84 degrees or more.
     - ``cf_stability`` CM loops 1 and 4, every corner.
   * - Doubling the op-amp buys at most about 0.2 dB even with a noiseless op-amp, and
       the change bought 0.1 dB. The least margin left on the noise row at the IF
       outputs is about 0.06 dB, at ss, 1.62 V, 85 C with high passives.
     - moderate
     - No further op-amp current. More margin must come from the 20 kohm inputs or from
       the stages ahead of the filter.
     - ``nf_if_range`` at every range corner; pending ``filter-noise-aim``.

Review of the filter as the part is used
----------------------------------------

The trim at the test condition, the controller's temperature correction, the phase-lead
resistors, the lower impedance of nodes 2 and 3, the tester's trim step and the
sequencer's trim register were reviewed as a changed plan, by a reviewer who saw only
the requirements and that plan. Its estimates assumed a common mode near mid-supply,
where rxfe's vcm is 0.35 vdd, and a filter of the prototype's own response.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The tester rounds the code at 27 C and the controller rounds again after its
       correction, so the code can be nearly a whole step off (code 9 at 85 C puts the
       capacitance 2.2% high), against band edges about 1% inside their limits.
     - serious
     - The tester keeps the code in eighths, interpolated where the tilt crosses zero
       between the last two codes, and the controller rounds once.
     - ``cfilter`` rows at the thirteen corners with the corner code from that fine
       code. A sweep of the resistors through one code at 85 C and -40 C was not run.
   * - The trim switches at ss, 1.62 V, -40 C could have little overdrive at a mid-supply
       virtual ground, and their resistance would then set the phase lead.
     - serious
     - None: the summing nodes sit at 0.35 vdd (0.57 V at 1.62 V), which leaves the
       switches about 1 V of gate drive.
     - ``cfilter`` flatness and band rows at slow, ss_cold_high and ss_passives_low.
   * - A fixed phase lead cannot follow the op-amps over corners, and the flattest
       response at the slowest op-amp over-compensates the fastest.
     - serious
     - Measured rather than assumed: the op-amp's unity-gain frequency spreads only
       128 to 136 MHz over process and temperature at 1.8 V. The residue follows the
       passives instead, and Rz is set between high and low passives.
     - ``cf_peaking`` and ``cf_ripple`` at every corner. A sweep of the op-amps' bias
       was not run.
   * - 0.5 V of swing at the outputs would put the IIP3 near -20 dBm if the IIP3 row
       were judged at the IF outputs, and node 1 swings twice the output.
     - serious
     - The IIP3 row is judged at the first stage's outputs. Node 1 now swings about as
       far as the output, and the outputs' compression point is a row of its own
       (0.59 V worst, against 0.5 V).
     - ``cf_compression`` at every corner, which prints each integrator's peak.
   * - A change of code during reception steps the outputs and rings for some
       microseconds, which loses chips of a frame.
     - moderate
     - The datasheet asks the controller to change ftune only between frames.
     - No transient of a code step was run; pending ``filter-code-step``.
   * - The sensor's error (about 5 C), the tester's own temperature and the real
       resistor's temperature coefficient add about 0.3 to 0.7% that the benches,
       which use the model's coefficient, cannot see.
     - moderate
     - The datasheet states the sensor accuracy assumed (5 C, 0.3% at 85 C).
     - Analysis only. The band edges keep at least 1% to their limits.
   * - The correction needs codes from about 2 to 60 at 27 C, or it clamps.
     - moderate
     - None needed: the codes found run from 10 to 52 at 27 C and from 8 to 55 at the
       corners.
     - ``cfilter`` prints ``trim_code``, ``fine_code`` and ``corner_code``.
   * - Switched-off units and the switches' capacitance move the constant 37.5 of the
       correction.
     - moderate
     - None: the formula's constant stays the design's.
     - The ``cfilter`` rows with the corrected code at every corner. A fit of the
       capacitance over all 64 codes was not run.
   * - The tester step's readings carry the first stage's own tilt, a probe's load and
       the image's residue, against a margin of about 0.2 dB between the last two codes.
     - moderate
     - Each IF reading is divided by the first-stage output at the same tone, and the
       probe is at most 0.5 pF. The tones centre the band near 6.05 MHz, as the benches'
       search does.
     - Row ``trim_test_code`` at tt and slow (the tester's code equals the search's).
       Mismatch and range corners were not run for it.
   * - The sequencer's ftune mux could pass the trim register outside the trim step or
       during reset, and a missed trim strobe misaligns the code silently.
     - moderate
     - The mux selects the register only in step 11, from a flop cleared by reset, and
       the step's readings show a misloaded code.
     - ``seq_sim`` (ftune equals ftune_in on every clock outside step 11, reset with
       both strobes high) and ``seq_flow`` timing on the ftune_in to ftune path.
   * - At 60 kohm, nodes 2 and 3 load their op-amps harder, which lowers their gain and
       makes the integrators lossy.
     - moderate
     - The response, gain and noise were judged with the real op-amps.
     - ``cfilter``, ``cf_stability`` and ``cf_compression`` at every corner.
   * - The image row is judged only on nominal corners, where a complex filter's image
       rejection is set by I/Q mismatch.
     - moderate
     - None in the filter bench.
     - ``image_rejection_chain`` over ten mismatch samples, through the filter's own
       transfer.
   * - The controller's rounding at half codes could differ from the benches'.
     - minor
     - The datasheet gives the formula with its rounding.
     - Not covered by a test.
   * - The node 3 lead resistor is under one square and mostly contact head.
     - minor
     - None: its share of the lead is small.
     - ``cfilter`` at every corner and ``image_rejection_chain`` under mismatch.
   * - A whole-chain transient long enough for the filter to settle would not fit CI.
     - minor
     - The chain takes the filter's outputs from its 2 by 2 transfer, as before.
     - ``chain`` cost record.
   * - With every LO pin high in test mode, two phases on at once would short the
       signal.
     - minor
     - Only the held phase's gate rises (unchanged).
     - ``testmode`` bench.
   * - The start-up row starts with the DC blocks charged, and the filter table bypasses
       the bias cell's icf mirror, so neither is the part as wired.
     - minor
     - Datasheet and README name both conditions.
     - No run; documents only.
