# berthquad: design notes

Each design failure met while building the macro, with its cause and its fix. Figures are from
transistor-level schematic runs unless a line says otherwise; each names the bench or deck that showed it.

## Inductor model
- **Differential inductance a third of its value.** The first ind_q10 gave L_diff = 1.67 nH in an .ac
  check (5 nH wanted). Cause: the second half was written from N to the centre tap, so under a
  differential current the mutual inductance subtracted (L_diff = 2 Lh (1 - k)). Fix: the second half
  runs from the centre tap to N; the .ac check then gave 5.0 nH and Q = 10.0 at 2.44 GHz.

## Cores and coupling (xcore)
- **The pair locked in either sequence without the coupling lag.** With Rs = 130 ohm (phi about 5 deg),
  a run started in the Q-leading sequence stayed leading (-84.6 deg after 150 ns) although the same
  core started in phase settled lagging: the pair was bimodal, as DR-1 warned. Cause: with an in-phase
  coupling the selection term is only w (Cbd - Cgb) against gmb. Fix: Rs = 1.1 kOhm (rppd) with
  Cc = 337 fF, phi about 40 deg: the Q-leading start turns to lagging (scratch two-core runs with an
  ideal head current; then benches/quad.sp on the whole macro: -100 deg at 5 to 15 ns, +90.0 at the end).
- **A larger lag made the mismatch error worse.** Rs = 2.5 kOhm with Cc = 175 fF (phi about 55 deg)
  gave 2.46 deg of quadrature error for a 1 fF step on one core's tank against 1.93 deg at phi 40 deg.
  Cause: the well's drive falls as k cos(phi) while the lag rises, so the coupling's sensitivity stops
  improving past about 40 deg. Fix: Cc raised to 337 fF (k = 0.85) with Rs 1.1 kOhm: 1.64 deg for the
  same step, about 50 rad per unit dC/C.
- **Tuning span half the plan.** With 40 um varactors code 4 spanned 83 MHz over Vtune 0.2 to 1.0 V.
  Cause: the inversion-mode C-V step of the sg13_lv_pmos sits between Vtune 0.2 and 0.6 V and the
  device was small against the 1.7 pF tank. Fix: 80 um a side: 160 MHz (2540 to 2380 MHz, scratch run
  with the drawn leaves and stand-in loads).
- **Band centre high.** A first fixed MIM of 1.0 pF a node, with the larger varactor, put code 4 at
  mid-tune at 2415 MHz with stand-in loads, near the low band edge; the fixed MIM was set to 0.845 pF a
  node (two 16.8 um squares) so that code 4 sits near the band centre.
