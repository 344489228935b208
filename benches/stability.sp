bb_stage stability: differential and common-mode loop gain by Tian's method
.include fixture.spice
.include ../cells/bb_stage.spice

vdd vdd 0 {vdd}

* bias current, made as in the chain: 1.2 V over res_high_po, mirrored
vref ref 0 1.2
vsense ref rs 0
xrref rs 0 0 sky130_fd_pr__res_high_po w=0.69 l=129
fbias vdd ib vsense 1

* vcm from a res_high_po divider at 0.35 vdd
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.35 l=139.1
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.35 l=74.9

* mixer as source
* Per side, a res_high_po divider of vdd (3 kohm over 1.5 kohm): 1 kohm at
* vdd/3. The 1 kohm is four times the LNA output plus switch resistance
* (about 250 ohm), since each switch connects 25% of the time, and vdd/3 is
* the shared node's level.
xrtp vdd sp 0 sky130_fd_pr__res_high_po w=5.73 l=51.6
xrbp sp 0 0 sky130_fd_pr__res_high_po w=5.73 l=25.2
xrtn vdd sn 0 sky130_fd_pr__res_high_po w=5.73 l=51.6
xrbn sn 0 0 sky130_fd_pr__res_high_po w=5.73 l=25.2

* stage, opened at the op-amp outputs and at the CMFB output
* The same subcircuits as bb_stage and bb_opamp: network, op-amp core and CMFB.
* xp, xn and cmx are the driving sides of the breaks, yp, yn and cmy the
* loaded sides.
xnet sp sn sump sumn yp yn 0 bb_network
xcore sump sumn xp xn cmy vbp ib vdd 0 bb_opamp_core
xcmfb yp yn vcm cmx vbp vdd 0 bb_cmfb

* next stage, virtual ground at vcm as in the chain
vvg vg 0 {0.35*vdd}
xloadp yp vg 0 next_stage
xloadn yn vg 0 next_stage

* probes
* The n side probes are turned round, so equal AC magnitudes inject a pure
* difference and the common mode stays at rest.
vpp yp xp dc 0 ac 0
vpn xn yn dc 0 ac 0
ipp 0 xp dc 0 ac 0
ipn xn 0 dc 0 ac 0
vpc cmy cmx dc 0 ac 0
ipc 0 cmx dc 0 ac 0

.control
save xp xn yp yn cmx cmy i(vpp) i(vpn) i(vpc) sump sumn

* differential, voltage injection
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
ac dec 40 1k 10g
set dv = $curplot
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0

* differential, current injection
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
ac dec 40 1k 10g
set di = $curplot
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0

* common mode, voltage injection
alter @vpc[acmag] = 1
ac dec 40 1k 10g
set cv = $curplot
alter @vpc[acmag] = 0

* common mode, current injection
alter @ipc[acmag] = 1
ac dec 40 1k 10g
set ci = $curplot

* Middlebrook's combination T = (Tv Ti - 1)/(Tv + Ti + 2)
* Tv is the returned over the sent voltage, Ti the returned over the sent
* current, both with the sign of negative feedback.
let tv = -({$dv}.v(xp) - {$dv}.v(xn))/({$dv}.v(yp) - {$dv}.v(yn))
let iload = -{$di}.i(vpp) - {$di}.i(vpn)
let ti = -(iload - 2)/iload
let tdiff = (tv*ti - 1)/(tv + ti + 2)
let tmag = abs(tdiff)
let tph = cph(tdiff)*180/pi

let tvc = -{$cv}.v(cmx)/{$cv}.v(cmy)
let iloadc = -{$ci}.i(vpc)
let tic = -(iloadc - 1)/iloadc
let tcm = (tvc*tic - 1)/(tvc + tic + 2)
let cmag = abs(tcm)
let cph_deg = cph(tcm)*180/pi

meas ac loop_dc find tmag at=10k
meas ac ugf when tmag=1 cross=last
meas ac ph_ugf find tph when tmag=1 cross=last
meas ac cm_loop_dc find cmag at=10k
meas ac cm_ugf when cmag=1 cross=last
meas ac cm_ph_ugf find cph_deg when cmag=1 cross=last

let loop_dc_db = db(loop_dc)
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
let cm_loop_dc_db = db(cm_loop_dc)
let cm_ugf_mhz = cm_ugf/1e6
let cm_pm_deg = 180 + cm_ph_ugf
echo "loop_dc_db = $&loop_dc_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_loop_dc_db = $&cm_loop_dc_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
