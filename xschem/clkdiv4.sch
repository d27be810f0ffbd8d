v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=ck}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=rst_n}
C {opin.sym} -500 -520 0 0 {name=p3 lab=ld}
C {opin.sym} -500 -480 0 0 {name=p4 lab=ck250}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -400 0 0 {name=p6 lab=vss}
T {LOCAL CLOCK AND RESET} -200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} -180 30 0 0 {name=l3 lab=ckn}
C {lab_pin.sym} -180 0 0 0 {name=l4 lab=vdd}
T {ckn to six clocked gates, twice the nMOS for equal edges} -160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} -220 200 0 0 {name=l6 lab=ck}
C {lab_pin.sym} -180 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l8 lab=vss}
T {fast edge keeps the ck and ckn overlap short} -160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -220 500 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} -180 530 0 0 {name=l11 lab=rst}
C {lab_pin.sym} -180 500 0 0 {name=l12 lab=vdd}
T {reset is slow and static, near minimum} -160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l13 lab=rst}
C {lab_pin.sym} -220 700 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} -180 730 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -180 700 0 0 {name=l16 lab=vss}
T {minimum: three gates} -160 640 0 0 0.2 0.2 {}
T {JOHNSON COUNTER} 200 -200 0 0 0.2 0.2 {}
T {Two C2MOS flops on ck rising. count rises at the first ck rise after reset and s2 one cycle later, so count falls every 4 ns and ld follows.} 200 -175 0 0 0.2 0.2 {}
T {cmid and s2mid are dynamic while ck is high, count and s2 while ck is low, 0.5 ns at most.} 200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=dp}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=vdd}
T {dcount = NOR(s2, rst), twice the nMOS for two gate pairs} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=dp}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=dcount}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vdd}
T {NOR pull-up} 240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 lab=dcount}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 220 430 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l28 lab=vss}
T {minimum: two gate pairs} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=dcount}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=vss}
T {holds dcount low in reset, so the masters keep the reset value} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=dcount}
C {lab_pin.sym} 820 30 0 0 {name=l35 lab=cmp}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
T {count master, open while ck is low: twice the nMOS width for equal edges} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=cmp}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=cmid}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=vdd}
T {count master, open while ck is low clock} 840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=cmid}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=cmn}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
T {minimum: cmid drives at most two gate pairs} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=cmn}
C {lab_pin.sym} 780 600 0 0 {name=l46 lab=dcount}
C {lab_pin.sym} 820 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l48 lab=vss}
T {minimum: cmid drives at most two gate pairs} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 1420 -170 0 0 {name=l51 lab=rp}
C {lab_pin.sym} 1420 -200 0 0 {name=l52 lab=vdd}
T {cuts the slave pull-up in reset} 1440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l53 lab=rp}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=cmid}
C {lab_pin.sym} 1420 30 0 0 {name=l55 lab=cp}
C {lab_pin.sym} 1420 0 0 0 {name=l56 lab=vdd}
T {count slave: twice the nMOS width for equal edges} 1440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M15 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l57 lab=cp}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=ckn}
C {lab_pin.sym} 1420 230 0 0 {name=l59 lab=count}
C {lab_pin.sym} 1420 200 0 0 {name=l60 lab=vdd}
T {count slave clock, open while ck is high} 1440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=count}
C {lab_pin.sym} 1380 400 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 1420 430 0 0 {name=l63 lab=cn}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=vss}
T {count starts the ld path, so wide for a short clock-to-output} 1440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l65 lab=cn}
C {lab_pin.sym} 1380 600 0 0 {name=l66 lab=cmid}
C {lab_pin.sym} 1420 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l68 lab=vss}
T {count starts the ld path, so wide for a short clock-to-output} 1440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l69 lab=count}
C {lab_pin.sym} 1680 400 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1720 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l72 lab=vss}
T {asynchronous reset of count, minimum: it only works against a closed slave} 1740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l74 lab=count}
C {lab_pin.sym} 2020 30 0 0 {name=l75 lab=smp}
C {lab_pin.sym} 2020 0 0 0 {name=l76 lab=vdd}
T {s2 master, open while ck is low: twice the nMOS width for equal edges} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l77 lab=smp}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=ck}
C {lab_pin.sym} 2020 230 0 0 {name=l79 lab=s2mid}
C {lab_pin.sym} 2020 200 0 0 {name=l80 lab=vdd}
T {s2 master, open while ck is low clock} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l81 lab=s2mid}
C {lab_pin.sym} 1980 400 0 0 {name=l82 lab=ckn}
C {lab_pin.sym} 2020 430 0 0 {name=l83 lab=smn}
C {lab_pin.sym} 2020 400 0 0 {name=l84 lab=vss}
T {minimum: s2mid drives at most two gate pairs} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l85 lab=smn}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=count}
C {lab_pin.sym} 2020 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l88 lab=vss}
T {minimum: s2mid drives at most two gate pairs} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l90 lab=s2mid}
C {lab_pin.sym} 2320 30 0 0 {name=l91 lab=ssp}
C {lab_pin.sym} 2320 0 0 0 {name=l92 lab=vdd}
T {s2 slave, open while ck is high: twice the nMOS width for equal edges} 2340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l93 lab=ssp}
C {lab_pin.sym} 2280 200 0 0 {name=l94 lab=ckn}
C {lab_pin.sym} 2320 230 0 0 {name=l95 lab=s2}
C {lab_pin.sym} 2320 200 0 0 {name=l96 lab=vdd}
T {s2 slave, open while ck is high clock} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l97 lab=s2}
C {lab_pin.sym} 2280 400 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 2320 430 0 0 {name=l99 lab=ssn}
C {lab_pin.sym} 2320 400 0 0 {name=l100 lab=vss}
T {minimum: s2 drives at most two gate pairs} 2340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l101 lab=ssn}
C {lab_pin.sym} 2280 600 0 0 {name=l102 lab=s2mid}
C {lab_pin.sym} 2320 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l104 lab=vss}
T {minimum: s2 drives at most two gate pairs} 2340 540 0 0 0.2 0.2 {}
T {LOAD PULSE} 200 900 0 0 0.2 0.2 {}
T {ld = s2 AND NOT count, high for the cycle after count falls. Only one input moves at each ck edge, so ld cannot glitch.} 200 925 0 0 0.2 0.2 {}
T {ld must move between the ckdb latch closing at ck rising and the ckd latch closing half a cycle later, so the path is sized for about a quarter cycle at ss.} 200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=l106 lab=count}
C {lab_pin.sym} 220 1130 0 0 {name=l107 lab=countb}
C {lab_pin.sym} 220 1100 0 0 {name=l108 lab=vdd}
T {ld path: gain of about three a stage, twice the nMOS} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l109 lab=countb}
C {lab_pin.sym} 180 1300 0 0 {name=l110 lab=count}
C {lab_pin.sym} 220 1330 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 220 1300 0 0 {name=l112 lab=vss}
T {ld path: drives the NAND} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 580 1100 0 0 {name=l114 lab=countb}
C {lab_pin.sym} 620 1130 0 0 {name=l115 lab=ldb}
C {lab_pin.sym} 620 1100 0 0 {name=l116 lab=vdd}
T {NAND pull-up, one device on at a time} 640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=M30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 880 1100 0 0 {name=l118 lab=s2}
C {lab_pin.sym} 920 1130 0 0 {name=l119 lab=ldb}
C {lab_pin.sym} 920 1100 0 0 {name=l120 lab=vdd}
T {NAND pull-up, one device on at a time} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l121 lab=ldb}
C {lab_pin.sym} 580 1300 0 0 {name=l122 lab=countb}
C {lab_pin.sym} 620 1330 0 0 {name=l123 lab=ndn}
C {lab_pin.sym} 620 1300 0 0 {name=l124 lab=vss}
T {NAND pull-down: two in series, as wide as the pull-up} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l125 lab=ndn}
C {lab_pin.sym} 580 1500 0 0 {name=l126 lab=s2}
C {lab_pin.sym} 620 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l128 lab=vss}
T {NAND pull-down: two in series, as wide as the pull-up} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M33 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1180 1100 0 0 {name=l130 lab=ldb}
C {lab_pin.sym} 1220 1130 0 0 {name=l131 lab=ld}
C {lab_pin.sym} 1220 1100 0 0 {name=l132 lab=vdd}
T {ld driver: 20 fF of route and four 1.8 um latch inputs with sharp edges at ss} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M34 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l133 lab=ld}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 lab=ldb}
C {lab_pin.sym} 1220 1330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l136 lab=vss}
T {ld driver, half the pMOS width} 1240 1240 0 0 0.2 0.2 {}
T {WORD CLOCK} 200 1800 0 0 0.2 0.2 {}
T {dcount taken on ck falling gives ck250 high from 1.5 to 3.5 ns after ld rises, in the middle of the time the holding registers stand still.} 200 1825 0 0 0.2 0.2 {}
T {wmid is dynamic while ck is low and wclk while ck is high.} 200 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 180 2000 0 0 {name=l138 lab=dcount}
C {lab_pin.sym} 220 2030 0 0 {name=l139 lab=wmp}
C {lab_pin.sym} 220 2000 0 0 {name=l140 lab=vdd}
T {ck250 master, open while ck is high: twice the nMOS width for equal edges} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l141 lab=wmp}
C {lab_pin.sym} 180 2200 0 0 {name=l142 lab=ckn}
C {lab_pin.sym} 220 2230 0 0 {name=l143 lab=wmid}
C {lab_pin.sym} 220 2200 0 0 {name=l144 lab=vdd}
T {ck250 master, open while ck is high clock} 240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l145 lab=wmid}
C {lab_pin.sym} 180 2400 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 220 2430 0 0 {name=l147 lab=wmn}
C {lab_pin.sym} 220 2400 0 0 {name=l148 lab=vss}
T {minimum: wmid drives at most two gate pairs} 240 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l149 lab=wmn}
C {lab_pin.sym} 180 2600 0 0 {name=l150 lab=dcount}
C {lab_pin.sym} 220 2630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l152 lab=vss}
T {minimum: wmid drives at most two gate pairs} 240 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l154 lab=wmid}
C {lab_pin.sym} 820 2030 0 0 {name=l155 lab=wsp}
C {lab_pin.sym} 820 2000 0 0 {name=l156 lab=vdd}
T {ck250 slave, open while ck is low: twice the nMOS width for equal edges} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l157 lab=wsp}
C {lab_pin.sym} 780 2200 0 0 {name=l158 lab=ck}
C {lab_pin.sym} 820 2230 0 0 {name=l159 lab=wclk}
C {lab_pin.sym} 820 2200 0 0 {name=l160 lab=vdd}
T {ck250 slave, open while ck is low clock} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l161 lab=wclk}
C {lab_pin.sym} 780 2400 0 0 {name=l162 lab=ckn}
C {lab_pin.sym} 820 2430 0 0 {name=l163 lab=wsn}
C {lab_pin.sym} 820 2400 0 0 {name=l164 lab=vss}
T {minimum: wclk drives at most two gate pairs} 840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l165 lab=wsn}
C {lab_pin.sym} 780 2600 0 0 {name=l166 lab=wmid}
C {lab_pin.sym} 820 2630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 820 2600 0 0 {name=l168 lab=vss}
T {minimum: wclk drives at most two gate pairs} 840 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1380 2000 0 0 {name=l170 lab=wclk}
C {lab_pin.sym} 1420 2030 0 0 {name=l171 lab=ck250n}
C {lab_pin.sym} 1420 2000 0 0 {name=l172 lab=vdd}
T {first buffer, a quarter of the driver} 1440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2200 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=l173 lab=ck250n}
C {lab_pin.sym} 1380 2200 0 0 {name=l174 lab=wclk}
C {lab_pin.sym} 1420 2230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1420 2200 0 0 {name=l176 lab=vss}
T {first buffer} 1440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2000 0 0 {name=M45 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1970 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1680 2000 0 0 {name=l178 lab=ck250n}
C {lab_pin.sym} 1720 2030 0 0 {name=l179 lab=ck250}
C {lab_pin.sym} 1720 2000 0 0 {name=l180 lab=vdd}
T {ck250 driver: 40 fF of route, four cells and the logic input in about 0.1 ns} 1740 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2200 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2170 0 0 {name=l181 lab=ck250}
C {lab_pin.sym} 1680 2200 0 0 {name=l182 lab=ck250n}
C {lab_pin.sym} 1720 2230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1720 2200 0 0 {name=l184 lab=vss}
T {ck250 driver, half the pMOS width} 1740 2140 0 0 0.2 0.2 {}
