# ==============================================================================================================
# loopplace: where a loop run starts: the reference rises, the pilot, the settling run's start
# ==============================================================================================================
"""The main run's start: its reference rises, the open-loop pilot that sets the preset and places the first sample
in the middle of TDC code 4 (the loop bench), or the same from the behavioural line without a pilot (the settling
run). README 5.2.
"""

from __future__ import annotations

import math

import numpy as np

from . import measure
from .loopanalysis import lsq_frequency, T_CODE, tdc_samples, word
from .loopcal import CNT_CAL_CKV_LOAD
from .loopdeck import loop_deck, PILOT_SAVE
from .loopspice import BEHAVIOURAL, BenchError, code_bits, F_REF, FCW, includes, J0, run_ngspice, signed8, T_REF


# ------------------------------------------------------------------------------------------- reference rises

# The first reference rise of every loop deck. The DCO, started from its snapshot in a deck whose CKV loads differ
# from the DCO deck's, runs a few ns of start transient (about +3,000 ppm over its first period and +480 ppm over
# 2.5 to 5 ns at tt, build/L1-tt's pilot), so the pilot's first whole cycle and its first window begin after it;
# and the first rise comes after the start-up hold's release (T_HOLD) by more than the largest shift the pilot can
# set (half an oscillator period, 0.56 ns at 900 MHz).
T_FIRST = 6e-9


def settle_phase0(sch: dict, offset_ppm: float) -> float:
    """The settling run's start phase (UI, + = the reference advances: phi starts positive): on the side of the
    standing error of a preset ``offset_ppm`` off, i.e. against the offset's sign."""
    if not offset_ppm:
        raise BenchError("the settling run needs a preset off the target to set its start's side")
    return -math.copysign(sch["phase0_ui"], offset_ppm)


def rises_for(sch: dict, shift: float, tv: float, t_first: float = T_FIRST) -> list[float]:
    out = []
    off = 0.0
    steps = dict(sch["steps"])
    for k in range(sch["cycles"]):
        off += steps.get(k, 0.0)
        out.append(t_first + k * T_REF + shift - off * tv)
    return out


# ------------------------------------------------------------------------------------------- pilot

PILOT_CYCLES = 2     # reference cycles of the pilot: rises 0 and 1 (the reset is released between them), to 40 ns
PILOT_END = 14e-9              # s after the pilot's last rise: the pilot's run ends at T_FIRST + 34 ns = 40 ns (2 cycles)
PILOT_WINDOW = (1e-9, 13e-9)   # s after each CLK_REF rise: the pilot's drift windows, at one place in the cycle
# Where the CKV rise after FREF_DLY falls in the middle of TDC code 4, by corner: the prior for placing the first
# sample, typed from the snap bench's schematic runs (snap_tb: 384, 520 and 296 ps at tt, slow and fast). A pilot
# sample that the TDC reads inside its range (0 < n < 8) replaces it: delta + (4 - n)*tau. The SAFFs decide well
# after CKI crosses VDD/2 (a CKI at 4.4 stages past Y0 read n = 8 in build/loop-tt2), so the stages' own crossings
# give the step tau, not the middle.
DELTA_MID = {"tt": 384e-12, "slow": 520e-12, "fast": 296e-12}


def sigma_delta_codes(otw0: int, rises: int) -> list[int]:
    """The fine code after each of CLK_REF rises 0 .. rises-1 while the loop filter gives OTW_0
    (rtl/sigma_delta.sv with the hold, or before the first phase error): the integer part through RESET and the
    preload at rise 1, then the integer part plus the carry of the 4-bit accumulator."""
    n, frac = otw0 >> 4, otw0 & 0xF
    out, acc = [], 0
    for r in range(rises):
        if r < 2:
            out.append(n)
            continue
        s = acc + frac
        out.append(min(n + (s >> 4), 255))
        acc = s & 0xF
    return out


def cycle_frequencies(raw: dict, vdd: float) -> list[float]:
    """CKV's frequency in each whole reference cycle of a run (CLK_REF rise + 1 ns to the next rise), by the
    least-squares slope of its rises."""
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    ckv = measure.crossings(t, raw["v(xpll.ckv)"], vdd / 2, "rise")
    return [lsq_frequency(ckv[(ckv > a + 1e-9) & (ckv < b)]) for a, b in zip(clk[:-1], clk[1:])]


