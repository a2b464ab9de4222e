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
- **Band centre off.** With 40 um varactors a fixed MIM of 1.0 pF a node put code 4 at mid-tune at
  2485 MHz (stand-in loads); with the 80 um varactors 0.88 pF put it at 2415 MHz, near the low band
  edge. The fixed MIM was set to 0.845 pF a node (two 16.8 um squares): code 4 at mid-tune now runs at
  2444 MHz in the whole macro at typical (wake bench, CI run).
- **Quadrature spread under mismatch three times the budget.** A 10-seed run of the whole macro at
  typical (quad bench) spread the tank lag over 87.2 to 92.7 deg. Cause: the kit draws its length
  mismatch (dl = 2 nm) once an instance whatever its area; 2 nm on one whole 80u x 0.4u varactor side
  moved the quadrature by 1.25 deg, on one 64u pair device by 1.1 deg, and a 1.2% change of one 1u-wide
  Rs by 0.35 deg (scratch runs with one element changed). Fix: each varactor side drawn as eight 5u x
  0.8u instances and each pair device as sixteen 4u instances (as the finger groups lie in layout, each
  with its own draw), Rs drawn 2u wide. The tank lag then spread 88.9 to 92.4 deg over the same seeds;
  the buffers' share became the larger one (see Buffers).

## Head source (headsrc)
- **Output resistance low with 0.13u devices.** rout was 4.5 kOhm and the head current fell 9% from
  1.08 to 1.32 V at slow: short-channel output conductance, and the mirror device sat in triode. Fix:
  mirror and cascode at L 0.2u, twice as wide; rout about 7 kOhm at typical, the block's own current
  moving 1.4 to 1.7% over the supply range (scratch decks, schematic).
- **Head current slow to settle at the slow corner.** With cascodes at L 0.3u, t_head90 was 52 to
  62 ns at slow: the cascode gate node (about 2 pF) slews on IREF together with the mirror gate (DR-4).
  Fix: cascodes back to L 0.2u and a wake kick (C2, held at VSS in sleep, shares charge with the cascode
  gate through a switch and a diode that stop at CB - Vth): 41 ns at slow.
- **The first kick drew current in sleep** (47 to 134 uA): its diode conducted from CB at VDD to the
  kick node at VSS. Fix: a switch in series, off in sleep: 0.24 uA disabled at fast, 85 C.
