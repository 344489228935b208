Design notes
============

Each entry is a design failure met while building the design, with its cause and the
fix. Figures name the bench and corner of the ``signoff sim`` run that gave them.

LNA and mixer
-------------

Neutralisation sized on the wrong capacitance
  The neutralising capacitors were first sized on Cdg (drive the gate, read the drain
  current), 0.5 fF/um. The stage was then overneutralised: the input capacitance read
  149 fF per pin but the input conductance was negative, about -1/750 S. Cgd, read by
  driving the drain and measuring the gate current, is 0.25 fF/um, and 32 fF MIM
  capacitors sized on it leave a small positive input resistance at most corners.

Output resistance at minimum length
  At L = 0.15 um the pair's output resistance is about 500 ohm at 2.75 mA a side, which
  held the LNA to about 11 dB. L = 0.18 um doubles it for 25% more gate capacitance.

Narrow replica against wide fingers
  A 1.71 to 2.55 um replica mirroring into 10 um pair fingers let the ratio drift from
  57 to 82 over the corners, from the models' narrow-width effect, and the shared node
  went from 0.36 V at slow to 0.91 V at fast. Every pair finger is now identical to a
  replica finger.

Replica mismatch
  A single replica finger at 50 uA gave a shared-node common-mode sigma of 82 mV. Eight
  replica fingers fed by a local mirror that multiplies ibias by eight bring the LNA's
  part down to 20 mV. The rest of the 31 mV sigma comes from the ilna mirror in the
  bias block.

Bias mirror in triode at slow
  The first pfet mirror of the local bias (10/1 um) left its diode node at 0.2 V at
  slow, which put the nfet mirror in triode and cost 8% of the current. A 40/1 um pfet
  and an L = 2 um nfet bring the error within 4%.

Output offset of the load
  A single upper load resistor gave 17.5 mV of differential offset sigma at the shared
  node, which the DC-coupled baseband amplifies. Two in parallel give 12.3 mV.

Load and current against the plan
  The plan's divider of 290 and 440 ohm needs 5 mA of static current. The pair's own
  output resistance (about 1 kohm at L = 0.18 um) already loads the node, so the
  divider is 356 ohm up and 1.9 kohm down (300 ohm a side), which costs 0.62 mA and
  still sets the shared node near 0.33 vdd.

Overneutralised at slow
  With 32 fF neutralising capacitors the lna bench read an input resistance of
  -22.6 kohm at tt and -2.55 kohm at slow. The lna_input bench sweeps the input
  admittance at the RF pins from 10 MHz to 30 GHz, and at slow the least differential
  conductance was -1.23 mS with every switch off. Any excess of the neutralising
  capacitor over Cgd, with the output pole's phase, gives negative conductance, and
  the MIM's high corner at ss and -40 C is where Cgd and the MIM part most. A 3.5 um
  capacitor still read -0.37 mS there, and 3.2 um was positive. The capacitors are now
  3 um (about 21 fF, 0.7 of Cgd), which leaves room for the crossed wiring of the
  layout. The least conductance is then the 20 kohm gate feeds' own, 44 to 59 uS at
  every corner and crossing (``lna_input``), and the LNA's gain at tt fell from 11.85
  to 11.51 dB (``lna``).

Test-mode tracking at slow
  The 100 kHz gain and the RF gain part at slow by the LNA's output pole more than by
  anything else. iref follows the resistor corner, so the LNA's gain at 100 kHz hardly
  moves, but the pole at the shared node moves with R and the drawn wiring. On the
  schematic (bench ``lna``, 3 um neutralisation) the LNA loses 3.27 dB from 100 kHz to
  2.45 GHz at tt, 3.67 dB at slow and 2.69 dB at fast, about 0.4 dB of the slow
  tracking. The baseband's 6 MHz gain sits 0.27, 0.37 and 0.19 dB under its 100 kHz
  gain (bench ``bb_opamp``), another 0.1 dB. The rest comes from the mixer's division,
  which R1 at 4.5 kohm against four times the LNA and switch resistance makes a little
  more sensitive. With the first chains the LO pulse was not the cause, since it was
  wider at slow than at tt; with the faster chain it is 88 ps at slow against 92 ps at
  tt, and it costs about 0.065 dB of tracking a picosecond (see LO chain). Wider
  switches or a lower load resistance would cut the output pole's share, but each cost
  more RF gain than they save (the LNA and switch sizes sit at the gain optimum), so no
  change was made. On the extracted core the tracking reads 0.73 to 0.75 dB at slow
  and -0.66 dB at fast (``.ci/run``), 0.25 dB from the 1 dB limit where 0.4 dB was the
  aim.

The switches' overdrive sets the mixer's share of the tracking
  We split the tracking into its parts on the extracted core. The RF gain of the I path
  is from the noise command's own transient, the 100 kHz gain from the ``testmode``
  bench, and a scratch AC deck of the whole rxfe in test mode gave the LNA's gain from
  the EMF at 100 kHz (phase 0 held) and at 2.45 GHz (every switch off), and the held
  path from the shared node to the output at 100 kHz and 6 MHz. The mixer's part is
  what is left of the RF gain. Against tt, where the 100 kHz gain is 5.20 dB above the
  RF gain, the parts in dB are:

  ====================  ========  =====  ========  ============
  Corner                Tracking  LNA    Baseband  Mixer and LO
  ====================  ========  =====  ========  ============
  slow                  +0.85     +0.39  +0.07     +0.39
  ss, 1.62 V, 85 C      +0.65     +0.21  +0.02     +0.43
  ss, 1.98 V, -40 C     +0.40     +0.34  +0.05     +0.01
  ff, 1.62 V, 85 C      -0.52     -0.56  -0.05     +0.09
  fast                  -0.63     -0.56  -0.05     -0.03
  ====================  ========  =====  ========  ============

  The mixer's part is large only on ss transistors at 1.62 V, and vanishes at 1.98 V
  with the same transistors cold. The lo bench deck, rerun with one gate and the shared
  node written out, shows why. The gates rise in 38 to 45 ps (10 to 90%), and a switch
  conducts well only while its gate is about a threshold above the shared node. At tt,
  slow and ss, 1.62 V, 85 C the pulse at half supply is 92.7, 89.2 and 80.6 ps, but the
  gate spends only 72, 57 and 51 ps more than 0.8 V above the shared node (0.60, 0.55
  and 0.49 V). The held path in test mode sees the gate at the rail and none of this.
  A scan of the predriver on the same deck (second inverter 1.4 times wider, first
  inverter resized to bring the gap at sf, 1.62 V, -40 C back) sharpened the gate
  edges but, at equal sf gap, left the slow pulse and the window above threshold where
  they were against tt. The lever is therefore the switches' source, the shared node.
  Note that the testmode bench reads 30.40 dB at ss, 1.62 V, 85 C with nominal passives
  and 30.98 dB with high passives, so the two gains of one tracking figure must come
  from the same corner. With high passives the noise command's RF gain is 24.77 dB on
  the Q path, and the tracking is 1.01 dB, over the limit. That corner is now in the
  range configuration as ``ss_hot_high``, for the noise and testmode rows and the
  tracking goals.

  Attempt 1 raised the LNA's bias by half a replica unit (50 to 55 uA, bias block).
  The shared node falls by about 65 mV (0.53 V at tt, 0.48 V at slow, 0.41 V at ss,
  1.62 V, 85 C). The chain bench reads 26.21, 27.00 and 24.70 dB on the I path at tt,
  slow and fast, and 13.0 and 15.6 mA at tt and fast. With the testmode bench
  (31.35, 32.70 and 29.22 dB) the tracking is +0.59 dB at slow (Q path, I +0.57) and
  -0.61 dB at fast. The noise command reads 24.70 dB and 9.15 dB of noise figure at
  ss, 1.62 V, 85 C (tracking +0.37 dB) and 26.84 dB at fs, 1.62 V, -40 C (+0.39 dB).
  Over the nine corners of the range configuration (noise command with the testmode
  bench at the same corner) the tracking lies between -0.59 and +0.47 dB, the
  conversion gain between 23.66 dB (ff, 1.62 V, 85 C) and 27.99 dB, and the noise
  estimate at or below 9.23 dB (ff, 1.62 V, 85 C, 9.31 dB before). The cost is the
  LNA pair's headroom at ss, 1.62 V, 85 C, where its 100 kHz gain falls by 0.22 dB,
  and the output common mode after start-up, which follows the lower input common
  mode: 29.3 mV at tt, 46.2 mV at slow, 35.7 mV at ss, 1.62 V, 85 C and 55.3 mV at
  sf, 1.62 V, -40 C, where the row allows 50 mV and the design before read 38.6 mV
  (startup bench). The baseband loops keep at least 100 and 59.8 degrees of phase
  margin at all twelve corners (stability bench), and the least input conductance at
  the RF pins is 44.6 uS (lna_input, slow). Because of the start-up row at sf, 1.62 V,
  -40 C the bias stays at 50 uA.

  Attempt 2 added a quarter unit instead (52.5 uA). The tracking at ss, 1.62 V, 85 C
  with high passives came to 0.83 dB (offset 5.99 dB against 5.16 dB at tt, noise
  command and testmode bench), and the chain read 26.19, 26.85 and 24.70 dB at tt,
  slow and fast with 12.85 mA at tt. The start-up common mode rose to 42.5 mV at slow
  and 50.9 mV at sf, 1.62 V, -40 C, again over the row. The output common mode follows
  the op-amp's input common mode because the CMFB loop has only about 12 dB of gain
  (stability bench, ``cm_loop_dc_db``), and it sat under vcm at every corner (26.8 mV
  at tt, 11 mV at fast, 50 mV at sf, 1.62 V, -40 C).

  Attempt 3 keeps the half unit and moves the CMFB's mirror from 2.875 to 3.125
  (``xmm`` 23 to 25 um), which lifts the output common mode by about 25 mV at every
  corner. The start-up common mode then reads 4.6, 21.4 and 25.9 mV at tt, slow and
  fast and at most 31.5 mV over the nine range corners (fs, 1.98 V, 85 C), with
  settling at most 374 ns. The tracking at ss, 1.62 V, 85 C with high passives is
  0.72 dB (offset 5.85 dB against 5.13 dB at tt) and lies within -0.60 to +0.72 dB at
  every range corner. The noise estimate reads 7.23 dB at tt and at most 9.33 dB over
  the range, the conversion gain at least 23.70 dB, the CM loop keeps 61.6 degrees
  (ss, 1.62 V, -40 C, low passives) and the model's IIP3 at slow rose from -14.34 to
  -12.03 dBm with the switches' extra overdrive (``signoff sim`` of the range
  configuration and of the model bench at slow). This is the design. The other rows
  are from the clean-clone CI run named in the README. That run also showed the worst
  of the 40 LO-gap samples at the skewed corners at 5.40 ps against 4.66 ps before
  (sf, 1.62 V, -40 C), so ``lo_gap_skewed_mismatch`` is met. The LO chain did not
  change, so the lower shared node moved the gates' edges, most likely through the
  switches' gate capacitance, which depends on their source voltage. We did not look
  further.

