cfilter stability: each op-amp's differential and common-mode loop by Tian's method, the filter closed elsewhere
.include fixture.spice
.include ../cells/cfilter.spice

vdd vdd 0 {vdd}

* vcm made as in the chain; the reference current feeds the filter's bias diode xmb
* (copied from the cell) directly, where in rxfe it comes through the bias cell's
* icf mirror
xiref ib vdd iref_source
xmb ib ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.69 l=260
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.69 l=140

* first-stage outputs at rest, trim code at the top of its range for the heaviest load
vstage stage 0 {0.35*vdd}
xcode t0 t1 t2 t3 t4 t5 trim_code code={stability_code}
.param stability_code=63

* Networks, wired as in cfilter. Op-amp k drives ypk and ynk through the probes;
* 1 to 3 are the I path's, 4 to 6 the Q path's.
xni stage stage s1ip s1in s2ip s2in s3ip s3in yp1 yn1 yp2 yn2 yp3 yn3
+ yp4 yn4 yp5 yn5 yp6 yn6 t0 t1 t2 t3 t4 t5 0 cf_network
xnq stage stage s1qp s1qn s2qp s2qn s3qp s3qn yp4 yn4 yp5 yn5 yp6 yn6
+ yn1 yp1 yn2 yp2 yn3 yp3 t0 t1 t2 t3 t4 t5 0 cf_network
xadc yp3 yn3 yp6 yn6 0 adc_loads

* Op-amps, each opened at its outputs and at its CMFB output, xpk and xnk on the
* driving side. The n-side probes are turned round, so equal AC magnitudes inject a
* pure difference.
xcore1 s1ip s1in xp1 xn1 cmy1 vbp1 ib vdd 0 cf_opamp_double_core
xcmfb1 yp1 yn1 vcm cmx1 vbp1 vdd 0 cf_cmfb_double
vpp1 yp1 xp1 dc 0 ac 0
vpn1 xn1 yn1 dc 0 ac 0
ipp1 0 xp1 dc 0 ac 0
ipn1 xn1 0 dc 0 ac 0
vpc1 cmy1 cmx1 dc 0 ac 0
ipc1 0 cmx1 dc 0 ac 0

xcore2 s2ip s2in xp2 xn2 cmy2 vbp2 ib vdd 0 cf_opamp_core
xcmfb2 yp2 yn2 vcm cmx2 vbp2 vdd 0 cf_cmfb
vpp2 yp2 xp2 dc 0 ac 0
vpn2 xn2 yn2 dc 0 ac 0
ipp2 0 xp2 dc 0 ac 0
ipn2 xn2 0 dc 0 ac 0
vpc2 cmy2 cmx2 dc 0 ac 0
ipc2 0 cmx2 dc 0 ac 0

xcore3 s3ip s3in xp3 xn3 cmy3 vbp3 ib vdd 0 cf_opamp_core
xcmfb3 yp3 yn3 vcm cmx3 vbp3 vdd 0 cf_cmfb
vpp3 yp3 xp3 dc 0 ac 0
vpn3 xn3 yn3 dc 0 ac 0
ipp3 0 xp3 dc 0 ac 0
ipn3 xn3 0 dc 0 ac 0
vpc3 cmy3 cmx3 dc 0 ac 0
ipc3 0 cmx3 dc 0 ac 0

xcore4 s1qp s1qn xp4 xn4 cmy4 vbp4 ib vdd 0 cf_opamp_double_core
xcmfb4 yp4 yn4 vcm cmx4 vbp4 vdd 0 cf_cmfb_double
vpp4 yp4 xp4 dc 0 ac 0
vpn4 xn4 yn4 dc 0 ac 0
ipp4 0 xp4 dc 0 ac 0
ipn4 xn4 0 dc 0 ac 0
vpc4 cmy4 cmx4 dc 0 ac 0
ipc4 0 cmx4 dc 0 ac 0