- **The branch cut is an NMOS, not the plan's PMOS.** A PMOS on the pin side would see a source-gate
  voltage of only 0.28 to 0.46 V at slow, under its threshold; at the top of the branch it would need
  matching switches in every output, and with the mirror gate pulled up in sleep it would fight the
  bench's sink. The NMOS at the pin cuts the branch in sleep, the pin rests at VSS and draws nothing
  (DR-6's intent); the deviation from the plan is listed in docs/review.md.

- **The head current follows the supply (pushing).** DC run of the head source leaf alone (schematic,
  2026-12-24 20:05, plain ngspice, HEAD_I and HEAD_Q held at 0.58 V, IREF from the bench's 50 uA
  mirror, VDD 1.08 to 1.32 V): HEAD_I rises from 1.943 to 2.056 mA at tt / 27 C (5.8%), 1.911 to
  2.025 at ss / 85 C, 1.977 to 2.095 at ff / -20 C; the output device M3 sits at 0.144 to 0.153 V of
  Vsd, the edge of saturation, while the cascode takes the rest of the step. With M1, M3, M5 and M2,
  M4, M6 at 0.4u instead of 0.2u the rise is the same (1.920 to 2.030 mA at tt), and at 0.2u / 0.4u
  (mirror / cascode) 1.940 to 2.048. Cause: M3's output resistance near triode, which the cascode
  multiplies only by its own gain; the 0.45 V of headroom at 1.08 V and slow leaves M3 no more Vsd.
  Not mended: a cascode whose gate is regulated (an amplifier holding M3's drain) is the next step,
  recorded with the pushing row on signoff/pending.

## Detector
- **AMP_OK never rose, even at 0.35 V.** The built-in offset (0.12 V) was larger than what the
  rectifier gives (0.08 V at 0.2 V peak, 0.18 V at 0.35 V). Fix: offset about 50 mV, level shift 0.17 V;
  the threshold now lies between 0.15 and 0.25 V peak over the corners (scratch decks, schematic).

## Buffers
- **Input capacitance followed the supply.** A plain self-biased first inverter moved its input C by
  2.7 fF from 1.08 to 1.32 V (Miller charge through C_gd follows a gain that changes with the
  self-bias current). Fix: a smaller first inverter and a coupling ratio of 0.7: 1.16 fF small-signal,
  0.45 fF large-signal at typical (benches/buf_cin.sp), still over the 0.3 fF budget; the whole macro's
  pushing is 1.7 MHz/V at typical (push bench).
- **Two stages did not swing at slow** (0.70 of VDD): at ss, 1.08 V, -20 C the first inverter trips
  near one threshold and its gain into the output inverter is about 1. Fix: a mid inverter.
- **A cascoded first inverter left 51 deg of loop phase margin.** The cascode raised the DC loop gain
  to 32.7 dB and added phase at FBO. Fix: enable switches at the sources, no cascode: 68 deg at typical
  (buf_loop bench), and the feedback resistor lengthened to 30 um (about 90 kOhm) for 65.8 deg at slow.
- **With three inversions, a sleep pull-up on FBO would leave OUT high.** Fix: FBO pulled low in sleep.
- **The whole macro did not swing at slow.** The quad bench at slow gave 1.26 V differential output
  peak-to-peak (0.58 of 2 VDD; the wake bench 0.54, the row wants 0.8), although a stand-alone test with a
  0.35 V tank had given 0.92 of VDD. Cause: at ss, 1.08 V, -20 C every stage has a gain of about 1 at
  2.44 GHz, so the output swing falls steeply with the tank amplitude (0.92 of VDD at 0.35 V, 0.67 at
  0.30 V), and the macro's tank swings about 0.33 V at slow. Fix: first inverter 1.5 times wider with its
  source switches, C1 5.5u square, mid inverter 10u/5u: 2.30 V at slow (quad bench).
- **That fix moved the input C with the supply and broke pushing.** The larger first inverter's Miller
  capacitance follows VDD: the input C moves 1.6 fF from 1.08 to 1.32 V (large-signal, against 0.45 fF
  before) and pushing at typical rose from 1.7 to 5.9 MHz/V (push bench; the row holds 5). A lighter mid
  inverter (8u/4u) gave 6.6 MHz/V; heavier ones (12u/6u, 16u/8u) moved the input C less (1.1, 0.5 fF) but
  left 58 and 53 deg of loop phase margin at slow. Not mended yet: pushing is on signoff/pending. The
  supply-following input C needs an input stage whose gain does not follow VDD.
- **Buffer mismatch four times its budget.** The buffers' own share of the quadrature error spread
  -3.1 to +1.9 deg over 10 seeds (sigma about 1.5 deg, whole macro, quad bench, before the slow-swing
  fix), and one seed put phase_error_mismatch out (86.3 deg). Cause: the error sits on the edges of the
  mid and output stages (0.08 deg per mV on MP1, 0.066 on MNM), which the first stage's self-bias does
  not cancel. With the wider first inverter and mid inverter of the slow-swing fix the same 10 seeds
  gave 87.5 to 92.2 deg at the outputs (signoff run, quad bench): the row is met, with 0.5 deg of
  margin on the worst seed. Scratch runs of four buffers alone still gave sigma 0.9 to 1.4 deg for every
  variant tried, against the 0.4 deg budget: the margin is thin, and the buffer remains the larger share.

## Buffer, split-gate first stage

The buffer now has a split-gate first stage: MP1 (10u/0.13u) is self-biased from FBO through R1 as
before, while MN1 (8u/0.26u) takes its gate from BN, the NMOS line of a constant-gm reference, through
RN. The first stage therefore runs at a current of about 0.25 mA that does not follow VDD, so its gm,
its Miller gain and the input capacitance stay put over the supply range. Stage 1 and the reference run
from EN_CORE and settle while the cores start; EN_BUF only opens a NAND (MPM, MNM with MNME in series)
that holds MID high and OUT low until the release. The reference lines BN and BP are tied across the
four buffers. Scratch decks for the steps below were plain ngspice runs of the same kit models.

- **A fixed bias current still moved the input C with VDD.** With the split-gate stage and 46 fF
  couplings the small-signal input C stayed within 0.15 fF from 1.08 to 1.32 V, but under a 0.3 V sine
  it moved 1.3 fF (scratch transient, typ). Cause: FBO clips at both rails, so the Miller charge through
  the stage-1 Cgd grows with VDD whatever the bias. Fix: C1 and C1N cut to 3.8u squares (about 22 fF
  each), which lowers the share of X's charge that reaches the tank: 0.35 fF at typ (buf_cin), against
  1.6 fF before the redesign.
- **The first reference lost its headroom at slow.** With MB1 and MB2 at 4u/4u and MB3, MB4 at 8u/4u,
  BP sat at 0.27 V at 1.08 V (typ), MB2 ran in triode and the current moved 17% over the supply range.
  Fix: PMOS 20u/2u, NMOS 4u/2u, RB about 6 kOhm: about 20 uA a branch, moving 11% from 1.08 to 1.32 V
  (scratch .dc, typ), and BP at 0.49 V at slow.
- **A reference in every buffer made the quadrature spread worse.** With one reference a buffer, 6 seeds
  of four buffers (scratch stand-in of buf_mm, typ) spread the lag by sigma about 1.3 deg, and in the
  worst seed the references alone moved it 1.5 deg (mismatch left on the reference devices only).
  Cause: each buffer's stage-1 current follows its own reference, and that current sets the stage's
  delay. Fix: BN and BP tied across the four buffers, so they share one bias.
- **A second AC-coupled, self-biased stage did not pay.** Meant to cancel the offset between FBO and the
  next trip point, it brought the lag spread to sigma 1.1 to 1.9 deg over 6 seeds (typ), moved the
  input C by 0.96 fF with VDD (its own Miller load on FBO follows VDD and reaches X through stage 1),
  and in its PMOS-only form (MN1 a plain current source) the chain did not toggle at slow with a
  0.25 V tank (output 0.04 V peak-to-peak). Cause: a self-biased stage fed with a large signal centres
  its duty cycle, not its trip point, so it cancels only about half of its offset, while it adds a
  delay of its own. Fix: dropped; three stages as before.
- **Quadrature spread by device (scratch, typ, 0.3 V tank, one buffer's gate offset of 5 mV).** MN1
  0.12 deg/mV (it sets the stage-1 current, and the current sets the delay), stage-2 PMOS 0.066, NAND
  NMOS 0.043, output PMOS 0.024, MP1 0.007 (its offset is cancelled by the self-bias). With mismatch on
  MP1 alone (4 seeds) the lag still spread about 0.65 deg, more than its Vt (cancelled) and its 2 nm
  length draw (0.31 deg for all four fingers together) explain; not resolved yet.

- **Buffer offset, this round: more gate area on MN1 barely paid, and the NAND sets the spread.**
  buf_mm at typ, 30 seeds (schematic): MN1 12u/0.39u with C1N a 4.7u square moved the buffers' lag
  sigma from 1.21 to 1.09 deg, and at slow (8 seeds) from 1.15 to 1.22; the disabled macro rose from
  1.43 to 1.75 uA at fast. MN1 16u/0.52u gave the same 1.09 and 2.02 uA at fast, over the 2 uA row.
  Stage 1 at twice the current gave 0.82 against 0.97 (10 seeds) but moved the input C 2.33 fF with
  VDD. With the kit's draws kept on chosen devices only (8 seeds, typ), stages 2 and 3 alone spread
  the lag by 1.29 deg and the output inverter alone by 0.26: the NAND (MPM, MNM, MNME) carries the
  spread, not MN1, so the sensitivities recorded above (from a 5 mV gate offset) understate it. A
  wider or longer NAND loads FBO and slows its edge, which made it worse (2.5 deg on 8 seeds). Not
  fixed: none of these is signed. Next: the NAND's devices split into instances of the same total
  size (the once-an-instance length draw at 0.13u), then its gate area with FBO's edge held.

- **Buffer offset, the NAND split: better at typ, worse at slow.** One-sigma moves of one device's
  draw in one buffer (scratch, typ, loads' mismatch off; sigma over four buffers): MN1's threshold 0.81
  deg, MPM's 2 nm length draw 0.67 (MID's rising edge: 1.5% of the stage's delay), MP1's length 0.56,
  MNM's threshold 0.36, MP2's length 0.35, MNME 0.03, width draws under 0.012; root-sum-square 1.34
  against 1.21 seeded. With MP1, MPM, MNM, MP2 and MN2 split into instances of the same total size (MP1
  8 x 1.25u, MPM 10 x 1u, MNM 5 x 1.5u, MP2 6 x 2u, MN2 6 x 1u), MN1 3 x 4u/0.39u and MNME 15u, buf_mm
  (30 seeds, typ) gave sigma 0.76 deg against 1.21, input C's move 0.10 fF at typ and 0.26 fF at slow
  (against 0.35 / 0.34), loop margin 88.8 / 93.7 / 86.0 deg and idle 1.83 uA at fast; but at slow (10
  seeds) sigma 2.01 against 1.20, MID bottoming at 0.21 to 0.26 V against 0.17 V and the lag still
  drifting, and the split alone (no resizing) stopped toggling rail to rail at slow (1.25 to 1.53 V).
  Cause of the slow corner's loss of swing not found. Not signed.

## Sequencer in the run
- **'timestep too small' at the kit's flip-flop.** A maximum step of exactly 2 ps (or 4 ps) put a
  source's breakpoint on the step grid and left ngspice a 2.5e-24 s step. Fix: 1.99 ps, then 3.99 ps.
- **The wake run took 18 minutes** for a 400 ns window at typical on a loaded machine, near the bench's
  time limit. Fix: the window cut to 330 ns (the last 50 ns still start some 250 ns after WAKE) and the
  bench given 25 minutes.

## Benches
- **Pushing read from a drifting frequency.** One run over a supply staircase (1.08 V for 70 ns, then
  40 ns a step) at typical gave 6.89 MHz/V, with the frequency still falling by 0.06 MHz per 8 ns at the
  end of the first plateau and by 0.01 to 0.03 MHz per 8 ns after each step (push bench, schematic,
  before rfmode). Cause: the varactors take charge from VTUNE as the swing changes, and the loop
  filter's 10 kOhm and 10 pF settle it with a 100 ns pole, so every supply step starts a slow drift of
  the tune voltage. Fix: the push bench holds the tune through 100 ohm (the static value is the same),
  and the first plateau is 100 ns. The same run then drifted by at most 0.003 MHz per 8 ns after each
  step, 0.027 at the end of a 70 ns first plateau, and gave 6.07 MHz/V.
- **quad ran 160 ns at a 2 ps step.** At typical the lag from the Q-leading start read 91.35, 90.09,
  89.93, 89.97 and 90.00 deg over the 20 ns windows ending at 70, 80, 100, 120 and 160 ns, and a 4 ps
  maximum step changed each of these by at most 0.03 deg (90.00 against 90.00 at 160 ns) while the
  frequency moved by 2 MHz (quad bench, schematic, before rfmode, two runs). The bench now runs 120 ns
  at 4 ps: its lag lies within 0.03 deg of the 160 ns figure, and the run takes about half the time.

- **CI took 48 min on the extracted core.** The macro's spec check ran 2457 s of the 2878 s (CI on
  57acec6): 19 quad runs of 330 to 570 s, and push, band and wake runs of 610 to 1360 s, the longest
  (wake at slow) alone at the end, while qvco_core's 371 s came after it. Cause: the extracted core's
  rfmode=1 instances, solved by ngspice's Sparse solver, and a sequential run of the two
  configurations. Fix, each shown to keep the figures:
  - the KLU solver (option klu in both configurations): quad at typ, Vtune 0.6 V, the same deck, 280 s
    against 217 s, lag, tank lag and frequency equal to 1e-4 deg and 0.01 MHz (three runs side by
    side). reltol 1e-3 in its place ran in 188 s but moved the frequency by 1.6 MHz, so it was not
    taken. benches/wake_noise.sp keeps the Sparse solver (KLU breaks .noise).
  - wake 220 ns instead of 260 (the last 50 ns the final window): the CI run's waveforms cut at 220 ns
    gave t_wake_ns, ready_margin_ns, t_head90_ns, t_flag_ns and all_high_ns equal, the swing ratio
    within 0.0005 and the frequency within 0.8 MHz at all three corners; cut at 200 ns the frequency
    moved by 27 MHz at slow and at 180 ns READY was not yet in the record.
  - band points 32 ns instead of 40 (the search's crossings moved from rises 50 to 90 to 30 to 65): the
    CI waveforms cut at 32 ns moved every point's frequency by at most 0.18 MHz and the margins by at
    most 0.10 MHz; the points still drift by 0.1 to 0.2 MHz per 8 ns (the 10 kOhm tune filter), far
    below the margins of 29 MHz and more.
  - quad was not cut: cut at 100 ns its seed 5 moved by 0.91 deg (it still drifts 0.9 deg at 120 ns),
    and push was not cut: its plateaus still drift by up to 0.05 MHz per 8 ns at 40 ns.
  - `make signoff` runs the two configurations side by side and prints their logs in order.
  Run klu1 (make signoff, 2026-12-24 19:57): 1574 s for both configurations (the macro's spec check
  1560 s, qvco_core's 221 s beside it), against 2828 s; every row's figure within 0.002 deg, 0.00003
  MHz/V of pushing and 0.0004 of the swing ratio of the CI run, band margins within 0.11 MHz,
  frequency after wake within 0.17 MHz at typ, core_oscillates within 0.0001 V. The clean-clone CI
  (21:07) took 1798 s, its spec check 1757 s: signoff starts the runs in the rows' order (quad's
  19 first, then band, push and wake, eight at a time; the benches' order in the configuration does
  not change it), so the wake runs, 11 to 14 min each, begin about 900 s in and end last.

## Core layout (layout/qvco_core.tcl)
Figures from the drawn core: `make layout`, `signoff extract signoff/qvco_core.toml qvco_core` (LVS,
extracted netlist) and `signoff run signoff/qvco_core.toml --only drc` (the kit's KLayout deck).
- **Every MIM top plate floating.** LVS found each cap_cmim's first terminal on a node of its own.
  Cause: the script looked for the top plate's contact under the name mimcc, but Magic writes the
  layer as mimcapcontact; finding none, it drew the TopMetal1 tab from a far-off height, so no tab
  reached a plate. Fix: read mimcapcontact.
- **IP shorted to IN, QP to QN.** Two causes. The Metal5 strap from each tank trunk to its TopMetal2 pin
  crossed the other tank trunks' Metal5 risers; fix: each trunk rises on Metal4 to its own strap height.
  And the track packer kept, for a shared row of tracks, the end of the last net placed instead of the
  farthest end, so a short net could be placed over a longer one; fix: the farthest end.
- **pSD.i, pSD.j (347 and 80 errors).** The kit's Magic MOS generator with gate contacts only at the
  bottom (topc 0) draws the guard ring 0.09 um from the top end of the gates. Fix: set_y_to_guard 0.9
  (RING_Y), which also leaves room for the gate via.
- **M2.b on narrow devices and varactors.** The generator's gate Via1 sits 0.15 um from the drain and
  source vias on a 0.5 um device, and the l = 0.8 um varactor's strip vias reach to within 0.17 um of
  its gate bar. Fix: the script draws the gate via itself below the contact (a Metal1 tab), and the
  strips carry Via1 over 90% of their length (VIA_SD).
- **M2.b at the gate stub.** A gate stub dropped between two gate-contact pads left 0.06 um notches.
  Fix: the stub leaves from the gate contact nearest the middle, aligned with its pad.
- **EXTB.c at the rsil.** Magic's EXTBlock on the rsil lay 0.31 um from the pSD of the resistor's own
  guard ring. Fix: poly resistors are drawn without a guard ring (every nmos keeps its own substrate
  ring, so the substrate is tied within 2 um of each N+ area, LU.b).
- **First cut 61,700 um2 against the 40,000 um2 budget.** Causes: every series resistor's middle node
  took a trunk and tracks in two channels, the 30 um kick cap set a 34 um row, and every device kept
  2 um from its neighbours. Fix: every second piece of a split resistor is drawn upside down (its
  middle node stays in one channel), XC2 is two parallel 30 x 15 um plates (one a side), 1 um between
  caps, resistors and nmos; later the coupling caps drawn 22.5 x 10 um (the same area) and the pair
  rows' resistors in two flipped pieces, so those rows are 10 um high, not 16: 34,190 um2 (bounding
  box 185.6 x 184.2 um).
- **Tank wiring ten times its estimate.** With a Metal2 stub from every drain and source strip to its
  track, each tank node carried 270 to 281 fF of extracted wiring capacitance (the leaves estimate
  20 fF), 81 fF of it to its head node and 50 fF between IP and IN (adjacent 1 um tank trunks and
  tracks); the extracted core ran at 2255 MHz at typical against 2458 MHz on the schematic (first
  benches/core.sp, EN at 1 ns, 50 ns). Fix: drains and sources of every device of five or more strips
  are strapped on Metal3 over the device with one stub a net, the tank trunks lie 1.2 um from their
  neighbours with a head trunk between IP and IN, tank tracks 0.6 um wide, and the pair rows are
  lower: 170 / 159 / 173 / 160 fF on IP / IN / QP / QN (I and Q within 2%; P and N differ by 10 fF).
  Still about eight times the leaves' estimate: on the extracted core the frequency is 96 to 98 MHz
  (4%) below the schematic's at each corner (`signoff run signoff/qvco_core.toml`, 2329 / 2289 /
  2370 MHz against 2427 / 2387 / 2466 MHz typ / slow / fast from `signoff sim signoff/qvco_core.toml
  core --schematic`), which the band plan must carry.
- **The core row missed at slow.** With EN raised at 1 ns the first core bench measured the last
  10 ns of 50: at slow the schematic core reached 0.94 V peak-to-peak and the first extracted one
  3 mV. Cause: the head source itself takes 60 to 70 ns to settle at slow (the wake bench's
  t_head90_ns), so the row timed the bias start-up, which is the wake row's, not the core's. Fix: EN
  high from the operating point, the kick as in benches/quad.sp, 30 ns: the swing settles within
  about 10 ns (extracted: 1.47 / 1.36 / 1.51 V typ / slow / fast).
- **The wake run took 23 minutes** at typical (330 ns, 3.99 ps maximum step, noise held 20 ps; the
  rows allow no run over 20 minutes, and rfmode adds about a quarter). Every new value of a trrandom
  source is a breakpoint, after which ngspice restarts with a small step: 13,000 of them in the run.
  Fix: the run ends at 260 ns with a 7.99 ps maximum step (20.8 minutes, t_wake_ns 129.37 against
  129.38, f_mhz 2438.7 against 2438.6), and the noise is held 100 ps with sigma scaled by
  1/sqrt(ts sinc^2(f ts)) so its density at 2.44 GHz stays the same (13.4 minutes, t_wake_ns 129.38,
  t_flag_ns 63.9 against 65.4: another draw of the noise). Wake bench, schematic, typical, before
  rfmode; three runs.

## Core layout, second round (layout/qvco_core.tcl)
Figures from the extracted core of each script version (`make layout`, `signoff extract
signoff/qvco_core.toml qvco_core`), a tank node's wiring being the sum of every capacitor on it in
build/extracted/qvco_core.spice, to ground and to other nets.
- **Tank wiring unequal between the cores.** The first round's core gave IP / IN / QP / QN 169.9 /
  159.3 / 172.5 / 160.0 fF: core Q's mean 1.7 fF above core I's, about 2.5 deg of quadrature error
  at 1.5 deg a fF (schematic sensitivity).
  Causes: the cores changed sides row by row (I Q / Q I), so each core's tank nets had pins on both
  sides of the spine and their tracks crossed the other core's trunks; each coupling cap sat beside
  its own pair while its top plate is the other core's tank node, so tank tracks crossed the spine;
  a cap's pins were not mirrored with the cap; the track packer filled a channel from the left, so a
  track and its mirror image had different neighbours; the four tank straps stood at four heights.
  Fix: core I left and core Q right in every row, each the mirror image of the other; each coupling
  cap beside the pair whose drain is its top plate's node (the cap's bottom-plate net crosses the
  spine instead, drawn as its own mirror image or as a mirrored pair of trunks); cap pins mirrored;
  a track spans at least its image's mirror and shares its image's slot; one strap height, pins in
  the order IP IN QN QP. IP and QP, IN and QN then agree within 0.02 fF.
- **The cores no longer interleaved.** The mirror places all of core I left of the spine and all of
  core Q right of it, so the common-centroid pattern of the two cores (I Q / Q I) is given up, and a
  linear gradient across the core acts between I and Q. Interleaving puts every tank net and head
  net on both sides of the spine: it needs a second trunk a net (six more 1 um trunks with their
  1.6 um gaps, about 3,000 um2 past the 38,450 um2 drawn here, over the 40,000 um2 budget), or tank
  tracks that cross the spine, whose mirror images cannot share a slot. Open.
- **P and N of a core 14 fF apart.** P's trunk lies 4.4 um further out than N's and P's devices came
  first in each row, so P's tracks were 62 um longer. Fix: in each channel the P and N tracks are drawn
  to the same length (the shorter one extended outward), in the pair rows P's by the trunk offset;
  and P's tracks TRK_PN = 3.5 um longer than N's, for N's crossings of the P and head trunks (P minus
  N: -1.8 fF at 2.0 um, +0.22 at 3.5, +1.15 at 5.5).
- **Tank wiring eight times the estimate.** With tank tracks 0.44 um from the next track and tank
  trunks 1.2 um from theirs, each node carried 160 fF on the resized leaves. Fix: tank tracks 0.8 um
  from their neighbours (TRK_GAP_TANK), tank trunks 1.6 um (TRUNK_GAP_TANK): 126 to 129 fF, but
  40,060 um2; then the coupling caps drawn 30 x 7.5 um and the fixed caps 18.25 x 11.68 um (the
  same areas) to lower their rows: 38,453 um2. Final: 127.31 / 127.09 / 127.32 / 127.07 fF.
- **Thick-oxide varactor.** The varactor's sg13_hv_pmos part (8 x 14u/0.45u ng 7 a side) is drawn as
  28 fingers of 4 um and the thin part (16 x 5u/0.2u ng 2) as 16 fingers of 5 um, in a row of their
  own (with the schematic's 2 um fingers the thick part alone would be about 49 um long a node,
  against 26); the devices stand 2 um apart, each in its own well ring, and the kit's deck finds no
  thick-oxide marker edge across a device (DRC clean).
- **Extracted core's operating point failed at slow.** ngspice found no operating point for the
  extracted core at ss, -20 C (singular matrix at the middle nodes of the bank's split rhigh pieces,
  then gmin, source stepping and the transient op all failed); the schematic converged in 3 s.
  Fix: rshunt = 1 TOhm in the configuration's options; the extracted op then agrees with the
  schematic's (tank nodes 3.57 mV, HEAD_I 0.724 V).
- **Core bench past its time.** The extracted tank devices run finger by finger as RF devices (304
  of them); at typ 30 ns did not finish in 15 minutes. Fix: 16 ns, the swing read over 12 to 16 ns.

## Core layout, third round: the coupling paths (layout/qvco_core.tcl)
Figures from the extracted core (`make extracted`, the sum of every capacitor on a net in
build/extracted/qvco_core.spice) and from 40 to 60 ns runs of the quad bench's deck at typical, code 4,
Vtune 0.6 V (the deck signoff writes for benches/quad.sp, its tran cut short, the lag read over 5 ns
windows); "schematic" is the drawn leaves without wiring.
- **The balanced core locked at 35 to 40 deg, not 90.** Every run of the macro on the second-round
  core (quad from the Q-leading start, the wake bench from noise at typ) passed through 90 deg and
  settled near 40 deg with core Q's tank swinging 7% more than core I's; the same leaves without
  wiring settled at 89.96 deg. Bisected on the extracted netlist: all parasitic capacitors removed,
  92 deg and falling towards 90; only the capacitors between the four X nets (the nodes between each
  coupling MIM and its rppd) moved to ground, 66 deg; every capacitor of the X nets to another net
  moved to ground, 68 deg; a stiff VTUNE, the head source's bias nodes held by 10 pF, an own bias
  line for each buffer, and the detector's inputs cut each left it at 40 to 52 deg. Cause: the X
  nets. In the second round core I's X nets crossed the spine within a row and core Q's crossed it
  diagonally on a pair of trunks, so they carried 35 / 38 fF (I) against 48 / 63 fF (Q), and the
  crossing tracks lay side by side (20 fF between XCI_XN and XCQ_XN, 20 fF between XCQ_XN and
  XCQ_XP). The coupling is as sensitive to its X nets as the tank is to its nodes: 10 fF more on
  core Q's two X nodes alone moved the schematic's lag from 89.96 to 80.65 deg, 10 fF on all four
  left it at 90.44. Fix: each coupling MIM placed so that every X net runs from a cap in one pair
  row to its rppd in the other row on the other side of the spine (row 0: IP to XCQ_XN left, QN to
  XCI_XN right; row 1: IN to XCQ_XP left, QP to XCI_XP right), which makes XCI_XP the mirror image
  of XCQ_XP and XCI_XN of XCQ_XN; each X track that crosses the spine runs between two VSS shields;
  a tank net whose cap puts a track in a channel where its image has none gets its image's track
  too. X nets 61.45 / 61.24 (P) and 60.36 / 59.82 fF (N), no capacitance between them; tank nodes
  147.46 / 147.45 (IP / QP) and 145.57 / 145.52 fF (IN / QN); after the fixed MIM re-size below,
  146.49 / 146.48 and 144.72 / 144.67 fF.
- **The shields cost 5.6 um of height: 41,091 um2 against the 40,000 um2 budget.** Fix: the tank
  pins' TopMetal2 strips 3.5 um shorter, tank tracks 0.7 um from their neighbours instead of 0.8 (the
  tank wiring rose from 143.6 to 147.5 fF a node): 39,969 um2.
