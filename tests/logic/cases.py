# =====================================================================================================
# cases: the logic bench's named cases, each with its own checks (run by maaedgepredictclock.logicbench)
# =====================================================================================================
from __future__ import annotations

import functools
import os

import cocotb
import numpy as np
from cocotb.handle import Force, Release
from cocotb.triggers import Timer

from bench import (A_FCW, A_KR, A_STAT, ST, Bench, Case, expected_band, fcw_word, pkg_param,
                   start_test_mode)
from maaedgepredictclock import plant as P

# ---- every case and its planned checks (the runner counts a case that does not finish as all failed)
PLAN = {
    "cold_start_tt": ["select_band", "k_cal", "locked", "k_hat", "clkout_gated", "edges_1024", "tdc_in_range",
                      "k_tracked"],
    "cold_start_slow": ["select_band", "k_cal", "locked", "k_hat", "clkout_gated", "edges_1024", "tdc_in_range",
                        "k_tracked"],
    "cold_start_fast": ["select_band", "k_cal", "locked", "k_hat", "clkout_gated", "edges_1024", "tdc_in_range",
                        "k_tracked"],
    "dtc_step_spread": ["locked_30ps", "k_30ps", "locked_11ps", "k_11ps"],
    "lms_plus30": ["track", "k_within_3pct", "locked"],
    "lms_minus30": ["track", "k_within_3pct", "locked"],
    "acquire_offsets_64": ["first_lock", "all_locked", "no_search"],
    "dtc_cal_integer_channels": ["k_10", "k_10p2m16", "k_12p37"],
    "dtc_drift_held": ["locked", "kr_before", "kr_follows", "lock_kept"],
    "ref_stop": ["locked_before", "locked_falls", "ref_lost_set", "clkout_gated", "held_while_stopped",
                 "restart_sequence", "ref_lost_seen"],
    "no_band": ["cal_fail_state", "status", "clkout_gated", "fine_parked"],
    "fcw_write_locked": ["first_lock", "through_acquire", "no_search", "relocked", "k_hat_new", "edges_1024"],
    "loop_latency": ["latency"],
    "band_rail": ["first_lock", "band_moved", "no_search", "relocked"],
    "band_hop_slower": ["first_lock", "hopped", "locked_kept", "no_slip", "fine_off_rails"],
    "band_hop_faster": ["first_lock", "hopped", "locked_kept", "no_slip", "fine_off_rails"],
    "k_far_off": ["first_lock", "k_far", "locked_falls", "clkout_gated"],
    "captured_counts": ["r2"],
}
R2 = {"checked": 0, "errors": 0, "first": "", "cases": 0}   # over every case run before captured_counts
COLD_LIMIT = 30000                                          # cycles from reset to LOCKED, cold start
TRACK_LIMIT = 3000                                          # cycles from an ACQUIRE entry to LOCKED
TRACKED = 16384                                             # cycles of TRACK after the lock checks


def case(fn):
    """A cocotb test that records its checks in a Case and saves them, whatever happens in it."""
    name = fn.__name__

    @functools.wraps(fn)
    async def run(dut):
        c = Case(name, PLAN[name])
        b = Bench(dut)
        b.keep_history = True
        try:
            await fn(b, c)
        except Exception as exc:
            c.note = f"stopped: {type(exc).__name__}: {exc}"
            raise
        finally:
            R2["checked"] += b.r2_checked
            R2["errors"] += b.r2_errors
            R2["cases"] += 1
            if b.r2_first and not R2["first"]:
                R2["first"] = f"{name}: {b.r2_first}"
            if b.pd is None:
                R2["first"] = R2["first"] or f"{name}: phase_det's capture registers not found"
                R2["errors"] += 1
            c.save()
            if b.dump:
                np.save(os.path.join(os.environ["LOGIC_DUMP"], f"{name}.npy"), np.array(b.dump, dtype=float))
    return cocotb.test(run)


# ---------------------------------------------------------------------------------------------- helpers

def rng_for(name: str) -> np.random.Generator:
    return np.random.default_rng(sum(map(ord, name)))       # a fixed seed for each case


BLOCKS = dict(x.split("=", 1) for x in os.environ.get("LOGIC_BLOCKS", "").split(",") if x)