Mixer and hold capacitors
-------------------------

Hold-node ripple at the LO rate
  At tt with a 20 mV EMF each hold node (``x1.bip``, ``x1.bin``) moves by about 41 mV
  peak to peak at twice the LO rate, as large as the IF on it. The plot below is from
  ``make figures`` (bench ``waveforms`` at tt, extracted core): each hold node rises while its own
  switches conduct (g0 and g180 for I) and drops within about 25 ps when they open.
  The swing is common mode: bip and bin move together, and their difference moves by
  2.1 mV peak to peak (2.6 mV for Q). At turn-off each switch's channel charge and
  gate overlap put about 14 fC on each side, and the 1.2 pF capacitors sit across the
  pair, so for common mode a hold node has only its 0.3 pF to vss. The difference,
  which carries the signal, sees 5.1 pF a side. The summing nodes move by 1.6 mV peak
  to peak, common mode, which the op-amp rejects, so the ripple costs no gain, noise
  or linearity that the chain, noise and test-mode benches can see, and the capacitors
  were not resized. The shared node's steps of about 35 mV between phases are the
  held I and Q voltages seen back through each switch pair, as expected in a
  voltage-mode passive mixer.

  .. image:: figures/hold_ripple.png

Baseband op-amp
---------------

Latched at the upper rail at slow
  With the LO static every mixer switch is off, so the stage inputs reach DC only
  through R1 and R2 from the stage's own outputs, and the input common mode equals the
  output common mode. At slow the whole chain's operating point had every baseband
  node at 1.59 V: the input pair cut off, the first stage and the second-stage nfets
  off, and fixed pfet loads holding the outputs up. The CMFB steered only part of the
  load and could not pull the outputs down. The startup row did not see it, because
  an output held at a rail also counts as settled. The whole second-stage pfet load is
  now under the CMFB, vcm is 0.35 vdd (0.57 V at slow) so that the idle input common
  mode stays inside the pair's range, and a second start-up row holds the final output
  common mode within 50 mV of vcm.

nfet CMFB pair out of headroom at the lower vcm
  At slow the nfet CMFB pair needed about 0.74 V of Vgs, and its tail was left with
  70 mV (24 of 40 uA) even at the old vcm of 0.81 V. The CMFB pair is now pfet, with
  the sense side mirrored into the diode on the cmfb node.

CM phase margin with the whole load on cmfb
  Putting all 240 um of load gate on the cmfb node lowered that node's pole and the CM
  phase margin at slow fell to 49 degrees. Doubling the CMFB current (diode at a sixth
  of each load, 8 um source degeneration resistor) gives 61.5 degrees.

CM phase margin at the passives crossing
  At ss transistors with low resistors, 1.62 V and -40 C (a crossing run outside CI)
  the CMFB loop had 44 degrees of phase margin, below the 45 that the specification
  asks for. The loop gain there was 4.4 dB higher than at slow, mostly from the higher
  bias (iref follows the resistors) and the CMFB tails near triode, and only 0.9 dB of
  it from the lower degeneration resistor. The crossover moved to 38 MHz, near the
  pole of the cmfb node. The diode on cmfb is now half of each load instead of a sixth,
  fed by a 2.875 times mirror, so that pole sits three times higher at the same loop
  gain. The margin is 57 degrees there and 70 to 84 degrees at the other corners.
  Fixed degeneration, a capacitor from cmfb to vdd and larger sense capacitors were
  tried and helped little or made it worse. The mirror ratio is a little under 3,
  because a ratio of 3 put the fast corner's output common mode 31 mV above vcm.

False input limit in the op-amp bench
  Two steps of the input-range sweep hit a singular matrix on the servo node and read
  a gain of -94 dB, which gave a false lower limit of 0.46 V at typical. A 1 Gohm
  resistor on that node leaves the AC result unchanged and removes it.

pfet threshold above minimum length
  With the input pair at L = 0.35 um, Vsg was 1.03 V at the typical corner, the tail
  had 0.11 V across it and sat in triode, and the tail gave 128 uA instead of 200 uA.
  A sweep of pfet_01v8 at ss, 1.62 V and -40 C, at 0.67 uA/um, gave Vsg of 0.85 V at
  L = 0.15 um, 0.96 V at 0.18 um and 1.06 V at 0.25 um. The pair is now at minimum
  length, sixteen fingers of 6 um a side, with a wider tail. The plan's figure of
  about 1.05 V for the pair plus tail at slow only holds at minimum length.

Low gain of the minimum-length pair
  One L = 0.15 um pfet finger has gm/gds of about 8, so the first stage gives 5 to 7
  and the op-amp 38 to 47 dB. R2 was raised from 30 to 32 kohm to make up the 6 MHz
  gain lost to the finite loop gain. A cascoded pair was not tried.