- **The extracted band sat high and narrow.** Code 4 on the second-round core ran from 2460 to 2584
  MHz (124 MHz of span) against 2356 to 2537 MHz in the schematic scratch runs. Cause: the varactor
  was drawn with 5 um (thin) and 4 um (thick) fingers against the schematic's 2.5 and 2 um; .ac of one
  instance at typical: the thick part with 4 um fingers swings 16% less C from Vtune 0.2 to 1.0 V.
  Fix: the schematic now has the drawn fingers, and the varactor is 1.5 times wider (thin 120u, thick
  168u a side, fingers of 7.5 and 6 um; the row grows in height, not width): code 4 spans 2360 to
  2528 MHz, 168 MHz, with 39.8 MHz of margin at typical (band bench, second-round wiring).
- **The well junction cannot ride in the extracted netlist.** Magic extracts none; the kit's model is
  the subcircuit ddnwpsub (diodes.lib, loaded with the diode corner), but signoff refuses a cell
  netlist that instantiates it ("Xdw_xci_wp has 2 nodes, and ddnwpsub is not defined"). The pair
  wells are 108.0 um2 each (NWell shapes of the drawn core, layout/well_junctions.py); the design
  run with the junction at 0.5x and 2x of that area stands in (`make wells`, below), and the item
  stays on signoff/pending.

