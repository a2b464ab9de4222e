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
                     varactor I (VTUNE) + capbank I (B2..B0)   varactor Q + capbank Q
                     ind_q10 I, centre tap at VSS              ind_q10 Q, centre tap at VSS
            [buffer] x4 (EN_BUF): IP IN QP QN --> OIP OIN OQP OQN --> mixer switch gates
            [detector]: rectifier on IP IN QP QN, 5T comparator, gated by EN_CORE --> AMP_OK
   CLK 32 MHz, RST_N, WAKE, AMP_OK --> [wake_seq] --> EN_CORE, EN_BUF, READY, TIMEOUT
```

## Files

| where | what |
|---|---|
| xschem/ | the six leaf cells, one a file: xcore, varactor, capbank, headsrc, buffer, detector |
| spice/ | upper levels: qvco_core.spice (the drawn core), berthquad.spice (the macro, with the tank wiring outside the core); ind_q10.spice, the lumped Q = 10 inductor (not a kit device) |
| layout/ | qvco_core.tcl (the core, drawn by Magic from the script's constants), fixgds.py (layers Magic leaves off poly resistors), merge_fingers.py (the extracted core's fingers grouped as the schematic's instances), well_junctions.py (the pair wells' junctions for the well design run), snap.py (the layout picture) |
| rtl/wake_seq.sv | the wake-up sequencer |
| flow/ | the sequencer through the stock OpenROAD flow: run.sh (the seq_flow bench), config.mk, constraint.sdc, corner_slack.tcl (setup and hold slack a corner), parse_reports.py (the flow's figures) |
| model/ | the phase-noise and frequency model: qvco.py (the equations), bench.py (the model bench), the block decks it fills (op, drive, noise, resistors, kinds, point, inject), isf_check.py (`make isf-check`) |
| benches/ | plain ngspice decks: one a row's bench (quad, band, push, wake, idle, buf_loop, core), design benches (buf_cin, wake_noise, mismatch, skew, varactor_cv, load_c, buf_mm, iref_pin, tuning), the shared fixture; measure.py, the one measurement module; sweep_table.py, the sweeps' tables; seq_tb.sv and seq_reset.sv with their scripts, the sequencer's Icarus benches |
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
    make crossings, make mismatch, make wells, make tuning, make isf-check
                  # design runs outside CI: the specification's crossings, 100 mismatch seeds at
                  # typ and slow, the wells' junction at 0.5x / 1x / 2x, frequency against Vtune
                  # for every code at typ (8 runs, about 27 minutes at -j 3), the model's ISF
                  # against charge injections (doc/)
    make datasheet RUNS=build/signoff/berthquad
                  # the datasheet's curves and ripple table from a sign-off run's folder

`.ci/run` installs what the checks use (Debian and Python packages) and runs `make test`.

## Results

The figures below come from `make signoff` (both configurations side by side) on 2026-12-24, 19:57
(run klu1: the whole configuration, typ / slow / fast corners, 10 fixed mismatch seeds, the KLU solver,
wake 220 ns and band points 32 ns), on the sources of this landing. Against the earlier run full2
(08:00, Sparse solver, wake 260 ns, band points 40 ns) every figure agrees within 0.002 deg, 0.002 MHz/V
and 0.002 of the swing ratio, the band margins within 0.11 MHz and the frequency after wake within
0.8 MHz (doc/design-notes.md, Benches). The core (qvco_core: pairs, coupling, varactors, bank, head
source) is the **extracted layout** (Magic, capacitance only, its fingers grouped as the schematic's
instances); the buffers, the detector and the sequencer's cells are **schematic** (not drawn), and the
inductors are the lumped ind_q10. signoff labels every row "on the schematic" for that reason. Nothing
here comes from the model: it is not built.

| row | limit | typ | slow | fast | state |
|---|---|---|---|---|---|
| phase_error: Q lag at the outputs, code 4, Vtune 0.2 / 0.6 / 1.0 V | 87 to 93 deg | 89.97 / 90.21 / 90.21 | 90.11 / 90.24 / 90.42 | 89.87 / 90.18 / 90.09 | met |
| phase_error_mismatch: 10 seeds, Vtune 0.6 V | 87 to 93 deg | 86.82 to 92.03 (sigma 1.80; tanks 1.32) | | | **missed** by 0.18 deg on one seed, pending |
| mismatch sweep (`make mismatch`, 100 seeds a corner, outside CI, 2026-12-24 15:13, doc/mismatch.md) | 87 to 93 deg | 84.18 to 97.93 (sigma 2.85; tanks 2.52), 32 seeds outside | 84.58 to 97.31 (sigma 2.76; tanks 2.22), 27 outside | | **missed** (design run, no locked row) |
| band_coverage: best code's margin to 2400 and 2483.5 MHz | >= 0 MHz | 31.9 (code 4) | 34.4 (code 4) | 28.8 (code 6) | met |
| pushing: largest neighbour slope, 1.08 to 1.32 V | <= 5 MHz/V | 6.69 | 9.93 | 4.14 | **missed**, pending |
| wake_time: WAKE to 90% amplitude and 90 +- 5 deg | <= 300 ns | 125.5 | 125.9 | 94.0 | met |
| function: output swing, differential pp over 2 VDD | >= 0.8 | 1.08 | 1.10 | 1.04 | met |
| function_typ: frequency after wake, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2442.1 | (2428.8) | (2453.0) | met (typ row) |
| supply_current: running, 1.2 V | <= 8 mA | 5.82 | (5.17) | (6.86) | met (typ row) |
| idle_current: disabled, reference powered | <= 2 uA | | | 1.43 | met (fast row) |
| buffer_stability: self-bias loop phase margin | >= 60 deg | 88.1 | 89.4 | 87.7 | met |
| phase_noise, model_frequency, seq_* | | | | | not built, pending |

Printed for review by the same run: the tank lag (q_lag_tank_deg) 89.83 to 90.28 deg over the nine
corner runs; the wells' worst forward bias 0.22 / 0.22 / 0.22 V (typ / slow / fast, under 0.3 V, DR-13);
tank amplitude 0.72 / 0.70 / 0.74 V differential peak at Vtune 0.6 V; every quad run starts with Q
leading by about 100 deg and ends lagging by 90; in the wake bench READY comes 30.7 / 30.3 / 31.0 ns
after the outputs are valid quadrature (ready_margin_ns), no time with all four outputs high
(all_high_ns 0), t_head90_ns 71 / 76 / 66, amp_at_flag 0.84 / 0.95 / 0.82; push prints each plateau's
drift, at most 0.05 MHz; band prints its best margin with a spare code on either side (codes 1 to 6),
31.9 / 34.4 / 28.8 MHz, and 25.9 MHz or more at the four crossings (doc/crossings.md). Values in brackets are printed at a corner that the row does not hold.

The drawn core (`signoff run signoff/qvco_core.toml`): DRC and LVS clean, 39,805 um2 (budget 40,000),
its own row core_oscillates (I tank differential peak-to-peak on the extracted core), the planted
layout fault caught by LVS. Extracted tank wiring: 146.49 / 146.48 fF (IP / QP), 144.72 / 144.67 fF
(IN / QN); X nets of the coupling 59.8 to 61.5 fF.

Design review: doc/design_review.rst. Design failures, cause and fix: doc/design-notes.md. Sweeps and
design runs: doc/mismatch.md, doc/crossings.md, doc/design-notes.md (wells, skew, the mismatch split by source).

## CI

`.ci/run` on a clean clone, with an empty HOME: wall time recorded below for each landing.

| landing | CI wall time | verdict |
|---|---|---|
| 2026-12-24, first whole circuit | 1844 s (30.7 min) on 8 cores, over the 30-minute aim; the spec check takes 29 min of it | SIGNOFF OPEN (pushing and the later parts on signoff/pending) |
| 2026-12-24, start-up noise resized | 1779 s (29.7 min) on 8 cores; spec check 29 min, lock compared | SIGNOFF OPEN (the same figures) |
| 2026-12-24, core drawn and extracted | 2891 s (48.2 min) on 8 cores, over the 30-minute aim: the macro's spec check takes 41.5 min (the extracted core's rfmode=1 pair and varactor instances, 24 a core), qvco_core's 6 min; no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (phase_error_mismatch, pushing and the later parts on signoff/pending, the same figures as the Results table); qvco_core SIGNOFF PASS |
| 2026-12-24, 100-seed mismatch sweep recorded (no circuit change) | 2940 s (49.0 min) on 8 cores, over the 30-minute aim: the macro's spec check 2427 s, qvco_core's 450 s; no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (8 of 19 spec rows met, the same figures as the Results table); qvco_core SIGNOFF PASS |
| 2026-12-24, KLU solver, shorter wake and band runs, configurations side by side (no circuit change) | 1798 s (30.0 min) on 8 cores, within the 30-minute aim by 2 s: the macro's spec check 1757 s (signoff starts the runs in the rows' order, so the wake runs begin about 900 s in and end last), qvco_core's 205 s beside it; no lock beside the clean clone, so none compared | berthquad SIGNOFF OPEN (8 of 19 spec rows met, the figures of run klu1); qvco_core SIGNOFF PASS |