def corner_figures(corner: str) -> P.Blocks:
    return P.blocks_from_json(BLOCKS[corner]) if corner in BLOCKS else P.corner_blocks(corner)


def new_plant(corner: str, rng, **kw) -> P.Plant:
    """The corner's plant (from a blocks.json when the runner was given one), at a random phase and count."""
    return P.plant_for(corner, blocks_json=BLOCKS.get(corner), phase0=float(rng.random()),
                       cnt_offset=int(rng.integers(0, 128)), **kw)


def entered(b: Bench, state: str, after: int = 0):
    """The first cycle at or after `after` at which the state was entered, or None."""
    return next((cyc for cyc, st in b.trace if st == ST[state] and cyc >= after), None)


def band_in(b: Bench, state: str):
    """The band output during the first cycle of a state."""
    return next((h[1] for h in b.history if h[0] == ST[state]), None)


def lock_checks(b: Bench, c: Case, fcw: float, cycles: int = 1024):
    """Over the last `cycles` cycles: the CKV edges counted against FCW·cycles, every TDC reading inside 1..7."""
    h = [x[3] for x in b.history[-(cycles + 1):]]
    edges = h[-1].edge - h[0].edge
    want = fcw * (len(h) - 1)
    c.check("edges_1024", abs(edges - want) <= 1.0,
            f"{edges} CKV edges in {len(h) - 1} cycles, FCW·cycles = {want:.2f}")
    ns = [s.n for s in h[1:]]
    out = sum(1 for n in ns if n in (0, 8))
    c.check("tdc_in_range", out == 0, f"{out} of {len(ns)} TDC readings at 0 or 8, n {min(ns)}..{max(ns)}")


async def cold_start(b: Bench, plant: P.Plant, fcw: float, limit: int = COLD_LIMIT) -> int | None:
    """Reset, write the FCW (in WAIT_BIAS) and run the whole sequence until LOCKED: the cycle or None."""
    await b.reset(plant)
    await b.apb_write(A_FCW, fcw_word(fcw))
    await b.run(limit, until=lambda x: x.locked == 1)
    return b.cycles if b.locked else None


async def first_lock(b: Bench, c: Case, plant, fcw: float) -> bool:
    """A cold start at fcw, checked as "first_lock" within COLD_LIMIT cycles; False when LOCKED never rose."""
    t_lock = await cold_start(b, plant, fcw)
    c.check("first_lock", t_lock is not None, f"LOCKED at cycle {t_lock} (limit {COLD_LIMIT})")
    return t_lock is not None


def k_err(k_hat: float, k_true: float) -> float:
    return k_hat / k_true - 1.0


# ---------------------------------------------------------------------------------------------- cold start

async def cold_case(b: Bench, c: Case, corner: str, fcw: float):
    plant = new_plant(corner, rng_for(c.name))
    want_band, rec = expected_band(plant, fcw)
    t_lock = await cold_start(b, plant, fcw)
    got = band_in(b, "DTC_CAL")
    fig = f"band {got}, the plan's band {want_band}"
    if want_band is not None:
        lo, hi = rec[want_band]
        fig += f" (N_lo {lo:.1f}, N_hi {hi:.1f}, T {fcw * 256:.1f})"
    c.check("select_band", got is not None and got == want_band, fig)
    k_true_r = plant.k_r()
    c.check("locked", t_lock is not None,
            f"LOCKED at cycle {t_lock} (limit {COLD_LIMIT}); states {[(cy, s) for cy, s in b.trace][:12]}")
    kr, kh, inv = await b.k_words()
    c.check("k_cal", abs(k_err(kr, k_true_r)) <= 0.03,
            f"K^_R {kr:.2f} at LOCKED against K_R {k_true_r:.2f}: {100 * k_err(kr, k_true_r):+.2f} % (limit 3 %)")
    k_true = k_true_r / fcw
    c.check("k_hat", abs(k_err(kh, k_true)) <= 0.03,
            f"K^ {kh:.3f} against K {k_true:.3f}: {100 * k_err(kh, k_true):+.2f} %; inv_k {inv} "
            f"(2^21/K^ = {2 ** 21 / kh if kh else 0:.0f})")
    on_after = all(h[4] for h in b.history[-1:]) and b.get("clkout_en") == 1
    c.check("clkout_gated", b.clk_unlocked == 0 and t_lock is not None and on_after,
            f"{b.clk_unlocked} cycles with CLKOUT on and LOCKED low; CLKOUT {b.get('clkout_en')} once locked")
    await b.run(1100)
    lock_checks(b, c, fcw)
    await b.run(TRACKED)                                      # the running LMS holds K^ in lock
    kr = int(b.dut.kr.value) / 256.0
    c.check("k_tracked", abs(k_err(kr, k_true_r)) <= 0.03 and b.locked == 1,
            f"K^_R {kr:.2f} against {k_true_r:.2f} ({100 * k_err(kr, k_true_r):+.2f} %, limit 3 %) and LOCKED "
            f"{b.locked}, {TRACKED + 1100} cycles after LOCKED")


