rxfe datasheet
==============

rxfe is a 2.45 GHz IEEE 802.15.4 receive front end on SKY130. It takes the 200 ohm
differential output of an off-chip balun and delivers quadrature outputs at a 6 MHz
low IF, with at least 22 dB of voltage conversion gain from the source EMF. An
inductorless, unmatched common-source LNA drives one shared node into a voltage-mode
passive mixer with 25% duty-cycle LO phases, and each path has an active-RC baseband
stage, followed by a complex channel filter centred on the wanted channel at +6 MHz.
A test mode lets a tester with no RF source measure the gain of every LO phase
with a 100 kHz tone, and an analog mux brings out the LNA bias and output common mode.

Block diagram
-------------

::

               iref                lo0 lo90 lo180 lo270      tm hold0..hold270
                |                      |                          |
              bias ---------------- lo_predriver x4 <-------------+
                |                      |
    rfp rfn --> lna --(outp, outn)--> mixer, 8 switches --> bb_stage I --> outip outin --+
                |     shared node     gates <- lo_final x4  \-> bb_stage Q --> outqp outqn --+
                +-- vbias, vcm_lna --> amux (sel0 sel1) --> atest                         |
                                                      ftune0..5 --> cfilter (I, Q) <------+
                                                                       |
                                                                       +--> ifip ifin ifqp ifqn

    strobe, clk, rst_n,         --> test_seq --> tm, hold0..hold270, lo_static0..lo_static270,
    trim_strobe, trim_data,                      sel0, sel1, step[3:0],
    ftune_in[5:0] (controller)                   ftune[5:0] --> ftune0..5

The LNA, the eight switches and the four final LO drivers are drawn as one core
(rxcore, 70 by 82 um). The other blocks, the channel filter among them, are schematics
with estimated wire loads, and
the test sequencer is a synthesised sky130hd block.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - rfp, rfn
     - in
     - RF input from a 200 ohm differential source, DC-blocked off chip by 10 nF per side, biased on chip
   * - lo0, lo90, lo180, lo270
     - in
     - LO phases at 2.444 GHz (LO below RF), 25% duty, rail to rail
   * - iref
     - in
     - 20 uA sunk by the IP, a bandgap voltage over a res_high_po resistor
   * - tm, hold0 to hold270
     - in
     - Test mode. tm = 1 with one hold high keeps that phase's switches on and every other phase off, whatever the LO pins. With tm = 0 a static high LO pin turns its own phase on
   * - sel0, sel1
     - in
     - Analog mux select: 01 LNA bias, 10 LNA output common mode, 00 and 11 off
   * - atest
     - out
     - Analog mux output, high impedance when off
   * - outip, outin, outqp, outqn
     - out
     - First-stage I and Q outputs, common mode at 0.35 vdd, loaded on chip by the channel filter's 20 kohm inputs. They carry the production test, and may take a probe of 0.5 pF per output
   * - ifip, ifin, ifqp, ifqn
     - out
     - IF outputs, the channel filter's, common mode at 0.35 vdd, for an ADC input of 1 pF per output and 40 kohm or more to its common mode
   * - ftune0 to ftune5
     - in
     - Channel filter trim code, static CMOS, ftune5 the most significant bit, driven by the sequencer's ftune[5:0]. Each step adds 1.41% of nominal to every integrating capacitor, from 0.53 (code 0) to 1.42 (code 63)
   * - clk, rst_n, strobe
     - in
     - Test sequencer clock (20 MHz), reset (active low) and tester strobe
   * - trim_strobe, trim_data
     - in
     - Test sequencer trim register: each rising edge of trim_strobe shifts trim_data in, most significant bit first
   * - ftune_in[5:0]
     - in
     - The radio controller's trim code, passed to ftune[5:0] in every sequencer step but the trim step
   * - step[3:0]
     - out
     - Test sequencer step, for the tester to read back
   * - lo_static0 to lo_static270
     - out
     - Static LO levels of the test sequencer, for the LO pins during the test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply (V)
     - 1.62
     - 1.80
     - 1.98
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - RF, 802.15.4 channels (GHz)
     - 2.405
     -
     - 2.480
   * - LO, 6 MHz below the channel (GHz)
     -
     - 2.444 at 2.450
     -
   * - iref (uA)
     -
     - 20
     -
   * - Sequencer clock (MHz)
     -
     - 20
     -

