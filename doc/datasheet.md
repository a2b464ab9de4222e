# berthquad: 2.44 GHz quadrature LC oscillator, datasheet

## 1. The macro

berthquad is a quadrature LC oscillator hard macro on IHP SG13G2 for the 2.4 GHz band of a sensor-node
radio. It gives four rail-to-rail outputs (I and Q, each differential) that drive the switch gates of a
quadrature mixer, and it sleeps between radio bursts and wakes in about 130 ns.

Two PMOS-only cross-coupled LC cores, their tanks centred at ground, lock in quadrature by bulk coupling.
Each cross-coupled PMOS sits in its own n-well, biased from its core's head node through rhigh and driven
through cap_cmim and a series rppd from the other core's tank, so Q lags I with no coupling transistor.
A cascoded PMOS head source feeds both cores from a 50 uA reference. Inversion-mode PMOS varactors tune
each tank from VTUNE, and a 3-bit cap_cmim bank (B2..B0) selects the band; its NMOS switches take
their gate level from a band driver (two NMOS Vgs, about 0.84 to 0.94 V), not from VDD, so that their
loss and the tank's amplitude do not follow the supply. Self-biased inverter buffers
drive the mixer loads, an amplitude detector raises AMP_OK once the tanks have swung up, and the
wake-up sequencer (wake_seq, 32 MHz) enables the cores, releases the buffers on AMP_OK and raises
TIMEOUT if the flag has not come 16 clocks after the cores were enabled.

The core (pairs, coupling, varactors, bank, head source) is drawn and extracted. The buffers, the
detector, the band driver and the sequencer's cells are schematic, and the tank inductors are lumped models with a Q of
10 that the integrator provides.

## 2. Pins

The analog macro has the following pins.

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; VSS is also the tanks' centre tap |
| IREF | input (current) | 50 uA sunk from the pin by the integrator's reference; see below |
| EN_CORE | input, logic | enables the head source, the cores, the detector and the buffers' first stage |
| EN_BUF | input, logic | releases the buffer outputs |
| B2, B1, B0 | input, static logic | band code, B2 the most significant bit (code 0 to 7) |
| VTUNE | input, analog | 0.2 to 1.0 V from the loop filter; the benches use 10 kOhm and 10 pF |
| OIP, OIN | output | I outputs, rail to rail, each into one mixer switch gate (6u/0.13u NMOS) and 10 fF |
| OQP, OQN | output | Q outputs, as OIP and OIN; Q lags I by 90 deg |
| AMP_OK | output, logic | tank amplitude above the detector's threshold; low in sleep |
| IP, IN, QP, QN | tank | to the I and Q inductors (5.0 nH differential each, centre tap at VSS) |

The IREF sink must stay saturated over the pin's whole range and hold its current against the pin's
movement with the supply. The pin voltage below comes from the iref_pin design bench
(`signoff sim signoff/berthquad.toml iref_pin --corner C`, 2026-12-25): the head source's schematic
with its outputs held at the cores' 0.58 V and the benches' 50 uA sink.

| corner | IREF pin at VDD 1.08 V | IREF pin at VDD 1.32 V | head current rise, 1.08 to 1.32 V |
|---|---|---|---|
| typ (tt, 27 C) | 0.349 V | 0.576 V | 5.8% |
| slow (ss, -20 C) | 0.284 V | 0.510 V | 6.7% |
| fast (ff, 85 C) | 0.426 V | 0.655 V | 5.0% |

The sink must therefore stay saturated down to 0.25 V (compliance) and have an output resistance of
at least 460 kOhm, so that the pin's 0.23 V movement over the supply range changes its current by at
most 1%. A sink that does not meet this adds its own current change to the pushing of section 5. The
benches use a 1:1 sg13_lv_nmos mirror (16u/4u), which is not saturated at slow. The head output's own
resistance explains about 1.7% of the 5.8% rise at typ and the reference current the rest
(doc/design_review.rst, RC-3), so most of the pushing (sections 5 and 9) comes through the IREF pin.
No plain NMOS mirror of this kit meets that statement: 1:1 mirrors from 16u/4u to 64u/16u reach 90
to 195 kOhm at 50 uA (doc/design-notes.md, "Band switch gate level"). The reference branch must hold
the pin at a level that does not follow the supply; that is open (section 9).

The sequencer has the following ports.

