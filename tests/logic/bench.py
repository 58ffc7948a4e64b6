# =====================================================================================================
# bench: pll_top (APB3 registers and all the logic) in a loop with the analog's cycle model, one
# reference cycle a CLK_REF period; the checks that the cases record and the results file
# =====================================================================================================
"""Each CLK_REF period is one reference cycle: the plant's sample of cycle k-1 is presented before rise k,
and after rise k the plant runs cycle k on the DTC code read after rise k-1 and the band and fine code read
after rise k (the datasheet's section on the logic bench). Every captured count and thermometer is checked
against the plant's (R2). Limits are counts of cycles; random draws come from fixed seeds.
"""

from __future__ import annotations

import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from maaedgepredictclock import plant as P

ROOT = Path(__file__).resolve().parents[2]
HALF_NS = 10                            # CLK_REF half period, 50 MHz

# ---- register map of rtl/pll_regs.sv (byte addresses)
A_CTRL, A_FCW, A_GAIN, A_DITH, A_COFF, A_RHO, A_TEST = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
A_TKR, A_TK, A_TGB, A_STAT, A_CODES, A_KR, A_KHAT, A_GB = 0x1C, 0x20, 0x24, 0x28, 0x2C, 0x30, 0x34, 0x38
ST = {"RESET": 0, "WAIT_BIAS": 1, "BAND_SEARCH": 2, "SELECT": 3, "DTC_CAL": 4, "ACQUIRE": 5, "TRACK": 6,
      "CAL_FAIL": 7}


def pkg_param(name: str) -> int:
    """A localparam of the pll_pkg.sv under test by name (`localparam ... NAME = value;`)."""
    text = (Path(os.environ.get("LOGIC_RTL") or ROOT / "rtl") / "pll_pkg.sv").read_text()
    m = re.search(rf"localparam\b[^;=]*\b{name}\s*=\s*(?:\d+'[sS]?[dD])?(\d+)\s*;", text)
    if not m:
        raise KeyError(f"rtl/pll_pkg.sv has no localparam {name}")
    return int(m.group(1))


def fcw_word(fcw: float) -> int:
    return int(round(fcw * 65536))


# ---------------------------------------------------------------------------------------------- results

@dataclass
class Case:
    """One named case: its planned checks, each result with its figure."""
    name: str
    planned: list[str]
    results: dict = field(default_factory=dict)
    note: str = ""

    def check(self, name: str, ok: bool, figure: str):
        self.results[name] = (bool(ok), figure)
        cocotb.log.info("%s.%s: %s (%s)", self.name, name, "pass" if ok else "MISS", figure)

    def save(self):
        out = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
        rec = {"case": self.name, "planned": self.planned, "note": self.note,
               "results": {k: {"ok": v[0], "figure": v[1]} for k, v in self.results.items()}}
        with out.open("a") as f:
            f.write(json.dumps(rec) + "\n")


# ---------------------------------------------------------------------------------------------- the loop