LO inputs
~~~~~~~~~

The LO gap between phases at the switch gates is the design's smallest margin, and it
is least on sf transistors at 1.62 V and -40 C with high passives (6.56 ps nominal,
5.40 ps worst of ten mismatch samples, against 5 ps). The LO source must keep all of
the following at once. They hold the gap above 5 ps before mismatch (``make
lo-inputs``, one factor moved at a time at tt, slow and sf_cold, record
``doc/lo_inputs.txt``). Under mismatch only about 0.4 ps of the gap is left at that
corner, so the LO source should be held well inside them. Skew was swept on phase 90
only.

.. list-table::
   :header-rows: 1

   * - LO input
     - Min
     - Max
   * - Duty cycle at half swing (%)
     - 24.0
     - 25.1
   * - Edge time, 0 to 100% (ps)
     -
     - 36
   * - Skew of one phase against the other three (ps)
     - -0.6
     - 0.6

RF pins
~~~~~~~

The testbenches carry 200 fF per RF pin for the pad. The IP allows 215 fF per pin in
all outside it, so no more than 15 fF for ESD, package and board beyond that pad: the
noise estimate at the IF outputs sets it. At ff, 1.62 V, 85 C with low passives that
estimate reads 9.90 dB at 200 fF, 10.47 dB at 300 fF and 11.05 dB at 400 fF, and
reaches 10 dB at 218 fF; at the first stage's outputs it reads 9.25, 9.81 and 10.39 dB
and reaches 10 dB at 333 fF (``make pad-capacitance`` on e736f81, record
``doc/pad_capacitance.txt``). A system that takes its noise figure at the first
stage's outputs may allow 300 fF per pin. The conversion gain stays above 22 dB up to
400 fF. The filter of 2843524 lowered the estimate at the IF outputs there to 9.84 dB
at 200 fF (run G), which would allow a little more, but the record has not been rerun
and the allowance stays at 215 fF.

Electrical characteristics
--------------------------

