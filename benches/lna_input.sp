* lna_input: input admittance at the RF pins in test mode, phase 0 held and every switch off
.include fixture.spice
.include ../cells/rxfe.spice

vdd vdd 0 {vdd}
vss vss 0 0
xiref iref vdd iref_source

* probes through 10 nF, so the pins keep their own bias
vinp sp 0 dc 0 ac 0.5
vinn sn 0 dc 0 ac 0.5 180
cbp sp rfp 10n
cbn sn rfn 10n

vtm tm 0 {vdd}
vhold0 hold0 0 {vdd}
x1 vdd vss rfp rfn vss vss vss vss iref tm hold0 vss vss vss vss vss atest
+ outip outin outqp outqn rxfe_core
xloads outip outin outqp outqn vss next_stage_loads

* A pin whose input conductance stays positive at every frequency is passive,
* and the LNA with its input shorted is a plain RC-loaded stage with no right
* half plane pole, so no passive termination (an open pin on a tester, the
* pad alone, or the 200 ohm source) can make it oscillate. The least
* conductance over the sweep is the margin.
.control
set num_threads=1
save i(vinp)
set curplot = new
set scratch = $curplot
let gmin = 1

foreach hold 1 0
  if $hold = 0
    alter vhold0 = 0
  end
  foreach phase 180 0
    alter @vinn[acphase] = $phase
    if $phase = 180
      set mode = differential
    else
      set mode = common
    end
    ac dec 50 10meg 30g
    set acplot = $curplot
    let conductance = real(-i(vinp))/0.5
    let least = vecmin(conductance)
    meas ac g_rf find conductance at=2.45e9
    let rin_kohm = 1e-3/g_rf
    let least_us = least*1e6
    echo "gin_hold{$hold}_{$mode}_us = $&least_us"
    echo "rin_hold{$hold}_{$mode}_kohm = $&rin_kohm"
    setplot $scratch
    let gmin = min(gmin, {$acplot}.least)
  end
end
let gin_min_us = gmin*1e6
echo "gin_min_us = $&gin_min_us"
.endc
.end
