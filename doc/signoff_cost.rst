Sign-off cost
=============

CI runs ``signoff run`` on the three configurations in ``signoff/`` side by side.
The benches that run the LO at 2.444 GHz cost almost all of it, because the LO's edges
set the time step. We cut their simulated time and their cost per nanosecond without
dropping a row, a corner or a mismatch sample (design notes, Sign-off cost).

Cost of each bench
------------------

CPU seconds of one run at tt, from ``signoff sim CONFIG BENCH --corner tt -j 1`` with
``/usr/bin/time`` (user plus system), on the 8-core machine with other simulations
beside it. Before is the design and benches of commit adffd6c, now is the same design
with the cheaper benches. The runs in CI count every corner, mismatch sample and
planted fault of the three configurations as they are now.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Before (s a run)
     - Now (s a run)
     - Now in CI (CPU min)
   * - chain
     - 13
     - 412
     - 108
     - 23.5
   * - noise (command)
     - 14
     - 184
     - 110
     - 25.6
   * - model (command)
     - 3
     - 510
     - 333
     - 16.7
   * - model_irr (command), a sample
     - 10
     - 136
     - 109
     - 18.2
   * - startup
     - 12
     - 455
     - 112
     - 22.5
   * - lo
     - 65
     - 14.2
     - 5.8
     - 6.3
   * - testmode
     - 26
     - 3.7
     - 5.3
     - 2.3
   * - model_test (command)
     - 6
     -
     - 3.7
     - 0.4
   * - seq_flow (command)
     - 1
     -
     - 84
     - 1.4
   * - seq_sim (command)
     - 2
     -
     - 16.7
     - 0.6
   * - lna, lna_input, stability, bb_opamp, rxcore
     - 33
     - 1 to 6
     - 1 to 6
     - 1.2

That is about 118 CPU minutes of simulation. With the layout, DRC, LVS, extraction,
the unit tests and the installs, the clean-clone run of ``.ci/run`` on commit 633e696
took 17.8 minutes of wall time and 126 CPU minutes (7468 s user and 101 s system,
``/usr/bin/time``) on 8 cores, and the run on a72ad5f 18.9 minutes and 133 CPU
minutes. The same run counts at the old cost per run come to
about 310 CPU minutes by the table (an estimate), and the clean-clone run of adffd6c
on a loaded machine used 652.

The longer sweeps stay outside CI as make targets with committed records:
``make crossings`` (``doc/crossings.txt``), ``make linearity`` (``doc/linearity.txt``)
and ``make test-limits`` (``doc/test_limits.txt``, 42 runs, 85 CPU minutes).

Figures before and after
------------------------

Before is the clean-clone CI run of commit 3418234, whose design is that of adffd6c.
After is ``signoff run --only spec,goals`` of ``signoff/rxfe.toml`` and
``signoff/rxfe_range.toml`` on the same design with the cheaper benches (commits
ea3dddc and e01adbe), and ``signoff sim`` of the start-up bench in its final form at
tt, slow and fast. The tolerances are those that the change was held to.

.. list-table::
   :header-rows: 1

   * - Row
     - Before (tt / slow / fast)
     - After (tt / slow / fast)
     - Tolerance
   * - Conversion gain, lesser of I and Q (dB)
     - 26.12 / 26.49 / 24.70
     - 26.115 / 26.493 / 24.694
     - 0.05 dB
   * - Test-mode tracking, worst phase (dB)
     - 0 / 0.88 / -0.63
     - 0 / 0.878 / -0.632
     - 0.05 dB
   * - Supply current (mA)
     - 12.54
     - 12.54
     -
   * - I/Q gain and phase error, worst of 10 samples
     - 0.067 dB, 0.68 deg
     - 0.067 dB, 0.678 deg
     - 0.1 deg
   * - Noise figure estimate (dB)
     - 7.31 / 6.41 / 8.50
     - 7.305 / 6.41 / 8.497
     - 0.1 dB
   * - Least LO gap (ps)
     - 9.66 / 13.33 / 10.15
     - 9.669 / 13.342 / 10.153
     - 0.5 ps
   * - Least LO gap, worst of 10 samples (ps)
     - 8.53
     - 8.54
     - 0.5 ps
   * - LO pulse at slow (ps)
     - 88.1
     - 88.05
     - 0.5 ps
   * - In-band IIP3, model (dBm)
     - -7.69 / -14.31 / -6.32
     - -7.74 / -14.34 / -6.31
     - 0.5 dB
   * - Model against transistors (dB)
     - 0.017 / 0.045 / 0.019
     - 0.017 / 0.046 / 0.019
     -
   * - Image rejection, model, worst of 10 samples (dB)
     - 43.5
     - 43.49
     -
   * - Phase margin, differential and CM (deg)
     - 107.4, 79.4 / 105.6, 75.7 / 107.4, 78.1
     - 107.4, 79.4 / 105.6, 75.7 / 107.4, 78.1
     -
   * - Start-up settling (ns)
     - 261 / 295 / 210
     - 261.8 / 297.0 / 210.2
     -
   * - Least input conductance (uS)
     - 47.5 / 44.5 / 52.1
     - 47.5 / 44.5 / 52.1
     -
   * - Range: noise estimate, worst (dB)
     - 9.31
     - 9.31
     - 0.1 dB
   * - Range: conversion gain, least (dB)
     - 23.57
     - 23.57
     - 0.05 dB
   * - Range: LO gap, least, and worst of 40 samples (ps)
     - 6.86, 4.65
     - 6.87, 4.66
     - 0.5 ps
   * - Range: start-up settling, worst (ns), and CM error (mV)
     - 366, 38.6
     - 372, 38.6
     -
   * - Range: CM phase margin, least (deg)
     - 59.8
     - 59.8
     -

