* rxfe top level
.subckt rxfe vdd vss rfp rfn lo0 lo90 lo180 lo270 iref tm hold0 hold90 hold180 hold270
+ sel0 sel1 atest outip outin outqp outqn ftune0 ftune1 ftune2 ftune3 ftune4 ftune5
+ ifip ifin ifqp ifqn
xbias iref ilna ibb_i ibb_q icf vcm vdd vss bias

xpre0 lo0 hold0 tm d0 vdd vss lo_predriver
xpre90 lo90 hold90 tm d90 vdd vss lo_predriver
xpre180 lo180 hold180 tm d180 vdd vss lo_predriver
xpre270 lo270 hold270 tm d270 vdd vss lo_predriver

xcore rfp rfn ilna vbias vcm_lna d0 d90 d180 d270 bip bin bqp bqn vdd vss rxcore

xbbi bip bin outip outin vcm ibb_i vdd vss bb_stage
xbbq bqp bqn outqp outqn vcm ibb_q vdd vss bb_stage

xmux sel0 sel1 vbias vcm_lna atest vdd vss amux

xfilt outip outin outqp outqn ifip ifin ifqp ifqn vcm icf
+ ftune0 ftune1 ftune2 ftune3 ftune4 ftune5 vdd vss cfilter
.ends rxfe

* The same receiver without the channel filter, for the block benches that load the
* first stage with the filter's input stand-in and so run without six op-amps.
.subckt rxfe_core vdd vss rfp rfn lo0 lo90 lo180 lo270 iref tm hold0 hold90 hold180 hold270
+ sel0 sel1 atest outip outin outqp outqn
xbias iref ilna ibb_i ibb_q icf vcm vdd vss bias

xpre0 lo0 hold0 tm d0 vdd vss lo_predriver
xpre90 lo90 hold90 tm d90 vdd vss lo_predriver
xpre180 lo180 hold180 tm d180 vdd vss lo_predriver
xpre270 lo270 hold270 tm d270 vdd vss lo_predriver

xcore rfp rfn ilna vbias vcm_lna d0 d90 d180 d270 bip bin bqp bqn vdd vss rxcore

xbbi bip bin outip outin vcm ibb_i vdd vss bb_stage
xbbq bqp bqn outqp outqn vcm ibb_q vdd vss bb_stage

xmux sel0 sel1 vbias vcm_lna atest vdd vss amux
.ends rxfe_core
