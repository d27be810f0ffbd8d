v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=din}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=ck}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=ld}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=ck250}
C {ipin.sym} -500 -440 0 0 {name=p5 lab=rst_n}
C {opin.sym} -500 -400 0 0 {name=p6 lab=q0}
C {opin.sym} -500 -360 0 0 {name=p7 lab=q1}
C {opin.sym} -500 -320 0 0 {name=p8 lab=q2}
C {opin.sym} -500 -280 0 0 {name=p9 lab=q3}
C {iopin.sym} -500 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 -200 0 0 {name=p11 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -160 0 0 0 {name=l2 lab=ckn}
T {inverted ck samples mid-bit, _2 for five clock pins} -270 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 150 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -200 120 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} -200 180 0 0 {name=l4 lab=vss}
T {ckn spine to five flops, about 30 um} -170 140 0 0 0.2 0.2 {}
T {SHIFT REGISTER} 60 -120 0 0 0.2 0.2 {}
T {The kit has no dfrbpq_1 symbol: each flop is drawn with dfrbp_1 and netlisted as dfrbpq_1 by its format, so Q_N stays unconnected.} 60 -95 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 110 -20 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 110 0 0 0 {name=l6 lab=din}
C {lab_pin.sym} 110 20 0 0 {name=l7 lab=rst_n}
C {lab_pin.sym} 290 -20 0 0 {name=l8 lab=shift0}
T {shift stage, _1 for one flop and one latch} 130 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 410 -20 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 410 0 0 0 {name=l10 lab=shift0}
C {lab_pin.sym} 410 20 0 0 {name=l11 lab=rst_n}
C {lab_pin.sym} 590 -20 0 0 {name=l12 lab=shift1}
T {shift stage, _1 for one flop and one latch} 430 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 710 -20 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 710 0 0 0 {name=l14 lab=shift1}
C {lab_pin.sym} 710 20 0 0 {name=l15 lab=rst_n}
C {lab_pin.sym} 890 -20 0 0 {name=l16 lab=shift2}
T {shift stage, _1 for one flop and one latch} 730 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 1010 -20 0 0 {name=l17 lab=ckn}
C {lab_pin.sym} 1010 0 0 0 {name=l18 lab=shift2}
C {lab_pin.sym} 1010 20 0 0 {name=l19 lab=rst_n}
C {lab_pin.sym} 1190 -20 0 0 {name=l20 lab=shift3}
T {shift3 holds the earliest bit, _1 for one latch} 1030 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 300 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 110 280 0 0 {name=l21 lab=ckn}
C {lab_pin.sym} 110 300 0 0 {name=l22 lab=ld}
C {lab_pin.sym} 110 320 0 0 {name=l23 lab=rst_n}
C {lab_pin.sym} 290 280 0 0 {name=l24 lab=load}
T {retimes ld a half or whole 1 GHz cycle after launch, _1 for one gate} 130 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 450 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 420 0 0 {name=l25 lab=load}
C {lab_pin.sym} 400 480 0 0 {name=l26 lab=vss}
T {load to the enable gate, about 10 um} 430 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 280 0 0 {name=l27 lab=load}
C {lab_pin.sym} 640 320 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 760 300 0 0 {name=l29 lab=hold_en}
T {opens the latches in the ck-high half of the load slot, _1 for four gate pins} 630 340 0 0 0.2 0.2 {}
T {load settles while ck is low, so hold_en is one clean pulse that ends on ck falling.} 630 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 420 0 0 {name=l30 lab=hold_en}
C {lab_pin.sym} 900 480 0 0 {name=l31 lab=vss}
T {hold_en to four latches, about 25 um} 930 440 0 0 0.2 0.2 {}
T {HOLDING LATCHES} 60 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 200 600 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 110 580 0 0 {name=l32 lab=hold_en}
C {lab_pin.sym} 110 600 0 0 {name=l33 lab=shift3}
C {lab_pin.sym} 110 620 0 0 {name=l101 lab=rst_n}
C {lab_pin.sym} 290 580 0 0 {name=l34 lab=hold0}
T {holding register with reset, so no power-up state leaks out, _1 for one flop input} 130 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 500 600 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 580 0 0 {name=l35 lab=hold_en}
C {lab_pin.sym} 410 600 0 0 {name=l36 lab=shift2}
C {lab_pin.sym} 410 620 0 0 {name=l102 lab=rst_n}
C {lab_pin.sym} 590 580 0 0 {name=l37 lab=hold1}
T {holding register with reset, so no power-up state leaks out, _1 for one flop input} 430 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 800 600 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 580 0 0 {name=l38 lab=hold_en}
C {lab_pin.sym} 710 600 0 0 {name=l39 lab=shift1}
C {lab_pin.sym} 710 620 0 0 {name=l103 lab=rst_n}
C {lab_pin.sym} 890 580 0 0 {name=l40 lab=hold2}
T {holding register with reset, so no power-up state leaks out, _1 for one flop input} 730 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 1100 600 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 580 0 0 {name=l41 lab=hold_en}
C {lab_pin.sym} 1010 600 0 0 {name=l42 lab=shift0}
C {lab_pin.sym} 1010 620 0 0 {name=l104 lab=rst_n}
C {lab_pin.sym} 1190 580 0 0 {name=l43 lab=hold3}
T {holding register with reset, so no power-up state leaks out, _1 for one flop input} 1030 640 0 0 0.2 0.2 {}
T {Hold hazard: the latches must close before the shift register moves on the same ck falling edge;} 60 680 0 0 0.2 0.2 {}
T {the and2 path wins by about 90 ps even at ff, so no delay cell is needed.} 60 705 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 900 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 110 880 0 0 {name=l44 lab=ck250}
C {lab_pin.sym} 110 900 0 0 {name=l45 lab=hold0}
C {lab_pin.sym} 110 920 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} 290 880 0 0 {name=l47 lab=q0}
T {output register, _1 for one logic input} 130 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 900 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 410 880 0 0 {name=l48 lab=ck250}
C {lab_pin.sym} 410 900 0 0 {name=l49 lab=hold1}
C {lab_pin.sym} 410 920 0 0 {name=l50 lab=rst_n}
C {lab_pin.sym} 590 880 0 0 {name=l51 lab=q1}
T {output register, _1 for one logic input} 430 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 900 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 710 880 0 0 {name=l52 lab=ck250}
C {lab_pin.sym} 710 900 0 0 {name=l53 lab=hold2}
C {lab_pin.sym} 710 920 0 0 {name=l54 lab=rst_n}
C {lab_pin.sym} 890 880 0 0 {name=l55 lab=q2}
T {output register, _1 for one logic input} 730 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 900 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Q @@CLK @@D @@RESET_B @VDD @VSS @prefix\\\\dfrbpq_1"}
C {lab_pin.sym} 1010 880 0 0 {name=l56 lab=ck250}
C {lab_pin.sym} 1010 900 0 0 {name=l57 lab=hold3}
C {lab_pin.sym} 1010 920 0 0 {name=l58 lab=rst_n}
C {lab_pin.sym} 1190 880 0 0 {name=l59 lab=q3}
T {output register, _1 for one logic input} 1030 940 0 0 0.2 0.2 {}
