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

All figures below come from one run of `.ci/run` on a clean clone of commit 633e696
(`signoff run` on `signoff/rxcore.toml`, `signoff/rxfe.toml` and
`signoff/rxfe_range.toml`). The commits after it remove one pending row that the run
showed met and change only documents and records. rxcore (LNA, mixer switches, final LO
drivers) is drawn and every row simulates its capacitance extraction; the other blocks
are schematics with estimated wire loads. The mismatch rows are the worst of ten
fixed-seed samples at the typical corner. The noise figure is an estimate from `.noise`
combined through the chain's own conversion gain and the 25% mixer's harmonic folding,
with the source noise at 290 K.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, 2.45 GHz to 6 MHz, lesser of I and Q (dB) | at least 22 | 26.22 | 27.00 | 24.71 |
| Supply current, LO running (mA) | at most 20 | 13.03 | | |
| I/Q gain error, worst of 10 samples (dB) | at most 0.5 | 0.079 | | |
| I/Q phase error, worst of 10 samples (degrees) | at most 3 | 0.68 | | |
| Noise figure, DSB per path, estimate (dB) | at most 10 (stretch 7) | 7.23 | 6.12 | 8.48 |
| Least gap between LO phases at the switch gates (ps) | at least 0 | 9.27 | 13.03 | 9.86 |
| Least LO gap, worst of 10 samples (ps) | at least 5 | 8.29 | | |
| Least switch-gate pulse at half supply (ps) | at least 80 at slow | 92.4 | 88.4 | 91.9 |
| Baseband differential loop phase margin (degrees) | at least 45 | 107.4 | 105.6 | 107.4 |
| Baseband CMFB loop phase margin (degrees) | at least 45 | 78.0 | 75.3 | 76.5 |
| Test-mode gain at 100 kHz, each held phase (dB) | | 31.36 | 32.71 | 29.24 |
| Test-mode tracking against tt, worst phase (dB) | within 1 | 0 | 0.58 | -0.61 |
| Test-mode LO steps against the held gain (dB) | at most 0.1 | 0.00004 | 0.00005 | 0.00005 |
| Test-mode isolation of the silent output (dB) | at least 30 | 113.6 | 113.0 | 114.4 |
| Start-up settling after the supply ramp (ns) | at most 500 | 263 | 292 | 211 |
| Output common mode after start-up (mV) | at most 50 | 4.6 | 21.4 | 25.9 |
| Least input conductance at the RF pins, 10 MHz to 30 GHz (uS) | at least 0 | 47.6 | 44.6 | 52.1 |
| rxcore alone: LNA gain into a held switch (dB) | at least 9 | 10.45 | 11.16 | 9.35 |
| In-band IIP3 at the 200 ohm port, model (dBm) | at least -18 | -8.16 | -12.03 | -6.95 |
| Model against the transistors, conversion gain (dB) | at most 1 | 0.009 | 0.042 | 0.002 |
| Model's test gain at 1.8 V and 27 C (dB) | 29.4 to 33.1 | 31.36 | 32.13 | 29.47 |
| Model's mux readings at 1.8 V and 27 C, bias and common mode (V) | 0.81 to 0.99, 0.37 to 0.71 | 0.895, 0.529 | 0.916, 0.509 | 0.864, 0.573 |
| Image rejection, model, worst of 10 samples (dB) | stretch 35 | 43.3 | | |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | |
| Sequencer routed: violations, setup and hold slack (ns) | 0, at least 0 | 0, 37.51, 0.111 | | |

Corners: tt is typical at 1.8 V and 27 C. slow is ss at 1.62 V and -40 C with high
resistors and capacitors. fast is ff at 1.98 V and 85 C with low resistors and
capacitors. The IIP3 and image-rejection rows are the real-number model's, with its
parameters from block simulations at each corner, and the model's conversion gain is
held against a chain transient of the command's own. The model's test readings are
taken at the tester's 1.8 V and 27 C with each corner's process and passives. The
[datasheet](doc/datasheet.rst) gives the minimum, typical and maximum of each figure
with its source, the main curves and the production test procedure.

The range configuration runs the short benches at the crossings of supply and
temperature, the passives against the transistors, ss at 85 C and 1.62 V with nominal
and with high passives, and sf and fs at both ends, on the extracted core, and holds
the test-mode tracking there against a tt corner of its own. Its worst cases from the
same run:

| Row | Limit | Worst case | Where |
|---|---|---|---|
| Noise figure, estimate (dB) | at most 10 | 9.33 | ss, 1.62 V, 85 C, high passives |
| Conversion gain from the noise command's transient, lesser of I and Q (dB) | at least 22 | 23.70 | ff, 1.62 V, 85 C, low passives |
| Test-mode tracking against tt (dB) | within 1 | 0.72 | ss, 1.62 V, 85 C, high passives |
| Least LO gap (ps) | at least 5 | 6.56 | sf, 1.62 V, -40 C, high passives |
| Least LO gap, 10 samples at each skewed corner (ps) | at least 5 | 5.40 | sf, 1.62 V, -40 C, high passives |
| Least switch-gate peak (% of supply) | at least 95 | 97.9 | ss, 1.62 V, 85 C |
| Baseband differential loop phase margin (degrees) | at least 45 | 100.3 | ss, 1.62 V, -40 C, low passives |
| Baseband CMFB loop phase margin (degrees) | at least 45 | 61.6 | ss, 1.62 V, -40 C, low passives |
| Start-up settling (ns) | at most 500 | 374 | ff, 1.98 V, 85 C, high passives |
| Output common mode after start-up (mV) | at most 50 | 31.5 | fs, 1.98 V, 85 C, low passives |
| Least input conductance at the RF pins (uS) | at least 0 | 39.3 | ff, 1.98 V, 85 C, high passives |
| Test-mode LO steps (dB), isolation (dB) | at most 0.1, at least 30 | 0.00005, 112.0 | |

In that run every row of the specification and of the project was met. rxcore and
rxfe printed SIGNOFF PASS. The range configuration printed SIGNOFF FAIL for one reason
only: its pending row on the skewed LO gap, open since the LO chain's sixth attempt,
had nothing left under it, because the LNA at 55 uA (the third attempt on the
test-mode tracking, design notes) also moved the worst mismatch sample at sf, 1.62 V,
-40 C from 4.66 to 5.40 ps. That row is now removed, and a second clean-clone run of
`.ci/run` on a72ad5f, with the same figures, printed SIGNOFF PASS for all three
configurations. The stretch noise row of 7 dB at typical is missed at 7.23 dB.

![I and Q outputs of the chain at tt](doc/figures/chain_outputs.png)

The plot shows the chain bench's data at tt from the same run (drawn by
`doc/figures/plot_chain.py`), one IF period after 50 ns of settling: a 2 mV source EMF at 2.450 GHz gives I and Q at 6 MHz,
with Q leading I by 90 degrees because the LO sits below the RF.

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
| ftune0 to ftune5 | in | Channel filter trim code, static CMOS, found once per part |

## Using it

Two commands do all the set-up and the work. They need the `signoff` command, the
project's sign-off tool, which is installed on the chip machines with ngspice and the
SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest,
klayout) are installed by the commands themselves.

```
make chain    # draws rxcore, then the whole chain at the typical corner with its ten mismatch samples
make test     # unit tests, then the layout and signoff run on each configuration in signoff/
```

`make chain` takes about 4 minutes on 8 cores. `.ci/run` took 17.8 minutes of wall
time and 126 CPU minutes (`/usr/bin/time`, user plus system) on 8 cores in the run
above, against 68.5 minutes and several hundred CPU minutes before the benches were
made cheaper. The second run, on a72ad5f, took 18.9 minutes and 133 CPU minutes. The
rxfe configuration's spec check took 10.3 minutes and its four planted
faults 20 seconds, and the range configuration 6.8 minutes. On 2 cores CI should take
about an hour. What each bench costs:

| Bench | Runs in CI | CPU s a run | CPU min in CI |
|---|---|---|---|
| chain | 13 | 108 | 23.5 |
| noise (command) | 14 | 110 | 25.6 |
| model (command) | 3 | 333 | 16.7 |
| model_irr (command), a sample | 10 | 109 | 18.2 |
| startup | 12 | 112 | 22.5 |
| lo | 65 | 5.8 | 6.3 |
| testmode | 26 | 5.3 | 2.3 |
| model_test (command) | 6 | 3.7 | 0.4 |
| seq_flow, seq_sim (commands) | 3 | 84, 16.7 | 2.0 |
| lna, lna_input, stability, bb_opamp, rxcore | 33 | 1 to 6 | 1.2 |

Each figure is one run at tt from `signoff sim CONFIG BENCH --corner tt -j 1`.
`doc/signoff_cost.rst` gives the costs before the change and every row's figure before
and after it.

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
corners side by side, and rewrites `doc/crossings.txt` (about 12 minutes on 8 cores).
On the design above the chain gives 23.70 to 28.00 dB and 12.8 to 13.1 mA there, and
every locked row that one corner can judge is met. The stretch noise row of 7 dB is
missed at the two fast crossings (9.22 and 8.96 dB).

`make figures` reruns the benches behind the hold-node plot and the channel filter's
response in `doc/figures`.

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
nodes at both corners.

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
| rxfe | Python measurement code: Fourier sums against the source EMF, the noise estimate, the two-tone intercept, the model's benches, the production-test limits |
| model | The real-number model (rxfe_model.sv) and the extraction of its parameters from block simulations (extract.py) |
| rtl | The test sequencer (test_seq.sv); its bench and flow script are in benches/seq_sim and benches/seq_flow |
| signoff | Sign-off configuration, the locked limits and the pending list |
| tests | Unit tests of the measurement code, planted faults (tests/faults) |
| doc | Datasheet, design review, design notes, test sequencer, sign-off cost, records of make crossings, make linearity and make test-limits |