Min and max are over the three corners of the specification: tt (typical, 1.8 V,
27 C), slow (ss, 1.62 V, -40 C, high resistors and capacitors) and fast (ff, 1.98 V,
85 C, low resistors and capacitors). Each row says where its figure comes from: the
extracted core with the other blocks as schematics (extracted), the real-number model
(model), or the sequencer's routed layout (layout). The runs are named below the table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
     - Run
   * - Conversion gain, 2.450 GHz to 6 MHz, from the EMF, lesser of I and Q
     - 24.74
     - 26.23
     - 27.02
     - dB
     - extracted
     - G
   * - Conversion gain over the supply, temperature and passive corners of the range
     - 23.70
     -
     - 28.00
     - dB
     - extracted
     - G
   * - Supply current, LO running
     - 11.43
     - 14.55
     - 17.84
     - mA
     - extracted
     - G
   * - Noise figure at the 200 ohm port, DSB per path, estimate from .noise
     - 6.12
     - 7.24
     - 8.50
     - dB
     - extracted
     - G
   * - Noise figure estimate, worst over the range configuration
     -
     -
     - 9.35
     - dB
     - extracted
     - G
   * - Noise figure estimate referred to the IF outputs, the filter's noise added
     - 6.55
     - 7.69
     - 9.03
     - dB
     - extracted
     - G
   * - Noise figure estimate at the IF outputs, worst over the range configuration
     -
     -
     - 9.87
     - dB
     - extracted
     - G
   * - In-band IIP3, tones at 2.452 and 2.454 GHz, available power
     - -12.03
     - -8.16
     - -6.95
     - dBm
     - model
     - G
   * - In-band IIP3 of the transistor chain, tt and slow
     - -11.95
     - -7.87
     -
     - dBm
     - extracted
     - D
   * - I/Q gain error, worst of 10 mismatch samples at tt
     -
     - 0.047
     -
     - dB
     - extracted
     - G
   * - I/Q phase error, worst of 10 mismatch samples at tt
     -
     - 0.60
     -
     - deg
     - extracted
     - G
   * - Image rejection with ideal I/Q combination, worst of 10 samples at tt
     - 39.7
     -
     -
     - dB
     - model
     - G
   * - Baseband bandwidth, one-pole fit at 6 MHz
     - 23.1
     - 27.9
     - 33.5
     - MHz
     - extracted
     - G (model)
   * - Least gap between LO phases at the switch gates
     - 9.27
     -
     -
     - ps
     - extracted
     - G
   * - Least LO gap over the range, and worst of 40 mismatch samples at the skewed corners
     - 5.16
     -
     -
     - ps
     - extracted
     - G
   * - Baseband loop phase margin, differential and common mode
     - 75.3
     -
     -
     - deg
     - schematic
     - G
   * - Settling of the baseband outputs within 20 mV after a 50 ns supply ramp, with the RF pins' DC blocks already charged
     - 211
     - 263
     - 291
     - ns
     - extracted
     - G
   * - Output common mode after start-up, against vcm
     -
     - 5.2
     - 26.7
     - mV
     - extracted
     - G
   * - Test-mode gain at 100 kHz, each held phase
     - 29.24
     - 31.36
     - 32.71
     - dB
     - extracted
     - G
   * - Test-mode gain minus conversion gain, against its typical value, over both configurations
     - -0.63
     - 0
     - 0.73
     - dB
     - extracted
     - G
   * - Test-mode gain at 100 kHz at 1.8 V and 27 C, seven process parts
     - 29.47
     - 31.36
     - 32.13
     - dB
     - extracted
     - E
   * - atest, LNA bias (sel 01)
     - 0.849
     - 0.895
     - 0.934
     - V
     - extracted
     - G (model)
   * - atest, LNA output common mode (sel 10)
     - 0.479
     - 0.529
     - 0.620
     - V
     - extracted
     - G (model)
   * - Sequencer setup slack, slow Liberty, 5% derate
     - 28.30
     -
     -
     - ns
     - layout
     - G
   * - Sequencer hold slack, fast Liberty, 5% derate
     - 0.102
     -
     -
     - ns
     - layout
     - G

From power-up the off-chip DC blocks charge through the LNA's 20 kohm gate feeds with
a time constant of about 0.2 ms, so the receiver does not reach its conversion gain
within 500 ns of the supply ramp.

Runs behind the table:

The table comes from run G, with the channel filter in the chain, trimmed at 27 C and
1.8 V and set at each corner by the controller's correction. The mismatch rows are read at the benches' 10 ps step ceiling, which on two
samples of the model's mixer deck read the I/Q balance up to 0.2 dB and 0.5 degree off
against 2 ps runs (design notes, Sign-off cost). Run A made the plots below, before the
filter was added.

A. ``.ci/run`` on a clean clone of 633e696: ``signoff run`` on ``signoff/rxfe.toml``
   and ``signoff/rxfe_range.toml``. It holds the chain and block benches, the model
   bench at tt, slow and fast, ten mismatch samples of ``model_irr`` and the
   sequencer's flow (140 cells in the routed block).
B. The same run's model bench. The supply current at slow and fast, the mux readings
   and the bandwidth are parameters that its block simulations extract.
C. ``make crossings``, recorded in ``doc/crossings.txt``.
D. ``make linearity``, recorded in ``doc/linearity.txt``; its chain runs predate the
   channel filter in the chain.
E. ``make test-limits``, recorded in ``doc/test_limits.txt``.
F. ``.ci/run`` on a clean clone of 5c9c909, before the filter's trim at the test
   condition, which earlier versions of this table came from.
G. ``.ci/run`` on a clean clone of 2843524: ``signoff run`` on ``signoff/rxfe.toml`` and
   ``signoff/rxfe_range.toml``, with the filter. The rows marked G (model) are
   parameters that its model bench extracts from block simulations at the corner.

Main curves
-----------

.. image:: figures/chain_outputs.png

I and Q at the outputs for a 2 mV EMF at 2.450 GHz at tt (chain bench, run A). Q leads
I by 90 degrees because the LO sits below the RF.

.. image:: figures/hold_ripple.png

