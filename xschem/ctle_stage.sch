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
C {ipin.sym} -200 -240 0 0 {name=p5 lab=long}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outn}
T {125 ohm: 0.25 V drop at 2 mA, so the next pair's tail stays saturated at ss} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=4e-6 l=1.654e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=outp}
T {125 ohm: 0.25 V drop at 2 mA, so the next pair's tail stays saturated at ss} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 1220 30 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 1220 0 0 0 {name=l8 lab=vss}
T {wide pair at low overdrive: its sources sit near 0.3 V with the gates at 0.7 vdd} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M2 l=0.13u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1820 30 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 1820 0 0 0 {name=l12 lab=vss}
T {wide pair at low overdrive: its sources sit near 0.3 V with the gates at 0.7 vdd} 1840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R3 w=2e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 2400 30 0 0 {name=l14 lab=sn}
T {240 ohm degeneration: -3 dB a stage, under 0.3 dB of compression at 800 mVppd} 2440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 3000 30 0 0 {name=l16 lab=swp}
T {4.1 pF a side, 2.0 pF across the sources when long is high: zero near 270 MHz} 3040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=swn}
T {4.1 pF a side, 2.0 pF across the sources when long is high: zero near 270 MHz} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C6 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l19 lab=sp}
C {lab_pin.sym} 600 430 0 0 {name=l20 lab=sn}
T {434 fF fixed across the sources: about 1 dB a stage of boost in the short setting} 640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l21 lab=swp}
C {lab_pin.sym} 1180 400 0 0 {name=l22 lab=long}
C {lab_pin.sym} 1220 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l24 lab=vss}
T {switch to ground: about 10 ohm on, its source at vss keeps the node from floating} 1240 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M7 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l25 lab=swn}
C {lab_pin.sym} 1780 400 0 0 {name=l26 lab=long}
C {lab_pin.sym} 1820 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l28 lab=vss}
T {switch to ground: about 10 ohm on, its source at vss keeps the node from floating} 1840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M4 l=0.5u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 2380 400 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 2420 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l32 lab=vss}
T {80 units: 2 mA a side, split tails keep no DC current in the degeneration} 2440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=M5 l=0.5u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 2980 400 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 3020 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l36 lab=vss}
T {80 units: 2 mA a side, split tails keep no DC current in the degeneration} 3040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=vss}
T {unit bias diode: 25 uA from the bias line} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 600 830 0 0 {name=l42 lab=vss}
T {150 fF keeps tail noise off the bias line} 640 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 1200 830 0 0 {name=l44 lab=vss}
T {estimated wire to the next stage} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1800 830 0 0 {name=l46 lab=vss}
T {estimated wire to the next stage} 1840 730 0 0 0.2 0.2 {}
