# berthquad: phase-noise and frequency model

## 1. The model

The model (model/qvco.py, run by model/bench.py as the command bench `model`) takes its parameters from
block simulations that it runs through signoff's header and netlist at the corner being judged: the
extracted core (qvco_core, Magic, capacitance only, fingers grouped as the schematic's instances), the
schematic buffers and detector, and the lumped ind_q10 inductor. Every figure below says where it comes
from. Phase noise is an estimate from the model: ngspice's devices are silent in transient, and ngspice
has no periodic noise analysis.

The block runs of one corner are the following. Each deck is a template in model/ that bench.py fills.

| deck | what it gives |
|---|---|
| op.sp | balanced operating point of core I (tank nodes held at 0 V), pair gm, gmb and current; at the tank frequency the well's transfer k e^(-j phi) from tank Q and the current into IP from tank Q's differential swing; the small-signal admittance of tank I |
| drive.sp | core, four buffers and detector, tank I driven differentially by a sine at two single-ended amplitudes (0.34 and 0.50 V), tank Q held at 0 V, 6 ns; fundamental of the current over the last 4 cycles: G and C of the blocks at each amplitude |
| noise.sp | the whole macro at its operating point (Sparse solver, since KLU breaks .noise): every device's noise referred across tank I (1.2 to 7.2 GHz) and into head node I |
| resistors.sp | lone rhigh, rppd and rsil: .noise against 4kT/R (the bench fails beyond -20% / +25%) |
| kinds.sp | one instance of each tank device kind at the operating point, its C moved by one sigma of the kit's length, width and threshold draws (.ac), and each cap_cmim size |
| point.sp | the comparison: the whole macro from a quadrature start, 16 ns, frequency over the last 8 ns, at codes 0, 4 and 7 with Vtune 0.2 and 1.0 V and code 4 at 0.6 V |

The seven transistor points are only compared with. No parameter of the model is taken from them. The
ISF is the one exception in kind, as it is read from the steady-state waveform of the code 4, 0.6 V point
(section 3).

## 2. Frequency

A tank node of core I sees the blocks' describing function, the inductor and the coupling from core Q:

    Y_T(w, A) = G_pass - c/A + j w (C_blocks(A) + C_wire) + 1 / (R_h + j w L_h (1 + k_L))
    Y_T(w, A) = -j y_c,    y_c = k e^(-j phi) (-gmb r(A) + j w dC)

G_pass and c come from the two drive amplitudes (the pair's share falls as 1/A when it is current
limited), C_blocks is linear in A between them, and C_wire is the 7.5 fF a node of spice/berthquad.spice.
k e^(-j phi) is the well's transfer, and gmb and dC (Cbd - Cgb with the return path through core Q's
junction) follow from the current into IP divided by that transfer. r(A) is the pair's large-signal
negative conductance c/A over its small-signal value at the operating point. The equation is solved for
w and A (the Q-lagging mode). f_err_pct is the largest magnitude of the error over the seven points.

The table below holds run run1 (`signoff sim signoff/berthquad.toml model --corner typ --out
build/work/model/run1`, 2026-12-25, typ, 6 min 22 s on a loaded machine).

| code | Vtune (V) | model (MHz) | transistors (MHz) | error (%) | model amplitude (V) | node C (fF) |
|---|---|---|---|---|---|---|
| 0 | 0.2 | 2717.73 | 2729.79 | -0.442 | 0.481 | 1369.9 |
| 0 | 1.0 | 2506.21 | 2513.52 | -0.291 | 0.440 | 1609.3 |
| 4 | 0.2 | 2543.77 | 2551.55 | -0.305 | 0.436 | 1563.0 |
| 4 | 0.6 | 2440.04 | 2443.07 | -0.124 | 0.409 | 1698.2 |
| 4 | 1.0 | 2362.40 | 2368.16 | -0.243 | 0.399 | 1810.4 |
| 7 | 0.2 | 2440.30 | 2447.24 | -0.283 | 0.411 | 1697.7 |
| 7 | 1.0 | 2276.01 | 2280.96 | -0.217 | 0.376 | 1949.7 |

