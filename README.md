# berthquad

berthquad is a 2.44 GHz quadrature LC oscillator hard macro on IHP SG13G2 (ihp-sg13g2 kit) for a
sensor-node radio. Two PMOS-only cross-coupled LC cores, their tanks centred at ground, lock in
quadrature by bulk coupling: each cross-coupled PMOS sits in its own n-well, biased from its core's
head node through rhigh and driven through cap_cmim and a series rppd from the other core's tank, so
that Q lags I with no coupling transistor. Around the cores: a cascoded PMOS head source with an
rsil/cap_cmim gate filter, PMOS inversion-mode varactors, a 3-bit cap_cmim bank with NMOS switches,
self-biased inverter buffers into mixer loads, an amplitude detector, and a SystemVerilog wake-up
sequencer. The main figure is the quadrature phase error, under 3 degrees untrimmed over corners and
mismatch.

## Block diagram

```
   VDD ----------------------------------------------------------------------------+
   IREF (50 uA sunk by the node) --> [headsrc: cascoded PMOS mirror x40, rsil/cmim gate filter, EN]
                                        | HEAD_I              | HEAD_Q            | IDET
            QP,QN --cmim+rppd--> wells [xcore I]   IN,IP --cmim+rppd--> wells [xcore Q]
                                     IP    IN                       QP    QN
                     varactor I (VTUNE) + capbank I            varactor Q + capbank Q
            B2..B0 --> [bankdrv: switch gates at two NMOS Vgs, not at VDD] --> both capbanks
                     ind_q10 I, centre tap at VSS              ind_q10 Q, centre tap at VSS
            [buffer] x4 (EN_BUF): IP IN QP QN --> OIP OIN OQP OQN --> mixer switch gates
            [detector]: rectifier on IP IN QP QN, 5T comparator, gated by EN_CORE --> AMP_OK
   CLK 32 MHz, RST_N, WAKE, AMP_OK --> [wake_seq] --> EN_CORE, EN_BUF, READY, TIMEOUT
```

## Files

