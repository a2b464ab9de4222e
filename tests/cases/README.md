# tests/cases: inputs written by the project for the tests in tests/

- wrdata_ok.txt: a wrdata file as ngspice writes it with `set wr_singlescale` and `set wr_vecnames`
  (time, v(oip), v(VDD)); 12 rows of v(oip) = 0.6 + 0.5 sin(2 pi 2.44 GHz t), t = 0 to 1.1 ns in 0.1 ns
  steps, VDD = 1.2 V. Typed from that formula, not from a run.
- wrdata_garbled.txt: the same with one number garbled (5.00000000e-1O, letter O for zero): must fail.
- wrdata_short.txt: the same cut to 3 rows: fewer than the reader's minimum, must fail.

The wake bench's figures are tested on a waveform that the test builds itself in a temporary folder.

Model (tests/test_model.py):
- model_noise_ok.txt: a .noise result in ngspice's ASCII raw format, as the model bench reads it, two
  frequencies and four device densities, typed by hand (named .txt: it is not a simulation output).
- model_noise_garbled.txt, model_noise_short.txt: the same with a garbled number and with a point cut
  off: must fail.
- model_cells_garbled.spice: a cell netlist with no qvco_core: the model bench must exit non-zero.

Sequencer flow (tests/test_flow_parse.py), excerpts typed in the formats of the flow's reports:
- flow_corner_slack.rpt: the setup and hold slack of each path group at the slow and fast corners, as
  flow/corner_slack.tcl writes it; flow_corner_slack_garbled.rpt has a garbled slack and
  flow_corner_slack_missing.rpt lacks the fast hold section: both must fail.
- flow_report.json: the flow's 6_report.json keys for the worst setup and hold slack (its hold slack
  typed negative, so the sign is checked).
- flow_route.log, flow_route_dirty.log: the detailed router's iterations, ending clean and with
  violations left; flow_route_drc_clean.rpt and flow_route_drc_dirty.rpt: the router's DRC report.
- flow_drc.lyrdb, flow_drc_garbled.lyrdb: a KLayout report database of the kit's deck, readable and not.

Datasheet curves (tests/test_curves.py):
- curves_values.csv: a signoff spec/values.csv holding the pushing figures 6.69 / 9.93 / 4.14 MHz/V
  (typ / slow / fast) and one lag; curves_values_garbled.csv the same with a garbled value.
- curves_model_pn.csv: a model_pn.csv typed from L = -118 - 20 log10(f / 1 MHz);
  curves_model_pn_garbled.csv the same with a garbled value.
- curves_mismatch.md: a three-seed table in the format of `make mismatch`; curves_mismatch_garbled.md
  the same with a garbled lag.

Wiring capacitance a net (tests/test_net_caps.py), typed by hand in the format of signoff's extraction:
- net_caps_ok.spice: capacitors to ground and between nets with known sums a net (a coupling capacitor
  counts on both its nets).
- net_caps_garbled.spice: the same with a garbled value; net_caps_missing.spice: no capacitor on QN.
  Both must fail.

Spread by group (tests/test_mm_groups.py), typed by hand in the format of signoff's cells.spice:
- mm_groups_cells.spice: a small cell netlist with one instance of every group (varactors, pair, MIM,
  head source, bank, buffer) to be sorted into its group.
- mm_groups_cells_garbled.spice: the same with the buffer's .ends cut out: must fail.
