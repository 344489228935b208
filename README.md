# rxfe

rxfe is a 2.45 GHz IEEE 802.15.4 receive front end for SKY130, designed at transistor
level on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. It takes the 200 ohm
differential output of an off-chip balun and delivers I and Q at a 6 MHz low IF.

The LNA is an inductorless, unmatched, high-impedance differential common-source stage.
Its two outputs are one shared node pair that feeds all eight switches of a
voltage-mode passive mixer. The mixer is driven by four 25% duty-cycle LO phases, so I
and Q never load the shared node at the same time and are connected to it directly.
Each path then has an active-RC amplifier on a two-stage Miller op-amp, DC-coupled to
the mixer. A test mode holds one LO phase on, so that a tester with no RF source can
measure the gain with a 100 kHz tone, and an analog mux brings out the LNA bias and
output common mode.

```
           iref                lo0 lo90 lo180 lo270      tm hold0..hold270
            |                      |                          |
          bias ---------------- lo_predriver x4 <-------------+
            |                      |
rfp rfn --> lna --(outp, outn)--> mixer, 8 switches --> bb_stage I --> outip outin
            |     shared node     gates <- lo_final x4  \-> bb_stage Q --> outqp outqn
            +-- vbias, vcm_lna --> amux (sel0 sel1) --> atest
            \___ rxcore, drawn: lna + mixer + four lo_final (70 x 82 um) ___/
```

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 3418234
(`signoff run` on `signoff/rxcore.toml`, `signoff/rxfe.toml` and
`signoff/rxfe_range.toml`). rxcore (LNA, mixer switches, final LO drivers) is drawn and
every row simulates its capacitance extraction; the other blocks are schematics with
estimated wire loads. The mismatch rows are the worst of ten fixed-seed samples at the
typical corner. The noise figure is an estimate from `.noise` combined through the
chain's own conversion gain and the 25% mixer's harmonic folding, with the source noise
at 290 K.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, 2.45 GHz to 6 MHz, lesser of I and Q (dB) | at least 22 | 26.12 | 26.49 | 24.70 |
| Supply current, LO running (mA) | at most 20 | 12.54 | | |
| I/Q gain error, worst of 10 samples (dB) | at most 0.5 | 0.067 | | |
| I/Q phase error, worst of 10 samples (degrees) | at most 3 | 0.68 | | |
| Noise figure, DSB per path, estimate (dB) | at most 10 (stretch 7) | 7.31 | 6.41 | 8.50 |
| Least gap between LO phases at the switch gates (ps) | at least 0 | 9.7 | 13.3 | 10.2 |
| Least LO gap, worst of 10 samples (ps) | | 8.5 | | |
| Least switch-gate pulse at half supply (ps) | | 92.0 | 88.1 | 91.6 |
| Baseband differential loop phase margin (degrees) | at least 45 | 107.4 | 105.6 | 107.4 |
| Baseband CMFB loop phase margin (degrees) | at least 45 | 79.4 | 75.7 | 78.1 |
| Test-mode gain at 100 kHz, each held phase (dB) | | 31.32 | 32.58 | 29.27 |
| Test-mode tracking against tt, worst phase (dB) | within 1 | 0 | 0.88 | -0.63 |
| Start-up settling after the supply ramp (ns) | at most 500 | 261 | 295 | 210 |
| Least input conductance at the RF pins, 10 MHz to 30 GHz (uS) | at least 0 | 47.5 | 44.5 | 52.1 |
| rxcore alone: LNA gain into a held switch (dB) | at least 9 | 10.34 | 10.97 | 9.33 |
| In-band IIP3 at the 200 ohm port, model (dBm) | at least -18 | -7.69 | -14.31 | -6.32 |
| Model against the transistors, conversion gain (dB) | at most 1 | 0.017 | 0.045 | 0.019 |
| Image rejection, model, worst of 10 samples (dB) | stretch 35 | 43.5 | | |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | |
| Sequencer routed: violations, setup and hold slack (ns) | 0, at least 0 | 0, 37.78, 0.077 | | |

Corners: tt is typical at 1.8 V and 27 C. slow is ss at 1.62 V and -40 C with high
resistors and capacitors. fast is ff at 1.98 V and 85 C with low resistors and
capacitors. The IIP3 and image-rejection rows are the real-number model's, with its
parameters from block simulations at each corner, and the model's conversion gain is
held against a chain transient of the command's own. The
[datasheet](doc/datasheet.rst) gives the minimum, typical and maximum of each figure
with its source, the main curves and the production test procedure.

The range configuration runs the short benches at the crossings of supply and
temperature, the passives against the transistors, ss at 85 C and 1.62 V, and sf and fs
at both ends, on the extracted core. Its worst cases from the same run:

