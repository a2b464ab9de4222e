v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -300 0 0 {name=p6 lab=FBO}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=FBI}
T {buffer: one of the four berthquad output buffers, fed from one tank node (0 V DC, about +-0.35 V at 2.44 GHz).
IN -> C1 (MIM) -> X -> inverter 1 (MP1/MN1, source switches MP1S/MN1S, self-biased by R1 from FBI; FBO = its output,
FBI tied to FBO in the macro) -> mid inverter (MPM/MNM) -> output inverter (MP2/MN2) -> OUT, into one mixer switch gate.
Three inversions: OUT is in anti-phase with IN, alike for all four buffers, so the I-Q phase is unchanged.
EN (EN_BUF, high = on). Sleep (EN low): MP1S off cuts the only path from VDD into FBO, MNPD pulls FBO and (through R1)
X to VSS, MID sits at VDD and OUT at VSS; NS1 is held at VSS by MN1S; PS1 only by leakage (MP1S off, MP1 near off).
Figures (schematic, scratch transient and .ac runs at typ): 0.29 mA at 2.44 GHz, OUT swing 1.06 VDD pp, input 10.0 fF at 1.08 V and 11.1 fF at 1.32 V.} -400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=IN}
T {C1: MIM 4.5u x 4.5u, about 31 fF. Sets k = C1/(C1 + C_X) = 0.7: X swings +-0.24 V,
the least that still gives 0.92 VDD at OUT at ss, 1.08 V, -20 C (3.8u x 3.8u: 0.75).
Input load = C1 in series with C_X, about 10 fF of the 60 fF budget; a smaller k
cuts the VDD dependence of C_X that reaches the tank (k squared).
Bottom plate on IN: its substrate parasitic lands on the tank, not on X.} -330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=X}
T {R1: rhigh 0.5u x 30u, about 90 kOhm. Self-bias of X at
inverter 1 trip point; R1 (C1 + C_X) about 4 ns, inside
the 15 ns buffer line of the wake budget. 20u gave a
loop phase margin of 55 deg at slow, 30u gives 66.} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CX model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {CX: 5 fF, X wiring
(C1 plate to gates
and R1), estimate.} 170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=FBO}
C {lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {MP1: W 4u (2 x 2u) L 0.13u. Inverter 1 pull-up, twice MN1
for a trip point near VDD/2. Its Vt mismatch gives
about 0.29 deg of delay sigma (10 mV steps, typ).} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP1S l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l11 sig_type=std_logic lab=PS1}
C {lab_pin.sym} -20 180 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {MP1S: W 8u (4 x 2u), enable switch in MP1 source, gate ENB.
Twice MP1 so its drop stays small at 1.08 V. A cascode here
(drain side) kept the Miller charge off X but cost loop
phase margin: 51 deg at typ.} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN1S l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l15 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -20 800 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MN1S: W 4u (2 x 2u), gate on VDD: the same source drop as
MP1S on the other side, so trip point and edges stay balanced.} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l19 sig_type=std_logic lab=FBO}
C {lab_pin.sym} -20 680 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 710 0 1 {name=l21 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 20 680 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MN1: W 2u L 0.13u. Inverter 1 pull-down. The largest
delay-mismatch share (0.68 deg sigma per buffer, typ):
larger W raises C_X and its VDD dependence (pushing).} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MNPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l23 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 380 420 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 450 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 420 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {MNPD: W 0.3u, sleep pull-down
of FBO and, via R1, of X.} 460 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 560 0 0 {name=l28 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 530 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 560 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l31 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 680 0 0 {name=l32 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 710 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 680 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {MPE, MNE: W 0.5u, EN inverter
for ENB (static logic).} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPM l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=MID}
C {lab_pin.sym} 780 300 0 0 {name=l36 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 820 270 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MNM l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l39 sig_type=std_logic lab=MID}
C {lab_pin.sym} 780 420 0 0 {name=l40 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 420 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MPM, MNM: W 8u (4 x 2u) and 4u (2 x 2u). Mid inverter:
restores FBO (0.33 to 0.75 V at slow) to a full swing;
without it inverter 1 cannot drive the output inverter
at ss, 1.08 V, -20 C (swing 0.70 VDD). MNM delay-mismatch
share 0.30 deg sigma.} 860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=MP2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 560 0 0 {name=l44 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 530 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 560 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=MN2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 650 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 680 0 0 {name=l48 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 710 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 680 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MP2, MN2: W 12u (6 x 2u) and 6u (3 x 2u). Output inverter
into the mixer load (6u/0.13u switch gate plus 10 fF of wire,
about 30 fF): full swing at slow, equal edges.} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 560 0 0 {name=CO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 590 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {CO: 5 fF, OUT wiring inside
the cell, estimate.} 1170 620 0 0 0.2 0.2 {}
