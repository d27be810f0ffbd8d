v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=din}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=ck}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=ld}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=ck250}
C {opin.sym} -500 -440 0 0 {name=p5 lab=q0}
C {opin.sym} -500 -400 0 0 {name=p6 lab=q1}
C {opin.sym} -500 -360 0 0 {name=p7 lab=q2}
C {opin.sym} -500 -320 0 0 {name=p8 lab=q3}
C {iopin.sym} -500 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -500 -240 0 0 {name=p10 lab=vss}
T {LOCAL CLOCK} -200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vdd}
T {ckn to nine clocked gates and the spine, twice the nMOS for equal edges} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} -220 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -180 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l8 lab=vss}
T {fast edge keeps the ck and ckn overlap short for the C2MOS stages} -160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} -200 430 0 0 {name=l10 lab=vss}
T {ckn spine, about 30 um} -170 390 0 0 0.2 0.2 {}
T {SHIFT REGISTER} 200 -200 0 0 0.2 0.2 {}
T {C2MOS flops that take din at ck falling. mid0 to mid3 are dynamic while ck is low and shift0 to shift3 while ck is high, 0.5 ns at most.} 200 -175 0 0 0.2 0.2 {}
T {Clock devices sit next to the output node to keep charge sharing off it.} 200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=din}
C {lab_pin.sym} 220 30 0 0 {name=l13 lab=mp0}
C {lab_pin.sym} 220 0 0 0 {name=l14 lab=vdd}
T {master: minimum length, twice the nMOS width for equal edges} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=mp0}
C {lab_pin.sym} 180 200 0 0 {name=l16 lab=ckn}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=mid0}
C {lab_pin.sym} 220 200 0 0 {name=l18 lab=vdd}
T {master clock, open while ck is high} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l19 lab=mid0}
C {lab_pin.sym} 180 400 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 220 430 0 0 {name=l21 lab=mn0}
C {lab_pin.sym} 220 400 0 0 {name=l22 lab=vss}
T {minimum: mid0 drives one slave gate pair} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l23 lab=mn0}
C {lab_pin.sym} 180 600 0 0 {name=l24 lab=din}
C {lab_pin.sym} 220 630 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l26 lab=vss}
T {minimum: mid0 drives one slave gate pair} 240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=mid0}
C {lab_pin.sym} 820 30 0 0 {name=l29 lab=sp0}
C {lab_pin.sym} 820 0 0 0 {name=l30 lab=vdd}
T {slave: twice the nMOS width for equal edges} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l31 lab=sp0}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=ck}
C {lab_pin.sym} 820 230 0 0 {name=l33 lab=shift0}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=vdd}
T {slave clock, open while ck is low} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l35 lab=shift0}
C {lab_pin.sym} 780 400 0 0 {name=l36 lab=ckn}
C {lab_pin.sym} 820 430 0 0 {name=l37 lab=sn0}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=vss}
T {shift0 also charges a holding node through its gate within 0.5 ns at ss} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l39 lab=sn0}
C {lab_pin.sym} 780 600 0 0 {name=l40 lab=mid0}
C {lab_pin.sym} 820 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=vss}
T {shift0 also charges a holding node through its gate within 0.5 ns at ss} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l44 lab=shift0}
C {lab_pin.sym} 1420 30 0 0 {name=l45 lab=mp1}
C {lab_pin.sym} 1420 0 0 0 {name=l46 lab=vdd}
T {master: minimum length, twice the nMOS width for equal edges} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l47 lab=mp1}
C {lab_pin.sym} 1380 200 0 0 {name=l48 lab=ckn}
C {lab_pin.sym} 1420 230 0 0 {name=l49 lab=mid1}
C {lab_pin.sym} 1420 200 0 0 {name=l50 lab=vdd}
T {master clock, open while ck is high} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l51 lab=mid1}
C {lab_pin.sym} 1380 400 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 1420 430 0 0 {name=l53 lab=mn1}
C {lab_pin.sym} 1420 400 0 0 {name=l54 lab=vss}
T {minimum: mid1 drives one slave gate pair} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l55 lab=mn1}
C {lab_pin.sym} 1380 600 0 0 {name=l56 lab=shift0}
C {lab_pin.sym} 1420 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l58 lab=vss}
T {minimum: mid1 drives one slave gate pair} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l60 lab=mid1}
C {lab_pin.sym} 2020 30 0 0 {name=l61 lab=sp1}
C {lab_pin.sym} 2020 0 0 0 {name=l62 lab=vdd}
T {slave: twice the nMOS width for equal edges} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l63 lab=sp1}
C {lab_pin.sym} 1980 200 0 0 {name=l64 lab=ck}
C {lab_pin.sym} 2020 230 0 0 {name=l65 lab=shift1}
C {lab_pin.sym} 2020 200 0 0 {name=l66 lab=vdd}
T {slave clock, open while ck is low} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l67 lab=shift1}
C {lab_pin.sym} 1980 400 0 0 {name=l68 lab=ckn}
C {lab_pin.sym} 2020 430 0 0 {name=l69 lab=sn1}
C {lab_pin.sym} 2020 400 0 0 {name=l70 lab=vss}
T {shift1 also charges a holding node through its gate within 0.5 ns at ss} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=sn1}
C {lab_pin.sym} 1980 600 0 0 {name=l72 lab=mid1}
C {lab_pin.sym} 2020 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l74 lab=vss}
T {shift1 also charges a holding node through its gate within 0.5 ns at ss} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l76 lab=shift1}
C {lab_pin.sym} 2620 30 0 0 {name=l77 lab=mp2}
C {lab_pin.sym} 2620 0 0 0 {name=l78 lab=vdd}
T {master: minimum length, twice the nMOS width for equal edges} 2640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l79 lab=mp2}
C {lab_pin.sym} 2580 200 0 0 {name=l80 lab=ckn}
C {lab_pin.sym} 2620 230 0 0 {name=l81 lab=mid2}
C {lab_pin.sym} 2620 200 0 0 {name=l82 lab=vdd}
T {master clock, open while ck is high} 2640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l83 lab=mid2}
C {lab_pin.sym} 2580 400 0 0 {name=l84 lab=ck}
C {lab_pin.sym} 2620 430 0 0 {name=l85 lab=mn2}
C {lab_pin.sym} 2620 400 0 0 {name=l86 lab=vss}
T {minimum: mid2 drives one slave gate pair} 2640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l87 lab=mn2}
C {lab_pin.sym} 2580 600 0 0 {name=l88 lab=shift1}
C {lab_pin.sym} 2620 630 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l90 lab=vss}
T {minimum: mid2 drives one slave gate pair} 2640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l92 lab=mid2}
C {lab_pin.sym} 3220 30 0 0 {name=l93 lab=sp2}
C {lab_pin.sym} 3220 0 0 0 {name=l94 lab=vdd}
T {slave: twice the nMOS width for equal edges} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l95 lab=sp2}
C {lab_pin.sym} 3180 200 0 0 {name=l96 lab=ck}
C {lab_pin.sym} 3220 230 0 0 {name=l97 lab=shift2}
C {lab_pin.sym} 3220 200 0 0 {name=l98 lab=vdd}
T {slave clock, open while ck is low} 3240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l99 lab=shift2}
C {lab_pin.sym} 3180 400 0 0 {name=l100 lab=ckn}
C {lab_pin.sym} 3220 430 0 0 {name=l101 lab=sn2}
C {lab_pin.sym} 3220 400 0 0 {name=l102 lab=vss}
T {shift2 also charges a holding node through its gate within 0.5 ns at ss} 3240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l103 lab=sn2}
C {lab_pin.sym} 3180 600 0 0 {name=l104 lab=mid2}
C {lab_pin.sym} 3220 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 3220 600 0 0 {name=l106 lab=vss}
T {shift2 also charges a holding node through its gate within 0.5 ns at ss} 3240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3780 0 0 0 {name=l108 lab=shift2}
C {lab_pin.sym} 3820 30 0 0 {name=l109 lab=mp3}
C {lab_pin.sym} 3820 0 0 0 {name=l110 lab=vdd}
T {master: minimum length, twice the nMOS width for equal edges} 3840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 200 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l111 lab=mp3}
C {lab_pin.sym} 3780 200 0 0 {name=l112 lab=ckn}
C {lab_pin.sym} 3820 230 0 0 {name=l113 lab=mid3}
C {lab_pin.sym} 3820 200 0 0 {name=l114 lab=vdd}
T {master clock, open while ck is high} 3840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 400 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 0 {name=l115 lab=mid3}
C {lab_pin.sym} 3780 400 0 0 {name=l116 lab=ck}
C {lab_pin.sym} 3820 430 0 0 {name=l117 lab=mn3}
C {lab_pin.sym} 3820 400 0 0 {name=l118 lab=vss}
T {minimum: mid3 drives one slave gate pair} 3840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 570 0 0 {name=l119 lab=mn3}
C {lab_pin.sym} 3780 600 0 0 {name=l120 lab=shift2}
C {lab_pin.sym} 3820 630 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3820 600 0 0 {name=l122 lab=vss}
T {minimum: mid3 drives one slave gate pair} 3840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 4380 0 0 0 {name=l124 lab=mid3}
C {lab_pin.sym} 4420 30 0 0 {name=l125 lab=sp3}
C {lab_pin.sym} 4420 0 0 0 {name=l126 lab=vdd}
T {slave: twice the nMOS width for equal edges} 4440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 200 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l127 lab=sp3}
C {lab_pin.sym} 4380 200 0 0 {name=l128 lab=ck}
C {lab_pin.sym} 4420 230 0 0 {name=l129 lab=shift3}
C {lab_pin.sym} 4420 200 0 0 {name=l130 lab=vdd}
T {slave clock, open while ck is low} 4440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 400 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 0 {name=l131 lab=shift3}
C {lab_pin.sym} 4380 400 0 0 {name=l132 lab=ckn}
C {lab_pin.sym} 4420 430 0 0 {name=l133 lab=sn3}
C {lab_pin.sym} 4420 400 0 0 {name=l134 lab=vss}
T {shift3 also charges a holding node through its gate within 0.5 ns at ss} 4440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 570 0 0 {name=l135 lab=sn3}
C {lab_pin.sym} 4380 600 0 0 {name=l136 lab=mid3}
C {lab_pin.sym} 4420 630 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 4420 600 0 0 {name=l138 lab=vss}
T {shift3 also charges a holding node through its gate within 0.5 ns at ss} 4440 540 0 0 0.2 0.2 {}
T {LOAD CONTROL} 200 800 0 0 0.2 0.2 {}
T {The ld latch is open while ck is high, so loadb only moves while ck is high and hold_en = NOR(loadb, ck) is one clean pulse in the} 200 825 0 0 0.2 0.2 {}
T {ck-low half of the load slot. loadb is dynamic while ck is low.} 200 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M35 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l140 lab=ld}
C {lab_pin.sym} 220 1030 0 0 {name=l141 lab=lp}
C {lab_pin.sym} 220 1000 0 0 {name=l142 lab=vdd}
T {ld latch: twice the nMOS width for equal edges} 240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l143 lab=lp}
C {lab_pin.sym} 180 1200 0 0 {name=l144 lab=ckn}
C {lab_pin.sym} 220 1230 0 0 {name=l145 lab=loadb}
C {lab_pin.sym} 220 1200 0 0 {name=l146 lab=vdd}
T {ld latch clock, open while ck is high} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M37 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l147 lab=loadb}
C {lab_pin.sym} 180 1400 0 0 {name=l148 lab=ck}
C {lab_pin.sym} 220 1430 0 0 {name=l149 lab=ln}
C {lab_pin.sym} 220 1400 0 0 {name=l150 lab=vss}
T {ld arrives late in the ck-high half of ckd cells at ss, so loadb must fall fast} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l151 lab=ln}
C {lab_pin.sym} 180 1600 0 0 {name=l152 lab=ld}
C {lab_pin.sym} 220 1630 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l154 lab=vss}
T {ld arrives late in the ck-high half of ckd cells at ss, so loadb must fall fast} 240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l156 lab=loadb}
C {lab_pin.sym} 820 1030 0 0 {name=l157 lab=np}
C {lab_pin.sym} 820 1000 0 0 {name=l158 lab=vdd}
T {NOR pull-up: two in series, four times the nMOS width} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M40 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l159 lab=np}
C {lab_pin.sym} 780 1200 0 0 {name=l160 lab=ck}
C {lab_pin.sym} 820 1230 0 0 {name=l161 lab=hold_en}
C {lab_pin.sym} 820 1200 0 0 {name=l162 lab=vdd}
T {NOR pull-up next to the output, so hold_en falls as ck rises} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l163 lab=hold_en}
C {lab_pin.sym} 780 1400 0 0 {name=l164 lab=loadb}
C {lab_pin.sym} 820 1430 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l166 lab=vss}
T {hold_en drives four gates, the inverter and 5 fF of wire} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l167 lab=hold_en}
C {lab_pin.sym} 1080 1400 0 0 {name=l168 lab=ck}
C {lab_pin.sym} 1120 1430 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1120 1400 0 0 {name=l170 lab=vss}
T {hold_en drives four gates, the inverter and 5 fF of wire} 1140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l172 lab=hold_en}
C {lab_pin.sym} 1420 1030 0 0 {name=l173 lab=hold_enb}
C {lab_pin.sym} 1420 1000 0 0 {name=l174 lab=vdd}
T {hold_enb for the pMOS of the holding gates, twice the nMOS} 1440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l175 lab=hold_enb}
C {lab_pin.sym} 1380 1200 0 0 {name=l176 lab=hold_en}
C {lab_pin.sym} 1420 1230 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l178 lab=vss}
T {four pMOS gates and 5 fF of wire} 1440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l179 lab=hold_en}
C {lab_pin.sym} 1700 1130 0 0 {name=l180 lab=vss}
T {hold_en to four gates, about 25 um} 1730 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l181 lab=hold_enb}
C {lab_pin.sym} 1700 1430 0 0 {name=l182 lab=vss}
T {hold_enb beside hold_en} 1730 1390 0 0 0.2 0.2 {}
T {HOLDING REGISTER} 200 1800 0 0 0.2 0.2 {}
T {Transmission gates onto hold0 to hold3, open while hold_en is high. The slaves drive shift0 to shift3 through the whole open time, and} 200 1825 0 0 0.2 0.2 {}
T {the gates close half a cycle before the shift register moves again. hold0 to hold3 are dynamic for about 3.5 ns of every 4 ns word,} 200 1850 0 0 0.2 0.2 {}
T {so the gates are long: the clock edges kick shift0 to shift3 about 0.25 V past the rails, and a minimum-length gate then leaks a stored bit away at ss.} 200 1875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=M45 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l183 lab=hold0}
C {lab_pin.sym} 180 2000 0 0 {name=l184 lab=hold_en}
C {lab_pin.sym} 220 2030 0 0 {name=l185 lab=shift3}
C {lab_pin.sym} 220 2000 0 0 {name=l186 lab=vss}
T {0.3 um long: cuts the leak at 100 C when shift3 dips below vss} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=M46 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l187 lab=hold0}
C {lab_pin.sym} 480 2000 0 0 {name=l188 lab=hold_enb}
C {lab_pin.sym} 520 2030 0 0 {name=l189 lab=shift3}
C {lab_pin.sym} 520 2000 0 0 {name=l190 lab=vdd}
T {0.3 um long like the nMOS, twice its width for the high level} 540 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=M47 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l191 lab=hold1}
C {lab_pin.sym} 780 2000 0 0 {name=l192 lab=hold_en}
C {lab_pin.sym} 820 2030 0 0 {name=l193 lab=shift2}
C {lab_pin.sym} 820 2000 0 0 {name=l194 lab=vss}
T {0.3 um long: cuts the leak at 100 C when shift2 dips below vss} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2000 0 0 {name=M48 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 0 {name=l195 lab=hold1}
C {lab_pin.sym} 1080 2000 0 0 {name=l196 lab=hold_enb}
C {lab_pin.sym} 1120 2030 0 0 {name=l197 lab=shift2}
C {lab_pin.sym} 1120 2000 0 0 {name=l198 lab=vdd}
T {0.3 um long like the nMOS, twice its width for the high level} 1140 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=M49 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l199 lab=hold2}
C {lab_pin.sym} 1380 2000 0 0 {name=l200 lab=hold_en}
C {lab_pin.sym} 1420 2030 0 0 {name=l201 lab=shift1}
C {lab_pin.sym} 1420 2000 0 0 {name=l202 lab=vss}
T {0.3 um long: cuts the leak at 100 C when shift1 dips below vss} 1440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2000 0 0 {name=M50 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 0 0 {name=l203 lab=hold2}
C {lab_pin.sym} 1680 2000 0 0 {name=l204 lab=hold_enb}
C {lab_pin.sym} 1720 2030 0 0 {name=l205 lab=shift1}
C {lab_pin.sym} 1720 2000 0 0 {name=l206 lab=vdd}
T {0.3 um long like the nMOS, twice its width for the high level} 1740 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=M51 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l207 lab=hold3}
C {lab_pin.sym} 1980 2000 0 0 {name=l208 lab=hold_en}
C {lab_pin.sym} 2020 2030 0 0 {name=l209 lab=shift0}
C {lab_pin.sym} 2020 2000 0 0 {name=l210 lab=vss}
T {0.3 um long: cuts the leak at 100 C when shift0 dips below vss} 2040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2000 0 0 {name=M52 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1970 0 0 {name=l211 lab=hold3}
C {lab_pin.sym} 2280 2000 0 0 {name=l212 lab=hold_enb}
C {lab_pin.sym} 2320 2030 0 0 {name=l213 lab=shift0}
C {lab_pin.sym} 2320 2000 0 0 {name=l214 lab=vdd}
T {0.3 um long like the nMOS, twice its width for the high level} 2340 1940 0 0 0.2 0.2 {}
T {OUTPUT LATCHES} 200 2400 0 0 0.2 0.2 {}
T {Open while ck250 is high, which the divider places in the middle of the 3.5 ns in which hold0 to hold3 stand still. qb0 to qb3 are dynamic} 200 2425 0 0 0.2 0.2 {}
T {while ck250 is low, 2 ns. The inverters drive the logic input (an inv_1) and about 20 fF of wire.} 200 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 2600 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 2570 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} -220 2600 0 0 {name=l216 lab=ck250}
C {lab_pin.sym} -180 2630 0 0 {name=l217 lab=ck250n}
C {lab_pin.sym} -180 2600 0 0 {name=l218 lab=vdd}
T {ck250n to four pMOS gates, twice the nMOS} -160 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2800 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2770 0 0 {name=l219 lab=ck250n}
C {lab_pin.sym} -220 2800 0 0 {name=l220 lab=ck250}
C {lab_pin.sym} -180 2830 0 0 {name=l221 lab=vss}
C {lab_pin.sym} -180 2800 0 0 {name=l222 lab=vss}
T {four pMOS gates and 3 fF of wire} -160 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 3000 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -200 2970 0 0 {name=l223 lab=ck250n}
C {lab_pin.sym} -200 3030 0 0 {name=l224 lab=vss}
T {ck250n to four latches, about 15 um} -170 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 180 2600 0 0 {name=l226 lab=hold0}
C {lab_pin.sym} 220 2630 0 0 {name=l227 lab=op0}
C {lab_pin.sym} 220 2600 0 0 {name=l228 lab=vdd}
T {output latch: twice the nMOS width for equal edges} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l229 lab=op0}
C {lab_pin.sym} 180 2800 0 0 {name=l230 lab=ck250n}
C {lab_pin.sym} 220 2830 0 0 {name=l231 lab=qb0}
C {lab_pin.sym} 220 2800 0 0 {name=l232 lab=vdd}
T {output latch clock, open while ck250 is high} 240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l233 lab=qb0}
C {lab_pin.sym} 180 3000 0 0 {name=l234 lab=ck250}
C {lab_pin.sym} 220 3030 0 0 {name=l235 lab=on0}
C {lab_pin.sym} 220 3000 0 0 {name=l236 lab=vss}
T {qb0 drives the 1.9 um gate of the driver} 240 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l237 lab=on0}
C {lab_pin.sym} 180 3200 0 0 {name=l238 lab=hold0}
C {lab_pin.sym} 220 3230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 220 3200 0 0 {name=l240 lab=vss}
T {qb0 drives the 1.9 um gate of the driver} 240 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 2800 0 0 {name=M59 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 2770 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 630 2800 0 0 {name=l242 lab=qb0}
C {lab_pin.sym} 670 2830 0 0 {name=l243 lab=q0}
C {lab_pin.sym} 670 2800 0 0 {name=l244 lab=vdd}
T {driver as the kit inv_1: an inv_1 and 20 fF in about 0.2 ns} 690 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 3000 0 0 {name=M60 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 2970 0 0 {name=l245 lab=q0}
C {lab_pin.sym} 630 3000 0 0 {name=l246 lab=qb0}
C {lab_pin.sym} 670 3030 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 670 3000 0 0 {name=l248 lab=vss}
T {driver as the kit inv_1} 690 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2600 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1080 2600 0 0 {name=l250 lab=hold1}
C {lab_pin.sym} 1120 2630 0 0 {name=l251 lab=op1}
C {lab_pin.sym} 1120 2600 0 0 {name=l252 lab=vdd}
T {output latch: twice the nMOS width for equal edges} 1140 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2800 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2770 0 0 {name=l253 lab=op1}
C {lab_pin.sym} 1080 2800 0 0 {name=l254 lab=ck250n}
C {lab_pin.sym} 1120 2830 0 0 {name=l255 lab=qb1}
C {lab_pin.sym} 1120 2800 0 0 {name=l256 lab=vdd}
T {output latch clock, open while ck250 is high} 1140 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3000 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 0 {name=l257 lab=qb1}
C {lab_pin.sym} 1080 3000 0 0 {name=l258 lab=ck250}
C {lab_pin.sym} 1120 3030 0 0 {name=l259 lab=on1}
C {lab_pin.sym} 1120 3000 0 0 {name=l260 lab=vss}
T {qb1 drives the 1.9 um gate of the driver} 1140 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3200 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3170 0 0 {name=l261 lab=on1}
C {lab_pin.sym} 1080 3200 0 0 {name=l262 lab=hold1}
C {lab_pin.sym} 1120 3230 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1120 3200 0 0 {name=l264 lab=vss}
T {qb1 drives the 1.9 um gate of the driver} 1140 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 2800 0 0 {name=M65 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 2770 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1530 2800 0 0 {name=l266 lab=qb1}
C {lab_pin.sym} 1570 2830 0 0 {name=l267 lab=q1}
C {lab_pin.sym} 1570 2800 0 0 {name=l268 lab=vdd}
T {driver as the kit inv_1: an inv_1 and 20 fF in about 0.2 ns} 1590 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 3000 0 0 {name=M66 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 2970 0 0 {name=l269 lab=q1}
C {lab_pin.sym} 1530 3000 0 0 {name=l270 lab=qb1}
C {lab_pin.sym} 1570 3030 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1570 3000 0 0 {name=l272 lab=vss}
T {driver as the kit inv_1} 1590 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1980 2600 0 0 {name=l274 lab=hold2}
C {lab_pin.sym} 2020 2630 0 0 {name=l275 lab=op2}
C {lab_pin.sym} 2020 2600 0 0 {name=l276 lab=vdd}
T {output latch: twice the nMOS width for equal edges} 2040 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l277 lab=op2}
C {lab_pin.sym} 1980 2800 0 0 {name=l278 lab=ck250n}
C {lab_pin.sym} 2020 2830 0 0 {name=l279 lab=qb2}
C {lab_pin.sym} 2020 2800 0 0 {name=l280 lab=vdd}
T {output latch clock, open while ck250 is high} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l281 lab=qb2}
C {lab_pin.sym} 1980 3000 0 0 {name=l282 lab=ck250}
C {lab_pin.sym} 2020 3030 0 0 {name=l283 lab=on2}
C {lab_pin.sym} 2020 3000 0 0 {name=l284 lab=vss}
T {qb2 drives the 1.9 um gate of the driver} 2040 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l285 lab=on2}
C {lab_pin.sym} 1980 3200 0 0 {name=l286 lab=hold2}
C {lab_pin.sym} 2020 3230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2020 3200 0 0 {name=l288 lab=vss}
T {qb2 drives the 1.9 um gate of the driver} 2040 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 2800 0 0 {name=M71 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 2770 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 2430 2800 0 0 {name=l290 lab=qb2}
C {lab_pin.sym} 2470 2830 0 0 {name=l291 lab=q2}
C {lab_pin.sym} 2470 2800 0 0 {name=l292 lab=vdd}
T {driver as the kit inv_1: an inv_1 and 20 fF in about 0.2 ns} 2490 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 3000 0 0 {name=M72 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 2970 0 0 {name=l293 lab=q2}
C {lab_pin.sym} 2430 3000 0 0 {name=l294 lab=qb2}
C {lab_pin.sym} 2470 3030 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 2470 3000 0 0 {name=l296 lab=vss}
T {driver as the kit inv_1} 2490 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2600 0 0 {name=M73 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2570 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 2880 2600 0 0 {name=l298 lab=hold3}
C {lab_pin.sym} 2920 2630 0 0 {name=l299 lab=op3}
C {lab_pin.sym} 2920 2600 0 0 {name=l300 lab=vdd}
T {output latch: twice the nMOS width for equal edges} 2940 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 2800 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 2770 0 0 {name=l301 lab=op3}
C {lab_pin.sym} 2880 2800 0 0 {name=l302 lab=ck250n}
C {lab_pin.sym} 2920 2830 0 0 {name=l303 lab=qb3}
C {lab_pin.sym} 2920 2800 0 0 {name=l304 lab=vdd}
T {output latch clock, open while ck250 is high} 2940 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3000 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2970 0 0 {name=l305 lab=qb3}
C {lab_pin.sym} 2880 3000 0 0 {name=l306 lab=ck250}
C {lab_pin.sym} 2920 3030 0 0 {name=l307 lab=on3}
C {lab_pin.sym} 2920 3000 0 0 {name=l308 lab=vss}
T {qb3 drives the 1.9 um gate of the driver} 2940 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3200 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 3170 0 0 {name=l309 lab=on3}
C {lab_pin.sym} 2880 3200 0 0 {name=l310 lab=hold3}
C {lab_pin.sym} 2920 3230 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2920 3200 0 0 {name=l312 lab=vss}
T {qb3 drives the 1.9 um gate of the driver} 2940 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 2800 0 0 {name=M77 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3370 2770 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 3330 2800 0 0 {name=l314 lab=qb3}
C {lab_pin.sym} 3370 2830 0 0 {name=l315 lab=q3}
C {lab_pin.sym} 3370 2800 0 0 {name=l316 lab=vdd}
T {driver as the kit inv_1: an inv_1 and 20 fF in about 0.2 ns} 3390 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 3000 0 0 {name=M78 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 2970 0 0 {name=l317 lab=q3}
C {lab_pin.sym} 3330 3000 0 0 {name=l318 lab=qb3}
C {lab_pin.sym} 3370 3030 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 3370 3000 0 0 {name=l320 lab=vss}
T {driver as the kit inv_1} 3390 2940 0 0 0.2 0.2 {}
