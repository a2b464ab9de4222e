# tests/cases: inputs written by the project for tests/test_measure.py

- wrdata_ok.txt: a wrdata file as ngspice writes it with `set wr_singlescale` and `set wr_vecnames`
  (time, v(oip), v(VDD)); 12 rows of v(oip) = 0.6 + 0.5 sin(2 pi 2.44 GHz t), t = 0 to 1.1 ns in 0.1 ns
  steps, VDD = 1.2 V. Typed from that formula, not from a run.
- wrdata_garbled.txt: the same with one number garbled (5.00000000e-1O, letter O for zero): must fail.
- wrdata_short.txt: the same cut to 3 rows: fewer than the reader's minimum, must fail.

The wake bench's figures are tested on a waveform that the test builds itself in a temporary folder.
