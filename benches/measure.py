#!/usr/bin/env python3
"""berthquad's one measurement module: phase, frequency, amplitude and time figures from the
waveforms that the bench decks write with ngspice's wrdata (numpy only).

Library (every function raises MeasureError when it cannot measure; nothing returns a silent 0):
    read_wrdata(path, names, min_rows)   columns of a wrdata text file with a header of names
    crossings(t, y, level, edge)         interpolated level crossings, edge "rise", "fall" or "both"
    frequency(t, y, t0, t1, level)       mean frequency from rising crossings in a window
    cycle_lags(t, a, b, level)           lag of b behind a in degrees, one value a cycle of b
    lag_deg(t, a, b, t0, t1, level)      the same, averaged over a window (circular mean)
    wrap_deg(x)                          an angle wrapped to (-180, 180]
    cycle_amplitude(t, y, level)         half peak-to-peak of each cycle between rising crossings
    envelope(t, y, period, t0, t1)       half peak-to-peak in consecutive windows of one period
    settled_levels(t, y, t0, t1, level)  settled high and low of a square wave, overshoot left out
    moving_average(t, y, width)          mean over a trailing window, for ripple on a current
    settling_time(t, x, lo, hi, t0)      first time after which x stays within [lo, hi]
    largest_magnitude(values)            max |v| (figures held to a lone max print magnitudes, DR-12)
    steepest_slope(x, y)                 max |dy/dx| between neighbouring points of a sweep
    plateaus(t, v, levels)               spans of a staircase's levels

Command line: python3 benches/measure.py BENCH [DIR]   (DIR defaults to $SIGNOFF_DIR)
prints "name = number" lines for the bench; any error exits non-zero.
"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be measured: the run fails, it never prints a default."""


# ---------------------------------------------------------------- reading ----------------------

def read_wrdata(path, names=None, min_rows=10):
    """Read a wrdata file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict of lower-case column name -> float array. `names` (any case) must all be present.
    A missing file, a missing column, a garbled number, a ragged row or fewer than `min_rows`
    rows raises MeasureError."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header:
        raise MeasureError(f"{path} has no header of names")
    lower = [name.lower() for name in header]
    if len(set(lower)) != len(lower):
        raise MeasureError(f"{path} repeats a column name")
    if len(rows) < min_rows:
        raise MeasureError(f"{path} has {len(rows)} rows, fewer than {min_rows}")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number}: {len(row)} values for {len(header)} names")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    data = {name: table[:, i] for i, name in enumerate(lower)}
    for name in names or []:
        if name.lower() not in data:
            raise MeasureError(f"{path} has no column {name} (it has {', '.join(header)})")
    return data


# ---------------------------------------------------------------- crossings and frequency -----

def crossings(t, y, level, edge="rise"):
    """Times where y crosses `level`, linearly interpolated between samples.

    edge: "rise" (from below to at-or-above), "fall" (from above to at-or-below) or "both"."""
    t = np.asarray(t, dtype=float)
    d = np.asarray(y, dtype=float) - level
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = d >= 0
    rise = np.nonzero(~above[:-1] & above[1:])[0]
    fall = np.nonzero(above[:-1] & (d[1:] <= 0) & (d[:-1] > 0))[0]
    index = {"rise": rise, "fall": fall, "both": np.union1d(rise, fall)}[edge]
    d0, d1 = d[index], d[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-d0) / (d1 - d0)


def _window(t, t0, t1):
    if t0 is None:
        t0 = t[0]
    if t1 is None:
        t1 = t[-1]
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    return t0, t1


def frequency(t, y, t0=None, t1=None, level=None):
    """Mean frequency (Hz) in [t0, t1] from the first to the last rising crossing of `level`
    (default: the mean of y in the window). Needs at least three rising crossings."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    t0, t1 = _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    if level is None:
        level = float(np.mean(y[inside]))
    times = crossings(t[inside], y[inside], level, "rise")
    if len(times) < 3:
        raise MeasureError(f"only {len(times)} rising crossings in {t0:g} to {t1:g} s: no frequency")
    return (len(times) - 1) / (times[-1] - times[0])


# ---------------------------------------------------------------- phase -------------------------