| port | direction | description |
|---|---|---|
| clk | input | 32 MHz |
| rst_n | input | asynchronous reset, active low |
| wake | input | synchronous to clk; high runs the oscillator, low returns it to sleep |
| amp_ok | input | the macro's AMP_OK, asynchronous, synchronised by two stages |
| en_core | output | to EN_CORE, rises one clock after wake |
| en_buf | output | to EN_BUF, rises within two clock edges of amp_ok |
| ready | output | one clock after en_buf: the outputs are valid quadrature |
| timeout | output | amp_ok has not come 16 clocks after en_core |

## 3. Operating conditions

The macro is specified and signed off over the following conditions. The three corners of the results
combine them at their extremes.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| IREF | | 50 | | uA |
| VTUNE | 0.2 | | 1.0 | V |
| clk | | 32 | | MHz |
| tank inductor Q at 2.44 GHz | | 10 | | |

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| typ | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -20 C | worst case |
| fast | ff | 1.32 V | 85 C | best case |

## 4. Results

Every row of the specification is judged by `signoff run signoff/berthquad.toml` at the three corners
of section 3. The table below gives each figure with its source: the transistors with the extracted
core (Magic, capacitance only) and the schematic buffers, detector and sequencer cells; the model
(an estimate, section 6); or the sequencer's own Icarus benches and flow. The run is the clean-clone CI run of 2026-12-25 16:17 on commit 83fa215 (`.ci/run`, `make test`,
SIGNOFF OPEN with phase_error_mismatch and pushing open), whose spec/values.csv and waveforms also drew the curves
below (`make datasheet RUNS=<that run's build/signoff/berthquad>`). signoff labels the transistor
and model rows "on the schematic" because the buffers and the detector are not drawn.

| row | limit | typ | slow | fast | source |
|---|---|---|---|---|---|
| phase_error: Q lag at the outputs, code 4, Vtune 0.2 / 0.6 / 1.0 V | 87 to 93 deg | 90.00 / 90.22 / 90.21 | 90.13 / 90.26 / 90.44 | 89.89 / 90.18 / 90.09 | transistors |
| phase_error_mismatch: 10 seeds, Vtune 0.6 V | 87 to 93 deg | 85.70 to 92.12 (2 outside) | | | transistors, not met |
| band_coverage: best code's margin to 2400 and 2483.5 MHz | >= 0 MHz | 35.2 (code 5) | 37.0 (code 4) | 32.6 (code 6) | transistors |
| pushing: 1.08 to 1.32 V, code 4, Vtune 0.6 V | <= 5 MHz/V | 4.39 | 6.05 | 3.38 | transistors, not met at slow |
| wake_time: WAKE to 90% amplitude and 90 +- 5 deg | <= 300 ns | 94.5 | 126.8 | 94.4 | transistors, wake_seq in Icarus |
| function: output swing from the settled levels over 2 VDD (peak-to-peak beside it) | >= 0.8 | 0.999 (1.076) | 1.007 (1.095) | 1.000 (1.044) | transistors |
| function_typ: frequency after wake, code 4, Vtune 0.6 V | 2400 to 2483.5 MHz | 2444.0 | | | transistors |
| supply_current: running, 1.2 V | <= 8 mA | 5.84 | | | transistors |
| idle_current: disabled, reference powered, 85 C | <= 2 uA | | | 1.43 | transistors |
| buffer_stability: self-bias loop phase margin | >= 60 deg | 88.1 | 89.4 | 87.7 | transistors (buffer schematic) |
| phase_noise: at 1 MHz offset | <= -106 dBc/Hz | -119.8 | -120.2 | -119.5 | model (estimate) |
| phase_noise_stretch: at 1 MHz offset, typ | <= -114 dBc/Hz | -119.8 | | | model (estimate) |
| model_frequency: largest error against the transistors, seven points | <= 1% | 0.428 | 0.420 | 0.393 | model against transistors |
| seq_bench: failures of the self-checking bench | 0 | 0 (162,818 checks) | | | Icarus |
| seq_reset: unknown outputs after reset | 0 | 0 | | | Icarus |
| seq_routed: violations after routing | 0 | 0 | | | OpenROAD flow, kit's KLayout deck |
| seq_setup_slow / seq_hold_slow: slack, 5% derate | >= 0 ns | 13.349 / 0.434 | | | OpenROAD flow (slow Liberty) |
| seq_setup_fast / seq_hold_fast: slack, 5% derate | >= 0 ns | 14.530 / 0.092 | | | OpenROAD flow (fast Liberty) |

The drawn core's own configuration (`signoff run signoff/qvco_core.toml`) is DRC and LVS clean at
39,805 um2 against the 40,000 um2 goal, and its extracted tank wiring is 146.49 / 146.48 fF (IP / QP)
and 144.72 / 144.67 fF (IN / QN).

