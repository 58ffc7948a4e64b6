# ==============================================================================================================
# plant: the analog's cycle model for the logic bench (DCO, DTC, snap, TDC, edge counter, REF_LOST)
# ==============================================================================================================
"""The analog as the logic sees it, one reference cycle at a time: DCO frequency from the band records, CKV
phase, DTC delay, the snap's edge, the TDC thermometer, the edge count R_V and REF_LOST. The equations and the
timing are in the datasheet's section on the logic bench; each corner's figures are typed below from the
committed runs, or read from a blocks.json (a missing key, a NaN or a wrong length raises PlantError).
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

F_REF = 50e6
T_REF = 1.0 / F_REF
N_BANDS = 32
CNT_MOD = 128                      # 7-bit counter of CKV edges
REF_LOST_EDGES = 256               # CKV edges with no strobe that raise REF_LOST
TDC_STAGES = 8
DTC_LAST = 252                     # codes 252..255 give code 252's delay: there is no tap 64


class PlantError(ValueError):
    """The block figures are missing, not finite or of the wrong length."""


# ---------------------------------------------------------------------------------------------- figures

@dataclass(frozen=True)
class Blocks:
    """One corner's block figures, SI units, with the run that gave them."""
    corner: str
    run: str
    f32_hz: np.ndarray             # (32,) DCO frequency at fine 32, band 0..31
    f224_hz: np.ndarray            # (32,) at fine 224
    dtc_t0_s: float                # FREF_P to FREF_DLY at code 0
    dtc_step_s: float              # Δ
    dtc_inl_s: np.ndarray | None   # (256,) INL at each code, or None
    tdc_step_s: float              # τ
    arm_s: float                   # FREF_DLY to the snap's arming boundary
    tdc_w0_s: float                # FREF_DLY to the CKV edge at which the TDC leaves code 0
    fine_delay_s: float = 2e-9     # CLK_REF rise to the new band and fine code at the DCO

    def __post_init__(self):
        for name in ("f32_hz", "f224_hz"):
            a = np.asarray(getattr(self, name), float)
            if a.shape != (N_BANDS,) or not np.all(np.isfinite(a)) or np.any(a <= 0):
                raise PlantError(f"{self.corner}: {name} must be {N_BANDS} finite positive frequencies")
            object.__setattr__(self, name, a)
        if self.dtc_inl_s is not None:
            a = np.asarray(self.dtc_inl_s, float)
            if a.shape != (256,) or not np.all(np.isfinite(a)):
                raise PlantError(f"{self.corner}: dtc_inl_s must be 256 finite values")
            object.__setattr__(self, "dtc_inl_s", a)
        for name in ("dtc_t0_s", "dtc_step_s", "tdc_step_s", "arm_s", "tdc_w0_s", "fine_delay_s"):
            v = getattr(self, name)
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v >= 0):
                raise PlantError(f"{self.corner}: {name} = {v!r} is not a finite time")
        if self.dtc_step_s <= 0 or self.tdc_step_s <= 0:
            raise PlantError(f"{self.corner}: the DTC and TDC steps must be positive")


def _line(f0_mhz, f255_mhz, fine):
    """The dco bench measures fine 0 and 255; the plant's records are the same line at 32 and 224."""
    f0, f255 = np.asarray(f0_mhz) * 1e6, np.asarray(f255_mhz) * 1e6
    return f0 + (f255 - f0) * fine / 255.0


