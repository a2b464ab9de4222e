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
   IREF (50 uA sunk by the node) --> [headsrc: cascoded PMOS mirror x35, rsil/cmim gate filter, EN]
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
| benches/ | plain ngspice decks: one a row's bench (quad, band, push, wake, idle, buf_loop, core), design benches (buf_cin, wake_noise, mismatch, skew, varactor_cv, load_c, buf_mm), the shared fixture; measure.py, the one measurement module; sweep_table.py, the sweeps' tables |
| signoff/ | berthquad.limits.toml (the locked rows, a byte-equal copy), berthquad.toml (the macro: cells, benches, circuit fault), qvco_core.toml (the drawn core: DRC, LVS, extraction, area, layout fault), sweeps/ (mismatch and crossings, run outside CI), pending (the open items) |
| tests/ | pytest tests of benches/measure.py, benches/sweep_table.py and the layout scripts; tests/cases/ holds inputs written for them; tests/faults/ the planted faults (patches applied to a copy) |
| doc/ | design_review.rst (the review table), design-notes.md (design failures, cause and fix), mismatch.md and crossings.md (sweep records), qvco_core_layout.png |

## Tools the project needs

ngspice 45 with its XSPICE code models and d_cosim (ivlng), xschem, Icarus Verilog, Magic, Netgen,
KLayout (with its Python module), Python 3 with numpy and pytest, GNU make, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command
(`signoff help`). signoff's last line is its verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed is on signoff/pending.

## Building and testing

    make          # netlists the leaves, builds the sequencer, runs the whole macro at typical
                  # (quad bench: frequency, quadrature lag, swings, supply current)
    make test     # the test command: builds everything from source, runs pytest, then
                  # `signoff run` on each configuration in signoff/, then prints signoff/pending

`.ci/run` installs what the checks use (Debian and Python packages) and runs `make test`.

## Results

Every figure below is from the **schematic** (the xschem leaves with estimated wire loads, transistor
level, the lumped inductors), made by `signoff run signoff/berthquad.toml` inside `.ci/run` on a clean clone on 2026-12-24, 01:15 (the
whole configuration, typ / slow / fast corners, 10 fixed mismatch seeds; an earlier whole run on the
same sources gave the same figures). Nothing here comes from an extracted layout or from the model: neither exists yet. The core
layout, the model, the sequencer's own bench, reset test and flow, the planted faults and the datasheet
are later parts, listed on signoff/pending.

| row | limit | typ | slow | fast | state |
|---|---|---|---|---|---|
| phase_error: Q lag at the outputs, code 4, Vtune 0.2 / 0.6 / 1.0 V | 87 to 93 deg | 90.00 / 90.00 / 90.00 | 89.99 / 89.98 / 89.99 | 90.00 / 90.00 / 90.00 | met |
| phase_error_mismatch: 10 seeds, Vtune 0.6 V | 87 to 93 deg | 87.46 to 92.22 | | | met (worst seed 0.46 deg inside) |
| band_coverage: best code's margin to 2400 and 2483.5 MHz | >= 0 MHz | 27.8 (code 6) | 42.5 (code 4) | 16.8 (code 7) | met |
| pushing: largest neighbour slope, 1.08 to 1.32 V | <= 5 MHz/V | 5.92 | 3.44 | 9.02 | **missed**, pending |
| wake_time: WAKE to 90% amplitude and 90 +- 5 deg | <= 300 ns | 129.1 | 134.3 | 96.0 | met |
| function: output swing, differential pp over 2 VDD | >= 0.8 | 1.07 | 1.06 | 1.05 | met |
| function_typ: frequency after wake, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2444.0 | (2401.0) | (2485.3) | met (typ row) |
| supply_current: running, 1.2 V | <= 8 mA | 4.97 | (4.26) | (5.71) | met (typ row) |
| idle_current: disabled, reference powered | <= 2 uA | | | 0.74 | met (fast row) |
| buffer_stability: self-bias loop phase margin | >= 60 deg | 75.7 | 68.8 | 76.4 | met |
| phase_noise, model_frequency, seq_* | | | | | not built, pending |

Printed for review by the same run (schematic): the wells' worst forward bias 0.20 V (typ), 0.18 V
(slow), 0.22 V (fast), under 0.3 V (DR-13); every quad run starts with Q leading by about 100 deg
(q_lag_start_deg) and ends lagging by 90; in the wake bench t_head90_ns 64 / 71 / 55, t_flag_ns
65 / 75 / 55 and amp_at_flag 0.90 / 0.96 / 0.84 (typ / slow / fast). Values in brackets are printed at a
corner that the row does not hold.

Design review: docs/review.md. Design failures, cause and fix: docs/design-notes.md.

## CI

`.ci/run` on a clean clone, with an empty HOME: wall time recorded below for each landing.

| landing | CI wall time | verdict |
|---|---|---|
| 2026-12-24, first whole circuit | 1844 s (30.7 min) on 8 cores, over the 30-minute aim; the spec check takes 29 min of it | SIGNOFF OPEN (pushing and the later parts on signoff/pending) |
| 2026-12-24, start-up noise resized | 1779 s (29.7 min) on 8 cores; spec check 29 min, lock compared | SIGNOFF OPEN (the same figures) |
