# ==============================================================================================================
# loopbench: the closed-loop command benches (loop, settle) and the recorded full transistor loop
# ==============================================================================================================
"""Closed-loop benches of maaedgepredictclock, run by signoff from the project's root with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER/_VDD/_TEMP set; every deck includes that header and netlist.

    python3 -m maaedgepredictclock.loopbench loop     # the corner's whole transistor deck, started in lock
    python3 -m maaedgepredictclock.loopbench settle   # behavioural oscillator and counter, the rest as built
    python3 -m maaedgepredictclock.loopbench full     # the whole transistor deck from a phase error to settled
    python3 -m maaedgepredictclock.loopbench reread RUN_DIR MODE   # a run's figures again from its files

The method (calibration, pilots, main runs) and the figures are in the README's section 5.2. A
failed simulation or a missing waveform makes the command exit non-zero. The parts: loopspice (the corner,
includes and ngspice runs), loopcal (calibration), loopdeck (the closed-loop deck), loopplace (the pilot and the
main run's start), loopanalysis (the figures from the raw files); this file holds the runs' schedule and the
bench's main sequence.
"""

from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np

from . import measure
from .loopanalysis import (agreement, analyse, bias_figures, code_figures, figures_of, interval_frequencies,
                           model_params, settle_figures, sigma_delta_phase, T_CODE, tdc_samples, window_errors)
from .loopcal import choose_band, kick_setup, measure_cnt, measure_dtc
from .loopdeck import loop_deck, PILOT_SAVE, regs_for, SETTLE_SWAP
from .loopplace import pilot, PILOT_CYCLES, rises_for, settle_phase0, settle_start
from .loopspice import _child_cpu, BenchError, corner_env, F_REF, FCW, J0, run_ngspice, STEP_UI, T_REF
from .rawfile import read_raw

# the names that blocks, driftbench and modelbench read as lb.NAME (model reads schedule, defined here)
from .loopcal import (_bit_sources, _echoed, BIAS_LINE, check_bias_ports, code_sources, DCO_CAL_TOP,  # noqa: F401
                      dco_case, DCO_OPTIONS, DTC_CAL_TOP)
from .loopspice import (code_bits, dtc_node, failures, includes, netlist_kind, pwl_clock, ROOT)  # noqa: F401


# ------------------------------------------------------------------------------------------- runs

# Reference cycles of the settling run's main deck: 36, the plan's "about 36 cycles in all" (56 from 0.2 UI cost
# about 3,900 s of CPU a corner, doc/notes/cpu-settle.md; signoff/pending: budget_cpu_settle).
SETTLE_CYCLES = 36

# The settling run's preset, off the target by this much (ppm of the target, by corner): either sign is exercised,
# so that a loop that corrects nothing reads about 300 ppm and fails the row (design review V17)
SETTLE_PRESET_PPM = {"tt": +300.0, "fast": +300.0, "slow": -300.0}
# The loop bench's main run (design review V33: a budget in full-deck cycles, at most 20 a corner with the pilot):
# one run of LOOP_CYCLES reference rises from the pilot's start. A -0.05 UI reference step at rise STEP_AT[0] and
# a +0.05 UI step back at rise STEP_AT[1] (design review V41). The fine code of the interval after rise r carries
# the TDC samples up to rise r - 3 (the latency), so the intervals of rises LOCK_WINDOW (1 to 7) hold no stepped
# sample: the lock figure is the least-squares frequency of CLKOUT over them with the Sigma-Delta's own phase
# removed (V42). The correction is judged in every cycle after each step reaches the loop, and model_agreement
# reads the corrected output phase over rises AGREE_FROM to 15, from the first step's arrival at the DCO to the
# run's end, against the model's response to the same words (V41, V44). Two paired runs of nine cycles could not
# hold eight cycles after a step, so the response is read against the lock window's own line
# (output_phase_response) (doc/notes/loop-cycle-budget.md, doc/notes/loop-sigma-delta-phase.md).
STEP_AT = (4, 11)
STEP_SIGNS = (-1, +1)
LOOP_CYCLES = 16
LOCK_WINDOW = (1, 7)
AGREE_FROM = 7