# dco bench (benches/dco.sp), f_bNN_f000_mhz and f_bNN_f255_mhz of band 0..31, schematic: the design runs of
# commit 8c75735 that README section 3 cites (`signoff sim signoff/pll.toml dco --corner C --samples 0`).
_DCO_RUN = "dco bench, design run of commit 8c75735 at {c} (README section 3), schematic"
_DCO_MHZ = {
    "tt": ([943.571, 878.209, 820.341, 769.877, 724.882, 684.672, 648.668, 616.129, 586.644, 559.775, 535.103,
            512.71, 491.846, 472.807, 455.166, 438.8, 423.469, 409.307, 395.971, 383.25, 371.762, 360.512,
            350.125, 340.446, 330.995, 322.297, 314.091, 306.089, 298.789, 291.471, 284.634, 278.388],
           [1096.98, 1025.07, 961.287, 904.385, 853.548, 807.856, 766.678, 729.167, 694.874, 663.929, 635.534,
            608.962, 584.84, 562.218, 541.273, 521.884, 503.722, 487.048, 471.003, 456.088, 442.022, 428.833,
            416.535, 404.646, 393.525, 382.946, 372.848, 363.396, 354.33, 345.764, 337.632, 329.715]),
    "slow": ([932.293, 861.75, 800.312, 746.424, 698.841, 656.567, 618.884, 585.195, 554.793, 527.323, 502.287,
              479.496, 458.605, 439.327, 421.702, 405.509, 390.323, 376.221, 363.336, 351.083, 339.631, 328.919,
              318.844, 309.378, 300.393, 292.106, 284.078, 276.46, 269.341, 262.565, 256.046, 249.92],
             [1029.6, 956.728, 891.619, 833.987, 782.823, 737.285, 696.479, 659.59, 626.423, 596.295, 568.617,
              543.469, 520.392, 499.124, 479.417, 461.478, 444.441, 428.695, 413.969, 400.23, 387.342, 375.263,
              363.85, 353.1, 343.039, 333.417, 324.43, 315.887, 307.73, 299.949, 292.572, 285.639]),
    "fast": ([1220.4, 1147.5, 1083.12, 1024.81, 972.604, 925.44, 882.174, 842.596, 806.657, 773.553, 743.105,
              714.816, 688.688, 663.915, 641.437, 619.844, 600.203, 581.556, 563.652, 547.677, 532.011, 517.291,
              503.284, 490.06, 477.612, 465.855, 454.633, 444.037, 433.874, 424.12, 414.478, 405.451],
             [1425.06, 1345.09, 1272.79, 1207.52, 1148.22, 1094.19, 1044.64, 999.417, 957.664, 919.155, 883.445,
              850.488, 819.497, 790.684, 763.661, 738.408, 715.225, 693.058, 672.083, 652.511, 633.519, 616.269,
              599.169, 583.512, 568.742, 554.694, 540.438, 527.827, 515.411, 503.358, 492.239, 481.439]),
}
# dtc bench (benches/dtc.sp) plain runs, runs/dtc-redesign.txt: r3-tt, r4-slow8, r3-fast (t_dtc0_ns, step_ps).
_DTC = {"tt": (0.702e-9, 19.735e-12, "r3-tt"), "slow": (0.925e-9, 24.676e-12, "r4-slow8"),
        "fast": (0.522e-9, 15.864e-12, "r3-fast")}
# tdc_tb (benches/tdc_tb.sp) step at each corner, doc/notes/tdc-stage-step.md section 2.
_TDC = {"tt": 29.1e-12, "slow": 37.0e-12, "fast": 23.1e-12}
# snap_tb and tdc_tb at tt, doc/notes/snap-arming-margin.md: the TDC's code-4 centre 384 ps after FREF_DLY, the
# arming boundary between 99 and 168 ps (taken at 134 ps). slow and fast: no recorded figure, so the tt
# figures are scaled by the corner's TDC step (both are a few gate delays): an assumption of the plant.
_SNAP_TT = (134e-12, 384e-12)


def _snap(corner, tau):
    arm, centre = (x * _TDC[corner] / _TDC["tt"] for x in _SNAP_TT)
    return arm, centre - 4 * tau


def corner_blocks(corner: str) -> Blocks:
    """The typed figures of tt, slow or fast."""
    if corner not in _DCO_MHZ:
        raise PlantError(f"no block figures for corner {corner!r} (tt, slow, fast)")
    f0, f255 = _DCO_MHZ[corner]
    t0, step, dtc_run = _DTC[corner]
    tau = _TDC[corner]
    arm, w0 = _snap(corner, tau)
    run = (_DCO_RUN.format(c=corner) + f"; dtc bench {dtc_run} (runs/dtc-redesign.txt); "
           "tdc_tb (doc/notes/tdc-stage-step.md); snap at tt (doc/notes/snap-arming-margin.md)"
           + ("" if corner == "tt" else ", scaled by the TDC step"))
    return Blocks(corner, run, _line(f0, f255, 32), _line(f0, f255, 224), t0, step, None, tau, arm, w0)


def _need(d, key, where):
    if not isinstance(d, dict) or key not in d:
        raise PlantError(f"blocks.json: {where}{key} is missing")
    return d[key]