def window_frequencies(raw: dict, vdd: float, window: tuple[float, float] = PILOT_WINDOW) -> list[float]:
    """CKV's frequency in the same window after each CLK_REF rise (least squares over its rises): the windows sit
    at one place in the reference cycle and hold the whole of each reference's activity (FREF_P's pulse, the
    DTC's line, the TDC's sample), so the reference's own load, which moves CKV by about +-200 ppm within a cycle,
    is alike in each and their difference is the DCO's drift a cycle."""
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    ckv = measure.crossings(t, raw["v(xpll.ckv)"], vdd / 2, "rise")
    out = []
    for c in clk:
        if c + window[1] > t[-1]:
            break
        out.append(lsq_frequency(ckv[(ckv > c + window[0]) & (ckv < c + window[1])]))
    return out


def tdc_middle(samples: list[dict], tau: float, prior: float) -> tuple[float, str]:
    """Where the CKV rise after FREF_DLY falls in the middle of TDC code 4, from the pilot's samples: the mean of
    delta + (4 - n) tau over the samples inside the TDC's range (0 < n < 8). A sample at full scale carries no
    placement, only a bound half the TDC window from it: n = 8 puts the middle at most delta - 4 tau, n = 0 at
    least delta + 4 tau (design review V44). With no sample inside, the corner's prior is used, moved onto such a
    bound where it lies beyond it; bounds that contradict each other (samples at the snap's arming edge, where the
    TDC's reading wraps) are not used. Returns the middle (s) and where it came from."""
    inside = [sm["ckv"] - sm["fref_dly"] + (4 - sm["n"]) * tau for sm in samples if 0 < sm["n"] < 8]
    if inside:
        return float(np.mean(inside)), "pilot"
    hi = [sm["ckv"] - sm["fref_dly"] - 4 * tau for sm in samples if sm["n"] >= 8]
    lo = [sm["ckv"] - sm["fref_dly"] + 4 * tau for sm in samples if sm["n"] <= 0]
    b_hi, b_lo = (min(hi) if hi else math.inf), (max(lo) if lo else -math.inf)
    if b_lo > b_hi:
        return prior, "prior (the saturated samples' bounds contradict)"
    if prior > b_hi:
        return b_hi, "prior moved to a full-scale sample's bound"
    if prior < b_lo:
        return b_lo, "prior moved to a zero sample's bound"
    return prior, "prior"


