v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {opin.sym} -400 -560 0 0 {name=p2 lab=ib_ctle}
C {opin.sym} -400 -520 0 0 {name=p3 lab=ib_la}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ib_clk}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ib_pi}
C {opin.sym} -400 -400 0 0 {name=p6 lab=ib_smp}
C {opin.sym} -400 -360 0 0 {name=p7 lab=ib_c2c}
C {opin.sym} -400 -320 0 0 {name=p8 lab=ib_reg}
C {opin.sym} -400 -280 0 0 {name=p9 lab=vcm}
C {opin.sym} -400 -240 0 0 {name=p10 lab=vref}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {iref diode, l=2u because short devices lost 8% to Vds mismatch with M2 at ff} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {copies iref 1:1 into the pMOS reference} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=4u w=48u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {two pMOS units of 25 uA, wide for 0.2 V Vdsat, l=4u for output resistance} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M4 l=4u w=48u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l13 lab=ib_ctle}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 420 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=vdd}
T {2 units give 50 uA for 2 unit diodes} 450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M5 l=4u w=48u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 0 {name=l17 lab=ib_la}
C {lab_pin.sym} 680 300 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 720 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 720 300 0 0 {name=l20 lab=vdd}
T {4 units give 100 uA for 4 unit diodes} 750 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M6 l=4u w=48u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l21 lab=ib_clk}
C {lab_pin.sym} 980 300 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l24 lab=vdd}
T {12 units give 300 uA for the unit diodes of the twelve clk_buf} 1050 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M7 l=4u w=48u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l25 lab=ib_pi}
C {lab_pin.sym} 1280 300 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 1320 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1320 300 0 0 {name=l28 lab=vdd}
T {2 units give 50 uA for 2 unit diodes} 1350 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M8 l=4u w=48u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l29 lab=ib_smp}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 1620 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=vdd}
T {8 units give 200 uA for 8 unit diodes} 1650 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=M9 l=4u w=48u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l33 lab=ib_c2c}
C {lab_pin.sym} 1880 300 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 1920 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1920 300 0 0 {name=l36 lab=vdd}
T {6 units give 150 uA for 6 unit diodes} 1950 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l37 lab=ib_ctle}
C {lab_pin.sym} 400 630 0 0 {name=l38 lab=vss}
T {route to the cells, about 100 um} 430 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l39 lab=ib_la}
C {lab_pin.sym} 700 630 0 0 {name=l40 lab=vss}
T {route to the cells, about 100 um} 730 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l41 lab=ib_clk}
C {lab_pin.sym} 1000 630 0 0 {name=l42 lab=vss}
T {route to the cells, about 100 um} 1030 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l43 lab=ib_pi}
C {lab_pin.sym} 1300 630 0 0 {name=l44 lab=vss}
T {route to the cells, about 100 um} 1330 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l45 lab=ib_smp}
C {lab_pin.sym} 1600 630 0 0 {name=l46 lab=vss}
T {route to the cells, about 100 um} 1630 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 600 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l47 lab=ib_c2c}
C {lab_pin.sym} 1900 630 0 0 {name=l48 lab=vss}
T {route to the cells, about 100 um} 1930 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 200 530 0 0 {name=l50 lab=vss}
T {filters the pin, 0.15 pF} 230 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2400 30 0 0 {name=l52 lab=vcm_t1}
T {1.2 kohm unit, three above vcm} 2430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R2 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 70 0 0 {name=l53 lab=vcm_t1}
C {lab_pin.sym} 2400 130 0 0 {name=l54 lab=vcm_t2}
T {1.2 kohm unit, three above vcm} 2430 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R3 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l55 lab=vcm_t2}
C {lab_pin.sym} 2400 230 0 0 {name=l56 lab=vcm}
T {1.2 kohm unit, three above vcm} 2430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=R4 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 2700 30 0 0 {name=l58 lab=vcm_b1}
T {1.2 kohm unit, seven below give 0.7 vdd from 2.5 kohm at 100 uA} 2730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 100 0 0 {name=R5 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 70 0 0 {name=l59 lab=vcm_b1}
C {lab_pin.sym} 2700 130 0 0 {name=l60 lab=vcm_b2}
T {1.2 kohm unit, seven below give 0.7 vdd from 2.5 kohm at 100 uA} 2730 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 200 0 0 {name=R6 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 170 0 0 {name=l61 lab=vcm_b2}
C {lab_pin.sym} 2700 230 0 0 {name=l62 lab=vcm_b3}
T {1.2 kohm unit, seven below give 0.7 vdd from 2.5 kohm at 100 uA} 2730 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 300 0 0 {name=R7 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 270 0 0 {name=l63 lab=vcm_b3}
C {lab_pin.sym} 2700 330 0 0 {name=l64 lab=vcm_b4}
T {1.2 kohm unit, seven below give 0.7 vdd from 2.5 kohm at 100 uA} 2730 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 400 0 0 {name=R8 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 370 0 0 {name=l65 lab=vcm_b4}
C {lab_pin.sym} 2700 430 0 0 {name=l66 lab=vcm_b5}
T {1.2 kohm unit, seven below give 0.7 vdd from 2.5 kohm at 100 uA} 2730 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 500 0 0 {name=R9 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 470 0 0 {name=l67 lab=vcm_b5}
C {lab_pin.sym} 2700 530 0 0 {name=l68 lab=vcm_b6}
T {1.2 kohm unit, seven below give 0.7 vdd from 2.5 kohm at 100 uA} 2730 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 600 0 0 {name=R10 w=1e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 570 0 0 {name=l69 lab=vcm_b6}
C {lab_pin.sym} 2700 630 0 0 {name=l70 lab=vss}
T {1.2 kohm unit, seven below give 0.7 vdd from 2.5 kohm at 100 uA} 2730 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=C8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 2400 530 0 0 {name=l72 lab=vss}
T {local decoupling of vcm, 0.6 pF} 2430 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=M10 l=4u w=48u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2180 300 0 0 {name=l102 lab=pgate}
C {lab_pin.sym} 2220 330 0 0 {name=l103 lab=ib_reg}
C {lab_pin.sym} 2220 300 0 0 {name=l104 lab=vdd}
T {2 units give 50 uA for the regulator's bias diode} 2250 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 600 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l105 lab=ib_reg}
C {lab_pin.sym} 2200 630 0 0 {name=l106 lab=vss}
T {route to the cell, about 100 um} 2230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=M11 l=2u w=96u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3080 0 0 0 {name=l108 lab=ref_pgate}
C {lab_pin.sym} 3120 30 0 0 {name=l109 lab=ref_top}
C {lab_pin.sym} 3120 0 0 0 {name=l110 lab=vdd}
T {twice M14, 50 uA into the replica. Weak inversion keeps it saturated with 0.2 V across it at the ss trough, so vref does not follow vdd} 3150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 200 0 0 {name=R11 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 170 0 0 {name=l111 lab=ref_top}
C {lab_pin.sym} 3100 230 0 0 {name=l112 lab=ref_1}
T {replica of a pi_slice load, 32 units of its 240 ohm rppd: 50 uA less the divider's 3 uA drops what half of its 3 mA tail drops, at every resistor corner} 3130 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 300 0 0 {name=R12 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 270 0 0 {name=l113 lab=ref_1}
C {lab_pin.sym} 3100 330 0 0 {name=l114 lab=ref_2}
C {sg13g2_pr/rppd.sym} 3100 400 0 0 {name=R13 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 370 0 0 {name=l115 lab=ref_2}
C {lab_pin.sym} 3100 430 0 0 {name=l116 lab=ref_3}
C {sg13g2_pr/rppd.sym} 3100 500 0 0 {name=R14 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 470 0 0 {name=l117 lab=ref_3}
C {lab_pin.sym} 3100 530 0 0 {name=l118 lab=ref_4}
C {sg13g2_pr/rppd.sym} 3100 600 0 0 {name=R15 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l119 lab=ref_4}
C {lab_pin.sym} 3100 630 0 0 {name=l120 lab=ref_5}
C {sg13g2_pr/rppd.sym} 3100 700 0 0 {name=R16 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 670 0 0 {name=l121 lab=ref_5}
C {lab_pin.sym} 3100 730 0 0 {name=l122 lab=ref_6}
C {sg13g2_pr/rppd.sym} 3100 800 0 0 {name=R17 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 770 0 0 {name=l123 lab=ref_6}
C {lab_pin.sym} 3100 830 0 0 {name=l124 lab=ref_7}
C {sg13g2_pr/rppd.sym} 3100 900 0 0 {name=R18 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3100 870 0 0 {name=l125 lab=ref_7}
C {lab_pin.sym} 3100 930 0 0 {name=l126 lab=ref_8}
C {sg13g2_pr/rppd.sym} 3400 200 0 0 {name=R19 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 170 0 0 {name=l127 lab=ref_8}
C {lab_pin.sym} 3400 230 0 0 {name=l128 lab=ref_9}
C {sg13g2_pr/rppd.sym} 3400 300 0 0 {name=R20 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 270 0 0 {name=l129 lab=ref_9}
C {lab_pin.sym} 3400 330 0 0 {name=l130 lab=ref_10}
C {sg13g2_pr/rppd.sym} 3400 400 0 0 {name=R21 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 370 0 0 {name=l131 lab=ref_10}
C {lab_pin.sym} 3400 430 0 0 {name=l132 lab=ref_11}
C {sg13g2_pr/rppd.sym} 3400 500 0 0 {name=R22 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 470 0 0 {name=l133 lab=ref_11}
C {lab_pin.sym} 3400 530 0 0 {name=l134 lab=ref_12}
C {sg13g2_pr/rppd.sym} 3400 600 0 0 {name=R23 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 570 0 0 {name=l135 lab=ref_12}
C {lab_pin.sym} 3400 630 0 0 {name=l136 lab=ref_13}
C {sg13g2_pr/rppd.sym} 3400 700 0 0 {name=R24 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 670 0 0 {name=l137 lab=ref_13}
C {lab_pin.sym} 3400 730 0 0 {name=l138 lab=ref_14}
C {sg13g2_pr/rppd.sym} 3400 800 0 0 {name=R25 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 770 0 0 {name=l139 lab=ref_14}
C {lab_pin.sym} 3400 830 0 0 {name=l140 lab=ref_15}
C {sg13g2_pr/rppd.sym} 3400 900 0 0 {name=R26 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3400 870 0 0 {name=l141 lab=ref_15}
C {lab_pin.sym} 3400 930 0 0 {name=l142 lab=ref_16}
C {sg13g2_pr/rppd.sym} 3700 200 0 0 {name=R27 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 170 0 0 {name=l143 lab=ref_16}
C {lab_pin.sym} 3700 230 0 0 {name=l144 lab=ref_17}
C {sg13g2_pr/rppd.sym} 3700 300 0 0 {name=R28 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 270 0 0 {name=l145 lab=ref_17}
C {lab_pin.sym} 3700 330 0 0 {name=l146 lab=ref_18}
C {sg13g2_pr/rppd.sym} 3700 400 0 0 {name=R29 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 370 0 0 {name=l147 lab=ref_18}
C {lab_pin.sym} 3700 430 0 0 {name=l148 lab=ref_19}
C {sg13g2_pr/rppd.sym} 3700 500 0 0 {name=R30 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 470 0 0 {name=l149 lab=ref_19}
C {lab_pin.sym} 3700 530 0 0 {name=l150 lab=ref_20}
C {sg13g2_pr/rppd.sym} 3700 600 0 0 {name=R31 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 570 0 0 {name=l151 lab=ref_20}
C {lab_pin.sym} 3700 630 0 0 {name=l152 lab=ref_21}
C {sg13g2_pr/rppd.sym} 3700 700 0 0 {name=R32 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 670 0 0 {name=l153 lab=ref_21}
C {lab_pin.sym} 3700 730 0 0 {name=l154 lab=ref_22}
C {sg13g2_pr/rppd.sym} 3700 800 0 0 {name=R33 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 770 0 0 {name=l155 lab=ref_22}
C {lab_pin.sym} 3700 830 0 0 {name=l156 lab=ref_23}
C {sg13g2_pr/rppd.sym} 3700 900 0 0 {name=R34 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 3700 870 0 0 {name=l157 lab=ref_23}
C {lab_pin.sym} 3700 930 0 0 {name=l158 lab=ref_24}
C {sg13g2_pr/rppd.sym} 4000 200 0 0 {name=R35 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 170 0 0 {name=l159 lab=ref_24}
C {lab_pin.sym} 4000 230 0 0 {name=l160 lab=ref_25}
C {sg13g2_pr/rppd.sym} 4000 300 0 0 {name=R36 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 270 0 0 {name=l161 lab=ref_25}
C {lab_pin.sym} 4000 330 0 0 {name=l162 lab=ref_26}
C {sg13g2_pr/rppd.sym} 4000 400 0 0 {name=R37 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l163 lab=ref_26}
C {lab_pin.sym} 4000 430 0 0 {name=l164 lab=ref_27}
C {sg13g2_pr/rppd.sym} 4000 500 0 0 {name=R38 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 470 0 0 {name=l165 lab=ref_27}
C {lab_pin.sym} 4000 530 0 0 {name=l166 lab=ref_28}
C {sg13g2_pr/rppd.sym} 4000 600 0 0 {name=R39 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 570 0 0 {name=l167 lab=ref_28}
C {lab_pin.sym} 4000 630 0 0 {name=l168 lab=ref_29}
C {sg13g2_pr/rppd.sym} 4000 700 0 0 {name=R40 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 670 0 0 {name=l169 lab=ref_29}
C {lab_pin.sym} 4000 730 0 0 {name=l170 lab=ref_30}
C {sg13g2_pr/rppd.sym} 4000 800 0 0 {name=R41 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 770 0 0 {name=l171 lab=ref_30}
C {lab_pin.sym} 4000 830 0 0 {name=l172 lab=ref_31}
C {sg13g2_pr/rppd.sym} 4000 900 0 0 {name=R42 model=rppd w=2u l=1.58u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4000 870 0 0 {name=l173 lab=ref_31}
C {lab_pin.sym} 4000 930 0 0 {name=l174 lab=ref_floor}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1100 0 0 {name=M12 l=1u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1070 0 0 {name=l175 lab=ref_floor}
C {lab_pin.sym} 3080 1100 0 0 {name=l176 lab=ref_floor}
C {lab_pin.sym} 3120 1130 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 3120 1100 0 0 {name=l178 lab=vss}
T {floor of about 0.6 V at ss, the slices' drain room over their mixer pairs and unit sources. Near the zero-temperature-coefficient density, so it holds from -20 to 100 C} 3150 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4400 0 0 0 {name=R43 model=rhigh w=1u l=70u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l179 lab=ref_top}
C {lab_pin.sym} 4400 30 0 0 {name=l180 lab=vref}
T {divider to 2/3, the unit and ratio of the sense divider in vreg_clk, so vclk settles at ref_top} 4430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4400 200 0 0 {name=R44 model=rhigh w=1u l=70u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4400 170 0 0 {name=l181 lab=vref}
C {lab_pin.sym} 4400 230 0 0 {name=l182 lab=vref_mid}
T {divider unit} 4430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4400 400 0 0 {name=R45 model=rhigh w=1u l=70u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 4400 370 0 0 {name=l183 lab=vref_mid}
C {lab_pin.sym} 4400 430 0 0 {name=l184 lab=vss}
T {divider unit} 4430 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4700 200 0 0 {name=C10 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 4700 170 0 0 {name=l185 lab=vref}
C {lab_pin.sym} 4700 230 0 0 {name=l186 lab=vss}
T {2.4 pF, filters vref below 1 MHz} 4730 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4700 500 0 0 {name=C11 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 4700 470 0 0 {name=l300 lab=ref_top}
C {lab_pin.sym} 4700 530 0 0 {name=l301 lab=vss}
T {9.6 pF against the drain junction of M11, which would carry vdd ripple into the reference} 4730 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=M13 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l302 lab=ref_pgate}
C {lab_pin.sym} 2780 -300 0 0 {name=l303 lab=iref}
C {lab_pin.sym} 2820 -270 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 2820 -300 0 0 {name=l305 lab=vss}
T {half of the iref diode, 25 uA} 2850 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=M14 l=2u w=96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -270 0 0 {name=l306 lab=ref_pgate}
C {lab_pin.sym} 3080 -300 0 0 {name=l307 lab=ref_pgate}
C {lab_pin.sym} 3120 -330 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 3120 -300 0 0 {name=l309 lab=vdd}
T {diode of the replica source, wide for a low source-gate voltage} 3150 -310 0 0 0.2 0.2 {}
