# ==============================================================================================================
# measure: measurements on simulated waveforms: edges, frequency, counter errors, correction sign, power
# ==============================================================================================================
"""Plain functions on numpy arrays; their units and their input checks are in the README's section 5.1."""

from __future__ import annotations

import numpy as np

__all__ = ["crossings", "frequency", "ppm_error", "count_errors", "sign_errors",
           "average_power", "sample", "word_from_bits"]


# ----------------------------------------------------------------------------- input checks

def _vector(x, name: str, min_len: int = 1) -> np.ndarray:
    """A finite 1-D float array of at least ``min_len`` elements."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a numeric array") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: must be 1-D, has shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name}: empty array")
    if a.size < min_len:
        raise ValueError(f"{name}: needs at least {min_len} values, has {a.size}")
    if not np.all(np.isfinite(a)):
        bad = int(np.flatnonzero(~np.isfinite(a))[0])
        raise ValueError(f"{name}: NaN or infinite value at index {bad}")
    return a


def _time(t, name: str = "t", min_len: int = 2, strict: bool = False) -> np.ndarray:
    """A time vector: finite, non-decreasing (strictly increasing if ``strict``)."""
    a = _vector(t, name, min_len)
    d = np.diff(a)
    if np.any(d < 0) or (strict and np.any(d == 0)):
        k = int(np.flatnonzero(d <= 0 if strict else d < 0)[0])
        order = "strictly increasing" if strict else "non-decreasing"
        raise ValueError(f"{name}: must be {order}; {name}[{k + 1}] = {a[k + 1]:.6g} "
                         f"follows {name}[{k}] = {a[k]:.6g}")
    if a[-1] == a[0]:
        raise ValueError(f"{name}: spans no time (all values are {a[0]:.6g})")
    return a


def _same_length(**arrays) -> None:
    lengths = {k: len(v) for k, v in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError("unequal lengths: " + ", ".join(f"{k} has {n}" for k, n in lengths.items()))


def _scalar(x, name: str) -> float:
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not np.isfinite(f):
        raise ValueError(f"{name}: must be finite, is {f}")
    return f


# ----------------------------------------------------------------------------- edges

def crossings(t, v, level, edge: str = "rise") -> np.ndarray:
    """Times at which ``v`` crosses ``level``, by linear interpolation between samples.

    Parameters
    ----------
    t : array, s
        Sample times, non-decreasing (ngspice's transient output).
    v : array, V (or any unit)
        Samples of the waveform, same length as ``t``.
    level : float, same unit as ``v``
        Threshold, e.g. VDD/2.
    edge : "rise", "fall" or "both"
        A rising crossing is a step from a sample below ``level`` to one at or above it; a
        falling crossing the reverse. A sample exactly at ``level`` counts as above.

    Returns
    -------
    ndarray, s
        Crossing times in increasing order.

    Raises
    ------
    ValueError
        Bad input, or no crossing of the requested kind (the message gives the range of ``v``).
    """
    t = _time(t, "t")
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    level = _scalar(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge: must be 'rise', 'fall' or 'both', is {edge!r}")
    above = v >= level
    step = np.diff(above.astype(np.int8))  # +1: rise between k and k+1, -1: fall
    if edge == "rise":
        idx = np.flatnonzero(step == 1)
    elif edge == "fall":
        idx = np.flatnonzero(step == -1)
    else:
        idx = np.flatnonzero(step != 0)
    if idx.size == 0:
        kind = {"rise": "rising crossing", "fall": "falling crossing", "both": "crossing"}[edge]
        raise ValueError(f"no {kind} of level {level:.6g}: v spans "
                         f"[{v.min():.6g}, {v.max():.6g}]")
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edge_times, t0=None, t1=None) -> float:
    """Mean frequency of the edges in [t0, t1]: (N - 1) / (t_last - t_first), Hz.

    Parameters
    ----------
    edge_times : array, s
        Times of edges of one kind (e.g. from :func:`crossings` with edge="rise"), strictly
        increasing.
    t0, t1 : float, s, optional
        Window; edges with t0 <= t <= t1 are used. Default: all edges.

    Raises
    ------
    ValueError
        Bad input, an empty or reversed window, or fewer than 2 edges in the window.
    """
    e = _time(edge_times, "edge_times", min_len=2, strict=True)
    lo = e[0] if t0 is None else _scalar(t0, "t0")
    hi = e[-1] if t1 is None else _scalar(t1, "t1")
    if hi <= lo:
        raise ValueError(f"window: t1 = {hi:.6g} s must be after t0 = {lo:.6g} s")
    sel = e[(e >= lo) & (e <= hi)]
    if sel.size < 2:
        raise ValueError(f"window [{lo:.6g}, {hi:.6g}] s holds {sel.size} edge(s); "
                         "a frequency needs at least 2")
    return (sel.size - 1) / (sel[-1] - sel[0])


def ppm_error(f, f_target):
    """Frequency error in parts per million: (f - f_target) / f_target * 1e6.

    Positive when ``f`` is above the target. ``f`` may be a number or an array (Hz);
    ``f_target`` (Hz) must be a positive finite number.
    """
    ft = _scalar(f_target, "f_target")
    if ft <= 0:
        raise ValueError(f"f_target: must be positive, is {ft:.6g} Hz")
    if np.ndim(f) == 0:
        return (_scalar(f, "f") - ft) / ft * 1e6
    fa = _vector(f, "f")
    return (fa - ft) / ft * 1e6


# ----------------------------------------------------------------------------- digital words

def sample(t, v, times) -> np.ndarray:
    """Values of ``v`` at ``times`` by linear interpolation (same unit as ``v``).

    Every requested time must lie within [t[0], t[-1]].
    """
    t = _time(t, "t")
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    q = _vector(np.atleast_1d(times), "times")
    if q.min() < t[0] or q.max() > t[-1]:
        raise ValueError(f"times: [{q.min():.6g}, {q.max():.6g}] s is outside the waveform's "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.interp(q, t, v)


def word_from_bits(bit_levels, threshold, margin: float = 0.0) -> np.ndarray:
    """Unsigned integers from sampled bit voltages, bit 0 first.

    Parameters
    ----------
    bit_levels : sequence of arrays, V
        ``bit_levels[b][k]`` is the voltage of bit b at sample k (e.g. from :func:`sample`).
    threshold : float, V
        A level above it is a 1.
    margin : float, V
        A level within ``margin`` of the threshold is neither 0 nor 1 and raises.
    """
    if len(bit_levels) == 0:
        raise ValueError("bit_levels: no bits")
    th = _scalar(threshold, "threshold")
    m = _scalar(margin, "margin")
    if m < 0:
        raise ValueError(f"margin: must not be negative, is {m}")
    bits = [_vector(b, f"bit_levels[{k}]") for k, b in enumerate(bit_levels)]
    _same_length(**{f"bit{k}": b for k, b in enumerate(bits)})
    word = np.zeros(bits[0].size, dtype=np.int64)
    for k, b in enumerate(bits):
        unsure = np.abs(b - th) <= m
        if np.any(unsure):
            j = int(np.flatnonzero(unsure)[0])
            raise ValueError(f"bit {k} at sample {j} is {b[j]:.4g} V, within {m:.4g} V of "
                             f"the threshold {th:.4g} V")
        word |= (b > th).astype(np.int64) << k
    return word


def count_errors(strobe_times, counts, edge_times, bits: int = 7):
    """Counter check: counted edges between successive strobes against the waveform's edges.

    For each pair of successive strobes k, k+1 the counter counted
    ``(counts[k+1] - counts[k]) mod 2**bits`` edges; the waveform has the edges with
    ``strobe_times[k] < t <= strobe_times[k+1]`` (an edge at a strobe's time belongs to the
    interval that the strobe ends). Edges before the first or after the last strobe are not used.

    Parameters
    ----------
    strobe_times : array, s
        Capture times, strictly increasing, at least 2.
    counts : array of int
        Captured counter value at each strobe, 0 .. 2**bits - 1 (integer-valued floats accepted).
    edge_times : array, s
        Times of the counted edges (e.g. rising CKV crossings), non-decreasing; may be empty.
    bits : int
        Counter width.

    Returns
    -------
    (n_errors, details)
        ``n_errors`` is the number of intervals whose count differs; ``details`` has one dict a
        interval: ``{"t0", "t1", "counted", "expected", "ok"}``.

    Raises
    ------
    ValueError
        Bad input, or an interval with 2**bits edges or more (the count wraps and cannot be
        checked).
    """
    s = _time(strobe_times, "strobe_times", min_len=2, strict=True)
    c = _vector(counts, "counts")
    _same_length(strobe_times=s, counts=c)
    if not isinstance(bits, (int, np.integer)) or isinstance(bits, bool) or not 1 <= bits <= 62:
        raise ValueError(f"bits: must be an integer from 1 to 62, is {bits!r}")
    mod = 1 << int(bits)
    if np.any(c != np.round(c)):
        k = int(np.flatnonzero(c != np.round(c))[0])
        raise ValueError(f"counts: not an integer at index {k} ({c[k]})")
    if np.any((c < 0) | (c >= mod)):
        k = int(np.flatnonzero((c < 0) | (c >= mod))[0])
        raise ValueError(f"counts: {c[k]:.0f} at index {k} is outside 0 .. {mod - 1} ({bits} bits)")
    c = c.astype(np.int64)
    e = np.asarray(edge_times, dtype=float)
    if e.ndim != 1:
        raise ValueError(f"edge_times: must be 1-D, has shape {e.shape}")
    if e.size:
        if not np.all(np.isfinite(e)):
            raise ValueError("edge_times: NaN or infinite value")
        if np.any(np.diff(e) < 0):
            raise ValueError("edge_times: must be non-decreasing")
    # Number of edges at or before each strobe; differences give the edges in (s_k, s_k+1].
    upto = np.searchsorted(e, s, side="right")
    expected = np.diff(upto)
    counted = np.mod(np.diff(c), mod)
    details = []
    n_err = 0
    for k in range(s.size - 1):
        if expected[k] >= mod:
            raise ValueError(f"interval {k} ({s[k]:.6g} to {s[k + 1]:.6g} s) has {expected[k]} "
                             f"edges, at least 2**{bits}: a {bits}-bit count wraps")
        ok = bool(counted[k] == expected[k])
        n_err += not ok
        details.append({"t0": float(s[k]), "t1": float(s[k + 1]), "counted": int(counted[k]),
                        "expected": int(expected[k]), "ok": ok})
    return n_err, details


# ----------------------------------------------------------------------------- correction sign

def sign_errors(times, control, step_times, expected_signs, window):
    """Samples whose move of the control word after a step has the wrong sign.

    For step j at ``step_times[j]`` the reference value is the control word at the last sample
    strictly before the step. Each sample in the step's window, ``step < t <= step + window``
    (or ``step + window[0] < t <= step + window[1]`` for a pair), is compared with it: a change
    whose sign is opposite to ``expected_signs[j]`` is wrong; a zero change is not wrong but is
    counted apart.

    Parameters
    ----------
    times : array, s
        Sample times of the control word, strictly increasing.
    control : array
        Control word (e.g. the DCO fine code each reference cycle), same length.
    step_times : array, s
        Times of the disturbances (e.g. a phase step), strictly increasing.
    expected_signs : array of +1 / -1
        Expected sign of the control word's change after each step.
    window : float or (float, float), s
        Length of each step's window after the step, or its (start, stop) offsets.

    Returns
    -------
    (n_wrong, n_zero, details)
        Totals over all steps, and one dict a step: ``{"t", "before", "expected", "n", "wrong",
        "zero"}`` (n: samples in its window).

    Raises
    ------
    ValueError
        Bad input, a sign other than +1/-1, a step with no sample before it, or a window with
        no sample.
    """
    t = _time(times, "times", strict=True)
    u = _vector(control, "control")
    _same_length(times=t, control=u)
    st = _vector(step_times, "step_times")
    if st.size > 1:
        st = _time(st, "step_times", strict=True)
    sg = _vector(expected_signs, "expected_signs")
    _same_length(step_times=st, expected_signs=sg)
    if np.any((sg != 1) & (sg != -1)):
        k = int(np.flatnonzero((sg != 1) & (sg != -1))[0])
        raise ValueError(f"expected_signs: must be +1 or -1, index {k} is {sg[k]}")
    if np.ndim(window) == 0:
        w0, w1 = 0.0, _scalar(window, "window")
    else:
        if np.size(window) != 2:
            raise ValueError(f"window: a length or a (start, stop) pair, got {window!r}")
        w0, w1 = _scalar(window[0], "window[0]"), _scalar(window[1], "window[1]")
    if w0 < 0 or w1 <= w0:
        raise ValueError(f"window: needs 0 <= start < stop, got ({w0:.6g}, {w1:.6g}) s")
    n_wrong = n_zero = 0
    details = []
    for j, (ts, want) in enumerate(zip(st, sg)):
        before = np.flatnonzero(t < ts)
        if before.size == 0:
            raise ValueError(f"step {j} at {ts:.6g} s: no sample of the control word before it")
        ref = u[before[-1]]
        sel = (t > ts + w0) & (t <= ts + w1)
        if not np.any(sel):
            raise ValueError(f"step {j} at {ts:.6g} s: no sample in its window "
                             f"({ts + w0:.6g}, {ts + w1:.6g}] s")
        d = np.sign(u[sel] - ref)
        wrong = int(np.count_nonzero(d == -want))
        zero = int(np.count_nonzero(d == 0))
        n_wrong += wrong
        n_zero += zero
        details.append({"t": float(ts), "before": float(ref), "expected": int(want),
                        "n": int(np.count_nonzero(sel)), "wrong": wrong, "zero": zero})
    return n_wrong, n_zero, details


# ----------------------------------------------------------------------------- power

def average_power(t, v, i, t0, t1) -> float:
    """Mean power delivered by a source over [t0, t1], W, by trapezoidal integration.

    ngspice gives a voltage source's current as flowing into its + terminal, through the source,
    out of its - terminal: a supply that delivers power has a NEGATIVE current. This function
    returns ``-mean(v * i)``, so power delivered by the source is positive (a supply feeding the
    circuit reads, e.g., +1.2e-3 for 1.2 mW).

    Parameters
    ----------
    t : array, s
        Sample times, non-decreasing.
    v : array or float, V
        Source voltage (+ node minus - node); a number for a fixed supply.
    i : array, A
        Source current as ngspice writes it (``i(vdd)``).
    t0, t1 : float, s
        Window, inside [t[0], t[-1]], t0 < t1. The ends are interpolated, so they need not be
        sample times.
    """
    t = _time(t, "t")
    i = _vector(i, "i")
    _same_length(t=t, i=i)
    if np.ndim(v) == 0:
        v = np.full_like(t, _scalar(v, "v"))
    else:
        v = _vector(v, "v")
        _same_length(t=t, v=v)
    a, b = _scalar(t0, "t0"), _scalar(t1, "t1")
    if b <= a:
        raise ValueError(f"window: t1 = {b:.6g} s must be after t0 = {a:.6g} s")
    if a < t[0] or b > t[-1]:
        raise ValueError(f"window [{a:.6g}, {b:.6g}] s is outside the waveform's "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    vv = np.concatenate(([np.interp(a, t, v)], v[inner], [np.interp(b, t, v)]))
    ii = np.concatenate(([np.interp(a, t, i)], i[inner], [np.interp(b, t, i)]))
    p = vv * ii
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tt))
    return float(-energy / (b - a))
