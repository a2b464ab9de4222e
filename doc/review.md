# berthquad: the project's review table

One row for each finding of the plan's design review (DR-1 to DR-13) and each case of the plan's second
review (R2-1, R2-2): the test or run that shows it, and its state. "Shown" means the named run was made
and its figure is in the README's table; "pending" means the run exists and its figure is not met yet
(signoff/pending holds it); "later" means it belongs to a part that is not built yet (also on
signoff/pending). Runs named `quad`, `band`, `push`, `wake`, `idle` and `buf_loop` are the benches of
signoff/berthquad.toml, run by `signoff run` in CI at the typ, slow and fast corners.

| id | finding (in short) | test or run | state |
|---|---|---|---|
| DR-1 | Phase-sequence selection weak without a coupling lag | Rs (rppd, 1.1 kOhm) in series with each coupling cmim, phi about 40 deg (xcore). Every quad run starts in the Q-leading sequence and prints q_lag_start_deg (about -100 deg at 5 to 15 ns) and q_lag_deg at the end (+90.0 at typ, slow and fast, at Vtune 0.2, 0.6 and 1.0, and in all 10 mismatch seeds). The wake bench starts from seeded trrandom noise. Without Rs a Q-leading start stayed leading (docs/design-notes.md). | shown (quad, wake) |
| DR-2 | Mismatch sensitivity of near in-phase coupling | Measured on the schematic: 1 fF on both nodes of one core moves the lag by 1.49 deg (about 50 rad per unit dC/C at phi 40 deg), linear and odd in the step (scratch runs recorded in docs/design-notes.md). The model's quadrature error against mismatch and the 100-seed make target belong to the model. | shown (sensitivity); model part later |
| DR-3 | 10-seed row a coin toss at the planned tank mismatch | phase_error_mismatch (quad, 10 seeds, typ): 87.5 to 92.2 deg, met. Tank share cut from sigma about 1.8 to 1.0 deg by drawing varactors and pair devices as independent instances and Rs wider (design notes); the per-contributor split is written beside the devices. The buffers' share is the larger one, over its 0.4 deg budget, and the worst seed has 0.5 deg of margin. | shown (quad); buffer budget not met |
| DR-4 | Head-source gate filter slew-limited by IREF | headsrc: gate-node C about 1.1 pF (filter 0.4 pF), cascode-gate kick; the wake bench prints t_head90_ns (63.6 ns at typ, from the macro's supply current before EN_BUF) and wake_time is met at every corner (96 to 134 ns). | shown (wake) |
| DR-5 | AMP_OK false while the detector's bias rises | detector: a pull-down of one fifth of the tail on the comparator output keeps AMP_OK low with the inputs balanced at any bias; AMP_OK is gated low by EN_CORE. Scratch run with IBIAS ramping over 50 ns and no oscillation: AMP_OK stayed under 10 mV. The wake bench prints t_flag_ns (55 to 75 ns) and amp_at_flag (0.84 to 0.96) at the three corners; AMP_OK rose only once the tanks had 84% or more of their final amplitude. | shown (wake, scratch detector runs) |
| DR-6 | IREF sink against the 2 uA disabled row | The bench's reference is an NMOS mirror whose compliance ends at VSS, connected and powered in the idle bench; the macro cuts its reference branch in sleep. The cut is an NMOS at the pin, not the plan's PMOS (a PMOS there would not conduct at slow; design notes). idle_current 0.74 uA at fast. | shown (idle); deviation from the plan recorded |
| DR-7 | R_p counted only the inductor's loss | supply_current at typ (5.0 mA of 8), tank amplitude printed by quad (tank_amp_v). The model's Q_L and phase noise belong to the model. | shown (quad); model part later |
| DR-8 | Pushing had no budget for supply-dependent tank loads | pushing at every corner (push, five supplies). Off bank switches biased from the core's head node; buffer input C against supply in benches/buf_cin.sp. An .ac design bench printing every load's C at 1.08 and 1.32 V is not built yet (only the buffer's). | pending: pushing 3.4 (slow), 5.9 (typ), 9.0 (fast) MHz/V against 5, from the buffer's input C; load bench pending |
| DR-9 | The model's 1/(2 pi sqrt(LC)) misses 1 to 2% | model_frequency | later (model) |
| DR-10 | CI could not run the sweeps as planned | band from quadrature starts, 40 ns at 2 ps, at most six points (three codes); 0.1 deg resolution only in quad and push; `minutes` set on every bench; CI wall time in the README. | shown (band, CI record) |
| DR-11 | Wake budget left out the release register | wake_seq: en_buf = active and the second synchroniser stage, no third register; the wake bench puts WAKE just after a clock edge (the worst phase) and wake_time is met at every corner run. The sequencer bench's release-latency check belongs to the sequencer bench. | shown (wake); sequencer bench later |
| DR-12 | Signed figures fail rows that hold a lone max | push prints the largest magnitude of the neighbour slopes; tests/test_measure_benches.py checks both signs and a peak between the ends. | shown (pytest) |
| DR-13 | Wells forward-biased at peak swing | quad prints well_fwd_v, the worst drain- or source-to-well forward bias over the last 20 ns: 0.20 V at typ, 0.18 V at slow, 0.22 V at fast (Vtune 0.6; at most 0.22 V over the three tunes), under 0.3 V. | shown (quad) |
| R2-1 | A one-clock sleep gives a false READY from a stale synchroniser | wake_seq clears both synchroniser stages whenever the state is sleep and at the edge that enters it; the detector gates AMP_OK low with EN_CORE. Checked in a scratch Icarus run (a one-clock WAKE gap kept READY low until two new edges of amp_ok); the case belongs in the sequencer's self-checking bench, not built yet. | fixed in RTL; bench case pending |
| R2-2 | Pushing from the two end supplies can hide a steep slope | push runs 1.08, 1.14, 1.20, 1.26 and 1.32 V at each corner and prints the largest neighbour slope; a test has a peak between the ends. | shown (push, pytest) |