def wrap_deg(x):
    """Angle(s) in degrees wrapped to (-180, 180]."""
    wrapped = 180.0 - np.mod(180.0 - np.asarray(x, dtype=float), 360.0)
    return float(wrapped) if np.ndim(wrapped) == 0 else wrapped


def cycle_lags(t, a, b, level=0.0):
    """Lag of b behind a, in degrees wrapped to (-180, 180], one value for each rising crossing of b
    that has a rising crossing of a before and after it. Returns (times of b's crossings, lags).
    b lagging a by a quarter period gives +90; leading gives -90."""
    ta = crossings(t, a, level, "rise")
    tb = crossings(t, b, level, "rise")
    if len(ta) < 2 or len(tb) < 1:
        raise MeasureError("too few rising crossings for a lag")
    k = np.searchsorted(ta, tb, side="right") - 1
    ok = (k >= 0) & (k + 1 < len(ta))
    tb, k = tb[ok], k[ok]
    if len(tb) == 0:
        raise MeasureError("no crossing of b lies between two crossings of a")
    period = ta[k + 1] - ta[k]
    return tb, wrap_deg(360.0 * (tb - ta[k]) / period)


def lag_deg(t, a, b, t0=None, t1=None, level=0.0):
    """Mean lag of b behind a (degrees, wrapped to (-180, 180]) over the window [t0, t1]:
    the circular mean of cycle_lags, so values near +-180 average correctly."""
    t = np.asarray(t, dtype=float)
    t0, t1 = _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    _, lags = cycle_lags(t[inside], np.asarray(a)[inside], np.asarray(b)[inside], level)
    angle = np.deg2rad(lags)
    return wrap_deg(np.rad2deg(math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))))


# ---------------------------------------------------------------- amplitude ---------------------