def _finite(values, where, n=None):
    try:
        a = np.asarray(values, float)
    except (TypeError, ValueError) as exc:
        raise PlantError(f"blocks.json: {where} is not numeric") from exc
    if a.ndim != 1 or (n is not None and a.size != n) or not np.all(np.isfinite(a)):
        raise PlantError(f"blocks.json: {where} must be {n or 'a list of'} finite numbers")
    return a


def blocks_from_json(path: str | Path) -> Blocks:
    """The DCO, DTC and TDC figures from a blocks.json; the snap's from the typed set of its corner."""
    d = json.loads(Path(path).read_text())
    corner = _need(d, "corner", "")
    run = _need(d, "run", "")
    bands = _need(_need(d, "dco", ""), "bands", "dco.")
    if not isinstance(bands, list) or sorted(b.get("band", -1) for b in bands) != list(range(N_BANDS)):
        raise PlantError(f"blocks.json: dco.bands must hold every band 0..{N_BANDS - 1} once")
    bands = sorted(bands, key=lambda b: b["band"])
    f32 = _finite([_need(b, "f32_hz", f"dco.bands[{b['band']}].") for b in bands], "dco f32_hz", N_BANDS)
    f224 = _finite([_need(b, "f224_hz", f"dco.bands[{b['band']}].") for b in bands], "dco f224_hz", N_BANDS)
    dtc = _need(d, "dtc", "")
    codes = _finite(_need(dtc, "codes", "dtc."), "dtc.codes")
    delay = _finite(_need(dtc, "delay_s", "dtc."), "dtc.delay_s", codes.size)
    if codes.size < 2 or 0 not in codes or np.any(np.diff(np.unique(codes)) <= 0) or codes.min() < 0:
        raise PlantError("blocks.json: dtc.codes must hold code 0 and at least two codes")
    order = np.argsort(codes)
    codes, delay = codes[order], delay[order]
    step, t0 = np.polyfit(codes, delay, 1)
    inl_at = delay - (t0 + step * codes)
    t0 = float(delay[0])
    inl = np.interp(np.minimum(np.arange(256), DTC_LAST), codes, inl_at - inl_at[0])  # held past the last code
    tdc = _need(d, "tdc", "")
    tau = float(_finite([_need(tdc, "step_s", "tdc.")], "tdc.step_s", 1)[0])
    if _need(tdc, "stages", "tdc.") != TDC_STAGES:
        raise PlantError(f"blocks.json: tdc.stages must be {TDC_STAGES}")
    if corner not in _TDC:
        raise PlantError(f"blocks.json: corner {corner!r} has no snap figures (tt, slow, fast)")
    arm, w0 = _snap(corner, tau)
    return Blocks(corner, f"{run}; snap: the typed figures of {corner}", f32, f224, t0, float(step), inl, tau, arm,
                  w0)


# ---------------------------------------------------------------------------------------------- one cycle

@dataclass(frozen=True)
class Sample:
    """What the analog gives the logic for reference cycle k (captured at rise k+1)."""
    k: int
    edge: int          # absolute index m of the CKV edge that CKG passed
    residue_s: float   # t_edge - t_dly
    n: int             # TDC count 0..8
    tdc_q: int         # thermometer, n ones from bit 0
    cnt: int           # R_V = (m + c0) mod 128
    f_hz: float        # DCO frequency after the code change


