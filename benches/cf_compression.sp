cf_compression: output swing of the trimmed filter at 1 dB compression, quadrature tone at +6 MHz
.include fixture.spice
.include ../cells/cfilter.spice
.options klu

vdd vdd 0 {vdd}

* vcm made as in the chain; the reference current feeds ibias directly, where in
* rxfe it comes through the bias cell's icf mirror
xiref ib vdd iref_source
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.69 l=260
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.69 l=140

* First-stage outputs at 0.35 vdd. The AC sources serve the trim search, the B sources
* the tone, Q leading I, of v(amplitude) differential peak on each path. The tone rises
* under a raised cosine so that it hardly rings the filter's poles.
estage stage 0 vdd 0 0.35
vamplitude amplitude 0 dc 0
benvelope envelope 0 v = 0.5 - 0.5*cos(pi*min(time/{rise}, 1))
vip outip toneip dc 0 ac 0.5
vin outin tonein dc 0 ac 0.5 180
vqp outqp toneqp dc 0 ac 0.5 90
vqn outqn toneqn dc 0 ac 0.5 270
bip toneip stage v = 0.5*v(amplitude)*v(envelope)*sin(2*pi*{tone}*time)
bin tonein stage v = -0.5*v(amplitude)*v(envelope)*sin(2*pi*{tone}*time)
bqp toneqp stage v = 0.5*v(amplitude)*v(envelope)*cos(2*pi*{tone}*time)
bqn toneqn stage v = -0.5*v(amplitude)*v(envelope)*cos(2*pi*{tone}*time)
.param tone=6e6 rise=600n

xf outip outin outqp outqn ifip ifin ifqp ifqn vcm ib ft0 ft1 ft2 ft3 ft4 ft5 vdd 0 cfilter
xif ft0 ft1 ft2 ft3 ft4 ft5 ifip ifin ifqp ifqn 0 if_side

.control
set num_threads=1
save outip outin ifip ifin ifqp ifqn vdd xif.corner_temp
save xf.x1ip xf.x1in xf.x1qp xf.x1qn xf.x2ip xf.x2in xf.x2qp xf.x2qn
op
let supply = v(vdd)
set supply = "$&supply"

.include trim.control

* small-signal gain at the trimmed code
ac lin 1 6e6 6e6
let gain_ac = abs(v(ifip) - v(ifin))/abs(v(outip) - v(outin))
let gain_ac_db = db(gain_ac)
echo "gain_ac_db = $&gain_ac_db"
set gain_ac_db = "$&gain_ac_db"

