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
frequency. The two devices' 2f currents into VTUNE cancel.} -20 -400 0 0 0.25 0.25 {}
T {MP1..MP8 (gates on TP), MN1..MN8 (gates on TN): W 5u L 0.8u, 2 fingers of 2.5u each, 40u a side,
32 um2 of gate a side. Sized for a span of about 150 MHz over VTUNE 0.2 to 1.0 V at one band code
(the band plan wants >= 150 MHz a code, steps of 35 MHz). Eight instances a side, and L 0.8u rather
than 0.4u: the kit draws its length mismatch (2 nm) once an instance whatever its area; 2 nm on one
80u x 0.4u side moved the quadrature by 1.25 deg, on one of eight 10u x 0.4u instances by 0.15 deg;
at L 0.8u each instance moves it by half that. The longer channel's series resistance still leaves
the varactor's Q well above the tank's 10 at 2.44 GHz (the tank amplitude moved by under 2%).} -20 -300 0 0 0.2 0.2 {}
T {CV: 20 fF, n-well of both devices to substrate and the VTUNE wire (estimate).} 400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=TN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=lcv1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 400 30 0 0 {name=lcv2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MN1 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=TN}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=TP}
C {lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MN2 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l13 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=TN}
C {lab_pin.sym} 220 170 0 1 {name=l15 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 220 200 0 1 {name=l16 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP3 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=TP}
C {lab_pin.sym} 420 -30 0 1 {name=l19 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MN3 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=TN}
C {lab_pin.sym} 420 170 0 1 {name=l23 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 -30 0 1 {name=l27 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MN4 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 170 0 1 {name=l31 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP5 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l33 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=TP}
C {lab_pin.sym} 820 -30 0 1 {name=l35 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 0 0 1 {name=l36 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MN5 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l37 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 780 200 0 0 {name=l38 sig_type=std_logic lab=TN}
C {lab_pin.sym} 820 170 0 1 {name=l39 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 820 200 0 1 {name=l40 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP6 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l41 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 0 0 0 {name=l42 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 0 0 1 {name=l44 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MN6 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l45 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1020 170 0 1 {name=l47 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1020 200 0 1 {name=l48 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP7 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l49 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MN7 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l53 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1180 200 0 0 {name=l54 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1220 170 0 1 {name=l55 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1220 200 0 1 {name=l56 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP8 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l57 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 0 0 0 {name=l58 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1420 -30 0 1 {name=l59 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 0 0 1 {name=l60 sig_type=std_logic lab=VTUNE}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MN8 l=0.8u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l61 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1420 170 0 1 {name=l63 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1420 200 0 1 {name=l64 sig_type=std_logic lab=VTUNE}
