* ---------------------------------------------------------------------------------------------------
* ind_q10.spice : lumped centre-tapped tank inductor, Q 10
* ---------------------------------------------------------------------------------------------------
* Not a kit device (the kit has no inductor model); it stands outside the drawn core.
*   L_diff = 2 Lh (1 + k) = 2 x 1.667 nH x 1.5 = 5.0 nH, with 0.85 pF differential: 2.44 GHz
*   k      = 0.5 between the halves, as a planar centre-tapped spiral has
*   R_half = w L_diff / (2 Q) = 3.83 ohm for Q = 10 at 2.44 GHz, so R_p,diff = Q w L_diff = 767 ohm
.subckt ind_q10 P N CT
.param lh=1.6667n rh=3.833
L1 P  a  {lh}
R1 a  CT {rh}
L2 b  N  {lh}
R2 b  CT {rh}
* L1 runs P to CT and L2 runs CT to N, so a differential current adds their flux.
K12 L1 L2 0.5
.ends ind_q10