f_err_pct = 0.442 at typ (limit 1%). At slow (run slow1, `signoff sim signoff/berthquad.toml model
--corner slow --out build/work/model/slow1`, 7 min 46 s on a loaded machine) it is 0.341%, the model
again low at every point (-0.07 to -0.34%). The fast corner has not been run. At typ's operating point k
= 0.545, phi = 37.0 deg and gmb/gm = 0.183. At typ the model reads low at every point, by 0.12 to 0.44%.
Its single-ended amplitude (0.38 to 0.48 V) is 8 to 12% above the transistors' (0.443 V at code 0, 0.2 V
and 0.366 V at code 4, 0.6 V, half the differential peak), so the varactor's and the pair's large-signal
C are taken at a larger swing than the circuit has. The coupling term moves the frequency by -0.07 to
-0.16% from the uncoupled tank, whereas the architecture expects the Q-lagging mode a little above it.
Both are open points of the model, not of the circuit.

## 3. ISF and phase noise

The ISF comes from the steady-state tank I waveform of the code 4, 0.6 V point, folded over its last 8
cycles onto one period (phase 0 at its rising crossing), as Gamma(x) = f'/(f'^2 + f''^2) of the waveform
normalised to unit peak, its derivatives from the first 15 harmonics. A cosine gives -sin. Gamma_rms is
0.720.

Each device's density is its output noise over the transimpedance, at f0 for noise across the tank and
at 2 f0 for noise into the head node. The noise modulating functions are the following.

| group | Gamma_eff |
|---|---|
| pair device | Gamma(x) (2 g_other / (g1 + g2)) sqrt(g_self), g ~ sqrt(I) from the square-law pair at the balanced overdrive 2 I_D / gm = 0.298 V |
| head output (cascode, mirror) | Gamma(x) (g1 - g2) / (2 (g1 + g2)) |
| everything else | Gamma(x) (stationary) |

Phase noise is the ISF integral with 2 q_max^2 in the denominator (Hajimiri and Lee),

    L(df) = 10 log10( sum_i (i_n,i^2 / df) Gamma_eff,i,rms^2 / (2 q_max^2 (2 pi df)^2) ),

