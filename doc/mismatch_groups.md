# Quadrature spread by group (extracted core, typ)

Recorded from the runs of 2026-12-25 made as `make mismatch-groups` makes them (benches/mm_groups.py on
a 20-seed sweep of benches/mismatch.sp); the tables were typed from those runs' post.log files. The core
is the signed mirror-image core of that day.

## 1. Runs

Each group of devices was run with the kit's mismatch on that group alone and mm_ok=0 on every other
instance of the kit (the bench's own reference sink and mixer loads included), on the same seeds. The
bench is benches/mismatch.sp (whole macro, band code 4, Vtune 0.6 V, quadrature start, 60 ns) at typ on
the extracted core (build/extracted/qvco_core.merged.spice of the build of 2026-12-25 02:14, copied
before the runs), with the buffers and detector from their schematics. The seeds are 10000001 to
10000020 (`signoff sim CONFIG mismatch --corner typ --samples 20 --seed 1000`); the ten seeds of
phase_error_mismatch (1 to 10) were not used. benches/mm_groups.py wrote a copy of each seed's run.sp
and cells.spice a group, reran ngspice (one thread) and measured it with benches/measure.py quad.
The all-on row holds 18 of the 20 seeds (10000008 and 10000010 were still running at the time of
writing): six from signoff's own run, one from an earlier signoff run of the same configuration, and
eleven rerun by plain ngspice on signoff's decks of those seeds, unchanged (signoff's run stopped for
lack of cores; two seeds run both ways agreed to the printed digit).

The groups are the following:

| group | instances with mismatch on |
|---|---|
| mim | every cap_cmim of the core outside the head source: fixed caps, bank bits, coupling caps (24) |
| head | every device and resistor of the head source (M3 to M6 among them) and the bench's reference sink (25) |
| pairs | the cross-coupled pairs, four 16u/0.2u ng 8 instances a device (16) |
| var_thin | the thin-oxide varactors, sg13_lv_pmos 15u/0.2u ng 2, eight a side (32) |
| var_thick | the thick-oxide varactors, sg13_hv_pmos 42u/0.45u ng 7, four a side (16) |
| bank | bank switches and their bias devices, every rhigh and rppd of the core (well bias, coupling Rs as extracted in two pieces, bank bias) (58) |
| buffers | the four buffers' and the detector's devices and the mixer loads (27 a buffer, 36, 4) |

A check of the switch-off: seed 10000001 with mismatch on the four kit logic cells alone gave a tank lag
of 90.152 deg and an output lag of 90.241 deg, against 90.151 and 90.238 deg with no mismatch
(`--samples 0`).

## 2. Results

Each group's spread over the 20 seeds is listed below; the buffers' share is the output lag less the
tank lag, seed by seed. The 100 seeds of `make mismatch` (seeds 1 to 100, the same netlist) gave 2.52,
2.85 and 1.25 deg all on.

| group | seeds | tank lag sigma (deg) | output lag sigma (deg) | buffers' share sigma (deg) |
|---|---|---|---|---|
| mim | 20 | 0.51 | 0.53 | 0.02 |
| head | 20 | 0.49 | 0.32 | 0.18 |
| pairs | 20 | 1.30 | 1.38 | 0.08 |
| var_thin | 20 | 1.32 | 1.39 | 0.07 |
| var_thick | 20 | 0.90 | 0.98 | 0.08 |
| bank | 20 | 0.18 | 0.18 | 0.02 |
| buffers | 20 | 0.19 | 1.43 | 1.56 |
| root-sum-square of the groups | | 2.19 | 2.69 | 1.58 |
| all on | 18 | 1.96 | 2.26 | 1.14 |

The groups' root-sum-square lies between the 18 same-seed all-on runs and the 100-seed sweep: the
shares add as independent draws within the scatter of 20 seeds (about 16% on a sigma).

The model's sensitivity sum (model/qvco.py, quad_sigma_deg, doc/model.md at typ) and the budget of each
share are set beside the measured tank lag below.

| share | measured tank lag sigma (deg) | model (deg) | budget (deg) |
|---|---|---|---|
| mim | 0.51 | 0.39 (fixed 0.38, bank 0.06, coupling 0.06) | 0.5 (floor) |
| head | 0.49 | not modelled | 0.2 |
| pairs | 1.30 | 0.94 | 0.55 with both varactors |
| var_thin | 1.32 | 1.45 | (above) |
| var_thick | 0.90 | 0.67 | (above) |
| bank | 0.18 | not modelled | 0.15 |
| buffers | 0.19 (output 1.43) | not modelled | 0.55 |
| root-sum-square, tanks | 2.19 | 1.90 | 0.75 |