The four switch gates, the shared node and the hold nodes over two LO cycles at tt
(``make figures``). Each gate is high for a quarter of the cycle, and no two are high
together.

.. image:: figures/corners.png

Conversion gain and noise figure estimate at the three corners and at the ten corners
of the range configuration (run A).
The gain is the lesser of I and Q, from the chain
bench at tt, slow and fast and from the noise command's own transient elsewhere.

.. image:: figures/two_tone.png

The model's two-tone sweep at tt and slow, with the transistor chain's points from
``make linearity``. The model is fitted to the two-tone products of the LNA, the
switches and the baseband stage, each simulated on its own (run B). At slow the
switches set the intercept, because their overdrive is least there.

.. image:: figures/rxcore_layout.png

The drawn core, with the LNA pair and its neutralising capacitors at the bottom, the
eight switches in a common-centroid array, and the four final LO drivers around it.

Channel filter
--------------

The channel filter takes the first stage's I and Q outputs and passes the wanted
channel at +6 MHz, where Q leads I by a quarter cycle, while it stops the image at
-6 MHz and the neighbouring IEEE 802.15.4 channels. It is a third-order 1 dB Chebyshev
low-pass with its ripple edge at 1.6 MHz, built as a three-integrator leapfrog ladder
in each path, and every integrator's pole is shifted to +6 MHz by resistors from the
other path. Six op-amps draw 1.57 mA together at tt, the two first integrators at
twice the current of the others. A resistor in series with each integrating capacitor
cancels the op-amps' phase lag, which flattens the pass band. The
inputs are 20 kohm to a virtual ground at vcm, and the gain at +6 MHz is about 18 dB.

The filter's frequencies move with the product of the resistors and capacitors, which
spans about 0.75 to 1.31 of typical over process, so each integrating capacitor has a
6-bit bank set by ``ftune``. The part is trimmed once, on the tester at 27 C and
1.8 V (Production test, Filter trim), which gives a fine code in eighths. The
resistors then drift by about -2.8% at -40 C and +3.3% at 85 C, more than the band's
margin, so the radio's controller sets the code from the fine code F and its die
temperature T (in C):

    ftune = round((F + 37.5)/k(T) - 37.5), held within 0 to 63, with
    k(T) = 1 + 5.04e-4 (T - 27) + 1.21e-6 (T - 27)^2

The formula assumes a temperature sensor within 5 C, which moves the band by about
0.3% at 85 C. The controller must change ftune only between frames, because a change
of code steps the outputs of a DC-coupled path. At tt the fine code is about 26.4, and
the codes over the thirteen corners run from 10 to 52 at 27 C and from 8 to 55 as
applied at each corner. Every bench searches at 27 C and 1.8 V and applies this
formula at its corner.

.. list-table::
   :header-rows: 1

   * - Filter figure, trimmed at 27 C and 1.8 V, 13 corners (filter alone, its bias current fed directly from the reference rather than through the bias cell; ``.ci/run`` on a clean clone of 2843524)
     - Limit
     - Worst
     - Typ (tt)
   * - Gain at +6 MHz (dB)
     -
     - 17.0 to 18.8
     - 18.2
   * - Centre of the -3 dB band (MHz)
     - 5.5 to 6.5
     - 5.91
     - 6.07
   * - Lower and upper -3 dB edge (MHz)
     - at most 4.5, at least 7.5
     - 4.42, 7.60
     - 4.35, 7.79
   * - Gain from 3 to 10 MHz over the gain at +6 MHz (dB)
     - at most 1
     - 0.74
     - 0.03
   * - Highest less lowest gain from 5 to 7 MHz (dB)
     - at most 1.5
     - 1.05
     - 0.68
   * - Spread of the group delay from 5 to 7 MHz (ns)
     -
     - 87.6
     - 47.3
   * - Attenuation at +1 and +11 MHz, adjacent channels (dB)
     - at least 30
     - 30.9
     - 32.4, 32.2
   * - Attenuation at -4 and +16 MHz, alternate channels (dB)
     - at least 45
     - 49.1
     - 50.9, 50.4
   * - Attenuation at -6 MHz, the image (dB)
     - at least 50
     - 54.7
     - 55.7
   * - Output at 1 dB compression, differential peak, quadrature tone at +6 MHz (V)
     - at least 0.5
     - 0.59
     - 0.73
   * - Least phase margin, differential and common-mode loops (degrees)
     - at least 45
     - 53.4, 72.7
     - 57.2, 94.7
   * - Output common mode after start-up, against vcm (mV)
     - at most 50
     - 18.7
     - 4.7

