# ---------------------------------------------------------------------------------------------------
# qvco.py : frequency, ISF, phase-noise and quadrature equations
# ---------------------------------------------------------------------------------------------------
import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """A figure the model cannot form: the bench fails rather than print a default."""


# ---------------------------------------------------------------- phasors ----------------------

def fundamental(t, y, frequency, t0, cycles):
    """Complex amplitude of y at `frequency` over `cycles` whole periods from t0 (y = Re(P e^jwt))."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    t1 = t0 + cycles / frequency
    if cycles < 1 or t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise ModelError(f"window {t0:g} to {t1:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    grid = np.linspace(t0, t1, 256 * int(cycles), endpoint=False)
    samples = np.interp(grid, t, y)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def admittance(t, v, i, frequency, t0, cycles):
    """Large-signal admittance i/v at the fundamental: the describing function of the load."""
    voltage = fundamental(t, v, frequency, t0, cycles)
    if abs(voltage) == 0:
        raise ModelError("no drive at the fundamental")
    return fundamental(t, i, frequency, t0, cycles) / voltage


# ---------------------------------------------------------------- tank ------------------------

def inductor_admittance(omega, half_inductance, half_resistance, coupling):
    """Admittance of one half of the centre-tapped inductor to its tap under a differential swing."""
    return 1.0 / (half_resistance + 1j * omega * half_inductance * (1.0 + coupling))


def resonance(inductance, capacitance):
    return 1.0 / (2 * np.pi * np.sqrt(inductance * capacitance))


class Tank:
    """A tank node of core I: blocks' describing functions at two drive amplitudes, the inductor, and
    the coupling from the other core.

    amplitudes      the two single-ended peak drives (V)
    conductance     G of the blocks at each (S); the pair's part falls as 1/A: G(A) = G_pass - c/A
    capacitance     C of the blocks at each (F), linear in A between them
    wire            C outside the blocks (F)
    inductor        (half L, half R, mutual coupling) of ind_q10
    well            v(well)/v(driving tank) at the operating point: k e^(-j phi)
    body, delta_c   the coupling's transconductance (S) and Cbd - Cgb (F) at the operating point:
                    y_c = k e^(-j phi) (-body r + j w delta_c), r the pair's large-signal share
    pair_small      the pair's small-signal negative conductance at the node (S)"""

    def __init__(self, amplitudes, conductance, capacitance, wire, inductor, well, body, delta_c, pair_small):
        (a1, a2), (g1, g2) = amplitudes, conductance
        if not 0 < a1 < a2:
            raise ModelError("drive amplitudes must be positive and increasing")
        self.amplitudes = (a1, a2)
        self.pair_c = (g2 - g1) / (1.0 / a1 - 1.0 / a2)
        self.passive_g = g1 + self.pair_c / a1
        self.capacitance = tuple(capacitance)
        self.wire = wire
        self.inductor = inductor
        self.well = complex(well)
        self.body = body
        self.delta_c = delta_c
        self.pair_small = pair_small

    def blocks_c(self, amplitude):
        (a1, a2), (c1, c2) = self.amplitudes, self.capacitance
        return c1 + (c2 - c1) * (amplitude - a1) / (a2 - a1)

    def blocks_g(self, amplitude):
        return self.passive_g - self.pair_c / amplitude

    def pair_share(self, amplitude):
        """Large-signal over small-signal negative conductance of the pair."""
        return (self.pair_c / amplitude) / self.pair_small

    def coupling(self, omega, amplitude):
        return self.well * (-self.body * self.pair_share(amplitude) + 1j * omega * self.delta_c)

    def admittance(self, omega, amplitude, extra_c=0.0):
        """Tank node admittance of one core, the coupling left out."""
        return (self.blocks_g(amplitude) + 1j * omega * (self.blocks_c(amplitude) + self.wire + extra_c)
                + inductor_admittance(omega, *self.inductor))

    def node_c(self, amplitude):
        return self.blocks_c(amplitude) + self.wire

    def uncoupled(self, amplitude):
        """1/(2 pi sqrt(L C)) of the node, the inductor's loss and the coupling left out."""
        half_l, _, mutual = self.inductor
        return resonance(half_l * (1 + mutual), self.node_c(amplitude))