@case
async def cold_start_tt(b, c):
    await cold_case(b, c, "tt", 12.37)


@case
async def cold_start_slow(b, c):
    await cold_case(b, c, "slow", 17.99)


@case
async def cold_start_fast(b, c):
    await cold_case(b, c, "fast", 9.3)


@case
async def dtc_step_spread(b: Bench, c: Case):
    """R3: the tt blocks with a DTC step of 30 ps and of 11.3 ps, from the register's reset values (rho^ 1.53,
    c_off 8): DTC_CAL must still give K^ within 3 % and the loop lock."""
    rng = rng_for(c.name)
    for tag, step in (("30ps", 30e-12), ("11ps", 11.3e-12)):
        fcw = 12.37
        base = corner_figures("tt")
        fig = P.replace(base, dtc_step_s=step, run=base.run + f"; DTC step set to {step * 1e12:.1f} ps")
        plant = P.Plant(fig, phase0=float(rng.random()), cnt_offset=int(rng.integers(0, 128)))
        t_lock = await cold_start(b, plant, fcw)
        c.check(f"locked_{tag}", t_lock is not None, f"step {step * 1e12:.1f} ps: LOCKED at cycle {t_lock} "
                f"(limit {COLD_LIMIT})")
        kr, kh, _ = await b.k_words()
        e = k_err(kh, plant.k_r() / fcw)
        c.check(f"k_{tag}", abs(e) <= 0.03, f"K^ {kh:.3f} against K {plant.k_r() / fcw:.3f}: {100 * e:+.2f} % "
                "(limit 3 %)")


# ---------------------------------------------------------------------------------------------- LMS (R1, R3)

async def lms_case(b: Bench, c: Case, scale: float):
    fcw = 9.3                                                 # fast, 465 MHz: the largest K (R1)
    plant = new_plant("fast", rng_for(c.name))
    band, _ = expected_band(plant, fcw)
    await start_test_mode(b, plant, fcw, band, kr_scale=scale, lms=True)
    t0 = b.cycles
    await b.run(4000, until=lambda x: x.state == ST["TRACK"])
    t_track = b.cycles if b.state == ST["TRACK"] else None
    c.check("track", t_track is not None, f"TRACK at {None if t_track is None else t_track - t0} cycles "
            f"after the restart (limit 4000), K^_R {scale:.2f}·K_R")
    kr_true = plant.k_r()
    errs, inside = [], None                                   # inside: from which cycle on |error| <= 3 %
    for i in range(0, 24576, 32):
        await b.run(32)
        e = k_err(int(b.dut.kr.value) / 256.0, kr_true)
        errs.append(e)
        if abs(e) > 0.03:
            inside = None
        elif inside is None:
            inside = i + 32
    ns = [h[3].n for h in b.history[-24576:]]
    sat = sum(1 for n in ns if n in (0, 8)) / len(ns)
    fig = (f"within 3 % from cycle {inside} of TRACK to 24576 (limit 20000); error {100 * errs[-1]:+.2f} % "
           f"at the end, worst of the last 4096 {100 * max(map(abs, errs[-128:])):.2f} %; "
           f"{100 * sat:.0f} % of TDC readings at 0 or 8")
    c.check("k_within_3pct", inside is not None and inside <= 20000 and t_track is not None, fig)
    c.check("locked", b.locked == 1, f"LOCKED {b.locked} at the end; LOCKED changes {b.locked_trace[:8]}")