Through the bias cell, as in rxfe, the filter gets less current at slow and its pass
band peaks higher than the table gives there.

.. image:: figures/cfilter_response.png

The trimmed filter's response at tt over positive and negative IF, each point against
the gain at +6 MHz (``make figures`` on 2843524).

The outputs compress when the output op-amps' nfet drivers reach triode, about 0.15 V
above ground at 1.62 V. With the chain's gain to the IF outputs of 44.4, 45.7 and
42.0 dB at tt, slow and fast, the IF outputs compress by 1 dB at about -49.2, -51.5
and -46.3 dBm at the 200 ohm port. These are estimates from the chain's gain and the
``cf_compression`` bench, not a whole-chain run.

The filter adds noise. The estimate at the IF outputs reads 7.69, 6.55 and 9.03 dB at
tt, slow and fast, 0.43 to 0.53 dB over the first stage's, and 9.87 dB at its worst, at
ss, 1.62 V, 85 C with high passives (``.ci/run`` on a clean clone of 2843524).

The real-number model
---------------------

``model/rxfe_model.sv`` is a complex-baseband model for system simulation in Icarus
(``iverilog -g2012``). The RF input is the complex envelope of the source EMF about
the LO, so a tone at 2.450 GHz is an envelope at +6 MHz. The model applies the LNA's
gain and third-order term, the switches' third-order term, each path's own complex
conversion (so the I/Q imbalance of a mismatch sample carries through), and the
baseband stage's gain, pole and third-order term. Noise enters as an input-referred
source set by the noise figure, with a fixed seed. In test mode the held phase passes
``test_emf`` to its own path at the test path's gain, and so does a phase whose static
LO level (``lo_static0`` to ``lo_static270``) is high with tm low. Two phases on at
once give no tone, and ``atest`` gives the mux readings. ``model/extract.py`` writes one parameter file for each corner from block
simulations at that corner, and ``tests/cases/model_params_tt.txt`` is such a file for
tt. The model's conversion gain agrees with the transistor chain within 0.05 dB at
tt, slow and fast (run B).

Production test
---------------

The test needs only a supply, a 20 uA reference current, a signal source for a
100 kHz tone and for a pair of tones at 4.45 and 7.65 MHz, a two-channel digitiser and a
DC voltmeter. Every step is taken through the test sequencer, so the tester drives just
clk, rst_n and strobe, and trim_strobe and trim_data to load the filter's trim code. The
test checks every phase twice: once held on with tm high, and once turned on through its
own LO input with tm low, so the LO devices of each predriver and the tm inverter are
exercised as well as the hold path. The last step finds the channel filter's trim code.

Set-up
~~~~~~

1. Apply 1.80 V to vdd at 27 C and sink 20 uA from iref with a current source.
2. Connect lo_static0 to lo_static270 of the sequencer to lo0 to lo270. In a system
   the LO generator's static override takes these levels. The LO does not run during
   the test.
3. Drive the RF pins from the source as a differential EMF of 5 mV peak at 100 kHz
   behind 100 ohm per side, through 10 nF per side, as in the application. An RF balun
   passes no 100 kHz, so the load board has a wideband transformer or a differential
   source in its place. The blocks and the on-chip bias resistors put the input's
   high-pass corner below 2 kHz, so start the tone at least 1 ms before step 1.
4. The first-stage outputs already carry the channel filter's 20 kohm inputs, so the
   tester adds no load to them. Connect the digitiser differentially to outip/outin and
   outqp/outqn through probes of at most 0.5 pF per output. The gain limits assume this
   load, and a second 20 kohm per output would read the gain 0.17 dB low at tt. For the
   trim step the second channel moves from outqp/outqn to ifip/ifin, with at most 1 pF
   per IF output.
