v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -320 0 0 {name=p3 lab=out}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=ibias}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ampn}
T {1.66 kohm: 0.76 V swing at the 0.46 mA of the tail, low side stays above the tail} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=1e-6 l=6.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=ampp}
T {1.66 kohm: 0.76 V swing at the 0.46 mA of the tail, low side stays above the tail} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.25u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=ampn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {input pair: full steering at 0.3 Vppd, 0.25u for a low Vth} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.25u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=ampp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {input pair: full steering at 0.3 Vppd, 0.25u for a low Vth} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=19 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {tail: 19 units of 4u/0.5u, 0.46 mA; the wide unit's low Vdsat leaves room on the sampler's output common mode with vdd at the ripple trough} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {bias diode, 25 uA, as wide as a tail unit} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=firstp}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=ampn}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {first inverter: strong pMOS puts the trip near the 0.85 V middle of the CML swing} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l25 lab=firstp}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=ampn}
C {lab_pin.sym} 620 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vdd}
T {first inverter: strong pMOS puts the trip near the 0.85 V middle of the CML swing} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=firstn}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=ampp}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=vss}
T {first inverter: strong pMOS puts the trip near the 0.85 V middle of the CML swing} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l33 lab=firstn}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=ampp}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vdd}
T {first inverter: strong pMOS puts the trip near the 0.85 V middle of the CML swing} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=firstn}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=firstp}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
T {keeper: weak cross-coupled pair pulls both edges together for the duty cycle} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l41 lab=firstn}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=firstp}
C {lab_pin.sym} 320 570 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l44 lab=vdd}
T {keeper: weak cross-coupled pair pulls both edges together for the duty cycle} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=firstp}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=firstn}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vss}
T {keeper: weak cross-coupled pair pulls both edges together for the duty cycle} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l49 lab=firstp}
C {lab_pin.sym} 880 600 0 0 {name=l50 lab=firstn}
C {lab_pin.sym} 920 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l52 lab=vdd}
T {keeper: weak cross-coupled pair pulls both edges together for the duty cycle} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l53 lab=secondn}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=firstp}
C {lab_pin.sym} 1220 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l56 lab=vss}
T {second inverter: weak pMOS offsets the slow rise of the first stage} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l57 lab=secondn}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=firstp}
C {lab_pin.sym} 20 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vdd}
T {second inverter: weak pMOS offsets the slow rise of the first stage} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l61 lab=secondp}
C {lab_pin.sym} 280 900 0 0 {name=l62 lab=firstn}
C {lab_pin.sym} 320 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l64 lab=vss}
T {second inverter: weak pMOS offsets the slow rise of the first stage} 340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l65 lab=secondp}
C {lab_pin.sym} 580 900 0 0 {name=l66 lab=firstn}
C {lab_pin.sym} 620 870 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 900 0 0 {name=l68 lab=vdd}
T {second inverter: weak pMOS offsets the slow rise of the first stage} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l69 lab=out}
C {lab_pin.sym} 880 900 0 0 {name=l70 lab=secondn}
C {lab_pin.sym} 920 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l72 lab=vss}
T {output inverter: drives a clock pin, an inverter and 10 fF of wire} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M18 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l73 lab=out}
C {lab_pin.sym} 1180 900 0 0 {name=l74 lab=secondn}
C {lab_pin.sym} 1220 870 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l76 lab=vdd}
T {output inverter: drives a clock pin, an inverter and 10 fF of wire} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l77 lab=ibias}
C {lab_pin.sym} 0 1230 0 0 {name=l78 lab=vss}
T {bias decoupling, 150 fF} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l79 lab=secondp}
C {lab_pin.sym} 300 1230 0 0 {name=l80 lab=vss}
T {stands in for the output inverter so both chains carry the same load} 340 1140 0 0 0.2 0.2 {}