class Plant:
    """The analog's state across reference cycles: the CKV phase, the counter's offset, the DTC's gain."""

    def __init__(self, blocks: Blocks, phase0: float = 0.0, cnt_offset: int = 0, drift_per_s: float = 0.0):
        self.b = blocks
        self.m0 = 0                    # CKV phase at the present reference rise: m0 + frac cycles
        self.frac = float(phase0) % 1.0
        self.cnt_offset = int(cnt_offset) % CNT_MOD
        self.drift_per_s = float(drift_per_s)
        self.dtc_gain = 1.0            # g: the DTC's step and INL scale (the S3 drift)
        self.dco_scale = 1.0           # s: the DCO's frequency scale (supply and temperature), drifting
        self.cycles = 0
        self.band, self.fine = 16, 128
        self.last_edge = None

    # ---- the blocks
    def dco_hz(self, band: int, fine: int, scaled: bool = True) -> float:
        b = self.b
        f = b.f32_hz[band] + (fine - 32) * (b.f224_hz[band] - b.f32_hz[band]) / 192.0
        return float(f) * (self.dco_scale if scaled else 1.0)

    def dtc_delay_s(self, code: int) -> float:
        c = min(int(code), DTC_LAST)
        inl = 0.0 if self.b.dtc_inl_s is None else float(self.b.dtc_inl_s[c])
        return self.b.dtc_t0_s + (c * self.b.dtc_step_s + inl) * self.dtc_gain

    def tdc(self, residue_s: float) -> tuple[int, int]:
        n = math.floor((residue_s - self.b.tdc_w0_s) / self.b.tdc_step_s)
        n = min(max(n, 0), TDC_STAGES)
        return n, (1 << n) - 1

    def k_r(self) -> float:
        """K_R = T_R/Δ: the DTC steps in one reference period (what DTC_CAL and LMS estimate)."""
        return T_REF / (self.b.dtc_step_s * self.dtc_gain)

    def k(self, f_hz: float | None = None) -> float:
        """K = Tv/Δ at the DCO's present frequency."""
        return 1.0 / ((f_hz or self.dco_hz(self.band, self.fine)) * self.b.dtc_step_s * self.dtc_gain)

    # ---- the phase: piecewise constant frequency, the old one until fine_delay after the rise
    def _phase(self, t, f_old, f_new):
        td = self.b.fine_delay_s
        return f_old * min(t, td) + f_new * max(t - td, 0.0)

    def _time(self, cycles, f_old, f_new):
        td = self.b.fine_delay_s
        return cycles / f_old if cycles <= f_old * td else td + (cycles - f_old * td) / f_new

    def cycle(self, code: int, band: int, fine: int) -> Sample:
        """Reference cycle k: DTC code D_k (latched before the rise), band and fine as set after rise k."""
        f_old = self.dco_hz(self.band, self.fine)
        self.band, self.fine = int(band), int(fine)
        f_new = self.dco_hz(self.band, self.fine)
        t_dly = self.dtc_delay_s(code)
        armed = self._phase(t_dly + self.b.arm_s, f_old, f_new)   # cycles past m0 + frac, from the rise
        ahead = math.floor(self.frac + armed) + 1                 # the edge m0 + ahead passes CKG
        t_edge = self._time(ahead - self.frac, f_old, f_new)
        r = t_edge - t_dly
        n, q = self.tdc(r)
        edge = self.m0 + ahead
        s = Sample(self.cycles, edge, r, n, q, (edge + self.cnt_offset) % CNT_MOD, f_new)
        self.last_edge = edge
        self.advance(T_REF, f_old, f_new)
        return s

    def advance(self, t: float, f_old: float | None = None, f_new: float | None = None):
        """Run the DCO on for t seconds from this reference rise (T_R: to the next one)."""
        f_old = self.dco_hz(self.band, self.fine) if f_old is None else f_old
        f_new = f_old if f_new is None else f_new
        x = self.frac + self._phase(t, f_old, f_new)
        whole = math.floor(x)
        self.m0 += whole
        self.frac = x - whole
        self.cycles += 1
        self.dco_scale += self.drift_per_s * t

    def step_phase(self, ui: float):
        """A CKV phase step of ui periods (positive: CKV later)."""
        x = self.frac - ui
        whole = math.floor(x)
        self.m0 += whole
        self.frac = x - whole

    def ref_lost_delay_s(self) -> float:
        """From the reference rise after the last strobe to REF_LOST: the 256th CKV edge after the strobe's."""
        f = self.dco_hz(self.band, self.fine)
        return (self.last_edge + REF_LOST_EDGES - (self.m0 + self.frac)) / f


def plant_for(corner: str | None = None, blocks_json: str | Path | None = None, **kw) -> Plant:
    """A plant from a blocks.json if one is given, else from the corner's typed figures."""
    return Plant(blocks_from_json(blocks_json) if blocks_json else corner_blocks(corner or "tt"), **kw)


__all__ = ["Blocks", "Plant", "PlantError", "Sample", "blocks_from_json", "corner_blocks", "plant_for",
           "replace", "F_REF", "T_REF", "CNT_MOD", "TDC_STAGES"]