def pilot(env: dict, regs: dict, swap, tv: float, mode: str, f_near: dict, dtc_step: float,
          offset_ppm: float = 0.0) -> tuple[dict, float, dict, tuple]:
    """The open-loop pilot (V2): the loop's own deck for PILOT_CYCLES reference cycles with the fine code held
    (test register hold bit), from the same start as the main run. It measures CKV's frequency at the preset, its
    offset from the DCO deck's calibration and its drift a cycle, the TDC step and where the samples fall, and
    returns the registers for the main run (OTW_0 to within 1/32 LSB of the target as the pilot's whole cycle reads
    it; rho^ = tau/Delta; OTW_0 moved by ``offset_ppm`` of the target where a run starts off frequency on purpose),
    the reference shift that puts the first sample the logic uses (rise J0, beyond the pilot) in the middle of TDC
    code 4, and the pilot's raw file with its rises (its strobes are counted too). The drift is printed, not
    carried on: a two-cycle estimate carried on to the window set a preset 305 ppm off at tt (doc/notes/loop-pilot.md)."""
    vdd = env["vdd"]
    f_target = FCW * F_REF
    held = dict(regs, test_hold=1)
    rises = rises_for({"cycles": PILOT_CYCLES, "steps": []}, 0.0, tv)
    name = f"{mode}_pilot"
    tstop = rises[-1] + PILOT_END
    raw = run_ngspice(env, loop_deck(env, held, rises, rises[0] + 10e-9, tstop, name, swap,
                                     extra_save=PILOT_SAVE), name)
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    if clk.size < PILOT_CYCLES:
        raise BenchError(f"pilot: {clk.size} CLK_REF rises, {PILOT_CYCLES} references were sent")
    otw0 = (regs["fine"] << 4) | regs["frac"]
    codes = sigma_delta_codes(otw0, PILOT_CYCLES)
    got = [int(x) for x in word(raw, "f", 8, clk[:PILOT_CYCLES] + 5e-9, vdd)]
    if got != codes:
        raise BenchError(f"pilot: the held fine codes {got} are not the Sigma-Delta's {codes} at OTW_0 {otw0 / 16}")
    # frequency: rises 0 -> 1 and on run at the integer code n (RESET, then the preload); the whole cycle gives the
    # preset's frequency, the windows after each rise its drift
    n = otw0 >> 4
    f_n = cycle_frequencies(raw, vdd)[0]
    f_w = window_frequencies(raw, vdd)
    if len(f_w) < 2:
        raise BenchError(f"pilot: {len(f_w)} drift windows, 2 wanted")
    drift = (f_w[1] - f_w[0]) / f_target * 1e6      # ppm a reference cycle, at a held code
    # the loop deck's frequency at the near codes: the DCO deck's table moved by the pilot's offset at n
    dco_deck = {c: f for (b, c), f in f_near.items() if b == regs["band"]}
    if len(dco_deck) < 2:
        raise BenchError(f"pilot: fewer than two near codes of band {regs['band']} were measured")
    have = sorted(dco_deck)
    f_cal = float(np.interp(n, have, [dco_deck[c] for c in have]))
    off = f_n - f_cal
    table = {c: f + off for c, f in dco_deck.items()}
    fh = np.array([table[c] for c in have])
    slope = np.polyfit(np.array(have, float), fh, 1)[0] if len(have) > 1 else 0.0
    if not slope > 0:
        raise BenchError("pilot: the near codes' frequencies do not rise with the code: "
                         + ", ".join(f"{c}: {table[c] / 1e6:.4f}" for c in have))

    def f_at(x: float) -> float:
        """The loop deck's frequency at a fine word x (LSB): the near codes, linear between them, their
        least-squares slope beyond them."""
        if x < have[0]:
            return table[have[0]] + (x - have[0]) * slope
        if x > have[-1]:
            return table[have[-1]] + (x - have[-1]) * slope
        return float(np.interp(x, have, fh))
    f_pre = f_at(otw0 / 16)
    # the preset: between the adjacent pair of measured codes that holds the target, nearest the old one
    x_new = None
    for c in have:
        if c + 1 in table:
            fa, fb = table[c], table[c + 1]
            if (fa - f_target) * (fb - f_target) <= 0 and fa != fb:
                x = c + (f_target - fa) / (fb - fa)
                if x_new is None or abs(x - otw0 / 16) < abs(x_new - otw0 / 16):
                    x_new = x
    if x_new is None:
        c0 = min(have, key=lambda c: abs(table[c] - f_target))
        x_new = c0 + (f_target - table[c0]) / slope
        print(f"# pilot: no measured pair of codes holds the target; preset {x_new:.3f} from their slope",
              flush=True)
    # a preset off on purpose (the settling run): the measured line's slope moves it by offset_ppm
    otw_new = preset_word(x_new, offset_ppm, f_target, slope)
    # where the samples fall: the pilot's own rises 0 and 1 give the TDC step, the middle of code 4 and, from rise
    # 1, CKV's phase against the reference, carried on to rise J0 of the main run
    samples = tdc_samples(raw, vdd, rises, range(PILOT_CYCLES))
    tau = float(np.mean([s["tau"] for s in samples]))
    rho = tau / dtc_step
    s1 = samples[-1]
    d_1 = int(word(raw, "c", 8, [clk[PILOT_CYCLES - 1] - 1e-9], vdd)[0])     # the code the DTC took at rise 1
    d_code = int(word(raw, "c", 8, [tstop - 1e-9], vdd)[0])                  # the code set for rise J0
    y = (regs["k"] >> 2) / 64.0                      # (1 - PHRF)*K^ at PHRF = 0, as phase_acc forms it
    u = d_code - signed8(regs["c_off"]) - y          # d - rem of the first sample, in DTC steps
    if abs(d_code - signed8(regs["c_off"]) - round(y)) > 1:
        raise BenchError(f"pilot: the first predicted code {d_code} is not round(K^) + c_off + dither "
                         f"(K^ {regs['k'] / 256:.3f}, c_off {signed8(regs['c_off'])})")
    # FREF_DLY at rise J0 of the main run's unshifted timeline: rise 1's reference-to-FREF_DLY delay and the DTC's
    # calibrated step over the code difference
    fref_j0 = rises[0] + J0 * T_REF + (s1["fref_dly"] - rises[PILOT_CYCLES - 1]) + (d_code - d_1) * dtc_step
    # CKV's rises at the held code continue at f_n from the pilot's last one; the main run's DCO runs at the new
    # preset from t = 0, so its edges move by the phase that the two code sequences' frequency difference
    # accumulates up to that edge
    old_codes = sigma_delta_codes(otw0, J0 + 1)
    new_codes = sigma_delta_codes(otw_new, J0 + 1)
    t_clk = float(clk[PILOT_CYCLES - 1] - rises[PILOT_CYCLES - 1])          # REFIN rise to CLK_REF rise
    clk_j0 = rises[0] + J0 * T_REF + t_clk
    ckv = measure.crossings(t, raw["v(xpll.ckv)"], vdd / 2, "rise")
    t_last = float(ckv[-1])
    # the held code's own step at rise J0 (the Sigma-Delta's first carry) moves the edges after clk_j0
    f_j0 = f_n + f_at(old_codes[J0]) - f_at(n)
    at_clk = (clk_j0 - t_last) * f_n                  # CKV cycles from the last rise to CLK_REF's rise J0
    need = (fref_j0 - t_last) * f_n if fref_j0 <= clk_j0 else at_clk + (fref_j0 - clk_j0) * f_j0
    m = math.ceil(need)                               # the first CKV rise at or after FREF_DLY's estimate
    ckv_old = t_last + m / f_n if m <= at_clk else clk_j0 + (m - at_clk) / f_j0
    bounds = [0.0] + [rises[0] + r * T_REF + t_clk for r in range(1, J0 + 1)] + [ckv_old]
    dphi = 0.0
    for r in range(J0 + 1):
        a, b = bounds[r], min(bounds[r + 1], ckv_old)
        if b > a:
            dphi += (f_at(new_codes[r]) - f_at(old_codes[r])) * (b - a)
    ckv_new = ckv_old - dphi / f_target
    delta_mid, mid_from = tdc_middle(samples, tau, DELTA_MID.get(env["SIGNOFF_CORNER"], DELTA_MID["tt"]))
    # the first sample's own delay is its ideal one less (d - rem) steps: aim the ideal one at the middle
    delta_goal = delta_mid - u * dtc_step
    shift = ckv_new - fref_j0 - delta_goal
    shift -= round(shift / tv) * tv
    main_regs = dict(regs, fine=otw_new >> 4, frac=otw_new & 0xF, rho=int(round(rho * 256)) & 0x3FF)
    info = {"pilot_error_ppm": (f_pre - f_target) / f_target * 1e6,
            "pilot_offset_ppm": off / f_cal * 1e6,
            "pilot_drift_ppm_per_cycle": drift,
            "preset_error_ppm": (f_at(otw_new / 16) - f_target) / f_target * 1e6,
            "pilot_tdc_step_ps": tau * 1e12, "rho": rho,
            "first_code": d_code, "first_d_minus_rem": u, "tdc_middle_ps": delta_mid * 1e12,
            "tdc_middle_from_pilot": float(mid_from == "pilot"), "shift_ps": shift * 1e12}
    for s in samples:
        print(f"# pilot ref {s['ref']}: n = {s['n']}, CKI {s['x']:.2f} stages after Y0 ({s['passed']} passed), "
              f"CKV rise {(s['ckv'] - s['fref_dly']) * 1e12:.1f} ps after FREF_DLY", flush=True)
    print(f"# pilot: CKV {f_n / 1e6:.4f} MHz at fine {n} over rises 0 to 1 (the DCO deck's calibration "
          f"{f_cal / 1e6:.4f} MHz), {f_w[0] / 1e6:.4f} and {f_w[1] / 1e6:.4f} MHz in the windows after rises 0 and 1; "
          f"OTW_0 {otw0 / 16:.4f} -> {otw_new / 16:.4f}; DTC code {d_1} at rise 1, {d_code} set for rise {J0}; "
          f"first sample's CKV rise aimed at {delta_goal * 1e12:.1f} ps after FREF_DLY (TDC middle "
          f"{delta_mid * 1e12:.1f} ps: {mid_from})", flush=True)
    return main_regs, shift, info, (raw, rises)