CMFB margin lost with a smaller Cc
  Cutting the Miller capacitors from 0.6 to 0.45 pF for bandwidth dropped the CMFB
  loop's phase margin to 44 degrees at slow, because Cc loads the output node for
  common mode too. Cc is back at 0.6 pF, and 57 fF across each sense resistor adds a
  zero near 30 MHz, which gives 59 to 64 degrees.

Stage bandwidth
  With 4.5 pF of hold capacitance a side, C2 = 0.15 pF and a 160 MHz op-amp, the stage
  closed at 14 MHz because three poles stack up. Hold capacitors of 2.7 pF a side for
  the difference, C2 = 0.1 pF and 310 MHz give 18.5 to 27 MHz. This is still short of
  the 25 MHz in the plan at the typical and slow corners.

Noise figure over 10 dB at a crossing
  At ff, 1.62 V, 85 C with low passives (``ff_hot_low``) the noise estimate read
  10.32 dB, and about 0.7 dB more once it was taken through the chain's own gain. The
  baseband's added noise was 8.3 of the noise factor of 10.8 there. At 6 MHz the
  first-stage nfet loads gave 44 to 46% of it, about 70% of that 1/f, then R1 with 35
  to 39%, the input pair 8 to 10% and R2 7%. In this kit's model the nfet channel
  noise is about twice the long-channel value at every length, so longer loads would
  cut only the 1/f, and the second-stage mirror would need the same length on d1.
  Referred to the input, the loads' noise scales as 1/(I V) for a current I and a
  degeneration drop V, and the pair's as 1/I. The loads are now degenerated by about
  0.1 V of res_high_po, the first stage runs at 250 uA a side (tail 25 times the bias
  diode, 40 pair fingers a side), and R1 is 4.5 kohm with R2 and C2 scaled to keep the
  gain and pole. The baseband's added noise fell by 3.0 to 3.2 dB at every corner that
  was run, for 0.26 mA more a path, and the estimate reads 6.79 dB at tt, 8.02 dB at
  fast and 9.07 dB at ``ff_hot_low`` (``noise``). R1 now dominates (65 to 71%).

Second stage beyond the CMFB's range
  A first try ran the second stage at 1.5 times the load current, 300 uA a side, and
  the output common mode settled 100 mV under vcm at tt. The CMFB mirror is centred on
  250 uA a side and cannot supply more, so the second stage stays at 250 uA and the
  first stage was raised to match it one to one.

Degeneration against the input range
  A 0.137 V degeneration drop raised d1 to 0.92 V and took the lower end of the input
  range to 0.45 V at ``ff_hot_low``, only 90 mV under the 0.54 V stage input, because
  the pair has about 0.2 V of Vsd there. A drop of about 0.095 V and six load fingers
  instead of five give 0.39 V, for 0.04 dB more noise figure. The second-stage drivers
  share one source resistor of half the value, so the mirror still tracks while their
  differential gm is not degenerated.

LO chain
--------

Skew in every stage collapsed the pulse
  The first cut skewed every stage of the predriver (a weak-nfet AOI, a weak-pfet first
  inverter, a weak-nfet second inverter). The skews compound, so the predriver output
  only swung from 1.8 V down to 1.34 V and the gates never switched, because a 102 ps
  pulse cannot pass stages whose slow edge is about as long as the pulse. The chain now
  starts balanced and takes its skew in one place, the first inverter's weak pfet.

A balanced chain widened the pulse
  With pfet twice the nfet in every stage the pulse grew by 15 ps at typical and 27 ps
  at slow, a gap of -15 and -27 ps, because the AOI's series pfets are slow and pfets
  slow down more than nfets at ss. The AOI pfets were made stronger.

A small AOI made the slow corner fragile
  With a 4/2 um AOI, a 7% change of its pfet width moved the slow gap from 14.6 to
  25.5 ps, because the slow stages were close to collapsing the pulse. A larger AOI
  (8 um pfets, 3.2 um nfets), which the 50 ohm LO source drives easily, gives about the
  same gap at slow and typical (18 and 17 ps).

Gate short of the rail at slow
  The lo bench judged the gates at half supply only, where they looked fine, but in the
  whole chain at slow the switch gates peaked at 1.36 V of 1.62 V. The shared node sits
  near 0.55 V there and the switch threshold is about 0.88 V with body effect, so the
  switches barely turned on and the conversion gain at slow fell to -23 dB. The 12 um
  lo_final pfet could not charge about 80 fF of switch gate within an 84 ps pulse at
  ss and -40 C. lo_final now has a 20 um pfet, the stage before it a stronger pull-down,
  and the lo bench prints the least gate peak (``gate_peak_pct``), which a row holds
  at 95% or more.

The gap moved to the falling edge
  The stronger final stage sped up the gate's rising edge and took the gap to -4 ps at
  typical and -14 ps at slow. The gap is now made on the edge that turns the gate off
  (first inverter nfet 6 um, second inverter pfet 14 um, lo_final nfet 8.5 um) instead
  of by slowing the rising edge. A first inverter pfet kept at 5 to 6 um into the
  larger second inverter collapsed the pulse at slow again, so it is 8 um.

AOI stack sensitivity
  With a 3.2 um AOI nfet stack, a 5% change moved the slow gap by +7 or -5 ps and the
  slow gate peak down to 92%. A 5 um stack roughly halves that sensitivity.

A gate that never turns off voided the lo bench
  Under the planted polarity fault at slow the gates never fell below half supply, so
  the crossing measures failed and the run was void instead of showing an overlap. The
  bench now checks each gate's minimum first and reports minus one LO period as the gap
  when a gate never turns off.

Overlap at the skewed corners
  The gap is made by skewing rise against fall, so it moves wherever nfet and pfet
  speeds part. At sf, 1.62 V, -40 C with high passives the lo bench read 2.2 ps, and
  the worst of 10 mismatch samples there was -1.2 ps, an overlap. At ss, 1.62 V, 85 C
  the chain collapses the other way: the weak second predriver inverter never pulls
  its output below 0.19 V, the gates peak at 78% of the supply and the pulse is 55 ps.
  Both are open (``signoff/pending``), after these attempts:

  * A final stage that is a NOR of the predriver output and the preceding phase's
    gate. Pulse plus gap is one quarter period (102.3 ps), and the gap becomes a full
    rise of a gate of about 190 fF through two series pfets: 39 ps at tt and 59 ps
    at slow with a 43 ps pulse, and still 30 ps at tt with pfets ten times larger.
  * The same with the pull-up pfet's gate passed from the preceding gate through an
    nfet. The preceding gate must then discharge the large pfet's gate as well, and
    the gap was 58 ps at tt.
  * Ending each pulse on the next phase's request (a NAND of the own request and the
    next phase's predriver output). Both edges then come from leading LO edges, but
    the gap ran from -1.4 ps at fs, 1.98 V, 85 C to 41 ps at slow, at up to twice the
    current.
  * A NAND interlock in the predriver's last stage, where each phase's drive falls
    only once the preceding phase's drive has risen. The lo_final inverter is kept,
    and the gap is the NAND's fall plus the final stage's rise-fall difference. The
    slow request path and the extra load on each drive node gave a gap of 49 ps at tt,
    and the pulses collapsed at slow.
  * Resizing the skewed chain, scanned over the twelve corners of both
    configurations. A stronger second-inverter nfet (7 um) cures the collapse at
    ss, 1.62 V, 85 C (gate peak 95%) but takes the gap to -9 ps at sf, 1.62 V, -40 C.
    Every width that raises the sf gap (AOI pfets, second-inverter pfet, first-inverter
    nfet, final nfet) raises the ss hot gap two to three times as much and collapses
    the pulse there again. The spread between these two corners stayed at 24 ps or
    more, which a quarter period of 102 ps with an 80 ps pulse at slow cannot hold.

  A gap by construction costs one loaded stage of pulse, which the 80 ps pulse at slow
  does not leave.