def schedule(mode: str) -> dict:
    """Reference rises of each run, in cycles: steps (rise index, UI; + = the reference advances), the first and
    last rise of the lock window. ACQUIRE begins at rise 1 (the reset is released between rises 0 and 1) and the
    first TDC sample the logic uses is rise J0 = 2."""
    if mode == "loop":
        ui = tuple(sg * STEP_UI for sg in STEP_SIGNS)
        return {"cycles": LOOP_CYCLES, "steps": list(zip(STEP_AT, ui)),
                "window": LOCK_WINDOW[0], "window_end": LOCK_WINDOW[1], "phase0": 0.0, "step_at": STEP_AT,
                "step_ui": ui, "agree_from": AGREE_FROM}
    if mode == "settle":
        # from a 0.05 UI phase error, inside the TDC's window at every corner (the plan's section 7: fewer cycles
        # with a better start; from 0.2 UI the TDC saturated 16 cycles and 36 cycles ended unsettled,
        # doc/notes/settle-not-settled.md) and a preset SETTLE_PRESET_PPM off, then the least-squares fit over
        # the last 16. The start's phase error lies on the side of the standing error that the preset's offset
        # makes (a DCO preset fast makes the phase lead, a negative phi), so the proportional path meets the offset
        # at once (design review V43): phase0 = -0.05 UI x the sign of the offset (settle_phase0). No pilot: the
        # oscillator is the behavioural line, whose preset and phase the bench knows (settle_placement).
        return {"cycles": SETTLE_CYCLES, "steps": [], "window": SETTLE_CYCLES - 17, "phase0": None,
                "phase0_ui": 0.05, "output": "ckv", "preset_ppm": SETTLE_PRESET_PPM, "pilot": False}
    if mode == "full":
        # from near lock: a 0.1 UI phase error, 60 cycles, the last 20 measured
        return {"cycles": 60, "steps": [], "window": 60 - 21, "phase0": 0.1}
    if mode.endswith("_open") and mode[:-5] in ("loop", "settle"):
        # the records with the loop opened: the same runs with the test register's hold bit set
        return dict(schedule(mode[:-5]), hold=1)
    raise BenchError(f"unknown mode {mode}")


MODES = ("loop", "settle", "full", "loop_open", "settle_open")


# ------------------------------------------------------------------------------------------- main sequence

def reread(run_dir: Path, mode: str) -> int:
    """The figures of a run read again from its folder: the main run's raw file and inputs (MODE.raw,
    MODE_state.json) and the pilot's raw file where the mode has a pilot. No simulation."""
    state = json.loads((run_dir / f"{mode}_state.json").read_text())
    if state["mode"] != mode:
        raise BenchError(f"{run_dir}: the state is of mode {state['mode']}, not {mode}")
    pilot_run = None
    if schedule(mode).get("pilot", True) and (run_dir / f"{mode}_pilot.raw").exists():
        tv = 1.0 / (FCW * F_REF)
        pilot_run = (read_raw(run_dir / f"{mode}_pilot.raw"),
                     rises_for({"cycles": PILOT_CYCLES, "steps": []}, 0.0, tv))
    return read_main(state, read_raw(run_dir / f"{mode}.raw"), pilot_run)