# ------------------------------------------------------------------------------------------- settling run's start

# The settling run has no pilot (design review V43: its placement never came from the pilot's samples). Its
# oscillator is dco_beh, a line f0 + kf x fine with exact event times, so its preset is the line's and its phase is
# known from its start: one short deck of dco_beh alone gives its first CKV rise from t = 0 at the preset's code
# (the d_osc start, its bridge and its kit buffer), and the run's rises follow from the code sequence. The TDC step
# is the corner's prior (TDC_STEP_PRIOR, from the loop bench's pilots in the clean-clone CI of commit 081c736:
# 29.5 / 37.6 / 23.2 ps, schematic) over the DTC's calibrated step for rho^; the main run's own step is printed.
TDC_STEP_PRIOR = {"tt": 29.5e-12, "slow": 37.6e-12, "fast": 23.2e-12}
BEH_START_TOP = """\
vdd  VDD  0 {vdd}
{bits}
xdco 0 0 0 0 0 F0 F1 F2 F3 F4 F5 F6 F7 0 0 CKV VDD 0 dco_beh f0={f0:.9e} kf={kf:.6e}
* CKV's loads in pll_analog (the counter calibration's estimate)
cl CKV 0 {cl:.3e}
"""


def beh_start(env: dict, f0: float, kf: float, code: int, name: str = "cal_dco_beh") -> dict:
    """dco_beh at a held fine code from t = 0: its first CKV rise (s) and its frequency over 20 periods."""
    vdd = env["vdd"]
    bits = "\n".join(f"vf{k} F{k} 0 {b * vdd:g}" for k, b in enumerate(code_bits(code, 8)))
    body = BEH_START_TOP.format(vdd=vdd, bits=bits, f0=f0, kf=kf, cl=CNT_CAL_CKV_LOAD)
    f = f0 + kf * code
    tstop = 24 / f
    deck = (f"* the behavioural oscillator's start for the settling run at {env['SIGNOFF_CORNER']}\n"
            + includes(env, [BEHAVIOURAL[0]], name, body) + body
            + ".options method=trap\n"
            + f".tran 1p {tstop:.4e} 0 5p\n"
            + ".control\nset num_threads=1\nrun\n"
            + f"write {name}.raw v(CKV)\n.endc\n.end\n")
    raw = run_ngspice(env, deck, name)
    ck = measure.crossings(raw["time"], raw["v(ckv)"], vdd / 2, "rise")
    if ck.size < 21:
        raise BenchError(f"the behavioural oscillator gave {ck.size} rises in {tstop * 1e9:.1f} ns")
    f_meas = lsq_frequency(ck[:21])
    return {"first_rise": float(ck[0]), "f": f_meas, "f_line": f}