Slow stacks and single-finger junctions made every edge slow
  Waveforms of one chain over two LO cycles (lo bench, ``signoff sim`` at tt,
  ss, 1.62 V, 85 C and sf, 1.62 V, -40 C, extracted core) showed why the skewed chain
  was so sensitive: the AOI output took about 80 ps to rise through its two 12 um
  series pfets at tt, each later stage switched before its input had settled, and at
  ss, 1.62 V, 85 C the second inverter's output never fell below 0.15 V. A gap made
  from edges that long moves with every corner. The sixth attempt made the chain
  faster without loading the LO input: the AOI devices on hold and tmb, which do not
  switch in reception, are now about five times the LO devices (48 and 18 um), and the
  junction estimate of each device over 3 um is that of two fingers with a shared
  drain, as it would be drawn, instead of one long finger. With the widths as they
  were, this alone cut the gap's spread between sf, 1.62 V, -40 C and ss, 1.62 V,
  85 C from about 40 ps to 22 ps. A search over the eight widths of the predriver
  (lo bench at tt, slow, fast and three range corners per step) then found a chain
  that met every lo row at all twelve corners and under mismatch: gaps 8.4 to 23 ps,
  worst mismatch sample 7.9 ps, gate peak at least 97.7%.

The LO pulse at slow sets the test-mode tracking
  That chain's pulse at slow was 81.7 ps against 91.3 ps at tt, and the chain bench read
  26.11 dB of conversion gain on the I path at slow against 26.68 dB with the earlier
  chain: ``tm_track0_slow`` came to 1.27 dB, over the specification's 1 dB. The
  test-mode gain does not see the LO, so every picosecond by which the slow pulse narrows
  against the tt pulse costs about 0.065 dB of tracking (two chain runs at tt and slow
  per candidate). In the scanned chains the gap at slow and at sf, 1.62 V, -40 C differ
  mainly by the nfet's speed (pfet edges within about 5% of each other), and the sf
  gap came out near the slow gap less three quarters of the tt gap. A gap of 5 ps under mismatch at sf therefore needs a slow
  pulse that leaves almost no tracking margin. Two candidates, with the chain bench at
  tt and slow and ten mismatch samples at sf, 1.62 V, -40 C:

  * nfets 4 and 5 um, first inverter 8.8/5.6 um: tracking 0.86 dB at slow, worst
    mismatch gap at sf 4.0 ps (nominal 7.0 ps);
  * nfets 3.8 and 5 um, first inverter 8.9/6.5 um: tracking 0.99 dB, worst mismatch
    gap 5.0 ps.

  The first is the design. With the junctions of its static devices estimated as
  fingers too, the clean-clone CI run of the commit that brought it in reads: no two
  phases overlap at any corner or mismatch sample (least nominal gap 6.9 ps, worst
  sample 4.65 ps at sf, 1.62 V, -40 C, one of 40 under 5 ps), the gates reach 98% at
  ss, 1.62 V, 85 C, and the tracking reads 0.88 dB at slow, 0.12 dB inside its limit
  for the tester's guard band. The row ``lo_gap_skewed_mismatch`` (at least 5 ps)
  stays open at 4.65 ps after six recorded attempts; by the slope between the two
  candidates, meeting it would take the tracking to about 0.92 dB.

Receiver off at ss, 1.62 V, 85 C
  The conversion-gain rows over the range (from the noise command's own transient)
  showed what the lo bench's gap row could not: with the 4.5 um second-inverter nfet
  the chain gave 9.9 dB at ss, 1.62 V, 85 C, because the gates peaked at 78% with a
  55 ps pulse. A 5 um nfet brings the gates to 88% and the gain to 22.2 dB there, and
  keeps every row of the locked corners (gap 11.0, 5.8 and 17.2 ps at tt, slow and
  fast on the lo bench). The gap at sf, 1.62 V, -40 C moves from +0.7 to -4.6 ps,
  where the chain's gain (27.1 dB) and noise estimate (6.1 dB) show no cost of the
  overlap. Of the two misses this was the smaller. The faster chain of the sixth
  attempt mends both: gates at 98% of the supply at ss, 1.62 V, 85 C.

Channel filter
--------------

The filter's centre moved with the RC corner
  A fixed RC filter moves its whole response with the product of res_high_po and
  cap_mim_m3_1, which spans 0.75 to 1.31 of typical over the corners (each about 12.5%
  either way, and the resistor 3% over temperature). The centre would then sit anywhere
  from 4.6 to 8 MHz against a 0.5 MHz window, and the -3 dB band could not cover 4.5 to
  7.5 MHz. Every integrating capacitor now has a 6-bit binary bank (code 0 to 63, 0.53
  to 1.42 of nominal), and the benches find the code at each corner. A first bank of
  five bits over 0.72 to 1.40 ran out at both ends: the op-amps' finite bandwidth lowers
  every pole by about 10%, so tt wanted code 8 of 31 and the low-RC corners wanted more
  than 31 (``cfilter`` at ss_passives_low, sf_hot, fs_hot). The codes found now run from 10
  (ff_passives_high) to 59 (ss_passives_low).

Butterworth left no margin at the adjacent channels
  By analysis, a third-order Butterworth of 3 MHz total bandwidth gives 31.4 dB at 5 MHz from the
  centre, against the 30 dB row, and the trim's half step and the op-amps' tilt of the
  pass band take most of that. A 0.5 dB Chebyshev with its ripple edge at 1.45 MHz gave
  32.5 dB worst but a band edge only 54 kHz past 7.5 MHz at ff_hot_low. The
  filter is now a 1 dB Chebyshev with its ripple edge at 1.6 MHz: 33.6 dB worst at the
  adjacent channels and the band edges at least 137 kHz outside 4.5 to 7.5 MHz over the
  thirteen corners (``cfilter``).

The filter bench loaded its own vcm
  The first bench hung the filter's inputs on the vcm divider, whose 185 kohm source then
  carried the input resistors' current, so vcm rose to 0.74 V at slow. The op-amp tails
  went into triode, the filter drew 0.3 mA instead of 0.7 mA and its gain fell to 8 dB.
  The inputs now sit on a source at 0.35 vdd, as the first stage's own CMFB holds them.

The quarter-scale CMFB sat 50 mV over vcm
  Scaling every device of the baseband op-amp to a quarter kept the bias points, but the
  CMFB's degeneration at four times the resistance left a common-mode loop gain of 2 to 5,
  and the outputs sat 84 mV over vcm at tt (``cf_startup``). The degeneration keeps the
  baseband's resistor, which brought that to 50 to 56 mV, and the mirror is 2.5x
  instead of 3.125x, which centres the outputs within 19 mV of vcm at every corner. The
  scaled sense capacitors had put the CMFB zero four times higher, and the CM loop's
  margin fell to 40 degrees at ss_passives_low. They keep the baseband's size, and the
  zero resistor of the Miller compensation is doubled, which brought the least
  differential margin from 45.6 to 49.9 degrees and the CM margin to 61.6 degrees
  (``cf_stability``).

The chain with the filter took twice as long
  Six op-amps and 72 trim switches add about 190 transistors to a circuit of about 330,
  and a chain transient took 1.9 times as long (410 against 216 s of CPU for the same
  220 ns at tt on a loaded machine). Only the chain keeps the whole rxfe. The LO, test
  mode and start-up benches, the model's block decks and the noise command's gain run use
  ``rxfe_core`` with the filter's input stand-in, whose 20 kohm to a virtual ground is the
  filter's own input. The test-mode gain with the real filter reads 31.363 dB against
  31.356 dB with the stand-in at tt (``testmode``). The image run is made only in the
  mismatch samples, where its row is judged.

A trim search on the band edges cost more than the transient
  Bisection with a 261-point sweep for the band edges at each code cost about 200 s in
  the chain, where every AC point solves the whole receiver. The search now compares the
  response at 4.45 and 7.65 MHz, on the steep flanks of the pass band, which is one AC
  run of three points a code. The pair sits 50 kHz above a symmetric one, because the
  op-amps tilt the pass band, and the codes it finds centre the band within 90 kHz of 6
  MHz at every corner.

The filter took the noise figure past 10 dB at two crossings
  At a gain of 6 with node 1 at 240 kohm, the filter added 0.68 dB at tt and 0.77 to
  0.90 dB at ss_hot_high and ff_hot_low, where the estimate at the IF outputs read 10.11
  and 10.15 dB (``noise``, attempt 1). Of the filter's own noise, the first integrators'
  op-amps gave 22%, the 20 kohm input resistors 27% and the shift resistors of node 1
  17%. Node 1 now sits at 480 kohm and swings twice as far as the other nodes, which
  halves its loss and shift resistors' noise and lowers the gain at which its op-amp's
  noise reaches the input from 1.94 to 1.48 (attempt 2). The estimate reads 9.98 dB at
  ss_hot_high and 10.004 dB at ff_hot_low, which stayed open. A first integrator at twice
  the current, the next step, was first tried as an ``m=2`` instance, which the kit's
  resistor models do not take.

  The first integrators are now ``cf_opamp_double``: every transistor doubled, every
  core resistor as two in parallel, so the bias points stay those of ``cf_opamp`` and
  the input pair's noise power halves (attempt 3). Plain doubling of the Miller
  capacitor with half the zero resistor left 45.5 degrees at sf_cold and ss_cold_high,
  because the doubled second stage drives the same network. Three times the capacitor
  and a third of the resistor give at least 73.6 degrees differential and 73.9 degrees
  CM at every corner (``cf_stability`` on the doubled op-amp). The estimate at the IF
  outputs now reads 9.937 dB at ss_hot_high and 9.900 dB at ff_hot_low, and the
  filter adds 0.51 dB at tt. The filter draws 1.50 mA at tt against 1.13 mA, and its
  gain rises by 0.6 dB (``noise`` and ``chain``, ``signoff sim`` at those corners).
  ``cf_stability`` named the op-amp's core and CMFB for each of its six loops, so it
  had to be told of the new pair for loops 1 and 4.

The IF outputs' noise left no room for the package on the RF pins
  With 0.1 dB of margin at ff_hot_low, the noise estimate at the IF outputs rises by
  0.57 dB for each 100 fF more on each RF pin, and reaches 10 dB at 218 fF where the
  estimate at the first stage's outputs reaches it at 333 fF (``make pad-capacitance``
  on e736f81). The datasheet had allowed 300 fF per pin outside the IP, from the first
  stage's figure alone; it now allows 215 fF, which leaves at most 15 fF for ESD and
  package beyond the benches' 200 fF pad. The cause is the same as the open
  ``filter-noise-aim``: the filter adds 0.65 dB there (9.90 against 9.25 dB) and
  0.51 dB at tt. No design change was made for it in this turn.