Every move is inside its tolerance. The model's IIP3 moved by at most 0.05 dB with the
LNA two-tone's new spacing. The start-up figures moved by up to 6 ns at the worst range
corner because the run now ends at 600 ns and extrapolates its final value, where it
used to average the last 50 ns of an 800 ns run.

The design then changed (the LNA at 55 uA and the CMFB mirror at 3.125x, design
notes, test-mode tracking), which moved the figures for design reasons. The README
gives them from the clean-clone CI run.

The channel filter
------------------

The filter adds six op-amps and 72 trim switches, about 190 transistors, to a chain of
about 420. Run alone on the same machine and at the same load, the 220 ns chain
transient took 410 s of CPU with the filter against 216 s without it. The first
clean-clone CI run with the filter in the chain's transients (commit e753afe) took
56 minutes without reaching the range configuration, and the checked-in run of
3fb9d3a 83 minutes.

What was done, each with its figures in the design notes (Sign-off cost):

* The chain bench is a command of two runs at the same corner and draw: the whole
  rxfe at rest, for the filter's outputs at rest, its trim and its 2 by 2 transfer
  (about 10 s), and the receiver without the filter, its input resistors into virtual
  grounds at vcm standing in for it, for the transients. The command checks that the
  two runs drew the same mismatch.
* Every transient that reads the IF (the chain's, the noise command's, the model's
  single-tone mixer run) fits a constant and the IF over 25 ns after 50 ns of
  settling, 75 ns in all against 220 ns.
* The baseband op-amp's groups of parallel devices are one instance each (m and
  mult), 60 fewer transistors in every run of the LO.
* The start-up bench runs with a 40 ps step ceiling and trtol of 20, half the steps.
* rxcore, rxfe and rxfe_range run side by side, the two chain configurations on six
  and three of the eight cores, and the unit tests beside them.

Clean-clone runs of ``.ci/run`` on this machine (``/usr/bin/time``):

.. list-table::
   :header-rows: 1

   * - Commit
     - What changed
     - Wall (min)
     - CPU (min)
   * - e753afe
     - the filter in the chain's transients; stopped at rxfe, range not run
     - 56.2
     - 411
   * - 0ee928a
     - the chain as two runs, a 30 ns fit after 50 ns, the op-amp's instances merged,
       configurations side by side
     - 34.5
     - 254
   * - 1a3d249
     - 45 ns of settling, the common mode as a mean, start-up at 40 ps and trtol 20,
       six and three cores, the unit tests beside
     - 28.8
     - 224
   * - 856f6da
     - 50 ns of settling and a 25 ns window, for the gain at slow corners
     - 31.7
     - 246
   * - 58f594f
     - deck lines moved into shared files, the same benches and figures
     - 29.6
     - 231
   * - dfb7156
     - the LO of the chain and noise transients as a behavioural trapezoid, the start-up
       run decided at 450 ns where it can, the first integrators at twice the current
     - 29.7
     - 232
   * - 5c9c909
     - the model's single-tone mixer deck, which each mismatch sample of model_irr runs,
       on the behavioural LO; the two-tone deck kept on the pulse source
     - 28.3
     - 218
   * - 2843524
     - the filter trimmed at 27 C and 1.8 V, the cf_compression bench at every corner and
       trim_test at tt and slow
     - 28.1
     - 217

Runs of the same work spread by about 10% on this machine. In the run of dfb7156 the chain,
noise and start-up runs took 3045, 2293 and 2622 s in all against 3630, 2581 and
3130 s, while the model and model_irr runs, whose work did not change, took 3383 and
1924 s against 3221 and 1714 s, so the saving did not show in the total. The pulse
sources of the LO had cost a third of the steps of every RF transient in breakpoints,
and the behavioural source that replaces them there reads the gain closer to a 2 ps
run (design notes, Sign-off cost). In the run of 5c9c909 the model_irr runs took
1417 s against 1924 s, and CI 28.3 minutes. The longest single run is the model bench
at a corner (1057 s in that run), whose two-tone mixer run needs 333 ns for tones 3 MHz
apart and keeps the pulse source: at the 10 ps ceiling the behavioural source read its
products' intercept 11% high against 2 ps runs, the pulse 13% low, and a 5 ps ceiling
that reads within 2.4% costs more than the pulse at 10 ps (design notes, Sign-off
cost). The README gives each bench's share of that run.

The filter's own benches are short, because they run no LO. At tt on a loaded machine
``cfilter`` took about 8 s, ``cf_stability`` about 8 s and ``cf_startup``, three
10 us runs, about 27 s. The noise command runs the filter bench for its trim code and
one more ``.noise`` point, about 10 s more a run.

In the run of 2843524 the new filter benches took 372 s of wall time (cf_compression
285 s over thirteen runs, trim_test 87 s over two), and the chain and noise commands
2765 and 2065 s against 3104 and 2295 s, with the same work in their transients. The
rest is within the machine's spread.
