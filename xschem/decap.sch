v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=10e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=40}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=gate}
T {40 x 59 ohm = 1.5 ohm for a loop Q near 0.75 with 1 nH and 800 pF} 30 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=5u w=10u ng=1 m=1260 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=gate}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l6 lab=vss}
T {1260 x 0.63 pF = 800 pF, resonance with 1 nH at 178 MHz between 125 and 250 MHz} 50 90 0 0 0.2 0.2 {}