def beh_phase(t: float, t0: float, f_of, codes: list[int], t_change: list[float]) -> float:
    """dco_beh's phase (cycles, 0 at its first rise t0) at time t: f_of(codes[0]) from t0, each later code from its
    change time on."""
    ph = (t - t0) * f_of(codes[0])
    for r in range(1, len(codes)):
        if codes[r] != codes[r - 1] and t > t_change[r]:
            ph += (f_of(codes[r]) - f_of(codes[r - 1])) * (t - t_change[r])
    return ph


def settle_placement(env: dict, regs: dict, dtc: dict, beh: dict, start: dict, tv: float) -> tuple[float, dict]:
    """The reference's shift that puts the settling run's first sample the logic uses (rise J0) in the middle of
    TDC code 4 less its d - rem, from known quantities: the CKV rises of dco_beh from its measured first rise at
    the Sigma-Delta's codes, FREF_DLY from the DTC's calibration (the rise's start to REFIN's crossing, REFIN to
    FREF_DLY at code 0 and the step) at the first code the logic sets (round(K^) + c_off + the dither's first
    value, rtl/phase_acc.sv), the corner's prior TDC middle (DELTA_MID). Returns the shift (s, within half a
    period) and the printed figures."""
    from . import model
    rises = rises_for({"cycles": J0 + 1, "steps": []}, 0.0, tv)
    otw = (regs["fine"] << 4) | regs["frac"]
    codes = sigma_delta_codes(otw, J0 + 1)
    f_of = lambda c: beh["_dco_f0"] + beh["_dco_kf"] * c
    t_change = [r + dtc["t_in"] + dtc["t_clk"] + T_CODE for r in rises]
    y = (regs["k"] >> 2) / 64.0
    c_off = signed8(regs["c_off"])
    d0 = int(model.dither_sequence(int(regs.get("dith", 1)), 1)[0])
    d_code = min(max(int(math.floor(y + 0.5)) + c_off + d0, 0), 255)
    u = d_code - c_off - y
    fref_j0 = rises[J0] + dtc["t_in"] + dtc["t0"] + d_code * dtc["step"]
    delta_mid = DELTA_MID.get(env["SIGNOFF_CORNER"], DELTA_MID["tt"])
    delta_goal = delta_mid - u * dtc["step"]
    aim = fref_j0 + delta_goal
    t0 = start["first_rise"]
    m = round(beh_phase(aim, t0, f_of, codes, t_change))
    t_m = aim
    for _ in range(4):                      # Newton on the phase: the rise m nearest the aim
        t_m += (m - beh_phase(t_m, t0, f_of, codes, t_change)) / f_of(codes[-1])
    shift = t_m - aim
    shift -= round(shift / tv) * tv
    info = {"first_code": d_code, "first_d_minus_rem": u, "tdc_middle_ps": delta_mid * 1e12,
            "tdc_middle_from_pilot": 0.0, "shift_ps": shift * 1e12, "beh_first_rise_ps": t0 * 1e12,
            "beh_line_error_ppm": (start["f"] - start["f_line"]) / start["f_line"] * 1e6}
    print(f"# settling run's placement: dco_beh's first rise {t0 * 1e12:.1f} ps, codes {codes} at rises 0 to {J0}, "
          f"first DTC code {d_code} (dither {d0:+d}), FREF_DLY {(fref_j0 - rises[J0]) * 1e12:.1f} ps after rise {J0}'s "
          f"start, "
          f"CKV rise aimed at {delta_goal * 1e12:.1f} ps after it", flush=True)
    return shift, info


