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
            \_________ rxcore: lna + mixer + four lo_final _________/
```

## Results

All figures below come from one run of `signoff run signoff/rxfe.toml` on this tree,
on schematic netlists with estimated wire loads (no layout is drawn yet). The mismatch
rows are the worst of ten fixed-seed samples at the typical corner. The noise figure is
an estimate from `.noise` combined through the 25% mixer's harmonic folding, with the
source noise at 290 K.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Conversion gain, 2.45 GHz to 6 MHz, lesser of I and Q (dB) | at least 22 | 26.23 | 26.69 | 24.60 |
| Supply current, LO running (mA) | at most 20 | 12.13 | | |
| I/Q gain error, worst of 10 samples (dB) | at most 0.5 | 0.087 | | |
| I/Q phase error, worst of 10 samples (degrees) | at most 3 | 0.87 | | |
| Noise figure, DSB per path, estimate (dB) | at most 10 (stretch 7) | 7.89 | 6.58 | 9.46 |
| Least gap between LO phases at the switch gates (ps) | at least 0 | 15.4 | 12.4 | 18.7 |
| Baseband differential loop phase margin (degrees) | at least 45 | 119.3 | 124.0 | 114.4 |
| Baseband CMFB loop phase margin (degrees) | at least 45 | 79.1 | 70.7 | 78.6 |
| Test-mode gain at 100 kHz, each held phase (dB) | | 30.25 | 31.50 | 28.20 |
| Test-mode tracking against tt, all four phases (dB) | within 1 | 0 | 0.79 | -0.42 |
| Start-up settling after the supply ramp (ns) | at most 500 | 261 | 294 | 210 |

Corners: tt is typical at 1.8 V and 27 C. slow is ss at 1.62 V and -40 C with high
resistors and capacitors. fast is ff at 1.98 V and 85 C with low resistors and
capacitors. IIP3 and the model's agreement need the real-number model, and the
sequencer rows need the test sequencer; neither is built yet, and `signoff/pending`
lists them with the other open parts. The LNA, LO and baseband benches were also run
outside CI at four crossing corners, recorded in `doc/crossings.txt`.

![I and Q outputs of the chain at tt](doc/figures/chain_outputs.png)

The plot shows the chain bench's data at tt from the same run (drawn by
`doc/figures/plot_chain.py`): a 2 mV source EMF at 2.450 GHz gives I and Q at 6 MHz,
with Q leading I by 90 degrees because the LO sits below the RF.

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
SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest) are
installed by the commands themselves.

```
make chain    # the whole chain at the typical corner, printing its figures
make test     # unit tests, then signoff run signoff/rxfe.toml, whole
```

`signoff run` simulates every bench at the typical, slow and fast corners, with a
fixed-seed mismatch run where matching matters, and holds each figure to the
specification. The last line of its output is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints.

`make crossings` runs the block benches and the chain at four crossing corners of the
supply, temperature and passive ranges, outside CI, and rewrites `doc/crossings.txt`
(about 15 CPU minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit a block. rxfe.spice is the top level |
| layout | The rxcore layout script (klayout.db), run by `make layout` into build/gds; `signoff/rxcore.toml` signs the drawn core off on its own |
| benches | ngspice testbenches and their shared fixture (source, reference current, LO phases, next-stage load) |
| rxfe | Python measurement code: Fourier sums against the source EMF, the noise estimate |
| signoff | Sign-off configuration, the locked limits and the pending list |
| tests | Unit tests of the measurement code, planted faults (tests/faults) |
| doc | Design review, design notes |