def cycle_amplitude(t, y, level=0.0):
    """Half peak-to-peak of y in each cycle between consecutive rising crossings of `level`.
    Returns (cycle mid-times, amplitudes)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    times = crossings(t, y, level, "rise")
    if len(times) < 2:
        raise MeasureError("fewer than two rising crossings: no cycle")
    edges = np.searchsorted(t, times)
    amps = [0.5 * (y[i:j].max() - y[i:j].min()) if j > i else 0.0 for i, j in zip(edges[:-1], edges[1:])]
    return 0.5 * (times[:-1] + times[1:]), np.array(amps)


def envelope(t, y, period, t0=None, t1=None):
    """Half peak-to-peak of y in consecutive windows of length `period` from t0 to t1: the envelope
    of an oscillation of that period, defined also where y does not cross its mean (start-up).
    Returns (window mid-times, amplitudes)."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    t0, t1 = _window(t, t0, t1)
    if not period > 0:
        raise MeasureError(f"envelope period {period!r} is not positive")
    count = int((t1 - t0) // period)
    if count < 1:
        raise MeasureError("window shorter than one period: no envelope")
    bounds = t0 + period * np.arange(count + 1)
    index = np.searchsorted(t, bounds)
    mids, amps = [], []
    for i, j, start in zip(index[:-1], index[1:], bounds[:-1]):
        if j - i < 2:
            raise MeasureError("fewer than two samples in a period: the record is too coarse")
        mids.append(start + 0.5 * period)
        amps.append(0.5 * (y[i:j].max() - y[i:j].min()))
    return np.array(mids), np.array(amps)


def settled_levels(t, y, t0=None, t1=None, level=0.0):
    """Settled high and low levels of a square-ish wave in [t0, t1] (RC-7): each half-cycle between
    crossings of `level`, resampled evenly in time over its middle half, gives its median; the
    high level is the median of the half-cycles above `level`, the low of those below. The spike
    that an edge kicks past the rail sits in the outer quarters and is left out.
    Returns (high, low). Needs at least two whole half-cycles of each sign."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    t0, t1 = _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    t, y = t[inside], y[inside]
    edges = crossings(t, y, level, "both")
    highs, lows = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        grid = np.linspace(a + 0.25 * (b - a), b - 0.25 * (b - a), 33)
        middle = float(np.median(np.interp(grid, t, y)))
        (highs if middle > level else lows).append(middle)
    if len(highs) < 2 or len(lows) < 2:
        raise MeasureError(f"{len(highs)} high and {len(lows)} low half-cycles: no settled levels")
    return float(np.median(highs)), float(np.median(lows))


def moving_average(t, y, width):
    """Mean of y over the trailing window (t - width, t], by the trapezoid rule on the samples
    (for the ripple on a supply or head current). Before t[0] + width the window is shorter."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if not width > 0:
        raise MeasureError(f"averaging width {width!r} is not positive")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    start = np.maximum(t - width, t[0])
    area_start = np.interp(start, t, area)
    span = t - start
    out = np.empty_like(y)
    out[0] = y[0]
    out[1:] = (area[1:] - area_start[1:]) / span[1:]
    return out


# ---------------------------------------------------------------- settling and worst cases -----

def settling_time(t, x, lo, hi, t0=None):
    """First time (at or after t0) after which x stays within [lo, hi] to the end of the record:
    the time of the first sample of the last unbroken run inside the band.
    Raises MeasureError if the last sample is outside the band (it never settles)."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t0 is not None:
        keep = t >= t0
        t, x = t[keep], x[keep]
    if len(t) == 0:
        raise MeasureError("no samples to settle")
    inside = (x >= lo) & (x <= hi)
    if not inside[-1]:
        raise MeasureError(f"the quantity ends at {x[-1]:g}, outside {lo:g} to {hi:g}: it never settles")
    outside = np.nonzero(~inside)[0]
    return float(t[0] if len(outside) == 0 else t[outside[-1] + 1])


def largest_magnitude(values):
    """The largest |value| of a list (a figure held to a lone max is printed as a magnitude)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the largest magnitude of")
    return float(np.max(np.abs(values)))


def steepest_slope(x, y):
    """The largest |dy/dx| between neighbouring points of a sweep (x strictly increasing), so a
    sweep with a peak between its ends reports its steep part, not the end-to-end slope."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise MeasureError("a slope needs two or more points of equal-length x and y")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep points are not in increasing order")
    return largest_magnitude(np.diff(y) / np.diff(x))


# ---------------------------------------------------------------- benches -----------------------

def _col(data, name):
    return data[name.lower()]


def wake(folder):
    """Figures of benches/wake.sp from wake.txt (schematic, transistor level).

    t_wake_ns    WAKE rising at the pin (VDD/2) to the first time after which both differential
                 buffer outputs stay at 90% of their final amplitude or more and Q lags I by
                 90 +- 5 deg. Amplitude in windows of one final period; the lag once a cycle of Q.
    swing_ratio  differential buffer output swing over 2 VDD (the smaller of I and Q), over the last
                 50 ns, from the settled high and low levels (settled_levels): the overshoot
                 past the rails at each edge is not swing (RC-7).
    swing_pp_ratio the same from the peak-to-peak, overshoot included, for review.
    f_mhz        oscillation frequency of the I output over the last 50 ns.
    t_head90_ns  WAKE to the macro's supply current, averaged over one period, at 90% of its value
                 just before EN_BUF rises: until then the head source carries all but the
                 detector's and the reference's share (about 4% by the budget).
    t_flag_ns    WAKE to AMP_OK rising at the macro's pin (VDD/2).
    amp_at_flag  tank differential amplitude at the flag over its final amplitude (the smaller
                 of I and Q).
    ready_margin_ns  READY rising less the time at which the outputs became valid (t_wake_ns's
                 instant): READY only once the outputs are valid quadrature, so at least 0.
    all_high_ns  time after WAKE with all four buffer outputs above VDD/2 at once (0 wanted)."""
    need = ["time", "v(vdd)", "v(wake)", "v(amp_ok)", "v(en_buf)", "v(ready)", "i(vdd_src)", "v(oip)", "v(oin)",
            "v(oqp)", "v(oqn)", "v(xdut.ip)", "v(xdut.in)", "v(xdut.qp)", "v(xdut.qn)"]
    d = read_wrdata(os.path.join(folder, "wake.txt"), need, min_rows=1000)
    t = _col(d, "time")
    vdd = float(np.median(_col(d, "v(vdd)")))
    t_end = t[-1]
    last = t_end - 50e-9
    out_i = _col(d, "v(oip)") - _col(d, "v(oin)")
    out_q = _col(d, "v(oqp)") - _col(d, "v(oqn)")
    tank_i = _col(d, "v(xdut.ip)") - _col(d, "v(xdut.in)")
    tank_q = _col(d, "v(xdut.qp)") - _col(d, "v(xdut.qn)")

    wake_edges = crossings(t, _col(d, "v(wake)"), vdd / 2, "rise")
    if len(wake_edges) != 1:
        raise MeasureError(f"WAKE rises {len(wake_edges)} times; the bench wakes once")
    t_wake_pin = wake_edges[0]

    f = frequency(t, out_i, last, t_end, level=0.0)
    period = 1.0 / f

    # Amplitude after WAKE, in windows of one period; final = median over the last 50 ns.
    def amp_settle(x):
        mids, amps = envelope(t, x, period, t_wake_pin, t_end)
        final = float(np.median(amps[mids >= last]))
        if not final > 0:
            raise MeasureError("no final amplitude")
        return settling_time(mids, amps / final, 0.9, np.inf), final, mids, amps

    t_amp_i, _, _, _ = amp_settle(out_i)
    t_amp_q, _, _, _ = amp_settle(out_q)
    times, lags = cycle_lags(t, out_i, out_q, level=0.0)
    after = times >= t_wake_pin
    t_phase = settling_time(times[after], lags[after], 85.0, 95.0)
    t_valid = max(t_amp_i, t_amp_q, t_phase)
    t_wake_ns = (t_valid - t_wake_pin) * 1e9

    ready_edges = crossings(t, _col(d, "v(ready)"), vdd / 2, "rise")
    ready_edges = ready_edges[ready_edges > t_wake_pin]
    if len(ready_edges) == 0:
        raise MeasureError("READY never rises after WAKE")
    all_high = ((_col(d, "v(oip)") > vdd / 2) & (_col(d, "v(oin)") > vdd / 2)
                & (_col(d, "v(oqp)") > vdd / 2) & (_col(d, "v(oqn)") > vdd / 2))
    all_high_ns = float(np.sum(np.diff(t)[all_high[:-1] & (t[:-1] >= t_wake_pin)])) * 1e9

    def pp(x):
        inside = t >= last
        return float(x[inside].max() - x[inside].min())

    def settled(x):
        high, low = settled_levels(t, x, last, t_end)
        return high - low

    swing_ratio = min(settled(out_i), settled(out_q)) / (2.0 * vdd)
    swing_pp_ratio = min(pp(out_i), pp(out_q)) / (2.0 * vdd)

    flag_edges = crossings(t, _col(d, "v(amp_ok)"), vdd / 2, "rise")
    flag_edges = flag_edges[flag_edges > t_wake_pin]
    if len(flag_edges) == 0:
        raise MeasureError("AMP_OK never rises after WAKE")
    t_flag = flag_edges[0]

    def at_flag(x):
        mids, amps = envelope(t, x, period, t_wake_pin, t_end)
        final = float(np.median(amps[mids >= last]))
        return float(np.interp(t_flag, mids, amps)) / final

    amp_at_flag = min(at_flag(tank_i), at_flag(tank_q))

    buf_edges = crossings(t, _col(d, "v(en_buf)"), vdd / 2, "rise")
    buf_edges = buf_edges[buf_edges > t_wake_pin]
    if len(buf_edges) == 0:
        raise MeasureError("EN_BUF never rises after WAKE")
    # The bench's VDD source delivers the macro's current: i(vdd_src) is negative.
    supply = moving_average(t, -_col(d, "i(vdd_src)"), period)
    before = (t > buf_edges[0] - 2e-9) & (t < buf_edges[0])
    final_supply = float(np.mean(supply[before]))
    if not final_supply > 0:
        raise MeasureError("no supply current before EN_BUF rises")
    window = (t >= t_wake_pin) & (t < buf_edges[0])
    reached = t[window][supply[window] >= 0.9 * final_supply]
    t_head90_ns = (reached[0] - t_wake_pin) * 1e9

    return {
        "t_wake_ns": t_wake_ns,
        "swing_ratio": swing_ratio,
        "swing_pp_ratio": swing_pp_ratio,
        "f_mhz": f / 1e6,
        "t_head90_ns": t_head90_ns,
        "t_flag_ns": (t_flag - t_wake_pin) * 1e9,
        "amp_at_flag": amp_at_flag,
        "ready_margin_ns": (ready_edges[0] - t_valid) * 1e9,
        "all_high_ns": all_high_ns,
    }


def quad(folder):
    """Figures of benches/quad.sp from quad.txt (differential buffer outputs and tanks).

    q_lag_deg      lag of Q behind I at the differential buffer outputs, mean over the last 20 ns
                   (+90 is Q lagging; a run left in the Q-leading sequence gives about -90).
    q_lag_start_deg the same over 5 to 15 ns, for review: the bench starts Q leading (DR-1).
    q_lag_tank_deg lag of Q behind I at the differential tanks over the last 20 ns: the buffers'
                   share of the error is q_lag_deg less this.
    q_lag_drift_deg lag over the last 20 ns less the lag over the 20 ns before: settled if small.
    f_mhz          frequency of the I output over the last 20 ns.
    tank_amp_v     differential tank amplitude (the smaller of I and Q) over the last 20 ns.
    out_pp_v       the smaller differential output peak-to-peak over the last 20 ns, overshoot included.
    out_settled_v  the smaller differential output swing from its settled high and low levels over
                   the last 20 ns (settled_levels, RC-7)."""
    d = read_wrdata(os.path.join(folder, "quad.txt"), ["time", "vi_out", "vq_out", "vi_tank", "vq_tank"], min_rows=1000)
    t = _col(d, "time")
    t_end = t[-1]
    vi, vq = _col(d, "vi_out"), _col(d, "vq_out")
    lag = lag_deg(t, vi, vq, t_end - 20e-9, t_end)
    before = lag_deg(t, vi, vq, t_end - 40e-9, t_end - 20e-9)
    start = lag_deg(t, _col(d, "vi_tank"), _col(d, "vq_tank"), 5e-9, 15e-9)
    tank_lag = lag_deg(t, _col(d, "vi_tank"), _col(d, "vq_tank"), t_end - 20e-9, t_end)
    last = t >= t_end - 20e-9
    tank = min(_col(d, "vi_tank")[last].max() - _col(d, "vi_tank")[last].min(),
               _col(d, "vq_tank")[last].max() - _col(d, "vq_tank")[last].min()) / 2
    out_pp = min(vi[last].max() - vi[last].min(), vq[last].max() - vq[last].min())
    settled = []
    for x in (vi, vq):
        high, low = settled_levels(t, x, t_end - 20e-9, t_end)
        settled.append(high - low)
    return {
        "q_lag_deg": lag,
        "q_lag_start_deg": start,
        "q_lag_tank_deg": tank_lag,
        "q_lag_drift_deg": wrap_deg(lag - before),
        "f_mhz": frequency(t, vi, t_end - 20e-9, t_end, level=0.0) / 1e6,
        "tank_amp_v": tank,
        "out_pp_v": out_pp,
        "out_settled_v": min(settled),
    }


BAND_LOW, BAND_HIGH = 2400.0, 2483.5
SPARE_CODES = (1, 6)


def _points(folder, prefix):
    """{key: path} of the files PREFIX<key>.txt in folder."""
    try:
        names = os.listdir(folder)
    except OSError as error:
        raise MeasureError(f"cannot list {folder}: {error.strerror}") from None
    return {name[len(prefix):-4]: os.path.join(folder, name) for name in names
            if name.startswith(prefix) and name.endswith(".txt")}


def _last_frequency_mhz(path, column, window):
    d = read_wrdata(path, ["time", column], min_rows=1000)
    t = _col(d, "time")
    return frequency(t, _col(d, column), t[-1] - window, t[-1], level=0.0) / 1e6


def cover_margin(ranges):
    """ranges: {code: (f at Vtune 1.0, f at Vtune 0.2)} in MHz. Each code covers the band by the
    smaller of (2400 - its lowest) and (its highest - 2483.5); returns (best margin, best code)."""
    if not ranges:
        raise MeasureError("no band code was run at both tunes")
    margins = {code: min(BAND_LOW - min(pair), max(pair) - BAND_HIGH) for code, pair in ranges.items()}
    best = max(margins, key=lambda code: (margins[code], -code))
    return margins[best], best


def band(folder):
    """Figures of benches/band.sp from band_c<code>_v02.txt and band_c<code>_v10.txt (tank, 32 ns runs).

    cover_margin_mhz  the best code's smaller margin to the band edges 2400 and 2483.5 MHz
                      (frequency over each run's last 20 ns); negative where no code covers the band.
    best_code         that code; f_c<code>_v<02|10>_mhz for each point run, for review.
    spare_margin_mhz  the same over the codes 1 to 6 alone, each of which leaves a spare code on
                      either side (RV-4); printed with spare_code where the search ran such a code
                      (it always starts at code 4)."""
    files = _points(folder, "band_c")
    found = {}
    for key, path in files.items():
        code, _, tune = key.partition("_v")
        if not code.isdigit() or tune not in ("02", "10"):
            raise MeasureError(f"unexpected band file {os.path.basename(path)}")
        found[(int(code), tune)] = _last_frequency_mhz(path, "vi_tank", 20e-9)
    ranges = {code: (found[(code, "10")], found[(code, "02")]) for code, tune in found if tune == "02" and (code, "10") in found}
    margin, best = cover_margin(ranges)
    figures = {"cover_margin_mhz": margin, "best_code": float(best)}
    inner = {code: pair for code, pair in ranges.items() if SPARE_CODES[0] <= code <= SPARE_CODES[1]}
    if inner:
        spare, spare_code = cover_margin(inner)
        figures |= {"spare_margin_mhz": spare, "spare_code": float(spare_code)}
    figures |= {f"f_c{code}_v{tune}_mhz": value for (code, tune), value in sorted(found.items())}
    return figures


PUSH_SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)
PUSH_WINDOW = 16e-9


def plateaus(t, v, levels, tolerance=1e-3):
    """(start, end) of the last unbroken run of samples within `tolerance` of each level of a
    staircase, in the order of `levels`. A level that the record never holds raises MeasureError."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    spans = []
    for level in levels:
        inside = np.abs(v - level) <= tolerance
        if not inside.any():
            raise MeasureError(f"the supply never holds {level:g} V")
        last = np.nonzero(inside)[0][-1]
        outside = np.nonzero(~inside[:last])[0]
        first = 0 if len(outside) == 0 else outside[-1] + 1
        spans.append((float(t[first]), float(t[last])))
    return spans


def push(folder):
    """Figures of benches/push.sp from push.txt (supply staircase and tank I, one run).

    pushing_mhz_per_v  the largest magnitude of the frequency slope between neighbouring supplies,
                       each frequency over the last 16 ns of its plateau.
    f_<mV>_mhz         each supply's frequency, for review.
    drift_<mV>_mhz     each plateau's frequency over its last 8 ns less that over the 8 ns before:
                       near 0 where the plateau has settled.
    drift_max_mhz      the largest magnitude of those drifts."""
    d = read_wrdata(os.path.join(folder, "push.txt"), ["time", "vdd_v", "vi_tank"], min_rows=1000)
    t, vdd, tank = _col(d, "time"), _col(d, "vdd_v"), _col(d, "vi_tank")
    spans = plateaus(t, vdd, PUSH_SUPPLIES)
    figures, freqs, drifts = {}, [], []
    for level, (first, last) in zip(PUSH_SUPPLIES, spans):
        if last - first < PUSH_WINDOW:
            raise MeasureError(f"the {level:g} V plateau lasts {(last - first) * 1e9:.1f} ns, under 16 ns")
        f = frequency(t, tank, last - PUSH_WINDOW, last, level=0.0) / 1e6
        early = frequency(t, tank, last - PUSH_WINDOW, last - PUSH_WINDOW / 2, level=0.0) / 1e6
        late = frequency(t, tank, last - PUSH_WINDOW / 2, last, level=0.0) / 1e6
        freqs.append(f)
        drifts.append(late - early)
        figures[f"f_{round(level * 1000)}_mhz"] = f
        figures[f"drift_{round(level * 1000)}_mhz"] = late - early
    return {"pushing_mhz_per_v": steepest_slope(PUSH_SUPPLIES, freqs),
            "drift_max_mhz": largest_magnitude(drifts)} | figures


BENCHES = {"wake": wake, "quad": quad, "band": band, "push": push}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} BENCH [DIR]   BENCH: {' '.join(sorted(BENCHES))}", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
