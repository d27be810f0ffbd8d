.subckt vreg_clk vref vclk ibias vdd vss
XM1 gate sense tail vss sg13_lv_nmos w=20u l=0.5u ng=1 m=8
XM2 mirror sense tail vss sg13_lv_nmos w=20u l=0.5u ng=1 m=8
.ends
