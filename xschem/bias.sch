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
C {opin.sym} -400 -320 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M6 l=4u w=48u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l21 lab=ib_clk}
C {lab_pin.sym} 980 300 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l24 lab=vdd}
T {8 units give 200 uA for 8 unit diodes} 1050 290 0 0 0.2 0.2 {}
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
