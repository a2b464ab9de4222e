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
| spice/ | upper levels: qvco_core.spice (the drawn core), berthquad.spice (the macro); ind_q10.spice, the lumped Q = 10 inductor (not a kit device) |
| rtl/wake_seq.sv | the wake-up sequencer |
| benches/ | plain ngspice decks, one a row's bench (quad, band, push, wake, idle, buf_loop), design benches (buf_cin, wake_noise), the shared fixture, and measure.py, the one measurement module |
| signoff/ | berthquad.limits.toml (the locked rows, a byte-equal copy), berthquad.toml (cells and benches), pending (the open items) |
| tests/ | pytest tests of benches/measure.py; tests/cases/ holds inputs written for them |
| docs/ | review.md (the review table), design-notes.md (design failures, cause and fix) |

## Tools the project needs

ngspice 45 with its XSPICE code models and d_cosim (ivlng), xschem, Icarus Verilog, Python 3 with numpy
and pytest, GNU make, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command
(`signoff help`). signoff's last line is its verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed is on signoff/pending.

## Building and testing

    make          # netlists the leaves, builds the sequencer, runs the whole macro at typical
                  # (quad bench: frequency, quadrature lag, swings, supply current)
    make test     # the test command: builds everything from source, runs pytest, then
                  # `signoff run` on each configuration in signoff/, then prints signoff/pending

`.ci/run` installs what the checks use (Debian and Python packages) and runs `make test`.

