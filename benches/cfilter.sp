cfilter: trimmed complex response under quadrature drive, positive and negative IF
.include fixture.spice
.include ../cells/cfilter.spice

vdd vdd 0 {vdd}

* vcm made as in the chain; the reference current feeds ibias directly, where in
* rxfe it comes through the bias cell's icf mirror
xiref ib vdd iref_source
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.69 l=260
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.69 l=140

* First-stage outputs, held at 0.35 vdd by their own CMFB. The stage's closed-loop
* output impedance, tens of ohms at 6 MHz, is left out against the 20 kohm inputs.
estage stage 0 vdd 0 0.35
vip outip stage dc 0 ac 0.5
vin outin stage dc 0 ac 0.5 180
vqp outqp stage dc 0 ac 0.5 90
vqn outqn stage dc 0 ac 0.5 270

xf outip outin outqp outqn ifip ifin ifqp ifqn vcm ib ft0 ft1 ft2 ft3 ft4 ft5 vdd 0 cfilter
xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn 0 if_side

.control
set num_threads=1
save outip outin outqp outqn ifip ifin ifqp ifqn vdd i(vdd) xif.corner_temp
op
let idd_filter_ma = -i(vdd)*1e3
echo "idd_filter_ma = $&idd_filter_ma"
let supply = v(vdd)
set supply = "$&supply"

.include trim.control

* response at the trimmed code
ac lin 1401 3e6 10e6
let mag = abs(v(ifip) - v(ifin))
let magq = abs(v(ifqp) - v(ifqn))
meas ac centre_gain find mag at=6e6
meas ac centre_gain_q find magq at=6e6
* Band edges as the outermost points at or above the -3 dB level, on a 5 kHz grid.
* These always exist, so a filter whose pass band has moved still gives its figures.
let within = mag >= centre_gain/sqrt(2)
let f_low = vecmin(frequency*within + 1e12*(1 - within))
let f_high = vecmax(frequency*within)
let centre_mhz = (f_low + f_high)/2e6
let band_low_mhz = f_low/1e6
let band_high_mhz = f_high/1e6
let gain_db = db(centre_gain)
let iq_gain_error_db = abs(db(centre_gain/centre_gain_q))
set centre_gain = "$&centre_gain"

* flatness: the peak over 3 to 10 MHz and the ripple and group delay over 5 to 7 MHz
let peaking_db = db(vecmax(mag)/centre_gain)
let inner = (frequency >= 5e6)*(frequency <= 7e6)
let inner_max = vecmax(mag*inner)
let inner_min = vecmin(mag*inner + 1e12*(1 - inner))
let ripple_db = db(inner_max/inner_min)
let delay = -deriv(cph(v(ifip) - v(ifin)))/(2*pi)
let delay_max = vecmax(delay*inner - 1*(1 - inner))
let delay_min = vecmin(delay*inner + 1*(1 - inner))
let delay_spread_ns = (delay_max - delay_min)*1e9
echo "peaking_db = $&peaking_db"
echo "ripple_db = $&ripple_db"
echo "delay_spread_ns = $&delay_spread_ns"
echo "gain_db = $&gain_db"
echo "iq_gain_error_db = $&iq_gain_error_db"
echo "centre_mhz = $&centre_mhz"
echo "band_low_mhz = $&band_low_mhz"
echo "band_high_mhz = $&band_high_mhz"

* adjacent and alternate channels above, positive drive
ac lin 4 1e6 16e6
let mag = abs(v(ifip) - v(ifin))
meas ac at1 find mag at=1e6
meas ac at11 find mag at=11e6
meas ac at16 find mag at=16e6
let adjacent_low_db = db($centre_gain/at1)
let adjacent_high_db = db($centre_gain/at11)
let alternate_high_db = db($centre_gain/at16)
echo "adjacent_low_db = $&adjacent_low_db"
echo "adjacent_high_db = $&adjacent_high_db"
echo "alternate_high_db = $&alternate_high_db"

* alternate below and the image, Q lagging I
alter @vqp[acphase] = -90
alter @vqn[acphase] = 90
ac lin 3 4e6 6e6
let mag = abs(v(ifip) - v(ifin))
meas ac at4 find mag at=4e6
meas ac at6 find mag at=6e6
let alternate_low_db = db($centre_gain/at4)
let image_db = db($centre_gain/at6)
echo "alternate_low_db = $&alternate_low_db"
echo "image_db = $&image_db"
.endc
.end
