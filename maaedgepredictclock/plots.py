# ==============================================================================================================
# plots: the datasheet's small plots (lock transient, DCO tuning curves), from the runs that made them
# ==============================================================================================================
"""The datasheet's small plots, from the runs that made them.

    python3 -m maaedgepredictclock.plots lock RAW PNG      lock transient of a loop run (loop.raw)
    python3 -m maaedgepredictclock.plots tuning LOG PNG    DCO tuning curves from the dco bench's run.log

Each plot says in its title which run made it and that it is a schematic (transistor) figure; the datasheet
generator (datasheet.py) gives each its own title with the run's commit.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .loopanalysis import analyse, lsq_frequency
from .loopspice import F_REF, FCW
from .rawfile import read_raw


# ------------------------------------------------------------------------------------------- matplotlib

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ------------------------------------------------------------------------------------------- lock transient

def lock(raw_path: str, png: str, title: str | None = None) -> None:
    raw = read_raw(raw_path)
    t = raw["time"]
    vdd = float(np.max(raw["v(clk_ref)"]))
    a = analyse(raw, vdd, [])
    clk = a["clk"]
    valid = a["phv"] == 1
    f_target = FCW * F_REF
    out = measure.crossings(t, raw["v(clkout)"], vdd / 2, "rise")
    ckv = measure.crossings(t, raw["v(xpll.ckv)"], vdd / 2, "rise")
    edges = out if out.size > 10 else ckv
    fr, tm = [], []
    for k in range(len(clk) - 1):
        e = edges[(edges >= clk[k]) & (edges < clk[k + 1])]
        if e.size >= 3:
            fr.append(measure.ppm_error(lsq_frequency(e), f_target))
            tm.append(0.5 * (clk[k] + clk[k + 1]))
    plt = _plt()
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    ax[0].step(clk[valid] * 1e9, a["phi"][valid], where="post")
    ax[0].set_ylabel("phase error (UI)")
    ax[1].step(clk * 1e9, a["otw"], where="post", label="OTW (before the Sigma-Delta)")
    ax[1].step(clk * 1e9, a["fine"], where="post", label="fine code", alpha=0.6)
    ax[1].set_ylabel("fine (LSB)")
    ax[1].legend(fontsize=7)
    ax[2].plot(np.array(tm) * 1e9, fr, "o-", ms=3)
    ax[2].set_ylabel("f error (ppm)")
    ax[2].set_xlabel("time (ns)")
    ax[0].set_title(title or f"Closed loop on transistors (schematic), FCW 17.99: {Path(raw_path).parent.name} run",
                    fontsize=9)
    for x in ax:
        x.grid(alpha=0.3)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=80)


# ------------------------------------------------------------------------------------------- tuning curves

def tuning(log_path: str, png: str, title: str | None = None) -> None:
    text = Path(log_path).read_text()
    pts = {}
    for m in re.finditer(r"(?m)^f_b(\d+)_f(\d+)_mhz\s*=\s*([-+0-9.eE]+)", text):
        pts.setdefault(int(m.group(1)), {})[int(m.group(2))] = float(m.group(3))
    if not pts:
        raise ValueError(f"{log_path}: no f_bNN_fNNN_mhz figures")
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for b in sorted(pts):
        codes = sorted(pts[b])
        ax.plot(codes, [pts[b][c] for c in codes], "-", lw=1)
    ax.axhline(450, color="k", ls="--", lw=0.8)
    ax.axhline(900, color="k", ls="--", lw=0.8)
    ax.set_xlabel("fine code")
    ax.set_ylabel("f (MHz)")
    ax.set_title(title or f"DCO tuning, every band (schematic, dco bench, {Path(log_path).parent.name})", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=80)


# ------------------------------------------------------------------------------------------- command

def main(argv: list[str]) -> int:
    if len(argv) != 3 or argv[0] not in ("lock", "tuning"):
        print(__doc__, file=sys.stderr)
        return 2
    {"lock": lock, "tuning": tuning}[argv[0]](argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
