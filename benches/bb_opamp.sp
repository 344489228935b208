bb_opamp block testbench: open-loop gain, GBW, input range, stage gain
.include fixture.spice
.include ../cells/bb_stage.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bias current, made as in the chain: 1.2 V over res_high_po, mirrored
vref ref 0 1.2
vsense ref rs 0
xrref rs 0 0 sky130_fd_pr__res_high_po w=0.69 l=129
fbias1 vdd ib1 vsense 1
fbias2 vdd ib2 vsense 1

* vcm from a res_high_po divider at 0.35 vdd
xrvt vdd vcm 0 sky130_fd_pr__res_high_po w=0.35 l=139.1
xrvb vcm 0 0 sky130_fd_pr__res_high_po w=0.35 l=74.9

* next stage on both the stage and the open-loop op-amp, as in the chain
xloads op on outp outn 0 next_stage_loads

* stage with the mixer as source
* Each side is an EMF at vdd/3 through 1 kohm (four times the LNA output
* plus switch resistance, for the 25% duty cycle).
vsp ep 0 dc {vdd/3} ac 0.5
vsn en 0 dc {vdd/3} ac 0.5 180
xrsp ep sp 0 sky130_fd_pr__res_high_po w=5.73 l=16.3
xrsn en sn 0 sky130_fd_pr__res_high_po w=5.73 l=16.3
xst sp sn op on vcm ib1 vdd 0 bb_stage

* op-amp open loop
* The same network and load as the stage, but the summing nodes float and the
* op-amp inputs are driven directly. A slow integrator on the output
* difference holds the DC operating point (crossover near 10 Hz). The input
* common mode follows the stage's own summing nodes, plus an offset swept for
* the input range.
xamp ip in outp outn vcm ib2 vdda 0 bb_opamp
xnet nsp nsn nump numn outp outn 0 bb_network
xrnp nsp ep0 0 sky130_fd_pr__res_high_po w=5.73 l=16.3
xrnn nsn ep0 0 sky130_fd_pr__res_high_po w=5.73 l=16.3
vep0 ep0 0 {vdd/3}

gservo srv 0 outp outn 1u
cservo srv 0 10u
* A DC path on the integrator node keeps the operating point of each sweep
* step from landing on a singular matrix.
rservo srv 0 1g
vshift shift 0 0
vdiff vd 0 dc 0 ac 1
bip ip 0 v = 0.5*(v(xst.sump)+v(xst.sumn)) + v(shift) + 0.5*v(srv) + 0.5*v(vd)
bin in 0 v = 0.5*(v(xst.sump)+v(xst.sumn)) + v(shift) - 0.5*v(srv) - 0.5*v(vd)

.control
save outp outn ip in op on sp sn vcm xst.sump xst.sumn i(vdda) srv vdd

* operating point
op
set opplot = $curplot
let idd_opamp_ma = -i(vdda)*1000
let vicm_v = 0.5*(v(xst.sump)+v(xst.sumn))
let vocm_v = 0.5*(v(op)+v(on))
let vcm_v = v(vcm)
let stage_in_cm_v = 0.5*(v(sp)+v(sn))
let ol_out_cm_v = 0.5*(v(outp)+v(outn))
echo "idd_opamp_ma = $&idd_opamp_ma"
echo "vicm_v = $&vicm_v"
echo "vocm_v = $&vocm_v"
echo "vcm_v = $&vcm_v"
echo "stage_in_cm_v = $&stage_in_cm_v"
echo "ol_out_cm_v = $&ol_out_cm_v"

* open loop and stage gain
ac dec 40 100 10g
set acplot = $curplot
let hmag = abs(v(outp) - v(outn))
let hph = cph(v(outp) - v(outn))*180/pi
let hstm = abs(v(op) - v(on))
meas ac dc_gain_lin find hmag at=1k
meas ac gbw_hz when hmag=1 cross=last
meas ac ph_ugf find hph when hmag=1 cross=last
meas ac stage_gain_lin find hstm at=6e6
meas ac stage_gain_lf find hstm at=100k
let stage_3db = stage_gain_lf/sqrt(2)
meas ac stage_bw_hz when hstm=stage_3db fall=1
let dc_gain_db = db(dc_gain_lin)
let gbw_mhz = gbw_hz/1e6
let ol_pm_deg = 180 + ph_ugf
let stage_gain_db = db(stage_gain_lin)
let stage_gain_100k_db = db(stage_gain_lf)
let stage_bw_mhz = stage_bw_hz/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ol_pm_deg = $&ol_pm_deg"
echo "stage_gain_db = $&stage_gain_db"
echo "stage_gain_100k_db = $&stage_gain_100k_db"
echo "stage_bw_mhz = $&stage_bw_mhz"

* input common-mode range
* Differential gain at 1 kHz against the input common mode, from 0 to vdd in
* 10 mV steps. The range is where it stays within 3 dB of the gain at the
* stage's own input common mode. Results collect in a scratch plot.
set curplot = new
set scratch = $curplot
let vicm = {$opplot}.vicm_v
let gnom = {$acplot}.dc_gain_lin
let vstep = 0.01
let nsteps = floor({$opplot}.v(vdd)/vstep)
let glist = vector(nsteps+1)
let vlist = vector(nsteps+1)
let k = 0
while k <= nsteps
  let vtarget = k*vstep - vicm
  alter vshift dc = $&vtarget
  ac lin 1 1k 1k
  set sweepplot = $curplot
  setplot $scratch
  let glist[k] = abs({$sweepplot}.v(outp) - {$sweepplot}.v(outn))
  let vlist[k] = k*vstep
  destroy $sweepplot
  let k = k + 1
end
let icmr_low_v = -1
let icmr_high_v = -1
let knom = floor(vicm/vstep + 0.5)
let k = knom
while k >= 0
  if glist[k] < gnom/sqrt(2)
    break
  end
  let icmr_low_v = vlist[k]
  let k = k - 1
end
let k = knom
while k <= nsteps
  if glist[k] < gnom/sqrt(2)
    break
  end
  let icmr_high_v = vlist[k]
  let k = k + 1
end
let icmr_margin_mv = (icmr_high_v - vicm)*1000
echo "icmr_low_v = $&icmr_low_v"
echo "icmr_high_v = $&icmr_high_v"
echo "icmr_margin_mv = $&icmr_margin_mv"
.endc
.end