@case
async def lms_plus30(b, c):
    await lms_case(b, c, 1.30)


@case
async def lms_minus30(b, c):
    await lms_case(b, c, 0.70)


# ---------------------------------------------------------------------------------------------- ACQUIRE (R6)

@case
async def acquire_offsets_64(b: Bench, c: Case):
    """One search, then 64 FCW writes, each with the counter and the CKV phase moved to random values, so
    that R_R,I and R_V are unrelated at every ACQUIRE entry."""
    rng = rng_for(c.name)
    plant = new_plant("tt", rng)
    fcws = (12.37, 12.0 + 2 ** -16)
    if not await first_lock(b, c, plant, fcws[0]):
        return
    search_before = sum(1 for _, s in b.trace if s == ST["BAND_SEARCH"])
    took, failed = [], []
    for i in range(64):
        fcw = fcws[(i + 1) % 2]
        await b.apb_write(A_FCW, fcw_word(fcw))
        plant.cnt_offset = int(rng.integers(0, 128))
        plant.step_phase(float(rng.random()))
        start = b.cycles
        await b.run(2, until=None)
        await b.run(TRACK_LIMIT, until=lambda x: x.locked == 1)
        if b.locked:
            took.append(b.cycles - start)
        else:
            failed.append((i, plant.cnt_offset))
        await b.run(64)
    c.check("all_locked", not failed, f"{len(took)} of 64 relocked, {min(took, default=0)} to "
            f"{max(took, default=0)} cycles (limit {TRACK_LIMIT}); failed (write, offset): {failed[:6]}")
    searches = sum(1 for _, s in b.trace if s == ST["BAND_SEARCH"]) - search_before
    c.check("no_search", searches == 0, f"{searches} band searches after the first")


# ---------------------------------------------------------------------------------------------- DTC_CAL (S2)

@case
async def dtc_cal_integer_channels(b: Bench, c: Case):
    """DTC_CAL at an integer channel, next to one and at 12.37: K^_R as it leaves DTC_CAL."""
    rng = rng_for(c.name)
    for name, fcw in (("k_10", 10.0), ("k_10p2m16", 10.0 + 2 ** -16), ("k_12p37", 12.37)):
        plant = new_plant("tt", rng)
        await b.reset(plant)
        await b.apb_write(A_FCW, fcw_word(fcw))
        await b.run(COLD_LIMIT, until=lambda x: x.state == ST["ACQUIRE"])
        if b.state != ST["ACQUIRE"]:
            c.check(name, False, f"FCW {fcw:.6f}: no ACQUIRE in {COLD_LIMIT} cycles; states {b.trace[:10]}")
            continue
        kr = (await b.apb_read(A_KR) & 0xFFFFF) / 256.0
        e = k_err(kr, plant.k_r())
        c.check(name, abs(e) <= 0.03, f"FCW {fcw:.6f}: K^_R {kr:.2f} against {plant.k_r():.2f}, "
                f"{100 * e:+.2f} % (limit 3 %)")


# ---------------------------------------------------------------------------------------------- S3

