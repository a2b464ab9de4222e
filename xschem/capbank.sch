v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {capbank: the MIM part of one core's tank. A fixed part (CF*) and a 3-bit binary switched part,
each bit TP - cap_cmim - NMOS switch - cap_cmim - TN, so no n+ diffusion touches a tank node.
Switch nodes are biased through rhigh from a small inverter on the bit: on (bit high) they sit at VSS
under a gate at VDD; off they sit at VBOFF (the core's head node, about 0.56 V, set by the head current
and not by VDD), which reverse-biases the switch junctions by a level that does not follow VDD (DR-8).} -20 -640 0 0 0.25 0.25 {}
T {CA0/CB0: cap_cmim 6.5u x 6.5u, 63 fF: one LSB, about 48 fF a node once the off switch's junction is
in series, 40 MHz a code at 2.43 GHz (df/f = dC/2C, 1.7 pF a node). CA1/CB1 9.19u square (2 LSB),
CA2/CB2 13u square (4 LSB): one instance a bit, so each bit draws one mismatch of its own area.
S0, S1, S2: NMOS W 12u / 24u / 48u, L 0.13u: R_on about 35 / 17 / 9 ohm; the bank's Q is 130 to 300
a node (.ac, code 7 to code 0). rfmode=0 on the switches: with rfmode=1 an off switch's NQS charge
model (swnqs) forces steps of 0.05 ps on the tank and makes every transient 10 to 40 times slower,
while the bank's C and Q at 2.44 GHz (codes 0, 4 and 7, .ac) agree within 0.5% and 5% with rfmode=0.}} -20 -500 0 0 0.2 0.2 {}
T {RA*, RB*: rhigh 0.5u x 17u, about 50 kOhm: bias the switch nodes with little tank loss
(R >> 1/(w C_junction)). IP*, IN*: minimum inverters from VBOFF, leakage only.
CF1P, CF2P, CF1N, CF2N: fixed cap_cmim 13.6u x 13.6u, about 280 fF each, two a node: they set the
centre of the band on the extracted core (14.6u squares put code 4 at 2382 MHz at Vtune 0.6 V, typ). Two instances a node so
that the layout can place them in the common centroid.} -20 -340 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=TN}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=B0}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=B1}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=B2}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VBOFF}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA0 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=A0}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CB0 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=K0}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=S0 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=A0}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=K0}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RA0 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=A0}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=D0}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=RB0 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=K0}
C {lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=D0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=IP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=D0}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=B0}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VBOFF}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=IN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=D0}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=B0}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CA1 model=cap_cmim w=9.19e-6 l=9.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l21 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 330 0 0 {name=l22 sig_type=std_logic lab=A1}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CB1 model=cap_cmim w=9.19e-6 l=9.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l23 sig_type=std_logic lab=K1}
C {lab_pin.sym} 100 330 0 0 {name=l24 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=S1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 sig_type=std_logic lab=A1}
C {lab_pin.sym} 180 300 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 220 330 0 1 {name=l27 sig_type=std_logic lab=K1}
C {lab_pin.sym} 220 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=RA1 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l29 sig_type=std_logic lab=A1}
C {lab_pin.sym} 400 330 0 0 {name=l30 sig_type=std_logic lab=D1}
C {sg13g2_pr/rhigh.sym} 500 300 0 0 {name=RB1 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l31 sig_type=std_logic lab=K1}
C {lab_pin.sym} 500 330 0 0 {name=l32 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=IP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 580 300 0 0 {name=l34 sig_type=std_logic lab=B1}
C {lab_pin.sym} 620 270 0 1 {name=l35 sig_type=std_logic lab=VBOFF}
C {lab_pin.sym} 620 300 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=IN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l37 sig_type=std_logic lab=D1}
C {lab_pin.sym} 780 300 0 0 {name=l38 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CA2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l41 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 630 0 0 {name=l42 sig_type=std_logic lab=A2}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CB2 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l43 sig_type=std_logic lab=K2}
C {lab_pin.sym} 100 630 0 0 {name=l44 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=S2 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l45 sig_type=std_logic lab=A2}
C {lab_pin.sym} 180 600 0 0 {name=l46 sig_type=std_logic lab=B2}
C {lab_pin.sym} 220 630 0 1 {name=l47 sig_type=std_logic lab=K2}
C {lab_pin.sym} 220 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=RA2 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l49 sig_type=std_logic lab=A2}
C {lab_pin.sym} 400 630 0 0 {name=l50 sig_type=std_logic lab=D2}
C {sg13g2_pr/rhigh.sym} 500 600 0 0 {name=RB2 w=0.5e-6 l=17e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l51 sig_type=std_logic lab=K2}
C {lab_pin.sym} 500 630 0 0 {name=l52 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=IP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l53 sig_type=std_logic lab=D2}
C {lab_pin.sym} 580 600 0 0 {name=l54 sig_type=std_logic lab=B2}
C {lab_pin.sym} 620 570 0 1 {name=l55 sig_type=std_logic lab=VBOFF}
C {lab_pin.sym} 620 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=IN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=D2}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=B2}
C {lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CF1P model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l61 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 1030 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CF2P model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 0 {name=l63 sig_type=std_logic lab=TP}
C {lab_pin.sym} 100 1030 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CF1N model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l65 sig_type=std_logic lab=TN}
C {lab_pin.sym} 200 1030 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CF2N model=cap_cmim w=13.6e-6 l=13.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l67 sig_type=std_logic lab=TN}
C {lab_pin.sym} 300 1030 0 0 {name=l68 sig_type=std_logic lab=VSS}