| Row | Limit | Worst case | Where |
|---|---|---|---|
| Noise figure, estimate (dB) | at most 10 | 9.31 | ff, 1.62 V, 85 C, low passives |
| Conversion gain from the noise command's transient, lesser of I and Q (dB) | at least 22 | 23.57 | ff, 1.62 V, 85 C, low passives |
| Least LO gap (ps) | at least 5 | 6.9 | sf, 1.62 V, -40 C, high passives |
| Least LO gap, 10 samples at each skewed corner (ps) | at least 5 | 4.65 (open) | sf, 1.62 V, -40 C, high passives |
| Least switch-gate peak (% of supply) | at least 95 | 98.4 | ss, 1.62 V, 85 C |
| Baseband differential loop phase margin (degrees) | at least 45 | 100.3 | ss, 1.62 V, -40 C, low passives |
| Baseband CMFB loop phase margin (degrees) | at least 45 | 59.8 | ss, 1.62 V, -40 C, low passives |
| Start-up settling (ns) | at most 500 | 366 | ff, 1.98 V, 85 C, high passives |
| Output common mode after start-up (mV) | at most 50 | 38.6 | sf, 1.62 V, -40 C, high passives |
| Least input conductance at the RF pins (uS) | at least 0 | 39.2 | ff, 1.98 V, 85 C, high passives |

One row is open. The LO gap is made by skewing the edge that turns each switch gate on
against the one that turns it off, and the skew is set between two ends: the gap at
sf, 1.62 V, -40 C and the test-mode tracking at slow, which loses about 0.065 dB for
each picosecond by which the slow pulse narrows against the typical one. No two phases
overlap at any corner or in any mismatch sample, but one of the 40 samples at sf,
1.62 V, -40 C leaves 4.65 ps where the row asks for 5 ps, and the tracking at slow is
0.88 dB of its 1 dB. The design notes record the six attempts. The chain, with the
other benches, was also run outside CI at the four crossings (`make crossings`,
`doc/crossings.txt`): conversion gain 23.57 to 27.89 dB, supply current 12.3 to
12.7 mA, and every locked row that one corner can judge met; the stretch noise row of
7 dB is missed at the two fast crossings (9.31 and 8.98 dB).

![I and Q outputs of the chain at tt](doc/figures/chain_outputs.png)

The plot shows the chain bench's data at tt from the same run (drawn by
`doc/figures/plot_chain.py`): a 2 mV source EMF at 2.450 GHz gives I and Q at 6 MHz,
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
| outip, outin, outqp, outqn | out | I and Q outputs, common mode at vcm = 0.35 vdd, for a next stage of 20 kohm to a virtual ground at vcm and 0.5 pF per output |

## Using it

Two commands do all the set-up and the work. They need the `signoff` command, the
project's sign-off tool, which is installed on the chip machines with ngspice and the
SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest,
klayout) are installed by the commands themselves.

```
make chain    # draws rxcore, then the whole chain at the typical corner with its ten mismatch samples
make test     # unit tests, then the layout and signoff run on each configuration in signoff/
```

`make chain` takes about 6 minutes on 8 cores. `.ci/run` took 68.5 minutes of wall
time on 8 cores in the run above, well over the 30 minutes that CI aims at. The rxfe
configuration's spec check took 31 minutes and its three planted faults 18.5, most of
that the bias fault, which reruns the model bench (about 8.5 CPU minutes a corner). The
range configuration took 18.5 minutes.

`signoff run` simulates every bench at the typical, slow and fast corners, with a
fixed-seed mismatch run where matching matters, and holds each figure to the
specification. The last line of its output is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints.

`make crossings` runs the block benches, the noise estimate and the chain at four
crossing corners of the supply, temperature and passive ranges, outside CI, four
corners side by side, and rewrites `doc/crossings.txt` (about 15 minutes on 8 cores).
`make figures` reruns the bench behind the hold-node plot in `doc/figures`.

`make linearity` drives the chain with two tones of equal EMF at 2.452 and 2.454 GHz,
so that the product 2 f1 - f2 falls on the 6 MHz channel, at tt and slow with 5, 10
and 20 mV per tone, outside CI, and rewrites `doc/linearity.txt` (six chain runs of 6.5 to 10 CPU minutes and two model runs of about 8.5, four at a time). On the extracted core the in-band IIP3 at
the 200 ohm port is -8.3 dBm at tt and -14.8 dBm at slow, so slow keeps 3.2 dB over the
-18 dBm that the specification asks of the model. At tt the product rises 4 dB per dB
between 10 and 20 mV, and that pair is not taken as an intercept. At tt most of the
product arises in the baseband stages. At slow the hold nodes already carry most of it
while the shared node carries far less, which points at the switches. The target also
runs the model bench at both corners: the model gives -7.69 and -14.31 dBm, within
0.62 dB of the transistors.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block. rxfe.spice is the top level |
| layout | The rxcore layout script (klayout.db), run by `make layout` into build/gds; `signoff/rxcore.toml` signs the drawn core off on its own |
| benches | ngspice testbenches and their shared fixture (source, reference current, LO phases, next-stage load) |
| rxfe | Python measurement code: Fourier sums against the source EMF, the noise estimate, the two-tone intercept, the model's benches |
| model | The real-number model (rxfe_model.sv) and the extraction of its parameters from block simulations (extract.py) |
| rtl | The test sequencer (test_seq.sv); its bench and flow script are in benches/seq_sim and benches/seq_flow |
| signoff | Sign-off configuration, the locked limits and the pending list |
| tests | Unit tests of the measurement code, planted faults (tests/faults) |
| doc | Datasheet, design review, design notes, test sequencer, records of make crossings and make linearity |