class Bench:
    """The DUT, its plant and the per-cycle bookkeeping."""

    def __init__(self, dut):
        self.dut = dut
        self.plant: P.Plant | None = None
        self.cycles = 0
        self.sample: P.Sample | None = None     # cycle k-1, presented before rise k
        self.d_next = 0                          # D of the next cycle, read after the last rise
        self.history: list = []                  # (state, band, fine, sample, locked, D) of each cycle
        self.keep_history = False
        self.r2_checked = 0
        self.r2_errors = 0
        self.r2_first = ""
        self.trace: list = []                    # (cycle, state) at each change of state
        self.locked_trace: list = []             # (cycle, locked) at each change of LOCKED
        self.clk_unlocked = 0                    # cycles with CLKOUT enabled while LOCKED is low
        self.allow_oen = False                   # the test register's TEST_OEN is set
        self.dump = [] if os.environ.get("LOGIC_DUMP") else None   # every cycle's words, for diagnosis
        self.t_rise = Timer(1, unit="ns")
        self.t_high = Timer(HALF_NS - 1, unit="ns")
        self.t_low = Timer(HALF_NS, unit="ns")
        self.pd = None
        try:                                     # capture registers of phase_det (for the R2 check)
            self.pd = (dut.u_ctrl.u_pd.c3_q, dut.u_ctrl.u_pd.q3_q)
        except AttributeError:
            self.pd = None

    # ---- pins
    def get(self, name: str) -> int:
        return int(getattr(self.dut, name).value)

    @property
    def state(self) -> int:
        return self.get("state")

    @property
    def locked(self) -> int:
        return self.get("locked")

    # ---- reset with a new plant
    async def reset(self, plant: P.Plant, cycles: int = 4):
        d = self.dut
        self.plant = plant
        d.clk.value = 0
        d.rst_n.value = 0
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0
        d.tdc_q.value = 0
        d.cnt.value = 0
        d.ref_lost.value = 0
        self.trace, self.locked_trace, self.history = [], [], []
        self.clk_unlocked = 0
        self.allow_oen = False
        self.cycles = 0
        if self.dump is not None:
            self.dump = []
        await Timer(5, unit="ns")
        self.d_next = self.get("dtc_code")
        self.sample = None
        for _ in range(cycles):
            await self.cycle()
        d.rst_n.value = 1
        await Timer(1, unit="ns")

    # ---- one reference cycle
    async def cycle(self):
        d, pl = self.dut, self.plant
        s = self.sample
        if s is not None:
            d.tdc_q.value = s.tdc_q
            d.cnt.value = s.cnt
        d.clk.value = 1
        await self.t_rise
        if s is not None and self.pd is not None and self.get("rst_n"):
            self.r2_checked += 1
            c3, q3 = int(self.pd[0].value), int(self.pd[1].value)
            if c3 != s.cnt or q3 != s.tdc_q:
                self.r2_errors += 1
                if not self.r2_first:
                    self.r2_first = f"cycle {s.k}: captured R_V {c3}, tdc {q3:#04x}; plant edge {s.edge} " \
                                    f"(R_V {s.cnt}), tdc {s.tdc_q:#04x}"
        d_k = self.d_next
        self.d_next = self.get("dtc_code")
        band, fine = self.get("band"), self.get("fine")
        st, lk, oen = self.get("state"), self.get("locked"), self.get("clkout_en")
        if not self.trace or self.trace[-1][1] != st:
            self.trace.append((self.cycles, st))
        if not self.locked_trace or self.locked_trace[-1][1] != lk:
            self.locked_trace.append((self.cycles, lk))
        if oen and not lk and not self.allow_oen:
            self.clk_unlocked += 1
        self.sample = pl.cycle(d_k, band, fine)
        if self.keep_history:
            self.history.append((st, band, fine, self.sample, lk, d_k))
        if self.dump is not None:
            self.dump.append((self.cycles, st, band, fine, d_k, self.sample.n, self.sample.edge,
                              self.sample.residue_s, lk, int(self.dut.kr.value), int(self.dut.u_ctrl.phi.value),
                              int(self.dut.otw.value)))
        self.cycles += 1
        await self.t_high
        d.clk.value = 0
        await self.t_low

    async def run(self, n: int, until=None) -> int:
        """Up to n cycles; stop after the first cycle where until(self) holds. Returns the cycles run."""
        for i in range(n):
            await self.cycle()
            if until is not None and until(self):
                return i + 1
        return n

    # ---- APB3 (zero wait states: PREADY is 1)
    async def apb_write(self, addr: int, data: int) -> int:
        d = self.dut
        d.psel.value, d.penable.value, d.pwrite.value = 1, 0, 1
        d.paddr.value, d.pwdata.value = addr, data & 0xFFFFFFFF
        await self.cycle()
        d.penable.value = 1
        await Timer(1, unit="ps")
        err = self.get("pslverr")
        await self.cycle()
        d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0
        return err

    async def apb_read(self, addr: int) -> int:
        d = self.dut
        d.psel.value, d.penable.value, d.pwrite.value = 1, 0, 0
        d.paddr.value = addr
        await self.cycle()
        d.penable.value = 1
        await Timer(1, unit="ps")
        data = self.get("prdata")
        await self.cycle()
        d.psel.value, d.penable.value = 0, 0
        return data

    # ---- the reference stops and returns
    async def stop_reference(self) -> float:
        """CLK_REF stops low after the last cycle; REF_LOST rises when the counter has seen 256 CKV edges with
        no strobe. Returns the time from the rise that did not come to REF_LOST, in seconds."""
        t = round(self.plant.ref_lost_delay_s() * 1e12) * 1e-12   # from now, the rise that does not come
        await Timer(round(t * 1e12), unit="ps")
        self.dut.ref_lost.value = 1
        return t

    # ---- the logic's words through the registers
    async def k_words(self) -> tuple[float, float, int]:
        """K^_R (UQ12.8), K^ (UQ8.8) and inv_k, read over APB."""
        kr = await self.apb_read(A_KR)
        kh = await self.apb_read(A_KHAT)
        return (kr & 0xFFFFF) / 256.0, (kh & 0xFFFF) / 256.0, kh >> 16


