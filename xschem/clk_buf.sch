v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=4u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=outn}
T {283 ohm load: outputs about 0.28 V below vdd, 0.57 V full swing a side. 4 um wide for matching, 0.5 % rms against 1.1 % at 2 um} 30 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=4u l=4.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -270 0 0 {name=l4 lab=outp}
T {283 ohm, matches R1} 330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=0.26u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l7 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=sp}
C {lab_pin.sym} 20 -100 0 0 {name=l10 lab=vss}
T {input pair, 96u/0.26u: twice the minimum length halves the offset and lowers the threshold} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M2 l=0.26u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 320 -100 0 0 {name=l14 lab=vss}
T {matches M1} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 50 0 0 {name=R3 w=4.05u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 20 0 0 {name=l15 lab=sp}
C {lab_pin.sym} 150 80 0 0 {name=l16 lab=sn}
T {49 ohm degeneration: linear range for the shapers, gain for the sampler drivers at ss. 0.5 um is the shortest rppd the kit draws} 180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=2u w=8u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=sp}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {tail half: 40 units of the bias diode, 1 mA. 8u/2u: the long gate holds the current while the supply ripple moves the drain with the common mode} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=2u w=8u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vss}
T {tail half, matches M3} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vss}
T {unit bias diode, 25 uA in, a tail unit} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 900 230 0 0 {name=l30 lab=vss}
T {bias line decoupling} 930 240 0 0 0.2 0.2 {}
