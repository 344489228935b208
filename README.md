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

The channel filter is built and judged on transistors, but the project is not signed
off on it yet. One run of `.ci/run` on a clean clone of e753afe (`signoff/rxcore.toml`,
then `signoff/rxfe.toml`) printed SIGNOFF PASS for rxcore and SIGNOFF FAIL for rxfe,
so the range configuration did not run. rxfe failed only on the model: a merge left
the model's filter sweep passing its trim code in a form that the deck helper no
longer took, so the model bench failed at every corner, and with it the rows `iip3`
and `model_agreement` and the three goals on the model's IF gain. That slip is fixed
in the commit after it (the helper now refuses anything but `.param` lines), and
`signoff sim` of the model bench at tt then gives an IIP3 of -8.16 dBm, 0.009 dB of
gain error against the chain and an IF gain of 40.88 dB against the chain's 40.83 dB.
CI has not been run again. The run took 56 minutes of wall time and 411 CPU minutes on
this machine, against the 30 minutes that CI must keep (sign-off cost, below).

Every other row of the rxfe configuration was met in that run. Figures from it, with
the filter trimmed at each corner (the mismatch rows are the worst of ten fixed-seed
samples at tt):

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, 2.45 GHz to 6 MHz at the first stage, lesser of I and Q (dB) | at least 22 | 26.25 | 27.01 | 24.76 |
| Conversion gain to the IF outputs, lesser of I and Q (dB) | at least 36 | 40.83 | 42.26 | 38.41 |
| Supply current, LO running, filter included (mA) | at most 20 | 14.17 | 11.21 | 17.28 |
| I/Q gain and phase error, worst of 10 samples (dB, degrees) | at most 0.5, 3 | 0.073, 0.47 | | |
| Image rejection at the IF outputs, transistors, worst of 10 samples (dB) | at least 35 | 37.7 | | |
| Noise figure, DSB per path, estimate (dB) | at most 10 (stretch 7) | 7.24 | 6.13 | 8.51 |
| Noise figure referred to the IF outputs, estimate (dB) | at most 10 | 7.81 | 6.66 | 9.19 |
| Filter centre and -3 dB band (MHz) | 5.5 to 6.5, 4.5 to 7.5 | 5.96, 4.24 to 7.69 | | |
| Filter attenuation, worst of +1 and +11, of -4 and +16, and at -6 MHz (dB) | 30, 45, 50 | 33.7, 52.5, 57.4 | | |
| Filter op-amp loops, least phase margin, differential and CM (degrees) | at least 45 | 52.8, 89.1 | | |
| First-stage offset and CM error, IF offset and CM error, worst of 10 samples (mV) | 50, 50, 50, 100 | 26.9, 40.8, 6.4, 47.1 | | |
| Start-up settling after the supply ramp (ns), receiver without the filter | at most 500 | 292 | | |
| Test-mode gain at 100 kHz, each held phase (dB) | | 31.36 | 32.71 | 29.24 |
| Test-mode tracking against tt, worst phase (dB) | within 1 | 0 | 0.59 | -0.63 |

Where one value stands in the table it is the worst of the three corners. The
filter's own rows hold over the thirteen corners of both configurations in the runs
of `signoff sim` recorded in the datasheet, and the range configuration's noise
estimate at the IF outputs reads 10.004 dB at ff, 1.62 V, 85 C with low passives,
which stands open in `signoff/pending`.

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
