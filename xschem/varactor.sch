v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {varactor: inversion-mode PMOS varactor pair of one core. Gates on the tank nodes (0 V DC), source,
drain and n-well on VTUNE: V_GS = -VTUNE, so a higher VTUNE inverts more channel and lowers the
frequency. The two sides' 2f currents into VTUNE cancel.} -20 -520 0 0 0.25 0.25 {}
T {Each side is two device types in parallel, every instance with rfmode=1 (channel, gate and bulk
resistance at 2.44 GHz). The thin-oxide sg13_lv_pmos steps at VTUNE 0.35 to 0.5 V and the thick-oxide
sg13_hv_pmos at 0.55 to 0.8 V, so the sum's large-signal C-V (0.3 V peak swing) is centred in the
0.2 to 1.0 V tune range. Whole macro, code 4, typ: Kvco 271 MHz/V from VTUNE 0.2 to 0.6 V and
181 MHz/V from 0.6 to 1.0 V (340 and 85 with the thin-oxide device alone).
MPL1..16 (gates on TP), MNL1..16 (gates on TN): sg13_lv_pmos W 5u L 0.2u, 2 fingers, 80u a side.
L 0.2u, not 0.8u: the channel's loss goes as L^2, Q about 20 in its step (2.4 at 0.8u).
MPH1..8, MNH1..8: sg13_hv_pmos W 14u L 0.45u, 7 fingers of 2u, 112u a side, Q about 6 in its step.
One side (benches/varactor_cv.sp, typ): 253 / 429 / 535 fF and Q 11.9 / 10.9 / 29 at VTUNE 0.2 / 0.6 /
1.0 V; Q 11 or more at slow and fast. Sized for a span of 180 MHz a band code at typical.
Independent instances: the kit draws a length offset (about 2 nm) once an instance whatever its size,
1% of C at L 0.2u; sixteen and eight draws a side keep the core-to-core C difference small.} -20 -420 0 0 0.2 0.2 {}
T {CV: 20 fF, n-well of both sides to substrate and the VTUNE wire (estimate).} 400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=TN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=lcv1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 400 30 0 0 {name=lcv2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPL1 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 30 0 1 {name=l1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 0 0 0 {name=l2 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 -30 0 1 {name=l3 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MNL1 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 230 0 1 {name=l5 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 170 0 1 {name=l7 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 200 0 1 {name=l8 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPL2 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MNL2 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 230 0 1 {name=l13 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 200 0 0 {name=l14 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 170 0 1 {name=l15 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 200 0 1 {name=l16 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPL3 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 30 0 1 {name=l17 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MNL3 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 230 0 1 {name=l21 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 170 0 1 {name=l23 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPL4 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MNL4 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 230 0 1 {name=l29 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1220 170 0 1 {name=l31 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPL5 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1420 30 0 1 {name=l33 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1420 -30 0 1 {name=l35 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 0 0 1 {name=l36 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MNL5 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1420 230 0 1 {name=l37 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 200 0 0 {name=l38 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1420 170 0 1 {name=l39 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 200 0 1 {name=l40 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPL6 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1620 30 0 1 {name=l41 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MNL6 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1620 230 0 1 {name=l45 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1580 200 0 0 {name=l46 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1620 170 0 1 {name=l47 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 200 0 1 {name=l48 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPL7 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1820 30 0 1 {name=l49 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1780 0 0 0 {name=l50 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1820 -30 0 1 {name=l51 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1820 0 0 1 {name=l52 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MNL7 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1820 230 0 1 {name=l53 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1780 200 0 0 {name=l54 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1820 170 0 1 {name=l55 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1820 200 0 1 {name=l56 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPL8 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2020 30 0 1 {name=l57 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1980 0 0 0 {name=l58 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2020 -30 0 1 {name=l59 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2020 0 0 1 {name=l60 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MNL8 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2020 230 0 1 {name=l61 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1980 200 0 0 {name=l62 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2020 170 0 1 {name=l63 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2020 200 0 1 {name=l64 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPL9 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2220 30 0 1 {name=l65 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2180 0 0 0 {name=l66 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2220 -30 0 1 {name=l67 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2220 0 0 1 {name=l68 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MNL9 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2220 230 0 1 {name=l69 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2180 200 0 0 {name=l70 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2220 170 0 1 {name=l71 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2220 200 0 1 {name=l72 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPL10 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2420 30 0 1 {name=l73 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2380 0 0 0 {name=l74 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2420 -30 0 1 {name=l75 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2420 0 0 1 {name=l76 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MNL10 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2420 230 0 1 {name=l77 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2380 200 0 0 {name=l78 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2420 170 0 1 {name=l79 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2420 200 0 1 {name=l80 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPL11 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2620 30 0 1 {name=l81 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2580 0 0 0 {name=l82 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2620 -30 0 1 {name=l83 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2620 0 0 1 {name=l84 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MNL11 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2620 230 0 1 {name=l85 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2580 200 0 0 {name=l86 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2620 170 0 1 {name=l87 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2620 200 0 1 {name=l88 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPL12 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2820 30 0 1 {name=l89 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2780 0 0 0 {name=l90 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2820 -30 0 1 {name=l91 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2820 0 0 1 {name=l92 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MNL12 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2820 230 0 1 {name=l93 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2780 200 0 0 {name=l94 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2820 170 0 1 {name=l95 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2820 200 0 1 {name=l96 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPL13 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3020 30 0 1 {name=l97 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2980 0 0 0 {name=l98 sig_type=std_logic lab=TP}
C {lab_pin.sym} 3020 -30 0 1 {name=l99 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3020 0 0 1 {name=l100 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MNL13 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3020 230 0 1 {name=l101 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2980 200 0 0 {name=l102 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3020 170 0 1 {name=l103 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3020 200 0 1 {name=l104 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPL14 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3220 30 0 1 {name=l105 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3180 0 0 0 {name=l106 sig_type=std_logic lab=TP}
C {lab_pin.sym} 3220 -30 0 1 {name=l107 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3220 0 0 1 {name=l108 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MNL14 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3220 230 0 1 {name=l109 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3180 200 0 0 {name=l110 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3220 170 0 1 {name=l111 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3220 200 0 1 {name=l112 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MPL15 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3420 30 0 1 {name=l113 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3380 0 0 0 {name=l114 sig_type=std_logic lab=TP}
C {lab_pin.sym} 3420 -30 0 1 {name=l115 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3420 0 0 1 {name=l116 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=MNL15 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3420 230 0 1 {name=l117 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3380 200 0 0 {name=l118 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3420 170 0 1 {name=l119 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3420 200 0 1 {name=l120 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPL16 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3620 30 0 1 {name=l121 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3580 0 0 0 {name=l122 sig_type=std_logic lab=TP}
C {lab_pin.sym} 3620 -30 0 1 {name=l123 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3620 0 0 1 {name=l124 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=MNL16 l=0.2u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 3620 230 0 1 {name=l125 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3580 200 0 0 {name=l126 sig_type=std_logic lab=TN}
C {lab_pin.sym} 3620 170 0 1 {name=l127 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 3620 200 0 1 {name=l128 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPH1 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 430 0 1 {name=l129 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 400 0 0 {name=l130 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 370 0 1 {name=l131 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 400 0 1 {name=l132 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MNH1 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 630 0 1 {name=l133 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 600 0 0 {name=l134 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 570 0 1 {name=l135 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 600 0 1 {name=l136 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPH2 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 430 0 1 {name=l137 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 400 0 0 {name=l138 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 370 0 1 {name=l139 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 400 0 1 {name=l140 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MNH2 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 630 0 1 {name=l141 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 600 0 0 {name=l142 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 570 0 1 {name=l143 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 600 0 1 {name=l144 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPH3 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 430 0 1 {name=l145 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 400 0 0 {name=l146 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 370 0 1 {name=l147 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 400 0 1 {name=l148 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MNH3 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 630 0 1 {name=l149 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 600 0 0 {name=l150 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 570 0 1 {name=l151 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 600 0 1 {name=l152 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPH4 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 430 0 1 {name=l153 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 400 0 0 {name=l154 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 370 0 1 {name=l155 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 400 0 1 {name=l156 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MNH4 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 630 0 1 {name=l157 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 600 0 0 {name=l158 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1220 570 0 1 {name=l159 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 600 0 1 {name=l160 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MPH5 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1420 430 0 1 {name=l161 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 400 0 0 {name=l162 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1420 370 0 1 {name=l163 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 400 0 1 {name=l164 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MNH5 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1420 630 0 1 {name=l165 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 600 0 0 {name=l166 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1420 570 0 1 {name=l167 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 600 0 1 {name=l168 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPH6 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1620 430 0 1 {name=l169 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1580 400 0 0 {name=l170 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1620 370 0 1 {name=l171 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 400 0 1 {name=l172 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MNH6 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1620 630 0 1 {name=l173 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1580 600 0 0 {name=l174 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1620 570 0 1 {name=l175 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 600 0 1 {name=l176 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MPH7 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1820 430 0 1 {name=l177 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1780 400 0 0 {name=l178 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1820 370 0 1 {name=l179 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1820 400 0 1 {name=l180 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MNH7 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1820 630 0 1 {name=l181 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1780 600 0 0 {name=l182 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1820 570 0 1 {name=l183 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1820 600 0 1 {name=l184 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPH8 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2020 430 0 1 {name=l185 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1980 400 0 0 {name=l186 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2020 370 0 1 {name=l187 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2020 400 0 1 {name=l188 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MNH8 l=0.45u w=14u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2020 630 0 1 {name=l189 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1980 600 0 0 {name=l190 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2020 570 0 1 {name=l191 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2020 600 0 1 {name=l192 sig_type=std_logic lab=VTUNE}