The trim held only at its own temperature
  The benches searched for the code at each corner's own temperature, where the part is
  trimmed once, on the tester at 27 C and 1.8 V. res_high_po moves the RC product by
  -2.8% at -40 C and +3.3% at 85 C against 27 C, and the MIM capacitor hardly moves.
  Trimmed at 27 C and read at 85 C, the upper -3 dB edge fell to 7.455 MHz at fast
  (``cfilter``, trim at 27 C, before the correction below). Together with the trim's half
  step (up to 1% at low codes) the drift is wider than the band's margin, and widening
  the band cost the adjacent-channel rows: the pass band would have to cover about
  4.34 to 7.82 MHz, and ss_passives_low then read 27.7 dB at +11 MHz. We looked at four ways out.
  Resistor geometry cannot cancel the drift, because short res_high_po units are
  dominated by their heads' square-law term. res_xhigh_po has a negative body
  coefficient in the kit's model card, but its body is a voltage-dependent resistor,
  and ngspice drops the card's temperature terms for those: a 0.35 by 10 um unit read
  73.52 kohm at -40, 27 and 85 C alike, so a composite could not be checked here. A
  seventh bit halves the step but leaves the drift, and an on-chip tuning loop is a
  block of its own. The radio's controller now moves the code with its temperature
  sensor, by the datasheet's formula, and every bench applies the same formula at the
  corner after the search at 27 C and 1.8 V. Rounding twice, once on the tester and
  once in the controller, could leave the code nearly a whole step off (design review),
  so the tester keeps the code in eighths, interpolated where the flank tilt crosses
  zero, and the controller rounds once. The codes move by up to three (47.625 to 45 at
  85 C at fast), and the band edges stand at least 0.08 MHz outside 4.5 to 7.5 MHz
  over the thirteen corners (``cfilter``, CI run of 2843524).

The pass band peaked 2 to 7 dB above its 6 MHz gain
  The op-amps' phase lag at the integrators raised the Q of the upper pole. Trimmed at
  27 C, the response stood 3.7 dB over the 6 MHz gain at tt, 5.6 dB at slow and 6.8 dB
  at ss_hot_high, and the band rows, read against the 6 MHz gain, were widened by it.
  An integrator's excess phase is its frequency over its loop bandwidth, which at node
  1 is about 24 MHz because the 20 kohm input holds the feedback factor near 0.18 with
  a 130 MHz op-amp (open-loop runs at 27 C gave 128 to 136 MHz over process and
  temperature). A resistor in series with each integrating capacitor leads by the
  frequency times RzC, so the two cancel across the band. It is res_high_po, so RzC
  holds when the trim follows the sheet resistance. In the final filter (node 1 at 384
  kohm, 3.2 kohm of lead there) the peaking is at most 0.74 dB (ff_passives_high) and
  the ripple from 5 to 7 MHz at most 1.05 dB (slow) over the thirteen corners (CI run of
  2843524). The residue follows the
  capacitance at the summing nodes, which the trim does not scale: high passives with
  their small codes want more lead, and low passives less.

The compensated filter took the IF noise past 10 dB again
  Without the extra Q, the gain at 6 MHz fell from 15.2 to 12.8 dB at tt, because
  the op-amps' 40 dB of DC gain adds loss at every integrator. The filter's noise
  referred to its input rose, and the estimate at the IF outputs read 10.036 dB at
  ss_hot_high (``noise``, attempt 1 of this change). Less loss at node 1 or 3 gave back
  0.35 dB of gain but took the ripple at ss_hot_high to 1.56 and 1.62 dB. The
  doubled op-amp at nodes 2 and 3 cut the filter's noise by 4.5%, but its threefold
  Miller capacitor slows it, and the peaking at ff_passives_high rose to 1.22 to 1.45 dB
  (attempt 2). The shift resistors of nodes 2 and 3 gave 23% of the filter's noise,
  so those nodes now sit at 60 kohm with twice the capacitance, which halves their
  resistors' noise power at the output (attempt 3). The estimate read 9.929 dB at
  ss_hot_high and 9.916 dB at ff_hot_low, but the gain to the IF outputs at fast would
  have stood about 0.2 dB over its 36 dB row, with the filter at 11.4 dB there. The
  output is now scaled up 1.4 times against node 2 (R32 divided by 1.4 and R23
  multiplied by it), which leaves the response as it was and raises the filter's gain
  to 15.1 dB at tt and 14.2 dB at fast (attempt 4). The estimate at the IF outputs
  reads 9.873 dB at ss_hot_high and 9.839 dB at ff_hot_low, against 9.937 and 9.900 dB
  before this change (``noise``, ``signoff sim`` at those corners). The price of
  attempt 3 is selectivity at low passives, where the adjacent channel above read
  30.3 dB (ss_passives_low), against 31.5 dB before it.

