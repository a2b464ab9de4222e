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
MPL1..4 (gates on TP), MNL1..4 (gates on TN): sg13_lv_pmos W 30u L 0.2u, 4 fingers of 7.5u, 120u a side.
L 0.2u, not 0.8u: the channel's loss goes as L^2.
MPH1..2, MNH1..2: sg13_hv_pmos W 84u L 0.45u, 14 fingers of 6u, 168u a side.
Fingers as drawn (layout/qvco_core.tcl): 7.5u and 6u fingers swing 3% less C than 2u ones and lose
Q to gate resistance (.ac, typ, hv part: Q 3.5 / 4.1 / 10.3 against 3.5 / 4.3 / 12.8 at VTUNE 0.2 /
0.6 / 1.0 V). Sized for a span of at least 160 MHz a band code on the extracted core at typical.
Instances: the kit draws a length offset (about 2 nm) once an instance whatever its size, 1% of C at
L 0.2u. Four and two draws a side, not sixteen and eight: each instance with rfmode=1 adds its own NQS
nodes, and the whole macro ran four times slower with the finer split; fewer draws overstate the drawn
varactor's mismatch.} -20 -420 0 0 0.2 0.2 {}
T {Drawn: wiring from the extracted core.} 400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=TN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPL1 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 30 0 1 {name=l1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 0 0 0 {name=l2 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 -30 0 1 {name=l3 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 0 0 1 {name=l4 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MNL1 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 230 0 1 {name=l5 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 200 0 0 {name=l6 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 170 0 1 {name=l7 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 200 0 1 {name=l8 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPL2 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MNL2 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 230 0 1 {name=l13 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 200 0 0 {name=l14 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 170 0 1 {name=l15 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 200 0 1 {name=l16 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPL3 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 30 0 1 {name=l17 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 -30 0 1 {name=l19 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MNL3 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 230 0 1 {name=l21 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 170 0 1 {name=l23 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPL4 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MNL4 l=0.2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 230 0 1 {name=l29 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1220 170 0 1 {name=l31 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPH1 l=0.45u w=84u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 430 0 1 {name=l129 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 400 0 0 {name=l130 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 370 0 1 {name=l131 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 400 0 1 {name=l132 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MNH1 l=0.45u w=84u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 630 0 1 {name=l133 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 600 0 0 {name=l134 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 570 0 1 {name=l135 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 600 0 1 {name=l136 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPH2 l=0.45u w=84u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 430 0 1 {name=l137 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 400 0 0 {name=l138 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 370 0 1 {name=l139 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 400 0 1 {name=l140 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MNH2 l=0.45u w=84u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 630 0 1 {name=l141 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 600 0 0 {name=l142 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 570 0 1 {name=l143 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 600 0 1 {name=l144 sig_type=std_logic lab=VTUNE}
