# rxfe

rxfe is a 2.45 GHz IEEE 802.15.4 receive front end for SKY130, designed at transistor
level on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. It takes the 200 ohm
differential output of an off-chip balun and delivers I and Q at a 6 MHz low IF.

The LNA is an inductorless, unmatched, high-impedance differential common-source stage.
Its two outputs are one shared node pair that feeds all eight switches of a
voltage-mode passive mixer. The mixer is driven by four 25% duty-cycle LO phases, so I
and Q never load the shared node at the same time and are connected to it directly.
Each path then has an active-RC amplifier on a two-stage Miller op-amp, DC-coupled to
the mixer, and a complex active-RC channel filter after both paths passes the wanted
channel at +6 MHz and stops its image at -6 MHz. A test mode holds one LO phase on, so that a tester with no RF source can
measure the gain with a 100 kHz tone, and an analog mux brings out the LNA bias and
output common mode.

```
           iref                lo0 lo90 lo180 lo270      tm hold0..hold270
            |                      |                          |
          bias ---------------- lo_predriver x4 <-------------+
            |                      |
rfp rfn --> lna --(outp, outn)--> mixer, 8 switches --> bb_stage I --> outip outin --+
            |     shared node     gates <- lo_final x4  \-> bb_stage Q --> outqp outqn --+
            +-- vbias, vcm_lna --> amux (sel0 sel1) --> atest                         |
                                                  ftune0..5 --> cfilter (I, Q) <------+
                                                                   +--> ifip ifin ifqp ifqn
            \___ rxcore, drawn: lna + mixer + four lo_final (70 x 82 um) ___/
```

## Results

`.ci/run` on a clean clone of 2843524 (`../shared` beside it, an empty HOME, CI=true,
no stdin, nothing else running) exited 0 and printed SIGNOFF PASS for rxcore, rxfe and
rxfe_range. It took 28.1 minutes of wall time and 217 CPU minutes on 8 cores
(`/usr/bin/time`, 12833 s user and 169 s system), against 28.3 minutes and 218 CPU
minutes for the run of 5c9c909. The new benches of the channel filter (cf_compression
at every corner, trim_test at tt and slow) took 372 s of wall time in all, and the
noise and chain commands less than before. The runs of the same work spread by about
10% on this machine: a second clean-clone run of 91f9b24, which changed only documents,
printed SIGNOFF PASS for all three configurations but took 30.5 minutes and 236 CPU
minutes (13956 s user and 184 s system), over the specification's 30 minutes, with the
CPU time of the same work 9% higher. The cost has no margin against that spread.
The latest run, of a2dbe1c (documents and bench comments only since 91ae4d1), on a
clean clone with the same set-up, exited 0 with SIGNOFF PASS for all three
configurations and the same item counts in 8.3 minutes of wall time and 62.5 CPU
minutes (`/usr/bin/time`, 3638 s user and 112 s system), on 8 cores. Its user time is
a 3.5th of that of 2843524 for the same work, so the cost depends on the machine far
more than on the 10% spread of repeat runs; the cost figures below are those of
2843524.