The outputs compressed at 0.44 V
  The ``cf_compression`` bench steps a quadrature 6 MHz tone on the filter alone until
  either output has fallen by 1 dB. The op-amps' outputs sit at vcm (0.35 vdd), where
  the nfet driver of the second stage reaches triode 0.15 to 0.18 V above ground at
  1.62 V. With node 1 at 480 kohm it swung 1.7 to 2.4 times the output and clipped
  first, and the filter compressed at 0.38 V differential peak at ff_hot_low. With the
  output scaled up 1.4 times, the output op-amps clipped first, loaded by the other
  path's 7.9 kohm shift resistor, at 0.44 V there. Lowering node 1's impedance buys
  swing at the cost of noise (360 kohm gave 0.50 V for about 0.04 dB more at the IF
  outputs, by the filter's own .noise), and raising its common mode runs out of the
  CMFB's input range at 1.62 V and -40 C. Node 3 now sits at 80 kohm and node 1 at 384
  kohm, both exact rescalings of the ladder, which lightens the output's load and puts
  2.6 dB more gain at the output. The filter now compresses at 0.59 V or more at every
  corner (0.593 V at ff_hot_low, CI run of 2843524), with the output op-amps clipping
  first, and its noise referred to its input moved by less than 0.05 dB. The phase lead is then 15% under the full amount,
  because the lower output impedance had left ss_passives_low at 29.97 dB at +11 MHz
  (``cfilter``, attempt 1 of the rescaled filter). The plan's aim of 0.7 V is not met
  at seven of the thirteen corners and stands in ``signoff/pending``. In the CI run of
  2843524 the estimate at the IF outputs reads 9.87 dB at ss_hot_high and 9.83 dB at
  ff_hot_low, and the filter adds 0.46 dB at tt.

The tester reads the trim through one held phase
  With phase 0 held, a tone at the RF pins reaches only the filter's I inputs. A real
  tone splits into +f and -f and the filter passes only +f, so the I output's ratio
  between 4.45 and 7.65 MHz makes the same flank comparison as the benches' search. The
  held reading differs from the quadrature one by at most 0.016 dB at tt and slow
  (``trim_test``). The first stage's own gain falls by 0.15 dB (tt) to 0.24 dB (slow)
  between the tones, which at slow is close to the 0.27 dB that separates the two
  nearest codes, so the step divides each IF reading by the first-stage output. The
  test currents that the benches' search injects give quadrature only at rest: with
  phase 0 held, Q's stage has another output impedance and Q read -0.35+0.25j of I, so
  the bench runs its search at rest. A transient of the step needs a 1 ns step. At
  5 ns, the trapezoidal integration moved the 7.65 MHz reading on the steep flank by
  1 dB.

ngspice took a comparison in let for a redirection
  A clamp written as ``let x = x*(x > 0)`` wrote an empty file named ``0)`` and left x
  as it was. In a ``let`` the control language reads ``>`` as output redirection. The
  trim's clamps use ``gt``.

Layout
------

Tap grid joints
  Vertical tap columns drawn straight across the horizontal tap stripes made contact
  cuts overlap into non-rectangles and broke the licon, contact and li spacing rules.
  Each column is now drawn in segments between stripes, overlapping them only in tap,
  li and met1, with its cuts kept 0.2 um from the ends.

Met1 notch at the column ends
  A 0.4 um column strap stuck 0.055 um past the end of a stripe's rail and formed a
  notch (m1.2). The column's met1 is now the width of the tap and ends with the stripe.

Poly contact at the end of a gate bar
  A poly contact centred on the outermost gate leaves under 0.05 um of poly beyond it.
  The KLayout deck does not check this and Magic does (licon.8). The bars now run
  0.08 um past the outer gates.

Contacts off the li bar
  The li over a gate bar first ran only from the first contact to the last, which left
  the met1 pickups of the end units off the li (ct.4). The li now covers the whole bar.

Outputs left off a bus
  The vbias bus first spanned only between the side lines, so the outermost pfet mirror
  outputs were not on it, and LVS saw two extra pfets. The bus now spans every strip.

Ground through the substrate only
  The nfet mirror's ptap reached vss only through the substrate, which the LVS treats
  as open. It is now joined by a met2 drop to the vss dummy of its bank.

Enclosures after narrowing
  Narrowing the shared-node buses to 0.3 um left a via2 with too little met3 at the
  trunk end and a via3 array outside the narrowed met4. The trunk now runs 0.2 um past
  the bus, and the via stack has its own met4 pad.

Resistor dummies and lengths
  A dummy resistor is dropped by LVS only when both ends and its body are on one net,
  so both ends are strapped to vss. Magic reports the drawn length of the poly-resistor
  marker, so the marker is drawn at exactly the schematic length.

Shared-node wiring
  The first draw had 77 fF of wiring on each side of the shared node. Narrower buses
  and leaving the pair drains in li with one met1 pad at their bus brought it to 56.5
  fF and gained 0.5 dB of core gain at tt. Each output couples about 5 fF more to the
  opposite input than to its own (9.4 against 4.3 fF), which adds to the neutralising
  capacitors, so the input-conductance row runs on the extracted core.

Measurement and benches
-----------------------

Per-device noise names
  The noise estimate first summed only the resistors, because ngspice names a
  resistor's noise ``onoise_r.x1.r1`` but a transistor's ``onoise.m.x1.m1`` with its
  parts after a dot. The sum then came to an eighth of the total output noise. The
  parser now takes both forms, and the sum of the device totals is compared with
  ``onoise_spectrum`` while designing.

Mismatch samples in a working run
  ``signoff sim`` runs a bench's mismatch samples too when a row on it has
  ``samples``, so a first chain run started eleven 2.45 GHz transients at once. While
  designing, the chain is run with ``--samples 0``.

Two runs of one bench
  Two ``signoff sim`` runs of the same bench at once overwrite each other, because each
  run empties that bench's run folder. Runs of one bench go one after another.

Chain run time
  With every finger of the LNA pair and the op-amp input pairs as its own instance the
  netlist held about 350 transistors, and a 700 ns chain run took about 8 CPU minutes.
  The LNA pair is now seven instances a side with m = 10 and the op-amp pairs (today
  five a side with m = 8) use the kit's m the same way, each with mult set to the same
  number so that the mismatch draw is scaled to the whole group. The same run takes 3.1 CPU minutes, and the lna,
  bb_opamp and stability benches print the same figures as before.

Noise estimate through the ideal conversion
  The noise command combined the LNA's gain with every switch off, the ideal 25%
  conversion of 0.90 and the baseband's gain with a switch held. That product read
  26.96 dB at tt and 25.25 dB at fast, where the chain bench measured 26.23 and 24.60.
  The baseband dominates the noise, so the figure was optimistic by about as much. The
  command now runs its own short chain transient (``benches/noise_gain.sp``, 300 ns
  with one IF period as the window) and combines through that gain, with the LNA's
  harmonics scaled against the fundamental. At tt it reads 26.225 dB against the
  chain's 26.23, and goals hold the two within 0.2 dB at tt, slow and fast.

Baseband benches loaded at the wrong level
  The stability and op-amp benches returned the next stage to vdd/2, while the chain
  and the CMFB hold the outputs at 0.35 vdd. At tt this moved the output common mode
  by 26 mV and the gain and phase margin by under 0.01 dB and 0.1 degrees. Both benches
  now take the next stage from the fixture.

Fifth order in the baseband two-tone
  The model's baseband intercept was first taken at 0.13 and 0.26 V per tone at the
  output (model_bb_ip3, tt). IM3 rose 3.4 times as fast as the tones there, and 4.3
  times between 0.26 and 0.33 V, because the stage's third-order term is so small
  (intercept about 14 V) that the fifth order takes over early. The levels are now
  0.066 and 0.13 V per tone, where the rise is 3.1:1 at tt and slow, and the intercept
  is taken at the lower level.

The model first left out the switches
  The first parameter set had third-order terms for the LNA and the baseband stage
  only. From those block figures alone the model's IIP3 would have been about -7 dBm
  at slow, where ``make linearity`` gave -14.8 dBm on the transistor chain. The
  chain's hold nodes already carried nearly all of the output's product there (-69.1
  against -68.2 dBc at 5 mV a tone) while the shared node carried -92.3 dBc, so the
  switches, with their least overdrive at slow, were the missing term. The extraction
  now runs a two-tone on the mixer with its LO drivers, driven by the LNA's Norton
  current at 6 and 9 MHz (``benches/model_mixer_ip3.sp``), and the model applies the
  switches' third-order term to the LNA's open-circuit envelope. The switches'
  intercept is 1.09, 4.66 and 6.43 V at slow, tt and fast, and the model gives
  -14.31 and -7.69 dBm at slow and tt against the chain's -14.81 and -8.31 dBm.

