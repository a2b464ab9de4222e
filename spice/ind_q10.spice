* ind_q10: lumped centre-tapped differential inductor for the berthquad tanks.
* Not a kit device (the kit has no inductor model); it stands outside the drawn core.
*   L_diff = 2 * Lh * (1 + k) = 2 * 1.667n * 1.5 = 5.0 nH   (tank arithmetic: 5 nH with 0.85 pF differential = 2.44 GHz)
*   k = 0.5 between the halves, as a planar centre-tapped spiral has;
*   Q = 10 at 2.44 GHz: series R per half = w * L_diff / (2 Q) = 2 pi 2.44G * 5n / 20 = 3.83 ohm,
*   so R_p,diff of the inductor alone = Q w L_diff = 767 ohm.
* Ports: P and N (tank ends), CT (centre tap, to VSS).
.subckt ind_q10 P N CT
.param lh=1.6667n rh=3.833
L1 P a {lh}
R1 a CT {rh}
L2 b N {lh}
R2 b CT {rh}
K12 L1 L2 0.5
* L1 runs P to CT and L2 runs CT to N, so a differential current adds their flux (L_diff = 2 Lh (1 + k)).
.ends ind_q10
