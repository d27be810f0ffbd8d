v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=3e-6 l=2.274e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outn}
T {220 ohm: 0.27 V drop leaves the next tail saturated at ss, 1.1 Vppd limited} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=3e-6 l=2.274e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=outp}
T {220 ohm: 0.27 V drop leaves the next tail saturated at ss, 1.1 Vppd limited} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 1220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l8 lab=vss}
T {gain near 2.5 a stage with sources high enough for the tail; wider costs bandwidth} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l12 lab=vss}
T {gain near 2.5 a stage with sources high enough for the tail; wider costs bandwidth} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 2420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=vss}
T {100 units: 2.5 mA tail} 2440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 2980 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 3020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l20 lab=vss}
T {unit bias diode: 25 uA from the bias line} 3040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=vss}
T {150 fF keeps tail noise off the bias line} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 600 430 0 0 {name=l24 lab=vss}
T {estimated wire to the next stage} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1200 430 0 0 {name=l26 lab=vss}
T {estimated wire to the next stage} 1240 330 0 0 0.2 0.2 {}