The model reads the pairs 28% low and the thick varactor 26% low, and the thin varactor 10% high. The
head source spreads the tank lag 0.49 deg, 2.5 times its budget, and its mean tank lag sits at 89.81 deg against 90.15 with no mismatch;
the buffers spread the output lag 1.43 deg against 1.25 in the 100-seed sweep.

## 3. MIM floor

The kit draws cap_cmim at 1%/sqrt(area in um2) once an instance, so a node's MIM spreads by
0.01 sqrt(1.5 fF/um2 x C) whatever the split. Core I's lag against core Q's moves with the mean of
each core's two node capacitances, so the MIM share of the lag is the lock's sensitivity S (deg for
1 fF on both nodes of one core) times one node's spread. A bank bit that is on counts like a fixed cap
on its node: with its switch on, one capacitor of the series pair moves the differential C by a quarter
of its draw, which is half of its draw a node. The coupling caps count at (1 - k)^2, about 0.02, and
the bits that are off hardly count.

The floor at band code 4 is set out below (S from 1.37 deg/fF, the skew bench at typ on the schematic,
to 1.7 deg/fF, the top of the recorded runs).

| MIM a node | C (fF) | spread a node (fF) | lag sigma (deg), S 1.37 to 1.7 |
|---|---|---|---|
| fixed caps, two 10.88u x 17u | 555 | 0.29 | 0.40 to 0.49 |
| bank bit 2 (on at code 4), 13u x 13u | 254 | 0.20 | 0.27 to 0.33 |
| code 4 in all | 809 | 0.35 | 0.48 to 0.59 |
| code 7 in all (bits 0 to 2 on) | 998 | 0.39 | 0.53 to 0.66 |

The mim group measured 0.51 deg of tank lag at code 4, which puts S at 1.47 deg/fF. Under 0.5 deg
needs C < (50/S)^2 / 1.5 fF a node: 888 fF at 1.37 deg/fF, 771 fF at 1.47 and 577 fF at 1.7, or at the
present 809 fF a lock sensitivity under 1.44 deg/fF (1.29 at code 7). The pair narrowed to 24 fingers
(section 4) lifts the resonance about 2%, and about 67 fF a node more of fixed MIM re-centres the band:
876 fF at code 4, 0.36 fF a node, 0.50 to 0.62 deg. The model sums the bank bits at a quarter of their
draw in fF (doc/model.md, 4 instances at 0.032 deg); counted as above they give 0.26 deg, and the
model's MIM sum becomes 0.46 deg against the 0.51 measured.

## 4. Instance count against run time

The kit's 2 nm length draw, taken once an instance, moves an instance's C by Cox W_inst dl, so a kind's
share goes as its instance width times the square root of its instance count, or as its total width over
the square root of the count. Fitted to the measured shares (pairs at 24 fingers scaled by 24/32 in
width), a kind's sigma is about c / sqrt(N) with N its instances in both cores: c = 3.9 deg for the
24-finger pairs, 7.5 deg for the thin varactor and 3.6 deg for the thick one. The run time follows
T = 15 + 0.79 N_core (N_core the rfmode=1 instances a core, T relative; 40.3 now, with CI at 2660 s).

Start-up sets the pair first. benches/startup_gain.sp (small-signal loop gain of one core's pair
against all its tank loads, code 0, Vtune 1.0 V, schematic) gave the loop gains below for 2u fingers.

| fingers a device | slow | typ | fast | ss, 85 C | ff, -20 C, 1.08 V |
|---|---|---|---|---|---|
| 32 (as built) | 1.95 | 1.93 | not run | 1.69 | not run |
| 28 | 1.85 | not run | not run | 1.60 | not run |
| 24 | 1.75 | 1.73 | 1.71 | 1.51 | not run |
| 20 | 1.61 | 1.60 | 1.59 | 1.39 | 1.76 |

Twenty fingers keep 1.5 at slow but not at slow and hot, so the pair is 24 fingers a device (a multiple
of four, six to a quarter of the common-centroid rows). With rfmode=0 on the pair the small-signal
resonance moved from 2451.7 to 2488.1 MHz at slow (32 fingers): the pair keeps rfmode=1, and no
transient comparison was run for it.