def solve_quadrature(tank, guess_hz=None, guess_amplitude=None):
    """Frequency (Hz) and single-ended amplitude (V) of the Q-lagging mode: Y_tank = -j y_c."""
    amplitude0 = guess_amplitude or float(np.mean(tank.amplitudes))
    omega0 = 2 * np.pi * (guess_hz or tank.uncoupled(amplitude0))

    def residual(x):
        omega, amplitude = x[0] * omega0, x[1] * amplitude0
        error = tank.admittance(omega, amplitude) + 1j * tank.coupling(omega, amplitude)
        return [error.real * 1e3, error.imag * 1e3]

    solution, info, status, message = optimize.fsolve(residual, [1.0, 1.0], full_output=True, xtol=1e-12)
    if status != 1 or max(abs(v) for v in residual(solution)) > 1e-9:
        raise ModelError(f"the coupled-tank equation has no solution near {omega0 / 2 / np.pi:g} Hz: {message}")
    frequency, amplitude = solution[0] * omega0 / (2 * np.pi), solution[1] * amplitude0
    if not amplitude > 0:
        raise ModelError("the coupled-tank equation gives no positive amplitude")
    return frequency, amplitude


def quadrature_lag(tank, extra_c, frequency, amplitude):
    """Lag of Q behind I (deg) with extra_c (F) on both nodes of core I, from the coupled tanks:
    Y_I(w, A_I) = y_c(A_I) rho e^(-j theta), Y_Q(w, A_Q) = -y_c(A_Q) e^(j theta) / rho, rho = A_Q/A_I."""
    omega0 = 2 * np.pi * frequency

    def residual(x):
        omega, a_i, a_q, theta = x[0] * omega0, x[1] * amplitude, x[2] * amplitude, x[3]
        rho = a_q / a_i
        core_i = tank.admittance(omega, a_i, extra_c) - tank.coupling(omega, a_i) * rho * np.exp(-1j * theta)
        core_q = tank.admittance(omega, a_q) + tank.coupling(omega, a_q) * np.exp(1j * theta) / rho
        return [core_i.real * 1e3, core_i.imag * 1e3, core_q.real * 1e3, core_q.imag * 1e3]

    solution, info, status, message = optimize.fsolve(residual, [1.0, 1.0, 1.0, np.pi / 2], full_output=True,
                                                      xtol=1e-13)
    if status != 1 or max(abs(v) for v in residual(solution)) > 1e-9:
        raise ModelError(f"the coupled tanks have no locked solution with {extra_c * 1e15:g} fF: {message}")
    return math.degrees(solution[3])


def lock_sensitivity(tank, frequency, amplitude, step=0.5e-15):
    """Quadrature lag moved by 1 fF on both nodes of one core (deg/fF), central difference."""
    up = quadrature_lag(tank, step, frequency, amplitude)
    down = quadrature_lag(tank, -step, frequency, amplitude)
    return (up - down) / (2 * step * 1e15)


# ---------------------------------------------------------------- frequency error --------------

def frequency_errors_pct(model_hz, transistor_hz):
    """{point: 100 (model - transistors) / transistors} for every point of both; a point missing on
    either side fails."""
    if set(model_hz) != set(transistor_hz) or not model_hz:
        raise ModelError(f"model points {sorted(model_hz)} and transistor points {sorted(transistor_hz)} differ")
    errors = {}
    for point, reference in transistor_hz.items():
        if not reference > 0 or not model_hz[point] > 0:
            raise ModelError(f"point {point}: a frequency is not positive")
        errors[point] = 100.0 * (model_hz[point] - reference) / reference
    return errors


# ---------------------------------------------------------------- ISF -------------------------

