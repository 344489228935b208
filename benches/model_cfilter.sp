model_cfilter: trimmed complex response of the channel filter over positive and negative IF
.include fixture.spice
.include ../cells/cfilter.spice

vdd vdd 0 {vdd}

* vcm made as in the chain; the reference current feeds ibias directly, where in
* rxfe it comes through the bias cell's icf mirror
xiref ib vdd iref_source
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.69 l=260
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.69 l=140

* first-stage outputs in quadrature, Q leading I, 1 V differential on each path
estage stage 0 vdd 0 0.35
vip outip stage dc 0 ac 0.5
vin outin stage dc 0 ac 0.5 180
vqp outqp stage dc 0 ac 0.5 90
vqn outqn stage dc 0 ac 0.5 270

xf outip outin outqp outqn ifip ifin ifqp ifqn vcm ib ft0 ft1 ft2 ft3 ft4 ft5 vdd 0 cfilter
xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn 0 if_side

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outip outin outqp outqn ifip ifin ifqp ifqn
op

* Every point of interest (1, 4, 6, 11 and 16 MHz) falls on the 125 kHz grid.
ac lin 157 0.5e6 20e6
wrdata model_cfilter_positive.dat v(ifip)-v(ifin) v(ifqp)-v(ifqn)

* negative frequencies, Q lagging I
alter @vqp[acphase] = -90
alter @vqn[acphase] = 90
ac lin 157 0.5e6 20e6
wrdata model_cfilter_negative.dat v(ifip)-v(ifin) v(ifqp)-v(ifqn)
.endc
.end
