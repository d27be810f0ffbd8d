v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=dp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=dn}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=ckp}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=ckn}
C {opin.sym} -200 -240 0 0 {name=p5 lab=qp}
C {opin.sym} -200 -200 0 0 {name=p6 lab=qn}
C {ipin.sym} -200 -160 0 0 {name=p7 lab=ibias}
C {iopin.sym} -200 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=qn}
T {533 ohm: 0.62 V swing at the 1.16 mA the tail gives at tt, so the slave holds 0.55 V while the master's next bit kicks it} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=qp}
T {533 ohm: 0.62 V swing at the 1.16 mA the tail gives at tt, so the slave holds 0.55 V while the master's next bit kicks it} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.25u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=track}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {data pair: 0.25u has a lower Vth than 0.13u, width keeps the tail saturated at ss} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.25u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=track}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {data pair: 0.25u has a lower Vth than 0.13u, width keeps the tail saturated at ss} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.25u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {cross pair: wide so regeneration leaves the tail saturated at ss} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.25u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=qp}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {cross pair: wide so regeneration leaves the tail saturated at ss} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M5 l=0.15u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=track}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=vss}
T {clock switch: works in triode, 0.15u keeps the off side off at ff} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M6 l=0.15u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 620 330 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l28 lab=vss}
T {clock switch: works in triode, 0.15u keeps the off side off at ff} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M7 l=0.5u w=8u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 920 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l32 lab=vss}
T {tail: 48 units of 8u/0.5u, 1.16 mA at tt; the wide unit's low Vdsat keeps the tail saturated at ss with vdd at the ripple trough, also in an edge sampler's slave while its master regenerates} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1220 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l36 lab=vss}
T {bias diode, 25 uA, as wide as a tail unit} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=vss}
T {bias decoupling, 150 fF} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l39 lab=qp}
C {lab_pin.sym} 300 630 0 0 {name=l40 lab=vss}
T {output wire to the next stage} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l41 lab=qn}
C {lab_pin.sym} 600 630 0 0 {name=l42 lab=vss}
T {output wire to the next stage} 640 540 0 0 0.2 0.2 {}
