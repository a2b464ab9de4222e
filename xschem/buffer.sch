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
At ss, 1.08 V, -20 C each stage is bandwidth-limited at 2.44 GHz (gain near 1): the chain amplifies, it does not limit,
so OUT swing falls steeply with the tank amplitude (4u/2u inverter 1, 8u/4u mid: 0.81 of VDD for a 0.33 V tank, 0.67
for 0.30 V). Inverter 1 is now 1.5x; the mid inverter's size sets three things against each other: inverter 1's gain,
and with it how far the input load follows VDD (pushing), the swing at slow, and the self-bias loop's phase margin.
Figures, schematic. Scratch transient, four buffers on a quadrature pair of 2.44 GHz sines through 200 ohm, each OUT into
the mixer load, slow: OUT swing (differential pp over 2 VDD) 1.07 for a 0.30 V tank. Whole macro, quad at slow,
vtune 0.6: out_pp_v 2.30 V (1.26 V with the former sizes). buf_loop pm_deg 75.7 (typ),
68.8 (slow), 76.4 (fast). buf_cin (small-signal, typ): 13.4 fF at 1.08 V, 14.8 fF at 1.32 V; under a 0.35 V sine
(scratch transient, typ): 13.4 and 15.0 fF, a 1.6 fF move, over the 0.3 fF budget per tank load: the whole macro's
push at typ gives 5.92 MHz/V, over the row's 5 (unmet; 6.56 with the 8u/4u mid and no MN1S).} -400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1 model=cap_cmim w=5.5e-6 l=5.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=IN}
T {C1: MIM 5.5u x 5.5u, about 46 fF. Keeps k = C1/(C1 + C_X) about 0.7
with the 1.5x inverter 1: X swings about +-0.24 V at a 0.33 V tank.
Input load = C1 in series with C_X, 13 fF of the 60 fF budget; a smaller k
cuts the VDD dependence of C_X that reaches the tank (k squared)
but costs X swing, and OUT swing at slow.
Bottom plate on IN: its substrate parasitic lands on the tank, not on X.} -330 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=X}
T {R1: rhigh 0.5u x 30u, about 90 kOhm. Self-bias of X at
inverter 1 trip point; R1 (C1 + C_X) about 6 ns, inside
the 15 ns buffer line of the wake budget. 20u gave a
loop phase margin of 55 deg at slow (4u/2u inverter 1);
30u gives 69 here. The second pole is FBO's (the mid
inverter's Miller capacitance), not R1's: 45u did not help.} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CX model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {CX: 5 fF, X wiring
(C1 plate to gates
and R1), estimate.} 170 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=FBO}
C {lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=PS1}
C {lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {MP1: W 6u (3 x 2u) L 0.13u. Inverter 1 pull-up, twice MN1
for a trip point near VDD/2. 1.5x the former 4u, with MN1
and the switches: at 4u/2u inverter 1 had a gain under 1
at 2.44 GHz at slow (X 0.46 V pp, FBO 0.38 V pp). It drives
the rising FBO edge: at 4u its Vt moved the lag by
0.08 deg per mV (typ, one buffer, 10 mV step).} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP1S l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l11 sig_type=std_logic lab=PS1}
C {lab_pin.sym} -20 180 0 0 {name=l12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {MP1S: W 16u (8 x 2u), enable switch in MP1 source, gate ENB.
Wider than MP1 so its drop stays small at 1.08 V. A cascode here
(drain side) kept the Miller charge off X but cost loop
phase margin: 51 deg at typ.} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN1S l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l15 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -20 800 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MN1S: W 8u (4 x 2u), gate on VDD: the same source drop as
MP1S on the other side, so trip point and edges stay balanced
and inverter 1 trips where the mid inverter does (at the former
sizes, without it: 0.72 of VDD at slow for 0.81, 0.33 V tank).} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MN1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l19 sig_type=std_logic lab=FBO}
C {lab_pin.sym} -20 680 0 0 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 710 0 1 {name=l21 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 20 680 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MN1: W 3u (2 x 1.5u) L 0.13u. Inverter 1 pull-down,
1.5x the former 2u with MP1. Larger W raises C_X and,
with inverter 1's gain, its VDD dependence (pushing).} 60 660 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPM l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=MID}
C {lab_pin.sym} 780 300 0 0 {name=l36 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 820 270 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MNM l=0.13u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l39 sig_type=std_logic lab=MID}
C {lab_pin.sym} 780 420 0 0 {name=l40 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 820 450 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 420 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MPM, MNM: W 10u (5 x 2u) and 5u (3 x 1.67u). Mid inverter:
restores FBO to a near full swing for the output inverter.
Its load on FBO sets inverter 1's gain. Lighter (8u/4u, no MN1S):
swing and margin, but the input load moved 2.3 fF with VDD
and pushing was 6.6 MHz/V at typ. Heavier: 12u/6u 1.1 fF,
phase margin 58 deg at slow; 16u/8u 0.5 fF, 53 deg.} 860 280 0 0 0.2 0.2 {}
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
about 30 fF): full swing at slow, equal edges. 18u/9u loaded
the mid inverter and cut the slow swing (16u/8u mid: 0.81
for 0.90 of VDD at a 0.27 V tank).} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 560 0 0 {name=CO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 530 0 0 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 590 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {CO: 5 fF, OUT wiring inside
the cell, estimate.} 1170 620 0 0 0.2 0.2 {}