- **The tank's quadrature spread tripled on the third-round core.** 10 seeds of the quad bench at
  typical (signoff sim, extracted core, varactor as four thin and two thick instances a side) spread
  the tank lag sigma 2.37 deg (85.9 to 93.8) and the output lag sigma 2.9 deg (83.8 to 93.2).
  Cause: the kit draws a 2 nm length offset once an instance whatever its size (1% of C at L
  0.2u), and the varactor, now 1.5 times larger, carried it in six draws a side. Fix: eight thin and
  four thick instances a side (two and seven drawn fingers each): tank lag 88.0 to 91.2 deg, outputs
  86.98 to 92.11 deg over the same seeds (first whole sign-off run of this core). The buffers add the
  rest (output minus tank lag -2.0 to +2.1 deg a seed); the row misses by 0.02 deg on one seed.
- **The finer split moved the band down.** Code 4 at Vtune 0.6 V ran at 2382 MHz at typical against
  2420 MHz with the coarser split, the same drawn core (quad bench, typ). Fix: fixed MIM 13.6u squares
  (14.6u before): 2441 MHz.

- **I/Q wiring skew (RV-6), design run.** `signoff sim signoff/berthquad.toml skew --corner typ --at
  skew_ff=-1,1` on the extracted core (09:00): 1 fF more on both nodes of core Q gives a lag of 91.91 deg
  at the outputs (tanks 91.75), 1 fF more on core I 88.57 deg (tanks 88.55), against 90.21 without: about
  1.7 deg a fF. The tank leads outside the core (7.5 fF a node in spice/berthquad.spice, a mirrored
  floorplan) must match within about 0.3 fF a node for 0.5 deg.
- **Core bench past its time again.** Beside the macro's sign-off run the 30 ns core bench (the
  extracted tank devices finger by finger as RF devices) passed its 15 minutes at every corner. Fix:
  16 ns, the swing read over 12 to 16 ns (1.455 V at typ, `signoff sim signoff/qvco_core.toml core`,
  09:00), 25 minutes allowed.

- **Well junction, design run (RV-5).** `make wells` at 09:10: quad at typ, Vtune 0.6 V, extracted
  core with the kit's ddnwpsub on the four pair wells (108.0 um2 each drawn): lag 90.33 / 90.37 /
  90.44 deg at 0.5x / 1x / 2x of the area (tanks 90.25 / 90.30 / 90.37), f 2437.9 / 2437.0 / 2435.9 MHz,
  tank 0.712 / 0.707 / 0.701 V, wells' forward bias 0.18 / 0.18 / 0.17 V; without the junction (the
  rows' netlist) 90.21 deg and 2441.2 MHz. The rows hold over the range; the band moves by 5 MHz.