5. Run clk at 20 MHz, hold rst_n low for at least two clocks, then release it. The
   sequencer starts at step 0 (off).

Steps
~~~~~

Raise strobe once for each step, and keep it high, and then low, for at least three
clocks each. The outputs change on the third clock edge after strobe rises. Read
step[3:0] back before each measurement. Gains are the output's 100 kHz amplitude over
the 5 mV EMF, taken over whole periods after 20 us of settling. In every step both
outputs are read. The path that is not measured must lie at least 30 dB under the
measured one, which finds a phase that stays on after its step.

.. list-table::
   :header-rows: 1

   * - Step
     - Sequencer state
     - Read
     - Expected (tt)
     - Test limit
   * - 1
     - hold 0, every LO pin high
     - I output at 100 kHz
     - 31.4 dB
     - 29.4 to 33.1 dB
   * - 2
     - hold 90, every LO pin high
     - Q output at 100 kHz
     - 31.4 dB
     - 29.4 to 33.1 dB, within 0.5 dB of step 1
   * - 3
     - hold 180, every LO pin high
     - I output at 100 kHz
     - 31.4 dB, inverted against step 1
     - 29.4 to 33.1 dB, inverted
   * - 4
     - hold 270, every LO pin high
     - Q output at 100 kHz
     - 31.4 dB, inverted against step 2
     - 29.4 to 33.1 dB, inverted
   * - 5 to 8
     - LO 0, 90, 180 and 270: tm low, that LO pin high
     - the same output as steps 1 to 4
     - as steps 1 to 4
     - within 0.2 dB of steps 1 to 4, same sign
   * - 9
     - mux on LNA bias
     - atest, DC; both outputs
     - 0.895 V; no tone
     - 0.81 to 0.99 V; both outputs 30 dB under step 1
   * - 10
     - mux on LNA output common mode
     - atest, DC; both outputs
     - 0.529 V; no tone
     - 0.37 to 0.71 V; both outputs 30 dB under step 1
   * - 11
     - trim, hold 0 with ftune from the trim code
     - I output and ifip/ifin at 4.45 and 7.65 MHz
     - trim code 27, as the benches' search
     - none, the code is stored for the part
   * - 0
     - off
     - atest
     - high impedance
     -

The hold steps run with every LO pin high, so a predriver that passed its LO input in
test mode would turn its phase on beside the held one and spoil the reading. In the LO
steps the phase turns on only through its LO devices. A part with an open LO device
(the planted fault ``predriver_lo_open``) reads more than 140 dB low in its LO step
while its hold step is normal.

The gain limits follow from runs at the tester's own condition (``make test-limits``,
recorded in ``doc/test_limits.txt``). For seven process parts (tt, ss and ff with
their passives, sf and fs with high and with low passives) that record takes the
test-mode gain at 1.8 V and 27 C and the RF conversion gain at 1.8 V, 27 C and the four
crossings of 1.62 and 1.98 V with -40 and 85 C, on the extracted core. The largest
difference between a phase's test gain and the least RF gain of its own path is
7.22 dB, at fs with high passives against 1.62 V and 85 C. The spread of that
difference over ten mismatch samples at tt is 0.029 dB (one sigma, chain and testmode
benches with the same seeds), and 4.5 sigma of it is added. A part whose test gains
reach 22 + 7.22 + 0.13 dB, rounded up to 29.4 dB, therefore has at least 22 dB of RF
conversion gain over the whole supply and temperature range, so the guard band is
7.4 dB above the specification's 22 dB. The upper limit is the highest test gain of
the seven parts (32.13 dB, ss with high passives) plus 1 dB, which leaves room for
mismatch and tester error. Tester accuracy is not in these limits, and the test
program must add its own.

Note that the nominal ff part with low passives reads 29.47 dB at the tester, only
0.07 dB over the lower limit, because the difference between test gain and RF gain
moves by 1.45 dB over the process parts (5.77 dB at ff with low passives, 7.22 dB at
fs with high passives). With the test gain's own mismatch spread of about 0.06 dB
some fast parts will fail the lower limit, and the test program should expect that
loss at the fast process corner.