The groupings below were worked out from the fit and were not simulated. CI time is the recorded
2660 s scaled by T, as if every bench scaled with it.

| grouping a core | pairs | thin varactor | thick varactor | pairs and varactor | N_core | T | CI (min) |
|---|---|---|---|---|---|---|---|
| as built, 32 fingers (measured) | 1.30 | 1.32 | 0.90 | 2.06 | 32 | 40.3 | 44 |
| 24-finger pair, four instances a device | 0.98 | 1.32 | 0.90 | 1.87 | 32 | 40.3 | 44 |
| 24-finger pair, eight instances a device | 0.69 | 1.32 | 0.90 | 1.74 | 40 | 46.6 | 51 |
| as above, thin one finger an instance, thick four fingers | 0.69 | 0.93 | 0.68 | 1.35 | 62 | 64.0 | 70 |
| pair two fingers, thin one, thick two | 0.56 | 0.93 | 0.48 | 1.19 | 84 | 81.4 | 90 |
| every finger its own instance | 0.40 | 0.93 | 0.34 | 1.07 | 136 | 122.4 | 135 |

The 0.55 deg budget for the pairs and varactor would take about 370 rfmode=1 instances a core at the
best split (T about 308, seven to eight times today's run time), more than the drawn fingers allow:
with the present tank and lock it is out of reach by grouping alone. The thin varactor's share is the
largest and falls only with more instances of narrower fingers, since its length (0.2u) is held by its
Q. The 24-finger pair is not in the signed core yet (the band must be re-centred first, about 67 fF more
fixed MIM a node); it keeps four instances a device (run time unchanged). Regrouping also moves the
tank's C, not only its spread: the kit's cards are not invariant under grouping fingers (one thin
varactor side reads 8.6% more C as two ng=1 instances than as one ng=2 instance at rfmode=1,
doc/design-notes.md), so every regrouping needs the band re-centred and re-run.

The finger-by-finger core (one instance a drawn finger, `make mismatch-fingers`, 10 seeds at typ,
doc/mismatch_fingers.md) spreads the tank lag by sigma 1.23 deg and the outputs by 1.93; the fit
above predicts 1.07 deg for its pairs and varactor, and with the MIM, head and bank shares of section
2 about 1.29 deg at the tanks. The grouped core's 100-seed sweep gives 2.52 (its seeds 1 to 10: 1.38),
so the grouped netlist that CI signs reads the tanks' spread high by about a factor of two, as the
per-instance length draw predicts. Ten seeds fix a sigma only to about 23%. The finger-by-finger core
also carries about 5% more tank C (2370 against 2442 MHz, doc/design-notes.md).

## 5. Head mirror split

The head mirror's output devices M3 and M5 were then tried in the schematic as eight instances of five
fingers each (one length draw an instance; layout unchanged, layout/merge_fingers.py shares the 40
drawn fingers of each over the eight). The head group was rerun alone on the first 8 seeds of the sweep
above, with the new extracted netlist put in place of the old one in each seed's cells.spice (the
draws are not the same numbers as before, as the netlist's instances changed). The tank lag's sigma
fell from 0.58 deg (the same 8 seeds before the split; 0.49 over 20) to 0.21 deg, against the head
source's 0.2 deg budget, and its mean moved from 89.71 to 90.01 deg. The split was first withdrawn: in the
clean-clone CI run with it, the macro's operating point at slow failed under KLU (wake, and the
model's drive runs). With the solver pivot of benches/macro_fixture.spice (pivrel 0.1, doc/design-notes.md)
the slow operating point lands by gmin stepping, and the split is signed (qvco_core SIGNOFF PASS; wake at
slow 126.84 ns and the model at slow on the macro with the band driver).

| seed | tank lag before (deg) | tank lag after (deg) |
|---|---|---|
| 10000001 | 89.79 | 90.15 |
| 10000002 | 89.85 | 89.93 |
| 10000003 | 89.61 | 89.69 |
| 10000004 | 90.38 | 90.26 |
| 10000005 | 89.97 | 89.82 |
| 10000006 | 89.05 | 90.26 |
| 10000007 | 90.31 | 89.84 |
| 10000008 | 88.71 | 90.09 |
