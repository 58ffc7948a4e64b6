# ==============================================================================================================
# loopanalysis: the loop benches' figures from the raw files (lock, count, sign, bias, Sigma-Delta, model)
# ==============================================================================================================
"""The figures of a loop or settling run, read from its raw files with no simulation (loopbench's main run and
`reread`). The method is in the README's section 5.2.
"""

from __future__ import annotations

import math

import numpy as np

from . import measure
from .loopspice import BenchError, F_REF, FCW, FCW_WORD, J0, signed8, STEP_UI


# ------------------------------------------------------------------------------------------- words and edges

def word(raw: dict, prefix: str, n: int, times, vdd: float, signed: bool = False) -> np.ndarray:
    t = raw["time"]
    bits = [measure.sample(t, raw[f"v({prefix}{b})".lower()], times) for b in range(n)]
    w = measure.word_from_bits(bits, vdd / 2)
    if signed:
        w = np.where(w >= 1 << (n - 1), w - (1 << n), w)
    return w


def analyse(raw: dict, vdd: float, rises: list[float]) -> dict:
    """Per-cycle words read at each CLK_REF rise + 5 ns (the logic's outputs have settled by then)."""
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    clk = clk[clk + 5e-9 < t[-1]]
    at = clk + 5e-9
    out = {"clk": clk,
           "state": word(raw, "st", 3, at, vdd),
           "phi": word(raw, "phi", 20, at, vdd, signed=True) / 4096.0,
           "otw": word(raw, "otw", 12, at, vdd) / 16.0,
           "nk": word(raw, "nk", 4, at, vdd),
           "fine": word(raw, "f", 8, at, vdd),
           "code": word(raw, "c", 8, at, vdd)}
    out["phv"] = measure.word_from_bits([measure.sample(t, raw["v(phv)"], at)], vdd / 2)
    return out


def lsq_frequency(edges: np.ndarray) -> float:
    """Mean frequency of a run of successive edges: the least-squares slope of edge time against edge index
    (less sensitive than the end-point estimate to the phase at the window's two ends)."""
    n = np.arange(edges.size, dtype=float)
    if edges.size < 3:
        raise BenchError(f"{edges.size} edges are too few for a frequency")
    slope = np.polyfit(n, edges, 1)[0]
    return 1.0 / slope


def _crossing_after(raw: dict, name: str, level: float, t0: float, edge: str = "both") -> float:
    try:
        c = measure.crossings(raw["time"], raw[name], level, edge)
    except ValueError as e:
        raise BenchError(f"{name}: no crossing after {t0 * 1e9:.3f} ns ({e})") from None
    c = c[c > t0]
    if c.size == 0:
        raise BenchError(f"{name}: no crossing after {t0 * 1e9:.3f} ns")
    return float(c[0])


def tdc_samples(raw: dict, vdd: float, rises: list[float], refs) -> list[dict]:
    """For each reference j in ``refs``, from the waveform: the FREF_DLY rise, the CKV rise that snap passed,
    the SAFF clock CKI, the crossings of the 8 TDC stages after FREF_DLY (so the TDC step tau and the position
    x = (CKI - Y0)/tau in stages) and the TDC thermometer 3 ns after CKI (n, its count of ones)."""
    t = raw["time"]
    h = vdd / 2
    fd = measure.crossings(t, raw["v(xpll.fref_dly)"], h, "rise")
    ckv = measure.crossings(t, raw["v(xpll.ckv)"], h, "rise")
    out = []
    for j in refs:
        f_j = float(fd[fd > rises[j]][0])
        cki = _crossing_after(raw, "v(xpll.xtdc.cki)", h, f_j, "rise")
        ys = np.array([_crossing_after(raw, f"v(xpll.xtdc.y{k})", h, f_j) for k in range(8)])
        tau = float(np.polyfit(np.arange(8.0), ys, 1)[0])
        sel = float(ckv[ckv < cki][-1])
        cap = cki + 3e-9                        # the thermometer, held from its SAFFs' decision to the next CKG
        if cap > t[-1]:
            raise BenchError(f"reference {j}: the run ends before its TDC reading settles")
        tq = [measure.sample(t, raw[f"v(tq{k})"], [cap])[0] for k in range(8)]
        out.append({"ref": j, "fref_dly": f_j, "ckv": sel, "cki": cki, "y0": float(ys[0]), "tau": tau,
                    "x": (cki - ys[0]) / tau, "passed": int(np.count_nonzero(ys < cki)),
                    "n": int(sum(v > h for v in tq))})
    return out