@case
async def dtc_drift_held(b: Bench, c: Case):
    """A held channel (f = 2^-8, PHRF wraps every 256 cycles): lock with K^_R exact, then the DTC's gain
    drifts 10 % over 4096 cycles; K^_R must follow by the wrap updates."""
    fcw = 12.0 + 2 ** -8
    plant = new_plant("tt", rng_for(c.name))
    band, _ = expected_band(plant, fcw)
    await start_test_mode(b, plant, fcw, band, lms=True)
    await b.run(TRACK_LIMIT, until=lambda x: x.locked == 1)
    c.check("locked", b.locked == 1, f"LOCKED {b.locked} after {b.cycles} cycles (limit {TRACK_LIMIT})")
    await b.run(2048)
    kr0 = int(b.dut.kr.value) / 256.0
    c.check("kr_before", abs(k_err(kr0, plant.k_r())) <= 0.01,
            f"K^_R {kr0:.2f} against {plant.k_r():.2f} before the drift (limit 1 %)")
    drops_before = sum(1 for _, lk in b.locked_trace if lk == 0)
    for i in range(4096):
        plant.dtc_gain = 1.0 + 0.10 * (i + 1) / 4096
        await b.cycle()
    await b.run(16384)
    kr1 = int(b.dut.kr.value) / 256.0
    e = k_err(kr1, plant.k_r())
    c.check("kr_follows", abs(e) <= 0.03, f"K^_R {kr1:.2f} against {plant.k_r():.2f} ({100 * e:+.2f} %) "
            f"16384 cycles after a 10 % gain drift; {100 * k_err(kr1, kr0 ):+.2f} % moved (limit 3 %)")
    drops = sum(1 for _, lk in b.locked_trace if lk == 0) - drops_before
    c.check("lock_kept", drops == 0 and b.locked == 1, f"LOCKED fell {drops} times during and after the drift")


# ---------------------------------------------------------------------------------------------- S4

@case
async def ref_stop(b: Bench, c: Case):
    fcw = 12.37
    rng = rng_for(c.name)
    plant = new_plant("tt", rng)
    t_lock = await cold_start(b, plant, fcw)
    await b.run(300 + int(rng.integers(0, 64)))
    c.check("locked_before", b.locked == 1, f"LOCKED {b.locked} at cycle {b.cycles} (locked at {t_lock})")
    t = await b.stop_reference()
    await Timer(1, unit="ps")
    lk, rl, oe = b.locked, b.get("ref_lost_o"), b.get("clkout_en")
    c.check("locked_falls", lk == 0, f"LOCKED {lk} 1 ps after REF_LOST, {t * 1e9:.1f} ns after the first missing rise, "
            "no CLK_REF edge since")
    c.check("ref_lost_set", rl == 1, f"REF_LOST pin {rl}")
    c.check("clkout_gated", oe == 0, f"CLKOUT enable {oe}")
    await Timer(2, unit="us")
    held = (b.locked, b.get("ref_lost_o"), b.get("clkout_en"))
    c.check("held_while_stopped", held == (0, 1, 0), f"(LOCKED, REF_LOST, CLKOUT) {held} 2 us later")
    # the reference returns: the DCO ran free meanwhile; the first cycle's strobe releases REF_LOST
    plant.advance(t + 2e-6 + 1e-12)
    b.sample = None
    back = b.cycles
    await b.cycle()
    b.dut.ref_lost.value = 0
    await b.run(63)
    seq = [(cy - back, s) for cy, s in b.trace if cy >= back]
    ok = any(s == ST["RESET"] for _, s in seq) and any(s == ST["WAIT_BIAS"] for _, s in seq)
    c.check("restart_sequence", ok and b.locked == 0, f"states after the return {seq[:4]}, LOCKED {b.locked}")
    stat = await b.apb_read(A_STAT)
    c.check("ref_lost_seen", (stat >> 4) & 1 == 1 and (stat >> 2) & 1 == 0,
            f"STATUS {stat:#06x}: REF_LOST_SEEN {(stat >> 4) & 1}, REF_LOST {(stat >> 2) & 1}")


# ---------------------------------------------------------------------------------------------- CAL_FAIL

