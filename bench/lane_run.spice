* LANE RUN
* The dynamic nodes of the demultiplexer float at the operating point, where KLU finds the matrix
* singular and gmin stepping takes about 2,900 iterations. A 1 Gohm shunt on every node leaks at
* most about 1 nA, which moves a held node by a few mV over its 3.5 ns, and the operating point
* then converges in about 230 iterations.
.option rshunt=1e9
.control
tran 10p 84n 0 40p
let pad = v(padp) - v(padn)
let smp = v(xlane.smp) - v(xlane.smn)
let ctle = v(xlane.ctp) - v(xlane.ctn)
let vdie = v(vdie)
let ilane = i(vlane)
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt pad smp ctle vdie ilane d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck250
wrdata code_wave.txt ck250 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 si sq
.endc

