v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {detector: PMOS min detector on the four tank nodes, replica with an rhigh offset, 5T comparator, output gated by EN} 0 -400 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=TIP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=TIN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=TQP}
C {ipin.sym} -200 200 0 0 {name=p6 lab=TQN}
C {iopin.sym} -200 240 0 0 {name=p7 lab=IBIAS}
C {ipin.sym} -200 280 0 0 {name=p8 lab=EN}
C {opin.sym} -200 320 0 0 {name=p9 lab=AMP_OK}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1: bias diode for the 10 uA from headsrc IDET; L 1u for matching of the mirrors below} 270 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 830 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 870 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M2: copy of M1, 10 uA into the PMOS diode M3} 920 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {M3: PMOS bias diode for the two follower sources} 1570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 30 0 1 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 2130 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2170 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {M4: 10 uA into the rectifier: 2.5 uA a follower, weak inversion for a sharp min} 2220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=AR}
C {lab_pin.sym} 180 260 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {M5: 10 uA into the replica, matched to M4} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 850 260 0 0 {name=R1 w=0.5u l=6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 230 0 1 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 850 290 0 1 {name=l22 sig_type=std_logic lab=S}
T {R1: level shift plus offset: 10 uA x (R1 - R2), about 27 mV; with the pull-down M19 the threshold is
0.34 / 0.37 / 0.32 V of differential tank amplitude at typ / slow / fast (0.42 / 0.46 / 0.38 with R1 6.8u),
about half the final amplitude (0.67 / 0.64 V), so that AMP_OK rises near 75% of it while the tank grows;
the shift of about 0.16 V lifts the comparator inputs for the NMOS pair} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 260 0 0 {name=R2 w=0.5u l=5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 1 {name=l23 sig_type=std_logic lab=AR}
C {lab_pin.sym} 1500 290 0 1 {name=l24 sig_type=std_logic lab=SR}
T {R2: replica level shift, same material as R1 so the offset tracks the shift} 1570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 290 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 260 0 0 {name=l26 sig_type=std_logic lab=TIP}
C {lab_pin.sym} 2170 230 0 1 {name=l27 sig_type=std_logic lab=S}
C {lab_pin.sym} 2170 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {M6: rectifier follower on TIP: gate only on the tank, a few fF, same on all four nodes} 2220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 520 0 0 {name=l30 sig_type=std_logic lab=TIN}
C {lab_pin.sym} 220 490 0 1 {name=l31 sig_type=std_logic lab=S}
C {lab_pin.sym} 220 520 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {M7: rectifier follower on TIN} 270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 520 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 550 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 520 0 0 {name=l34 sig_type=std_logic lab=TQP}
C {lab_pin.sym} 870 490 0 1 {name=l35 sig_type=std_logic lab=S}
C {lab_pin.sym} 870 520 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {M8: rectifier follower on TQP} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 520 0 0 {name=l38 sig_type=std_logic lab=TQN}
C {lab_pin.sym} 1520 490 0 1 {name=l39 sig_type=std_logic lab=S}
C {lab_pin.sym} 1520 520 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {M9: rectifier follower on TQN} 1570 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 550 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 520 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 490 0 1 {name=l43 sig_type=std_logic lab=SR}
C {lab_pin.sym} 2170 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {M10: replica follower, gate at 0 V as the tank DC} 2220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 780 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 750 0 1 {name=l47 sig_type=std_logic lab=SR}
C {lab_pin.sym} 220 780 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {M11: replica follower} 270 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 780 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 810 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 750 0 1 {name=l51 sig_type=std_logic lab=SR}
C {lab_pin.sym} 870 780 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {M12: replica follower} 920 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 780 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l55 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1520 780 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {M13: replica follower} 1570 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2150 780 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2150 750 0 1 {name=l57 sig_type=std_logic lab=S}
C {lab_pin.sym} 2150 810 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {C1: hold cap on the min node, about 0.1 pF: 4f ripple small against the offset} 2220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1040 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 1 {name=l59 sig_type=std_logic lab=SR}
C {lab_pin.sym} 200 1070 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {C2: same cap on the replica so both sides rise together while the bias rises, DR-5} 270 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1040 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1010 0 1 {name=l61 sig_type=std_logic lab=X}
C {lab_pin.sym} 830 1040 0 0 {name=l62 sig_type=std_logic lab=A}
C {lab_pin.sym} 870 1070 0 1 {name=l63 sig_type=std_logic lab=TL}
C {lab_pin.sym} 870 1040 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {M14: comparator input, rectifier side} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l65 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1480 1040 0 0 {name=l66 sig_type=std_logic lab=AR}
C {lab_pin.sym} 1520 1070 0 1 {name=l67 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1520 1040 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {M15: comparator input, replica side} 1570 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1040 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1010 0 1 {name=l69 sig_type=std_logic lab=TL}
C {lab_pin.sym} 2130 1040 0 0 {name=l70 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2170 1070 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1040 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {M16: comparator tail 10 uA, copy of M1} 2220 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l73 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 1300 0 0 {name=l74 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 1270 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1300 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {M17: mirror load diode on the replica side} 270 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1300 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1330 0 1 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 830 1300 0 0 {name=l78 sig_type=std_logic lab=Y}
C {lab_pin.sym} 870 1270 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1300 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {M18: mirror load output: X rises when the rectifier side falls below the replica} 920 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=M19 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l81 sig_type=std_logic lab=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l82 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1520 1330 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1300 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {M19: pull-down of one fifth of the tail on X: AMP_OK low at balance at any bias level, DR-5} 1570 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1270 0 1 {name=l85 sig_type=std_logic lab=X}
C {lab_pin.sym} 2130 1300 0 0 {name=l86 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 1330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1300 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {M20: sleep: X to VSS} 2220 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1560 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1590 0 1 {name=l89 sig_type=std_logic lab=XB}
C {lab_pin.sym} 180 1560 0 0 {name=l90 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 1530 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1560 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {M21: first output inverter} 270 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1560 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1530 0 1 {name=l93 sig_type=std_logic lab=XB}
C {lab_pin.sym} 830 1560 0 0 {name=l94 sig_type=std_logic lab=X}
C {lab_pin.sym} 870 1590 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1560 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {M22: first output inverter} 920 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1560 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1590 0 1 {name=l97 sig_type=std_logic lab=OM}
C {lab_pin.sym} 1480 1560 0 0 {name=l98 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1520 1530 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1560 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {M23: NOR2 of XB and ENB: AMP_OK = X and EN, EN low forces AMP_OK low at once} 1570 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1560 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1590 0 1 {name=l101 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 2130 1560 0 0 {name=l102 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 1530 0 1 {name=l103 sig_type=std_logic lab=OM}
C {lab_pin.sym} 2170 1560 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {M24: NOR2 series PMOS} 2220 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1820 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l105 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 180 1820 0 0 {name=l106 sig_type=std_logic lab=XB}
C {lab_pin.sym} 220 1850 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1820 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {M25: NOR2 pull-down} 270 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1820 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1790 0 1 {name=l109 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 830 1820 0 0 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 870 1850 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1820 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {M26: NOR2 pull-down by ENB} 920 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1820 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1850 0 1 {name=l113 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1480 1820 0 0 {name=l114 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 1790 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1820 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {M27: EN inverter} 1570 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1820 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1790 0 1 {name=l117 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2130 1820 0 0 {name=l118 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2170 1850 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1820 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {M28: EN inverter} 2220 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l121 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 2080 0 0 {name=l122 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 2110 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2080 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {M29: sleep: bias node to VSS} 270 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 2080 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 2110 0 1 {name=l125 sig_type=std_logic lab=PB}
C {lab_pin.sym} 830 2080 0 0 {name=l126 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 2050 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 2080 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {M30: sleep: PMOS bias gate to VDD} 920 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 1 {name=l129 sig_type=std_logic lab=S}
C {lab_pin.sym} 1480 2080 0 0 {name=l130 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 2110 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2080 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {M31: sleep: min node to VSS, both sides start equal at wake} 1570 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 2080 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 2050 0 1 {name=l133 sig_type=std_logic lab=SR}
C {lab_pin.sym} 2130 2080 0 0 {name=l134 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 2110 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 2080 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {M32: sleep: replica node to VSS} 2220 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2340 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 2310 0 1 {name=l137 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 200 2370 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {C3: estimated wire load on AMP_OK, 5 fF} 270 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 2340 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 850 2310 0 1 {name=l139 sig_type=std_logic lab=X}
C {lab_pin.sym} 850 2370 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {C4: estimated wire load on X, 2 fF} 920 2270 0 0 0.2 0.2 {}