The channel filter's fit in the model
  The model takes the trimmed filter as three complex poles, a complex gain and a
  small direct term, fitted on the log of its response from -20 to +20 MHz
  (``benches/model_cfilter.sp``). Fitted with every point weighted alike, the fit was
  0.98 dB off in the pass band at tt, because the transistor filter peaks about 1.8 dB
  above its centre gain near 7.1 MHz, more than the 1 dB design ripple, and three poles
  follow that only in part. The -3 dB band is now weighted ten times, which gives
  0.10 dB in the pass band and 0.48 dB at worst at the blocker offsets (+16 MHz) at tt,
  inside the 0.2 and 1 dB that the extraction holds the fit to. The direct term is
  about 83 dB below the centre gain, but without it the same weighted fit is 0.35 dB
  off in the pass band.

Time step of the LNA two-tone
  With a 10 ps step the LNA's product at 2.46 GHz read 15% below its value at 4 ps,
  which moved that side's intercept by 8% (model_lna_ip3, tt). At 5 ps the products
  are within 0.4% (2.43 GHz) and 2.3% (2.46 GHz) of the 4 ps run, and the intercept,
  set by the lower product, within 0.2%. The deck holds the step at 5 ps.

Configurations side by side
  With the model benches added, ``make signoff`` first ran the rxfe and range
  configurations at the same time, each on every core. On a clean clone the range
  configuration's spec check then took 49 minutes instead of 19, and its start-up runs
  took up to 28 minutes against signoff's 30-minute time-out. ``make signoff`` runs
  them one at a time again.

The flow under a parallel make
  The same run started the sequencer's flow from inside ``make -j``, and the flow's
  own make inherited the caller's flags and job server. It then found no rule for its
  SDC targets and stopped after the floorplan, so ``seq_flow`` gave no figures. The
  flow script now clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, and
  a run of ``seq_flow`` with MAKEFLAGS set to ``-j2 -k`` gives the same figures as one
  without.

Sign-off cost
-------------

Chain window and settling
  The chain bench ran 200 ns of settling and a 500 ns window, which holds whole cycles
  of the IF, the RF and the LO. One IF period (166.7 ns) after 43 to 63 ns of settling
  read the same gains within 0.002 dB and the same I/Q phase error within 0.001 degree
  at tt (the chain deck run outside signoff with each window), because the LO's
  remainder at the outputs is far below the IF and the hold nodes and baseband settle
  within 40 ns. The chain, the noise command's transient and the model's agreement run
  now take 50 ns and one IF period, 220 ns in all, against 700 ns.

The channel filter doubled the chain's transients
  With the filter in rxfe, a chain transient took 1.9 times as long (410 against 216 s
  of CPU at tt, each run alone), although the filter's outputs never settle in it: its
  figures at the IF already came from the first stage's phasors through the filter's
  2 by 2 transfer from an AC run. The filter's six op-amps and its trim switches are
  evaluated at every LO step all the same. The chain bench is now a command of two
  runs at the same corner and draw: the whole rxfe at rest (the filter's outputs, its
  trim and its transfer), and the receiver without the filter, its 20 kohm input
  resistors into virtual grounds at vcm standing in for it, for the transients. The
  filter comes last in rxfe, so the shared devices draw the same mismatch in both; the
  command checks it by the first stage's outputs at rest, which agreed within 18 uV in
  the ten samples of the CI run of 856f6da (a different draw moves them by millivolts;
  the check allows 50 uV). The supply current is the
  transient's plus the filter's at rest (the difference of the two operating points,
  1.13 mA at tt); it read 14.166 mA (signoff sim at tt) against 14.170 mA with the filter in the transient (CI run of e753afe).

A fitted window in place of a whole IF period
  A whole IF period (166.7 ns) after 50 ns of settling made each transient 220 ns. A
  least-squares fit of a constant and the IF over 25 ns, a seventh of a period, after
  50 ns of settling reads the gains within 0.008 dB and the I/Q phase within 0.005
  degree at tt, slow and fast (0.0022, 0.0077 and 0.0019 dB on the worse path; 0.0027,
  0.0046 and 0.0042 degree), against a Fourier sum over the last IF period of 400 ns
  (tt) and 260 ns (slow, fast) runs of the noise command's transient deck outside
  signoff. The I path settles last, from the turn-on of the tone and the step that the
  LO's start gives its hold capacitors: after 40 ns a 30 ns fit read 0.12 degree off
  at slow, and after 45 ns 0.0146 dB low. A CI run with 45 ns of settling and a 30 ns
  window (commit 1a3d249) read the conversion gain at ss, 1.62 V, 85 C with high
  passives 0.023 dB under the run with 50 ns and a 50 ns window, which took that
  corner's noise figure at the IF outputs from 9.985 to 10.002 dB, so the settling
  went back to 50 ns and the window to 25 ns, at the same cost. Fitting the IF's
  second and third harmonics as well made it worse (0.1 degree at 40 ns at tt), since
  they are far below the IF and only take up the last of the settling. The chain, the
  noise command's transient and the model's single-tone mixer run now take 75 ns. The
  mixer's two-tone run keeps its 333 ns window: tones 3 MHz apart cannot be fitted
  apart over a shorter one (condition number 2e4 at 167 ns), and the products, 80 dB
  under the tones, came out wrong by 38 dB.

Offsets and common mode over a short window
  The first fitted window took each output's constant from its own fit of a constant
  and the IF. The common mode still drifts by about 1 mV in the window, and a fit over
  a fifth of a period passes such a drift into its constant: at tt sample 4 it read a
  CM error of 31.6 mV (CI run of 0ee928a) where the settled value is 33.4 mV. The common mode carries no
  IF, so it is now the plain mean of the two outputs, and only the offset, whose
  difference carries the IF, comes from the fit. Against the means over the last IF
  period of a 260 ns run of the same sample, the offsets then read within 0.006 mV and
  the CM errors within 0.06 mV over the 25 ns window (7.062 and 15.054 against 7.062
  and 15.060 mV; 33.489 and 2.738 against 33.435 and 2.716 mV).

Parallel instances in the baseband op-amp
  The baseband op-amp's core was written as 42 transistor instances, its tail, input
  pair, loads and drivers as groups of equal devices in parallel, and every transient
  that runs the LO evaluates each at every step. Each group is now one instance with m
  for the current and mult for the mismatch draw, which the kit divides by the square
  root of mult, as the average of the group's own draws would be: 12 instances, and
  the two op-amps lose 60 of the receiver's 420. An 80 ns chain transient at tt took
  87.7 s of CPU against 103.3 s, with the gains within 0.001 dB (the noise command's
  transient deck outside signoff, the two runs side by side). The op-amp comes after
  the LO drivers and the core in rxfe, so the mismatch samples keep the draws of every
  device before it and take new ones for the op-amps and what follows.

Options that did not shorten a run
  A 20 ps step ceiling, reltol of 3e-3 and trtol of 14 left the chain's run time within
  a few percent, because the LO sources' breakpoints set the step, and Gear
  integration was slower and moved the gain by 0.006 dB. With the filter in, a 20 ps
  ceiling cut a 135 ns run by 14% and moved the gains by 0.01 dB, and reltol of 2e-3
  changed nothing. Device bypass (``bypass=1``) cut it by 18% and moved the I gain by
  2.1 dB, so it is not used. The start-up bench took 30133 steps in 600 ns, its 20 ps
  ceiling: reltol of 5e-3 or trtol of 20 alone gave the same steps and figures, and a
  30 or 40 ps ceiling alone moved settle_ns by 1.2 to 1.4 ns and saved nothing, the
  local error then rejecting a fifth of the steps. A 40 ps ceiling with trtol of 20
  took 15023 steps and 175 s of CPU against 320 s at tt (202 against 336 s at slow,
  five runs side by side), and moved settle_ns by +0.3 ns at tt and +0.8 ns at slow
  and the CM error by +0.6 and -0.4 mV, so the bench now runs that way. A 60 ps
  ceiling took fewer steps but no less time. The KLU solver cut a chain run
  by 17% with the same figures to the last printed digit, so every transient deck uses
  it. The noise deck stays on the default solver, since KLU breaks ``.noise``.

