# ==============================================================================================================
# modelbench: the `model` command bench (the block measurements at the corner, then the phase-domain model)
# ==============================================================================================================
"""Run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER/_VDD/_TEMP set:

    python3 -m maaedgepredictclock.modelbench                     # blocks on transistors, then the model
    python3 -m maaedgepredictclock.modelbench --blocks FILE       # the model alone on a given blocks.json
    python3 -m maaedgepredictclock.modelbench --blocks FILE --plot PNG   # and its phase-noise plot

It prints `name = number` lines, then the jitter table, spurs and TDC floors by channel as comments, and exits
non-zero if a block measurement failed or the model could not run; jitter_ps only where M23 lets it stand
(README section 4.8).
"""

from __future__ import annotations

import argparse
import sys
import time

from . import model


# ------------------------------------------------------------------------------------------- output

def report(out: dict) -> list[str]:
    """The bench's figure lines: the rows' figures first (jitter_ps only where it stands), then the jitter
    figures beside it, the jitter table and the details."""
    rows = ("bw_min_mhz", "bw_max_mhz", "peaking_db") + (("jitter_ps",) if out["jitter_valid"] else ()) + (
        "spur_dbc", "lms_cycles", "tdc_floor_error_db")
    lines = [f"{k} = {out[k]:.6g}" for k in rows]
    lines += [f"jitter_valid = {int(out['jitter_valid'])}", f"jitter_linear_ps = {out['jitter_linear_ps']:.6g}",
              f"jitter_td_ps = {out['jitter_td_ps']:.4g}", f"jitter_fd_nominal_ps = {out['jitter_fd_nominal_ps']:.4g}",
              f"jitter_td_error_db = {out['jitter_td_error_db']:.3g}",
              f"sigma_e_ui = {out['sigma_e_ui']:.4g}", f"sigma_e_ps = {out['sigma_e_ps']:.4g}",
              f"tdc_half_window_ps = {out['tdc_half_window_ps']:.4g}",
              f"jitter_window_ratio = {out['jitter_window_ratio']:.3g}", f"clip_share = {out['clip_share']:.4g}"]
    lines += [f"jitter_{k}_ps = {v:.4g}" for k, v in out["jitter_table"].items()]
    lines += [f"jitter_dco_ps = {out['jitter_dco_ps']:.4g}"]
    lines += [f"dco_share_{k}_pct = {v:.3g}" for k, v in out["dco_share_pct"].items()]
    lines += [f"dco_l1m_{k}_dbc_hz = {v:.5g}" for k, v in out["dco_l1m_dbc_hz"].items()]
    lines += [f"jitter_gain = {out['jitter_gain']:.3g}",
              f"lms_wander_pct = {out['lms_wander_pct']:.3g}",
              f"lms_converged = {int(out['lms_converged'])}",
              f"spur_fcw = {out['spur_fcw']:.6f}", f"spur_hz = {out['spur_hz']:.6g}",
              f"spur_unlocked = {out['spur_unlocked']}",
              f"tdc_floor_mean_db = {out['tdc_floor_mean_db']:.4g}",
              f"tdc_floor_channel_max_db = {out['tdc_floor_channel_max_db']:.4g}",
              f"tdc_floor_inloop_error_db = {out['tdc_floor_inloop_error_db']:.4g}",
              f"tdc_floor_inloop_dbc_hz = {out['tdc_floor_inloop_dbc_hz']:.5g}",
              f"tdc_floor_formula_dbc_hz = {out['tdc_floor_formula_dbc_hz']:.5g}",
              f"s3_kerr_pct = {out['s3_kerr_pct']:.3g}", f"s3_spur_dbc = {out['s3_spur_dbc']:.4g}"]
    return lines


def table(out: dict) -> list[str]:
    """The jitter table by source, as comment lines (the figures above carry the numbers)."""
    rows = [f"# jitter at 900 MHz (FCW 17.99), 10 kHz to 25 MHz, loop gain {out['jitter_gain']:.2f} x nominal:"]
    share = {f"dco_{k}": v for k, v in out["dco_share_pct"].items()}
    rows += [f"#   {model.JITTER_NAMES[k]:<58s} {out['jitter_table'][k]:7.2f} ps"
             + (f"  ({share[k]:.1f} % of the DCO's power)" if k in share else "") for k in model.JITTER_SOURCES]
    rows.append(f"#   {'the DCO, RSS of its four paths':<58s} {out['jitter_dco_ps']:7.2f} ps")
    rows.append(f"#   {'RSS (linear)':<58s} {out['jitter_linear_ps']:7.2f} ps")
    if out["jitter_valid"]:
        rows.append("# the linear figure stands: 3 sigma_e inside the TDC's half-window, the time-domain lane within "
                    "1 dB")
    else:
        rows.append(f"# the linear figure does not stand (no jitter_ps, the row is not met): 3 sigma_e = "
                    f"{3 * out['sigma_e_ps']:.1f} ps against the half-window {out['tdc_half_window_ps']:.1f} ps, "
                    f"{out['clip_share']:.1%} of the TDC readings at its ends; the time-domain lane "
                    f"{out['jitter_td_ps']:.2f} ps, {out['jitter_td_error_db']:+.2f} dB from the linear "
                    f"{out['jitter_fd_nominal_ps']:.2f} ps at the same gain, both at the reference rises")
    rows += [f"# spur at FCW {fcw}: {v:.1f} dBc" for fcw, v in out["spur_by_channel"].items()]
    rows += [f"# TDC floor on the known step at FCW {fcw}: {v:+.2f} dB" for fcw, v in out["tdc_floor_by_channel"].items()]
    return rows


# ------------------------------------------------------------------------------------------- main

def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="modelbench")
    ap.add_argument("--blocks", help="blocks.json to run the model on (no block measurement)")
    ap.add_argument("--plot", help="write the phase noise by source at 900 MHz to this PNG")
    a = ap.parse_args(argv)
    if a.blocks:
        src = a.blocks
    else:
        try:
            from . import blocks, loopbench
            src = blocks.measure(loopbench.corner_env())
        except Exception as e:                    # any failed measurement fails the bench
            print(f"model: block measurement failed: {type(e).__name__}: {e}", file=sys.stderr)
            return 1
    t = time.process_time()
    try:
        out = model.figures(src, plot=a.plot, label=a.blocks or "blocks.json measured at this corner")
    except model.ModelError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print("\n".join(report(out)))
    print("\n".join(table(out)))
    print(f"# model: {time.process_time() - t:.1f} s of CPU on blocks of corner {out['corner']} ({out['run']})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