with q_max = C_node A = 621 fC at typ (node C 1698 fF from the model, A from the waveform). Sources of
core Q are left out, and those of core I count at half their power: the two locked cores average their
own noise into the common phase. The head mirror's gate and reference move both cores alike and count
in full. Only white noise is modelled, so the curve falls at 20 dB a decade over 10 kHz to 10 MHz
(model_pn.csv in the bench's run folder). Flicker noise and its upconversion are not modelled.

The estimate from the model at typ is -120.0 dBc/Hz at 1 MHz (run run1): 14 dB inside the limit of
-106 dBc/Hz and 6 dB inside the stretch row's -114. The largest contributors are listed below.

| contributor | group | share of the noise at 1 MHz |
|---|---|---|
| head cascode of core I (M4, XM92) | head | 17.4% |
| head mirror device of core I (M3, XM96) | head | 15.0% |
| inductor half R1 of core I | stationary | 9.1% |
| inductor half R2 of core I | stationary | 8.9% |
| each pair instance of core I (eight, 4.7% each) | pair | 37.5% together |

By group the pair gives 37.5%, the head 32.8% and the stationary sources 29.7%. At slow (run slow1) the
estimate is -120.3 dBc/Hz at 1 MHz, with the same order of contributors (head cascode 18.9%, head mirror
16.1%, inductor halves 9.1% and 8.9%) and q_max 602 fC. The architecture's Leeson budget put slow about
2 dB worse than typ; the model puts it 0.3 dB better, and the cause has not been
separated. The fast corner has not been run.

## 4. Quadrature error against mismatch

The lock's sensitivity comes from the coupled tanks, Y_I(w, A_I) = y_c rho e^(-j theta) and Y_Q(w, A_Q)
= -y_c e^(j theta) / rho, solved with extra C on both nodes of core I: 1.31 deg/fF at typ. The recorded
runs of benches/skew.sp on the transistors gave 1.4 to 1.7 deg/fF (not rerun for this page). Each
instance kind's C moves by one sigma of the kit's draws (length, width and threshold for the MOS kinds
from kinds.sp, 1%/sqrt(area in um2) for cap_cmim); an instance on one node counts at half, a bank
capacitor in series with its partner at a quarter, a coupling capacitor at (1 - k)^2. The spread is
sigma_theta = sqrt(sum N_kind s_kind^2). The kinds at typ, code 4, Vtune 0.6 V (run run1) are listed
below.

| kind | instances | deg per sigma of one instance |
|---|---|---|
| pair (16u/0.2u, ng 8) | 16 | 0.234 |
| varactor, thin oxide (15u/0.2u) | 32 | 0.257 |
| varactor, thick oxide (42u/0.45u) | 16 | 0.168 |
| fixed MIM | 8 | 0.135 |
| bank MIM, bit on | 4 | 0.032 |
| coupling MIM | 4 | 0.031 |

The model gives quad_sigma_deg = 1.90 deg for the tanks at typ and 1.93 deg at slow (lock 1.41 deg/fF). `make mismatch` (doc/mismatch.md, 100
seeds of the transistors) gives 2.52 deg for the tank lag and 2.85 deg at the outputs. The model leaves
out the buffers, the head mirror's draw between the cores and the Rs draw, and reads the lock's
sensitivity 6 to 23% below the recorded skew runs.

## 5. ISF check

`make isf-check` runs the model bench at typ, then injects 10 fC into tank I (into IP, out of IN, a 12 ps
pulse) at 16 phases of one steady-state cycle of the whole macro (code 4, Vtune 0.6 V), and reads the
phase advance against an undisturbed run over 27 to 32 ns from the crossings of both tanks. Core I alone
takes the charge and the locked pair shares it, so the measured ISF is twice the common phase shift
times q_max over the charge. It is not part of CI.

Its one run (`make isf-check`, typ, 2026-12-25 03:03 to 03:36 UTC, 32 min on a loaded machine, of which
the model bench took about 6.5 min; f0 2443.37 MHz, q_max 621.2 fC from the model) gave the values below,
each measured point against the model's ISF at the same phase (doc/model_isf.png).

| phase (deg) | measured (transistors) | model |
|---|---|---|
| 0.0 | +0.983 | +0.990 |
| 22.5 | +0.822 | +0.959 |
| 45.0 | +0.548 | +0.555 |
| 67.5 | +0.206 | +0.274 |
| 90.0 | -0.162 | -0.064 |
| 112.5 | -0.532 | -0.489 |
| 135.0 | -0.844 | -0.819 |
| 157.5 | -1.008 | -0.967 |
| 180.0 | -0.997 | -0.988 |
| 202.5 | -0.841 | -0.956 |
| 225.0 | -0.568 | -0.552 |
| 247.5 | -0.220 | -0.272 |
| 270.0 | +0.160 | +0.065 |
| 292.5 | +0.536 | +0.490 |
| 315.0 | +0.847 | +0.822 |
| 337.5 | +1.002 | +0.973 |

Gamma_rms is 0.713 measured and 0.719 from the model; the largest difference at one phase is 0.137 at
22.5 deg (0.115 at 202.5 deg), where the model's ISF stays near its peak for longer than the injections
show. The shift read over 22 to 27 ns differs from the one over 27 to 32 ns by at most 0.006 in ISF units, so the
injections had settled. The shifts of tank I and tank Q in the last window differ by at most 0.0025 rad.
