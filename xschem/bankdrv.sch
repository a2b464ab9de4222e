v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bankdrv: band switch gate drivers at two NMOS Vgs} 0 -400 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 120 0 0 {name=p4 lab=BP}
C {ipin.sym} -200 160 0 0 {name=p5 lab=B0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=B1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=B2}
C {opin.sym} -200 280 0 0 {name=p8 lab=G0}
C {opin.sym} -200 320 0 0 {name=p9 lab=G1}
C {opin.sym} -200 360 0 0 {name=p10 lab=G2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=BP}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {M1: copy of the buffers' constant-gm PMOS (BP): 14 / 20 / 29 uA (slow / typ / fast)} 270 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 830 0 0 0 {name=l6 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 870 -30 0 1 {name=l7 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 870 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M2: upper diode; VBH 0.92 / 0.86 / 0.84 V, not following VDD, so the switches' loss and the tank's amplitude do not (pushing)} 920 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1520 -30 0 1 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1520 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M3: lower diode} 1570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 0 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 -30 0 1 {name=l15 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 2170 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M4: VBH to VSS in sleep} 2220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l17 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 260 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {M5: EN inverter} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 260 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 290 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 260 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 230 0 1 {name=l23 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 870 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {M6: EN inverter} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MPA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l25 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 1480 260 0 0 {name=l26 sig_type=std_logic lab=B0}
C {lab_pin.sym} 1520 230 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MPA0: B0 inverter on VDD} 1570 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 260 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 290 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 260 0 0 {name=l30 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2170 230 0 1 {name=l31 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 2170 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MNA0: B0 inverter on VDD} 2220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MPB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l33 sig_type=std_logic lab=G0}
C {lab_pin.sym} 180 520 0 0 {name=l34 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=VBH}
T {MPB0: G0 high at VBH; off while NB0 sits at VDD, above VBH} 270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 520 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 520 0 0 {name=l38 sig_type=std_logic lab=NB0}
C {lab_pin.sym} 870 490 0 1 {name=l39 sig_type=std_logic lab=G0}
C {lab_pin.sym} 870 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MNB0: G0 low} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MNO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 520 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 490 0 1 {name=l43 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1520 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MNO0: G0 held low in sleep, when VBH is down} 1570 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 520 0 0 {name=MPA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 550 0 1 {name=l45 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 2130 520 0 0 {name=l46 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2170 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MPA1: B1 inverter on VDD} 2220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 780 0 0 {name=l50 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 750 0 1 {name=l51 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 220 780 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MNA1: B1 inverter on VDD} 270 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 780 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 810 0 1 {name=l53 sig_type=std_logic lab=G1}
C {lab_pin.sym} 830 780 0 0 {name=l54 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 870 750 0 1 {name=l55 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 870 780 0 1 {name=l56 sig_type=std_logic lab=VBH}
T {MPB1: G1 high at VBH; off while NB1 sits at VDD, above VBH} 920 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 780 0 0 {name=l58 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 1520 750 0 1 {name=l59 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1520 780 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MNB1: G1 low} 1570 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 780 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 810 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 780 0 0 {name=l62 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 750 0 1 {name=l63 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2170 780 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MNO1: G1 held low in sleep, when VBH is down} 2220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=MPA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l65 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 180 1040 0 0 {name=l66 sig_type=std_logic lab=B2}
C {lab_pin.sym} 220 1010 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1040 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MPA2: B2 inverter on VDD} 270 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1040 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1070 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 1040 0 0 {name=l70 sig_type=std_logic lab=B2}
C {lab_pin.sym} 870 1010 0 1 {name=l71 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 870 1040 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MNA2: B2 inverter on VDD} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1040 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l73 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1480 1040 0 0 {name=l74 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1520 1010 0 1 {name=l75 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 1520 1040 0 1 {name=l76 sig_type=std_logic lab=VBH}
T {MPB2: G2 high at VBH; off while NB2 sits at VDD, above VBH} 1570 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1040 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1070 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1040 0 0 {name=l78 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 2170 1010 0 1 {name=l79 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2170 1040 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MNB2: G2 low} 2220 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MNO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1300 0 0 {name=l82 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 1270 0 1 {name=l83 sig_type=std_logic lab=G2}
C {lab_pin.sym} 220 1300 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {MNO2: G2 held low in sleep, when VBH is down} 270 1230 0 0 0.2 0.2 {}
