cfilter curve: trimmed complex response from -20 to +20 MHz for the datasheet
.include fixture.spice
.include ../cells/cfilter.spice

vdd vdd 0 {vdd}
xiref ib vdd iref_source
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.69 l=260
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.69 l=140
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
save outip outin outqp outqn ifip ifin ifqp ifqn vdd xif.corner_temp
op
let supply = v(vdd)
set supply = "$&supply"
.include trim.control

* Q leading I, then Q lagging I for the negative frequencies
ac lin 391 0.5e6 20e6
wrdata positive.dat v(ifip)-v(ifin)
alter @vqp[acphase] = -90
alter @vqn[acphase] = 90
ac lin 391 0.5e6 20e6
wrdata negative.dat v(ifip)-v(ifin)
.endc
.end