* Level sweep, one tran a level: the tone rises over 600 ns and each output's 6 MHz
* fundamental is taken over the 6 cycles from 2 to 3 us. The filter's slowest poles
* still ring there, which reads the drop near 1 dB about 0.03 dB high against a 9 us
* run, so the figures err low. The first run, at 10 mV, is the reference.
* The search steps up by 2 dB from 63 mV until the worse path has fallen by 1 dB, then
* closes in on that level by interpolating the log of the drop against the level in
* dB. Both are limited by count, and a sweep that finds no level within 0.05 dB of a
* 1 dB drop prints no compression figure, so its rows fail.
* stage 0 reference, 1 coarse, 2 refine, 3 done, 4 failed
set stage = 0
set level_db = -40
set coarse = 0
set refined = 0
set low_db = -40
set low_drop = 0.01
set high_db = 0
set high_drop = 0
while $stage < 3
  let level = 10^($level_db/20)
  set level = "$&level"
  alter vamplitude dc = $level
  tran 1n 3u 2u 4n
  linearize

  * fundamentals over whole cycles
  let last = length(time) - 2
  set last = "$&last"
  let wt = 2*pi*6e6*time[0,$last]
  let di = v(ifip)[0,$last] - v(ifin)[0,$last]
  let dq = v(ifqp)[0,$last] - v(ifqn)[0,$last]
  let amplitude_i = 2*sqrt(mean(di*cos(wt))^2 + mean(di*sin(wt))^2)
  let amplitude_q = 2*sqrt(mean(dq*cos(wt))^2 + mean(dq*sin(wt))^2)
  let gain_i_db = db(amplitude_i/$level)
  let gain_q_db = db(amplitude_q/$level)

  if $stage = 0
    set reference_i = "$&gain_i_db"
    set reference_q = "$&gain_q_db"
    echo "gain_db = $&gain_i_db"
    echo "gain_q_db = $&gain_q_db"
    let error = abs(gain_i_db - $gain_ac_db)
    set stage = 1
    set level_db = -24
    if error > 0.2
      echo "cf_compression: the reference run reads $&error dB off the AC gain"
      set stage = 4
    end
  else
    let drop = max($reference_i - gain_i_db, $reference_q - gain_q_db)
    set drop = "$&drop"
    echo "sweep: $level V in, $&amplitude_i and $&amplitude_q V out, $drop dB down"
    let miss = abs(drop - 1)

    if miss <= 0.05
      let compression_v = min(amplitude_i, amplitude_q)
      echo "compression_i_v = $&amplitude_i"
      echo "compression_q_v = $&amplitude_q"
      echo "compression_v = $&compression_v"
      echo "input_v = $level"
      echo "drop_db = $drop"

      * Peaks at the compression point, differential and each side against the rails,
      * and the distortion left after the fundamental. The integrator that clips first
      * shows the most, because the ones after it filter its harmonics.
      set worst = 0
      foreach k 1 2 3
        set node = xf.x$k
        set label = x$k
        if $k = 3
          set node = if
          set label = out
        end
        let peak = 0
        let distortion = 0
        foreach path i q
          let d = v({$node}{$path}p)[0,$last] - v({$node}{$path}n)[0,$last]
          let c = 2*mean(d*cos(wt))
          let s = 2*mean(d*sin(wt))
          let rest = d - mean(d) - c*cos(wt) - s*sin(wt)
          let distortion = max(distortion, 100*sqrt(2*mean(rest^2)/(c^2 + s^2)))
          let peak = max(peak, vecmax(abs(d)))
        end
        let high = max(max(vecmax(v({$node}ip)), vecmax(v({$node}in))), max(vecmax(v({$node}qp)), vecmax(v({$node}qn))))
        let low = min(min(vecmin(v({$node}ip)), vecmin(v({$node}in))), min(vecmin(v({$node}qp)), vecmin(v({$node}qn))))
        let top = $supply - high
        echo "{$label}_peak_v = $&peak"
        echo "{$label}_top_v = $&top"
        echo "{$label}_bottom_v = $&low"
        echo "{$label}_distortion_pct = $&distortion"
        if distortion > $worst
          set worst = "$&distortion"
          set clip_node = $k
        end
      end
      echo "clip_node = $clip_node"
      let runs = 1 + $coarse + $refined
      echo "runs = $&runs"
      set stage = 3
    end

    if $stage = 2
      let refined = $refined + 1
      set refined = "$&refined"
      if $drop < 1
        set low_db = $level_db
        set low_drop = $drop
      else
        set high_db = $level_db
        set high_drop = $drop
      end
      if $refined >= 5
        echo "cf_compression: no level within 0.05 dB of a 1 dB drop after 5 steps"
        set stage = 4
      end
    end

    if $stage = 1
      let coarse = $coarse + 1
      set coarse = "$&coarse"
      if $drop < 1
        set low_db = $level_db
        set low_drop = $drop
        let next_db = $level_db + 2
        set level_db = "$&next_db"
        if $coarse >= 16
          echo "cf_compression: no 1 dB compression up to $level V"
          set stage = 4
        end
      else
        set high_db = $level_db
        set high_drop = $drop
        set stage = 2
      end
    end

    if $stage = 2
      let y_low = ln(max($low_drop, 0.01))
      let y_high = ln($high_drop)
      let span = $high_db - $low_db
      let guess = $low_db - span*y_low/(y_high - y_low)
      let guess = max(min(guess, $high_db - 0.1*span), $low_db + 0.1*span)
      set level_db = "$&guess"
    end
  end
end
.endc
.end
