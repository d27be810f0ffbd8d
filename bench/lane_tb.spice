* CONTROL DECODE
* A deck at a fixed code holds the lines at code. The lane bench sets code_replay=1 after this
* file and places its own sources, which replay rx_logic's lines after lock on the lane's ck250.
.param code_replay=0
.param quadrant={floor(code/16)}
.param position={code - 16*quadrant}
.param n_high={(quadrant == 0 || quadrant == 2) ? position : 16 - position}

* TRANSMITTER AND CHANNEL
* The deck places the channel, xchannel from txo_p and txo_n to ch_p and ch_n.
* The sources rest at their differential midpoint for the operating point, so the
* coupling capacitors start empty and the first bit adds no offset.
xtx tx_p tx_n prbs_tx
rtxp tx_p txo_p 50
rtxn tx_n txo_n 50
ctxp txo_p 0 200f
ctxn txo_n 0 200f
cacp ch_p padp 100n
cacn ch_n padn 100n
cpadp padp 0 200f
cpadn padn 0 200f

* CLOCKS
xclock_source ckip ckin ckqp ckqn quadrature_clock

* SUPPLY AND AGGRESSOR
vsupply vdd_board 0 {vdd}
rpackage vdd_board vdd_package 50m
lpackage vdd_package vdie 1n
* The aggressor's current is copied onto the die supply through a 1 ohm sense resistor, so
* aggressor=0 turns it off for the quiet run.
.param aggressor=1
xaggressor aggressor_sense 0 prbs_aggressor
raggressor aggressor_sense 0 1
baggressor vdie 0 i = -{aggressor}*v(aggressor_sense)
vlane vdie vdd_lane 0
vio vdd_io 0 {vdd}

* REFERENCE AND CONTROLS
iref vdd_board iref 50u
rref iref 0 1meg
vrst rst_s 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_s rst_n 1k
vlong long_s 0 dc {setting_long*vdd}
rlong long_s long 1k
rt1 t1 t1_s 1k
rt2 t2 t2_s 1k
rt3 t3 t3_s 1k
rt4 t4 t4_s 1k
rt5 t5 t5_s 1k
rt6 t6 t6_s 1k
rt7 t7 t7_s 1k
rt8 t8 t8_s 1k
rt9 t9 t9_s 1k
rt10 t10 t10_s 1k
rt11 t11 t11_s 1k
rt12 t12 t12_s 1k
rt13 t13 t13_s 1k
rt14 t14 t14_s 1k
rt15 t15 t15_s 1k
rt16 t16 t16_s 1k
rsi si_s si 1k
rsq sq_s sq 1k
.if (code_replay == 1)
* The deck places vt1 to vt16, vsi and vsq itself, as PWL sources from bench/code_trace.py.
.else
vt1 t1_s 0 dc {(n_high >= 1) ? vdd : 0}
vt2 t2_s 0 dc {(n_high >= 2) ? vdd : 0}
vt3 t3_s 0 dc {(n_high >= 3) ? vdd : 0}
vt4 t4_s 0 dc {(n_high >= 4) ? vdd : 0}
vt5 t5_s 0 dc {(n_high >= 5) ? vdd : 0}
vt6 t6_s 0 dc {(n_high >= 6) ? vdd : 0}
vt7 t7_s 0 dc {(n_high >= 7) ? vdd : 0}
vt8 t8_s 0 dc {(n_high >= 8) ? vdd : 0}
vt9 t9_s 0 dc {(n_high >= 9) ? vdd : 0}
vt10 t10_s 0 dc {(n_high >= 10) ? vdd : 0}
vt11 t11_s 0 dc {(n_high >= 11) ? vdd : 0}
vt12 t12_s 0 dc {(n_high >= 12) ? vdd : 0}
vt13 t13_s 0 dc {(n_high >= 13) ? vdd : 0}
vt14 t14_s 0 dc {(n_high >= 14) ? vdd : 0}
vt15 t15_s 0 dc {(n_high >= 15) ? vdd : 0}
vt16 t16_s 0 dc {(n_high >= 16) ? vdd : 0}
vsi si_s 0 dc {(quadrant == 1 || quadrant == 2) ? vdd : 0}
vsq sq_s 0 dc {(quadrant >= 2) ? vdd : 0}
.endif

* LANE
xlane padp padn ckip ckin ckqp ckqn iref rst_n long t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck250 vdd_lane 0 rx_lane

* LOGIC INPUTS
xload_d0 load_d0 d0 vdd_io 0 sg13g2_inv_1
xload_d1 load_d1 d1 vdd_io 0 sg13g2_inv_1
xload_d2 load_d2 d2 vdd_io 0 sg13g2_inv_1
xload_d3 load_d3 d3 vdd_io 0 sg13g2_inv_1
xload_d4 load_d4 d4 vdd_io 0 sg13g2_inv_1
xload_d5 load_d5 d5 vdd_io 0 sg13g2_inv_1
xload_d6 load_d6 d6 vdd_io 0 sg13g2_inv_1
xload_d7 load_d7 d7 vdd_io 0 sg13g2_inv_1
xload_e0 load_e0 e0 vdd_io 0 sg13g2_inv_1
xload_e1 load_e1 e1 vdd_io 0 sg13g2_inv_1
xload_e2 load_e2 e2 vdd_io 0 sg13g2_inv_1
xload_e3 load_e3 e3 vdd_io 0 sg13g2_inv_1
xload_e4 load_e4 e4 vdd_io 0 sg13g2_inv_1
xload_e5 load_e5 e5 vdd_io 0 sg13g2_inv_1
xload_e6 load_e6 e6 vdd_io 0 sg13g2_inv_1
xload_e7 load_e7 e7 vdd_io 0 sg13g2_inv_1
xload_ck250 load_ck250 ck250 vdd_io 0 sg13g2_inv_1