# ------------------------------------------------------------------------------------------- figures

def bias_figures(raw: dict, clk: np.ndarray) -> dict:
    """VBN and VBP over the run (design review V45): each one's mean over the whole reference cycles from rise 1 on
    and its drift a cycle (least squares of the cycles' means), in V and uV a cycle."""
    t = raw["time"]
    out = {}
    for name in ("vbn", "vbp"):
        v = raw[f"v(xpll.{name})"]
        means = []
        for a, b in zip(clk[1:-1], clk[2:]):
            sel = (t >= a) & (t < b)
            ts, vs = t[sel], v[sel]
            means.append(float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0])))
        if len(means) < 3:
            raise BenchError(f"bias_figures: {len(means)} whole cycles of {name.upper()}")
        out[f"{name}_v"] = float(np.mean(means))
        out[f"{name}_drift_uv_per_cycle"] = float(np.polyfit(np.arange(len(means), dtype=float), means, 1)[0]) * 1e6
    return out


def window_errors(raw: dict, vdd: float, f_target: float, span: int = 16, out: str = "v(xpll.ckv)") -> list:
    """The frequency error (ppm, least squares over the oscillator's rises) over every window of ``span`` reference
    cycles of a run, from CLK_REF rise k to rise k + span: (k, ppm) for each k. The settling run prints them, so
    that the run shows from which rise on its row's window would read the same."""
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    edges = measure.crossings(t, raw[out], vdd / 2, "rise")
    res = []
    for k in range(clk.size - span):
        e = edges[(edges >= clk[k]) & (edges <= clk[k + span])]
        res.append((k, measure.ppm_error(lsq_frequency(e), f_target)))
    return res


def correction_errors(otw: np.ndarray, step_at: tuple, signs: tuple, latency: int, first: int) -> dict:
    """The sign of the loop's correction after each reference step of one run, from the fine word before the
    Sigma-Delta read at every CLK_REF rise (otw[r]: the word at rise r, which carries the TDC samples up to rise
    r - latency). Step j at rise k_j is judged on the words that carry it and not yet the next step: rises
    k_j + latency to k_(j+1) + latency - 1 (to the run's end for the last). Each is compared with the word the loop
    would hold without that step: for the first step the mean of the words that carry only the no-step samples
    from rise ``first`` on, for a later one the last word before it reaches the loop. A move of the wrong sign is
    wrong; no move is counted apart (zero). Returns wrong, zero and judged cycles."""
    otw = np.asarray(otw, dtype=float)
    ks = [int(k) for k in step_at]
    if len(ks) != len(signs) or not ks or any(b <= a for a, b in zip(ks, ks[1:])):
        raise BenchError(f"correction_errors: steps {step_at} with signs {signs}")
    if ks[0] + latency >= otw.size or first + latency > ks[0] + latency - 1:
        raise BenchError(f"correction_errors: {otw.size} words cannot hold the steps at {step_at} (latency {latency})")
    wrong = zero = judged = 0
    for j, (k, sg) in enumerate(zip(ks, signs)):
        if sg not in (1, -1):
            raise BenchError(f"correction_errors: sign {sg}")
        lo = k + latency
        hi = (ks[j + 1] + latency) if j + 1 < len(ks) else otw.size
        hi = min(hi, otw.size)
        ref = float(np.mean(otw[first + latency:lo])) if j == 0 else float(otw[lo - 1])
        move = (otw[lo:hi] - ref) * sg
        wrong += int(np.count_nonzero(move < 0))
        zero += int(np.count_nonzero(move == 0))
        judged += int(hi - lo)
    return {"wrong": wrong, "zero": zero, "judged": judged}


