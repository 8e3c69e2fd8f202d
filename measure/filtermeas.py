"""filtermeas: the filter's measurements, by the architecture's definitions ("Measurement definitions").

Gain is (OUTP-OUTN)/(INP-INN) in dB; the reference is the gain at 10 kHz.
- edge: the last falling -0.5 dB crossing (relative to the reference) before the gain first drops below
  -20 dB (design review R5). A response with no such crossing has no edge: None, never a number.
- ripple: max - min of the gain from 10 kHz to the edge.
- last peak: the last local maximum of the gain before the stop band (the first drop below -20 dB), against
  the reference: the last ripple peak, or, where it has collapsed under -0.5 dB, that peak past the edge it
  moved (design review F1). A code whose last peak is under -0.5 dB is dropped by name like one with no edge.
- attenuation: the least of (reference - gain) from 1.4 to 10 MHz.
- noise: the square root of the integral of the density squared from 10 kHz to 1 MHz.
- hd3: the third harmonic against the fundamental, from a coherent FFT of whole periods.
"""
import math
import os
import re
import sys

import numpy as np

F_REF = 10e3
EDGE_DB = -0.5
STOP_DB = -20.0
ATT_BAND = (1.4e6, 10e6)
ATT_BAND_2MHZ = (2.8e6, 20e6)
NOISE_BAND = (10e3, 1e6)


def _interp_log(f, y, x0):
    """Value of y at frequency x0, linear in log f."""
    return float(np.interp(math.log10(x0), np.log10(f), y))


def reference_db(f, gain_db):
    f = np.asarray(f, float)
    if f[0] > F_REF * 1.0001 or f[-1] < F_REF:
        raise ValueError("sweep does not cover the 10 kHz reference")
    return _interp_log(f, gain_db, F_REF)


def edge_hz(f, gain_db):
    """The last falling -0.5 dB crossing before the gain first drops below -20 dB; None if there is none."""
    f = np.asarray(f, float)
    g = np.asarray(gain_db, float) - reference_db(f, gain_db)
    below = np.nonzero(g < STOP_DB)[0]
    if len(below) == 0:
        return None  # never reaches the stop band within the sweep: undefined
    stop = below[0]
    crossings = [i for i in range(stop) if g[i] >= EDGE_DB > g[i + 1]]
    if not crossings:
        return None
    i = crossings[-1]
    x = np.log10(f)
    # the cubic in log f through the four points around the bracket (two where the sweep ends), solved
    # for -0.5 dB inside the bracket by bisection: the gain bends sharply just past the last ripple
    # peak, where a straight line between points 5 % apart misplaces the edge by up to 1 %
    lo, hi = max(i - 1, 0), min(i + 3, len(g))
    coef = np.polyfit(x[lo:hi] - x[i], g[lo:hi], hi - lo - 1)
    a, b = 0.0, x[i + 1] - x[i]
    for _ in range(60):
        m = 0.5 * (a + b)
        if np.polyval(coef, m) >= EDGE_DB:
            a = m
        else:
            b = m
    return 10 ** (x[i] + 0.5 * (a + b))


def ripple_db(f, gain_db, edge):
    """max - min of the gain from 10 kHz to the edge. The gain at the edge is the reference less 0.5 dB by the
    edge's definition: a straight line between the grid points around it read up to 0.025 dB lower at 200
    points a decade, where the gain bends just past the last peak."""
    if edge is None:
        return None
    f = np.asarray(f, float)
    g = np.asarray(gain_db, float)
    ref = reference_db(f, gain_db)
    inside = (f > F_REF) & (f < edge)
    vals = np.concatenate(([ref, ref + EDGE_DB], g[inside]))
    return float(vals.max() - vals.min())


def attenuation_db(f, gain_db, band=ATT_BAND):
    f = np.asarray(f, float)
    g = np.asarray(gain_db, float)
    lo, hi = band
    if f[0] > lo or f[-1] < hi * 0.9999:
        raise ValueError(f"sweep does not cover {lo / 1e6:g} to {hi / 1e6:g} MHz")
    inside = (f > lo) & (f < hi)
    vals = np.concatenate(([_interp_log(f, g, lo), _interp_log(f, g, hi)], g[inside]))
    return float(reference_db(f, gain_db) - vals.max())


def notches_hz(f, gain_db, depth_db=30.0):
    """Frequencies of local minima deeper than depth_db below the reference (parabolic in log f)."""
    f = np.asarray(f, float)
    g = np.asarray(gain_db, float) - reference_db(f, gain_db)
    out = []
    for i in range(1, len(g) - 1):
        if g[i] < g[i - 1] and g[i] <= g[i + 1] and g[i] < -depth_db:
            x = np.log10(f[i - 1:i + 2])
            a, b, _ = np.polyfit(x, g[i - 1:i + 2], 2)
            out.append(10 ** (-b / (2 * a)) if a > 0 else f[i])
    return out


