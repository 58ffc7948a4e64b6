# ==============================================================================================================
# driftbench: the `drift` command bench (S1, V7, V8): the DCO's band records at both extremes, then the model's
# supply and temperature ramp from one to the other, both ways
# ==============================================================================================================
"""The drift bench, run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER/_PROCESS/_VDD/_TEMP set:

    python3 -m maaedgepredictclock.driftbench                   # band records at both extremes, then the ramps
    python3 -m maaedgepredictclock.driftbench --bands FILE      # the ramps alone on a saved drift_bands.json

It prints `name = number` lines and exits non-zero if a simulation failed or the model could not run. The
ramp's equations are M19 to M22 of the README's section on the model.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from . import model

# ---- S1's two extremes at the corner's process (design review S1): cold and high supply, hot and low supply
EXTREMES = {"cold": {"temp": -40.0, "vdd": 1.89}, "hot": {"temp": 125.0, "vdd": 1.71}}
# ---- the ramps: the channels (UQ5.16 words) and the cycles of each part of a run
CHANNELS = (590234, 810680, 1178993)    # 9.00626 (450.3 MHz), 12.37 (618.5 MHz), 17.99 (899.5 MHz)
HOLD_CYCLES = 20000                     # at the start extreme: lock and settle before the ramp
RAMP_CYCLES = 400000                    # the ramp, 8 ms: 2,500 times the integral path's 160-cycle time constant
END_CYCLES = 20000                      # held at the far extreme after the ramp


# ------------------------------------------------------------------------------------------- measurement

def extreme_env(env: dict, name: str, temp: float, vdd: float) -> dict:
    """A copy of the corner's environment in its own folder, its header's temperature and supply set to one
    extreme (the process, models and seed as signoff wrote them)."""
    d = env["dir"] / name
    d.mkdir(exist_ok=True)
    shutil.copy(env["dir"] / ".spiceinit", d / ".spiceinit")
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    new, nt = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    new, nv = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", new)
    if nt != 1 or nv != 1:
        raise RuntimeError(f"the header {env['SIGNOFF_HEADER']} has {nt} .temp and {nv} vdd lines, one each expected")
    hdr = d / "header.spice"
    hdr.write_text(new)
    out = dict(env)
    out.update({"SIGNOFF_HEADER": str(hdr), "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_VDD": f"{vdd:g}", "vdd": vdd,
                "dir": d, "SIGNOFF_CORNER": f"{env['SIGNOFF_CORNER']} at {temp:g} C, {vdd:g} V"})
    return out


def measure_extremes(env: dict) -> dict:
    """Every band at fine 32 and 224 on transistors (blocks.measure_bands) at both extremes, cold then hot, one
    ngspice run at a time (signoff's 8 workers already fill CI's 8 cores). Written to
    $SIGNOFF_DIR/drift_bands.json and returned."""
    from . import blocks
    from . import loopbench as lb
    w0 = time.time()
    res = {}
    for name, ex in EXTREMES.items():
        try:
            res[name] = blocks.measure_bands(extreme_env(env, name, ex["temp"], ex["vdd"]))
        except Exception as e:                  # any failed run fails the bench
            raise RuntimeError(f"band records failed: {name}: {type(e).__name__}: {e}") from e
    out = {"corner": env["SIGNOFF_CORNER"], "process": env.get("SIGNOFF_PROCESS", ""),
           "run": f"python3 -m maaedgepredictclock.driftbench (signoff command bench), corner {env['SIGNOFF_CORNER']}, "
                  f"{blocks._commit()}, {lb.netlist_kind(env)}; {lb._child_cpu():.0f} s of ngspice CPU, "
                  f"{time.time() - w0:.0f} s wall",
           "extremes": {n: {**EXTREMES[n], "bands": res[n]} for n in EXTREMES}}
    (env["dir"] / "drift_bands.json").write_text(json.dumps(out, indent=1))
    return out


def load_bands(src) -> dict:
    """drift_bands.json (a path or its dict): both extremes, 32 bands each, every frequency finite and a rising
    fine gain in each band. A fault never defaults."""
    if isinstance(src, (str, Path)):
        try:
            src = json.loads(Path(src).read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise model.ModelError(f"drift_bands.json: cannot read {src}: {e}") from None
    out = {"run": str(src.get("run", "")), "corner": str(src.get("corner", ""))}
    for n in EXTREMES:
        try:
            rows = src["extremes"][n]["bands"]
        except (KeyError, TypeError):
            raise model.ModelError(f"drift_bands.json: extremes.{n}.bands missing") from None
        if not isinstance(rows, list) or len(rows) != 32:
            raise model.ModelError(f"drift_bands.json: extremes.{n}.bands must list the 32 bands")
        rec = []
        for i, r in enumerate(rows):
            try:
                b, f32, f224 = r["band"], r["f32_hz"], r["f224_hz"]
            except (KeyError, TypeError):
                raise model.ModelError(f"drift_bands.json: {n} band {i}: band, f32_hz or f224_hz missing") from None
            ok = all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in (f32, f224))
            if b != i or not ok or not 0 < f32 < f224:
                raise model.ModelError(f"drift_bands.json: {n} band {i}: {r!r} is not a rising fine gain")
            rec.append((float(f32), float(f224)))
        out[n] = np.array(rec)
    return out


# ------------------------------------------------------------------------------------------- model and output

def detector_figures() -> dict:
    """The DTC, TDC and snap as the ramp's phase detector sees them: the typed tt figures of the logic bench's
    plant (README section 5.3), held over the ramp; the ramp moves the DCO alone."""
    from . import plant
    b = plant.corner_blocks("tt")
    return {"t0": b.dtc_t0_s, "step": b.dtc_step_s, "tau": b.tdc_step_s,
            "lead": b.tdc_w0_s + 4 * b.tdc_step_s - b.arm_s}


def report(out: dict) -> list[str]:
    """The rows' figures, the details, then one comment line a run."""
    rows = ("drift_slips", "drift_hops", "loop_gain_min", "loop_gain_max", "bw_min_mhz", "bw_max_mhz", "peaking_db")
    more = ("drift_net_slips", "drift_lock_drops", "drift_cal_fail", "drift_excursions", "drift_phase_max_ui",
            "drift_tdc_sat_cycles")
    lines = [f"{k} = {out[k]:.6g}" for k in rows + more]
    for r in out["runs"]:
        if "cal_fail" in r:
            lines.append(f"# {r['way'].replace('_', ' to ')}, FCW {r['fcw']:.5f}: {r['cal_fail']}; counted as not LOCKED")
            continue
        hops = ", ".join(f"{h['from']}->{h['to']} at x {h['x']:.3f} (G_b {h['gb_before']} -> record {h['gb_record']}"
                         + (f" -> measured {h['gb_measured']})" if "gb_measured" in h else ", not measured)")
                         for h in r["hops"]) or "none"
        loss = ", ".join(f"{why} at {k}" for k, why in r["losses"]) or "none"
        lines.append(f"# {r['way'].replace('_', ' to ')}, FCW {r['fcw']:.5f}: band {r['band']}, "
                     f"LOCKED at {r['locked_at']}; "
                     f"hops {hops}; net slips {r['net_slips']}, LOCKED fell {len(r['drops'])}, losses {loss}, "
                     f"excursions beyond the window {len(r['excursions'])}; gain "
                     f"{r['gain_min']:.3f} .. {r['gain_max']:.3f} (start {r['gain_start']:.3f}, before the first hop "
                     f"{r['gain_first_hop']:.3f}, end {r['gain_end']:.3f}); "
                     f"bw {r['bw'][0] / 1e6:.3f} .. {r['bw'][1] / 1e6:.3f} MHz; |phi| max {r['phi_max']:.3f} UI")
    return lines