def settle_start(env: dict, regs: dict, dtc: dict, dco: dict, beh: dict, tv: float,
                 offset_ppm: float) -> tuple[dict, float, dict]:
    """The settling run's registers and placement without a pilot: the preset from dco_beh's line moved
    offset_ppm off, rho^ from the corner's prior TDC step, the shift from settle_placement."""
    f_target = FCW * F_REF
    corner = env["SIGNOFF_CORNER"]
    otw = preset_word(dco["fine_exact"], offset_ppm, f_target, beh["_dco_kf"])
    rho = TDC_STEP_PRIOR.get(corner, TDC_STEP_PRIOR["tt"]) / dtc["step"]
    main_regs = dict(regs, fine=otw >> 4, frac=otw & 0xF, rho=int(round(rho * 256)) & 0x3FF)
    start = beh_start(env, beh["_dco_f0"], beh["_dco_kf"], otw >> 4)
    shift, info = settle_placement(env, main_regs, dtc, beh, start, tv)
    f_pre = beh["_dco_f0"] + beh["_dco_kf"] * otw / 16.0
    info = dict({"preset_error_ppm": (f_pre - f_target) / f_target * 1e6, "rho": rho,
                 "tdc_step_prior_ps": TDC_STEP_PRIOR.get(corner, TDC_STEP_PRIOR["tt"]) * 1e12}, **info)
    return main_regs, shift, info


def preset_word(x: float, offset_ppm: float, f_target: float, slope: float) -> int:
    """OTW_0 (UQ8.4) for the fine word x (LSB) moved by offset_ppm of f_target along the DCO's slope (Hz/LSB)."""
    if not slope > 0:
        raise BenchError(f"preset: the DCO's slope {slope:g} Hz/LSB is not positive")
    return min(max(int(round((x + offset_ppm * 1e-6 * f_target / slope) * 16)), 0), 255 * 16)