Figures from the run of 2843524. The filter is trimmed at 27 C and 1.8 V on each
corner's process and passives and set at the corner by the controller's temperature
correction (datasheet, Channel filter). The mismatch rows are the worst of ten
fixed-seed samples at tt.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, 2.45 GHz to 6 MHz at the first stage, lesser of I and Q (dB) | at least 22 | 26.23 | 27.02 | 24.74 |
| Conversion gain to the IF outputs, I path (dB) | at least 36 | 44.41 | 45.69 | 42.02 |
| Supply current, LO running, filter included (mA) | at most 20 | 14.55 | 11.43 | 17.84 |
| I/Q gain and phase error, worst of 10 samples (dB, degrees) | at most 0.5, 3 | 0.047, 0.60 | | |
| Image rejection at the IF outputs, transistors, worst of 10 samples (dB) | at least 35 | 42.3 | | |
| Noise figure, DSB per path, estimate (dB) | at most 10 (stretch 7) | 7.24 | 6.12 | 8.50 |
| Noise figure referred to the IF outputs, estimate (dB) | at most 10 | 7.69 | 6.55 | 9.03 |
| In-band IIP3, model (dBm) | at least -18 | -8.16 | -12.03 | -6.95 |
| First-stage offset and CM error, IF offset and CM error, worst of 10 samples (mV) | 50, 50, 50, 100 | 25.7, 33.5, 10.1, 26.3 | | |
| Filter centre and -3 dB band (MHz) | 5.5 to 6.5, 4.5 to 7.5 | 6.07, 4.35 to 7.79 | 5.99, 4.21 to 7.76 | 6.04, 4.42 to 7.65 |
| Filter pass band: peak over 3 to 10 MHz and ripple over 5 to 7 MHz against +6 MHz (dB) (filter alone, its bias current fed directly from the reference rather than through the bias cell) | 1, 1.5 | 0.03, 0.68 | 0.21, 1.05 | 0.00, 0.96 |
| Filter attenuation, worst of +1 and +11, of -4 and +16, and at -6 MHz (dB) | 30, 45, 50 | 31.9, 50.1, 55.2 | | |
| Filter output at 1 dB compression, differential peak (V) | at least 0.5 | 0.73 | 0.65 | 0.77 |
| Filter op-amp loops, least phase margin, differential and CM (degrees) | at least 45 | 57.2, 92.4 | | |
| Start-up settling of the baseband outputs within 20 mV after a 50 ns supply ramp, with the RF pins' DC blocks already charged (ns), receiver without the filter | at most 500 | 263 | 291 | 211 |
| Test-mode gain at 100 kHz, each held phase (dB) | | 31.36 | 32.71 | 29.24 |
| Test-mode tracking against tt, worst phase (dB) | within 1 | 0 | 0.56 | -0.63 |
| Tester's trim code against the benches' search (codes) | exactly 0 | 0 | 0 | |

Only rxcore (the LNA, the mixer and the four final LO drivers) is drawn and extracted
with its wiring capacitance. The other five cells of the chain (lo_predriver,
bb_stage, amux, bias and cfilter) are still schematics, which is why signoff's own
table reads "met on the schematic" for the locked rows. No figure above is yet that of
a fully drawn chain.

Where one value stands in the table it is the worst of the three corners. The mismatch
rows are read at the 10 ps step ceiling, which on two samples of the model's mixer deck
checked against 2 ps runs read the I/Q balance up to 0.2 dB and 0.5 degree off, with
either LO source (design notes, Sign-off cost). Every row of the range configuration
holds at its ten corners. Its closest are the noise estimate at the IF outputs, 9.87 dB
at ss, 1.62 V, 85 C with high passives and 9.83 dB at ff, 1.62 V, 85 C with low
passives, against 10 dB, the filter's adjacent channel above at ss with low passives,
30.85 dB against 30, and its upper band edge at ff, 1.62 V, 85 C with low passives,
7.595 MHz against 7.5 (design notes, channel filter). The chain and noise benches
now drive the LO from a behavioural trapezoid of the same shape, which reads the gain
within 0.017 dB of runs with a 2 ps step at nominal corners and up to 0.02 dB higher than the pulse source
did at slow and fast (design notes, Sign-off cost).

![I and Q outputs of the chain at tt](doc/figures/chain_outputs.png)

The plot shows the chain bench's data at tt from the clean-clone CI run of 633e696,
before the channel filter was added, when the bench still wrote one IF period after
50 ns of settling (drawn by `doc/figures/plot_chain.py`): a 2 mV source EMF at
2.450 GHz gives I and Q at 6 MHz at the first stage's outputs, with Q leading I by 90
degrees because the LO sits below the RF. The filter, as a load, moves the first
stage's gain by a few hundredths of a dB.

![rxcore as drawn](doc/figures/rxcore_layout.png)