- **Crossings (doc/crossings.md, `make crossings` at 09:10).** band, buf_loop and idle at ss / 85 C /
  1.08 V, ff / -20 C / 1.08 V and typical transistors with bcs and wcs passives: band margin 26.1 /
  48.3 / 37.9 / 42.0 MHz, phase margin 83.7 deg or more, idle 0.09 uA or less. With bcs passives at
  typical transistors the best code is 7, the top code: no spare code above it there. Rerun at
  20:27 with 32 ns band points: margins 25.9 / 48.3 / 37.8 / 41.9 MHz, and the band bench now prints
  the best margin with a spare code (codes 1 to 6): 25.9 / 48.3 / 29.8 / 41.9 MHz; at tt_pbcs code 6
  covers by 29.8 MHz with code 7 to spare, so the aim of 20 MHz with a spare code holds at every
  crossing (and at typ / slow / fast: 31.9 / 34.4 / 28.8 MHz, run klu1). The first try of these runs beside the macro's sign-off
  run passed the band bench's 20 minutes at every crossing; the band, push, wake and quad benches now
  allow 30.

## Tank (rfmode=1)
Figures in this section are from the schematic. "Scratch runs" are the whole macro (every leaf at
transistor level, buffers and detector included) with the pair and varactor instances merged into one
m= instance each: at nominal they give the same waveforms as the drawn leaves (3e-10 V apart over a 4 ns
run at typical) in a quarter of the time. Band figures are 40 ns runs from a quadrature start, frequency
over the last 20 ns, as benches/band.sp takes them.

- **The varactor was simulated without its loss.** With rfmode=0 the kit's MOS has no channel, gate or
  bulk resistance, and one varactor side (8 x 5u/0.8u) had a Q of about 6000; with rfmode=1 its Q is
  2.4 in the C-V step and 3 inverted. Fix: rfmode=1 on every pair and varactor instance, and L 0.2u
  for the thin-oxide part (the channel's loss goes as L^2): one side now has Q 11.9 / 10.9 / 29 at
  Vtune 0.2 / 0.6 / 1.0 V at typical, 11 or more at slow and fast (benches/varactor_cv.sp).
- **The C-V step sat at the bottom of the tune range** (Kvco 340 MHz/V from 0.2 to 0.6 V, 85 MHz/V
  from 0.6 to 1.0 V). Cause: the thin-oxide PMOS inverts at VTUNE 0.35 to 0.5 V, set by its threshold;
  its length moves the step by under 50 mV (.ac C-V of L 0.13u to 0.8u). Fix: a thick-oxide
  sg13_hv_pmos part (L 0.45u, step at 0.55 to 0.8 V) in parallel with the thin-oxide one: Kvco 271 and
  181 MHz/V at code 4, typical (scratch runs).
- **An off bank switch with rfmode=1 made every transient 10 to 40 times slower.** Its NQS charge model
  (swnqs = 5 with rfmode=1) forces steps of about 0.05 ps when the switch sits in accumulation with its
  nodes near 0.56 to 0.7 V: a capbank alone, fed from 200 ohm, took 4274 time points for 2 ns at 0.56 V
  and 40257 at 0.7 V, against about 1060 at 0.3 to 0.5 V and at 0.9 V, and 1008 at 0.7 V with swnqs
  set to 0 in a scratch copy of the model. The on switch is not affected. Fix: the switches stay at
  rfmode=0; the bank's C and Q at 2.44 GHz agree within 0.5% and 5% between rfmode 0 and 1 (.ac at
  codes 0, 4 and 7), so no loss is hidden. Not mended: the whole macro with rfmode=1 on its 80 pair and
  varactor instances a core runs 4 times slower than the same netlist with merged instances (78 s against
  19 s for 4 ns at typical); the quad bench at 160 ns would take about 50 minutes.
- **The tank swung 0.57 V at slow** once the varactor carried its loss (1.75 mA a core, code 4, Vtune
  0.6 V, scratch run). Fix: head mirror ratio 35 to 40, 2.0 mA a core (cores 4.0 mA at typical, the
  whole macro 5.5 mA): 0.66 to 0.75 V differential at slow over the tune range, the wells' forward bias
  0.24 V or less on core I at every corner and crossing (scratch runs).
- **The band was too narrow for a spare code.** With the first resized varactor the span of code 4 was
  127 to 158 MHz over the corners and crossings, code 4 centred at 2386 MHz at typical, and a code step
  of about 25 MHz; a 20 MHz margin on both band edges with the best code off either end needs about 160
  MHz of span and a step near 40 MHz. Fix: varactor 25% wider, bank LSB 63 fF (6.5u square, about
  48 fF a node with the off switch in series, 40 MHz a code), fixed cap_cmim 14.6u square (two a node).
  The table below has the result.
- **The pair's capacitance follows the supply** (benches/load_c.sp, typ): 0.73 fF a node from 1.08 to
  1.32 V against the 0.3 fF budget, about 2 MHz/V of pushing alone. Cause: the head current rises 6.1%
  over the range (1.927 to 2.046 mA, operating point) and the head node with it (8.6 mV), which moves
  the pair's drain and well junctions. A longer cascode (L 0.4u and 0.8u) and a larger cascode-bias drop
  (R1 6u and 8u) left it at 0.70 to 0.74 fF. Not mended: the mirror and its reference branch must hold
  the current to about 2% over the supply.
