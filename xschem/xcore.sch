v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {xcore: one PMOS-only cross-coupled LC core of berthquad, bulk-coupled to the other core.
Tank nodes TP, TN sit at 0 V DC (inductor centre tap at VSS); HEAD is fed by the cascoded head source.
Each PMOS sits in its own n-well (WP, WN): biased from HEAD through rhigh, driven from the other core's
tank (CP drives the well of the device on TP, CN the one on TN) through cap_cmim Cc and series rppd Rs.
The macro wires core I in phase (CP = QP, CN = QN) and core Q in anti-phase (CP = IN, CN = IP): Q lags I.} -20 -560 0 0 0.25 0.25 {}
T {M1 (drain TP), M2 (drain TN): each W 64u L 0.2u, 32 fingers of 2u, simulated as four instances of
eight fingers: the kit draws its length mismatch once an instance whatever its area (2 nm on one whole
device moved the quadrature by 1.1 deg), and four draws give about 0.55 deg a device, which overstates
the drawn device's; sixteen instances ran the whole macro four times slower with rfmode=1 (one set of
NQS nodes an instance). The layout draws 32 fingers; LVS and the extracted netlist group them as
these four. Each device's instances share its own n-well (WP or WN). L 0.2u rather than 0.13u: gmb/gm 0.185 against 0.155
(the coupling strength m = k cos(phi) gmb/gm). Every instance carries rfmode=1: its gate is a tank node.
At 1.0 mA a device (2.0 mA a core) HEAD sits at 0.58 V in oscillation at typical, 0.63 V at slow:
0.45 V of headroom for the head source at 1.08 V.
Start-up (benches/load_c.sp, typ, code 4, Vtune 0.6 V, at the operating point): the pair gives
-6.5 mS a node against 3.4 mS of tank loss a node (inductor 2.6, varactor 0.60, bank 0.13, buffer
0.07 mS), a small-signal loop gain of 1.9. Loaded Q of the tank without the pair about 7.5;
in oscillation the tank swings 0.67 V differential at typical, 0.64 V or more at slow.} -20 -380 0 0 0.2 0.2 {}
T {RB1, RB2: rhigh 0.5u x 11.8u, about 35 kOhm: well bias from HEAD. >= 20 kOhm keeps the tank
loss small; R (Cc + Cwell) = 35k x 0.395p = 14 ns, within the 15 ns budget of the wake window.} 500 -380 0 0 0.2 0.2 {}
T {CC1, CC2: cap_cmim 15u x 15u, 337 fF. The well node holds about 58 fF (junctions 25 fF, intrinsic
18 fF, n-well to substrate 15 fF estimated): k = Cc/(Cc + Cwell) = 0.85.
RS1, RS2: rppd 2u x 8.4u, about 1.1 kOhm: the lag phi = atan(w Rs Cs) = 40 deg with Cs = 50 fF.
Drawn 2u wide: the kit draws 0.01 um of width mismatch an instance, 1% of a 1u resistor, and a 1.2%
change of one Rs moved the quadrature by 0.35 deg; at 2u it is half that.
Without it the pair locks in either sequence (a Q-leading start stayed leading in a 150 ns run);
with it a Q-leading start turns to Q lagging (DR-1). Well swing k cos(phi) x 0.37 V = 0.24 V peak,
under the 0.3 V forward-bias rule (DR-13).} 500 -260 0 0 0.2 0.2 {}
T {Drawn: the wiring and the wells' junctions come from the extracted core. Magic's extraction has no
n-well junction to substrate; quad runs with the kit's ddnwpsub at 0.5x and 2x of the drawn wells stand
in for it (doc/design-notes.md).} 500 -100 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=HEAD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=TP}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=TN}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=CP}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=CN}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RB1 w=0.5e-6 l=11.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 0 230 0 0 {name=l10 sig_type=std_logic lab=WP}
C {sg13g2_pr/rhigh.sym} 100 200 0 0 {name=RB2 w=0.5e-6 l=11.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l11 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 100 230 0 0 {name=l12 sig_type=std_logic lab=WN}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CC1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l13 sig_type=std_logic lab=CP}
C {lab_pin.sym} 200 230 0 0 {name=l14 sig_type=std_logic lab=XP}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CC2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l15 sig_type=std_logic lab=CN}
C {lab_pin.sym} 300 230 0 0 {name=l16 sig_type=std_logic lab=XN}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RS1 w=2e-6 l=8.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l17 sig_type=std_logic lab=XP}
C {lab_pin.sym} 400 230 0 0 {name=l18 sig_type=std_logic lab=WP}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=RS2 w=2e-6 l=8.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 500 230 0 0 {name=l20 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1_1 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 20 30 0 1 {name=l101 sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 0 0 0 {name=l102 sig_type=std_logic lab=TN}
C {lab_pin.sym} 20 -30 0 1 {name=l103 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 20 0 0 1 {name=l104 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M2_1 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 20 -570 0 1 {name=l105 sig_type=std_logic lab=TN}
C {lab_pin.sym} -20 -600 0 0 {name=l106 sig_type=std_logic lab=TP}
C {lab_pin.sym} 20 -630 0 1 {name=l107 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 20 -600 0 1 {name=l108 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1_2 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 220 30 0 1 {name=l109 sig_type=std_logic lab=TP}
C {lab_pin.sym} 180 0 0 0 {name=l110 sig_type=std_logic lab=TN}
C {lab_pin.sym} 220 -30 0 1 {name=l111 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 220 0 0 1 {name=l112 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M2_2 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 220 -570 0 1 {name=l113 sig_type=std_logic lab=TN}
C {lab_pin.sym} 180 -600 0 0 {name=l114 sig_type=std_logic lab=TP}
C {lab_pin.sym} 220 -630 0 1 {name=l115 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 220 -600 0 1 {name=l116 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1_3 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 420 30 0 1 {name=l117 sig_type=std_logic lab=TP}
C {lab_pin.sym} 380 0 0 0 {name=l118 sig_type=std_logic lab=TN}
C {lab_pin.sym} 420 -30 0 1 {name=l119 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 420 0 0 1 {name=l120 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M2_3 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 420 -570 0 1 {name=l121 sig_type=std_logic lab=TN}
C {lab_pin.sym} 380 -600 0 0 {name=l122 sig_type=std_logic lab=TP}
C {lab_pin.sym} 420 -630 0 1 {name=l123 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 420 -600 0 1 {name=l124 sig_type=std_logic lab=WN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M1_4 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 30 0 1 {name=l125 sig_type=std_logic lab=TP}
C {lab_pin.sym} 580 0 0 0 {name=l126 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 -30 0 1 {name=l127 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 620 0 0 1 {name=l128 sig_type=std_logic lab=WP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M2_4 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode" rfmode=1}
C {lab_pin.sym} 620 -570 0 1 {name=l129 sig_type=std_logic lab=TN}
C {lab_pin.sym} 580 -600 0 0 {name=l130 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 -630 0 1 {name=l131 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 620 -600 0 1 {name=l132 sig_type=std_logic lab=WN}