The drawn core (`make layout`, plotted by `doc/figures/plot_layout.py`), from the
bottom up: the crossed neutralising capacitors, the interdigitated LNA pair with its
replica fingers and dummies, the eight switches in a common-centroid array, the four
final LO drivers, and the LNA's bias mirrors at the top, with the load resistor banks
and their dummies at the sides. Each side of the shared node carries about 56 fF of
wiring.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| rfp, rfn | in | RF input from a 200 ohm differential source, DC-blocked off chip by 10 nF per side, biased on chip |
| lo0, lo90, lo180, lo270 | in | LO phases at 2.444 GHz (LO below RF), 25% duty, rail to rail |
| iref | in | 20 uA sunk by the IP, a bandgap voltage over a res_high_po resistor |
| tm, hold0 to hold270 | in | Test mode, static CMOS. tm = 1 with one hold high keeps that phase on |
| sel0, sel1 | in | Analog mux select: 01 LNA bias, 10 LNA output common mode, 00 and 11 off |
| atest | out | Analog mux output, high impedance when off |
| outip, outin, outqp, outqn | out | First-stage I and Q outputs, common mode at vcm = 0.35 vdd, loaded on chip by the channel filter; they carry the production test |
| ifip, ifin, ifqp, ifqn | out | IF outputs of the channel filter, common mode at vcm, for an ADC input of 1 pF and 40 kohm or more per output |
| ftune0 to ftune5 | in | Channel filter trim code, static CMOS, from the test sequencer's ftune, which passes the radio controller's code outside the trim step. The part is trimmed once on the tester at 27 C and 1.8 V, and the controller corrects the code for the die temperature (datasheet, Channel filter) |

## Using it

Two commands do all the set-up and the work. They need the `signoff` command, the
project's sign-off tool, which is installed on the chip machines with ngspice and the
SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest,
klayout) are installed by the commands themselves.

```
make chain    # draws rxcore, then the whole chain at the typical corner with its ten mismatch samples
make test     # unit tests, then the layout and signoff run on each configuration in signoff/
```

`make test` runs the unit tests beside the three `signoff run`s, which themselves run
side by side: rxfe on three quarters of the cores and rxfe_range on three eighths,
rxcore beside them (`Makefile`). `make chain` has not been timed since the chain bench
became a command. What each bench cost in the CI run of 2843524, as wall seconds of its
runs from their run folders, with nine simulations sharing the eight cores (the run of
5c9c909 in brackets):

| Bench | Runs in CI | Wall s, all runs | Longest run (s) |
|---|---|---|---|
| model (command) | 3 | 3103 (3112) | 1061 |
| chain (command) | 13 | 2765 (3104) | 252 |
| startup | 12 | 2513 (2410) | 265 |
| noise (command) | 14 | 2065 (2295) | 178 |
| model_irr (command), a sample each | 10 | 1424 (1417) | 150 |
| lo | 62 | 925 (941) | 19 |
| cf_startup, cf_stability, cfilter | 39 | 483 (471) | 24 |
| seq_flow, seq_sim (commands) | 2 | 332 (300) | 278 |
| testmode | 23 | 316 (329) | 22 |
| cf_compression | 13 | 285 (new) | 36 |
| trim_test | 2 | 87 (new) | 44 |
| lna_input, stability, model_test | 27 | 83 (79) | 7 |

Runs slow down when they share the machine: an 80 ns transient of the receiver took
88 s of CPU with one other run beside it and about 128 s with eight others.
`doc/signoff_cost.rst` gives what was done to bring the filter's cost down, and the
earlier costs; the design notes (Sign-off cost) give each change's effect on the
figures.

`signoff run` simulates every bench at the typical, slow and fast corners, with a
fixed-seed mismatch run where matching matters, and holds each figure to the
specification. The last line of its output is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints.

`make test-limits` runs the testmode bench at the tester's 1.8 V and 27 C and the
noise command's chain transient at 1.8 V, 27 C and the four crossings of supply and
temperature, for seven process parts, outside CI, and rewrites `doc/test_limits.txt`,
which sets the production test's gain limits (42 runs, 85 CPU minutes, seven at a time
with `TEST_LIMIT_JOBS=7`).