@case
async def no_band(b: Bench, c: Case):
    """A DCO at half its frequencies (139 to 548 MHz at tt): no band holds 899.5 MHz."""
    base = corner_figures("tt")
    slow_dco = P.replace(base, f32_hz=base.f32_hz * 0.5, f224_hz=base.f224_hz * 0.5,
                         run=base.run + "; every band at half its frequency")
    rng = rng_for(c.name)
    plant = P.Plant(slow_dco, phase0=float(rng.random()), cnt_offset=int(rng.integers(0, 128)))
    await b.reset(plant)
    await b.apb_write(A_FCW, fcw_word(17.99))
    await b.run(COLD_LIMIT, until=lambda x: x.state == ST["CAL_FAIL"])
    at = entered(b, "CAL_FAIL")
    c.check("cal_fail_state", b.state == ST["CAL_FAIL"], f"CAL_FAIL at cycle {at}; states {b.trace[:8]}")
    await b.run(256)
    stat = await b.apb_read(A_STAT)
    ok = (stat >> 1) & 1 == 1 and stat & 1 == 0 and b.get("cal_fail") == 1 and (stat >> 8) & 7 == 7
    c.check("status", ok, f"STATUS {stat:#06x} (CAL_FAIL bit {(stat >> 1) & 1}, LOCKED {stat & 1}, STATE "
            f"{(stat >> 8) & 7}), cal_fail pin {b.get('cal_fail')}")
    c.check("clkout_gated", b.clk_unlocked == 0 and b.get("clkout_en") == 0,
            f"{b.clk_unlocked} cycles with CLKOUT on; CLKOUT {b.get('clkout_en')} in CAL_FAIL")
    fines = {h[2] for h in b.history if h[0] == ST["CAL_FAIL"]}
    c.check("fine_parked", fines == {128}, f"fine codes in CAL_FAIL {sorted(fines)[:6]}")


# ---------------------------------------------------------------------------------------------- R5

@case
async def fcw_write_locked(b: Bench, c: Case):
    """12.37 locked, then FCW 12 + 2^-16: SELECT from the records, the divider, ACQUIRE, LOCKED."""
    plant = new_plant("tt", rng_for(c.name))
    if not await first_lock(b, c, plant, 12.37):
        return
    await b.run(256)
    fcw = 12.0 + 2 ** -16
    w = b.cycles
    await b.apb_write(A_FCW, fcw_word(fcw))
    await b.run(TRACK_LIMIT, until=lambda x: x.locked == 1 and x.cycles > w + 4)
    seq = [s for cy, s in b.trace if cy >= w]
    c.check("through_acquire", ST["SELECT"] in seq and ST["ACQUIRE"] in seq,
            f"states after the write {[(cy - w, s) for cy, s in b.trace if cy >= w][:8]}")
    c.check("no_search", ST["BAND_SEARCH"] not in seq and ST["DTC_CAL"] not in seq,
            "no BAND_SEARCH or DTC_CAL after the write" if ST["BAND_SEARCH"] not in seq else "searched again")
    c.check("relocked", b.locked == 1, f"LOCKED {b.cycles - w} cycles after the write (limit {TRACK_LIMIT})")
    kr, kh, inv = await b.k_words()
    e_div = kh / (kr / fcw) - 1 if kr else 1
    e = k_err(kh, plant.k_r() / fcw)
    c.check("k_hat_new", abs(e_div) <= 0.005 and abs(e) <= 0.03,
            f"K^ {kh:.3f} = K^_R/FCW {kr / fcw:.3f} ({100 * e_div:+.2f} %), against K {plant.k_r() / fcw:.3f} "
            f"({100 * e:+.2f} %)")
    await b.run(1100)
    lock_checks(b, c, fcw)
    c.results.pop("tdc_in_range", None)


# ---------------------------------------------------------------------------------------------- R4

@case
async def loop_latency(b: Bench, c: Case):
    """Two runs alike but for a +0.05 UI CKV phase step before cycle k0: the first rise at which the fine
    code or the OTW differs, less k0, is the latency beyond the DCO's own cycle."""
    fcw, k0, n = 12.37, 300, 320
    words = []
    for step in (0.0, 0.05):
        plant = P.Plant(corner_figures("tt"), phase0=0.25, cnt_offset=5)
        band, _ = expected_band(plant, fcw)
        await start_test_mode(b, plant, fcw, band, lms=False, dither=0)
        run = []
        for i in range(n):
            if i == k0 and step:
                plant.step_phase(step)
            await b.cycle()
            run.append((b.get("fine"), int(b.dut.otw.value)))
        words.append(run)
    diff = next((i for i in range(n) if words[0][i] != words[1][i]), None)
    lat = None if diff is None else diff - k0
    want = pkg_param("LOOP_LATENCY")
    c.check("latency", lat == want, f"first changed fine/OTW at rise k0 + {lat}; LOOP_LATENCY = {want}")


# ---------------------------------------------------------------------------------------------- band rail