## 5. Tuning and pushing

The band is covered by codes 4 and 5 at typ, and the band bench picks the code with the largest
margin at each corner. The design sweep `make tuning` (doc/tuning.md, typ, the whole macro on the
extracted core, 2026-12-25, before the band driver: its switches then took their gate from VDD; it
was not rerun, and the band rows of section 4 are the current figures) gives the frequency against
Vtune for every code. The tuning gain runs from -105 to
-361 MHz/V and is steepest between 0.4 and 0.6 V.

![frequency against Vtune](tuning.png)

![Kvco](kvco.png)

A supply tone of amplitude a at an offset f_m modulates the frequency by K_push a and puts a sideband
at 20 log10(K_push a / (2 f_m)) dBc on either side of the carrier. The table below applies the
pushing figure of each corner of section 4 (doc/ripple.md, `make datasheet`). It holds while the
modulation index K_push a / f_m is well under 1, so the 10 mV, 100 kHz column overstates the sideband
(index 0.61 at slow).

| corner | pushing (MHz/V) | 1 mV at 100 kHz | 1 mV at 1 MHz | 10 mV at 100 kHz | 10 mV at 1 MHz |
|---|---|---|---|---|---|
| typ | 4.39 | -33.2 | -53.2 | -13.2 | -33.2 |
| slow | 6.05 | -30.4 | -50.4 | -10.4 | -30.4 |
| fast | 3.38 | -35.5 | -55.5 | -15.5 | -35.5 |

## 6. Phase noise

Phase noise is an estimate from the model (model/, doc/model.md), because ngspice's devices are silent
in transient and ngspice has no periodic noise analysis. The model takes the impulse sensitivity
function from one steady-state waveform of the whole macro (code 4, Vtune 0.6 V) and every device's
noise density from .noise at the operating point of the extracted core, and divides by 2 q_max^2
(Hajimiri and Lee). It models white noise only, so the curve falls at 20 dB a decade and the flicker
corner is not shown. `make isf-check` compared its ISF with 16 charge injections into the transistors
at typ: Gamma_rms 0.713 measured against 0.719 from the model (doc/model.md, section 5).

At typ the pair devices give 37.8% of the noise at 1 MHz, the head source 32.0% and the inductors'
loss with the other stationary sources 30.2% (the model's noise groups in the run of section 4).

![phase noise](phase_noise.png)

## 7. Quadrature error

The lag of Q behind I is set by the lock and spread by mismatch between the two cores. At nominal
it lies within 0.5 deg of 90 deg at every corner and tune voltage (section 4). Under mismatch the
spread is larger than the specification allows (section 9). The table below splits it by contributor,
as the model's sensitivity sum (1.31 deg a fF of lock sensitivity at typ, each instance kind's C draw
from a block .ac) and as runs of the transistors with the kit's mismatch on one group alone and off on
every other instance (20 seeds, extracted core, typ, Vtune 0.6 V;
`make mismatch-groups`, doc/mismatch_groups.md).

