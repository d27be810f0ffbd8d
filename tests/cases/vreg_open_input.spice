* cells
.subckt other a b
XM2 a sense b b sg13_lv_nmos w=1u l=1u
.ends
.subckt vreg_clk vref vclk ibias vdd vss
XM1 gate vref tail vss sg13_lv_nmos w=20u l=0.5u ng=1 m=8
XM2 mirror sense tail vss sg13_lv_nmos w=20u l=0.5u ng=1 m=8
XR1 vclk sense vss rhigh w=1u l=70u m=1 b=0
.ends
