* LANE RUN
.control
tran 10p 84n 0 25p
let pad = v(padp) - v(padn)
let smp = v(xlane.smp) - v(xlane.smn)
let vdie = v(vdie)
let ilane = i(vlane)
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt pad smp vdie ilane d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck250
.endc

