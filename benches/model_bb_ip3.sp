* model_bb_ip3: I baseband stage two-tone at 8 and 10 MHz, every switch off
.include fixture.spice
.include ../cells/rxfe.spice

vdd vdd 0 {vdd}
vss vss 0 0

vemf emfp emfn dc 0
xsource emfp emfn rfp rfn rf_source
xiref iref vdd iref_source

vtm tm 0 {vdd}
x1 vdd vss rfp rfn vss vss vss vss iref tm vss vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core
xloads outip outin outqp outqn vss next_stage_loads

* Two tones as a Norton source on the I inputs. The 2 kohm stands for the
* running mixer's source, 1 kohm a side, so the op-amp sees its feedback factor
* in reception. Levels set below.
itone1 x1.bin x1.bip dc 0 sin(0 10u 8e6)
itone2 x1.bin x1.bip dc 0 sin(0 10u 10e6)
rmixer x1.bip x1.bin 2k

.save v(outip) v(outin)

* 100 ns to settle, then 500 ns: 4 cycles at 8 MHz, 5 at 10 MHz, 3 at 6 MHz
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 6u 12u
  alter @itone1[sin] = [ 0 $level 8e6 ]
  alter @itone2[sin] = [ 0 $level 10e6 ]
  tran 0.1n 600n 99n 0.5n
  wrdata model_bb_ip3_{$level}.dat v(outip)-v(outin)
  destroy all
end
.endc
.end
