# ==============================================================================================================
# dcoconvergence: the `dco_convergence` command bench (design review V24): does the loop bench's one integration
# method hold the DCO's frequency when the step is halved, and how long does the DCO take to settle under it?
# ==============================================================================================================
"""The DCO convergence bench, run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER/_VDD/_TEMP set:

    python3 -m maaedgepredictclock.dcoconvergence                  # runs of 3 us
    python3 -m maaedgepredictclock.dcoconvergence --run-us 0.4     # a short run, to try the bench

Its method and the figures it prints are in the README's section 5.1.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys

import numpy as np

from . import loopcal, loopspice, measure

# ---- the run and its windows
T_RUN = 3e-6                         # s: the loop bench's DCO settling run (loopbench.T_SETTLE when this was written)
WINDOW = 100e-9                      # s: the profile's window (five reference cycles)
LATE = 2.0 / 3.0                     # the step test's window and the late drift: the run's last third (2 to 3 us),
                                     # where the loop bench's snapshot is taken
HALVING_BAR_PPM = 20.0               # design review V24: under 20 ppm at every corner
DRIFT_BARS_PPM = (10.0, 2.0)         # ppm a reference cycle
F_AT_US = (1.0, 1.5, 2.0, 3.0)       # us: the ends of the windows whose frequency is printed
SAVE = ("v(ckv)", "v(vbn)", "v(vbp)")


# ------------------------------------------------------------------------------------------- measurement

def spice_seconds(text: str) -> float:
    """A SPICE time such as '20p' or '2.5e-12' in seconds; anything else raises."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)s?\s*", text)
    if not m:
        raise ValueError(f"not a SPICE time: {text!r}")
    return float(m.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[m.group(2)]


def window_frequency(edges, t0: float, t1: float) -> float:
    """Hz: the whole periods between the first rise at or after t0 and the last at or before t1, (n - 1) over
    their span. Fewer than two rises in the window, or edges not strictly increasing, raise."""
    return measure.frequency(edges, t0, t1)


def window_profile(edges, t_end: float, width: float = WINDOW) -> tuple[np.ndarray, np.ndarray]:
    """Window starts (s) and frequencies (Hz) of consecutive windows of ``width`` from 0 to ``t_end``. A window
    with fewer than two rises raises, so a ring that stops or a run shorter than ``t_end`` is no profile."""
    n = int(round(t_end / width))
    if n < 2 or abs(n * width - t_end) > 1e-3 * width:
        raise ValueError(f"t_end {t_end:.4g} s is not at least two whole windows of {width:.4g} s")
    e = np.asarray(edges, dtype=float)
    if e.size < 2 or e[-1] < t_end - width:
        raise ValueError(f"the edges end at {e[-1] if e.size else float('nan'):.4g} s, before the last window")
    starts = np.arange(n) * width
    return starts, np.array([window_frequency(e, s, s + width) for s in starts])


def drift_per_cycle(freqs, width: float = WINDOW, t_ref: float = loopspice.T_REF) -> np.ndarray:
    """ppm a reference cycle between consecutive windows: (f[k] - f[k-1]) / f[k-1] over the windows' spacing
    counted in reference cycles. One value fewer than windows."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("drift: needs at least two finite positive window frequencies")
    return (f[1:] - f[:-1]) / f[:-1] * 1e6 * (t_ref / width)


def settled_after(boundaries, drift, bar: float) -> float:
    """The earliest boundary from which every later |drift| is under ``bar``; nan where the last one is not."""
    b = np.asarray(boundaries, dtype=float)
    d = np.abs(np.asarray(drift, dtype=float))
    if b.shape != d.shape or b.size == 0 or not np.all(np.isfinite(d)):
        raise ValueError("settled_after: boundaries and drift must be finite and of one length")
    over = np.flatnonzero(d >= bar)
    if over.size == 0:
        return float(b[0])
    if over[-1] == d.size - 1:
        return float("nan")
    return float(b[over[-1] + 1])


def halving_ppm(edges_a, edges_b, t0: float, t1: float) -> tuple[float, float, float]:
    """The frequencies of two runs over the same window of whole periods and the second's offset from the first
    in ppm of the first."""
    fa, fb = window_frequency(edges_a, t0, t1), window_frequency(edges_b, t0, t1)
    return fa, fb, (fb - fa) / fa * 1e6


def window_mean(t, v, t0: float, t1: float) -> float:
    """The time average of a waveform over [t0, t1]: trapezoids on its own time points, the ends interpolated.
    A window outside the waveform, or one with fewer than two of its points, raises."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    sel = (t > t0) & (t < t1)
    if t1 <= t0 or t0 < t[0] or t1 > t[-1] or np.count_nonzero(sel) < 2:
        raise ValueError(f"[{t0:.4g}, {t1:.4g}] s is no window of the waveform's points")
    ts = np.concatenate(([t0], t[sel], [t1]))
    vs = np.concatenate(([np.interp(t0, t, v)], v[sel], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (t1 - t0))


# ------------------------------------------------------------------------------------------- decks

def _vector(raw: dict, name: str) -> np.ndarray:
    for k in (name, name[2:-1] if name.startswith("v(") else name):
        if k in raw:
            return raw[k]
    raise loopspice.BenchError(f"the run wrote no vector {name}")


def run_dco(env: dict, band: int, fine: int, step: str, ceiling: str, name: str, t_run: float = T_RUN) -> dict:
    """One run of the DCO and its bias for t_run from loopbench's present start (DCO_KICK), under the loop bench's
    options and the given step rule; its CKV rises and VBN, VBP."""
    top = loopcal.dco_cal_top(env)
    case = loopcal.dco_case(band, fine, name)
    alter = "\n".join(f"alterparam {k}={v}" for k, v in case["params"].items())
    deck = (f"* DCO convergence run at {env['SIGNOFF_CORNER']}: band {band}, fine {fine}, tran {step} ... {ceiling}\n"
            + loopspice.includes(env, ["spice/dco.spice"], name, top) + top + loopcal.DCO_KICK
            + loopcal.DCO_OPTIONS + "\n"
            + ".control\nset num_threads=1\n" + alter + "\nreset\nsave " + " ".join(SAVE) + "\n"
            + f"tran {step} {t_run:.4e} 0 {ceiling}\nwrite {name}.raw\n.endc\n.end\n")
    cpu0 = _cpu()
    raw = loopspice.run_ngspice(env, deck, name)
    t = raw["time"]
    try:
        ck = measure.crossings(t, _vector(raw, "v(ckv)"), env["vdd"] / 2, "rise")
    except ValueError as e:
        raise loopspice.BenchError(f"{name}: CKV does not oscillate ({e})") from None
    if t[-1] < t_run * (1 - 1e-9):
        raise loopspice.BenchError(f"{name}: the run ends at {t[-1]:.4g} s, before {t_run:.4g} s")
    return {"t": t, "ck": ck, "vbn": _vector(raw, "v(vbn)"), "vbp": _vector(raw, "v(vbp)"), "points": t.size,
            "cpu": _cpu() - cpu0}


def _cpu() -> float:
    ru = os.times()
    return ru.children_user + ru.children_system


def _halved(text: str, k: int) -> str:
    return f"{spice_seconds(text) / 2 ** k * 1e12:g}p"


# ------------------------------------------------------------------------------------------- bench

def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m maaedgepredictclock.dcoconvergence")
    ap.add_argument("--run-us", type=float, default=T_RUN * 1e6, help="the runs' length in us (whole windows)")
    t_run = ap.parse_args(argv).run_us * 1e-6
    env = loopspice.corner_env()
    f_target = loopspice.FCW * loopspice.F_REF
    figures = {}

    def out(name: str, value: float, fmt: str = ".6g") -> None:
        figures[name] = value
        print(f"{name} = {value:{fmt}}", flush=True)

    print(f"# dco_convergence at {env['SIGNOFF_CORNER']} ({env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C), "
          f"options '{loopcal.DCO_OPTIONS}', tran {loopcal.TRAN_STEP} ... 0 {loopcal.TRAN_MAX}", flush=True)

    # ---- band and fine code: loopbench.choose_band's sweep (coarse at fine 128, then fine 0/128/255 of the three
    # bands around the target) from kick_setup's default start, as the loop bench's main does; its code below the
    # estimate, as choose_band settles it
    loopcal.kick_setup(env)
    cal = loopcal.choose_band(env, f_target, settle=False)       # a failure here fails the bench
    band, fine_exact = cal["band"], cal["fine_exact"]
    fine = int(min(max(math.floor(fine_exact), 0), 254))
    out("band", band, "d")
    out("fine", fine, "d")
    out("fine_exact", fine_exact, ".3f")
    loopcal.kick_setup(env, band, fine)

    # ---- the runs: the loop bench's step rule, then halved (ceiling and initial step)
    runs = {}
    for k in (0, 1):
        step, ceil = _halved(loopcal.TRAN_STEP, k), _halved(loopcal.TRAN_MAX, k)
        runs[k] = run_dco(env, band, fine, step, ceil, f"conv_{ceil}", t_run)
        runs[k]["ceiling"] = ceil
        print(f"# conv_{ceil}: {runs[k]['points']} time points, {runs[k]['cpu']:.1f} s CPU", flush=True)

    # ---- the step test over the run's last third
    t0, t1 = LATE * t_run, t_run
    fa, fb, ppm = halving_ppm(runs[0]["ck"], runs[1]["ck"], t0, t1)
    print(f"# step test over {t0 * 1e6:g} to {t1 * 1e6:g} us: {fa / 1e6:.4f} MHz at {runs[0]['ceiling']}, "
          f"{fb / 1e6:.4f} MHz at {runs[1]['ceiling']}", flush=True)
    out(f"dco_f_{runs[0]['ceiling']}_mhz", fa / 1e6, ".5f")
    out(f"dco_f_{runs[1]['ceiling']}_mhz", fb / 1e6, ".5f")
    out("dco_step_halving_ppm", ppm, ".2f")
    out("dco_step_halving_pass", float(abs(ppm) < HALVING_BAR_PPM), "g")
    if abs(ppm) >= HALVING_BAR_PPM:
        # the next smaller ceiling: is the loop bench's rule one halving short?
        step, ceil = _halved(loopcal.TRAN_STEP, 2), _halved(loopcal.TRAN_MAX, 2)
        runs[2] = run_dco(env, band, fine, step, ceil, f"conv_{ceil}", t_run)
        runs[2]["ceiling"] = ceil
        print(f"# conv_{ceil}: {runs[2]['points']} time points, {runs[2]['cpu']:.1f} s CPU", flush=True)
        _, fc, ppm2 = halving_ppm(runs[1]["ck"], runs[2]["ck"], t0, t1)
        out(f"dco_f_{ceil}_mhz", fc / 1e6, ".5f")
        out(f"dco_step_halving_{runs[1]['ceiling']}_ppm", ppm2, ".2f")

    # ---- the settling profile of the loop bench's step rule, the halved run beside it
    starts, f20 = window_profile(runs[0]["ck"], t_run)
    _, f10 = window_profile(runs[1]["ck"], t_run)
    drift = drift_per_cycle(f20)
    drift10 = drift_per_cycle(f10)
    bounds = starts[1:]
    f5 = window_profile(runs[2]["ck"], t_run)[1] if 2 in runs else None
    print(f"# window (us) | f at {runs[0]['ceiling']} (MHz) | drift (ppm/ref cycle) | VBN, VBP (mV) | "
          f"f at {runs[1]['ceiling']} - f (ppm) | its drift | its VBN, VBP - (uV)"
          + (f" | f at {runs[2]['ceiling']} - f at {runs[1]['ceiling']} (ppm) | its VBN, VBP - (uV)" if 2 in runs else ""))
    for k, s in enumerate(starts):
        vb = [window_mean(r["t"], r[n], s, s + WINDOW) for r in runs.values() for n in ("vbn", "vbp")]
        d0 = f"{drift[k - 1]:+8.2f}" if k else "        "
        d1 = f"{drift10[k - 1]:+8.2f}" if k else "        "
        row = (f"# {s * 1e6:4.1f}-{(s + WINDOW) * 1e6:4.1f} | {f20[k] / 1e6:10.4f} | {d0} | "
               f"{vb[0] * 1e3:8.3f} {vb[1] * 1e3:8.3f} | {(f10[k] - f20[k]) / f20[k] * 1e6:+8.2f} | {d1} | "
               f"{(vb[2] - vb[0]) * 1e6:+7.1f} {(vb[3] - vb[1]) * 1e6:+7.1f}")
        if f5 is not None:
            row += (f" | {(f5[k] - f10[k]) / f10[k] * 1e6:+8.2f} | "
                    f"{(vb[4] - vb[2]) * 1e6:+7.1f} {(vb[5] - vb[3]) * 1e6:+7.1f}")
        print(row)
    for bar in DRIFT_BARS_PPM:
        for tag, d in (("", drift), (f"_{runs[1]['ceiling']}", drift10)):
            t_s = settled_after(bounds, d, bar)
            key = f"dco_settle_{bar:g}ppm{tag}"
            out(key + "_reached", float(math.isfinite(t_s)), "g")
            if math.isfinite(t_s):
                out(key + "_us", t_s * 1e6, ".2f")
            else:
                print(f"# the drift{tag} does not stay under {bar:g} ppm a reference cycle within "
                      f"{t_run * 1e6:g} us", flush=True)
    late = bounds >= LATE * t_run - 1e-3 * WINDOW
    out("dco_drift_max_late_ppm", float(np.max(np.abs(drift[late]))), ".2f")
    out("dco_drift_mean_late_ppm", float(np.mean(drift[late])), ".2f")
    for x in [x for x in F_AT_US if x * 1e-6 <= t_run * (1 + 1e-9)] or [t_run * 1e6]:
        k = int(round(x * 1e-6 / WINDOW)) - 1
        tag = f"{x:g}".replace(".", "p")
        out(f"dco_f_{tag}us_mhz", f20[k] / 1e6, ".5f")
        out(f"dco_f_{tag}us_vs_end_ppm", (f20[k] - f20[-1]) / f20[-1] * 1e6, ".1f")
    # the bias lines: what the run moved them by, and what halving the step moved them by at the end
    for n in ("vbn", "vbp"):
        a = window_mean(runs[0]["t"], runs[0][n], WINDOW, 2 * WINDOW)
        z = [window_mean(r["t"], r[n], t_run - WINDOW, t_run) for r in runs.values()]
        out(f"dco_{n}_v", z[0], ".6f")
        out(f"dco_{n}_change_uv", (z[0] - a) * 1e6, ".1f")
        out(f"dco_{n}_halving_uv", (z[1] - z[0]) * 1e6, ".1f")
        if len(z) > 2:
            out(f"dco_{n}_halving_{runs[1]['ceiling']}_uv", (z[2] - z[1]) * 1e6, ".1f")
    for k, r in runs.items():
        out(f"cpu_s_{r['ceiling']}", r["cpu"], ".1f")
    bad = [k for k, v in figures.items() if not math.isfinite(v)]
    if bad:
        raise loopspice.BenchError(f"figures missing: {', '.join(bad)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (loopspice.BenchError, ValueError) as e:
        print(f"dco_convergence failed: {e}", file=sys.stderr)
        sys.exit(1)