def main(argv: list[str]) -> int:
    if len(argv) == 3 and argv[0] == "reread" and argv[2] in MODES:
        return reread(Path(argv[1]), argv[2])
    if len(argv) != 1 or argv[0] not in MODES:
        print("usage: python3 -m maaedgepredictclock.loopbench " + "|".join(MODES)
              + "\n       python3 -m maaedgepredictclock.loopbench reread RUN_DIR MODE", file=sys.stderr)
        return 2
    mode = argv[0]
    env = corner_env()
    vdd = env["vdd"]
    f_target = FCW * F_REF
    tv = 1.0 / f_target
    print(f"# {mode} at {env['SIGNOFF_CORNER']} ({env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C), "
          f"header {env['SIGNOFF_HEADER']}", flush=True)
    swap = SETTLE_SWAP if mode.startswith("settle") else ()

    # 1, 2: the bench's own measurements at this corner, on the transistor blocks, one deck after the other (one
    # ngspice at a time): the DCO's (its band, the settled snapshot, the near codes), then the DTC's
    kick_setup(env)
    dco = choose_band(env, f_target, settle="xdco" not in swap)
    dtc_box = measure_dtc(env)
    beh = {}
    if "xdco" in swap:
        # the behavioural oscillator: a line through the band's fine-128 point with its 0..255 slope, and the
        # preset and the gain from the same line
        kf = (dco["f255"] - dco["f0"]) / 255.0
        beh = {"_dco_f0": dco["f128"] - 128 * kf, "_dco_kf": kf}
        dco.update(kdco=kf, fine_exact=(f_target - beh["_dco_f0"]) / kf,
                   f_near={(dco["band"], c): beh["_dco_f0"] + c * kf for c in range(256)})
    if "xcnt" in swap:
        # the behavioural counter: each bit fitted to the transistor counter at this corner and the target
        beh["_cnt"] = measure_cnt(env, f_target)
    cal = {"dtc": dtc_box, "dco": dco}
    dtc = cal["dtc"]
    regs = dict(regs_for(cal), **beh)
    if mode.startswith("settle"):
        # CLKOUT stays gated as the logic gates it (until TRACK); the settling run reads the oscillator's CKV
        regs["test_oen"] = 0
    print(f"dtc_step_ps = {dtc['step'] * 1e12:.4f}")
    print(f"dtc_t0_ns = {dtc['t0'] * 1e9:.4f}")
    print(f"kr_steps = {T_REF / dtc['step']:.3f}")
    print(f"band = {dco['band']}")
    print(f"kdco_khz = {dco['kdco'] / 1e3:.3f}")
    sys.stdout.flush()

    sch = schedule(mode)
    # 3: one open-loop pilot sets the preset and the reference's placement. It runs from the DCO's snapshot at the
    # estimate's code, the start that the main runs share, so its frequency at the held code and the near codes'
    # slope set a preset for that same history (doc/notes/loop-pilot.md: a second 3 us settling run at the
    # pilot's code and a second pilot moved the DCO again at slow and fast, and are gone)
    # The settling run has no pilot: its preset (SETTLE_PRESET_PPM off) and placement come from the behavioural
    # line (settle_start).
    offset = sch.get("preset_ppm", {}).get(env["SIGNOFF_CORNER"], 0.0)
    if sch.get("pilot", True):
        regs, shift, info, pilot_run = pilot(env, regs, swap, tv, mode, dco["f_near"], dtc["step"],
                                             offset_ppm=offset)
    else:
        regs, shift, info = settle_start(env, regs, dtc, dco, beh, tv, offset)
        pilot_run = None
    print(f"fine_preset = {regs['fine'] + regs['frac'] / 16:.4f}")
    if offset:
        print(f"preset_offset_ppm = {offset:.6g}")
    for k, v in info.items():
        print(f"{k} = {v:.6g}")
    phase0 = sch["phase0"] if sch["phase0"] is not None else settle_phase0(sch, offset)
    print(f"phase0_ui = {phase0:+.4f}")
    sys.stdout.flush()
    shift -= phase0 * tv
    if sch.get("hold"):
        # the records with the loop opened: the fine code held at the preset in every main run
        regs = dict(regs, test_hold=1)
        print("test_hold = 1")
    # 4: the main run (the loop bench: the lock window, then a step of each sign, in one run)
    rises = rises_for(sch, shift, tv)
    nominal = rises_for(dict(sch, steps=[]), shift, tv)          # the same rises without the steps
    raw0 = run_ngspice(env, loop_deck(env, regs, rises, rises[0] + 10e-9, rises[-1] + 8e-9, mode, swap,
                                      extra_save=PILOT_SAVE), mode)
    state = {"mode": mode, "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "regs": regs, "rises": list(rises),
             "nominal": list(nominal), "dtc": {k: dtc[k] for k in ("step", "t0", "t_in", "t_clk")},
             "kdco_cal": dco["kdco"], "band": dco["band"],
             "f_near": [[b, c, f] for (b, c), f in dco["f_near"].items()],
             "beh": {k: beh[k] for k in ("_dco_f0", "_dco_kf") if k in beh}, "info": info}
    # the run's inputs beside its raw file, so that its figures can be read again from the two (`reread`); the
    # bench itself never reads them back
    (env["dir"] / f"{mode}_state.json").write_text(json.dumps(state, indent=1, default=float))
    return read_main(state, raw0, pilot_run)