The mux windows are the range of the seven process parts at 1.8 V and 27 C widened by
4.5 sigma of a ten-sample mismatch run at tt (sigma 5.0 mV on the LNA bias and 30 mV
on the output common mode, stretch rows ``mux_bias_mismatch`` and
``mux_cm_mismatch``). The model's own readings at 1.8 V and 27 C for the tt, slow and
fast process corners are held against all four limits by the ``model_test`` rows
and the planted ``lna_bias_unit`` fault, which takes the LNA to a little over half its
current, reads 0.82 to 0.83 V on the output common mode there. The sequencer's own bench checks each step
against the model (``seq_sim``), and ``doc/test_sequencer.rst`` describes the
sequencer's logic.

Filter trim
~~~~~~~~~~~

The channel filter's trim code is found in step 11, where the sequencer holds phase 0
as in step 1 and drives ftune from its own trim code (Test sequencer, Trim code). A tone
at the RF pins then passes the LNA, the held switches and the I path's first stage into
the filter's I inputs alone. A real tone on one path is half at +f and half at -f, and
the filter passes only the positive half, so the I output's amplitude at 4.45 MHz
against 7.65 MHz makes the same flank comparison as the benches' search under
quadrature drive. The first stage's own gain falls a little between the two tones
(0.15 dB at tt, 0.24 dB at slow), which at slow is more than the margin between the two
nearest codes, so each reading is the IF output over the first-stage output at the same
tone.

1. Enter step 11, and drive the RF pins through the network of set-up step 3 with two
   tones at once, 4.45 and 7.65 MHz, each of 1 mV peak differential EMF. The first-stage
   output is then about 37 mV peak and the IF output about 115 mV peak at tt.
2. Load a code with six rising edges of trim_strobe, trim_data carrying the code's bits
   from ftune5 down to ftune0. Each bit is set 150 ns before its strobe rises and held
   until the strobe falls.
3. Wait 10 us, then record outip/outin and ifip/ifin together for 20 us at 20 MS/s or
   more. The record holds 89 and 153 whole periods of the two tones.
4. At each tone take the ratio of the IF amplitude to the first-stage amplitude, and
   the tilt T as 20 log10 of the ratio at 7.65 MHz over the ratio at 4.45 MHz. A
   positive T means the pass band sits high, and a larger code lowers it.
5. Bisect on the code. Start with low = 0 and high = 63, try floor((low + high)/2),
   and make it the new low if T is positive and the new high otherwise, until high and
   low are adjacent. Measure T at both (a code of 0 or 63 that was never tried is
   measured), giving T_low and T_high.
6. Store the fine code for the part, in eighths: low + round(8 T_low/(T_low - T_high))/8,
   with the fraction held within 0 to 1. It is the code at which T crosses zero, and its
   nearest whole code is the trim at 27 C. In use the radio's controller drives
   ftune_in from the fine code and its die temperature (Channel filter), and ftune_in
   reaches the filter in every step but the trim step.

Six codes are tried, each in about 32 us (2 us to load, 10 us to settle, 20 us of
record), so the step takes about 0.2 ms besides the tester's own computation.

One code step moves T by 1.65 dB at tt and 2.23 dB at slow, so an error of 0.1 dB in
T moves the fine code by at most a sixteenth of a step. The ratio
removes the source's level and flatness but not the digitiser's, so the two channels
must agree within 0.1 dB in their gain ratio at 4.45 and 7.65 MHz (calibrated on the
load board). A code one step away from the right one moves the upper band edge by
about 110 kHz.

The ``trim_test`` bench runs this step on the transistors of the whole rxfe at 27 C
and 1.8 V with the process and passives of tt and slow, as AC runs about the held
operating point, and compares its code with the benches' own search at rest (row
``trim_test_code``, difference exactly 0). Both find 26 at tt and 13 at slow. The
tester's T differs from the filter's quadrature transfer by at most 0.016 dB, against
margins of 0.36 dB at tt and 0.27 dB at slow between the two nearest codes
(``signoff sim`` on the final filter). A transient of the step at tt on an earlier
filter, with the code changed from 0 to 27, settled within 0.01 dB of its final T in
3 us and agreed with the AC reading within 0.03 dB.