- **AMP_OK would rise too late for the new amplitude.** The wake bench gave amp_at_flag 0.90 / 0.96 /
  0.84 (typ / slow / fast) before this change, above the 60 to 90% window at slow, and the detector's
  threshold (0.42 / 0.46 / 0.38 V of differential tank amplitude, detector alone under a slow quadrature
  amplitude ramp) stayed where it was while the final amplitude moved. Fix: R1 6.8u to 6u: 0.34 / 0.37 /
  0.32 V, about half the final amplitude, since the flag lags a growing tank (the ratio of amp_at_flag to
  the static threshold's fraction was 1.35 to 1.65 in the earlier runs). Not yet shown on the wake bench.

The band over the corners and the crossings, scratch runs at the best code found (one or two codes run
at each, chosen from the code step of about 40 MHz):

| case | process, supply, temperature, passives | code | f at Vtune 1.0 / 0.2 V (MHz) | margin (MHz) |
|---|---|---|---|---|
| typ | tt, 1.2 V, 27 C, typ | 4 | 2355.7 / 2536.6 | 44.3 |
| slow | ss, 1.08 V, -20 C, wcs | 3 | 2367.7 / 2550.3 | 32.3 |
| fast | ff, 1.32 V, 85 C, bcs | 5 | 2353.0 / 2521.8 | 38.3 |
| typical transistors, bcs | tt, 1.2 V, 27 C, bcs | 6 | 2349.0 / 2528.2 | 45.0 |
| typical transistors, wcs | tt, 1.2 V, 27 C, wcs | 3 | 2338.6 / 2515.7 | 32.2 (code 2: 20.1) |
| slow and hot | ss, 1.08 V, 85 C, wcs | 3 | 2357.6 / 2530.3 | 42.4 |
| fast and cold, low supply | ff, 1.08 V, -20 C, bcs | 5 | 2359.9 / 2552.0 | 40.1 |

The quad bench on the merged-instance netlist at Vtune 0.6 V gave, at typ and slow: tank_amp_v 0.667 and
0.644 V, well_fwd_v 0.204 and 0.186 V, q_lag_deg 90.00 and 89.99 (started at -103.9 and -100.8),
f_mhz 2427.1 and 2412.4, i_dd_ma 5.45 and 4.72, out_pp_v 2.56 and 2.33 V.

## Quadrature spread on the extracted core, by source
The entries from the buffer split on ran on scratch copies of the sign-off decks at typ, Vtune 0.6 V,
the kit's mismatch left on one group of devices and turned off (mm_ok=0) on every other instance; the
same seeds in each run of a group.

- **The ten sign-off seeds read the spread low.** `make mismatch` (2026-12-24, 15:13 to 16:50, 100
  seeds at typ and at slow, the extracted core, benches/mismatch.sp, doc/mismatch.md): the output lag
  spreads sigma 2.85 deg at typ (84.18 to 97.93) and 2.76 at slow (84.58 to 97.31), the tank lag 2.52
  and 2.22, the buffers' share 1.25 and 1.44; 32 and 27 of the 100 seeds fall outside 87 to 93 deg.
  The ten seeds of phase_error_mismatch gave sigma 1.80 (tanks 1.32), and seed 1 agrees between the
  two benches (86.82 and 86.85 deg). Cause: the tank devices' threshold spread (below). Not mended:
  the spread is three times the 1.0 deg aim, and the row stays on signoff/pending.
- **`make mismatch` left no table when its row missed.** signoff sim exits non-zero on a missed row,
  and the target stopped before writing doc/mismatch.md. Fix: the table is written whatever the
  verdict, then the target ends with signoff's status.
- **Splitting the buffer's devices into their fingers did not narrow the buffers' spread.** buf_mm, 30
  seeds: all buffer devices mismatched, sigma 1.21 deg (87.69 to 93.00); stage 1 alone (MP1, MN1, C1,
  C1N, R1, RN) 0.89 deg; the NAND and output stage alone (MPM, MPME, MNM, MNME, MP2, MN2) 0.96 deg.
  With MP1, MN1, MPM, MNM, MNME, MP2 and MN2 each as one instance a finger (the same total width,
  so 2 to 6 independent length draws a device) the spread stayed at sigma 1.22 deg (86.89 to 93.31),
  and the supply current rose from 1.68 to 1.82 mA (ng=1 junctions). Cause: the buffers' spread is set
  by the threshold draw, which the kit scales with 1/sqrt(W L) and which a split does not average,
  not by the 2 nm length draw. Not adopted: lowering it needs more gate area in both stages (sigma
  falls as 1/sqrt(area)), with more input C on the tank and more current; open, with the row.
- **The pairs spread the tank lag as much as the varactor.** Mismatch bench (benches/mismatch.sp),
  8 seeds: the pair instances alone (four 16u/0.2u ng 8 instances a device, sixteen in all) spread
  the tank lag sigma 1.81 deg (87.28 to 92.65), the varactor instances alone (eight thin and four
  thick a side) sigma 1.44 deg (88.00 to 92.61); f sigma 0.39 and 0.40 MHz. Both exceed the tank
  sigma of the ten sign-off seeds (1.32 deg, all devices mismatched): those ten seeds read low. The
  tank share therefore needs the pairs and the varactor both: more gate area a pair device or a
  stronger coupling (the lag error goes as the tanks' frequency difference over the coupling's
  locking range; both levers are overturned by the entries below). Not done in this round; `make
  mismatch` records the spread of the present core.
- **A larger coupling capacitor does not tighten the lock.** Skew bench at typ (schematic core,
  `--schematic`, 1 fF on both nodes of core I): Cc 15u squares, 90.00 to 88.64 deg (1.37 deg a fF);
  Cc 21.2u squares (twice the area), 90.01 to 88.72 deg (1.28 deg a fF), f 2435.1 and 2435.3 MHz.
  Cause: Cc is already many times the well node's capacitance, so the well follows the other tank
  almost fully and the coupling is set by the pair's body gain, not by Cc. The lever left is the
  tank devices' own spread.
- **Splitting the pair instances does not narrow their spread either.** Mismatch bench, 8 seeds,
  schematic core (`--schematic`), mismatch on the pair devices alone: four 16u ng 8 instances a
  device, tank lag sigma 0.96 deg (87.62 to 90.49); eight 8u ng 4 instances a device, sigma 1.07 deg
  (88.84 to 91.48). Cause: as in the buffers, the threshold draw (1/sqrt(W L)) sets the pairs'
  share, not the per-instance length draw. The same seeds on the extracted core (pairs alone, above)
  gave 1.81 deg: eight seeds are too few to tell the two cores apart, and the draws fall on other
  instances there. Next: more gate area a pair device (L or W), which moves the band and the start-up
  margin, so it is a core redesign with a new layout (overturned by the next entry).
- **More gate area made the pairs' spread worse, less made it better.** Mismatch bench, the same 8
  seeds, schematic core, mismatch on the pair instances alone, four instances of ng 8 a device each
  time (so each seed draws the same normal values): 16u/0.2u an instance (as built) tank lag sigma
  0.96 deg; 24u/0.3u (2.25 times the area) sigma 1.52 deg, f 2271 MHz, tank 0.52 V; 12u/0.2u (0.75
  times) sigma 0.73 deg, f 2474 MHz, tank 0.62 V. Seed by seed the deviations from 90 deg keep their
  sign and scale with the pairs' width: 1.5 to 1.9 times at 24u/0.3u, about 0.75 times at 12u.
  Cause: the kit draws each instance's length with a fixed 2 nm sigma, so an instance's C moves by
  Cox W x 2 nm whatever its L, and the threshold draw shrinks only as 1/sqrt(W L) while the pair's C,
  a large part of the tank, grows as W L: the tank's mismatched C grows with the pair. The pairs'
  share falls with less pair width, limited by the start-up margin (small-signal loop gain 1.9 at
  16u), and the same holds for the varactor's width at a given tuning C. Not adopted in this round:
  12u alone takes the pairs from about 1.8 to 1.4 deg on the extracted core (scaled), the outputs
  from about 2.85 to 2.6 deg, far from the 1.0 deg aim, and moves the band by 40 MHz; the next core
  round takes pair width out together with the varactor's and the buffers' shares.
- **The length draw, not the threshold draw, sets the tanks' share.** Skew bench at typ with no skew,
  schematic core, mismatch off, one instance of core I moved by one sigma of one draw at a time
  (2026-12-24 21:05): a pair instance (16u/0.2u ng 8) 2 nm longer moved the tank lag from 90.00 to
  89.68 deg (-0.32), its threshold by 1.23 mV (2.2 mV um / sqrt(16 x 0.2), as a gate offset) to
  90.04 (+0.03); a thin varactor instance (15u/0.2u ng 2) 2 nm longer to 89.78 (-0.22), its
  threshold by 1.27 mV to 90.03 (+0.03). Over the sixteen pair instances that gives sigma
  4 x 0.32 = 1.28 deg, and over the 32 thin varactor instances 1.26 deg (the thick ones not run),
  beside the 0.96 (pairs, schematic) and 1.44 deg (varactor, extracted) of the seeded runs. Cause:
  the kit draws the 2 nm once an instance, whatever its fingers, so an instance's C moves by
  Cox W x 2 nm; the spread falls as one over the square root of the number of instances at a given
  width. The drawn pair device has 32 fingers grouped as 4 instances: each finger as its own
  instance would take the pairs' share to about 0.45 deg, at about four times the run time of every
  bench (one set of NQS nodes an instance). The buffers' split (above) is the one case where the
  threshold draw was found to set the share.
- **A smaller coupling phase does not tighten the lock.** Skew bench at typ, schematic core, 1 fF on
  both nodes of core I: Rs 8.4u long (lag about 40 deg, as built) 90.00 to 88.64 deg (1.37 deg a fF);
  Rs 4.7u (about 25 deg) 90.00 to 88.58 deg (1.42 deg a fF), f 2437 MHz, and pairs of 24u/0.3u 90.00
  to 88.59 deg (1.42 deg a fF), f 2271 MHz. The lock's strength is the pair's body gain, which
  neither moves: the tanks' mismatched C has to fall instead.

## Sequencer through the stock flow (flow/)
- **Synthesis stalled in yosys-abc under signoff.** With TERM unset (as signoff runs a command bench)
  or set to dumb, the flow's abc step waited with no CPU; with xterm or vt100 it ran. The cause was not
  found. Fix: flow/run.sh sets TERM=xterm for the flow (seq_flow run with TERM unset: 67 s, the same
  figures as a run from a terminal).
- **The kit's KLayout deck marks density on the whole block.** On the 140 um die of wake_seq it leaves
  13 markers, every one a global density or 800 um window coverage rule (AFil, GFil, M1 to M5 .j/.k and
  Fil.h/.k); the flow's fill does not clear them, and Activ and GatPoly are not filled. Density is met
  by the chip's fill, not by a 140 um block, so drc_violations counts every other rule of the deck, the
  router's violations and the antenna count, and the density markers are printed beside it as
  density_markers (13), not hidden.

## Model (model/)
- **The model's frequency read 0.97% low.** The coupling was first measured with QP alone driven, which
  left out the return path through core Q's junction: dC 46.7 fF. Fix: tank Q driven differentially,
  dC 11.9 fF, f_err_pct 0.44 at typ (the model bench, extracted core).
- **The cell netlist of a command bench holds only its cells.** With cells qvco_core, buffer and
  detector, cells.spice has no sg13g2_buf_1 for the pin drivers. Fix: model/bench.py includes the
  kit's standard-cell netlist when that cell is missing.
- **The first planted fault for the model stopped the oscillator.** The inductor's second half written
  with its dot at N (the halves' flux subtracting, 1.67 nH instead of 5.0 nH) left no crossings in the
  model bench's comparison run at typ, so the bench exited without a figure: a crash, not a catch.
  Fix: the fault is a decimal slip in one tank node's wire estimate (tests/faults/tank_wire_decimal.patch),
  which the transistors carry on IP alone and the model on every node: model_frequency 1.48 to 2.09%.
- **The first clean-clone CI of the model failed in pytest.** Its typed .noise cases were named .raw,
  which the project ignores as waveforms, so they never reached the clone. Fix: the cases are named
  .txt (tests/cases/README.md).

- **The model bench and its planted fault took a quarter of CI.** The seven comparison runs (24 ns
  each, frequency over the last 10 ns) were about 70% of the bench's time. Their frequency over 8 to
  16 ns differs from that over 14 to 24 ns by at most 0.034% at all seven points at typ and slow
  (the waveforms of model runs run1 and slow1, extracted core), against the 0.1% that model_frequency's
  1% needs. Fix: the comparison runs stop at 16 ns and read the last 8 ns.

## Finger-by-finger extracted core (merge_fingers --per-finger)
- **The finger-by-finger core ran 3% low in frequency.** The first seeded runs of the core with one
  instance a drawn finger (mismatch bench, typ, seeds 1 and 2) oscillated at 2370 MHz against 2442 MHz
  for the grouped core. An .ac at 2.44 GHz with mismatch off puts 1588 fF on IP against 1510 fF; making
  one device kind at a time finger by finger adds 32 fF (pairs), 21 fF (thick varactor), 12.5 fF
  (thin varactor) and 6.6 fF (bank switches). Cause: the kit's PSP cards are not invariant under
  grouping fingers: one thin varactor side, 15u/0.2u ng=2 against two 7.5u ng=1 instances of the
  same junctions, reads 41.96 against 45.56 fF at rfmode=1 and 35.44 against 36.94 fF at rfmode=0.
  A second cause was checked and ruled out: Magic leaves as=0 on fingers whose shared diffusion went
  to a neighbour, and the kit's subcircuit then computes both junctions itself; merge_fingers now
  writes such a side as 1e-18 m2, which left IP's C at 1588 fF. Not fixed: which grouping the kit's
  cards are fitted for is not known here. The signed netlist keeps the schematic's grouping (ng as
  drawn in one instance); the finger-by-finger runs are read for their spread of the lag, not for
  their frequency.

## Common-centroid core, first cut (branch cc-layout-wip, not signed)
- **Rows in halves about a horizontal axis cost area and tank C.** The first interleaved script (every
  device in two halves, I Q | Q I over Q I | I Q, a trunk a side for each tank net joined by Metal5
  straps) is DRC and LVS clean, but its box is 228.9 x 266.8 um (61,053 um2 against the 40,000 goal):
  about 109 um of its height is channels, the spine is 12 um wider (two trunks a tank net, a VSS
  shield, eight bank trunk columns) and it has nine rows. Its tank nets carry 251 to 255 fF of wiring
  against 145 to 146 fF (layout/net_caps.py on signoff's extraction), which takes about 90 MHz off the
  frequency at typ (core row 2265 against 2353 MHz), more than the band's 31.9 MHz margin, and the
  nominal tank lag to 86.07 deg (quad, typ, Vtune 0.6 V). I against Q reads -0.46 / -0.68 fF (target
  0.1) and P against N -3.3 / -3.6 fF (target 0.3); the coupling between I and Q tank nets is 12.7 to
  17.5 fF between like nodes against 4.9 to 5.0 fF between unlike ones, the likely cause of the lag,
  not yet isolated by a run. Two causes were ruled out by runs: tracks crossing all four tank trunks,
  and the order of the tank tracks in their channel. Not fixed: the mirror-image core stays signed;
  the next cut shares channels between row pairs, draws MIM over devices and keeps I and Q tank tracks
  apart by VSS shields. The X nets fell from about 60 to 9.4 fF and match I against Q to 0.23 fF.
- **Upside-down rows shorted tank nets.** Their pin tabs ran into the first channel tracks and joined
  IP to QP, IN to QN and the bank nets to VSS (LVS). Fix: the tabs below the devices are counted.
- **Narrow bank cap halves touched their tab stacks.** Halves under 4.5 um wide had their two tab
  stacks touching. Fix: such halves are drawn wide and low.
- **The bank's two series caps face opposite ways.** XCA's top plate is on TP and XCB's bottom plate
  on TN, so P and N wiring differ whatever the mirror; the capbank schematic is the place to change it.

## Head source against the supply (pushing, RC-3)
Design runs on the extracted core with its head source replaced by the leaf's schematic (hybrid), the
head_src design bench (and, on branch headsrc-pin-wip, head_loop) and scratch decks on signoff's corner headers.
- **The rise was split first.** benches/head_src.sp (the head source alone, outputs held at 0.58 V) at
  slow: with the benches' sink the head current rises 6.68% from 1.08 to 1.32 V, with an ideal 50 uA
  1.42%: the reference's share is 5.25% and the output's own 1.42% (typ 5.82% in all, 1.50% own; fast
  5.02%, 1.56%). The pin sits at 0.284 V at 1.08 V, slow.
- **A saturated plain sink is not enough.** The benches' 16u/4u sink has 80 to 170 kOhm at 50 uA;
  where it is saturated (fast) IREF still rises 3.45%, because the pin follows VDD by 0.23 V. A plain
  mirror would need about 1 MOhm (8u/8u and 16u/16u reach 0.2 to 0.46 MOhm).
- **Attempt 1: the pin held at a level set from ground.** M9 made a 40u/0.13u NMOS cascode at the pin,
  its gate driven by M19 (sensing the pin) loaded by M18 off the mirror gate, R1 lifting M2's drain, a
  separate cascode bias, start-up and sleep devices and a 28 um kick cap on the cascode's gate (17
  devices more). Pin 0.442 V at 1.08 V slow, head current rise 1.32 / 1.93 / 0.64% (typ / slow /
  fast), pushing 3.83 / 5.03 / 1.20 MHz/V (hybrid, Sparse at slow): slow still over 5, and EN to 90%
  of HEAD_I 51.6 ns at slow against the 50 ns budget line, with the current overshooting to 3.9 mA.
- **Attempt 2: the same with M18 and M19 halved and the kick cap 20 um.** The loop keeps 0 dB of
  peaking at every corner (16 um gives 0.55 dB at slow, 14 um 1.7 dB); pushing at slow 5.36 MHz/V.
- **Attempt 3: the head current flattened.** M9 80u, M18 4u/0.5u gated from M2's drain, M19 1u/1.2u:
  head current rise 1.08 / 1.04 / 0.82% (slow / typ / fast), but pushing 7.20 MHz/V at slow and 4.35
  at typ. It can also latch at fast and 1.32 V (pin at 0.24 V, the start path conducting).
- **What the three show.** Over the three head sources less head-current rise gave more pushing at
  slow (5.8% rise: 9.9 MHz/V; 1.93%: 5.03; 1.1%: 7.20), so a supply term of the opposite sign
  dominates once the current is flat. In the macro at slow the head node sits at 0.73 V, not the
  0.58 V that head_src holds it at, which leaves the output cascode M4 0.128 V of Vds at 1.08 V (triode);
  every push plateau after the first drifts -0.07 to -0.10 MHz over its last 8 ns, and the figure is
  all in the 1.08 to 1.14 V step. Not fixed: none of the three is signed (each adds 17 devices to
  draw, and none meets 5 MHz/V at slow). Next: head_src with the head node at the macro's own level at
  each corner, the output stack's headroom at slow, and push's plateaus settled before they are read.
- **KLU and the slow operating point.** Direct Newton fails in every macro deck at every corner, under
  KLU and Sparse alike: the kit's OSDI devices take their Newton steps without limiting, so a current
  into a node whose devices are off at the zero start sends it to NaN (the fixture's 50 uA reference
  into its 16u/4u diode alone does so at slow). The operating point therefore rests on gmin stepping,
  and as gmin steps down some rows are held only by leakage or rshunt (head nodes, wells, X nets and
  coupling middles in sleep, the kick node, the NQS rows of the rfmode=1 devices). KLU accepts a pivot
  down to pivrel times its column's largest entry (1e-3 by default) with no absolute floor: at slow,
  gmin and source stepping then failed and only ngspice's transient fallback was left, which landed or
  not between near-identical netlists. The column KLU names as singular moves with the netlist (a
  coupling rppd's internal node, then xhs_kk, then iref as the poly resistors were made ideal), so it
  is not the cause. Runs (op alone, cut from signoff's wake deck at slow, 18 decks: signed and split
  head mirror, sleep and running, three corners): 1 GOhm leakers on the 37 leakage-held nodes landed
  the sleep deck only by source stepping and not the running one; rfmode=0 everywhere landed it (not
  allowed); pivrel 1.5e-3 landed the running deck, 3e-3 four slow decks, 1e-2 and 0.1 all 18 by gmin
  stepping, at Sparse's solution within 16 uV. Fix: `.option pivrel=0.1` in benches/macro_fixture.spice
  and model/blocks.spice. Wake at slow 125.9 ns and quad at typ (lag 89.970 / 90.208 / 90.212 deg) as
  before; the split head mirror's wake at slow, which failed in CI, runs (125.91 ns).

## Head source drawn into the core (branch headsrc-pin-wip, not signed)
- **The reference row could not hold its caps beside the new devices.** With C1, C2 and the new kick
  cap in the row and 16 trunks in the spine the box was 206.86 x 197.61 um before the kick cap was
  even drawn. Fix: the three caps drawn as plates over the reference row's devices (bottom plate on
  VDD or VSS, which shields what lies beneath), and nets local to the row's two channels on short
  Metal4 jumpers instead of spine trunks: 39,077 um2, DRC and LVS clean. Magic's cap generator stops
  at 30 um wide; the script passes wmax 75 (the deck's 5,625 um2 limit a MIM).
- **A 0.4u device failed M1.d.** Its Metal1 strip was under 0.09 um2; such strips are drawn longer.
- **The narrower spine moved P against N.** IP-IN went from 1.76 to 2.02 fF and QP-QN from 1.81 to
  2.05 fF (layout/net_caps.py); keeping the four old trunks restores them but takes 40,046 um2.
- **The drawn core's slow operating point fails under KLU.** The core row at slow finds no operating
  point with KLU (gmin and source stepping fail) and runs with Sparse (vi_pp 1.456 V); the cause was
  not found. This, with pushing at slow, keeps this head source out of the signed core.

## Head mirror split
- **The macro's slow operating point failed under KLU with the split head mirror.** M3 and M5 as eight
  instances of five fingers each (head group alone 0.58 to 0.21 deg, doc/mismatch_groups.md) passed
  qvco_core's sign-off, but in the clean-clone CI run the wake bench at slow stopped with "Transient op
  failed, timestep too small" and the model's drive run at slow failed the same way. Cause: the slow
  operating point under KLU lands only through ngspice's transient fallback (section "Head source
  against the supply"), and it did not land with this netlist. Fix for now: the split is withdrawn and
  the signed core keeps the netlist of the last green run; the split returns with a converging slow
  operating point. With the fixture's pivrel (section "Head source against the supply") its wake at
  slow runs (125.91 ns), and with the band driver as well wake at slow gives 126.84 ns, the model at
  slow its figures (f_err 0.42%) and qvco_core SIGNOFF PASS: the split is signed again.

## Pushing split by source
Scratch copies of signoff's push deck (extracted core, 2026-12-25 afternoon, folders
build/work/push/), each one supply or one source changed, the rest as signed; figures are the
frequency steps between the push bench's plateaus (MHz per 60 mV step, 1.08 to 1.32 V), read by
benches/measure.py's push.
- **Every term acts through the amplitude.** With the supplies held at 1.2 V and IREF stepped by 1% a
  plateau (slow), the frequency falls 0.31 to 0.32 MHz for each 1% of head current; with the four
  buffers replaced by 40 fF and the detector removed it falls 0.33 to 0.34 MHz: the conversion lies in
  the core (tank amplitude into the varactor's and the pair's large-signal C; the thick varactor sits on
  its C-V step at Vtune 0.6 V), not in the loads. Anything that moves the tank's amplitude with the
  supply therefore pushes, about 0.013 of df/f for each unit of dA/A at slow.
- **The band switch's gate drive is the largest single term.** The on switch of band bit 2 takes its
  gate from the B2 pin, at the logic supply: its on-resistance falls with the supply, the bank's loss
  with it (.ac of the capbank at slow, bit 2 on: 89.0 to 65.7 uS over 1.08 to 1.32 V, while its C moves
  0.1 fF), and the amplitude rises. Stepping only the band pins' supply: -0.33 / -0.24 / -0.18 / -0.14
  MHz a step at slow (5.48 MHz/V alone), -0.21 / -0.15 / -0.12 / -0.09 at typ (3.41 MHz/V); the enable
  pins alone: 1.04 MHz/V (slow, first step only).
- **The rest splits into the core's supply and the buffers'.** Slow, all stepped: -0.60 / -0.50 / -0.48 /
  -0.46 (9.93 MHz/V); buffers and detector held at 1.2 V: -0.53 / -0.46 / -0.44 / -0.42 (8.90); so the
  buffers' own supply adds 0.04 to 0.06 a step and the core's supply (the head current) 0.17 to 0.28,
  rising with the supply. Typ, all stepped: -0.40 / -0.36 / -0.36 / -0.34 (6.69).
- **Fast, all stepped:** -0.25 / -0.22 / -0.21 / -0.22 (4.14 MHz/V).
- **A ground-referenced level on the switch removes the band term.** With bit 2's switch nodes biased
  at VDD - 1.0 V (an ideal source on its D nodes, scratch), so that the switch kept 1.0 V of gate drive,
  slow read -0.36 / -0.16 / -0.14 / -0.14 MHz a step, but the plateaus drifted 0.15 MHz (the D nodes
  settle through 45 kOhm of rhigh into the switch nodes after each step); a gate level that does not
  follow the supply avoids that settling. Fix: bankdrv (next section).

## Band switch gate level (bankdrv)
- **The on switches' gate level now comes from two NMOS Vgs.** xschem/bankdrv.sch sits between the B
  pins and the core: a copy of the buffers' constant-gm PMOS (about 14 / 20 / 29 uA at slow / typ /
  fast) into two stacked NMOS diodes (4u/1u) sets VBH, and each bit's second inverter drives its
  switch gate to VBH instead of to the pin's logic high; in sleep (EN_CORE low) VBH and the gates are
  held at VSS. benches/bankdrv.sp: VBH 0.916 / 0.860 / 0.837 V at 1.08 V, moving 25 / 26 / 34 mV over
  1.08 to 1.32 V (slow / typ / fast), against the 240 mV the gates moved before. The switch keeps about
  the gate drive it had at slow and 1.08 V (0.92 against 1.08 V); at typ and fast it has less than it
  had, so the on switch's loss rises there; the band rows hold (CI of 2026-12-25 16:17: margins 35.2 / 37.0 /
  32.6 MHz at typ / slow / fast, against 31.9 / 34.4 / 28.8 before), as do wake, idle and the model.