| contributor | instances | model, sigma (deg) | transistors, group alone, tank lag sigma (deg) | budget (deg) |
|---|---|---|---|---|
| MIM: fixed, bank and coupling caps | 24 | 0.39 | 0.51 | 0.5 (the kit's floor) |
| head source | 25 (39 since its output devices M3 and M5 became eight instances a side) | not modelled | 0.49 (0.21 on 8 seeds with the split, doc/mismatch_groups.md section 5) | 0.2 |
| pair devices | 16 | 0.94 | 1.30 | 0.55 for pairs and varactor |
| varactor, thin oxide | 32 | 1.45 | 1.32 | (above) |
| varactor, thick oxide | 16 | 0.67 | 0.90 | (above) |
| bank switches, coupling Rs, well and bank rhigh | 58 | not modelled | 0.18 | 0.15 |
| tanks, all | | 1.90 | 2.52 (100 seeds, `make mismatch`) | |
| buffers, detector, mixer loads (output lag less tank lag) | 4 buffers | not modelled | 1.56 | 0.55 |
| outputs, all | | | 2.85 (100 seeds, `make mismatch`) | 1.0 |

The groups add as independent draws: their root-sum-square (2.19 deg at the tanks, 2.69 at the
outputs) lies between the same 20 seeds all on and the 100-seed sweep. The pairs' and varactor's
share would need about 370 independent instances a core to reach its budget, more than the drawn
fingers; the MIM share is the kit's floor for 809 fF a node at code 4 (doc/mismatch_groups.md).
With one instance a drawn finger, as drawn (`make mismatch-fingers`, 10 seeds, typ,
doc/mismatch_fingers.md), the tanks spread by sigma 1.23 deg and the outputs by 1.93 deg: the grouped
netlist that sign-off simulates reads the tanks' spread about twice too high, since the kit draws the
length offset once an instance.

![mismatch histogram](mismatch.png)

The integrator's routing adds to this spread. The lock moves by 1.31 deg a fF (model) to 1.4 to
1.7 deg a fF (benches/skew.sp, transistors) of extra C on both nodes of one core, so the leads from
the tank pins to the inductors must match between I and Q to about 0.3 fF a node for 0.5 deg. The
outputs' loads enter through the buffers' delay: 5 fF more on both I outputs moves the
output lag from 90.24 to 88.69 deg with the tanks unmoved at 90.15 deg (design bench skew_out, typ,
transistors with the extracted core, `signoff sim signoff/berthquad.toml skew_out --corner typ
--samples 0 --at skew_ff=0,5`), 0.31 deg a fF. The routes from the outputs to the mixers' switch gates
must therefore match between I and Q to about 1.5 fF a node for 0.5 deg.

## 8. Wake-up

The sequencer enables the cores one clock after WAKE, releases the buffers within two clock edges of
AMP_OK and raises READY one clock after EN_BUF. If AMP_OK has not come 16 clocks after EN_CORE, TIMEOUT
rises and the buffers stay off. The wake transient below is the wake bench at typ of the same run (transistors,
extracted core, wake_seq in Icarus through ngspice's d_cosim).

![wake transient](wake.png)

The sequencer is signed by its own benches: seq_tb checks it against a reference model with seeded
random WAKE and AMP_OK timing and the directed cases (AMP_OK never coming, a one-clock WAKE gap,
AMP_OK high for one clock, AMP_OK after TIMEOUT, reset in every state, READY one clock after EN_BUF),
seq_reset counts unknown outputs after reset, and seq_flow runs it through the stock OpenROAD flow
at 32 MHz. The kit's KLayout deck leaves 13 density markers on the 140 um block, all global density
and window coverage rules that the chip's fill must meet. They are printed as density_markers and not
counted in drc_violations.

## 9. Rows not met

The rows below are measured and missed. They stay on signoff/pending with their best figures.

| row | limit | best figure | why |
|---|---|---|---|
| phase_error_mismatch | 87 to 93 deg, 10 seeds | 85.70 to 92.12 deg, 2 of 10 outside (typ; the seeds' draws fall on other instances as instances are added); over 100 seeds (the core before the band driver and the head mirror split) sigma 2.85 deg at typ and 2.76 at slow, 32 and 27 seeds outside | the kit's per-instance length draw and the threshold draw of the pair and varactor instances move the tank C by more than the lock can hold (section 7); three recorded attempts in doc/design-notes.md |
| pushing | at most 5 MHz/V | 3.38 at fast and 4.39 at typ (met); 6.05 at slow | every term acts through the tank amplitude; the band driver removed the band switch's term (9.93 / 6.69 / 4.14 before); what is left at slow is the head current through the IREF pin, which follows the supply (section 2); three head sources that hold the pin at a ground-referenced level were run and none is signed (doc/design-notes.md) |

Two requirements of the specification are also open. The cores are drawn as mirror images, not with a
common centroid, so a linear gradient across the core acts between I and Q; two interleaved
drawings are DRC and LVS clean but take 61,053 and 49,672 um2 (goal 40,000); the second matches the
tank wiring I against Q within 0.1 fF but carries 248 fF a node and moves the lag to 97.5 deg, and
neither is signed (section 10). The n-well junction of
the pair wells is not in the extracted netlist, because signoff refuses the kit's ddnwpsub in a cell
netlist; `make wells` (quad at typ with the junction at 0.5, 1 and 2 times the drawn area) stands in
and is recorded in doc/design-notes.md.

## 10. Layout

The core is drawn in Magic from layout/qvco_core.tcl: pairs, coupling, varactors, bank and head
source, 39,805 um2. The cores are drawn as mirror images about a vertical spine, not with the common
centroid that the specification asks for (section 9). The extracted tank wiring, read by
layout/net_caps.py from signoff's extraction, is given below; the integrator's leads add to it.

| net | IP | IN | QP | QN |
|---|---|---|---|---|
| wiring C (fF) | 146.49 | 144.72 | 146.48 | 144.67 |

I against Q differs by 0.006 fF (P) and 0.054 fF (N); P against N by 1.76 fF (core I) and 1.81 fF
(core Q).

![layout of the core](qvco_core_layout.png)