`make crossings` runs the block benches, the noise estimate and the chain at four
crossing corners of the supply, temperature and passive ranges, outside CI, four
corners side by side, and rewrites `doc/crossings.txt` (about 10 minutes on 8 cores).
In the current record the chain gives 23.71 to 28.00 dB at the first stage and 38.0
to 43.6 dB at the IF outputs, and 13.9 to 15.1 mA with the filter, and every locked
row that one corner can judge is met. The noise estimate at the IF outputs reads 9.90
and 9.61 dB at the two fast crossings, and the stretch noise row of 7 dB is missed
there (9.25 and 8.99 dB).

`make figures` reruns the benches behind the hold-node plot and the channel filter's
response in `doc/figures`. Only the filter's half was rerun for 2843524.

The records of `make crossings`, `make test-limits`, `make pad-capacitance` and `make
linearity` were made before 2843524 changed the filter (trim at 27 C and 1.8 V with the
controller's correction, the phase-lead resistors and the rescaled nodes, which raise
the filter's gain by about 3 dB) and have not been rerun. The first stage's figures in
them do not depend on the filter's inner nodes, but their figures at the IF outputs are
those of the earlier filter.

`make lo-inputs` moves the LO's duty cycle (24 and 26%), edges (60 and 100 ps) and the
skew of phase 90 (3 ps either way), one at a time, at tt, slow and sf at 1.62 V and
-40 C, and rewrites `doc/lo_inputs.txt` (42 runs). The sf corner sets the LO input
limits in the datasheet. `make pad-capacitance` runs the noise command and the chain
at ff, 1.62 V, 85 C with low passives with 200, 300 and 400 fF on each RF pin, and
rewrites `doc/pad_capacitance.txt`.

`make linearity` drives the chain with two tones of equal EMF at 2.452 and 2.454 GHz,
so that the product 2 f1 - f2 falls on the 6 MHz channel, at tt and slow with 5, 10
and 20 mV per tone, outside CI, and rewrites `doc/linearity.txt` (six chain runs and
two model runs, four at a time, about 25 minutes on 8 cores). On the extracted core
the in-band IIP3 at the 200 ohm port is -7.87 dBm at tt and -11.95 dBm at slow, so
slow keeps 6 dB over the -18 dBm that the specification asks of the model. The target
also runs the model bench at both corners: the model gives -8.16 and -12.03 dBm,
within 0.29 dB of the transistors. At 50 uA the slow corner read -14.8 dBm with most
of the product at the hold nodes, which pointed at the switches. The LNA at 55 uA
gives them more overdrive, and the record now puts most of the product after the hold
nodes at both corners. The record's chain runs predate the channel filter, whose input
resistors now load the first stage's outputs where the record reads them, and have not
been rerun: with the filter in the chain, one run at tt and 10 mV took more than 20
minutes of CPU against 434 s and was stopped before it ended.

The model bench also drives two blockers at +11 and +16 MHz (2.455 and 2.460 GHz),
whose product falls on the channel, and reads it at the filter's outputs. The model
gives an out-of-band IIP3 of -7.93 dBm at tt and -11.93 dBm at slow, within 0.25 dB of
its in-band figure, because the fitted filter is linear and the product arises ahead
of it. `make linearity-model` reruns only the two model runs and rewrites the record's
out-of-band section, leaving the chain runs as last recorded.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block. rxfe.spice is the top level |
| layout | The rxcore layout script (klayout.db), run by `make layout` into build/gds; `signoff/rxcore.toml` signs the drawn core off on its own |
| benches | ngspice testbenches and their shared fixture (source, reference current, LO phases, next-stage load) |
| rxfe | Python measurement code: Fourier sums against the source EMF, the noise estimate, the two-tone intercept, the production-test limits |
| model | The real-number model (rxfe_model.sv), the extraction of its parameters from block simulations (extract.py) and the model's benches (benches.py) |
| rtl | The test sequencer (test_seq.sv); its bench and flow script are in benches/seq_sim and benches/seq_flow |
| signoff | Sign-off configuration, the locked limits and the pending list |
| tests | Unit tests of the measurement code, planted faults (tests/faults) |
| doc | Datasheet, design review, design notes, test sequencer, sign-off cost, records of make crossings, make linearity and make test-limits |