@case
async def band_rail(b: Bench, c: Case):
    """The fault path: locked at 12.37, then the DCO runs 7 % fast at once (a supply step), so that no fine
    code of the band reaches the target: the fine code rails, the next band is selected from the records
    and the loop relocks. The S1 hop (LOCKED kept) is not in the RTL; this is the fault path."""
    fcw = 12.37
    plant = new_plant("tt", rng_for(c.name))
    if not await first_lock(b, c, plant, fcw):
        return
    await b.run(256)
    band0 = b.get("band")
    lo = plant.dco_hz(band0, 0)
    plant.dco_scale = 1.03 * fcw * P.F_REF / lo                # the target below fine 0 of this band
    w = b.cycles
    await b.run(3 * TRACK_LIMIT, until=lambda x: x.get("band") != band0)
    band1 = b.get("band")
    f_t = fcw * P.F_REF
    holds = plant.dco_hz(band1, 0) < f_t < plant.dco_hz(band1, 255)
    c.check("band_moved", abs(band1 - band0) == 1 and holds,
            f"band {band0} -> {band1} {b.cycles - w} cycles after a {100 * (plant.dco_scale - 1):.1f} % step; "
            f"band {band1} holds the target: {holds}")
    await b.run(TRACK_LIMIT, until=lambda x: x.locked == 1)
    seq = [s for cy, s in b.trace if cy >= w]
    c.check("no_search", ST["BAND_SEARCH"] not in seq, f"states after the step {[(cy - w, s) for cy, s in b.trace if cy >= w][:8]}")
    c.check("relocked", b.locked == 1, f"LOCKED {b.locked} {b.cycles - w} cycles after the step")


# ---------------------------------------------------------------------------------------------- S1

class FineGainPlant(P.Plant):
    """The plant with its fine gain off the band search's records by a factor kappa about fine code `pivot`
    (the same code in every band): the drift records' fine span moves faster than the band centres
    (doc/notes/drift-hop-fine-gain.md), so that a hop's OTW jump from the records lands (kappa - 1) of the band's
    step off (design review V48). kappa = 1 leaves the plant as it is."""

    def __init__(self, blocks, **kw):
        super().__init__(blocks, **kw)
        self.kappa, self.pivot = 1.0, 128

    def dco_hz(self, band: int, fine: int, scaled: bool = True) -> float:
        f = super().dco_hz(band, fine, scaled=False)
        if not scaled:
            return f
        mid = super().dco_hz(band, self.pivot, scaled=False)
        return (mid + (f - mid) * self.kappa) * self.dco_scale


HOP_KAPPA = 0.13                  # K_DCO 13 % off the records, low as the DCO slows (hot), high as it speeds up


async def hop_case(b: Bench, c: Case, drift: float, fcw: float = 17.99):
    """S1 and V48: locked at 12.37, then the fine gain leaves the records by 13 % (about the fine code in use, so
    that the frequency does not jump) and the DCO's frequency drifts by `drift` (12 %, the dco bench's
    cold-to-hot span) over 96,000 cycles: the band must hop, one band at a time towards the side that holds the
    target, each hop landing 13 % of the band's step off, with LOCKED and CLKOUT kept, no cycle slipped and the
    fine code off its rails."""
    n = 96000
    rng = rng_for(c.name)
    plant = FineGainPlant(corner_figures("tt"), phase0=float(rng.random()), cnt_offset=int(rng.integers(0, 128)))
    if not await first_lock(b, c, plant, fcw):
        return
    await b.run(512)
    start = len(b.history)
    plant.pivot, plant.kappa = b.get("fine"), 1.0 + (HOP_KAPPA if drift > 0 else -HOP_KAPPA)
    plant.drift_per_s = drift / (n * P.T_REF)
    await b.run(n)
    plant.drift_per_s = 0.0
    await b.run(2048)
    h = b.history[start:]
    bands = [x[1] for x in h]
    hops = [(i, bands[i - 1], bands[i]) for i in range(1, len(bands)) if bands[i] != bands[i - 1]]
    step = -1 if drift < 0 else 1                 # a slower DCO needs a faster band (a lower index)
    ok = bool(hops) and all(new == old + step for _, old, new in hops)
    c.check("hopped", ok, f"{len(hops)} hops over a {100 * drift:+.0f} % drift, K_DCO {100 * (plant.kappa - 1):+.0f} % "
            f"off the records about fine {plant.pivot}: " + ", ".join(f"{old}->{new} at {i}" for i, old, new in hops[:6]))
    unlocked = sum(1 for x in h if not x[4])
    c.check("locked_kept", unlocked == 0 and b.clk_unlocked == 0,
            f"{unlocked} of {len(h)} cycles without LOCKED; states {sorted({x[0] for x in h})}")
    edges = h[-1][3].edge - h[0][3].edge
    want = fcw * (len(h) - 1)
    c.check("no_slip", abs(edges - want) <= 2, f"{edges} CKV edges in {len(h) - 1} cycles, FCW·cycles {want:.2f}")
    fines = [x[2] for x in h]
    c.check("fine_off_rails", 0 not in fines and 255 not in fines, f"fine {min(fines)} to {max(fines)}")


