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
0.2 to 1.0 V tune range. Whole macro, extracted core, code 4, typ (quad, sign-off run full2): Kvco
276 MHz/V from VTUNE 0.2 to 0.6 V and 185 MHz/V from 0.6 to 1.0 V (340 and 85 with the thin-oxide
device alone, schematic, before the resize).
MPL1..8 (gates on TP), MNL1..8 (gates on TN): sg13_lv_pmos W 15u L 0.2u, 2 fingers of 7.5u, 120u a side.
L 0.2u, not 0.8u: the channel's loss goes as L^2.
MPH1..4, MNH1..4: sg13_hv_pmos W 42u L 0.45u, 7 fingers of 6u, 168u a side.
Fingers as drawn (layout/qvco_core.tcl): 7.5u and 6u fingers swing 3% less C than 2u ones and lose
Q to gate resistance (.ac, typ, hv part: Q 3.5 / 4.1 / 10.3 against 3.5 / 4.3 / 12.8 at VTUNE 0.2 /
0.6 / 1.0 V). Sized for a span of at least 160 MHz a band code on the extracted core at typical.
Instances: the kit draws a length offset (about 2 nm) once an instance whatever its size, 1% of C at
L 0.2u. Eight and four draws a side (two and seven drawn fingers each), not sixteen and twenty-eight:
each instance with rfmode=1 adds its own NQS nodes; with four and two draws a side the tank lag spread
sigma 2.37 deg over 10 seeds (quad, extracted core, typ).} -20 -420 0 0 0.2 0.2 {}
T {Drawn: wiring from the extracted core.} 400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=TN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPL1 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 30 0 1 {name=l100 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 0 0 0 {name=l101 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 -30 0 1 {name=l102 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 0 0 1 {name=l103 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MNL1 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 230 0 1 {name=l104 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 200 0 0 {name=l105 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 170 0 1 {name=l106 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 200 0 1 {name=l107 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPL2 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 30 0 1 {name=l108 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 0 0 0 {name=l109 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 -30 0 1 {name=l110 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 0 0 1 {name=l111 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MNL2 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 230 0 1 {name=l112 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 200 0 0 {name=l113 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 170 0 1 {name=l114 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 200 0 1 {name=l115 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPL3 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 30 0 1 {name=l116 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 0 0 0 {name=l117 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 -30 0 1 {name=l118 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 0 0 1 {name=l119 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MNL3 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 230 0 1 {name=l120 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 200 0 0 {name=l121 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 170 0 1 {name=l122 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 200 0 1 {name=l123 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPL4 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 30 0 1 {name=l124 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 0 0 0 {name=l125 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 -30 0 1 {name=l126 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 0 0 1 {name=l127 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MNL4 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 230 0 1 {name=l128 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 200 0 0 {name=l129 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1220 170 0 1 {name=l130 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 200 0 1 {name=l131 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPL5 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1420 30 0 1 {name=l132 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 0 0 0 {name=l133 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1420 -30 0 1 {name=l134 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 0 0 1 {name=l135 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MNL5 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1420 230 0 1 {name=l136 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 200 0 0 {name=l137 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1420 170 0 1 {name=l138 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 200 0 1 {name=l139 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPL6 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1620 30 0 1 {name=l140 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1580 0 0 0 {name=l141 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1620 -30 0 1 {name=l142 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 0 0 1 {name=l143 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MNL6 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1620 230 0 1 {name=l144 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1580 200 0 0 {name=l145 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1620 170 0 1 {name=l146 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1620 200 0 1 {name=l147 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPL7 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1820 30 0 1 {name=l148 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1780 0 0 0 {name=l149 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1820 -30 0 1 {name=l150 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1820 0 0 1 {name=l151 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MNL7 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1820 230 0 1 {name=l152 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1780 200 0 0 {name=l153 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1820 170 0 1 {name=l154 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1820 200 0 1 {name=l155 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPL8 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2020 30 0 1 {name=l156 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1980 0 0 0 {name=l157 sig_type=std_logic lab=TP}
C {lab_pin.sym} 2020 -30 0 1 {name=l158 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2020 0 0 1 {name=l159 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MNL8 l=0.2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 2020 230 0 1 {name=l160 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1980 200 0 0 {name=l161 sig_type=std_logic lab=TN}
C {lab_pin.sym} 2020 170 0 1 {name=l162 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 2020 200 0 1 {name=l163 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MPH1 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 430 0 1 {name=l164 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 400 0 0 {name=l165 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 370 0 1 {name=l166 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 400 0 1 {name=l167 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MNH1 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 630 0 1 {name=l168 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 600 0 0 {name=l169 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 570 0 1 {name=l170 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 600 0 1 {name=l171 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPH2 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 430 0 1 {name=l172 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 400 0 0 {name=l173 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 370 0 1 {name=l174 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 400 0 1 {name=l175 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MNH2 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 820 630 0 1 {name=l176 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 600 0 0 {name=l177 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 570 0 1 {name=l178 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 600 0 1 {name=l179 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MPH3 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 430 0 1 {name=l180 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 400 0 0 {name=l181 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 370 0 1 {name=l182 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 400 0 1 {name=l183 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MNH3 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1020 630 0 1 {name=l184 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 600 0 0 {name=l185 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 570 0 1 {name=l186 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 600 0 1 {name=l187 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPH4 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 430 0 1 {name=l188 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 400 0 0 {name=l189 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 370 0 1 {name=l190 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 400 0 1 {name=l191 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MNH4 l=0.45u w=42u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 1220 630 0 1 {name=l192 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 600 0 0 {name=l193 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1220 570 0 1 {name=l194 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 600 0 1 {name=l195 sig_type=std_logic lab=VTUNE}
