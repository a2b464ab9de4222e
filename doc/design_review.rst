.. ------------------------------------------------------------------------------------------------
.. design_review.rst : berthquad design review findings and their tests
.. ------------------------------------------------------------------------------------------------

berthquad design review
=======================

1. Review table
---------------

The plan was reviewed before any circuit existed (DR-1 to DR-13), its wake-up sequencing and pushing
sweep were reviewed again on the first netlists (R2-1, R2-2), and the first whole circuit was reviewed
on its schematic sign-off (RV-1 to RV-12). The drawn and extracted core was reviewed with the plan
for the next round (RC-1 to RC-7); RC-5, RC-6 and RC-7 are closed, and RC-1 to RC-4 are open in part:
their rows name the runs made so far and what stays open in ``signoff/pending``. Each finding is listed below with the case that showed it,
its severity, the fix or the reason for none, and the test or run that covers it. Runs named quad,
band, push, wake, idle and buf_loop are the benches of ``signoff/berthquad.toml``, run by
``signoff run`` in CI at the typ, slow and fast corners; their figures are in the README's table.
Design benches and sweeps (``make mismatch``, ``make crossings``) are run outside CI and recorded
in ``doc/``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - Without a coupling phase shift the sequence selection is weak: a start near the Q-leading
       sequence recovers slowly or stays there.
     - high
     - Series rppd between each coupling MIM and its well (lag about 40 deg), wired so that Q lags I.
     - Every quad run starts in the Q-leading sequence and must end lagging (phase_error,
       phase_error_mismatch); the wake bench starts from seeded noise.
   * - DR-2
     - Bulk coupling is nearly in phase, so its mismatch sensitivity is about three times that of
       90-degree coupling.
     - high
     - Coupling lag about 40 deg; sensitivity measured on the schematic (1 fF on one core's nodes).
     - ``benches/skew.sp`` at +1 and -1 fF; ``make mismatch`` (100 seeds at typ and slow,
       ``doc/mismatch.md``). The model's error against mismatch is not built (signoff/pending).
   * - DR-3
     - At the planned tank mismatch the 10-seed row passes by chance.
     - high
     - Varactors, pair devices and resistors drawn as independent instances; buffers redesigned
       (RV-2).
     - phase_error_mismatch (10 seeds); ``make mismatch`` (100 seeds a corner): the finding
       stands, the ten seeds read sigma 1.80 deg where the hundred read 2.85 (typ).
   * - DR-4
     - The head-source gate filter is slew-limited by IREF, so wake takes 320 to 400 ns at slow.
     - high
     - Gate-node C about 1.1 pF and a cascode-gate kick.
     - wake_time at every corner; the wake bench prints t_head90_ns.
   * - DR-5
     - AMP_OK can rise while the detector's bias is still rising.
     - medium
     - A pull-down of one fifth of the tail on the comparator output, AMP_OK gated low by EN_CORE.
     - The wake bench prints t_flag_ns and amp_at_flag at every corner.
   * - DR-6
     - The bench's IREF sink conflicts with the 2 uA disabled row.
     - high
     - A transistor sink whose compliance ends at VSS, and an NMOS cut of the reference branch at
       the pin (a PMOS there does not conduct at slow; ``doc/design-notes.md``).
     - idle_current at fast with the reference powered.
   * - DR-7
     - R_p counted only the inductor's loss.
     - medium
     - Loaded-Q budget with every device simulated with its RF losses (RV-1).
     - supply_current; quad prints tank_amp_v. The model's Q_L and phase noise are not built
       (signoff/pending).
   * - DR-8
     - Supply-dependent tank loads were not budgeted.
     - high
     - Off bank switches biased from the head node; buffer input isolated from its supply (RV-3).
     - pushing at every corner; ``benches/load_c.sp`` prints each load's C at 1.08 and 1.32 V.
   * - DR-9
     - The model's 1/(2 pi sqrt(LC)) misses 1 to 2%.
     - medium
     - Coupled two-tank equation with large-signal capacitances.
     - model_frequency; the model is not built (signoff/pending).
   * - DR-10
     - The sweeps as planned do not fit CI.
     - medium
     - Band from quadrature starts, at most six points; 0.1 deg only in quad and push.
     - CI wall time in the README.
   * - DR-11
     - The wake budget left out the release register.
     - medium
     - en_buf from the second synchroniser stage and the state, with no third register.
     - wake_time with WAKE at the worst clock phase; seq_tb (seq_bench row) checks en_buf within
       two clock edges of amp_ok against its reference model.
   * - DR-12
     - Signed figures fail rows that hold a lone max.
     - medium
     - Magnitudes printed (pushing, drift).
     - ``tests/test_measure_benches.py``, both signs.
   * - DR-13
     - The wells forward-bias at peak swing.
     - low
     - Rule restated: under 0.3 V forward at peak.
     - quad prints well_fwd_v at every corner.
   * - R2-1
     - A one-clock sleep releases the buffers from a stale synchronised AMP_OK.
     - high
     - Both synchroniser stages and the release register cleared in sleep and at the edge that
       enters it.
     - seq_tb's directed cases (seq_bench row): a one-clock WAKE gap after a run, with AMP_OK kept
       high and with it falling; the buffers must not be released from the last run's flag.
   * - R2-2
     - Pushing from the two end supplies can hide a steep slope between them.
     - medium
     - Five supplies, the steepest neighbour slope printed.
     - push at every corner; a test with a peak between the ends.
   * - RV-1
     - Tank devices simulated without their RF losses: a varactor side with Q 6000 instead of 3.
     - high
     - rfmode=1 on the pair devices, varactors and bank switches; varactor resized; current,
       detector threshold and band re-centred.
     - ``benches/varactor_cv.sp`` (C and Q at three tunes, each corner); every row re-run on the
       extracted core (README, run full2: tank 0.70 to 0.74 V differential peak at Vtune 0.6 V).
   * - RV-2
     - The buffers set the quadrature spread (sigma 1.8 deg of their own at review).
     - high
     - Buffer redesign (split-gate first stage on a shared constant-gm bias); varactor in twelve
       independent draws a side. Over the 10 seeds (extracted core, typ) the outputs spread sigma
       1.80 deg (tanks 1.32, buffers' share 1.26) and one seed sits 0.18 deg outside: not mended,
       on signoff/pending with its attempts.
     - phase_error_mismatch; ``make mismatch`` (100 seeds at typ and slow, ``doc/mismatch.md``,
       extracted core, run 2026-12-24 15:13 to 16:50): outputs sigma 2.85 / 2.76 deg (typ /
       slow), tanks 2.52 / 2.22, buffers' share 1.25 / 1.44; 32 and 27 of 100 seeds outside
       87 to 93 deg. Split by source in doc/design-notes.md: pairs and varactor both; for the
       buffers the threshold draw; for the pairs and the varactor the kit's 2 nm length draw an
       instance (one-sigma runs: 0.32 and 0.22 deg an instance against 0.03 from the threshold),
       so their share scales with their width (8 paired seeds at 12u, 16u and 24u/0.3u) and falls
       with more instances a device; not yet built, on signoff/pending.
   * - RV-3
     - Pushing missed at typ and fast from the buffer's input C.
     - high
     - Buffer redesign: its input C now moves 0.35 fF over the supply (buf_cin, typ), but pushing
       is 6.69 / 9.93 / 4.14 MHz/V (typ / slow / fast, extracted core): the rest follows the head
       current. Not mended, on signoff/pending with its attempts.
     - pushing at every corner; ``benches/buf_cin.sp``; ``benches/load_c.sp``.
   * - RV-4
     - Band coverage fails at typical transistors with bcs passives.
     - high
     - Varactor 1.5 times wider, bank LSB 63 fF, fixed MIM re-sized on the extracted core: margin
       32.0 / 34.5 / 28.9 MHz at typ / slow / fast (codes 4, 4 and 6 of 0 to 7).
     - band at every corner; ``make crossings`` (``doc/crossings.md``, 2026-12-24 20:27). The band
       bench prints spare_margin_mhz, the best margin among codes 1 to 6, each of which leaves a
       spare code on either side: 31.9 / 34.4 / 28.8 MHz at typ / slow / fast (run klu1) and 25.9 /
       48.3 / 29.8 / 41.9 MHz at ss_hot / ff_cold / tt_pbcs / tt_pwcs, so every corner and crossing
       keeps 20 MHz or more with a spare code. At tt_pbcs the best code is the top one (37.8 MHz)
       and code 6, below it, covers by 29.8 MHz.
   * - RV-5
     - Magic's extraction drops the well's junction to substrate.
     - medium
     - signoff refuses the kit's ddnwpsub in the extracted cell netlist, so the rows run without
       the junction; the design run carries it at 0.5x, 1x and 2x of the drawn wells.
     - ``make wells`` (quad at typ, ``doc/design-notes.md``); signoff/pending, well_junction,
       with a reason that starts with 'tool:'.
   * - RV-6
     - Tank wiring outside the core neither drawn nor estimated.
     - medium
     - Per-node wire C in ``spice/berthquad.spice`` from a mirrored floorplan, detector on the axis.
     - ``benches/skew.sp`` at +1 and -1 fF: 88.57 and 91.91 deg at typ (``doc/design-notes.md``).
       The datasheet states the matching the integrator's routing must hold (section 7): about
       0.3 fF a node on the tank leads and 1.5 fF on the outputs for 0.5 deg (design bench
       skew_out at typ, extracted core: 0.31 deg a fF of output load).
   * - RV-7
     - At release all four outputs go high together for about 3 ns, and READY rises with them.
     - medium
     - READY one clock after EN_BUF; buffer release through a NAND on EN_BUF, the first stage and
       its bias started from EN_CORE (with a kick capacitor on the bias line).
     - The wake bench prints ready_margin_ns (30.7 / 30.3 / 31.0 ns at typ / slow / fast) and
       all_high_ns (0 at every corner).
   * - RV-8
     - CI would pass 30 minutes.
     - medium
     - Runs shortened where their resolution allows (push in one run, the core bench 16 ns, wake
       220 ns, band points 32 ns), the KLU solver in both configurations, and the two
       configurations signed side by side: `make signoff` 1574 s against 2828 s (clean-clone CI
       1798 s and 1623 s, README), every figure
       within 0.002 deg, 0.11 MHz of band margin and 0.17 MHz of the typ frequency
       (``doc/design-notes.md``, Benches). quad and push were not cut: quad's seed 5 still drifts
       at 120 ns and push's plateaus at 40 ns.
     - CI wall time in the README.
   * - RV-9
     - The wake bench started from a failed operating point.
     - low
     - The operating point now converges by ngspice's dynamic gmin stepping, with no transient
       fallback (wake run at typ, extracted core: the log has "Dynamic gmin stepping completed"
       and signoff prints no operating-point note).
     - The wake run's log at every corner.
   * - RV-10
     - Tuning gain varies 4:1.
     - low
     - Varactor C-V centred in the tune range with its resize (RV-1): code 4 at typ, 276 MHz/V from
       Vtune 0.2 to 0.6 V and 185 MHz/V from 0.6 to 1.0 V (quad, extracted core), 1.5:1.
     - ``benches/varactor_cv.sp``; band prints the ends of each code.
   * - RV-11
     - Files open with summaries; the review table was not where the specification puts it.
     - low
     - Ruled banners, bare-label comments; this table.
     - Read at review.
   * - RV-12
     - Pushing was read from a frequency still settling.
     - medium
     - One run over a supply staircase, the tune held through 100 ohm, each plateau's drift printed.
     - push prints drift_max_mhz and each plateau's drift (at most 0.05 MHz, against steps of 0.2 to
       0.6 MHz between plateaus).
   * - RC-1
     - The quadrature budget left out the MIM floor (the kit draws cap_cmim at 1%/sqrt(area) once an
       instance: about 0.29 fF a node for the fixed caps, 0.5 deg) and the head mirror, whose output
       devices are one instance each (one 2 nm length draw moves one core's current 1%).
     - high
     - Open in part. The spread is split by group alone (20 seeds, typ, tank lag sigma: MIM 0.51,
       head source 0.49, pairs 1.30, thin varactor 1.32, thick varactor 0.90, bank and resistors
       0.18, buffers 1.56 at the outputs), beside the model's sum; the MIM floor and what would take
       it under 0.5 deg are recorded. The head mirror's outputs as eight instances of five fingers a side
       brought the head group to 0.21 deg; withdrawn once when the macro's operating point at slow
       failed under KLU in CI, they are signed again with the fixture's solver pivot (pivrel 0.1:
       the slow operating point lands by gmin stepping). The 1.0 deg budget is not met: phase_error_mismatch stays in ``signoff/pending``.
     - ``make mismatch-groups`` (benches/mm_groups.py, its tests in ``tests/test_mm_groups.py``),
       recorded in ``doc/mismatch_groups.md``; ``make mismatch`` at typ and slow
       (``doc/mismatch.md``, the signed core); phase_error_mismatch in CI.
   * - RC-2
     - One instance a drawn finger would overrun CI (T = 15 + 0.79 N minutes a run, N RF instances
       a core).
     - high
     - Open in part. The arithmetic is recorded by grouping (``doc/mismatch_groups.md``, section 4):
       the pairs' and varactor's 0.55 deg would need about 370 rfmode=1 instances a core, more than
       the drawn fingers, so grouping alone cannot meet it. The core keeps its grouped instances.
       The finger-by-finger core (one instance a drawn finger) runs 3.3 times longer a seed and
       carries about 5% more tank C: the kit's cards are not invariant under grouping fingers
       (``doc/design-notes.md``).
     - ``make mismatch-fingers`` (10 seeds, typ, ``doc/mismatch_fingers.md``); CI wall and CPU time
       in the README.
   * - RC-3
     - Pushing comes mostly from IREF, not from the head output (the pin sits at 0.28 V at slow and
       follows VDD, where the bench's sink is not saturated).
     - high
     - Open in part. The rise is split (slow: 6.68% with the benches' sink, 1.42% with an ideal
       50 uA), and the push deck split by source: every term acts through the tank amplitude, and
       the band switch's gate level, which followed the pins' supply, was the largest term (5.48
       MHz/V alone at slow). The band driver (``xschem/bankdrv.sch``) now sets that level from two
       NMOS Vgs: pushing 6.04 / 4.38 / 3.37 MHz/V at slow / typ / fast in scratch runs, against
       9.93 / 6.69 / 4.14. The pin still follows VDD; no plain NMOS mirror reaches the datasheet's
       460 kOhm, and the three head sources that hold the pin are not signed
       (``doc/design-notes.md``).
     - benches/head_src.sp (head node as a parameter) and benches/bankdrv.sp (design benches);
       pushing at every corner in CI, in ``signoff/pending``.
   * - RC-4
     - I Q | Q I rows lose the I-to-Q mirror: no isometry maps I's tank and X nets onto Q's.
     - medium
     - Open. Two interleaved cuts (rows I Q | Q I over Q I | I Q, every device in halves) are DRC
       and LVS clean and not signed: the first takes 61,053 um2 and leaves I against Q at 0.46 /
       0.68 fF; the second 49,672 um2 with I against Q 0.015 / 0.099 fF and P against N 0.131 /
       0.046 fF, but 248 fF of wiring a tank node and a lag of 97.47 deg at typ
       (``doc/design-notes.md``). The signed mirror-image core reads I against Q 0.006 / 0.054 fF.
     - ``layout/net_caps.py`` on signoff's extraction (tests in ``tests/test_net_caps.py``);
       core_centroid stays in ``signoff/pending``.
   * - RC-5
     - The plan's phase-noise expression read 3 dB low (4 q_max^2 in the denominator), and the
       model bench as planned would have taken hours.
     - medium
     - The model divides by 2 q_max^2 (Hajimiri and Lee); its seven frequency points are short runs
       from a quadrature start, and its sensitivities are block .ac C draws times the coupled-tank
       equation's deg/fF.
     - ``tests/test_model.py`` (a lone RLC tank gives Leeson's 2kT/P_sig (f0/(2 Q df))^2 within
       0.5 dB); the model bench's time a corner in the CI run (README).
   * - RC-6
     - The plan's READY timing disagreed with the RTL (READY one clock after EN_BUF, three edges
       after AMP_OK).
     - low
     - Plan corrected; the RTL was right.
     - seq_tb's directed case: READY exactly one clock after EN_BUF (seq_bench row).
   * - RC-7
     - The function row's swing counts the outputs' overshoot past each rail.
     - low
     - The swing is read from the outputs' settled high and low levels (the median of the middle
       half of each half-cycle, benches/measure.py settled_levels); the peak-to-peak is printed
       beside it (swing_pp_ratio, out_pp_v).
     - wake (swing_ratio, swing_pp_ratio) and quad (out_settled_v, out_pp_v) at every corner; the
       tests of settled_levels on a square wave with kicks past both rails.
