* rxfe top level
.subckt rxfe vdd vss rfp rfn lo0 lo90 lo180 lo270 iref tm hold0 hold90 hold180 hold270
+ sel0 sel1 atest outip outin outqp outqn
xbias iref ilna ibb_i ibb_q vcm vdd vss bias

xpre0 lo0 hold0 tm d0 vdd vss lo_predriver
xpre90 lo90 hold90 tm d90 vdd vss lo_predriver
xpre180 lo180 hold180 tm d180 vdd vss lo_predriver
xpre270 lo270 hold270 tm d270 vdd vss lo_predriver

xcore rfp rfn ilna vbias vcm_lna d0 d90 d180 d270 bip bin bqp bqn vdd vss rxcore

xbbi bip bin outip outin vcm ibb_i vdd vss bb_stage
xbbq bqp bqn outqp outqn vcm ibb_q vdd vss bb_stage

xmux sel0 sel1 vbias vcm_lna atest vdd vss amux
.ends rxfe
