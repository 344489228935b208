Design notes
============

Each entry is a design failure met while building the first cut, with its cause and
the fix.

Baseband op-amp
---------------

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

A gate that never turns off voided the lo bench
  Under the planted polarity fault at slow the gates never fell below half supply, so
  the crossing measures failed and the run was void instead of showing an overlap. The
  bench now checks each gate's minimum first and reports minus one LO period as the gap
  when a gate never turns off.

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