# ------------------------------------------------------------------------------------------- main

def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="driftbench")
    ap.add_argument("--bands", help="drift_bands.json to run the ramps on (no transistor run)")
    ap.add_argument("--measure-only", action="store_true", help="the band records only")
    a = ap.parse_args(argv)
    if a.bands:
        src = a.bands
    else:
        try:
            from . import loopbench
            src = measure_extremes(loopbench.corner_env())
        except Exception as e:                    # any failed measurement fails the bench
            print(f"drift: band records failed: {type(e).__name__}: {e}", file=sys.stderr)
            return 1
    try:
        bands = load_bands(src)
    except model.ModelError as e:
        print(f"drift: {e}", file=sys.stderr)
        return 1
    print(f"# band records of {bands['corner'] or 'the file given'}: {bands['run'] or 'no run named'}")
    for n in EXTREMES:
        r = bands[n]
        print(f"# {n} ({EXTREMES[n]['temp']:g} C, {EXTREMES[n]['vdd']:g} V): {r[:, 0].min() / 1e6:.1f} to "
              f"{r[:, 1].max() / 1e6:.1f} MHz over the bands at fine 32 and 224")
    if a.measure_only:
        return 0
    t = time.process_time()
    try:
        out = model.drift_figures(bands["cold"], bands["hot"], CHANNELS, (HOLD_CYCLES, RAMP_CYCLES, END_CYCLES),
                                  detector_figures())
    except model.ModelError as e:
        print(f"drift: {e}", file=sys.stderr)
        return 1
    print("\n".join(report(out)))
    print(f"# model: {time.process_time() - t:.1f} s of CPU on the band records of {bands['run'] or 'the file given'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