- **Pushing with bankdrv** (scratch copies of the push deck with a first cut of the driver, extracted
  core, build/work/push/vP_*): slow -0.36 / -0.28 / -0.29 / -0.30 MHz a step (6.04 MHz/V, against
  9.93), typ -0.26 / -0.23 / -0.24 / -0.25 (4.38, against 6.69), fast -0.20 / -0.17 / -0.16 / -0.17
  (3.37, against 4.14). What is left at slow is the head current (about 0.28 MHz a step, the IREF pin
  following VDD into the sink), the enable pins' level in the first step and the buffers' supply.
- **A plain mirror cannot be the sink the datasheet asks for.** NMOS 1:1 mirrors at 50 uA, .dc of the
  pin over its range at each corner (scratch, build/work/push/sink): 16u/4u 91 / 109 / 132 kOhm (slow /
  typ / fast), 32u/8u 110 / 131 / 161, 48u/12u 122 / 146 / 180, 64u/16u 132 / 158 / 195: none reaches
  the 460 kOhm of section 2 of the datasheet, and wider ones lose resistance faster than they gain
  compliance. The pin itself must stop following VDD (the head source's reference branch, inside the
  drawn core), which is where the pushing at slow is left.

## Common-centroid core, second cut (not signed)
- **Shared channels and MIM over devices brought the box to 49,672 um2, not 40,000.** The second cut
  (every device in halves, rows I Q | Q I over Q I | I Q, each core's tracks grouped in a channel with
  a VSS shield between, bank and reference nets on local Metal4 trunks, the fixed caps as plates over
  the head-mirror halves and C1 over the reference row) is DRC and LVS clean, catches its planted well
  fault and passes the core row (vi_pp 1.345 / 1.305 / 1.354 V), but takes 204.52 x 242.87 um: device
  bands 129.3 um of the height, channels 104.8 um (26 tank slots and 17 VSS slots), spine 53.5 um
  wide. Reaching 40,000 would take 47 um less height (about a row pair with its channels) or 40 um less
  width. Cause: each side of the spine carries both cores' tank nets, and each tank net two trunks.
- **Matched but heavy, and the lag moved.** Tank wiring 248.06 / 248.19 / 248.05 / 248.09 fF (IP IN QP
  QN; the signed core 146.5 / 144.7 / 146.5 / 144.7), I against Q 0.015 / 0.099 fF, P against N 0.131 /
  0.046 fF (net_caps.py), X nets 9.25 / 9.22 fF; the core row runs about 65 MHz low (2286 against
  2353 MHz at typ), and the macro's lag is 97.47 deg at typ, Vtune 0.6 V (tanks 97.00). Runs with
  couplings moved to ground point at core I's well net: its P-side well couples 4.80 fF to IN and 3.72
  to IP, core Q's 4.87 to both; 1.07 fF added from core I's well to IP (and its image) took the lag
  from 97.47 to 93.53 deg. The coupling caps are not I/Q images in P/N (core I's top plate is on QP,
  core Q's on IN); not yet traced. Not fixed: the mirror-image core stays signed.
- **The bank's series caps cost P against N.** XCB's bottom plate is on TN while XCA's top plate is on
  TP: 5 to 7 fF of P-N difference that the cut had to trim; swapping XCB's terminals in the capbank
  schematic would remove it.
