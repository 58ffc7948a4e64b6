# ==============================================================================================================
# model: the phase-domain model of the PLL at one corner, from the corner's block figures (blocks.json)
# ==============================================================================================================
"""The discrete loop at fR with the logic's latency and arithmetic, noise by source, fractional spurs, sign-LMS
convergence and the TDC floor; the equations are README section 4.8's (M1 to M23), each function naming its group.
Entry points: figures(blocks), step_response(params, steps, cycles), drift_figures(rec_cold, rec_hot, ...).
Units: seconds, hertz, UI (one oscillator period); phase spectra are one-sided S_phi in rad^2/Hz."""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize, signal

ROOT = Path(__file__).resolve().parent.parent
PKG = ROOT / "rtl" / "pll_pkg.sv"

F_REF = 50e6
T_REF = 1.0 / F_REF
F_LO, F_HI = 10e3, 25e6                  # jitter band
GAIN_SPREAD = (0.70, 1.36)               # K_DCO +-10 %, rho^ +-20 %, K^ +-3 % (architecture section 3)
JITTER_FCW = 1178993                     # 17.99 in UQ5.16, the loop bench's word: 899.5 MHz
SPUR_N = (9, 13, 17)                     # the integer ends and one between (README 4.8)
SPUR_F = (1, 1024, 19661, 32767, 64512, 65535)  # 2^-16, 1/64, 0.3, 1/2 - 2^-16, 1 - 1/64, 1 - 2^-16
SPUR_DITHER_PHASES = (0, 21845, 43690)   # held spur channels: the dither LFSR at three phases of its period
CAL_ERR = 0.01                           # K^ after DTC_CAL: the plan's "to about 1 %", both signs
LMS_START = (1.30, 0.70)
LMS_WITHIN = 0.03
LMS_RUN = 40000                          # cycles of the lms run: twice the row's 20,000
SPUR_WINDOW = 65536                      # one period of a 16-bit fraction: every channel's pattern is coherent
DITHER_PERIOD = 65535                    # the 16-bit LFSR's period (four steps a cycle, gcd(4, 65535) = 1)
S3_FCW = (17 << 16) + 64                 # 17 + 2^-10: a held channel that wraps every 1,024 cycles
S3_DRIFT = 0.10                          # S3: the DTC gain drifts 10 % over the run, each way
KDIV_CYCLES = 73                         # K^ and inv_k: two 36-cycle divisions and the load (rtl/kr_divider.sv)
WRAP_SPAN = 4                            # the wrap update's phi each side of the wrap (rtl/dtc_lms.sv)
WRAP_MUL_CYCLES = 12                     # ... its 12 x 20 serial product, after the last of the four
WRAP_MAG_MAX = 4095                      # ... and its step's 12-bit magnitude clamp (Q7.12 UI)
KR_MAX = (1 << 20) - 1                   # K^_R, UQ12.8
TDC_HALF_STEPS = 4                       # the TDC's half-window in steps: the detector's range +-4 rho^ (M8e)
TDC_WINDOW_STEPS = 3.5                   # the TDC's unclipped range, n = 1 .. 7: |eps| < 3.5 steps (M11)
TDC_FLOOR_CYCLES = 1 << 18               # M11's white input: 2^18 draws a channel (Welch, 63 segments of 8,192)
TDC_FLOOR_SEED = 11                      # ... seeded TDC_FLOOR_SEED + the channel's index
DCO_PATHS = ("ring_inv", "starve", "dac", "bias")   # blocks.json's noise.dco_side: the DCO's noise by path (M12)
TD_AGREE_DB = 1.0                        # M23: the time-domain lane within 1 dB of the linear figure

# Reset defaults and constants that the model reads from rtl/pll_pkg.sv by name; the LMS ones fall back to the
# plan's values (R5: 2^-6 for 8192 cycles, then 2^-8; hold below 2^-7) while the RTL has not published them.
PKG_NAMES = ("ALPHA_RST", "BETA_SH_RST", "LOOP_LATENCY", "DITH_RST")
PKG_DEFAULTS = {"LMS_SH0": 6, "LMS_SH1": 8, "LMS_GEAR0": 8192, "LMS_HOLD_SH": 7, "C_OFF_RST": 8}


class ModelError(ValueError):
    """A block figure is missing, not a number or of the wrong length, or the model cannot run on it."""


# ------------------------------------------------------------------------------------------- inputs

def rtl_params(path: Path | str = PKG) -> dict:
    """Constants of the logic: `localparam ... NAME = value;` in rtl/pll_pkg.sv (sized literals read too)."""
    text = Path(path).read_text()
    out, fallback = {}, []
    for name in PKG_NAMES + tuple(PKG_DEFAULTS):
        m = re.search(rf"localparam\b[^;=]*\b{name}\s*=\s*([^;]+);", text)
        if m is None:
            if name in PKG_DEFAULTS:
                out[name] = PKG_DEFAULTS[name]
                fallback.append(name)
                continue
            raise ModelError(f"{path}: no localparam {name}")
        v = m.group(1).strip()
        lit = re.fullmatch(r"(\d+)?'s?([dhb])([0-9a-fA-F_]+)", v.replace(" ", ""))
        if lit:
            val = int(lit.group(3).replace("_", ""), {"d": 10, "h": 16, "b": 2}[lit.group(2)])
        elif re.fullmatch(r"-?\d+", v):
            val = int(v)
        else:
            raise ModelError(f"{path}: {name} = {v} is not a literal the model can read")
        out[name] = val
    out["fallback"] = fallback
    return out


