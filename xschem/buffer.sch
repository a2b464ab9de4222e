v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {buffer: berthquad output buffer, one tank node to one mixer gate} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=EN_CORE}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=EN_BUF}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUT}
C {opin.sym} -400 -280 0 0 {name=p7 lab=FBO}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=FBI}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=BN}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=BP}
T {Stage 1 runs from EN_CORE and settles while the cores start; EN_BUF only opens the NAND.
Sleep: FBO pulled to VDD (MPU), X follows through R1, BN at VSS and BP at VDD: no static path.
EN_BUF low: MID high, OUT low. BN and BP are tied across the four buffers (one bias, four copies).} -400 -660 0 0 0.2 0.2 {}

T {---- bias: constant-gm reference ----} -400 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MB1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=BN}
C {lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=BN}
C {lab_pin.sym} -180 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB2A l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=BP}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=RS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MB2B l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l9 sig_type=std_logic lab=BP}
C {lab_pin.sym} 130 0 0 0 {name=l10 sig_type=std_logic lab=BN}
C {lab_pin.sym} 170 30 0 1 {name=l11 sig_type=std_logic lab=RS}
C {lab_pin.sym} 170 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB2C l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=BP}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=BN}
C {lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=RS}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MB2D l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l17 sig_type=std_logic lab=BP}
C {lab_pin.sym} 430 0 0 0 {name=l18 sig_type=std_logic lab=BN}
C {lab_pin.sym} 470 30 0 1 {name=l19 sig_type=std_logic lab=RS}
C {lab_pin.sym} 470 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MB1, MB2A-D: 4u/2u, ratio 4; long L
for output resistance (the current
moves about 11% over 1.08-1.32 V)} -200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB w=1e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l21 sig_type=std_logic lab=RS}
C {lab_pin.sym} 600 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {RB: rppd 1u x 23u, 6 kOhm
sets 20 uA a branch} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MB3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l23 sig_type=std_logic lab=BP}
C {lab_pin.sym} -20 -160 0 0 {name=l24 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 -190 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -160 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MB4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l27 sig_type=std_logic lab=BN}
C {lab_pin.sym} 180 -160 0 0 {name=l28 sig_type=std_logic lab=BP}
C {lab_pin.sym} 220 -190 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {MB3, MB4: 20u/2u, wide for a small
Vsg: BP keeps headroom at 1.08 V, slow} 260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MST l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l31 sig_type=std_logic lab=BN}
C {lab_pin.sym} 380 -160 0 0 {name=l32 sig_type=std_logic lab=ENC_B}
C {lab_pin.sym} 420 -190 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -160 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {MST: start-up leak, under 1 uA
into BN while enabled} 460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l35 sig_type=std_logic lab=BN}
C {lab_pin.sym} 680 -160 0 0 {name=l36 sig_type=std_logic lab=ENC_B}
C {lab_pin.sym} 720 -130 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -160 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MPOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l39 sig_type=std_logic lab=BP}
C {lab_pin.sym} 880 -160 0 0 {name=l40 sig_type=std_logic lab=EN_CORE}
C {lab_pin.sym} 920 -190 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -160 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {MBOFF, MPOFF: bias
off in sleep} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -160 0 0 {name=MPEC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l43 sig_type=std_logic lab=ENC_B}
C {lab_pin.sym} 1080 -160 0 0 {name=l44 sig_type=std_logic lab=EN_CORE}
C {lab_pin.sym} 1120 -190 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -160 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNEC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l47 sig_type=std_logic lab=ENC_B}
C {lab_pin.sym} 1080 0 0 0 {name=l48 sig_type=std_logic lab=EN_CORE}
C {lab_pin.sym} 1120 30 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -160 0 0 {name=CK model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -190 0 0 {name=l101 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1300 -130 0 0 {name=l102 sig_type=std_logic lab=EN_CORE}
T {CK: MIM 10u x 10u, about 150 fF: the EN_CORE edge
kicks BN to about 0.35 V, so the reference leaves its
zero-current state at once (MST alone: BN 0.23 V
100 ns after EN_CORE, typ)} 1340 -180 0 0 0.2 0.2 {}
T {MPEC, MNEC: EN_CORE inverter} 1160 -20 0 0 0.2 0.2 {}

T {---- stage 1: split-gate inverter ----} -400 200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 320 0 0 {name=C1 model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 290 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} -200 350 0 0 {name=l52 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} -200 480 0 0 {name=C1N model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 450 0 0 {name=l53 sig_type=std_logic lab=XN}
C {lab_pin.sym} -200 510 0 0 {name=l54 sig_type=std_logic lab=IN}
T {C1, C1N: MIM 3.8u x 3.8u, about 22 fF each.
Bottom plates on IN. Input load about 24 fF;
smaller caps shield the tank from the Miller
charge that follows VDD once FBO clips} -400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 320 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l55 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 0 350 0 0 {name=l56 sig_type=std_logic lab=X}
C {sg13g2_pr/rhigh.sym} 0 480 0 0 {name=RN w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l57 sig_type=std_logic lab=BN}
C {lab_pin.sym} 0 510 0 0 {name=l58 sig_type=std_logic lab=XN}
T {R1: self-bias of MP1 from FBO, 90 kOhm
RN: BN onto the NMOS gate, 90 kOhm} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 320 0 0 {name=CX model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 290 0 0 {name=l59 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 350 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 480 0 0 {name=CXN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l61 sig_type=std_logic lab=XN}
C {lab_pin.sym} 200 510 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {CX, CXN: 3 fF wiring, estimate} 240 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=MP1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l63 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 380 320 0 0 {name=l64 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 290 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 320 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MN1 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l67 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 380 480 0 0 {name=l68 sig_type=std_logic lab=XN}
C {lab_pin.sym} 420 510 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {MN1: 8u/0.26u at a DC gate of BN: its current
(about 0.25 mA) does not follow VDD, so neither do
gm, the Miller gain and the input C. L 0.26u for
output resistance. MP1: 10u/0.13u, self-biased,
gives most of the gain} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MPU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l71 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 780 320 0 0 {name=l72 sig_type=std_logic lab=EN_CORE}
C {lab_pin.sym} 820 290 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {MPU: FBO high in sleep} 860 300 0 0 0.2 0.2 {}

T {---- stage 2: NAND with EN_BUF, output inverter ----} -400 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPM l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l75 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 800 0 0 {name=l76 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 20 770 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPME l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l79 sig_type=std_logic lab=MID}
C {lab_pin.sym} 180 800 0 0 {name=l80 sig_type=std_logic lab=EN_BUF}
C {lab_pin.sym} 220 770 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNM l=0.13u w=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l83 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 960 0 0 {name=l84 sig_type=std_logic lab=FBO}
C {lab_pin.sym} 20 990 0 1 {name=l85 sig_type=std_logic lab=NM}
C {lab_pin.sym} 20 960 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNME l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l87 sig_type=std_logic lab=NM}
C {lab_pin.sym} -20 1100 0 0 {name=l88 sig_type=std_logic lab=EN_BUF}
C {lab_pin.sym} 20 1130 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {MPM, MNM: 10u and 5u, L 0.13u. NAND on FBO,
MNME 10u in series so the edge is MNM's.
MPME: 1u, holds MID high while EN_BUF is low,
so OUT stays low until the release} 260 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 800 0 0 {name=l92 sig_type=std_logic lab=MID}
C {lab_pin.sym} 620 770 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 800 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MN2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 960 0 0 {name=l96 sig_type=std_logic lab=MID}
C {lab_pin.sym} 620 990 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 960 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {MP2, MN2: 12u and 6u, into the mixer
gate (about 30 fF with its wire)} 660 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=CO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 850 0 0 {name=l99 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 900 910 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {CO: 5 fF, OUT wiring, estimate} 940 870 0 0 0.2 0.2 {}