def read_main(state: dict, raw0: dict, pilot_run) -> int:
    """The main run's figures, printed as `name = value`, from its raw file and the run's inputs (``state``, as
    main writes it). 0, or 1 where the loop bench's main run did not start from an in-window sample."""
    mode, vdd, regs, info = state["mode"], state["vdd"], state["regs"], state["info"]
    sch = schedule(mode)
    swap = SETTLE_SWAP if mode.startswith("settle") else ()
    dtc = state["dtc"]
    beh = state["beh"]
    dco = {"band": state["band"], "f_near": {(int(b), int(c)): f for b, c, f in state["f_near"]}}
    rises, nominal = state["rises"], state["nominal"]
    f_target = FCW * F_REF

    rises0 = rises
    first = tdc_samples(raw0, vdd, rises0, [J0])[0]
    print(f"n_start = {first['n']}")
    print(f"delta_start_ps = {(first['ckv'] - first['fref_dly']) * 1e12:.2f}")
    a0 = analyse(raw0, vdd, rises0)
    phv = np.flatnonzero(a0["phv"] == 1)
    print(f"phi_start_ui = {a0['phi'][phv[0]] if phv.size else float('nan'):.5f}")
    print(f"first_code_main = {int(a0['code'][J0 - 1]) if a0['code'].size >= J0 else -1}")
    for k in range(a0["clk"].size):
        print(f"# rise {k}: state {int(a0['state'][k])}, phi {a0['phi'][k]:+.5f} UI, OTW {a0['otw'][k]:.4f}, "
              f"fine {int(a0['fine'][k])}, DTC code {int(a0['code'][k])}")
    # 5: the Sigma-Delta's own phase from the run's saved words (rise 1 on: at rise 0 the OTW is still the reset's),
    # with the deck's own fine-code step (the loop bench) or the behavioural line's (the settling run)
    t_start = a0["clk"][1:] + T_CODE
    ckv = measure.crossings(raw0["time"], raw0["v(xpll.ckv)"], vdd / 2, "rise")
    freq = interval_frequencies(ckv, t_start)
    cf = code_figures(freq, a0["fine"][1:t_start.size], a0["fine"][:t_start.size - 1], f_target)
    for (c, pv), nn in sorted(cf["groups"].items()):
        tr_g = cf["trends"].get((c, pv))
        print(f"# code {c} after {pv}: {nn} cycles" + (f", trend {tr_g:+.2f} ppm a cycle" if tr_g is not None else ""))
    kdco_deck = cf["kdco_deck"]
    if not math.isfinite(kdco_deck):
        # the run held one code (frac 0, loop held): the near codes' slope, moved to the deck by the pilot
        cs = sorted(c for (b, c) in dco["f_near"] if b == dco["band"])
        kdco_deck = float(np.polyfit(np.array(cs, float), [dco["f_near"][(dco["band"], c)] for c in cs], 1)[0])
        print("# one fine code in the run: the code step is the near codes' slope")
    kdco_sd = beh["_dco_kf"] if "xdco" in swap else kdco_deck
    print(f"kdco_deck_khz = {kdco_deck / 1e3:.4g}")
    print(f"kdco_sd_khz = {kdco_sd / 1e3:.4g}")
    sd_words = (t_start, a0["fine"][1:], a0["otw"][1:])
    sd = lambda times: sigma_delta_phase(times, *sd_words, kdco_sd)
    bias = bias_figures(raw0, a0["clk"])
    figures = figures_of(raw0, rises0, vdd, sch, f_target, pilot_run, sd=sd)
    figures.update(bias)
    if "step_at" in sch:
        figures["code_trend_ppm"] = cf["code_trend_ppm"]
        figures["code_trend_all_ppm"] = cf["trend_all_ppm"]
        # model_agreement: the model's step response on the same registers, with the deck's own code step as K_DCO
        figures.update(agreement(raw0, nominal, vdd, sch, model_params(regs, dtc["step"], dtc["t0"], kdco_deck,
                                                                       info["pilot_tdc_step_ps"] * 1e-12), sd=sd))
    if mode.startswith("settle"):
        for k, e in window_errors(raw0, vdd, f_target):
            print(f"# window rises {k} to {k + 16}: {e:+.2f} ppm")
        smp = tdc_samples(raw0, vdd, rises0, range(J0, J0 + 4))
        tau = float(np.mean([sm["tau"] for sm in smp]))
        figures["tdc_step_ps"] = tau * 1e12
        edges_corr = ckv + sd(ckv) / f_target
        figures.update(settle_figures(edges_corr, a0["clk"], a0["phi"][a0["phv"] == 1], tau * f_target, f_target))
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    print(f"cpu_s = {_child_cpu():.1f}")
    if "step_at" in sch and not 0 < first["n"] < 8:
        # the plan's section 7: the main run starts only from an in-window sample (design review V44)
        print(f"loopbench: the main run's first sample reads the TDC at full scale (n = {first['n']})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ValueError, FileNotFoundError) as e:
        print(f"loopbench: {e}", file=sys.stderr)
        sys.exit(1)