def _num(x, where: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ModelError(f"blocks.json: {where} is not a finite number ({x!r})")
    return float(x)


def _vec(x, where: str, n: int | None = None) -> np.ndarray:
    if not isinstance(x, list) or not x:
        raise ModelError(f"blocks.json: {where} is not a non-empty list")
    a = np.array([_num(v, f"{where}[{i}]") for i, v in enumerate(x)])
    if n is not None and a.size != n:
        raise ModelError(f"blocks.json: {where} has {a.size} values, {n} expected")
    return a


def _key(d: dict, k: str, where: str):
    if not isinstance(d, dict) or k not in d:
        raise ModelError(f"blocks.json: {where}{k} missing")
    return d[k]


def load_blocks(src) -> dict:
    """blocks.json (a path or its dict), checked: every key there, every number finite, every list its length.
    A fault never defaults."""
    if isinstance(src, (str, Path)):
        try:
            src = json.loads(Path(src).read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise ModelError(f"blocks.json: cannot read {src}: {e}") from None
    b = {"corner": str(_key(src, "corner", "")), "run": str(_key(src, "run", "")),
         "vdd": _num(_key(src, "vdd", ""), "vdd"), "temp": _num(_key(src, "temp", ""), "temp")}
    bands = _key(_key(src, "dco", ""), "bands", "dco.")
    if not isinstance(bands, list) or len(bands) != 32:
        got = len(bands) if isinstance(bands, list) else repr(bands)
        raise ModelError(f"blocks.json: dco.bands must list the 32 bands, has {got}")
    rec = []
    for i, e in enumerate(bands):
        if _num(_key(e, "band", f"dco.bands[{i}]."), "band") != i:
            raise ModelError(f"blocks.json: dco.bands[{i}] is band {e['band']}")
        f32 = _num(_key(e, "f32_hz", f"dco.bands[{i}]."), f"dco.bands[{i}].f32_hz")
        f224 = _num(_key(e, "f224_hz", f"dco.bands[{i}]."), f"dco.bands[{i}].f224_hz")
        if not 0 < f32 < f224:
            raise ModelError(f"blocks.json: band {i}: f32 {f32:g} Hz and f224 {f224:g} Hz are not a rising fine gain")
        rec.append((f32, f224))
    b["bands"] = np.array(rec)
    dtc = _key(src, "dtc", "")
    codes = _vec(_key(dtc, "codes", "dtc."), "dtc.codes")
    delay = _vec(_key(dtc, "delay_s", "dtc."), "dtc.delay_s", codes.size)
    if codes.size < 2 or np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > 255 \
            or np.any(codes != np.round(codes)):
        raise ModelError("blocks.json: dtc.codes must be rising integer codes within 0..255, two at least")
    if np.any(np.diff(delay) <= 0):
        raise ModelError("blocks.json: dtc.delay_s does not rise with the code")
    b["dtc_codes"], b["dtc_delay"] = codes.astype(int), delay
    tdc = _key(src, "tdc", "")
    b["tau"] = _num(_key(tdc, "step_s", "tdc."), "tdc.step_s")
    b["stages"] = int(_num(_key(tdc, "stages", "tdc."), "tdc.stages"))
    if b["stages"] != 8 or not 0 < b["tau"] < 200e-12:
        raise ModelError(f"blocks.json: tdc: {b['stages']} stages of {b['tau']:g} s is not the 8-stage TDC")
    nz = _key(src, "noise", "")
    f = _vec(_key(nz, "f_hz", "noise."), "noise.f_hz")
    if f.size < 2 or np.any(np.diff(f) <= 0) or f[0] > F_LO or f[-1] < F_HI:
        raise ModelError(f"blocks.json: noise.f_hz must rise and span {F_LO:g} to {F_HI:g} Hz")
    b["f_noise"] = f
    b["f_osc"] = _num(_key(nz, "f_osc_hz", "noise."), "noise.f_osc_hz")
    if b["f_osc"] <= 0:
        raise ModelError(f"blocks.json: noise.f_osc_hz = {b['f_osc']:g} is not the ring's frequency")
    side = {}
    for grp, names in (("dco_side", DCO_PATHS), ("ref_side", ("ref_buf_dtc",))):
        g = _key(nz, grp, "noise.")
        for name in names:
            s = _vec(_key(g, name, f"noise.{grp}."), f"noise.{grp}.{name}", f.size)
            if np.any(s < 0):
                raise ModelError(f"blocks.json: noise.{grp}.{name} has a negative density")
            side[name] = s
    b["noise"] = side
    for k in ("isf_rms", "isf_dc", "qmax_c", "l1m_dbc_hz"):
        b[k] = _num(_key(nz, k, "noise."), f"noise.{k}")
    b["noise_method"] = str(_key(nz, "method", "noise."))
    return b


# ------------------------------------------------------------------------------ band search and SELECT

def band_records(bands: np.ndarray) -> dict:
    """M1 band search (counts over 256 cycles at fine 32 and 224): N = floor(256 f/fR);
    K_DCO,b = (N_hi - N_lo) fR/(256 192); G_b = floor(786432/(N_hi - N_lo)) in UQ10.4, at most 16383."""
    n_lo = np.floor(256.0 * bands[:, 0] / F_REF).astype(np.int64)
    n_hi = np.floor(256.0 * bands[:, 1] / F_REF).astype(np.int64)
    dn = n_hi - n_lo
    if np.any(dn <= 0):
        raise ModelError(f"band search: bands {np.flatnonzero(dn <= 0).tolist()} count no fine gain")
    g_b = np.minimum(786432 // dn, GB_MAX)
    return {"n_lo": n_lo, "n_hi": n_hi, "g_b": g_b, "kdco_meas": dn * F_REF / (256 * 192)}


def select(fcw_word: int, rec: dict) -> tuple[int, int]:
    """M2 SELECT: T = floor(256 FCW) (fcw[20:8]); the band whose [N_lo, N_hi] holds T with the least
    |2T - (N_lo + N_hi)| (the lower band on a tie); OTW_0 = 512 + floor((T16 - 16 N_lo) G_b/4096) (UQ8.4), clamped
    to 0..4095, T16 = floor(4096 FCW) (fcw[20:4]), the divider's product as rtl/sequencer.sv starts it (M20b)."""
    t = int(fcw_word) >> 8
    holds = np.flatnonzero((rec["n_lo"] <= t) & (t <= rec["n_hi"]))
    if holds.size == 0:
        raise ModelError(f"SELECT: no band holds FCW {fcw_word / 65536:.5f} (CAL_FAIL)")
    b = int(holds[np.argmin(np.abs(2 * t - (rec["n_lo"][holds] + rec["n_hi"][holds])))])
    return b, otw0_of(int(fcw_word) >> 4, int(rec["n_lo"][b]), int(rec["g_b"][b]))


# ------------------------------------------------------------------------------ DCO line, DTC and TDC

def dco_line(bands: np.ndarray, band: int) -> tuple[float, float]:
    """M3 DCO: f(fine) = f32 + (fine - 32) K_DCO, K_DCO = (f224 - f32)/192 (the band's two measured points)."""
    f32, f224 = bands[band]
    return float(f32), float((f224 - f32) / 192.0)


def dtc_transfer(codes: np.ndarray, delay: np.ndarray) -> dict:
    """M4 DTC: delay(D) = t0 + D step + INL(D); step and t0 the least-squares line of the measured codes (the dtc
    bench's step, the gain that K = Tv/step and the lms row refer to), INL the measured residue, interpolated
    between measured codes and held at its end value beyond them."""
    step, t0 = np.polyfit(codes.astype(float), delay, 1)
    inl_m = delay - (t0 + codes * step)
    d = np.arange(256)
    inl = np.interp(d, codes, inl_m)
    return {"t0": float(t0), "step": float(step), "inl": inl, "delay": t0 + d * step + inl,
            "first": int(codes[0]), "last": int(codes[-1])}


def operating_point(b: dict, fcw_word: int, rtl: dict | None = None) -> dict:
    """Everything one channel's loop needs: the logic's registers (band, OTW_0, G_b, rho^, c_off, gains) and the
    corner's true figures (K_DCO, K = Tv/step, tau, the DTC table)."""
    rtl = rtl or rtl_params()
    rec = band_records(b["bands"])
    band, otw0 = select(fcw_word, rec)
    f32, kdco = dco_line(b["bands"], band)
    dtc = dtc_transfer(b["dtc_codes"], b["dtc_delay"])
    fcw = fcw_word / 65536.0
    tv = 1.0 / (fcw * F_REF)
    k = tv / dtc["step"]
    rho = b["tau"] / dtc["step"]
    c_off = int(rtl["C_OFF_RST"])
    return {"fcw_word": int(fcw_word), "fcw": fcw, "f_target": fcw * F_REF, "tv": tv, "band": band,
            "otw0": otw0, "g_b": int(rec["g_b"][band]), "f32": f32, "kdco": kdco, "k": k, "kr": k * fcw,
            "step": dtc["step"], "t0": dtc["t0"], "dtc_delay": dtc["delay"], "dtc_inl": dtc["inl"],
            "tau": b["tau"], "rho": rho, "rho_reg": int(round(rho * 256)), "c_off": c_off,
            "alpha": int(rtl["ALPHA_RST"]), "beta_sh": int(rtl["BETA_SH_RST"]), "latency": int(rtl["LOOP_LATENCY"]),
            "dith": int(rtl["DITH_RST"]), "lms_sh0": int(rtl["LMS_SH0"]), "lms_sh1": int(rtl["LMS_SH1"]),
            "lms_gear0": int(rtl["LMS_GEAR0"]), "lms_hold_sh": int(rtl["LMS_HOLD_SH"]),
            # mean FREF_DLY instant after the FREF rise, where the DCO's phase is sampled
            "t_sample": float(np.mean(dtc["delay"][np.clip(np.arange(int(k) + 1) + c_off, 0, 255)]))}


def loop_gain(p: dict) -> float:
    """M5 loop gain g = (K_DCO/fR) G_b (rho^/rho) (K/K^), at K^ = K: 1 less the band search's rounding."""
    return p["kdco"] / F_REF * p["g_b"] / 16.0 * (p["rho_reg"] / 256.0) / p["rho"]


# ------------------------------------------------------------------------------ loop transfer

def open_loop(p: dict, f: np.ndarray, gain: float) -> np.ndarray:
    """M6 open loop A(z) = g z^-L (alpha + beta/(1 - z^-1)) (z^-1/(1 - z^-1) + t_s/T_R), z = exp(j 2 pi f/fR)."""
    zi = np.exp(-2j * np.pi * np.asarray(f, dtype=float) / F_REF)
    alpha = p["alpha"] / 64.0
    beta = 2.0 ** -p["beta_sh"]
    pi = alpha + beta / (1 - zi)
    dco = zi / (1 - zi) + p["t_sample"] / T_REF
    return gain * zi ** p["latency"] * pi * dco


def closed_loop(p: dict, f: np.ndarray, gain: float) -> tuple[np.ndarray, np.ndarray]:
    """M7 H = A/(1 + A) (reference side to output), E = 1/(1 + A) (DCO side to output)."""
    a = open_loop(p, f, gain)
    return a / (1 + a), 1 / (1 + a)


def bandwidth(p: dict, gain: float) -> tuple[float, float]:
    """M7 -3 dB bandwidth (the first f where |H| falls through 1/sqrt 2) and peaking max 20 log|H|, in Hz and dB."""
    f = np.logspace(3, math.log10(0.4999 * F_REF), 4000)
    h2 = np.abs(closed_loop(p, f, gain)[0]) ** 2
    peak = 10 * math.log10(float(np.max(h2)))
    below = np.flatnonzero(h2 < 0.5)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"loop at gain {gain:.2f}: no -3 dB point below fR/2")
    i = below[0]
    g = lambda x: abs(closed_loop(p, np.array([x]), gain)[0][0]) ** 2 - 0.5
    return float(optimize.brentq(g, f[i - 1], f[i], xtol=1.0)), max(peak, 0.0)


def loop_rows(b: dict, rtl: dict) -> dict:
    """bw_min, bw_max and peaking over 450 and 900 MHz (FCW 9 and 18) and the gain spread 0.70 to 1.36."""
    bws, peaks = [], []
    for word in (9 << 16, 18 << 16):
        p = operating_point(b, word, rtl)
        g0 = loop_gain(p)
        for s in np.linspace(*GAIN_SPREAD, 12):
            bw, pk = bandwidth(p, g0 * s)
            bws.append(bw)
            peaks.append(pk)
    return {"bw_min_mhz": min(bws) / 1e6, "bw_max_mhz": max(bws) / 1e6, "peaking_db": max(peaks)}


# ------------------------------------------------------------------------------ time-domain loop

def dither_sequence(mode: int, n: int) -> np.ndarray:
    """M8a dither d_k: the 16-bit LFSR x^16 + x^14 + x^13 + x^11 + 1 from 0xACE1, four steps a cycle;
    mode 1: d = b0 - b1, mode 2: d = b0 + b1 - b2 - b3, else 0."""
    if mode not in (1, 2):
        return np.zeros(n, dtype=np.int64)
    s, out = 0xACE1, np.empty(DITHER_PERIOD, dtype=np.int64)
    for i in range(DITHER_PERIOD):
        for _ in range(4):
            s = ((s << 1) | (((s >> 15) ^ (s >> 13) ^ (s >> 12) ^ (s >> 10)) & 1)) & 0xFFFF
        b = [(s >> j) & 1 for j in range(4)]
        out[i] = b[0] - b[1] if mode == 1 else b[0] + b[1] - b[2] - b[3]
    return np.resize(out, n)


def _lanes(ps: list[dict]) -> dict:
    """Per-lane parameter vectors of a batch of channels run side by side."""
    get = lambda k, t=float: np.array([p[k] for p in ps], dtype=t)
    lanes = {k: get(k) for k in ("tv", "f_target", "f32", "kdco", "k", "kr", "step", "t0", "tau")}
    for k in ("fcw_word", "otw0", "g_b", "rho_reg", "c_off", "alpha", "beta_sh"):
        lanes[k] = get(k, np.int64)
    lanes["delay"] = np.stack([p["dtc_delay"] for p in ps])
    lanes["inl"] = np.stack([p["dtc_inl"] for p in ps])
    for k in ("latency", "dith", "lms_sh0", "lms_sh1", "lms_gear0", "lms_hold_sh"):
        v = {p[k] for p in ps}
        if len(v) != 1:
            raise ModelError(f"a batch of lanes must share {k}")
        lanes[k] = v.pop()
    return lanes


def tdc_code(eps_ui: np.ndarray, tdc_gain) -> np.ndarray:
    """M8d the TDC: n = clamp(floor(4.5 - eps Tv/tau), 0, 8), eps the sampled phase in UI about the TDC's centre
    and tdc_gain = Tv/tau."""
    return np.minimum(np.maximum(np.floor(4.5 - np.asarray(eps_ui) * tdc_gain), 0), 8).astype(np.int64)


def khat_of(kr_reg: np.ndarray, fcw_word: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """M8g the serial divider: K^ = round(K^_R 2^16/FCW) (UQ8.8 from UQ12.8 and UQ5.16), inv_k = round(2^29/K^)."""
    kh = ((kr_reg << 16) + (fcw_word >> 1)) // fcw_word
    return kh, ((1 << 29) + (kh >> 1)) // kh


# ------------------------------------------------------------------------------ wrap update (M8f)

def held_channel(frac, hold_sh: int):
    """M8f a held channel: min(f, 1 - f) < 2^-LMS_HOLD_SH, f the FCW's fraction (UQ0.16)."""
    frac = np.asarray(frac, dtype=np.int64)
    return np.minimum(frac, 65536 - frac) < (65536 >> int(hold_sh))


def wrap_update(before: np.ndarray, after: np.ndarray, kr, lo_side):
    """M8f the wrap update's arithmetic: dphi = (sum of the 4 phi from the wrap - sum of the 4 before) >>> 2 (Q7.12),
    dmag = min(|dphi|, 4095), delta = (dmag K^_R) >> 13 (the 12 x 20 serial product), K^_R up by delta where
    lo_side ? dphi > 0 : dphi < 0, else down by it, held within 0 .. 2^20 - 1. before, after: (4, ...) integer phi;
    kr and lo_side a lane each (or scalars). Returns K^_R after the product."""
    dphi = (np.sum(np.asarray(after, dtype=np.int64), axis=0) - np.sum(np.asarray(before, dtype=np.int64), axis=0)) >> 2
    delta = (np.minimum(np.abs(dphi), WRAP_MAG_MAX) * np.asarray(kr, dtype=np.int64)) >> 13
    up = np.where(lo_side, dphi > 0, dphi < 0)
    return np.where(up, np.minimum(kr + delta, KR_MAX), np.maximum(kr - delta, 0))


def wrap_schedule(phrf: np.ndarray, valid: np.ndarray, lo_side: bool) -> list[tuple[int, bool]]:
    """M8f when a held channel's wrap update runs, as rtl/dtc_lms.sv times it, one entry a phi: phrf the PHRF of each
    phi, valid its phi_valid. A wrap is a phi whose PHRF is below (lo_side) or above that of the last valid phi,
    taken when the 4 phi before it are valid and no update is under way; the 3 phi after it complete the collection
    (a gap among them drops the update), then the product runs 12 cycles. Returns (k, taken) for each wrap taken
    at phi k: taken when its collection completed, K^_R then moving at phi k + 3 + WRAP_MUL_CYCLES."""
    out, hv, prev, busy_end, col_end = [], 0, 0, -1, -1
    for k in range(len(phrf)):
        v, p = bool(valid[k]), int(phrf[k])
        if k <= busy_end:
            if k <= col_end and not v:
                out[-1] = (out[-1][0], False)
                busy_end = col_end = k
        elif v and hv == WRAP_SPAN and (p < prev if lo_side else p > prev):
            out.append((k, True))
            col_end, busy_end = k + WRAP_SPAN - 1, k + WRAP_SPAN - 1 + WRAP_MUL_CYCLES
        if v:
            prev, hv = p, min(hv + 1, WRAP_SPAN)
        else:
            hv = 0
    return out


def wrap_replay(phi: np.ndarray, valid: np.ndarray, phrf: np.ndarray, frac: int, kr0: int, hold_sh: int) -> np.ndarray:
    """M8f K^_R of a held channel after each phi, from K^_R = kr0 at the first: the wrap update alone (wrap_schedule,
    wrap_update), as rtl/dtc_lms.sv forms it; the known-answer test replays the RTL bench's vectors through it."""
    if not held_channel(frac, hold_sh):
        raise ModelError(f"wrap update: fraction {frac} is not a held channel")
    lo = int(frac) < 32768
    phi = np.asarray(phi, dtype=np.int64)
    kr = np.full(len(phi), int(kr0), dtype=np.int64)
    for k, taken in wrap_schedule(phrf, valid, lo):
        if taken:
            j = k + WRAP_SPAN - 1                                   # the collection's last phi: the product starts
            base = int(kr[j - 1]) if j > 0 else int(kr0)
            new = int(wrap_update(phi[k - WRAP_SPAN:k], phi[k:k + WRAP_SPAN], base, lo))
            kr[j + WRAP_MUL_CYCLES:] = new
    return kr


def run_loop(ps: list[dict], cycles: int, kr_start: np.ndarray, lms: bool = True, dco_noise: np.ndarray | None = None,
             ref_noise: np.ndarray | None = None, ref_steps: dict | None = None, record: tuple = ("psi",),
             clip: bool = True, drift: np.ndarray | None = None, dither_phase: np.ndarray | None = None) -> dict:
    """M8 the loop cycle by cycle in TRACK with the logic's arithmetic (prediction M8b, sampling M8c, TDC M8d,
    detector M8e, LMS and wrap update M8f, divider M8g, filter and Sigma-Delta M8h, DCO M8i), one lane a channel,
    from lock (psi = 0, S = 0, OTW = OTW_0) with K^_R = kr_start (UQ12.8 integers, one a lane).
    lms: the sign LMS and the wrap update run (else K^_R holds). clip: TRACK's clip of the fraction to +-4 rho^
    (else ACQUIRE's form, its integer part taken as 0: no slip). drift: the DTC's gain drifts by this share a
    cycle, one a lane (S3: delay(D) - t0 scaled by 1 + drift k). dither_phase: the dither LFSR's phase at cycle 0 in
    cycles of its period, one a lane (the cycles from reset to TRACK vary; default 0, the sequence from 0xACE1). dco_noise: (cycles, lanes) increments of the
    free-running DCO's phase in UI (M12), added to psi each cycle. ref_noise: (cycles, lanes) lateness of the
    reference edge in UI (M12), added to eps. ref_steps: {cycle: UI}, the reference
    advances (+ = earlier) from that cycle on, cumulatively. record: the per-cycle arrays to return (psi, phi,
    kr, khat, q, dith_res, fine, otw, n, eps, trunc), each (cycles, lanes); otw is the word (LSB) whose
    Sigma-Delta code is fine in the same interval; eps is the sampled phase in UI about the
    TDC's centre (code 4), before the TDC's clip; trunc the OTW the filter's exact arithmetic would give less the
    OTW it gives, in LSB (M14t)."""
    ln = _lanes(ps)
    m = len(ps)
    lat = ln["latency"]
    frac = ln["fcw_word"] & 0xFFFF
    held = held_channel(frac, ln["lms_hold_sh"])
    run_lms = lms & ~held
    lo_side = frac < 32768
    d_phase = np.zeros(m, dtype=np.int64) if dither_phase is None else np.asarray(dither_phase, dtype=np.int64)
    dith = dither_sequence(ln["dith"], cycles + int(d_phase.max(initial=0)) + 1)
    walk = None if dco_noise is None else np.asarray(dco_noise, dtype=float)
    rjit = None if ref_noise is None else np.asarray(ref_noise, dtype=float)
    steps = ref_steps or {}
    # histories: the fine code of each interval, K^_R, K^ and inv_k after each rise
    fine = np.zeros((cycles + lat + 2, m), dtype=np.int64)
    fine[: lat + 1] = ln["otw0"] >> 4
    otw_h = np.zeros((cycles + lat + 2, m), dtype=np.int64)     # the OTW whose Sigma-Delta code is fine[k]
    otw_h[: lat + 1] = ln["otw0"]
    kr = np.zeros((cycles + 4, m), dtype=np.int64)
    kr[:3] = kr_start
    kh_hist = np.zeros((cycles + 4, m), dtype=np.int64)
    inv_hist = np.zeros((cycles + 4, m), dtype=np.int64)
    kh_hist[:3], inv_hist[:3] = khat_of(kr[:3], ln["fcw_word"])
    wrap_add = np.zeros((cycles + WRAP_MUL_CYCLES + 1, m), dtype=np.int64)
    rec = {key: np.zeros((cycles, m)) for key in record}
    # per-lane constants as locals
    fw, c_off, rho, rho4 = ln["fcw_word"], ln["c_off"], ln["rho_reg"], ln["rho_reg"] << 2
    alpha, beta_sh, g_b, otw0 = ln["alpha"], ln["beta_sh"], ln["g_b"], ln["otw0"]
    f0 = ln["f32"] - 32 * ln["kdco"] - ln["f_target"]
    kdco, inv_tv = ln["kdco"], 1.0 / ln["tv"]
    tdc_gain = ln["tv"] / ln["tau"]
    c_center = (ln["t0"] + ln["c_off"] * ln["step"]) * inv_tv
    delay_flat, inl_flat = ln["delay"].ravel(), ln["inl"].ravel()
    t0_l = ln["t0"]
    if drift is not None:
        drift = np.asarray(drift, dtype=float)
    base = np.arange(m) * 256
    q_scale = ln["tau"] / ln["tv"]
    psi = np.zeros(m)
    r_ref = 0.0
    sum_q = np.zeros(m, dtype=np.int64)
    t_q = np.zeros(m, dtype=np.int64)          # T = S >>> beta_sh, Q3.16 UI (the RTL's t_q)
    a_gain = ((alpha * g_b) << 2) + ((g_b << 8) >> beta_sh)    # A = (alpha + beta)*G_b, UQ11.12
    acc = np.zeros(m, dtype=np.int64)
    hold_hi = np.zeros(m, dtype=bool)
    hold_lo = np.zeros(m, dtype=bool)
    phi_h = np.zeros((cycles, m), dtype=np.int64)   # phi of each cycle, for the wrap update's two means
    # per-cycle tables that do not depend on the loop's state
    kk = np.arange(cycles, dtype=np.int64)[:, None]
    phrf_t = (kk * frac) & 0xFFFF
    one_m_t = 4096 - (phrf_t >> 4)
    pre_t = phrf_t / 65536.0 - 1.0 - c_center
    sgn_t = np.where(phrf_t >= 32768, -1, 1) * run_lms
    # M8f the held lanes' wrap updates: at the collection's last phi (wrap + 3) the product starts, from the phi of
    # the 4 cycles before the wrap and the 4 from it (every phi valid in TRACK)
    wrap_t = np.zeros(phrf_t.shape, dtype=bool)
    for i in np.flatnonzero(held) if lms else ():
        for kw, taken in wrap_schedule(phrf_t[:, i], np.ones(cycles, dtype=bool), bool(lo_side[i])):
            if taken and kw + WRAP_SPAN - 1 < cycles:
                wrap_t[kw + WRAP_SPAN - 1, i] = True
    wrap_any = wrap_t.any(axis=1)
    del kk
    mx, mn = np.maximum, np.minimum
    sh0, sh1, gear0 = ln["lms_sh0"], ln["lms_sh1"], ln["lms_gear0"]
    hold_any = False
    for k in range(cycles):
        d = dith.take(d_phase + k)
        if k in steps:
            r_ref -= steps[k]
        # M8b prediction, with K^ after rise k-2
        kh = kh_hist[k - 2 if k >= 2 else 0]
        y = one_m_t[k] * (kh >> 2)
        r = (y + (1 << 17)) >> 18
        rem = (y - (r << 18)) >> 10
        code = mn(mx(r + (c_off + d), 0), 255)
        idx = base + code
        delay = delay_flat.take(idx)
        if drift is not None:
            delay = t0_l + (delay - t0_l) * (1.0 + drift * k)
        # M8c the DCO's phase at FREF_DLY, M8d the TDC
        df = f0 + fine[k] * kdco
        eps = pre_t[k] + delay * (inv_tv + df) + (psi + r_ref)
        if rjit is not None:
            eps = eps + rjit[k]
        eps -= np.floor(eps + 0.5)
        n = tdc_code(eps, tdc_gain)
        # M8e phase detector (TRACK), with inv_k after rise k (registered with rho*inv_k in the detector)
        x = d * 256 - rem + rho * (n - 4)
        if clip:
            x = mn(mx(x, -rho4), rho4)
        phi = (x * inv_hist[k]) >> 17
        # M8f sign LMS, or the wrap update on held channels, at rise k+3
        kr_next = kr[k + 2]
        if lms:
            sh = sh0 if k < gear0 else sh1
            kr_next = kr_next + (kr_next >> sh) * sgn_t[k] * np.sign(phi)
            if wrap_any[k]:
                phi_h[k] = phi
                upd = wrap_update(phi_h[k - 2 * WRAP_SPAN + 1:k - WRAP_SPAN + 1], phi_h[k - WRAP_SPAN + 1:k + 1],
                                  kr_next, lo_side) - kr_next
                wrap_add[k + WRAP_MUL_CYCLES] = np.where(wrap_t[k], upd, 0)
            kr_next = kr_next + wrap_add[k]
        kr[k + 3] = kr_next
        # M8g the divider: a new K^ and inv_k every KDIV_CYCLES rises, from K^_R before the division began
        if k + 3 > KDIV_CYCLES and (k - 1) % KDIV_CYCLES == 0:     # rises 4 + 73 j: the first starts at rise 4
            kh_hist[k + 3], inv_hist[k + 3] = khat_of(kr[k + 2 - KDIV_CYCLES], fw)
        else:
            kh_hist[k + 3], inv_hist[k + 3] = kh_hist[k + 2], inv_hist[k + 2]
        # M8h loop filter and Sigma-Delta: the fine code of interval k+L, OTW = OTW_0 + A*phi_k + G_b*T in UQ8.12
        phi_u = mn(mx(phi, -32768), 32767)
        sum_d = sum_q + phi_u
        if hold_any:
            sum_d = np.where((hold_hi & (phi_u > 0)) | (hold_lo & (phi_u < 0)), sum_q, sum_d)
        otw_full = (otw0 << 8) + ((a_gain * phi_u) >> 12) + ((g_b * t_q) >> 8)
        hold_hi, hold_lo = otw_full > 0xFFFFF, otw_full < 0
        hold_any = hold_hi.any() or hold_lo.any()
        otw = mn(mx(otw_full, 0), 0xFFFFF) if hold_any else otw_full
        t_q = mn(mx((sum_d << 4) >> beta_sh, -(1 << 19)), (1 << 19) - 1)
        sum_q = sum_d
        if not k & 1023 and np.any(np.abs(sum_q) >= 1 << 27):
            raise ModelError("time-domain loop: the integrator reached its saturation, which the model does not carry")
        s = acc + (otw & 4095)
        fine[k + lat] = mn((otw >> 12) + (s >> 12), 255)
        otw_h[k + lat] = otw >> 8
        acc = s & 4095
        # records, then M8i the DCO over interval k
        for key in record:
            if key == "psi":
                rec[key][k] = psi
            elif key == "phi":
                rec[key][k] = phi / 4096.0
            elif key == "kr":
                rec[key][k] = kr[k] / 256.0
            elif key == "khat":
                rec[key][k] = kh / 256.0
            elif key == "q":
                rec[key][k] = np.where((n > 0) & (n < 8), q_scale * (n - 4) + eps, np.nan)
            elif key == "dith_res":
                rec[key][k] = (inl_flat.take(idx) - inl_flat.take(base + mn(mx(code - d, 0), 255))) * inv_tv
            elif key == "fine":
                rec[key][k] = fine[k]
            elif key == "otw":
                rec[key][k] = otw_h[k] / 16.0
            elif key == "n":
                rec[key][k] = n
            elif key == "eps":
                rec[key][k] = eps
            elif key == "trunc":
                rec[key][k] = (otw0 + g_b * (alpha * phi_u / 64.0 + sum_d / 2.0 ** beta_sh) / 4096.0) / 16.0 - otw / 4096.0
        psi = psi + df * T_REF
        if walk is not None:
            psi += walk[k]
        phi_h[k] = phi
    rec["kr_end"] = kr[cycles + 2] / 256.0
    return rec


# ------------------------------------------------------------------------------ figures from the time domain

def locked(psi_ui: np.ndarray, limit: float = 0.25) -> bool:
    """Lock held over a window: the output phase stays within 0.25 UI of its median (no slip, no drift)."""
    return bool(np.max(np.abs(psi_ui - np.median(psi_ui))) < limit)


def spur_dbc(psi_ui: np.ndarray) -> tuple[float, float]:
    """M9 worst spur of the output phase over a window that holds whole periods of the channel's pattern: a tone
    of a rad gives a/2 in each sideband, 20 log10(a/2) dBc, with a = 2|X_m|/N (rectangular window, mean
    removed, bin 0 left out). Returns (dBc, frequency in Hz)."""
    x = 2 * np.pi * (psi_ui - np.mean(psi_ui))
    n = x.size
    a = 2 * np.abs(np.fft.rfft(x)) / n
    a[0] = 0
    i = int(np.argmax(a))
    return 20 * math.log10(max(a[i], 1e-30) / 2), i * F_REF / n


def lms_settled(err: np.ndarray, within: float = LMS_WITHIN) -> int:
    """M10 cycles until |K^_R/K_R - 1| stays within 3 % to the run's end; the run's length if it never does."""
    out = np.flatnonzero(np.abs(err) > within)
    return 0 if out.size == 0 else int(out[-1] + 1)


def lms_wander(khat: np.ndarray, p: dict, k0: int) -> np.ndarray:
    """M13 LMS wander as a reference-side error: w_k = (1 - PHRF_k)(K^_k - mean K^)/K, in UI (the mean K^ error is
    the deterministic sawtooth that the spur row judges)."""
    phrf = ((np.arange(khat.size) + k0) * (p["fcw_word"] & 0xFFFF)) & 0xFFFF
    return (1.0 - phrf / 65536.0) * (khat - np.mean(khat)) / p["k"]


def tdc_floor_formula(tau: float, tv: float) -> float:
    """M11 the TDC's in-band floor: L = (2 pi)^2/12 (tau/Tv)^2/fR, in 1/Hz (dBc/Hz as 10 log10)."""
    return (2 * np.pi) ** 2 / 12 * (tau / tv) ** 2 / F_REF


def inband_floor(q_ui: np.ndarray, f_max: float) -> tuple[float, np.ndarray, np.ndarray]:
    """M11 the model's floor of a quantization-error sequence: L(f) = (2 pi)^2 S_q(f)/2 from Welch's one-sided
    S_q (UI^2/Hz) at fR, averaged over 10 kHz to f_max. Returns (L, f, L(f))."""
    q = q_ui[np.isfinite(q_ui)]
    if q.size < 8192:
        raise ModelError(f"TDC floor: only {q.size} unclipped TDC readings")
    f, s = signal.welch(q - np.mean(q), fs=F_REF, nperseg=8192, detrend=False)
    lf = (2 * np.pi) ** 2 * s / 2
    band = (f >= F_LO) & (f <= f_max)
    return float(np.mean(lf[band])), f, lf


def tdc_floor_known_step(tv: float, tau_q: float, tau: float, f_max: float, seed: int,
                         n: int = TDC_FLOOR_CYCLES) -> float:
    """M11 the TDC floor on a known step: the loop's own quantiser (tdc_code) at step tau_q, fed a seeded white
    phase eps uniform over its in-window range (n = 1 .. 7: |eps| < 3.5 tau_q/Tv), its quantization error
    q = eps + (tau_q/Tv)(n - 4) through inband_floor (10 kHz to f_max) against tdc_floor_formula(tau, Tv).
    Returns 10 log10(floor/formula) in dB (signed)."""
    half = TDC_WINDOW_STEPS * tau_q / tv
    eps = np.random.default_rng(seed).uniform(-half, half, n)
    q = eps + tau_q / tv * (tdc_code(eps, tv / tau_q) - TDC_HALF_STEPS)
    l_model, _, _ = inband_floor(q, f_max)
    return 10 * math.log10(l_model / tdc_floor_formula(tau, tv))


def noise_sequence(fx: np.ndarray, sx: np.ndarray, n: int, seed: int) -> np.ndarray:
    """M12 a per-cycle phase sequence (UI) whose one-sided spectrum is S_phi(f) (rad^2/Hz): X_m = sqrt(S(f_m) fR n/4)
    (a + j b), a and b seeded N(0, 1), x = irfft(X)/(2 pi); S below the grid's first point on its first slope."""
    rng = np.random.default_rng(seed)
    f = np.fft.rfftfreq(n, T_REF)
    lf, ls = np.log(fx), np.log(np.maximum(sx, 1e-300))
    slope = (ls[1] - ls[0]) / (lf[1] - lf[0])
    lg = np.log(np.maximum(f, 1e-3))
    s = np.exp(np.where(lg < lf[0], ls[0] + slope * (lg - lf[0]), np.interp(lg, lf, ls)))
    x = np.sqrt(s * F_REF * n / 4) * (rng.standard_normal(f.size) + 1j * rng.standard_normal(f.size))
    x[0] = 0
    return np.fft.irfft(x, n) / (2 * np.pi)


def carrier_scale(b: dict, f_v: float) -> float:
    """M12 the blocks' phase spectra, measured at the ring's own frequency f_osc (blocks.json's f_osc_hz), at the
    output's f_v: times (f_v/f_osc)^2, the same time jitter."""
    return (f_v / b["f_osc"]) ** 2


def device_noise(b: dict, p: dict, n: int, seed: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """M12 the blocks' device noise as time sequences for one channel: the free-running DCO's phase (its four
    paths, DCO_PATHS, independent, summed and scaled by (f_v/f_osc)^2) as per-cycle increments, and the reference
    path's lateness (ref_buf_dtc)."""
    sc = carrier_scale(b, p["f_target"])
    x = noise_sequence(b["f_noise"], sum(b["noise"][k] for k in DCO_PATHS) * sc, n + 1, seed)
    r = noise_sequence(b["f_noise"], b["noise"]["ref_buf_dtc"] * sc, n, seed + 1)
    return np.diff(x), r


# ------------------------------------------------------------------------------ noise by source

def _interp_log(fx: np.ndarray, sx: np.ndarray, f: np.ndarray) -> np.ndarray:
    return np.exp(np.interp(np.log(f), np.log(fx), np.log(np.maximum(sx, 1e-300))))


# M14 the DCO's quantization by the first-order Sigma-Delta, at the rises and between them. e_k = acc_k/16 is the
# accumulator after rise k: 16 levels, uniform while the OTW's fraction is busy, variance sigma^2 = (1 - 2^-8)/12
# LSB^2. The carry makes fine_k = OTW_k/16 + e_(k-1) - e_k, so over interval k the DCO's phase gains
# K_DCO T_R (e_(k-1) - e_k) UI, and at the rises
#     psi_k = -K_DCO T_R e_(k-1) + const,
# white: S_phi,rises(f) = 2 T_R sigma^2 (2 pi K_DCO T_R)^2 (M14s, one-sided, rad^2/Hz). Between the rises the
# frequency is held, so the continuous phase is psi_k joined by straight lines: a triangle of base 2 T_R a sample,
# whose transform is T_R sinc^2(f T_R), so
#     S_phi(f) = S_phi,rises(f) sinc^4(f T_R) = 2 T_R sigma^2 K_DCO^2 4 sin^2(pi f T_R) sinc^2(f T_R)/f^2   (M14).
# Any frequency error held over the reference interval goes the same way (M14c: the continuous phase is the rises'
# times sinc^4(f T_R)). The jitter row takes the continuous phase, the CKV edges'; the time-domain lane reads psi at
# the rises, so M23 compares it with M14s (design review V28).

def sd_sampled(p: dict, f: np.ndarray) -> np.ndarray:
    """M14s the Sigma-Delta's DCO quantization at the reference rises: S_phi = 2 T sigma^2 (2 pi K_DCO T)^2, white,
    sigma^2 = (1 - 2^-8)/12 (4 fraction bits), one-sided."""
    var = (1 - 2.0 ** -8) / 12
    return np.full(np.shape(f), 2 * T_REF * var * (2 * np.pi * p["kdco"] * T_REF) ** 2)


def held_continuous(s_rises: np.ndarray, f: np.ndarray) -> np.ndarray:
    """M14c a frequency error held over each reference interval: the continuous phase's spectrum is its phase at the
    rises times sinc^4(f T)."""
    return s_rises * np.sinc(f * T_REF) ** 4


def sd_quantization(p: dict, f: np.ndarray) -> np.ndarray:
    """M14 the Sigma-Delta's DCO quantization as continuous phase: M14s times sinc^4(f T), which is
    2 T sigma^2 K_DCO^2 4 sin^2(pi f T) sinc^2(f T)/f^2, one-sided."""
    return held_continuous(sd_sampled(p, f), f)


def trunc_sampled(t_lsb: np.ndarray, p: dict, f: np.ndarray) -> np.ndarray:
    """M14t the loop filter's truncations below the Sigma-Delta's UQ8.12 at the rises (A to 2^-12, T to 2^-16, the two
    products to Q.12 LSB, with no shaping: design review V29, now carried into the Sigma-Delta). t_k = OTW_k, exact, less OTW_k as built, in LSB, read from the lane, is a
    frequency error K_DCO t_k held over an interval, so psi_k gains -K_DCO T t_k a cycle:
    S_phi = (2 pi)^2 S_(K_DCO T t)(f)/(4 sin^2(pi f T)), with M15's spectrum of the sequence K_DCO T t."""
    return seq_spectrum(p["kdco"] * T_REF * np.asarray(t_lsb, dtype=float), f) / (4 * np.sin(np.pi * f * T_REF) ** 2)


def seq_spectrum(x_ui: np.ndarray, f: np.ndarray) -> np.ndarray:
    """M15 one-sided S_phi (rad^2/Hz) of a per-cycle phase sequence in UI, by Welch at fR."""
    fw, s = signal.welch(x_ui - np.mean(x_ui), fs=F_REF, nperseg=8192, detrend="linear")
    return np.interp(f, fw, (2 * np.pi) ** 2 * s)


def jitter_ps(s_by_source: dict, f: np.ndarray, f_v: float) -> dict:
    """M16 jitter: sigma_t = sqrt(integral of S_phi over 10 kHz to 25 MHz)/(2 pi f_v), each source and the RSS."""
    out = {k: math.sqrt(np.trapezoid(s, f)) / (2 * np.pi * f_v) * 1e12 for k, s in s_by_source.items()}
    out["total"] = math.sqrt(sum(v ** 2 for v in out.values()))
    return out


def shaped_jitter(p: dict, f: np.ndarray, gain: float, dco_side: dict, ref_side: dict) -> tuple[dict, dict]:
    """M17 at one loop gain: the DCO side's spectra through |E|^2, the reference side's through |H|^2, then M16.
    Returns (jitter by source and total, the shaped spectra)."""
    h, e = closed_loop(p, f, gain)
    spec = {k: v * np.abs(e) ** 2 for k, v in dco_side.items()}
    spec.update({k: v * np.abs(h) ** 2 for k, v in ref_side.items()})
    return jitter_ps(spec, f, p["f_target"]), spec


def lane_jitter_ps(psi_ui: np.ndarray, f: np.ndarray, f_v: float) -> float:
    """M23 the time-domain lane's jitter: its phase at the rises through M15 and M16."""
    return math.sqrt(np.trapezoid(seq_spectrum(psi_ui, f), f)) / (2 * np.pi * f_v) * 1e12


def in_loop_error(eps_ui: np.ndarray, n: np.ndarray, tv: float, tau: float) -> dict:
    """M23 the in-loop phase error of a lane: sigma_e the rms of the sampled phase about the TDC's centre (UI and
    ps), the TDC's half-window TDC_HALF_STEPS steps (ps), and the share of readings at its ends (0 or 8)."""
    e = np.asarray(eps_ui, dtype=float)
    nn = np.asarray(n)
    if e.size == 0 or e.shape != nn.shape or not np.all(np.isfinite(e)) or not (tv > 0 and tau > 0):
        raise ModelError("in-loop error: the lane's phase and TDC readings are missing or not finite")
    s = float(np.sqrt(np.mean(e ** 2)))
    return {"sigma_e_ui": s, "sigma_e_ps": s * tv * 1e12, "tdc_half_window_ps": TDC_HALF_STEPS * tau * 1e12,
            "clip_share": float(np.mean((nn <= 0) | (nn >= 8)))}


def jitter_verdict(linear_ps: float, td_ps: float, fd_nominal_ps: float, sigma_e_ps: float,
                   half_window_ps: float) -> dict:
    """M23 whether the linear jitter figure stands: 3 sigma_e inside the TDC's half-window, and the time-domain
    lane (at the nominal gain) within TD_AGREE_DB of the linear figure at the same gain and on the same quantity,
    the phase at the rises (fd_nominal_ps: M14s and M14t for the held frequency errors). Returns jitter_valid,
    jitter_td_error_db = 20 log10(td/linear at nominal), jitter_window_ratio = 3 sigma_e/half-window, and
    jitter_ps (the linear figure) only when it stands. An input that is not a finite positive number raises."""
    vals = {"jitter_linear_ps": linear_ps, "jitter_td_ps": td_ps, "jitter_fd_nominal_ps": fd_nominal_ps,
            "sigma_e_ps": sigma_e_ps, "tdc_half_window_ps": half_window_ps}
    for k, v in vals.items():
        if not isinstance(v, (int, float, np.floating)) or isinstance(v, bool) or not math.isfinite(v) or v <= 0:
            raise ModelError(f"jitter verdict: {k} = {v!r} is not a finite positive number")
    ratio = 3 * sigma_e_ps / half_window_ps
    err_db = 20 * math.log10(td_ps / fd_nominal_ps)
    valid = ratio < 1.0 and abs(err_db) <= TD_AGREE_DB
    out = {"jitter_valid": valid, "jitter_window_ratio": ratio, "jitter_td_error_db": err_db}
    if valid:
        out["jitter_ps"] = float(linear_ps)
    return out


# ------------------------------------------------------------------------------ the figures of a corner

DCO_JITTER = tuple(f"dco_{k}" for k in DCO_PATHS)
JITTER_SOURCES = DCO_JITTER + ("ref_buf_dtc", "tdc", "sd", "trunc", "lms", "dither")
JITTER_NAMES = {"dco_ring_inv": "DCO ring inverters (random, estimate from .noise and ISF)",
                "dco_starve": "DCO starving array and tail (random, estimate from .noise)",
                "dco_dac": "DCO fine DAC (random, estimate from .noise)",
                "dco_bias": "DCO bias line (random, estimate from .noise)",
                "ref_buf_dtc": "reference buffer and DTC (random, estimate from .noise)",
                "tdc": "TDC quantization (model)", "sd": "DCO quantization with the Sigma-Delta (model)",
                "trunc": "loop filter's truncation below the Sigma-Delta's Q.12 (model)",
                "lms": "LMS wander (model)", "dither": "dither residue (model)"}


def figures(src, rtl: dict | None = None, plot: str | None = None, label: str | None = None) -> dict:
    """Every model figure of one corner from its blocks.json; `plot` writes the phase noise by source to a PNG
    whose title names `label` (the blocks file or run)."""
    b = load_blocks(src)
    rtl = rtl or rtl_params()
    out = loop_rows(b, rtl)
    # ---- one time-domain batch: the spur channels from DTC_CAL's K^ (+-1 %), the jitter channel with the
    # blocks' device noise, the LMS channels from +30 % and -30 % (those where the running LMS works), and S3
    sp = [operating_point(b, (n << 16) + fr, rtl) for n in SPUR_N for fr in SPUR_F]
    hold_sh = int(rtl["LMS_HOLD_SH"])
    spl = [(i, e, ph) for i, p in enumerate(sp) for e in (CAL_ERR, -CAL_ERR)
           for ph in (SPUR_DITHER_PHASES if held_channel(p["fcw_word"] & 0xFFFF, hold_sh) else (0,))]
    pj = operating_point(b, JITTER_FCW, rtl)
    lp = [p for p in sp if not held_channel(p["fcw_word"] & 0xFFFF, hold_sh)]
    p3 = operating_point(b, S3_FCW, rtl)
    ps = [sp[i] for i, _, _ in spl] + [pj] + lp + lp + [p3, p3]
    kr0 = np.array([round(sp[i]["kr"] * (1 + e) * 256) for i, e, _ in spl]
                   + [round(pj["kr"] * (1 + CAL_ERR) * 256)]
                   + [round(p["kr"] * s * 256) for s in LMS_START for p in lp]
                   + [round(p3["kr"] * 256)] * 2, dtype=np.int64)
    ij = len(spl)
    settle = int(rtl["LMS_GEAR0"]) + 8192
    cycles = max(settle + SPUR_WINDOW, LMS_RUN)
    dn, rn = np.zeros((cycles, len(ps))), np.zeros((cycles, len(ps)))
    dn[:, ij], rn[:, ij] = device_noise(b, pj, cycles)
    drift = np.zeros(len(ps))
    drift[-2:] = (S3_DRIFT / cycles, -S3_DRIFT / cycles)
    phase = np.zeros(len(ps), dtype=np.int64)
    phase[:ij] = [ph for _, _, ph in spl]
    run = run_loop(ps, cycles, kr0, dco_noise=dn, ref_noise=rn, drift=drift, dither_phase=phase,
                   record=("psi", "q", "dith_res", "khat", "kr", "eps", "n", "trunc"))
    win = slice(settle, settle + SPUR_WINDOW)
    spurs = [spur_dbc(run["psi"][win, j]) if locked(run["psi"][win, j]) else (0.0, float("nan"))
             for j in range(ij)]
    out["spur_unlocked"] = sum(1 for s in spurs if not math.isfinite(s[1]))
    worst = int(np.argmax([s[0] for s in spurs]))
    pw = sp[spl[worst][0]]
    out.update({"spur_dbc": spurs[worst][0], "spur_hz": spurs[worst][1], "spur_fcw": pw["fcw"],
                "spur_cal_err": spl[worst][1], "spur_dither_phase": spl[worst][2],
                "spur_by_channel": {f"{p['fcw']:.6f}": max(spurs[j][0] for j in range(ij) if spl[j][0] == i)
                                    for i, p in enumerate(sp)}})
    # ---- M11 TDC floor on the corner's known step: each spur channel's quantiser fed a white in-window phase,
    # against the formula at its own Tv, in its own band (10 kHz to bw/2), and the mean over the channels; the
    # jitter lane's in-loop floor (the output's) an information figure
    per = {}
    for i, p in enumerate(sp):
        bw_i, _ = bandwidth(p, loop_gain(p))
        per[f"{p['fcw']:.6f}"] = tdc_floor_known_step(p["tv"], p["tau"], p["tau"], bw_i / 2, TDC_FLOOR_SEED + i)
    out["tdc_floor_by_channel"] = per
    out["tdc_floor_mean_db"] = float(np.mean(list(per.values())))
    out["tdc_floor_error_db"] = abs(out["tdc_floor_mean_db"])
    out["tdc_floor_channel_max_db"] = float(max(abs(v) for v in per.values()))
    bw_j, _ = bandwidth(pj, loop_gain(pj))
    l_model, fq, lq = inband_floor(run["q"][win, ij], bw_j / 2)
    l_form = tdc_floor_formula(pj["tau"], pj["tv"])
    out["tdc_floor_inloop_error_db"] = 10 * math.log10(l_model / l_form)
    out["tdc_floor_inloop_dbc_hz"] = 10 * math.log10(l_model)
    out["tdc_floor_formula_dbc_hz"] = 10 * math.log10(l_form)
    # ---- M10 LMS: cycles until K^_R stays within 3 % of K_R, the slowest lane
    il = np.arange(ij + 1, ij + 1 + 2 * len(lp))
    kr_true = np.array([ps[i]["kr"] for i in il])
    settled = [lms_settled(run["kr"][:LMS_RUN, i] / kt - 1) for i, kt in zip(il, kr_true)]
    out["lms_cycles"] = max(settled)
    out["lms_converged"] = all(s < LMS_RUN for s in settled)
    out["lms_by_start"] = {f"{s - 1:+.0%}": max(settled[j * len(lp):(j + 1) * len(lp)]) for j, s in
                           enumerate(LMS_START)}
    # ---- M18 S3: a held channel whose DTC gain drifts by +-10 % over the run, K^ trimmed by the wrap update
    k_true = p3["k"] / (1.0 + np.outer(np.arange(cycles), drift[-2:]))
    err3 = run["khat"][:, -2:] / k_true - 1
    out["s3_kerr_pct"] = float(np.max(np.abs(err3[-16384:])) * 100)
    out["s3_kerr_nowrap_pct"] = S3_DRIFT * 100
    out["s3_spur_dbc"] = max(spur_dbc(run["psi"][-SPUR_WINDOW:, i])[0] if locked(run["psi"][-SPUR_WINDOW:, i])
                             else 0.0 for i in (len(ps) - 2, len(ps) - 1))
    # ---- M17 jitter at 900 MHz (FCW 17.99) by source: the DCO side through |E|^2, the reference side through
    # |H|^2, at gains 0.70, 1.00 and 1.36 of the nominal, the worst kept. The DCO side at the rises (the lane's
    # quantity): the ring and bias line as measured (M12, the lane's sequences are drawn from them), the
    # Sigma-Delta (M14s) and the filter's truncation (M14t); the row takes the continuous phase, where the two held
    # frequency errors read M14c's sinc^4 lower
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 2000)
    scale = carrier_scale(b, pj["f_target"])
    rises = {**{f"dco_{k}": _interp_log(b["f_noise"], b["noise"][k], f) * scale for k in DCO_PATHS},
             "sd": sd_sampled(pj, f),
             "trunc": trunc_sampled(run["trunc"][win, ij], pj, f)}
    free = {**rises, "sd": sd_quantization(pj, f), "trunc": held_continuous(rises["trunc"], f)}
    ref = {"ref_buf_dtc": _interp_log(b["f_noise"], b["noise"]["ref_buf_dtc"], f) * scale,
           "tdc": np.interp(f, fq, 2 * lq),
           "lms": seq_spectrum(lms_wander(run["khat"][win, ij], pj, settle), f),
           "dither": seq_spectrum(run["dith_res"][win, ij], f)}
    best = None
    for s in (GAIN_SPREAD[0], 1.0, GAIN_SPREAD[1]):
        j, spec = shaped_jitter(pj, f, loop_gain(pj) * s, free, ref)
        if best is None or j["total"] > best[0]["total"]:
            best = (j, s, spec)
    out["jitter_linear_ps"] = best[0]["total"]
    out["jitter_gain"] = best[1]
    out["jitter_table"] = {k: best[0][k] for k in JITTER_SOURCES}
    # the DCO's paths: their RSS, each one's share of its power, and each one's L(1 MHz) free-running at f_v
    out["jitter_dco_ps"] = math.sqrt(sum(out["jitter_table"][k] ** 2 for k in DCO_JITTER))
    out["dco_share_pct"] = {k: 100 * out["jitter_table"][f"dco_{k}"] ** 2 / max(out["jitter_dco_ps"], 1e-30) ** 2
                            for k in DCO_PATHS}
    out["dco_l1m_dbc_hz"] = {k: 10 * math.log10(float(_interp_log(b["f_noise"], b["noise"][k], np.array([1e6]))[0])
                                                * scale / 2) for k in DCO_PATHS}
    # the same channel in the time domain, every source in it at the nominal gain, against the linear figure at that
    # gain on the lane's quantity, the phase at the rises (M23)
    out["jitter_td_ps"] = lane_jitter_ps(run["psi"][win, ij], f, pj["f_target"])
    out["jitter_fd_nominal_ps"] = shaped_jitter(pj, f, loop_gain(pj), rises, ref)[0]["total"]
    # ---- M23 the linear figure stands only where the lane's error stays inside the TDC and the lane agrees
    out.update(in_loop_error(run["eps"][win, ij], run["n"][win, ij], pj["tv"], pj["tau"]))
    out.update(jitter_verdict(out["jitter_linear_ps"], out["jitter_td_ps"], out["jitter_fd_nominal_ps"],
                              out["sigma_e_ps"], out["tdc_half_window_ps"]))
    out["lms_wander_pct"] = float(np.std(run["khat"][win, ij] / pj["k"] - 1) * 100)
    out["corner"], out["run"] = b["corner"], b["run"]
    if plot:
        plot_phase_noise(f, best[2], pj, best[1], b, plot, label or str(src))
    return out


def plot_phase_noise(f: np.ndarray, spec: dict, p: dict, gain: float, b: dict, png: str, label: str) -> None:
    """L(f) = S_phi/2 of each source at the output, and their sum."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    tot = np.zeros_like(f)
    for k in JITTER_SOURCES:
        ax.semilogx(f, 10 * np.log10(spec[k] / 2 + 1e-30), lw=1, label=JITTER_NAMES[k])
        tot += spec[k]
    ax.semilogx(f, 10 * np.log10(tot / 2), "k", lw=2, label="total")
    ax.set_ylim(-160, max(-70.0, 10 * math.ceil(float(np.max(10 * np.log10(tot / 2))) / 10) + 5))
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise by source, FCW {p['fcw']:.4f} ({p['f_target'] / 1e6:.1f} MHz), loop gain "
                 f"{gain:.2f} x nominal\nmodel on {label} (corner {b['corner']}"
                 + (", typed: its noise a placeholder of the plan's budget)" if b["run"].startswith("typed") else ")"),
                 fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


# ------------------------------------------------------------------------------ step response

def step_response(params: dict, steps: list[tuple[int, float]], cycles: int, khat: float | None = None,
                  settle: int = 0, lms: bool = False, track: bool = False) -> dict:
    """M8 with reference phase steps: the output phase per reference cycle, for the loop bench's model_agreement.

    params: operating_point(blocks, fcw_word) of the channel (the corner's blocks and the FCW the bench runs).
    steps: (cycle, UI) pairs, + = the reference advances by that share of an oscillator period, cumulative
           (loopbench.schedule's convention); cycles count from the first cycle after `settle`.
    cycles: reference cycles returned. khat: K^ as a share of the true K (default 1, K^ exact). settle: cycles
           run in lock before cycle 0, with no step. lms, track: the loop bench runs from the test register in
           ACQUIRE with the LMS off, so both default to off (track=True: TRACK's clip; lms=True: the LMS runs).
    Returns psi_ui (the DCO's phase at each FREF rise, + = leads), psi_ref_ui (the same run with no step),
    response_ui (their difference: the steps' response, free of the quantization that both share), phi_ui,
    fine, otw (the word whose Sigma-Delta code is fine), sd_ui (the Sigma-Delta's own phase, M8j) and
    response_sd_free_ui (the difference of the two runs with each run's own Sigma-Delta phase removed: the
    loop bench's model_agreement); every array of length `cycles`."""
    kr0 = np.array([round(params["kr"] * (khat or 1.0) * 256)], dtype=np.int64)
    st = {settle + int(c): float(u) for c, u in steps}
    n = settle + int(cycles)
    a = run_loop([params], n, kr0, lms=lms, clip=track, ref_steps=st, record=("psi", "phi", "fine", "otw"))
    r = run_loop([params], n, kr0, lms=lms, clip=track, record=("psi", "fine", "otw"))
    sl = slice(settle, n)
    sd_a, sd_r = sd_phase_of(a, params), sd_phase_of(r, params)
    return {"psi_ui": a["psi"][sl, 0], "psi_ref_ui": r["psi"][sl, 0],
            "response_ui": a["psi"][sl, 0] - r["psi"][sl, 0], "phi_ui": a["phi"][sl, 0], "fine": a["fine"][sl, 0],
            "otw": a["otw"][sl, 0], "sd_ui": sd_a[sl],
            "response_sd_free_ui": (a["psi"][:, 0] - sd_a - (r["psi"][:, 0] - sd_r))[sl]}


def sd_phase_of(run: dict, params: dict) -> np.ndarray:
    """M8j the Sigma-Delta's own phase at each FREF rise of a run_loop run (lane 0), in UI: the DCO's gain times the
    code less its word, summed over the intervals before the rise, sum_(j<k) K_DCO (fine_j - OTW_j) T_REF."""
    e = run["fine"][:, 0] - run["otw"][:, 0]
    return np.concatenate([[0.0], np.cumsum(params["kdco"] * e * T_REF)[:-1]])


def linear_step_response(params: dict, ui: float, cycles: int, gain: float | None = None) -> np.ndarray:
    """M7 the linear loop's answer to a reference advance of `ui` at cycle 0: psi = H(z) ui/(1 - z^-1), from H's
    impulse response (an inverse DFT over 4096 cycles, long beside the integrator's tail)."""
    n = max(4096, 2 * int(cycles))
    f = np.fft.rfftfreq(n, T_REF)
    f[0] = 1e-3
    h, _ = closed_loop(params, f, loop_gain(params) if gain is None else gain)
    return ui * np.cumsum(np.fft.irfft(h, n))[: int(cycles)]



# ------------------------------------------------------------------------------ supply and temperature ramp (S1)

SEQ_NAMES = ("HOP_N", "HOP_HI", "HOP_LO", "HOP_ACQ", "HOP_MAX", "HOP_SLIP", "SAT_WIN", "SAT_WIN_N", "RAIL_N", "LOCK_N",
             "ACQ_HOLD", "ACQ_MAX")
DIV_GB_CYCLES = 23                       # H_GB: one 22-cycle division, its result read the cycle after (kr_divider)
DIV_GM_CYCLES = 92                       # H_GM: a 17-step product and two chained 37-cycle divisions, then the result
MUL_F16_CYCLES = 46                      # H_FQ, H_FBQ: a recorded frequency, products of 17 and 28 steps, the result
MUL_OTW_CYCLES = 15                      # H_SETQ: OTW_0, a 14-step product, then the result
GB_MAX = 16383                           # G_b, UQ10.4 (kr_divider's saturation)
H_IDLE, H_F, H_GB0, H_GB, H_SET, H_PRE, H_WAIT, H_GM0, H_GM, H_REB = range(10)   # rtl/sequencer.sv's hop phases
H_FQ, H_FB, H_FBQ, H_SETQ = range(10, 14)                                        # ... and the divider's products


def rtl_seq_params(path: Path | str = PKG) -> dict:
    """The sequencer's counts and thresholds, `localparam ... NAME = value;` in rtl/pll_pkg.sv (none defaults)."""
    text = Path(path).read_text()
    out = {}
    for name in SEQ_NAMES:
        m = re.search(rf"localparam\b[^;=]*\b{name}\s*=\s*([^;/]+);", text)
        if m is None:
            raise ModelError(f"{path}: no localparam {name}")
        v = m.group(1).strip().replace(" ", "")
        lit = re.fullmatch(r"(\d+)?'s?([dhb])([0-9a-fA-F_]+)", v)
        if lit:
            out[name] = int(lit.group(3).replace("_", ""), {"d": 10, "h": 16, "b": 2}[lit.group(2)])
        elif re.fullmatch(r"\d+", v):
            out[name] = int(v)
        else:
            raise ModelError(f"{path}: {name} = {v} is not a literal the model can read")
    return out


def ramp_records(rec_a: np.ndarray, rec_b: np.ndarray, x: float) -> np.ndarray:
    """M19 the DCO's band records along the ramp: f_b(x) = f_b,A + x (f_b,B - f_b,A), for f32 and f224 of every
    band, x = 0 at the start extreme and 1 at the far one (supply and temperature ramped together)."""
    return rec_a + x * (rec_b - rec_a)


def rec_freq16(o: int, n_lo: int, n_hi: int) -> int:
    """M20a a band's recorded frequency at OTW o (UQ8.4), in 1/16 count of 256 cycles:
    F16 = 16 N_lo + floor((o - 512)(N_hi - N_lo) 21845/2^22) (1/192 as 21845/2^22), clamped to 0 .. 2^18 - 1."""
    f = 16 * n_lo + (((o - 512) * (n_hi - n_lo) * 21845) >> 22)
    return min(max(f, 0), (1 << 18) - 1)


def otw0_of(f16: int, n_lo: int, g_b: int) -> int:
    """M20b the sequencer's OTW_0 for a frequency F16 (1/16 count; T16 = floor(4096 FCW) in SELECT, the recorded
    frequency at a hop): OTW_0 = 512 + floor((F16 - 16 N_lo) G_b/4096), clamped to 0 .. 4095."""
    return min(max(512 + (((f16 - 16 * n_lo) * g_b) >> 12), 0), 4095)


def gb_measured(d_otw: int, d_f16: int, f16: int, t16: int, g_rec: int) -> int:
    """M20c a hop's measured G_b: dF = min(floor(|dF16| T16/F16), 2^18 - 1), the bands' recorded step scaled to the
    present frequency; G = min(floor(4096 |dOTW|/dF), 16383) (16383 for dF = 0), kept within floor(g_rec/2) and
    2 g_rec (at most 16383), g_rec the new band's recorded G_b."""
    df = min(abs(d_f16) * t16 // f16, (1 << 18) - 1) if f16 > 0 else (1 << 18) - 1
    g = min(4096 * abs(d_otw) // df, GB_MAX) if df > 0 else GB_MAX
    if g < g_rec >> 1:
        return g_rec >> 1
    if g > 2 * g_rec:
        return min(2 * g_rec, GB_MAX)
    return g


def drift_run(rec_a: np.ndarray, rec_b: np.ndarray, fcw_word: int, cycles: tuple[int, int, int], fig: dict,
              rtl: dict | None = None, seq: dict | None = None) -> dict:
    """M21 one ramp, cycle by cycle: the band search and SELECT on the start extreme's records (M1, M2, M20b), then
    ACQUIRE, TRACK and band tracking with the RTL's rules and arithmetic as built (rtl/sequencer.sv, phase_det.sv,
    loop_filter.sv, sigma_delta.sv, lock_det.sv), the DCO on the records along the ramp (M19, M3).

    cycles = (hold, ramp, end): held at the start extreme, ramped to the far one (x from 0 to 1 linearly), held
    there. fig: the DTC's t0 and step (an ideal line, codes 252..255 at 252), the TDC step tau and the snap's
    lead (its arming boundary before the TDC's centre, s). K^ = K exactly (the DTC does not drift in this run, so
    the LMS is off); the divider is free for the hop's divisions. G_b: the band search's record, rewritten at each
    hop from the measured step (M20c); not scaled between hops, as built.

    Returns per-cycle arrays (x, band, fine, gain, phi in UI, n) and the events: locked_at (first LOCKED), drops
    (LOCKED falling after it), net_slips (whole CKV cycles gained or lost from the first LOCKED to the end, the
    DCO's phase against FCW fR), excursions (the integer part leaving 0 after the first LOCKED: a phase error
    beyond the snap's window, kept by the count), losses (int_slip, sat_lost, rail_end), hops (cycle, band before,
    band after, x, G_b before, record, measured).

    Loss of lock in TRACK (V23): |integer part| >= 2, or SAT_WIN_N of the last SAT_WIN readings of TRACK at n = 0 or
    8 (a hop's ACQUIRE form not counted). A hop's hold (V48): the ACQUIRE form until HOP_ACQ readings in a row with
    |phi| below the lock threshold, or, from HOP_MAX cycles on, until a reading with integer part 0 and n in 1..7;
    the integer rule at |integer part| >= HOP_SLIP meanwhile."""
    rtl = rtl or rtl_params()
    seq = seq or rtl_seq_params()
    hold, ramp, end = (int(c) for c in cycles)
    n_cyc = hold + ramp + end
    lat = int(rtl["LOOP_LATENCY"])
    # ---- M1, M2 at the start extreme: the records the sequencer keeps for the whole run
    rs = band_records(rec_a)
    n_lo, n_hi, g_rec = (rs[k].astype(int).tolist() for k in ("n_lo", "n_hi", "g_b"))
    up_hi = n_lo[31] > n_lo[0]
    band_n, _ = select(fcw_word, rs)
    t16 = int(fcw_word) >> 4
    gb_n = g_rec[band_n]
    otw0_n = otw0_of(t16, n_lo[band_n], gb_n)
    # ---- the loop's constants
    fcw = fcw_word / 65536.0
    f_t, tv = fcw * F_REF, 1.0 / (fcw * F_REF)
    t0, step, tau = float(fig["t0"]), float(fig["step"]), float(fig["tau"])
    lead = float(fig["lead"]) / tv
    alpha, beta_sh, c_off = int(rtl["ALPHA_RST"]), int(rtl["BETA_SH_RST"]), int(rtl["C_OFF_RST"])
    rho = tau / step
    rho_reg = int(round(rho * 256))
    x_lim = rho_reg << 2
    k_true = tv / step
    kr_reg = int(round(k_true * fcw * 256))
    kh, inv = (int(v[0]) for v in khat_of(np.array([kr_reg]), np.array([int(fcw_word)])))
    thr = (3 * rho_reg * inv) >> 17
    g_side = (rho_reg / 256.0) / rho * k_true / (kh / 256.0)      # (rho^/rho)(K/K^) of M5
    frac = int(fcw_word) & 0xFFFF
    dith = dither_sequence(int(rtl["DITH_RST"]), n_cyc).tolist()
    c_center = (t0 + c_off * step) / tv
    a32, a224 = rec_a[:, 0].tolist(), rec_a[:, 1].tolist()
    d32, d224 = (rec_b[:, 0] - rec_a[:, 0]).tolist(), (rec_b[:, 1] - rec_a[:, 1]).tolist()
    hop_n, hop_hi, hop_lo = seq["HOP_N"], seq["HOP_HI"], seq["HOP_LO"]
    hop_acq_n, hop_max, hop_slip, rail_n = seq["HOP_ACQ"], seq["HOP_MAX"], seq["HOP_SLIP"], seq["RAIL_N"]
    sat_win, sat_win_n = seq["SAT_WIN"], seq["SAT_WIN_N"]
    lock_n, acq_hold, acq_max = seq["LOCK_N"], seq["ACQ_HOLD"], seq["ACQ_MAX"]
    # ---- state: pipelines of the band and fine code of each interval, the DCO's phase, the logic's registers
    fine_q = [otw0_n >> 4] * (n_cyc + lat + 1)
    band_q = [band_n] * (n_cyc + lat + 1)
    psi = 0.0
    acq = True                                  # ACQUIRE (else TRACK); the run starts as SELECT leaves it
    acq_form, loaded, int_off = True, False, 0
    hold_q = rail_q = c_q = 0
    win, wcnt = [False] * sat_win, 0            # lock_det's window of saturated readings, a ring, and its count
    win_i = 0
    locked, n_lock = False, 0
    hp, trk, trk_hi = H_IDLE, 0, False
    o_now = f16 = f16b = hb = gnew = hw = ht = t_done = gm_do = gm_df = 0
    sum_q, acc, otw_reg, otw0_q, t_q = 0, 0, otw0_n, otw0_n, 0
    gb_q = a_q = 0                              # G_b and A registered in the filter: set from G_b in use below
    rail_hi_q = rail_lo_q = False
    preload_next = False                        # SELECT's preload after the fault path
    e_prev = 0
    out = {k: np.zeros(n_cyc) for k in ("x", "gain", "phi", "psi")}
    out.update({k: np.zeros(n_cyc, dtype=np.int16) for k in ("band", "fine", "n")})
    ev = {"locked_at": -1, "drops": [], "excursions": [], "losses": [], "hops": [], "ended": n_cyc}
    psi_lock = 0.0
    for k in range(n_cyc):
        x = 0.0 if k < hold else min((k - hold) / ramp, 1.0) if ramp else 1.0
        # ---- M19, M3: the DCO over interval k
        b, fi = band_q[k], fine_q[k]
        f32 = a32[b] + x * d32[b]
        kd = (a224[b] + x * d224[b] - f32) / 192.0
        df = f32 + (fi - 32) * kd - f_t
        # ---- M8b prediction, M8c the phase at FREF_DLY, the snap's edge (integer part), M8d the TDC
        phrf = (k * frac) & 0xFFFF
        y = (4096 - (phrf >> 4)) * (kh >> 2)
        r = (y + (1 << 17)) >> 18
        rem = (y - (r << 18)) >> 10
        d = dith[k]
        code = min(max(r + c_off + d, 0), 255)
        eps = phrf / 65536.0 - 1.0 - c_center + (t0 + min(code, 252) * step) * (1.0 / tv + df) + psi
        j = math.ceil(eps - lead)
        n = min(max(math.floor(4.5 - (eps - j) * tv / tau), 0), 8)
        # ---- M8e the phase detector: ACQUIRE form (integer part, loaded at its first capture) or TRACK's
        if acq_form and not loaded:
            int_off, e = -j, 0
        else:
            e = -j - int_off
        loaded = acq_form
        xs = 256 * d - rem + rho_reg * (n - 4)
        if acq_form:
            phi = e * 4096 + ((xs * inv) >> 17)
        else:
            xs = (-x_lim if e < 0 else x_lim) if e != 0 else min(max(xs, -x_lim), x_lim)
            phi = (xs * inv) >> 17
        # ---- the sequencer on phi_k (the OTW register holds OTW_(k-1))
        otw_i = otw_reg >> 4
        hop_pre, hop_acq = hp in (H_PRE, H_REB), hp in (H_PRE, H_WAIT)
        railed = otw_i in (0, 255)
        rail_end = railed and rail_q == rail_n - 1
        int_slip = abs(e) >= (hop_slip if hop_acq else 2)
        sat = n in (0, 8)
        sat_lost = wcnt >= sat_win_n
        go_acq = go_sel = go_trk = False
        if acq:
            if e == 0 and hold_q == acq_hold - 1:
                go_trk = True
            elif rail_end:
                go_sel = True
            elif c_q == acq_max - 1:
                ev["losses"].append((k, "acq_timeout"))       # a new band search: the run ends here
                ev["ended"] = k
                break
        elif int_slip or sat_lost:
            go_acq = True
        elif rail_end:
            go_sel = True
        stay = not acq and not (go_acq or go_sel)
        # ---- the lock detector: LOCKED after LOCK_N cycles of |phi| below 3 TDC steps; it falls with TRACK
        was = locked
        if not stay:
            n_lock, locked = 0, False
        elif abs(phi) < thr:
            if n_lock == lock_n - 1:
                locked = True
            else:
                n_lock += 1
        else:
            n_lock = 0
        if locked and ev["locked_at"] < 0:
            ev["locked_at"], psi_lock = k, psi
        if was and not locked:
            ev["drops"].append(k)
        if ev["locked_at"] >= 0 and e != 0 and e_prev == 0:
            ev["excursions"].append(k)
        if ev["locked_at"] >= 0 and (go_acq or go_sel):
            ev["losses"].append((k, "int_slip" if int_slip else "sat_lost" if sat_lost else "rail_end"))
        e_prev = e
        # ---- the sequencer's counters
        hold_q = 0 if not acq else hold_q + 1 if e == 0 else 0
        c_q = c_q + 1 if acq and not go_trk else 0
        if not stay or hop_acq:
            win, wcnt, win_i = [False] * sat_win, 0, 0
        else:
            wcnt += int(sat) - int(win[win_i])
            win[win_i], win_i = sat, (win_i + 1) % sat_win
        rail_q = rail_q + 1 if railed and not (go_acq or go_sel or go_trk) else 0
        # ---- band tracking (M20): a hop by one band, the OTW re-based on the records, G_b from the step
        band_now, gb_now = band_n, gb_n
        if not stay:
            hp, trk = H_IDLE, 0
        elif hp == H_IDLE:
            beyond_hi = otw_i >= hop_hi
            beyond = beyond_hi or otw_i < hop_lo
            nbh = band_n + 1 if beyond_hi == up_hi else band_n - 1
            go = beyond and beyond_hi == trk_hi and trk == hop_n - 1 and 0 <= nbh <= 31
            trk = 0 if not beyond else 1 if beyond_hi != trk_hi else min(trk + 1, 511)
            trk_hi = beyond_hi
            if go:
                hp, o_now, hb, trk = H_F, otw_reg, nbh, 0
        elif hp == H_F:
            hp, t_done = H_FQ, k + MUL_F16_CYCLES
        elif hp == H_FQ:
            if k == t_done:
                f16, hp = rec_freq16(o_now, n_lo[band_n], n_hi[band_n]), H_FB
        elif hp == H_FB:
            hp, t_done = (H_IDLE, 0) if n_hi[hb] <= n_lo[hb] else (H_FBQ, k + MUL_F16_CYCLES)
        elif hp == H_FBQ:
            if k == t_done:
                f16b, hp = rec_freq16(o_now, n_lo[hb], n_hi[hb]), H_GB0
        elif hp == H_GB0:
            hp, t_done = (H_IDLE, 0) if n_hi[hb] <= n_lo[hb] else (H_GB, k + DIV_GB_CYCLES)
        elif hp == H_GB:
            if k == t_done:
                gnew, hp = g_rec[hb], H_SET
        elif hp == H_SET:
            hp, t_done = H_SETQ, k + MUL_OTW_CYCLES
        elif hp == H_SETQ:
            if k == t_done:
                otw0_n, hp = otw0_of(f16, n_lo[hb], gnew), H_PRE
                ev["hops"].append({"cycle": k, "from": band_n, "to": hb, "x": x, "gb_before": gb_n,
                                   "gb_record": gnew, "o_now": o_now, "otw0": otw0_n})
                band_n = hb
        elif hp == H_PRE:
            gb_n, hw, ht, hp = gnew, 0, 0, H_WAIT
        elif hp == H_WAIT:
            near = abs(phi) < thr
            if (near and hw == hop_acq_n - 1) or (ht >= hop_max - 1 and e == 0 and not sat):
                hp = H_GM0
            ht = min(ht + 1, 2047)
            hw = hw + 1 if near else 0
        elif hp == H_GM0:
            gm_do, gm_df = abs(otw_reg - o_now), abs(f16b - f16)
            if gm_do != 0 and gm_df != 0 and (f16b > f16) == (otw_reg < o_now):
                hp, t_done = H_GM, k + DIV_GM_CYCLES
            else:
                hp = H_IDLE
        elif hp == H_GM:
            if k == t_done:
                gb_n = gb_measured(gm_do, gm_df, f16, t16, gnew)
                ev["hops"][-1].update({"gb_measured": gb_n, "settled_cycle": k})
                otw0_n, hp = otw_reg, H_REB
        else:
            hp = H_IDLE
        if go_sel:
            # the fault path: SELECT with the neighbour band from the records, then ACQUIRE (taken at once)
            band_n = band_n + 1 if (otw_i == 255) == up_hi else band_n - 1
            if not 0 <= band_n <= 31:
                ev["losses"].append((k, "cal_fail"))          # no neighbour band: CAL_FAIL, the run ends here
                ev["ended"] = k
                break
            gb_n = g_rec[band_n]
            otw0_n = otw0_of(t16, n_lo[band_n], gb_n)
        # ---- M8h the loop filter and Sigma-Delta: OTW_k, the fine code of interval k + L
        pre = hop_pre or preload_next
        phi_u = min(max(phi, -32768), 32767)
        sum_d = min(max(sum_q + phi_u, -(1 << 27)), (1 << 27) - 1)
        if (rail_hi_q and phi_u > 0) or (rail_lo_q and phi_u < 0):
            sum_d = sum_q
        if pre:
            sum_d, otw0_q = 0, otw0_n
        if k == 0:
            gb_q, a_q = gb_now, ((alpha * gb_now) << 2) + ((gb_now << 8) >> beta_sh)
        otw_full = (otw0_q << 8) + ((a_q * phi_u) >> 12) + ((gb_q * t_q) >> 8)
        rail_hi_q, rail_lo_q = otw_full > 0xFFFFF and not pre, otw_full < 0 and not pre
        otw_d = otw0_n << 8 if pre else min(max(otw_full, 0), 0xFFFFF)
        s = acc + (otw_d & 4095)
        fine_q[k + lat] = otw_d >> 12 if pre or otw_d >> 12 == 255 else (otw_d >> 12) + (s >> 12)
        band_q[k + lat] = band_now
        acc = 0 if pre else s & 4095
        t_q = min(max((sum_d << 4) >> beta_sh, -(1 << 19)), (1 << 19) - 1)
        gb_q, a_q = gb_now, ((alpha * gb_now) << 2) + ((gb_now << 8) >> beta_sh)    # from the next rise on
        sum_q, otw_reg = sum_d, otw_d >> 8
        preload_next = go_sel
        # ---- the state and the detector's form for phi_(k+1)
        acq_form = acq or hop_acq
        if go_trk:
            acq = False
        elif go_acq or go_sel:
            acq = True
        # ---- records: M5's loop gain of G_b in use and the band that its OTW drives, at that interval
        xl = 0.0 if k + lat < hold else min((k + lat - hold) / ramp, 1.0) if ramp else 1.0
        kd_l = (a224[band_now] + xl * d224[band_now] - a32[band_now] - xl * d32[band_now]) / 192.0
        out["x"][k], out["band"][k], out["fine"][k], out["n"][k] = x, b, fi, n
        out["gain"][k] = kd_l / F_REF * gb_now / 16.0 * g_side
        out["phi"][k] = phi / 4096.0
        out["psi"][k] = psi
        # ---- M8i the DCO's phase over interval k
        psi += df * T_REF
    out.update(ev)
    out["net_slips"] = int(round(psi - psi_lock)) if ev["locked_at"] >= 0 else 0
    out.update({"band0": int(band_q[0]), "otw0": int(fine_q[0]) << 4, "kh": kh, "thr": thr, "g_side": g_side})
    return out


def drift_figures(rec_cold: np.ndarray, rec_hot: np.ndarray, channels: tuple, cycles: tuple[int, int, int],
                  fig: dict, rtl: dict | None = None) -> dict:
    """M22 the ramp's figures: M21 on each channel, cold to hot and hot to cold. drift_slips counts the whole cycles
    slipped (|net slips|) and LOCKED falling after the first LOCKED, a run not LOCKED before its ramp counting
    one (a run whose SELECT finds no band at its start extreme, CAL_FAIL, too: drift_cal_fail); drift_hops the
    band hops; loop_gain_min and _max M5's gain over every run from its first LOCKED; bw and peaking M7 at each
    run's least and largest gain."""
    rtl = rtl or rtl_params()
    seq = rtl_seq_params()
    hold = int(cycles[0])
    runs, out = [], {"drift_net_slips": 0, "drift_lock_drops": 0, "drift_hops": 0, "drift_excursions": 0,
                     "drift_cal_fail": 0}
    g_all, bws, peaks, phis, sats = [], [], [], [], 0
    for name, a, b in (("cold_hot", rec_cold, rec_hot), ("hot_cold", rec_hot, rec_cold)):
        for word in channels:
            try:
                r = drift_run(a, b, int(word), cycles, fig, rtl, seq)
            except ModelError as e:
                # SELECT at the start extreme finds no band (CAL_FAIL): the run never locks, and counts one
                if "CAL_FAIL" not in str(e):
                    raise
                out["drift_lock_drops"] += 1
                out["drift_cal_fail"] += 1
                runs.append({"way": name, "fcw": word / 65536.0, "cal_fail": str(e)})
                continue
            la, end = r["locked_at"], r["ended"]
            unlocked = not 0 <= la < hold
            win = slice(max(la, 0), end)
            g = r["gain"][win] if end > max(la, 0) else np.array([0.0])
            fcw = word / 65536.0
            tv = 1.0 / (fcw * F_REF)
            k = tv / float(fig["step"])
            codes = np.clip(np.arange(int(k) + 1) + int(rtl["C_OFF_RST"]), 0, 252)
            p = {"alpha": int(rtl["ALPHA_RST"]), "beta_sh": int(rtl["BETA_SH_RST"]),
                 "latency": int(rtl["LOOP_LATENCY"]), "t_sample": float(np.mean(fig["t0"] + codes * fig["step"]))}
            lo, hi = bandwidth(p, float(g.min())), bandwidth(p, float(g.max()))
            bws += [lo[0], hi[0]]
            peaks += [lo[1], hi[1]]
            g_all += [float(g.min()), float(g.max())]
            phis.append(float(np.max(np.abs(r["phi"][win]))) if end > max(la, 0) else float("nan"))
            n = r["n"][win]
            sats += int(np.sum((n == 0) | (n == 8)))
            out["drift_net_slips"] += abs(r["net_slips"])
            out["drift_excursions"] += len(r["excursions"])
            out["drift_lock_drops"] += len(r["drops"]) + int(unlocked)
            out["drift_hops"] += len(r["hops"])
            runs.append({"way": name, "fcw": fcw, "band": r["band0"], "locked_at": la, "hops": r["hops"],
                         "net_slips": r["net_slips"], "excursions": r["excursions"], "drops": r["drops"],
                         "losses": r["losses"], "ended": end,
                         "gain_min": float(g.min()), "gain_max": float(g.max()),
                         "gain_start": float(r["gain"][hold - 1]), "gain_end": float(r["gain"][end - 1]),
                         "gain_first_hop": float(r["gain"][r["hops"][0]["cycle"] - 1] if r["hops"]
                                                 else r["gain"][end - 1]),
                         "phi_max": phis[-1], "bw": (lo[0], hi[0])})
    out["drift_slips"] = out["drift_net_slips"] + out["drift_lock_drops"]
    if not g_all:
        raise ModelError("drift: SELECT found no band in any run (CAL_FAIL at both extremes on every channel)")
    out.update({"loop_gain_min": min(g_all), "loop_gain_max": max(g_all), "bw_min_mhz": min(bws) / 1e6,
                "bw_max_mhz": max(bws) / 1e6, "peaking_db": max(peaks), "drift_phase_max_ui": max(phis),
                "drift_tdc_sat_cycles": sats, "runs": runs})
    return out