LO breakpoints set the step, and cost accuracy too
  The pulse sources of the LO put a breakpoint at each corner of their 30 ps edges,
  eight a period, and the simulator restarts from a 1 ps step after each: a 75 ns
  transient took 11740 steps and 46939 iterations at tt, where the 10 ps ceiling alone
  gives 7500. The same trapezoid written as a behavioural source (``lo_trap`` in the
  fixture) takes no breakpoints, 7510 steps and 33613 iterations, and cut the noise
  command's gain transient by 27 to 31% of CPU (tt, slow, fast, ss_hot_high, each pair
  side by side). Against runs of both sources with a 2 ps ceiling, which agree within
  0.0005 dB, the pulse read the gain 0.006, 0.034, 0.021 and 0.018 dB low at tt, slow,
  fast and ss_hot_high, and the behavioural source 0.008, 0.012, 0.008 and 0.017 dB
  low, with the I/Q phase error within 0.013 degree of the fine runs in both. Both read
  low, so the noise estimates that divide by the gain stay on the safe side. The chain,
  the noise command's gain run and the plots' benches now use it. The two-tone of
  ``make linearity`` had taken it through the shared ``receiving`` file since dfb7156
  without a run; it is back on the pulse source with which its record was made (below). The absolute IF phase moves by up to 1 degree, a delay of
  about 1 ps common to all four phases, which no figure reads. The lo bench keeps the
  pulse source and its fine step for the gap.

  The model's two decks of the mixer alone were run at tt with both sources, at the
  10 ps ceiling and at 2 ps (the tt decks of the model benches of the CI run of
  dfb7156, run by ngspice directly, seven runs side by side). The single tone of ``model_mixer``, which the mismatch samples of
  ``model_irr`` run, read the I gain at -1.7854 dB with the trapezoid and -1.7843 dB
  with the pulse at 10 ps, against -1.7835 and -1.7789 dB at 2 ps, and the I/Q phase
  error at 0.121 and 0.131 degree against 0.132 and 0.182 degree. It took 85 s of CPU
  against 112 s, so that deck now uses the trapezoid. The two-tone of
  ``model_mixer_ip3`` is another matter: its products lie 80 dB under the tones, and
  the step's error reaches them. At 2 ps both sources read the switches' intercept at
  4.11 and 4.13 V; at 10 ps the pulse read 3.59 V, 13% low, the trapezoid 4.59 V, 11%
  high, and the trapezoid at 5 ps 4.21 V. Interpolating the 2 ps waveform onto the
  10 ps runs' time points moved it by less than 0.2%, so the error is the simulator's
  and not the Fourier sum's. The two-tone keeps the pulse source at 10 ps, the low
  side: the model of the CI run of dfb7156 at tt, rerun with the mean of the 2 ps
  intercepts (4.119 V) in place of 3.590 V, gives an IIP3 of -7.87 against -8.16 dBm,
  so the published figure is 0.28 dB under. A 5 ps trapezoid would read within 2.4%
  but took 649 s of CPU against 386 s at 10 ps.

The 10 ps ceiling under mismatch
  The single tone of ``model_mixer`` agreed with 2 ps runs at the nominal tt corner, but
  not on mismatch samples. Samples 2 and 7 of ``model_irr`` at tt (``signoff sim`` on
  5c9c909 and on 8a8d438, whose deck had the pulse source, then each sample's deck run
  again by ngspice with a 2 ps ceiling): at 2 ps the two sources agree within 0.02
  degree and 0.0001 in gain, and give the I-Q phase difference as 269.745 and 269.868
  degrees. At 10 ps the trapezoid read 269.873 and 269.836 degrees, the pulse 269.271
  and 269.480, and both read the I/Q gain ratio 0.12 to 0.19 dB off the 2 ps runs and
  sample 2's I gain 0.39 dB (trapezoid) and 0.34 dB (pulse) low. So the 10 ps ceiling
  carries errors of a few tenths of a degree and of a dB into every mismatch figure of
  the mixer deck, with either source, which the nominal check had not shown. The chain
  bench's mismatch samples run at the same ceiling and were not checked this way. The
  I/Q limits (0.5 dB, 3 degrees) and the 35 dB image rows keep margins larger than
  these errors (0.047 dB, 0.60 degree and 42.8 dB in the CI run of 5c9c909), but the
  mismatch figures are read to about 0.2 dB and 0.5 degree, not to the digits printed.
  Not fixed in this turn: a 2 ps ceiling costs about 2.5 times the CPU of a run.

Shorter settling that did not hold
  The outputs' settling after the tone starts is mostly one pole of about 5 ns, the
  baseband stage's, excited by the tone's step at turn-on. A 20 ns window after 50 ns
  read the I gain 0.013 dB low at slow against a whole-period sum of a 300 ns run, and
  a fit that adds a decaying exponential of fitted time constant read up to 0.09 dB
  and 0.5 degree off from 25 ns on at slow, because a second, slower mode remains. An
  RF tone whose amplitude rises over 10 or 20 ns settled more slowly than a plain
  start, 0.04 dB and 0.3 mV off after 50 ns at slow. The transients keep 50 ns and a
  25 ns window.

Smooth LO edges move the gain at slow
  Phases with tanh edges of the same 30 ps and the same half-swing crossings take no
  breakpoints and cut a chain run by a quarter. The gain then moved by +0.014 dB at tt,
  -0.05 dB at slow (26.442 against 26.493 dB on the Q path) and +0.025 dB at fast,
  because the edge shape changes the predrivers' delays at slow. Only the start-up
  bench, whose settling moved by 0.1 ns with them, uses the smooth phases.

LNA two-tone spacing
  Tones 25 MHz apart (2.425 and 2.45 GHz) hold whole cycles of the tones and their
  products in 40 ns, against 100 ns for tones 10 MHz apart. The LNA's intercept read
  0.9625 V against 0.9822 V at tt, 2% lower, which moves the model's IIP3 by about
  0.05 dB because the LNA sets about a quarter of the product there. With 9 ns of
  settling instead of 19 ns it read 0.8% higher, so the settling stays.

Start-up run length
  The outputs close on their final value with a time constant of about 90 ns at tt,
  every output alike. Cut at 600 ns, the last 50 ns lay 1.4 mV short of the value at
  800 ns, and settle_ns read 256.9 against 261.3 ns, which is the optimistic side. The
  bench now extrapolates the final values (outputs and vcm) from three 50 ns averages
  and reads 261.8 ns and 22.64 mV against 261.3 ns and 22.63 mV at 800 ns. A tail
  still moving by more than 1 mV in 50 ns without closing geometrically counts as not
  settled.

  Most corners settle long before 500 ns, so the run now pauses at 450 ns and takes
  the figures there when every output and vcm closes geometrically over 300 to 450 ns
  and every output left its 20 mV band by 400 ns. Otherwise it goes on to 600 ns as
  before. At tt the first look read 263.16 ns and 5.152 mV against 263.16 ns and
  5.157 mV for the whole run. At slow and fast it read 290.7 and 210.9 ns, against 293
  and 211 ns in the CI run of 58f594f, and ff_passives_high (373.9 ns) went on to
  600 ns (``startup``, ``signoff sim``).

lo bench step
  The lo bench's 0.5 ps time step set its ceiling too. A 2 ps ceiling moved the gaps by
  0.02 ps at most and the pulses by 0.02 ps at sf, 1.62 V, -40 C, ss, 1.62 V, 85 C and
  ss, 1.98 V, -40 C, at a third of the run time.