def one_cycle(t, v, frequency, cycles, points=512):
    """The waveform over its last `cycles` whole periods folded onto one period: (phase grid in
    rad, mean waveform), phase 0 at a rising crossing of the mean."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    period = 1.0 / frequency
    start = t[-1] - cycles * period
    if start < t[0]:
        raise ModelError("the record is shorter than the cycles asked for")
    window = t >= start
    level = float(np.mean(v[window]))
    above = v[window] >= level
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) < 1:
        raise ModelError("no rising crossing in the steady-state window")
    tw, vw = t[window], v[window]
    i = rises[0]
    t_rise = tw[i] + (tw[i + 1] - tw[i]) * (level - vw[i]) / (vw[i + 1] - vw[i])
    whole = int((t[-1] - t_rise) / period)
    if whole < 1:
        raise ModelError("less than one whole cycle after the first crossing")
    phase = np.linspace(0, 2 * np.pi, points, endpoint=False)
    stack = [np.interp(t_rise + (k + phase / (2 * np.pi)) * period, t, v) for k in range(whole)]
    return phase, np.mean(stack, axis=0) - level


def isf(phase, wave, harmonics=15):
    """ISF of a waveform sampled on a uniform phase grid over one period, normalised to unit peak:
    Gamma(x) = f'(x) / (f'(x)^2 + f''(x)^2). A cosine gives -sin. The derivatives are taken from the
    first `harmonics` harmonics: the fold of a sampled record leaves interpolation ripple that a
    second derivative would raise by n^2."""
    wave = np.asarray(wave, dtype=float)
    peak = 0.5 * (wave.max() - wave.min())
    if not peak > 0:
        raise ModelError("the waveform has no swing")
    step = phase[1] - phase[0]
    f = wave / peak
    spectrum = np.fft.rfft(f)
    spectrum[harmonics + 1:] = 0
    harmonics = np.arange(len(spectrum))
    first = np.fft.irfft(1j * harmonics * spectrum, n=len(f))
    second = np.fft.irfft(-(harmonics ** 2) * spectrum, n=len(f))
    if not np.isclose(step * len(f), 2 * np.pi, rtol=1e-6):
        raise ModelError("the phase grid does not span one period")
    return first / (first ** 2 + second ** 2)


def rms(x):
    return float(np.sqrt(np.mean(np.square(x))))


def pair_shares(swing, overdrive):
    """Square-law currents of a pair (fractions of the head current) against the differential gate
    swing over the balanced overdrive: I1 - I2 = I (x/2) sqrt(4 - x^2), full switching past sqrt 2."""
    x = np.clip(np.asarray(swing, dtype=float) / overdrive, -math.sqrt(2), math.sqrt(2))
    difference = 0.5 * x * np.sqrt(np.maximum(4 - x ** 2, 0.0))
    return 0.5 * (1 + difference), 0.5 * (1 - difference)


def pair_modulation(swing, overdrive):
    """Noise modulating functions of the two pair devices and of the head current, against the
    differential tank swing. A device's noise reaches the tank through the other device's share of
    the head node (2 g_other / (g1 + g2), 1 at balance) and scales with its own gm (g ~ sqrt(I));
    the head current's noise splits by (g1 - g2) / (2 (g1 + g2)) into a differential current."""
    first, second = pair_shares(swing, overdrive)
    g1, g2 = np.sqrt(2 * first), np.sqrt(2 * second)
    total = np.maximum(g1 + g2, 1e-12)
    alpha1 = 2 * g2 / total * np.sqrt(g1)
    alpha2 = 2 * g1 / total * np.sqrt(g2)
    head = (g1 - g2) / (2 * total)
    return alpha1, alpha2, head


# ---------------------------------------------------------------- phase noise -----------------

def phase_noise_dbc(offsets, contributions, q_max):
    """L(df) = 10 log10( sum_i S_i Gamma_eff,i,rms^2 / (2 q_max^2 (2 pi df)^2) ) (Hajimiri and Lee).
    contributions: (S_i in A^2/Hz across the tank, Gamma_eff,i,rms) pairs; q_max in C."""
    offsets = np.asarray(offsets, dtype=float)
    if not q_max > 0 or np.any(offsets <= 0):
        raise ModelError("q_max and every offset must be positive")
    total = sum(density * gamma ** 2 for density, gamma in contributions)
    if not total > 0:
        raise ModelError("no noise to add up")
    return 10 * np.log10(total / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2))


def leeson_dbc(offset, f0, quality, power, temperature):
    """Leeson's 2kT/P_sig (f0 / (2 Q df))^2 for a lone RLC tank, in dBc/Hz."""
    return 10 * np.log10(2 * BOLTZMANN * temperature / power * (f0 / (2 * quality * offset)) ** 2)


# ---------------------------------------------------------------- mismatch --------------------

def quadrature_sigma(kinds):
    """sigma_theta = sqrt(sum N_kind s_kind^2); kinds: {name: (count, deg per sigma of one instance)}."""
    if not kinds:
        raise ModelError("no instance kinds")
    return math.sqrt(sum(count * share ** 2 for count, share in kinds.values()))
