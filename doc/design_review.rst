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
     - ``lo_nonoverlap`` at every corner. The mismatch run of the ``lo`` bench is not in
       CI yet.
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
     - Not covered yet: the model and the LNA's two-tone record at slow are not built.
   * - A configuration of kind models runs no DRC or LVS, so a drawn core could go
       unchecked.
     - partly true
     - rxcore gets its own configuration of kind analog once drawn.
     - Not covered yet: rxcore is not drawn.
   * - A 175 ohm load to vdd alone leaves the shared node near 1.3 V, where the switches
       do not turn on.
     - fatal
     - res_high_po divider to vdd and vss on each output.
     - ``conv_gain`` at every corner, and the ``testmode`` bench reads the LNA output
       common mode through the analog mux (``atest_vcm_lna``).