@case
async def band_hop_slower(b, c):
    await hop_case(b, c, -0.12)


@case
async def band_hop_faster(b, c):
    await hop_case(b, c, +0.12)


# ---------------------------------------------------------------------------------------------- V23

@case
async def k_far_off(b: Bench, c: Case):
    """V23: the LMS-sign fault's state in the normal mode: locked at 12.37 at tt, then K^_R held at four times
    K_R (forced on the LMS's register; the divider forms K^ from it), so that most TDC readings saturate: the
    loss-of-lock window must end TRACK and LOCKED must fall, with CLKOUT gated while it is low."""
    fcw, ramp, n = 12.37, 8192, 8192
    plant = new_plant("tt", rng_for(c.name))
    if not await first_lock(b, c, plant, fcw):
        return
    await b.run(512)
    lms_kr = b.dut.u_ctrl.u_lms.kr
    kr1 = plant.k_r() * 256
    start = len(b.history)
    for i in range(ramp):                                     # K^_R walks away as under the fault, then is held
        lms_kr.value = Force(min(int(round(kr1 * (1 + 3 * (i + 1) / ramp))), 0xFFFFF))
        await b.cycle()
    await b.run(n)
    kr, kh, _ = await b.k_words()
    lms_kr.value = Release()
    k_true = plant.k_r() / fcw
    kh_want = min(4 * k_true, 0xFFFF / 256.0)                 # K^ is UQ8.8: 4 K = 328 is held at its ceiling
    c.check("k_far", abs(kr / plant.k_r() - 4.0) <= 0.04 and abs(kh / kh_want - 1.0) <= 0.01,
            f"K^_R {kr:.1f} held, {kr / plant.k_r():.2f} times K_R {plant.k_r():.1f}; K^ {kh:.2f} against K "
            f"{k_true:.2f} ({kh / k_true:.2f} times; UQ8.8 holds at most 255.996)")
    h = b.history[start:]
    fall = next((i for i, x in enumerate(h) if not x[4]), None)
    held = h[ramp:]
    share = sum(1 for x in held if x[4]) / len(held)
    ns = [x[3].n for x in held]
    sat = sum(1 for v in ns if v in (0, 8)) / len(ns)
    c.check("locked_falls", fall is not None and share <= 0.05,
            f"LOCKED fell {fall} cycles into the walk of K^_R from K_R to 4 K_R over {ramp} cycles; LOCKED high in "
            f"{100 * share:.1f} % of the {n} cycles held at 4 K_R (limit 5 %), {100 * sat:.0f} % of their TDC "
            f"readings at 0 or 8; states {sorted({x[0] for x in held})}")
    c.check("clkout_gated", b.clk_unlocked == 0, f"{b.clk_unlocked} cycles with CLKOUT on and LOCKED low")


# ---------------------------------------------------------------------------------------------- R2

@case
async def captured_counts(b: Bench, c: Case):
    """Every R_V and TDC word that phase_det captured, in every case before this one, against the plant's
    edge index and TDC code of that cycle."""
    c.check("r2", R2["checked"] > 0 and R2["errors"] == 0,
            f"{R2['errors']} mismatches in {R2['checked']} captures over {R2['cases']} cases"
            + (f"; first: {R2['first']}" if R2["first"] else ""))