def last_peak_db(f, gain_db):
    """The last local maximum before the gain first drops below -20 dB, in dB against the reference.

    None where the response has no edge. The grid's maximum is refined by the cubic in log f through it,
    its two neighbours and the next point on the higher neighbour's side: the last peak is narrow (a few %
    wide), and a parabola through three points 2.3 % apart misreads it by up to 0.03 dB (0.005 dB here, on
    the LC prototype at 100 points a decade), so the grid cannot decide whether a code is dropped.
    """
    if edge_hz(f, gain_db) is None:
        return None
    f = np.asarray(f, float)
    g = np.asarray(gain_db, float) - reference_db(f, gain_db)
    stop = np.nonzero(g < STOP_DB)[0][0]
    peaks = [i for i in range(1, stop) if g[i] > g[i - 1] and g[i] >= g[i + 1]]
    if not peaks:
        return None
    i = peaks[-1]
    x = np.log10(f) - math.log10(f[i])
    lo, hi = (i - 2, i + 2) if g[i - 1] > g[i + 1] else (i - 1, i + 3)
    if lo < 0 or hi > len(g):
        lo, hi = i - 1, i + 2
    coef = np.polyfit(x[lo:hi], g[lo:hi], hi - lo - 1)
    xs = np.linspace(x[i - 1], x[i + 1], 401)
    return float(max(g[i], np.polyval(coef, xs).max()))


def summary(f, gain_db, att_band=ATT_BAND):
    """edge (Hz or None), ripple (dB or None), last peak (dB or None), attenuation (dB) of one response."""
    e = edge_hz(f, gain_db)
    return {"edge_hz": e, "ripple_db": ripple_db(f, gain_db, e), "last_peak_db": last_peak_db(f, gain_db),
            "atten_db": attenuation_db(f, gain_db, att_band)}


PEAK_MIN_DB = EDGE_DB


def best_code(edges, target=1e6, peaks=None):
    """The code whose edge lies nearest the target; codes with no edge (None), and, where peaks are given,
    codes whose last peak is None or under -0.5 dB, are dropped by name.

    edges: {code: edge in Hz or None}; peaks: {code: last peak in dB or None}. Returns (best code,
    [dropped codes]). Raises if no code is left.
    """
    defined = {c: e for c, e in edges.items() if e is not None and math.isfinite(e)}
    if peaks is not None:
        defined = {c: e for c, e in defined.items()
                   if peaks.get(c) is not None and math.isfinite(peaks[c]) and peaks[c] >= PEAK_MIN_DB}
    dropped = sorted(c for c in edges if c not in defined)
    if not defined:
        raise ValueError("no code has a defined edge" + ("" if peaks is None else " and a last peak"))
    best = min(defined, key=lambda c: (abs(defined[c] - target), c))
    return best, dropped


def integrated_noise(f, density, band=NOISE_BAND):
    """RMS of a density (V/sqrt(Hz)) over the band, trapezoids on the density squared."""
    f = np.asarray(f, float)
    d2 = np.asarray(density, float) ** 2
    lo, hi = band
    if f[0] > lo * 1.0001 or f[-1] < hi * 0.9999:
        raise ValueError("noise sweep does not cover the band")
    grid = np.unique(np.concatenate(([lo, hi], f[(f > lo) & (f < hi)])))
    d2g = np.interp(grid, f, d2)
    return float(math.sqrt(np.trapezoid(d2g, grid)))


def harmonic_dbc(t, v, f0, n=3, periods=None):
    """Harmonic n against the fundamental in dBc, from samples of whole periods of f0.

    t, v: samples (any spacing): resampled uniformly on the last `periods` whole periods, then an FFT with no
    window (coherent: the record holds an integer number of periods)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    span = t[-1] - t[0]
    k = int(math.floor(span * f0 + 1e-9)) if periods is None else int(periods)
    if k < 1:
        raise ValueError("record shorter than one period")
    t0 = t[-1] - k / f0
    m = 64 * k
    grid = t0 + np.arange(m) * (k / f0) / m
    spec = np.abs(np.fft.rfft(np.interp(grid, t, v)))
    fund = spec[k]
    harm = spec[n * k]
    if fund <= 0:
        raise ValueError("no fundamental")
    return 20 * math.log10(max(harm, 1e-30) / fund)


def read_figures(path, names):
    """The figures printed as "name = number" in a log, for each of names; ValueError where one is missing."""
    vals = {}
    for line in open(path).read().splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m and m.group(1) in names:
            vals[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in vals]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return vals


def read_columns(path):
    """Numbers of a whitespace table (ngspice wrdata), one array per column."""
    rows = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(x) for x in parts])
            except ValueError as e:
                raise ValueError(f"{path}: unparsed line {line.strip()[:60]!r}") from e
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows).T


def run_post(main, default=None):
    """Entry point of a post script: main(folder) on the folder given, else `default`, else $SIGNOFF_DIR."""
    guarded(lambda: main(sys.argv[1] if len(sys.argv) > 1 else default or os.environ["SIGNOFF_DIR"]))


def guarded(step):
    """A missing or unreadable record ends the script with its name and the reason, never a traceback."""
    name = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    try:
        step()
    except (OSError, ValueError, KeyError, IndexError) as e:
        sys.exit(f"{name}: {e}")
