v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -360 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {50 ohm a side, wide and short for a 100 ohm pair} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=vcm}
T {50 ohm a side, wide and short for a 100 ohm pair} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 1200 30 0 0 {name=l6 lab=vss}
T {1.35 pF holds the centre tap quiet against common-mode steps} 1240 -70 0 0 0.2 0.2 {}
