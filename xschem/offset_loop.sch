v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=senp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=senn}
C {opin.sym} -200 -320 0 0 {name=p3 lab=injp}
C {opin.sym} -200 -280 0 0 {name=p4 lab=injn}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=970e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=senp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=filtp}
T {499 kohm folded strip a side} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5e-6 l=970e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=senn}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=filtn}
T {499 kohm folded strip a side} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=filtp}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=filtn}
T {9.6 pF across: 10 us differential low-pass. cmim, since gate leakage through the strips would offset the loop} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l7 lab=injp}
C {lab_pin.sym} 1780 0 0 0 {name=l8 lab=filtp}
C {lab_pin.sym} 1820 30 0 0 {name=l9 lab=common}
C {lab_pin.sym} 1820 0 0 0 {name=l10 lab=vss}
T {wide pair in weak inversion for loop gain; filtp drives injp, which closes negative feedback} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l11 lab=injn}
C {lab_pin.sym} 2380 0 0 0 {name=l12 lab=filtn}
C {lab_pin.sym} 2420 30 0 0 {name=l13 lab=common}
C {lab_pin.sym} 2420 0 0 0 {name=l14 lab=vss}
T {wide pair in weak inversion for loop gain; filtp drives injp, which closes negative feedback} 2440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l15 lab=common}
C {lab_pin.sym} 2980 0 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} 3020 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l18 lab=vss}
T {8 units: 200 uA, about 25 mV of correction range on the 125 ohm CTLE load} 3040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l22 lab=vss}
T {unit bias diode: 25 uA from the bias line} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 600 430 0 0 {name=l24 lab=vss}
T {150 fF keeps tail noise off the bias line} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l25 lab=injp}
C {lab_pin.sym} 1200 430 0 0 {name=l26 lab=vss}
T {estimated wire back to the CTLE output} 1240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l27 lab=injn}
C {lab_pin.sym} 1800 430 0 0 {name=l28 lab=vss}
T {estimated wire back to the CTLE output} 1840 330 0 0 0.2 0.2 {}