# ---------------------------------------------------------------------------------------------- helpers

def expected_band(plant: P.Plant, fcw: float) -> tuple[int | None, list]:
    """SELECT by the plan: counts N_lo, N_hi of each band over 256 cycles, the band whose range holds
    T = FCW·256 nearest its middle."""
    t = fcw * 256
    best, rec = None, []
    for b in range(P.N_BANDS):
        lo = plant.dco_hz(b, 32, False) * 256 / P.F_REF
        hi = plant.dco_hz(b, 224, False) * 256 / P.F_REF
        rec.append((lo, hi))
        if lo <= t <= hi:
            dist = abs(t - (lo + hi) / 2)
            if best is None or dist < best[0]:
                best = (dist, b)
    return (best[1] if best else None), rec


def test_words(plant: P.Plant, fcw: float, band: int, kr_scale: float = 1.0) -> dict:
    """The test register's values for a channel: band, OTW_0 at the target, K^_R (times kr_scale), K^,
    inv_k and G_b, as the band search, SELECT and the divider would give them."""
    f_t = fcw * P.F_REF
    lo, hi = plant.dco_hz(band, 32, False), plant.dco_hz(band, 224, False)
    otw0 = 32 + (f_t - lo) / ((hi - lo) / 192.0)
    otw16 = max(0, min(4095, int(math.floor(otw0 * 16))))
    kr = plant.k_r() * kr_scale
    kr_w = int(round(kr * 256))
    k_w = int(round(kr / fcw * 256))
    inv_k = int(round(2 ** 21 / (k_w / 256.0)))
    g_b = int(math.floor(786432 * P.F_REF / ((hi - lo) * 256)))     # UQ8.4 of fR/K_DCO = 49152/(N_hi - N_lo)
    return {"band": band, "fine": otw16 >> 4, "frac": otw16 & 15, "kr": kr_w, "k": k_w, "inv_k": inv_k,
            "g_b": min(g_b, 4095)}


async def start_test_mode(bench: Bench, plant: P.Plant, fcw: float, band: int, kr_scale=1.0, lms=True,
                          hold=False, oen=False, dither=None, coff=None, rho=None):
    """Reset, write the registers, then RESTART: the test mode leads from RESET straight to ACQUIRE."""
    await bench.reset(plant)
    bench.allow_oen = oen
    w = test_words(plant, fcw, band, kr_scale)
    await bench.apb_write(A_FCW, fcw_word(fcw))
    if dither is not None:
        await bench.apb_write(A_DITH, dither)
    if coff is not None:
        await bench.apb_write(A_COFF, coff & 0xFF)
    if rho is not None:
        await bench.apb_write(A_RHO, rho)
    await bench.apb_write(A_TKR, w["kr"])
    await bench.apb_write(A_TK, (w["inv_k"] << 16) | w["k"])
    await bench.apb_write(A_TGB, w["g_b"])
    await bench.apb_write(A_TEST, 1 | (oen << 1) | (hold << 2) | (lms << 3) | (w["band"] << 4)
                          | (w["fine"] << 9) | (w["frac"] << 17))
    await bench.apb_write(A_CTRL, 1)
    return w