def figures_of(raw: dict, rises: list[float], vdd: float, sch: dict, f_target: float, pilot_run=None,
               sd=None) -> dict:
    """lock_error_ppm and power_mw over the lock window (its rises hold no step), count_errors (every strobe of the
    main run and of the pilot after the reset's release), sign_errors (each step's correction: sign_figures).
    With ``sd`` (the Sigma-Delta's own phase, a function of time in UI) the loop bench's lock figure is read on
    the edges with it removed (design review V42), and the raw figure is printed beside it (lock_error_raw_ppm);
    the settling run's locked figure stays the raw one (lock_error_sd_free_ppm beside it)."""
    from . import model
    fig = {}
    t = raw["time"]
    a = analyse(raw, vdd, rises)
    clk = a["clk"]
    if clk.size < sch["cycles"] - 1:
        raise BenchError(f"{clk.size} CLK_REF rises, {sch['cycles']} references were sent")
    acq = np.flatnonzero(a["state"] == 5)
    fig["acquire_cycles"] = float(acq[0]) if acq.size else float("nan")   # rises from the first to ACQUIRE
    k_a = sch["window"]
    k_b = sch.get("window_end", clk.size - 1)
    t0, t1 = clk[k_a], clk[k_b]
    out = "v(clkout)" if sch.get("output", "clkout") == "clkout" else "v(xpll.ckv)"
    edges = measure.crossings(t, raw[out], vdd / 2, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    f_out = lsq_frequency(edges)
    fig["lock_error_ppm"] = abs(measure.ppm_error(f_out, f_target))
    fig["lock_error_endpoint_ppm"] = abs(measure.ppm_error(measure.frequency(edges), f_target))
    if sd is not None:
        corr = edges + np.asarray(sd(edges), dtype=float) / f_target
        err_sd = abs(measure.ppm_error(lsq_frequency(corr), f_target))
        if "step_at" in sch:
            fig["lock_error_raw_ppm"] = fig["lock_error_ppm"]
            fig["lock_error_ppm"] = err_sd
        else:
            fig["lock_error_sd_free_ppm"] = err_sd
    fig["lock_window_cycles"] = float(k_b - k_a)
    fig["power_mw"] = 1e3 * measure.average_power(t, vdd, raw["i(vdd)"], t0, t1)
    sel = (a["phv"] == 1) & (np.arange(clk.size) <= k_b)
    phi = a["phi"][sel]
    fig["phi_rms_ui"] = float(np.sqrt(np.mean(phi[1:] ** 2))) if phi.size > 1 else float("nan")
    # counted edges against the waveform's edges between strobes: the main run and the pilot
    n_err = n_stb = 0
    for raw_r, rises_r in [(raw, rises)] + ([pilot_run] if pilot_run else []):
        tr = raw_r["time"]
        clk_r = measure.crossings(tr, raw_r["v(clk_ref)"], vdd / 2, "rise")
        ckv = measure.crossings(tr, raw_r["v(xpll.ckv)"], vdd / 2, "rise")
        stb = measure.crossings(tr, raw_r["v(xpll.stb)"], vdd / 2, "rise")
        stb = stb[(stb > clk_r[0] + 10e-9) & (stb + 3e-9 < tr[-1])]       # after the reset's release
        if raw_r is not raw and stb.size < 2:
            continue                    # the pilot holds one strobe after the release: no interval to count
        cq = word(raw_r, "cq", 7, stb + 3e-9, vdd)
        e, _ = measure.count_errors(stb, cq, ckv, bits=7)
        n_err += e
        n_stb += stb.size
    fig["count_errors"] = float(n_err)
    fig["strobes"] = float(n_stb)
    if "step_at" in sch:
        lat = int(model.rtl_params()["LOOP_LATENCY"])
        signs = tuple(1 if x > 0 else -1 for x in sch["step_ui"])
        fig.update(sign_figures(correction_errors(a["otw"], sch["step_at"], signs, lat, J0)))
    return fig


def sign_figures(c: dict) -> dict:
    """correction_sign's figure from correction_errors: every judged cycle whose fine word moved the wrong way or
    did not move, since neither shows a correction of the right sign. With the loop opened (the hold bit) every
    cycle is a zero, which the wrong moves alone passed (runs/loop_open-tt.txt: 0 wrong, 6 of 6 zero); the closed
    loop read no zero at any corner (CI of commit c802f36). The two kinds are printed apart too."""
    return {"sign_errors": float(c["wrong"] + c["zero"]), "sign_wrong": float(c["wrong"]),
            "sign_zero": float(c["zero"]), "sign_cycles": float(c["judged"])}


# ------------------------------------------------------------------------------------------- Sigma-Delta phase

# The fine code follows a CLK_REF rise by the logic's d_cosim delay (COSIM: 0.5 ns) and the bridges and buffers
# after it; a code interval is taken to start this long after its rise. An error of 0.3 ns in it moves the
# Sigma-Delta's phase by K_DCO x 1 LSB x 0.3 ns, about 2e-4 UI.
T_CODE = 0.6e-9


def sigma_delta_phase(times, t_start, fine, otw, kdco: float) -> np.ndarray:
    """The Sigma-Delta's own phase (UI, + = the DCO leads) at ``times``: the DCO's fine-code gain ``kdco`` (Hz a
    code) times the code less the word it stands for, integrated over the code intervals. Interval k starts at
    t_start[k] and holds the code fine[k] for the word otw[k] (LSB, UQ8.4 read as a number); the last interval runs
    on. The phase is counted from t_start[0] (0 there and before). The words must be the run's own: a code that
    is not within one LSB of its word (a garbled or misread word) or a missing or non-finite value raises."""
    if t_start is None or fine is None or otw is None:
        raise BenchError("sigma_delta_phase: the code intervals, the fine codes and the words are all needed")
    ts = np.asarray(t_start, dtype=float)
    fc = np.asarray(fine, dtype=float)
    ow = np.asarray(otw, dtype=float)
    if not (ts.ndim == fc.ndim == ow.ndim == 1) or not ts.size == fc.size == ow.size or ts.size < 2:
        raise BenchError(f"sigma_delta_phase: {ts.size} interval starts, {fc.size} codes and {ow.size} words "
                         "(equal, at least 2)")
    if not (np.all(np.isfinite(ts)) and np.all(np.isfinite(fc)) and np.all(np.isfinite(ow))):
        raise BenchError("sigma_delta_phase: a non-finite interval start, code or word")
    if np.any(np.diff(ts) <= 0):
        raise BenchError("sigma_delta_phase: the interval starts do not rise")
    if not (math.isfinite(kdco) and kdco > 0):
        raise BenchError(f"sigma_delta_phase: the DCO's code gain {kdco!r} Hz a code is not positive")
    if np.any(fc != np.round(fc)) or np.any(np.abs(ow * 16 - np.round(ow * 16)) > 1e-6):
        raise BenchError("sigma_delta_phase: a code that is no integer or a word that is no multiple of 1/16")
    e = fc - ow
    if np.any(np.abs(e) >= 1.0):
        k = int(np.flatnonzero(np.abs(e) >= 1.0)[0])
        raise BenchError(f"sigma_delta_phase: code {fc[k]:g} in interval {k} is not the Sigma-Delta's code of the "
                         f"word {ow[k]:.4f} (a garbled word)")
    # the phase at each interval's start, then linear inside it
    at_start = np.concatenate([[0.0], np.cumsum(kdco * e[:-1] * np.diff(ts))])
    t = np.asarray(times, dtype=float)
    k = np.clip(np.searchsorted(ts, t, side="right") - 1, 0, ts.size - 1)
    ph = at_start[k] + kdco * e[k] * (t - ts[k])
    return np.where(t < ts[0], 0.0, ph)


def interval_frequencies(edges: np.ndarray, t_start: np.ndarray, settle: float = 0.2e-9) -> np.ndarray:
    """The oscillator's frequency in each whole code interval (t_start[k] + ``settle`` to t_start[k+1]), by the
    least-squares slope of its rises: one fewer than the interval starts."""
    edges = np.asarray(edges, dtype=float)
    return np.array([lsq_frequency(edges[(edges > a + settle) & (edges < b)])
                     for a, b in zip(t_start[:-1], t_start[1:])])


CODE_TREND_MIN = 3      # cycles a group needs for a trend


def code_figures(freq: np.ndarray, codes: np.ndarray, prev: np.ndarray, f_target: float) -> dict:
    """From the oscillator's frequency in successive code intervals (freq[k], Hz) at codes[k] after prev[k]:
    the deck's own fine-code step (least squares of the frequency on the code and a common linear trend over the
    intervals, Hz a code; nan where the run holds one code) and the frequency trend of each group of intervals
    with the same code after the same previous code (a code step kicks VBN for some 70 ns, design review V25, so
    a cycle after another code is no sample of the same state), in ppm of the target a cycle, over the groups with
    at least CODE_TREND_MIN cycles.
    code_trend_ppm is the largest |trend| of those groups (design review V45)."""
    f = np.asarray(freq, dtype=float)
    c = np.asarray(codes, dtype=float)
    pv = np.asarray(prev, dtype=float)
    if not f.size == c.size == pv.size or f.size < 4:
        raise BenchError(f"code_figures: {f.size} frequencies, {c.size} codes and {pv.size} previous codes "
                         "(equal, at least 4)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(c)) and np.all(np.isfinite(pv))):
        raise BenchError("code_figures: a non-finite frequency or code")
    k = np.arange(f.size, dtype=float)
    if np.unique(c).size < 2:
        # one code in the whole run (a held loop at a whole preset): no code step, the trend alone
        sol = [float("nan"), float("nan"), float(np.polyfit(k, f, 1)[0])]
    else:
        sol = np.linalg.lstsq(np.column_stack([np.ones_like(k), c, k]), f, rcond=None)[0]
    groups = {}
    for j in range(f.size):
        groups.setdefault((int(c[j]), int(pv[j])), []).append(j)
    trends = {}
    for g, idx in sorted(groups.items()):
        if len(idx) >= CODE_TREND_MIN:
            trends[g] = float(np.polyfit(k[idx], f[idx], 1)[0]) / f_target * 1e6
    return {"kdco_deck": float(sol[1]), "trend_all_ppm": float(sol[2]) / f_target * 1e6, "trends": trends,
            "code_trend_ppm": max((abs(v) for v in trends.values()), default=float("nan")),
            "groups": {g: len(v) for g, v in groups.items()}}


SETTLE_WINDOW = 8       # cycles: the settling run's last two windows


def settle_figures(edges_corr: np.ndarray, clk: np.ndarray, phi_ui: np.ndarray, step_ui: float,
                   f_target: float, window: int = SETTLE_WINDOW) -> dict:
    """The settling run's end (design review V43): the frequency error (ppm, least squares over the oscillator's
    rises with the Sigma-Delta's own phase removed, ``edges_corr``) over the run's last two windows of ``window``
    reference cycles (CLK_REF rises n-1-2w to n-1-w and n-1-w to n-1) and their difference, and the detector's phase
    over the last ``window`` readings in TDC steps (``step_ui``: one TDC step in UI): its largest |value| and its
    mean."""
    clk = np.asarray(clk, dtype=float)
    phi = np.asarray(phi_ui, dtype=float)
    if clk.size < 2 * window + 1 or phi.size < window:
        raise BenchError(f"settle_figures: {clk.size} CLK_REF rises and {phi.size} phase readings, "
                         f"{2 * window + 1} and {window} wanted")
    if not (math.isfinite(step_ui) and step_ui > 0) or not np.all(np.isfinite(phi[-window:])):
        raise BenchError("settle_figures: no TDC step or a missing phase reading")
    e = np.asarray(edges_corr, dtype=float)
    n = clk.size - 1
    err = []
    for a, b in ((n - 2 * window, n - window), (n - window, n)):
        sel = e[(e >= clk[a]) & (e <= clk[b])]
        err.append(measure.ppm_error(lsq_frequency(sel), f_target))
    last = phi[-window:] / step_ui
    return {"settle_window_a_ppm": err[0], "settle_window_b_ppm": err[1],
            "settle_windows_ppm": abs(err[1] - err[0]),
            "end_phase_tdc_steps": float(np.max(np.abs(last))), "end_phase_mean_tdc_steps": float(np.mean(last))}


# ------------------------------------------------------------------------------------------- model agreement

def model_params(regs: dict, dtc_step: float, dtc_t0: float, kdco: float, tau: float) -> dict:
    """The phase-domain model's operating point (model.operating_point's keys) from the bench's own figures and
    the registers it wrote: the DTC a line of its calibrated step, the DCO a line of its measured gain through the
    preset, the TDC step of the pilot."""
    from . import model
    rtl = model.rtl_params()
    tv = 1.0 / (FCW * F_REF)
    otw0 = (regs["fine"] << 4) | regs["frac"]
    k = tv / dtc_step
    codes = np.arange(256)
    c_off = signed8(regs["c_off"])
    return {"fcw_word": FCW_WORD, "fcw": FCW, "f_target": FCW * F_REF, "tv": tv, "band": regs["band"],
            "otw0": otw0, "g_b": regs["g_b"], "f32": FCW * F_REF - (otw0 / 16.0 - 32) * kdco, "kdco": kdco,
            "k": k, "kr": k * FCW, "step": dtc_step, "t0": dtc_t0, "dtc_delay": dtc_t0 + codes * dtc_step,
            "dtc_inl": np.zeros(256), "tau": tau, "rho": tau / dtc_step, "rho_reg": regs["rho"], "c_off": c_off,
            "alpha": int(rtl["ALPHA_RST"]), "beta_sh": int(rtl["BETA_SH_RST"]), "latency": int(rtl["LOOP_LATENCY"]),
            "dith": int(rtl["DITH_RST"]), "lms_sh0": int(rtl["LMS_SH0"]), "lms_sh1": int(rtl["LMS_SH1"]),
            "lms_gear0": int(rtl["LMS_GEAR0"]), "lms_hold_sh": int(rtl["LMS_HOLD_SH"]),
            "t_sample": float(dtc_t0 + (k / 2 + c_off) * dtc_step)}


def output_phase_response(raw: dict, nominal: list[float], vdd: float, tv: float, window: tuple[int, int],
                          sd=None) -> np.ndarray:
    """The transistors' answer to the steps, from one run: at each nominal (unstepped) reference rise, the CLKOUT
    edge's lead over the line that the lock window's edges fit (least squares of edge time against edge index over
    the rises ``window``, which hold no step), in UI (+ = CLKOUT leads). The line is the run's own trajectory
    without the steps; the edge read at rise k is the line's first edge after it. ``sd`` (a function of time, UI):
    the Sigma-Delta's own phase, removed from every edge first (an edge the Sigma-Delta has advanced by x UI is
    moved x periods later)."""
    t = raw["time"]
    e = measure.crossings(t, raw["v(clkout)"], vdd / 2, "rise")
    if sd is not None:
        e = e + np.asarray(sd(e), dtype=float) * tv
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    k_a, k_b = window
    if clk.size <= k_b:
        raise BenchError(f"{clk.size} CLK_REF rises; the lock window ends at rise {k_b}")
    sel = np.flatnonzero((e >= clk[k_a]) & (e <= clk[k_b]))
    if sel.size < 3:
        raise BenchError(f"{sel.size} CLKOUT edges in the lock window")
    slope, icpt = np.polyfit(sel.astype(float), e[sel], 1)
    out = []
    for tr in nominal:
        i = int(math.ceil((tr - icpt) / slope))
        if i >= e.size:
            break
        # a rise before CLKOUT's first edge (the output is enabled at the start) has no answer: nan
        out.append((icpt + slope * i - e[i]) / tv if i >= 0 else float("nan"))
    return np.array(out)


def agreement(raw: dict, nominal: list[float], vdd: float, sch: dict, params: dict, sd=None) -> dict:
    """step_error_pct: the RMS difference between the transistors' and the model's output phase over the rises
    from the first step's arrival at the DCO (sch["agree_from"]) to the run's end, as a share of the step
    (model_agreement). Both sides without the Sigma-Delta's own phase: ``sd`` on the transistors' edges, and the
    model's response_sd_free_ui (model.step_response on the same registers, with the deck's own code step as
    K_DCO in ``params``). dead_loop_pct: what a loop that corrects nothing would read (the model's RMS alone)."""
    from . import model
    tr = output_phase_response(raw, nominal, vdd, params["tv"], (sch["window"], sch["window_end"]), sd=sd)
    k1, k2 = sch["step_at"]
    a = sch.get("agree_from", k1)
    steps = list(zip(sch["step_at"], sch["step_ui"]))
    if tr.size < k2 + 2:
        raise BenchError(f"the run gives the output phase at {tr.size} reference rises, {k2 + 2} wanted")
    resp = model.step_response(params, steps, tr.size)
    mdl = resp["response_sd_free_ui"] if sd is not None else resp["response_ui"]
    if not np.all(np.isfinite(tr[sch["window"]:])):
        raise BenchError("CLKOUT has no edge after a reference rise of the lock window or later")
    d = tr[a:] - mdl[a:tr.size]
    for k in range(tr.size):
        print(f"# output phase at rise {k}: transistors {tr[k]:+.5f} UI, model {mdl[k]:+.5f} UI")
    return {"step_error_pct": 100.0 * float(np.sqrt(np.mean(d ** 2))) / STEP_UI,
            "step_cycles": float(tr.size - a),
            "prestep_rms_ui": float(np.sqrt(np.mean(tr[sch["window"]:sch["window_end"]] ** 2))),
            "step_peak_tr_ui": float(np.max(np.abs(tr[a:]))), "step_peak_model_ui": float(np.max(np.abs(mdl[a:]))),
            "dead_loop_pct": 100.0 * float(np.sqrt(np.mean(mdl[a:tr.size] ** 2))) / STEP_UI}
