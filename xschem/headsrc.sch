v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {headsrc: cascoded PMOS head source, ratio 40 to IREF, rsil/cmim gate filter, enable} 0 -400 0 0 0.25 0.25 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -200 120 0 0 {name=p4 lab=EN}
C {opin.sym} -200 160 0 0 {name=p5 lab=HEAD_I}
C {opin.sym} -200 200 0 0 {name=p6 lab=HEAD_Q}
C {opin.sym} -200 240 0 0 {name=p7 lab=IDET}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 sig_type=std_logic lab=SR}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=GR}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {M1: reference mirror unit at 50 uA, diode-connected through cascode M2; L 0.2u, W 8u: Vsd about 0.15 V at slow leaves the cascode its saturation, gate C of M3 and M5 stays near 0.7 pF for DR-4} 270 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 0 0 0 {name=M2 l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l5 sig_type=std_logic lab=GR}
C {lab_pin.sym} 830 0 0 0 {name=l6 sig_type=std_logic lab=CB}
C {lab_pin.sym} 870 -30 0 1 {name=l7 sig_type=std_logic lab=SR}
C {lab_pin.sym} 870 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {M2: reference cascode, same density as M4 and M6 so M1 sees the Vsd of M3 and M5 and the ratio holds} 920 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=0.5u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l9 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1500 30 0 1 {name=l10 sig_type=std_logic lab=CB}
T {R1: low-voltage cascode bias from the reference current: CB = GR - I_REF R1, about 0.11 V at 50 uA; sets Vsd of M1, M3, M5} 1570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -30 0 1 {name=l11 sig_type=std_logic lab=CB}
C {lab_pin.sym} 2130 0 0 0 {name=l12 sig_type=std_logic lab=ENd}
C {lab_pin.sym} 2170 30 0 1 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2170 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {M9: branch cut in sleep: IREF rests at VSS and draws nothing. NMOS: the pin side sits at 0.28 V at slow, where a PMOS with its gate at VSS would not conduct} 2220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 260 0 0 {name=M4 l=0.2u w=480u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 290 0 1 {name=l19 sig_type=std_logic lab=HEAD_I}
C {lab_pin.sym} 830 260 0 0 {name=l20 sig_type=std_logic lab=CB}
C {lab_pin.sym} 870 230 0 1 {name=l21 sig_type=std_logic lab=SI}
C {lab_pin.sym} 870 260 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {M4: cascode, 40 units of M2; L 0.2u: gate C on CB sets the wake tail, rout about 7 kOhm at typ} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 260 0 0 {name=M6 l=0.2u w=480u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 290 0 1 {name=l27 sig_type=std_logic lab=HEAD_Q}
C {lab_pin.sym} 2130 260 0 0 {name=l28 sig_type=std_logic lab=CB}
C {lab_pin.sym} 2170 230 0 1 {name=l29 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 2170 260 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {M6: cascode, 40 units of M2} 2220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M7 l=0.2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l31 sig_type=std_logic lab=SD}
C {lab_pin.sym} 180 520 0 0 {name=l32 sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 490 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 520 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {M7: one fifth of M1: 10 uA detector bias} 270 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 520 0 0 {name=M8 l=0.2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 550 0 1 {name=l35 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 830 520 0 0 {name=l36 sig_type=std_logic lab=CB}
C {lab_pin.sym} 870 490 0 1 {name=l37 sig_type=std_logic lab=SD}
C {lab_pin.sym} 870 520 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {M8: cascode, one fifth of M2} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 520 0 0 {name=R2 w=0.5u l=36u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 1 {name=l39 sig_type=std_logic lab=GR}
C {lab_pin.sym} 1500 550 0 1 {name=l40 sig_type=std_logic lab=GO}
T {R2: gate filter R about 0.5 kOhm with C1: corner near 0.3 GHz, well above 1 MHz, takes noise near 2 f0 off the mirror gate} 1570 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2150 520 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2150 490 0 1 {name=l41 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2150 550 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {C1: gate filter C to VDD, about 0.4 pF: gate follows the supply; gate-node C with M3 M5 M7 about 1.1 pF, under 1.5 pF for DR-4} 2220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l43 sig_type=std_logic lab=GO}
C {lab_pin.sym} 180 780 0 0 {name=l44 sig_type=std_logic lab=ENd}
C {lab_pin.sym} 220 750 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 780 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {M10: sleep pull-up: mirror gates to VDD, outputs and IDET off} 270 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 780 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 810 0 1 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 830 780 0 0 {name=l48 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 750 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 780 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {M11: EN inverter} 920 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l51 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1480 780 0 0 {name=l52 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 810 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {M12: EN inverter} 1570 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 780 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 810 0 1 {name=l55 sig_type=std_logic lab=ENd}
C {lab_pin.sym} 2130 780 0 0 {name=l56 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 750 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 780 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {M13: second inverter: buffered EN for M9 and M10} 2220 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l59 sig_type=std_logic lab=ENd}
C {lab_pin.sym} 180 1040 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 1070 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1040 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {M14: second inverter} 270 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 1040 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 850 1010 0 1 {name=l63 sig_type=std_logic lab=KK}
C {lab_pin.sym} 850 1070 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {C2: wake kick: held at VSS in sleep, takes charge off the cascode gate node at wake, about equal to its gate C} 920 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l65 sig_type=std_logic lab=KK}
C {lab_pin.sym} 1480 1040 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 1070 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1040 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {M15: kick precharge to VSS in sleep} 1570 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1040 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1070 0 1 {name=l69 sig_type=std_logic lab=KD}
C {lab_pin.sym} 2130 1040 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 1010 0 1 {name=l71 sig_type=std_logic lab=CB}
C {lab_pin.sym} 2170 1040 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {M16: kick switch: cuts the kick path in sleep} 2220 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l73 sig_type=std_logic lab=KK}
C {lab_pin.sym} 180 1300 0 0 {name=l74 sig_type=std_logic lab=KK}
C {lab_pin.sym} 220 1270 0 1 {name=l75 sig_type=std_logic lab=KD}
C {lab_pin.sym} 220 1300 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {M17: kick diode: shares charge until CB - KK = Vth, so it stops above the cascode gate level at every corner, no overshoot} 270 1230 0 0 0.2 0.2 {}
T {mirror outputs} 0 2440 0 0 0.3 0.3 {}
T {M3 and M5 are eight instances of five fingers each (merge_fingers shares the 40 drawn fingers over them): the kit draws its 2 nm length offset once an instance, so one 320u instance moved one core's current by 1%.} 0 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2600 0 0 {name=M3A l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 1 {name=l139 sig_type=std_logic lab=SI}
C {lab_pin.sym} 180 2600 0 0 {name=l140 sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 2570 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2600 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {M3A to M3H: HEAD_I mirror, 2.0 mA in all} 270 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 2600 0 0 {name=M3B l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 2630 0 1 {name=l143 sig_type=std_logic lab=SI}
C {lab_pin.sym} 830 2600 0 0 {name=l144 sig_type=std_logic lab=GO}
C {lab_pin.sym} 870 2570 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 2600 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=M3C l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 1 {name=l147 sig_type=std_logic lab=SI}
C {lab_pin.sym} 1480 2600 0 0 {name=l148 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1520 2570 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2600 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 2600 0 0 {name=M3D l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 2630 0 1 {name=l151 sig_type=std_logic lab=SI}
C {lab_pin.sym} 2130 2600 0 0 {name=l152 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2170 2570 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 2600 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2860 0 0 {name=M3E l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2890 0 1 {name=l155 sig_type=std_logic lab=SI}
C {lab_pin.sym} 180 2860 0 0 {name=l156 sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 2830 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2860 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 2860 0 0 {name=M3F l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 2890 0 1 {name=l159 sig_type=std_logic lab=SI}
C {lab_pin.sym} 830 2860 0 0 {name=l160 sig_type=std_logic lab=GO}
C {lab_pin.sym} 870 2830 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 2860 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2860 0 0 {name=M3G l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2890 0 1 {name=l163 sig_type=std_logic lab=SI}
C {lab_pin.sym} 1480 2860 0 0 {name=l164 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1520 2830 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2860 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 2860 0 0 {name=M3H l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 2890 0 1 {name=l167 sig_type=std_logic lab=SI}
C {lab_pin.sym} 2130 2860 0 0 {name=l168 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2170 2830 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 2860 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3120 0 0 {name=M5A l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3150 0 1 {name=l171 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 180 3120 0 0 {name=l172 sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 3090 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3120 0 1 {name=l174 sig_type=std_logic lab=VDD}
T {M5A to M5H: HEAD_Q mirror} 270 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 3120 0 0 {name=M5B l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 3150 0 1 {name=l175 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 830 3120 0 0 {name=l176 sig_type=std_logic lab=GO}
C {lab_pin.sym} 870 3090 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 3120 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3120 0 0 {name=M5C l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3150 0 1 {name=l179 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 1480 3120 0 0 {name=l180 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1520 3090 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3120 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 3120 0 0 {name=M5D l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 3150 0 1 {name=l183 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 2130 3120 0 0 {name=l184 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2170 3090 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 3120 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3380 0 0 {name=M5E l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3410 0 1 {name=l187 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 180 3380 0 0 {name=l188 sig_type=std_logic lab=GO}
C {lab_pin.sym} 220 3350 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3380 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 3380 0 0 {name=M5F l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 3410 0 1 {name=l191 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 830 3380 0 0 {name=l192 sig_type=std_logic lab=GO}
C {lab_pin.sym} 870 3350 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 3380 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3380 0 0 {name=M5G l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3410 0 1 {name=l195 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 1480 3380 0 0 {name=l196 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1520 3350 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3380 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 3380 0 0 {name=M5H l=0.2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 3410 0 1 {name=l199 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 2130 3380 0 0 {name=l200 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2170 3350 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 3380 0 1 {name=l202 sig_type=std_logic lab=VDD}