| where | what |
|---|---|
| xschem/ | the seven leaf cells, one a file: xcore, varactor, capbank, headsrc, buffer, detector, bankdrv |
| spice/ | upper levels: qvco_core.spice (the drawn core), berthquad.spice (the macro, with the tank wiring outside the core); ind_q10.spice, the lumped Q = 10 inductor (not a kit device) |
| layout/ | qvco_core.tcl (the core, drawn by Magic from the script's constants), fixgds.py (layers Magic leaves off poly resistors), merge_fingers.py (the extracted core's fingers grouped as the schematic's instances), well_junctions.py (the pair wells' junctions for the well design run), snap.py (the layout picture) |
| rtl/wake_seq.sv | the wake-up sequencer |
| flow/ | the sequencer through the stock OpenROAD flow: run.sh (the seq_flow bench), config.mk, constraint.sdc, corner_slack.tcl (setup and hold slack a corner), parse_reports.py (the flow's figures) |
| model/ | the phase-noise and frequency model: qvco.py (the equations), bench.py (the model bench), the block decks it fills (op, drive, noise, resistors, kinds, point, inject), isf_check.py (`make isf-check`) |
| benches/ | plain ngspice decks: one a row's bench (quad, band, push, wake, idle, buf_loop, core), design benches (buf_cin, wake_noise, mismatch, skew, varactor_cv, load_c, buf_mm, iref_pin, tuning, head_src, startup_gain, bankdrv), the shared fixture; measure.py, the one measurement module; sweep_table.py, the sweeps' tables; seq_tb.sv and seq_reset.sv with their scripts, the sequencer's Icarus benches |
| signoff/ | berthquad.limits.toml (the locked rows, a byte-equal copy), berthquad.toml (the macro: cells, benches, the model and sequencer benches, circuit and logic faults), qvco_core.toml (the drawn core: DRC, LVS, extraction, area, layout fault), sweeps/ (mismatch, crossings and tuning, run outside CI), pending (the open items) |
| tests/ | pytest tests of benches/measure.py, benches/sweep_table.py, the model, the flow's report parser, doc/curves.py and the layout scripts; tests/cases/ holds inputs written for them; tests/faults/ the planted faults (patches applied to a copy) |
| doc/ | datasheet.md, design_review.rst (the review table), design-notes.md (design failures, cause and fix), model.md (the model and its ISF check), mismatch.md, crossings.md and tuning.md (sweep records), ripple.md; curves.py draws the datasheet's PNGs (`make datasheet`); qvco_core_layout.png (`make layout-png`) |

## Tools the project needs

ngspice 45 with its XSPICE code models and d_cosim (ivlng), xschem, Icarus Verilog, Magic, Netgen,
KLayout (with its Python module), Yosys and OpenROAD with the stock OpenROAD flow scripts at
$FLOW_HOME, Python 3 with numpy, scipy, matplotlib, Pillow and pytest, GNU make, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the project's sign-off command
(`signoff help`). signoff's last line is its verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed is on signoff/pending.

## Building and testing

    make          # netlists the leaves, builds the sequencer, runs the whole macro at typical
                  # (quad bench: frequency, quadrature lag, swings, supply current)
    make test     # the test command: builds everything from source, runs pytest, then
                  # `signoff run` on each configuration in signoff/, then prints signoff/pending
    make build    # netlists, sequencer, the drawn core (Magic), its extraction (signoff extract)
                  # with the fingers grouped as the schematic's instances
    make crossings, make mismatch, make mismatch-groups, make mismatch-fingers, make wells,
    make tuning, make isf-check
                  # design runs outside CI: the specification's crossings, 100 mismatch seeds at
                  # typ and slow, 20 seeds at typ with mismatch on one group of devices at a time,
                  # 10 seeds at typ with one instance a drawn finger, the wells' junction at 0.5x / 1x / 2x, frequency against Vtune
                  # for every code at typ (8 runs, about 27 minutes at -j 3), the model's ISF
                  # against charge injections (doc/)
    make datasheet RUNS=build/signoff/berthquad
                  # the datasheet's curves and ripple table from a sign-off run's folder

`.ci/run` installs what the checks use (Debian and Python packages) and runs `make test`.

## Results

The figures below come from the clean-clone CI run of 2026-12-25 16:17 (`.ci/run` on commit 83fa215:
`make test`, both configurations, typ / slow / fast corners, 10 fixed mismatch seeds), the first with
the band driver (bankdrv: the bank switches' gate level from two NMOS Vgs, not from VDD), the solver
pivot of the macro's fixture and the head mirror's outputs as eight instances a side. The core (qvco_core: pairs, coupling,
varactors, bank, head source) is the **extracted layout** (Magic, capacitance only, its fingers
grouped as the schematic's instances); the buffers, the detector, the band driver and the sequencer's cells are
**schematic** (not drawn), and the inductors are the lumped ind_q10. signoff labels every row "on the
schematic" for that reason. Phase noise is an **estimate from the model** (model/, doc/model.md), whose
parameters come from block simulations of the same netlists at each corner; the sequencer's rows come
from its **Icarus** benches and the **stock OpenROAD flow**. The datasheet is doc/datasheet.md.

| row | limit | typ | slow | fast | source | state |
|---|---|---|---|---|---|---|
| phase_error: Q lag at the outputs, code 4, Vtune 0.2 / 0.6 / 1.0 V | 87 to 93 deg | 90.00 / 90.22 / 90.21 | 90.13 / 90.26 / 90.44 | 89.89 / 90.18 / 90.09 | transistors | met |
| phase_error_mismatch: 10 seeds, Vtune 0.6 V | 87 to 93 deg | 85.70 to 92.12 (sigma 2.42; tanks 86.55 to 93.09), 2 seeds outside | | | transistors | **missed**, pending |
| mismatch sweep (`make mismatch`, 100 seeds a corner, outside CI, 2026-12-24 15:13, doc/mismatch.md; the core before the band driver and the head mirror split) | 87 to 93 deg | 84.18 to 97.93 (sigma 2.85; tanks 2.52), 32 seeds outside | 84.58 to 97.31 (sigma 2.76; tanks 2.22), 27 outside | | transistors | **missed** (design run, no locked row) |
| band_coverage: best code's margin to 2400 and 2483.5 MHz | >= 0 MHz | 35.2 (code 5) | 37.0 (code 4) | 32.6 (code 6) | transistors | met |
| pushing: largest neighbour slope, 1.08 to 1.32 V | <= 5 MHz/V | 4.39 | 6.05 | 3.38 | transistors | **missed** at slow, pending |
| wake_time: WAKE to 90% amplitude and 90 +- 5 deg | <= 300 ns | 94.5 | 126.8 | 94.4 | transistors, wake_seq in Icarus | met |
| function: output swing from the settled high and low levels, over 2 VDD (peak-to-peak, overshoot included, beside it) | >= 0.8 | 0.999 (1.076) | 1.007 (1.095) | 1.000 (1.044) | transistors | met |
| function_typ: frequency after wake, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2444.0 | | | transistors | met (typ row) |
| supply_current: running, 1.2 V | <= 8 mA | 5.84 | | | transistors | met (typ row) |
| idle_current: disabled, reference powered | <= 2 uA | | | 1.43 | transistors | met (fast row) |
| buffer_stability: self-bias loop phase margin | >= 60 deg | 88.1 | 89.4 | 87.7 | transistors | met |
| phase_noise: at 1 MHz offset | <= -106 dBc/Hz | -119.8 | -120.2 | -119.5 | model (estimate) | met |
| phase_noise_stretch: at 1 MHz offset | <= -114 dBc/Hz | -119.8 | | | model (estimate) | met (stretch, typ) |
| model_frequency: the model's largest error over seven points (codes 0, 4, 7; Vtune 0.2, 1.0 V and code 4 at 0.6 V) | <= 1% | 0.428 | 0.420 | 0.393 | model against transistors | met |
| seq_bench: failures of the self-checking bench | 0 | 0 (162,818 checks) | | | Icarus | met |
| seq_reset: unknown outputs after reset | 0 | 0 | | | Icarus | met |
| seq_routed: violations after routing | 0 | 0 (13 density markers, not counted: see below) | | | OpenROAD flow, kit's KLayout deck | met |
| seq_setup_slow / seq_hold_slow: 5% derate | >= 0 ns | 13.349 / 0.434 | | | OpenROAD flow, slow Liberty | met |
| seq_setup_fast / seq_hold_fast: 5% derate | >= 0 ns | 14.530 / 0.092 | | | OpenROAD flow, fast Liberty | met |

The model also prints its quadrature spread from the instance kinds' C draws: 1.86 deg at typ for the
tanks, against 2.52 deg from `make mismatch` (doc/model.md, section 4). `make isf-check` (typ,
2026-12-25) put the ISF of 16 charge injections beside the model's: Gamma_rms 0.713 against 0.719. The
kit's KLayout deck leaves 13 markers on the sequencer's 140 um block, all of them global density and
window coverage rules (AFil, GFil, M1 to M5 .j/.k and Fil.h/.k) that the chip's fill must meet; they
are printed as density_markers and left out of drc_violations (doc/design-notes.md). Four planted faults
are caught: the buffer's start-up leak on the enable (idle_current), the swapped pair well (LVS, in
qvco_core), the decimal slip in one tank node's wire estimate (model_frequency: 1.66 to 2.07%), and
the sequencer's release from the first synchroniser stage (seq_bench: 1992 failures).

Printed for review by the same run: the tank lag (q_lag_tank_deg) 89.85 to 90.29 deg over the nine
corner runs; the wells' worst forward bias 0.22 / 0.21 / 0.22 V (typ / slow / fast, under 0.3 V, DR-13);
tank amplitude 0.71 / 0.68 / 0.73 V differential peak at Vtune 0.6 V; every quad run starts with Q
leading by about 100 deg and ends lagging by 90; in the wake bench READY comes 30.5 / 29.3 / 30.6 ns
after the outputs are valid quadrature (ready_margin_ns), no time with all four outputs high
(all_high_ns 0), t_head90_ns 73 / 73 / 68, amp_at_flag 0.92 / 1.07 / 0.63; push prints each plateau's
drift, at most 0.06 MHz; band prints its best margin with a spare code on either side (codes 1 to 6),
35.2 / 37.0 / 32.6 MHz; the crossings (doc/crossings.md, 25.9 MHz or more at the four crossings) were
recorded before the band driver and not rerun.

The drawn core (`signoff run signoff/qvco_core.toml`): DRC and LVS clean, 39,805 um2 (budget 40,000),
its own row core_oscillates (I tank differential peak-to-peak on the extracted core), the planted
layout fault caught by LVS. Extracted tank wiring: 146.49 / 146.48 fF (IP / QP), 144.72 / 144.67 fF
(IN / QN); X nets of the coupling 59.8 to 61.5 fF.

Design review: doc/design_review.rst. Design failures, cause and fix: doc/design-notes.md. Sweeps and
design runs: doc/mismatch.md, doc/mismatch_groups.md (the spread by group), doc/mismatch_fingers.md
(one instance a drawn finger), doc/crossings.md, doc/tuning.md, doc/model.md, doc/design-notes.md (wells, skew, the mismatch split by source).

## CI

`.ci/run` on a clean clone, with an empty HOME: wall time, and from this landing the summed CPU time of
`make test` (bash's time over every process it waited for), recorded below for each landing.

| landing | CI wall time | verdict |
|---|---|---|
| 2026-12-24, first whole circuit | 1844 s (30.7 min) on 8 cores, over the 30-minute aim; the spec check takes 29 min of it | SIGNOFF OPEN (pushing and the later parts on signoff/pending) |
| 2026-12-24, start-up noise resized | 1779 s (29.7 min) on 8 cores; spec check 29 min, lock compared | SIGNOFF OPEN (the same figures) |
| 2026-12-24, core drawn and extracted | 2891 s (48.2 min) on 8 cores, over the 30-minute aim: the macro's spec check takes 41.5 min (the extracted core's rfmode=1 pair and varactor instances, 24 a core), qvco_core's 6 min; no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (phase_error_mismatch, pushing and the later parts on signoff/pending, the same figures as the Results table); qvco_core SIGNOFF PASS |
| 2026-12-24, 100-seed mismatch sweep recorded (no circuit change) | 2940 s (49.0 min) on 8 cores, over the 30-minute aim: the macro's spec check 2427 s, qvco_core's 450 s; no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (8 of 19 spec rows met, the same figures as the Results table); qvco_core SIGNOFF PASS |
| 2026-12-24, KLU solver, shorter wake and band runs, configurations side by side (no circuit change) | 1798 s (30.0 min) on 8 cores, within the 30-minute aim by 2 s: the macro's spec check 1757 s (signoff starts the runs in the rows' order, so the wake runs begin about 900 s in and end last), qvco_core's 205 s beside it; no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (8 of 19 spec rows met, the figures of run klu1); qvco_core SIGNOFF PASS |
| 2026-12-25, the model, the sequencer's sign-off and the datasheet | 2660 s (44.3 min) on 8 cores, over the 30-minute aim; summed CPU time of make test 18,171 s (303 CPU-minutes: 18,075 s user, 96 s system), over the 200 CPU-minutes that a 2-core runner can pay in 100 minutes. Cause: the model bench, started last in the rows' order, runs three ngspice processes for 7 to 8 minutes a corner (about 18 CPU-minutes a corner), and its planted fault runs it again at every corner (faults check 620 s): about 110 CPU-minutes and the last 25 minutes of the wall time; the macro's spec check took 1981 s, qvco_core's 269 s. An earlier clean-clone run of this landing's circuits took 2603 s and 288 CPU-minutes with the same figures; no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (17 of 19 spec rows met: phase_error_mismatch and pushing pending), faults 3 of 3 caught; qvco_core SIGNOFF PASS (its layout fault caught) |
| 2026-12-25, the quadrature spread by group, the finger-by-finger check, the settled swing (RC-7); no circuit change signed | 2580 s (43.0 min) on 8 cores, over the 30-minute aim; summed CPU time of make test 17,961 s (299 CPU-minutes: 17,866 s user, 95 s system), over the 200 CPU-minutes. Cause as at the last landing: the spec check (1994 s) and the faults check (534 s, the model's planted fault rerunning the model bench at three corners); with the model's comparison runs cut from 24 to 16 ns the wall time fell 80 s and the faults check 86 s from the last landing, and the CPU time 210 s (the runs were not timed apart). The first clean-clone run of this landing (commit 3d404fc, the head mirror split into eight instances a side) failed: the macro's slow operating point did not land under KLU in wake and the model's drive run; the split was withdrawn | berthquad SIGNOFF OPEN (17 of 19 spec rows met: phase_error_mismatch and pushing pending), faults 3 of 3 caught; qvco_core SIGNOFF PASS (its layout fault caught) |
| 2026-12-25, the band driver, the solver pivot, the head mirror split signed again | 2593 s (43.2 min) on 8 cores, over the 30-minute aim; summed CPU time of make test 17,429 s (290 CPU-minutes: 17,336 s user, 93 s system), over the 200 CPU-minutes. Cause as at the last landing: the spec check (2052 s) and the faults check (487 s, the model's planted fault rerunning the model bench at three corners). The first clean-clone run of this landing (commit 3045627, the band driver and the pivot without the split) was green in 3098 s and 18,335 CPU-s while design runs shared the machine; its figures lie within 0.005 deg, 0.016 MHz, 0.011 MHz/V and 0.005 ns of these, except phase_error_mismatch (84.13 to 93.86 deg, 3 outside: the split's instances move which draw falls where); no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (17 of 19 spec rows met: phase_error_mismatch and pushing at slow pending), faults 3 of 3 caught; qvco_core SIGNOFF PASS (its layout fault caught) |
