v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=rst_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=ld}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ck250}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=ck250_n}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rst_n}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=count}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=count_n}
T {Johnson stage 1, _1 for one flop and the decode} -70 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_2.sym} 400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 -20 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 310 0 0 0 {name=l7 lab=count}
C {lab_pin.sym} 310 20 0 0 {name=l8 lab=rst_n}
C {lab_pin.sym} 490 -20 0 0 {name=l9 lab=ck250}
C {lab_pin.sym} 490 0 0 0 {name=l10 lab=ck250_n}
T {Johnson stage 2 is ck250, _2 for 16 output flops and the route} 330 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 180 0 0 {name=l11 lab=count}
C {lab_pin.sym} -60 220 0 0 {name=l12 lab=ck250}
C {lab_pin.sym} 60 200 0 0 {name=l13 lab=ld_next}
T {decodes cycle 3 for x4, _1 for one flop input} -70 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_2.sym} 400 200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 180 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 310 200 0 0 {name=l15 lab=ld_next}
C {lab_pin.sym} 310 220 0 0 {name=l16 lab=rst_n}
C {lab_pin.sym} 490 180 0 0 {name=l17 lab=ld}
C {lab_pin.sym} 490 200 0 0 {name=l18 lab=ld_n}
T {ld high in cycle 0 only, _2 for four retiming flops and the route} 330 240 0 0 0.2 0.2 {}