xcore5 s2qp s2qn xp5 xn5 cmy5 vbp5 ib vdd 0 cf_opamp_core
xcmfb5 yp5 yn5 vcm cmx5 vbp5 vdd 0 cf_cmfb
vpp5 yp5 xp5 dc 0 ac 0
vpn5 xn5 yn5 dc 0 ac 0
ipp5 0 xp5 dc 0 ac 0
ipn5 xn5 0 dc 0 ac 0
vpc5 cmy5 cmx5 dc 0 ac 0
ipc5 0 cmx5 dc 0 ac 0

xcore6 s3qp s3qn xp6 xn6 cmy6 vbp6 ib vdd 0 cf_opamp_core
xcmfb6 yp6 yn6 vcm cmx6 vbp6 vdd 0 cf_cmfb
vpp6 yp6 xp6 dc 0 ac 0
vpn6 xn6 yn6 dc 0 ac 0
ipp6 0 xp6 dc 0 ac 0
ipn6 xn6 0 dc 0 ac 0
vpc6 cmy6 cmx6 dc 0 ac 0
ipc6 0 cmx6 dc 0 ac 0

.control
set num_threads=1
set pm_least = 1e3
set cm_pm_least = 1e3
foreach k 1 2 3 4 5 6

  * differential, voltage then current injection
  alter @vpp{$k}[acmag] = 1
  alter @vpn{$k}[acmag] = 1
  ac dec 20 10k 3g
  set dv = $curplot
  alter @vpp{$k}[acmag] = 0
  alter @vpn{$k}[acmag] = 0
  alter @ipp{$k}[acmag] = 1
  alter @ipn{$k}[acmag] = 1
  ac dec 20 10k 3g
  set di = $curplot
  alter @ipp{$k}[acmag] = 0
  alter @ipn{$k}[acmag] = 0

  * common mode, voltage then current injection
  alter @vpc{$k}[acmag] = 1
  ac dec 20 10k 3g
  set cv = $curplot
  alter @vpc{$k}[acmag] = 0
  alter @ipc{$k}[acmag] = 1
  ac dec 20 10k 3g
  set ci = $curplot
  alter @ipc{$k}[acmag] = 0

  * Middlebrook's combination T = (Tv Ti - 1)/(Tv + Ti + 2), each with the sign of
  * negative feedback
  let tv = -({$dv}.v(xp$k) - {$dv}.v(xn$k))/({$dv}.v(yp$k) - {$dv}.v(yn$k))
  let iload = -{$di}.i(vpp$k) - {$di}.i(vpn$k)
  let ti = -(iload - 2)/iload
  let tdiff = (tv*ti - 1)/(tv + ti + 2)
  let tmag = abs(tdiff)
  let tph = cph(tdiff)*180/pi
  let tvc = -{$cv}.v(cmx$k)/{$cv}.v(cmy$k)
  let iloadc = -{$ci}.i(vpc$k)
  let tic = -(iloadc - 1)/iloadc
  let tcm = (tvc*tic - 1)/(tvc + tic + 2)
  let cmag = abs(tcm)
  let cph_deg = cph(tcm)*180/pi

  meas ac loop_dc find tmag at=10k
  meas ac ph_ugf find tph when tmag=1 cross=last
  meas ac cm_loop_dc find cmag at=10k
  meas ac cm_ph_ugf find cph_deg when cmag=1 cross=last
  let pm = 180 + ph_ugf
  let cm_pm = 180 + cm_ph_ugf
  echo "pm_opamp$k = $&pm"
  echo "cm_pm_opamp$k = $&cm_pm"
  if pm < $pm_least
    set pm_least = "$&pm"
  end
  if cm_pm < $cm_pm_least
    set cm_pm_least = "$&cm_pm"
  end
end
echo "pm_deg = $pm_least"
echo "cm_pm_deg = $cm_pm_least"
.endc
.end
