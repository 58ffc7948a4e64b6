# ==============================================================================================================
# blocks: the phase-domain model's block figures on transistors at the corner (blocks.json)
# ==============================================================================================================
"""Block measurements for the phase-domain model, run inside a signoff command bench (the `model` bench) with
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; every deck includes that header and netlist.

    measure(loopbench.corner_env())  ->  dict, also written to $SIGNOFF_DIR/blocks.json
    python3 -m maaedgepredictclock.blocks   # the same, at the corner that signoff set

What each measurement runs is in its function's docstring and in blocks.json's noise.method; the design runs and
their failures are in doc/notes/blocks-measurements.md. Any failed simulation or missing figure raises BlockError
(the bench then exits non-zero).
"""

from __future__ import annotations

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import loopbench as lb
from . import measure as wave

F_REF = lb.F_REF
T_REF = lb.T_REF
F_OSC = 900e6                        # the noise point (the plan's budget is at 900 MHz)
F_LOW = 450e6                        # the other end of the range: the DTC's codes span its period
NOISE_F = np.logspace(3, 8, 51)      # Hz: the model's grid, 10 points a decade
BAND_FINE = (32, 224)                # the band search's two fine codes
TDC_STAGES = 8
KICKS = 24                           # charge kicks of the ISF run, one every KICK_EVERY cycles (at most 32 slots)
KICK_EVERY = 3
KICK_Q = 2e-15                       # C a kick: under 1 % of q_max, so the ring stays linear
KICK_W = 4e-12                       # s: the kick's triangle, short beside a 1.1 ns period
ISF_HARMONICS = 5
RING_POINTS = 12                     # bias points of the ring over one cycle for .noise
DTC_FULL_TAP = 2                     # the tap whose fine codes are measured (even tree; code 12 is tap 3, odd)
DTC_TOP_CODE = 252                   # a cycle at this code runs every tap of the line
DTC_NOISE_CODE = 8                   # the DTC path whose stages' noise is measured (tap 2, even tree)
DCO_PATHS = ("ring_inv", "starve", "dac", "bias")   # blocks.json's noise.dco_side: the DCO's noise by path
TAIL_DI = 20e-6                      # A into VSN and into VDP for df/dI: 0.5 % of the tail, 4 MHz of f at fast


class BlockError(RuntimeError):
    """A simulation failed, or a figure is missing or not finite."""


def _finite(x, what: str) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise BlockError(f"{what}: missing or not finite")
    return a


# ------------------------------------------------------------------------------------------- one ngspice at a time

NGSPICE_AT_ONCE = 1                  # every deck waits for the one before it: the bench takes one core, its
                                     # signoff worker's (design review V21, V33)


# ------------------------------------------------------------------------------------------- the cells' ports

# The bias cell is instantiated as loopbench's decks have it (lb.BIAS_LINE, BYP low: the bench measures the running
# bias, filters in), after a check of its ports by name in $SIGNOFF_NETLIST.
RING_PORTS = ("N1", "N2", "N3", "VSN")         # the ring's nodes that the decks hold or start, by port name


def subckt_ports(sub: str) -> list[str]:
    """The ports of a .subckt block (its first line and any + lines, parameters left out)."""
    head = [sub.split("\n", 1)[0]]
    for ln in sub.split("\n")[1:]:
        if not ln.startswith("+"):
            break
        head.append(ln[1:])
    return [w for w in " ".join(head).split()[2:] if "=" not in w]


def _netlist(env: dict) -> str:
    return Path(env["SIGNOFF_NETLIST"]).read_text()


def bias_line(env: dict) -> str:
    """The bias cell's instance (its ports checked by name against the cell in $SIGNOFF_NETLIST)."""
    try:
        lb.check_bias_ports(env)
    except lb.BenchError as e:
        raise BlockError(str(e)) from None
    return lb.BIAS_LINE


def dco_cal_top(env: dict, bitsrc: str) -> str:
    """loopbench's DCO deck (bit sources, bias, DCO, CKV's load) with the given bit sources."""
    bias_line(env)
    return lb.DCO_CAL_TOP.format(vdd=env["vdd"], bitsrc=bitsrc)


def ring_nodes(env: dict) -> dict:
    """The ring's nodes as nets of the DCO decks, by name: N1..N3 and VSN from spice/dco.spice's xring line and
    the ring cell's ports in $SIGNOFF_NETLIST, VDP (the starved upper rail) a port of the ring or its internal
    node. Keys n1, n2, n3, vsn, vdp (e.g. xdco.n1, xdco.xring.vdp). A missing node raises."""
    text = (lb.ROOT / "spice/dco.spice").read_text()
    m = re.search(r"(?im)^xring\s+(.*(?:\n\+.*)*)", text)
    if not m:
        raise BlockError("spice/dco.spice has no xring line")
    words = [w for w in m.group(1).replace("\n+", " ").split() if "=" not in w]
    nets, cell = words[:-1], words[-1]
    sub = subckt_text(_netlist(env), cell)
    ports = [x.upper() for x in subckt_ports(sub)]
    if len(ports) != len(nets):
        raise BlockError(f"xring: {len(nets)} nets for the {len(ports)} ports of {cell}")
    by = dict(zip(ports, nets))
    miss = [x for x in RING_PORTS if x not in by]
    if miss:
        raise BlockError(f"{cell} has no port {', '.join(miss)} (ports {' '.join(ports)})")
    out = {x.lower(): f"xdco.{by[x]}".lower() for x in RING_PORTS}
    if "VDP" in by:
        out["vdp"] = f"xdco.{by['VDP']}".lower()
    elif any(ln.lower().startswith("x") and "vdp" in ln.lower().split() for ln in sub.splitlines()):
        out["vdp"] = "xdco.xring.vdp"
    else:
        raise BlockError(f"{cell} has no node VDP (its starved upper rail) to start the ring from")
    return out


# ------------------------------------------------------------------------------------------- DCO

def measure_bands(env: dict) -> list[dict]:
    """Every band at fine 32 and 224 on transistors: the bias and the DCO as loopbench's calibration deck has
    them, one run a case in one deck, band by band (224 then 32). As the DCO bench does, each run's time step
    comes from the run before (4 periods from the 3rd rise, the step 1/50 of the last period) and its ring starts
    with its rails where the last run left them. Each run ends 0.5 ns and 9 of the last periods after its start,
    past the 7th rise for a period up to 30 % longer than the last (the largest step between two cases, at fast,
    is 22.5 %); nothing after that rise is read, so the frequencies are those of the longer runs to the digit."""
    vdd = env["vdd"]
    top = dco_cal_top(env, lb._bit_sources(vdd))
    rn = ring_nodes(env)
    h = vdd / 2
    cases = [(b, f) for b in range(32) for f in (BAND_FINE[1], BAND_FINE[0])]
    lines = [".control", "set num_threads=1", "let tprev = 1n", "let vs = 0.3", f"let vp = {vdd - 0.1:g}"]
    for b, f in cases:
        c = lb.dco_case(b, f, f"b{b}f{f}")
        lines += [f"alterparam {k}={v}" for k, v in c["params"].items()]
        lines += ["alterparam pvsn = $&vs", "alterparam pvdp = $&vp", "reset",
                  "let tmax = tprev/50", "let tstop = 0.5n + 9*tprev",
                  "tran $&tmax $&tstop 0 $&tmax",
                  f"meas tran ta when v(CKV)={h:g} rise=3", f"meas tran tb when v(CKV)={h:g} rise=7",
                  f"meas tran vsa avg v({rn['vsn']}) from=ta to=tb", f"meas tran vpa avg v({rn['vdp']}) from=ta to=tb",
                  "let tprev = (tb - ta)/4", "let vs = vsa", "let vp = vpa", "let fq = 1/tprev",
                  f"echo \"cal_{c['tag']} = $&fq\""]
    ic = f".param pvsn=0.3 pvdp=1.7\n.ic v({rn['n1']})=0 v({rn['vsn']})={{pvsn}} v({rn['vdp']})={{pvdp}}\n"
    name = "blk_dco"
    deck = (f"* DCO bands for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top) + top + ic + lb.DCO_OPTIONS + "\n"
            + "\n".join(lines) + "\n.endc\n.end\n")
    vals = lb._echoed(_run_plain(env, deck, name))
    rows = []
    for b in range(32):
        f32, f224 = vals.get(f"b{b}f{BAND_FINE[0]}"), vals.get(f"b{b}f{BAND_FINE[1]}")
        _finite([f32 if f32 is not None else np.nan, f224 if f224 is not None else np.nan], f"band {b}")
        if not f224 > f32 > 0:
            raise BlockError(f"band {b}: fine 224 ({f224 / 1e6:.2f} MHz) not above fine 32 ({f32 / 1e6:.2f} MHz)")
        rows.append({"band": b, "f32_hz": f32, "f224_hz": f224})
    return rows


def band_for(rows: list[dict], f: float) -> tuple[int, float]:
    """The band whose [f32, f224] holds f nearest its middle, and the fine code for f by linear interpolation
    (the band search's SELECT)."""
    best = None
    for r in rows:
        lo, hi = r["f32_hz"], r["f224_hz"]
        if lo <= f <= hi:
            s = abs(f - 0.5 * (lo + hi)) / (hi - lo)
            if best is None or s < best[0]:
                best = (s, r["band"], BAND_FINE[0] + (f - lo) / (hi - lo) * (BAND_FINE[1] - BAND_FINE[0]))
    if best is None:
        raise BlockError(f"no band holds {f / 1e6:.1f} MHz between fine {BAND_FINE[0]} and {BAND_FINE[1]}")
    return best[1], best[2]


# ------------------------------------------------------------------------------------------- DTC

def _control(name: str, save: list[str]) -> str:
    """The decks' control block: one thread, the saved vectors run and written to NAME.raw."""
    return (".control\nset num_threads=1\nsave " + " ".join(save) + "\nrun\n"
            + f"write {name}.raw " + " ".join(save) + "\n.endc\n.end\n")


def _run(env: dict, deck: str, name: str) -> dict:
    """One deck through the loop bench's runner; a failed simulation raises BlockError."""
    try:
        return lb.run_ngspice(env, deck, name)
    except lb.BenchError as e:
        raise BlockError(str(e)) from None


_code_sources = lb.code_sources   # the code bits as the loop bench's DTC calibration feeds them


def dtc_run(env: dict, seq: list[int], name: str, extra_save: list[str] = ()) -> dict:
    """One transient of the reference through ref_buf and the DTC, a code a reference cycle (``seq``), FREF_DLY
    loaded by snap. Returns, a cycle each: the FREF_P rise, the delay to the FREF_DLY rise, and the tap times
    (T_j rise less the FREF_P rise) of the taps that the cycle ran; and the raw vectors."""
    vdd = env["vdd"]
    t_first = 5e-9
    rises = [t_first + k * T_REF for k in range(len(seq))]
    ref = lb.pwl_clock("ref", "REFIN", rises, vdd)
    top = lb.DTC_CAL_TOP.format(vdd=vdd, refsrc=ref, codesrc=_code_sources(seq, rises, vdd))
    if extra_save:
        top += _alias_lines(env)
    taps = [f"v(xdtc.t{j})" for j in range(64)]
    save = ["v(REFIN)", "v(FREF_P)", "v(FREF_DLY)"] + taps + list(extra_save)
    tstop = rises[-1] + 12e-9
    deck = (f"* DTC transfer for the model at {env['SIGNOFF_CORNER']}: codes {seq}\n"
            + lb.includes(env, ["spice/dtc.spice"], name, top) + top
            + ".options method=trap klu trtol=1\n"
            + f".tran 5p {tstop:.4e} 0 400p\n"
            + _control(name, save))
    raw = _run(env, deck, name)
    t = raw["time"]
    h = vdd / 2
    rp = wave.crossings(t, raw["v(fref_p)"], h, "rise")
    rd = wave.crossings(t, raw["v(fref_dly)"], h, "rise")
    cycles = []
    for k, tr in enumerate(rises):
        p = rp[(rp > tr) & (rp < tr + 5e-9)]
        if p.size != 1:
            raise BlockError(f"DTC run {name}: cycle {k}: {p.size} FREF_P rises")
        d = rd[(rd > p[0]) & (rd < p[0] + 8e-9)]
        if d.size < 1:
            raise BlockError(f"DTC run {name}: cycle {k} (code {seq[k]}): no FREF_DLY rise")
        tap = {}
        for j in range(64):
            v = raw[taps[j].lower()]
            if not np.any((v[1:] >= h) & (v[:-1] < h)):
                continue
            c = wave.crossings(t, v, h, "rise")
            c = c[(c > p[0]) & (c < p[0] + 10e-9)]
            if c.size:
                tap[j] = float(c[0] - p[0])
        cycles.append({"code": seq[k], "t_p": float(p[0]), "delay": float(d[0] - p[0]), "taps": tap})
    return {"cycles": cycles, "raw": raw}


def dtc_reconstruct(top_taps: dict, full: dict, codes: list[int]) -> np.ndarray:
    """Delay at every code in ``codes`` from the tap times of one cycle that runs every tap (``top_taps``: tap
    -> T_j) and measured delays (``full``: code -> delay): the five codes 4j0 .. 4j0 + 4 of one tap j0, and code
    4j1 of a tap j1 of the other parity.

    Code 4j + k takes taps j and j + 1 through the tree of j's parity p:
        D(4j) = T_j + d_p,   D(4j + k) = D(4j) + w(k) (D(4j + 4) - D(4j)),
    with the tree offsets d_p = D(4j) - T_j at the measured taps and the fine weights w(k) of tap j0. The two
    trees are mirror images and the slices are symmetric, so both parities share w (checked at slow: the weights
    of taps 2 and 3 differ by under 0.9 ps, doc/notes/blocks-measurements.md)."""
    w = None
    for c0 in sorted(c for c in full if c % 4 == 0):
        if all(c0 + k in full for k in range(5)):
            span = full[c0 + 4] - full[c0]
            if not span > 0:
                raise BlockError(f"DTC: codes {c0} and {c0 + 4} are not increasing ({span * 1e12:.2f} ps)")
            w = [(full[c0 + k] - full[c0]) / span for k in range(4)]
            break
    if w is None:
        raise BlockError("DTC: no tap with all five codes 4j .. 4j + 4 measured for the fine weights")
    off = {}
    for c0 in sorted(c for c in full if c % 4 == 0):
        j0 = c0 // 4
        if j0 not in top_taps:
            raise BlockError(f"DTC: no time of tap {j0} in the cycle that runs every tap")
        off.setdefault(j0 % 2, full[c0] - top_taps[j0])
    if set(off) != {0, 1}:
        raise BlockError(f"DTC: code 4j of an even and of an odd tap are needed, have parities {sorted(off)}")
    out = []
    for c in codes:
        j, k = divmod(int(c), 4)
        if j + 1 not in top_taps or j not in top_taps:
            raise BlockError(f"DTC: code {c} needs taps {j} and {j + 1}, not both in the top cycle")
        d0 = top_taps[j] + off[j % 2]
        d1 = top_taps[j + 1] + off[(j + 1) % 2]
        out.append(d0 + w[k] * (d1 - d0))
    return np.array(out)


def measure_dtc(env: dict) -> dict:
    """The DTC's transfer over the codes of one 450 MHz period (which hold those of a 900 MHz one): one run of
    DTC_TOP_CODE (every tap's time), codes 8 to 12 (tap 2's fine codes, tap 3's code 12), the rest
    reconstructed."""
    full_codes = [4 * DTC_FULL_TAP + k for k in range(5)]          # tap 2's fine codes and tap 3's code 12
    # the first cycle starts from the operating point, where the code latch's enable flop has no defined state
    # (at fast its segments stayed gated): a warm-up cycle, then the code that runs every tap. One transient: cut
    # in two (each after a warm-up cycle) it moved the transfer by up to 0.5 ps and the model's spur at slow by
    # 8 dB (runs/model-bench-wall.txt)
    # The fine codes are read after one more cycle at the first of them: a cycle that follows a code-252 cycle carries
    # the code latch's history (on the drawn cell as first drawn, code 8 after 252 read 102 ps early at slow, one tap:
    # doc/notes/dtc-history-model.md), which the drawn DTC's own history row judges; the transfer is the static one.
    # The warm-up cycle is at code 0, so that the operating point is found at code 0 as in every other DTC deck: at
    # fast the redrawn cell's operating point at code 252 was not found (doc/notes/dtc-history-model.md).
    seq = [0, DTC_TOP_CODE, full_codes[0]] + full_codes
    r = dtc_run(env, seq, "blk_dtc", extra_save=_dtc_noise_nodes())
    r["cycles"] = r["cycles"][1:]
    cyc = r["cycles"]
    top = cyc[0]["taps"]
    if len(top) != 64:
        raise BlockError(f"DTC: the code-{DTC_TOP_CODE} cycle ran {len(top)} of 64 taps")
    full = {c["code"]: c["delay"] for c in cyc[2:]}
    step = (full[full_codes[-1]] - full[full_codes[0]]) / (full_codes[-1] - full_codes[0])
    if not step > 0:
        raise BlockError(f"DTC: step {step * 1e12:.2f} ps is not positive")
    # codes 0 .. one 450 MHz period and one more, from the slope of the whole line
    slope = (top[63] - top[0]) / 252
    n = int(math.ceil(1.0 / F_LOW / slope)) + 1
    if n + 1 > 252:
        raise BlockError(f"DTC: one 450 MHz period needs {n} codes at {slope * 1e12:.2f} ps, over 252")
    codes = list(range(0, n + 1))
    dl = dtc_reconstruct(top, full, codes)
    return {"codes": codes, "delay_s": [float(x) for x in dl], "step_s": float(slope),
            "measured": sorted(full), "run": r}


# ------------------------------------------------------------------------------------------- TDC

TDC_TOP = """\
vdd  VDD  0 {vdd}
vddd VDDD 0 {vdd}
* START as it leaves snap (a kit buf_2 from a 100 ps edge); CKG held low until the line has settled
vst sts 0 pwl(0 0 1n 0 1.1n {vdd})
vck cks 0 pwl(0 0 4n 0 4.1n {vdd})
xbst sts 0 0 VDDD VDDD START sky130_fd_sc_hd__buf_2
xbck cks 0 0 VDDD VDDD CKG sky130_fd_sc_hd__buf_2
cst START 0 4f
cck CKG 0 4f
xtdc START CKG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD 0 tdc
* each Q into the logic's capture input (kit buf_1)
{loads}
"""


def tdc_step(times) -> float:
    """Least-squares slope of the stages' crossing times against the stage number (s a stage)."""
    t = _finite(times, "TDC crossing times")
    if t.size < 3:
        raise BlockError(f"TDC: {t.size} stage crossings, at least 3 needed")
    k = np.arange(t.size, dtype=float)
    step = float(np.polyfit(k, t, 1)[0])
    if not step > 0:
        raise BlockError(f"TDC: stage crossings do not advance (slope {step * 1e12:.2f} ps)")
    return step


def measure_tdc(env: dict) -> dict:
    """The TDC's stage delay as its SAFFs see it: the times at which each stage's pair crosses (Y_k = YB_k, the
    SAFF's decision point) after a START rise, and their slope against k."""
    vdd = env["vdd"]
    loads = "\n".join(f"xl{k} Q{k} 0 0 VDDD VDDD o{k} sky130_fd_sc_hd__buf_1" for k in range(8))
    top = TDC_TOP.format(vdd=vdd, loads=loads)
    save = [f"v(xtdc.y{k})" for k in range(8)] + [f"v(xtdc.yb{k})" for k in range(8)] + ["v(START)"]
    name = "blk_tdc"
    deck = (f"* TDC stage delay for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/tdc.spice"], name, top) + top
            + ".options method=trap\n.tran 1p 3.5n 0 2p\n"
            + _control(name, save))
    raw = _run(env, deck, name)
    t = raw["time"]
    t_start = wave.crossings(t, raw["v(start)"], vdd / 2, "rise")[0]
    cross = []
    for k in range(8):
        d = raw[f"v(xtdc.y{k})"] - raw[f"v(xtdc.yb{k})"]
        c = wave.crossings(t, d, 0.0, "both")
        c = c[c > t_start]
        if c.size == 0:
            raise BlockError(f"TDC: stage {k} does not switch after START")
        cross.append(c[0])
    return {"step_s": tdc_step(np.array(cross)), "stages": TDC_STAGES, "crossings_s": [c - t_start for c in cross]}


# ------------------------------------------------------------------------------------------- ring: ISF

def _dco_top(env: dict, band: int, fine: int) -> str:
    bits = lb._bit_sources(env["vdd"])
    for name, val in [(f"bb{k}", b) for k, b in enumerate(lb.code_bits(band, 5))] + \
                     [(f"bf{k}", b) for k, b in enumerate(lb.code_bits(fine, 8))]:
        bits = bits.replace(f".param {name}=0", f".param {name}={val}")
    return dco_cal_top(env, bits)


def _held_bias(env: dict, top: str, vbn: float, vbp: float, held: str | None = None) -> str:
    """The DCO deck's bias cell replaced by VBN and VBP held at (vbn, vbp) (or by the lines ``held``)."""
    line = bias_line(env)
    if top.count(line) != 1:
        raise BlockError("the DCO deck's bias line was not found to hold VBN and VBP")
    return top.replace(line, held or f"vbnh VBN 0 dc {vbn:.6f}\nvbph VBP 0 dc {vbp:.6f}")


# The ring's start, as loopbench.kick_setup has it, with the ring's nodes by name (ring_nodes) and the bias line
# of the cell in the netlist: a deck's .ic (first node low, rails at their running values); set by ring_start.
RING_IC = ""


def ring_start(env: dict, band: int, fine: int) -> str:
    """The ring's start at (band, fine): its first node low and its starved rails VSN and VDP at their running
    values, read from two 40 ns pilots of the DCO with its bias (the second from the first's values); at the
    operating point the ring sits at its trip point with the rails far off, and their jump lands on VBN through
    the starving array (doc/notes/dco-vbn-start-kick.md). Sets and returns RING_IC."""
    global RING_IC
    rn = ring_nodes(env)
    vdd = env["vdd"]
    ic = {"vsn": 0.3, "vdp": vdd - 0.3}
    top = _dco_top(env, band, fine)
    start = lambda v: f".ic v({rn['n1']})=0 v({rn['vsn']})={v['vsn']:.5f} v({rn['vdp']})={v['vdp']:.5f}\n"
    for it in range(2):
        RING_IC = start(ic)
        name = f"blk_ringstart{it}"
        deck = (f"* ring start pilot {it} for the model at {env['SIGNOFF_CORNER']}: band {band}, fine {fine}\n"
                + lb.includes(env, ["spice/dco.spice"], name, top) + top + RING_IC + lb.DCO_OPTIONS + "\n"
                + ".control\nset num_threads=1\ntran 10p 40n 0 20p\n"
                + f"meas tran vsn avg v({rn['vsn']}) from=20n to=40n\nmeas tran vdp avg v({rn['vdp']}) from=20n to=40n\n"
                + "echo \"cal_vsn = $&vsn\"\necho \"cal_vdp = $&vdp\"\n.endc\n.end\n")
        vals = lb._echoed(_run_plain(env, deck, name))
        if "vsn" not in vals or "vdp" not in vals:
            raise BlockError("the ring start pilot measured no rail voltages")
        ic = vals
    RING_IC = start(ic)
    print(f"# ring rails at band {band}, fine {fine}: VSN {ic['vsn']:.4f} V, VDP {ic['vdp']:.4f} V", flush=True)
    return RING_IC


def bias_point(env: dict, band: int, fine: int) -> tuple[float, float]:
    """VBN and VBP at the operating point of the bias cell loaded by the DCO. No DC current flows in the RC
    filters or the DCO's gates, so these are the lines' running values too."""
    top = _dco_top(env, band, fine)
    name = "blk_biasop"
    deck = (f"* bias point of VBN and VBP for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top) + top
            + ".control\nset num_threads=1\nop\nlet a = v(vbn)\nlet b = v(vbp)\n"
            + "echo \"cal_vbn = $&a\"\necho \"cal_vbp = $&b\"\n.endc\n.end\n")
    vals = lb._echoed(_run_plain(env, deck, name))
    if "vbn" not in vals or "vbp" not in vals:
        raise BlockError("no bias point for VBN and VBP")
    return vals["vbn"], vals["vbp"]


def kick_times(t0: float, period: float) -> np.ndarray:
    """KICKS kicks, one every KICK_EVERY periods, kick k a further x_k of a period on, x_k the bit-reversed
    (van der Corput) order of k over 32 slots: the phases spread over the cycle, and a period error e adds a
    drift of KICK_EVERY e a kick that no step of the sequence can line up with (a golden-ratio step, 1.6 % off at
    fast, came to 2/3 of a cycle a kick, and every kick fell on one of three phases)."""
    k = np.arange(KICKS)
    x = np.array([int(f"{i:05b}"[::-1], 2) for i in k]) / 32.0 + 1.0 / 64
    return t0 + (KICK_EVERY * k + x) * period


def isf_run(env: dict, band: int, fine: int, f_est: float, vbn: float, vbp: float) -> dict:
    """Two transients of the DCO at (band, fine), VBN and VBP held at their running values, from the settled
    rails: one with KICKS charge kicks of KICK_Q on ring node N1, one with the same source at zero. Returns both
    runs' vectors and the kick times. The lines are held because a kick's charge reaches VBN through the
    starving array and the bias filter keeps it for microseconds: the frequency then drifts and the phase after
    a kick is not its ISF (that path is the bias line's, in its own figure)."""
    per = 1.0 / f_est
    t0 = 8e-9
    tk = kick_times(t0, per)
    tstop = tk[-1] + (KICK_EVERY + 1) * per
    ipk = 2 * KICK_Q / KICK_W
    rn = ring_nodes(env)
    if not RING_IC:
        raise BlockError("ISF: the ring's start (ring_start) was not set")
    runs = []
    for tag, amp in (("kick", ipk), ("ref", 0.0)):
        pts = [(0.0, 0.0)]
        for t in tk:
            pts += [(t, 0.0), (t + KICK_W / 2, amp), (t + KICK_W, 0.0)]
        top = _held_bias(env, _dco_top(env, band, fine), vbn, vbp)
        save = [f"v({rn[k]})" for k in ("n1", "n2", "n3", "vsn", "vdp")] + ["v(ckv)"]
        name = f"blk_isf_{tag}"
        deck = (f"* ring ISF ({tag}) for the model at {env['SIGNOFF_CORNER']}: band {band}, fine {fine}\n"
                + lb.includes(env, ["spice/dco.spice"], name, top) + top + RING_IC
                + f"ik 0 {rn['n1']} pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in pts) + ")\n"
                + ".options method=trap klu\n"
                + f".tran {per / 400:.4e} {tstop:.4e} 0 {per / 200:.4e}\n"
                + _control(name, save))
        raw = _run(env, deck, name)                # one after the other (NGSPICE_AT_ONCE)
        runs.append({**raw, **{f"v({k})": raw[f"v({rn[k]})"] for k in ("n1", "n2", "n3", "vsn", "vdp")}})
    return {"kick": runs[0], "ref": runs[1], "t_kick": tk}


def isf_samples(t_ref, v_ref, t_kick, v_kick, kicks, dq: float) -> dict:
    """The ISF over charge, g(x) = dphi/dq (rad/C), at each kick's phase x (0..1 from N1's rise), from the N1
    rises of the kicked and the reference run: dphi = -2 pi (dt after - dt before) / T, dt the shift of an edge,
    'before' the last rise before the kick and 'after' the last rise before the next kick (or the run's end).
    Also the node's capacitance from the voltage step across each kick where N1 is flat (its slope under a tenth
    of its largest), and its swing."""
    mid = 0.5 * (np.max(v_ref) + np.min(v_ref))
    r = wave.crossings(t_ref, v_ref, mid, "rise")
    k = wave.crossings(t_kick, v_kick, mid, "rise")
    if r.size < 2 * len(kicks) or k.size < 2:
        raise BlockError(f"ISF: {r.size} reference and {k.size} kicked rises, {2 * len(kicks)} needed")
    # each reference rise with the kicked run's nearest rise, which must lie within a quarter period
    i = np.clip(np.searchsorted(k, r), 1, k.size - 1)
    near = np.where(np.abs(k[i] - r) < np.abs(k[i - 1] - r), k[i], k[i - 1])
    dt = near - r
    flat = 0.1 * np.max(np.abs(np.diff(v_ref) / np.diff(t_ref)))
    ok = np.abs(dt) < 0.25 * np.median(np.diff(r))
    if np.count_nonzero(~ok[1:-1]):
        raise BlockError(f"ISF: {r.size} reference and {k.size} kicked rises do not pair up")
    x, g, c = [], [], []
    for i, tk in enumerate(kicks):
        nb = np.flatnonzero((r < tk) & ok)
        if nb.size == 0:
            raise BlockError(f"ISF: kick {i} comes before the first rise")
        nb = nb[-1]
        t_next = kicks[i + 1] if i + 1 < len(kicks) else r[-1] + 1e-15
        na = np.flatnonzero((r < t_next) & ok)[-1]
        if na - nb < 2:
            raise BlockError(f"ISF: kick {i} has {na - nb} rises before the next kick, 2 needed")
        per = r[nb + 1] - r[nb]
        x.append(((tk - r[nb]) / per) % 1.0)
        g.append(-2 * np.pi * (dt[na] - dt[nb]) / per / dq)
        # the node's step across the kick, where the node is flat (at a rail): there the earlier kicks' time
        # shift does not move its voltage
        if abs(np.interp(tk, t_ref[1:], np.diff(v_ref) / np.diff(t_ref))) < flat:
            te = tk + KICK_W
            dv = ((np.interp(te, t_kick, v_kick) - np.interp(te, t_ref, v_ref))
                  - (np.interp(tk, t_kick, v_kick) - np.interp(tk, t_ref, v_ref)))
            if dv > 0:
                c.append(dq / dv)
    if len(c) < 3:
        raise BlockError(f"ISF: {len(c)} kicks where N1 is flat, 3 needed for its capacitance")
    return {"x": np.array(x), "g": _finite(g, "ISF samples"), "c_node": float(np.median(c)),
            "swing": float(np.max(v_ref) - np.min(v_ref)), "period": float(np.median(np.diff(r))),
            "rises": r}


def fourier_fit(x, g, harmonics: int = ISF_HARMONICS) -> np.ndarray:
    """Least-squares Fourier series of samples g(x), x in cycles: [a0, a1, b1, a2, b2, ...]."""
    x = _finite(x, "ISF phases")
    g = _finite(g, "ISF values")
    cols = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(2 * np.pi * n * x), np.sin(2 * np.pi * n * x)]
    a = np.stack(cols, axis=1)
    if x.size < a.shape[1] + 2:
        raise BlockError(f"ISF: {x.size} samples for {a.shape[1]} Fourier terms")
    return np.linalg.lstsq(a, g, rcond=None)[0]


def fourier_eval(coef, x) -> np.ndarray:
    x = np.asarray(x, dtype=float)
    out = np.full_like(x, coef[0])
    for n in range(1, (len(coef) - 1) // 2 + 1):
        out += coef[2 * n - 1] * np.cos(2 * np.pi * n * x) + coef[2 * n] * np.sin(2 * np.pi * n * x)
    return out


def fourier_rms_dc(coef) -> tuple[float, float]:
    """rms and mean over a cycle of the series (Parseval)."""
    c = np.asarray(coef, dtype=float)
    return float(np.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2))), float(c[0])


# ------------------------------------------------------------------------------------------- noise reductions

def read_wrdata(path: Path, f_grid=NOISE_F) -> np.ndarray:
    """An ngspice wrdata file of a noise spectrum (frequency, V/sqrt(Hz) or A/sqrt(Hz)); returns the density
    squared on ``f_grid``. A missing file, a garbled line, another grid or a negative or non-finite value raises."""
    p = Path(path)
    if not p.exists():
        raise BlockError(f"{p.name}: no noise output")
    rows = []
    for ln in p.read_text().splitlines():
        if not ln.strip():
            continue
        try:
            rows.append([float(w) for w in ln.split()])
        except ValueError:
            raise BlockError(f"{p.name}: garbled line {ln!r}") from None
    a = np.array(rows) if rows else np.zeros((0, 2))
    if a.ndim != 2 or a.shape[1] < 2 or a.shape[0] != len(f_grid):
        raise BlockError(f"{p.name}: {a.shape[0]} points, {len(f_grid)} expected")
    if not np.allclose(a[:, 0], f_grid, rtol=1e-6):
        raise BlockError(f"{p.name}: frequencies are not the expected grid")
    d = a[:, 1]
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        raise BlockError(f"{p.name}: a noise density that is not finite and positive (a device with negative noise?)")
    return d ** 2


def white_flicker(s, f, f_white: float = 50e6) -> tuple[float, np.ndarray]:
    """Split a current-noise PSD into its white level (its mean above f_white) and the excess below (flicker)."""
    s = _finite(s, "noise PSD")
    f = _finite(f, "noise grid")
    hi = f >= f_white
    if not np.any(hi):
        raise BlockError("noise grid has no point above the white-noise frequency")
    w = float(np.mean(s[hi]))
    return w, np.clip(s - w, 0.0, None)


def ring_phase_noise(f, g_pts, s_pts, n_nodes: int = 3) -> dict:
    """Free-running S_phi(f) (rad^2/Hz, single-sided) of a ring of n_nodes identical nodes from the ISF over
    charge g (rad/C) at the bias points and the node's short-circuit noise current PSD there (A^2/Hz), each row
    of s_pts one bias point on grid f. White: mean(g^2 S_w) / w^2; flicker, one noise process modulated over the
    cycle: |mean(g sqrt(S_fl))|^2 / w^2; each times n_nodes."""
    f = _finite(f, "grid")
    g = _finite(g_pts, "ISF at the bias points")
    s = np.atleast_2d(_finite(s_pts, "noise at the bias points"))
    if s.shape != (g.size, f.size):
        raise BlockError(f"ring noise: {s.shape} spectra for {g.size} points x {f.size} frequencies")
    w2 = (2 * np.pi * f) ** 2
    white, flick = [], []
    for row in s:
        w, fl = white_flicker(row, f)
        white.append(w)
        flick.append(fl)
    white = np.array(white)
    flick = np.array(flick)
    s_th = n_nodes * np.mean(g ** 2 * white) / w2
    s_fl = n_nodes * np.mean(g[:, None] * np.sqrt(flick), axis=0) ** 2 / w2
    return {"thermal": s_th, "flicker": s_fl, "total": s_th + s_fl}


def l_dbc(f, s_phi, at: float = 1e6) -> float:
    """L(at) = S_phi(at)/2 in dBc/Hz, interpolated in log-log."""
    f = _finite(f, "grid")
    s = _finite(s_phi, "S_phi")
    if np.any(s <= 0):
        raise BlockError("S_phi is not positive")
    return float(10 * np.log10(np.exp(np.interp(np.log(at), np.log(f), np.log(s))) / 2))


def jitter_to_phase(f, s_t, f_osc: float = F_OSC) -> np.ndarray:
    """Time-jitter PSD (s^2/Hz) to the output's phase (rad^2/Hz) at f_osc: times (2 pi f_osc)^2, which is the
    reference's phase times N^2."""
    return (2 * np.pi * f_osc) ** 2 * _finite(s_t, "time-jitter PSD")


# ------------------------------------------------------------------------------------------- ring, bias: .noise

NOISE_IN = "vnin nin 0 dc 0 ac 1\nrnin nin 0 1k\n"     # .noise needs an input source; nothing else connects to it
NOISE_GRID = "dec 10 1k 100meg"


def _noise_cmds(points: list[dict], out: str, name: str) -> str:
    """A .control body: for each point, its alter lines, a .noise of ``out`` and the spectrum written to
    NAME_k.txt."""
    lines = []
    for k, p in enumerate(points):
        lines += p["alter"]
        lines += [f"noise {out} vnin {NOISE_GRID}", f"setplot noise{2 * k + 1}",
                  f"wrdata {name}_{k}.txt onoise_spectrum", "setplot const"]
    return "\n".join(lines) + "\n"


def _ring_holds(env: dict, holds: tuple) -> str:
    """Sources vh1..vh3 holding the ring's N1..N3 (by name, ring_nodes) at a bias point of the cycle."""
    rn = ring_nodes(env)
    if len(holds) != 3:
        raise BlockError(f"ring: {len(holds)} node voltages for N1..N3")
    return "".join(f"vh{i + 1} {rn[f'n{i + 1}']} 0 dc {v:.6f}\n" for i, v in enumerate(holds))


def _rail_holds(env: dict, vsn: float, vdp: float) -> str:
    """Sources vhsn and vhdp holding the ring's shared rails VSN and VDP (by name, ring_nodes): the noise of the
    starving array, the PMOS tail and the DAC then flows into these sources and not into N1..N3."""
    rn = ring_nodes(env)
    return f"vhsn {rn['vsn']} 0 dc {vsn:.6f}\nvhdp {rn['vdp']} 0 dc {vdp:.6f}\n"


def _ring_hold_top(env: dict, band: int, fine: int, vbn: float, vbp: float, holds: tuple) -> str:
    """The DCO at (band, fine) with VBN and VBP held at their running values (their noise is the bias line's
    path), ring nodes N1..N3 and the shared rails VSN and VDP held at a bias point of the cycle (holds: N1, N2,
    N3, VSN, VDP; the rails' devices are the starving and DAC paths); H1 reads N1's short-circuit current."""
    top = _held_bias(env, _dco_top(env, band, fine), vbn, vbp)
    top += _ring_holds(env, holds[:3]) + _rail_holds(env, *holds[3:5])
    return top + "h1 hn1 0 vh1 1\n" + NOISE_IN


def ring_noise(env: dict, band: int, fine: int, vbn: float, vbp: float, pts: np.ndarray) -> np.ndarray:
    """Short-circuit noise current PSD into N1 (A^2/Hz on NOISE_F) at each bias point (rows of pts: N1, N2, N3,
    VSN, VDP voltages), the ring's own devices at their operating points: the stage that drives N1, the stage
    that N1 drives, the band bank's units on N1 and the output buffer's gate. VSN and VDP are held at their
    values at the point, so the shared devices behind them (starving array, PMOS tail, DAC) are left out here
    and counted once in their own path (tail_noise)."""
    name = "blk_ringnoise"
    pts = np.atleast_2d(np.asarray(pts, dtype=float))
    if pts.shape[1] != 5:
        raise BlockError(f"ring noise: {pts.shape[1]} node voltages a point, 5 (N1..N3, VSN, VDP) expected")
    top = _ring_hold_top(env, band, fine, vbn, vbp, tuple(pts[0]))
    srcs = ("vh1", "vh2", "vh3", "vhsn", "vhdp")
    points = [{"alter": [f"alter {h} dc = {v:.6f}" for h, v in zip(srcs, p)]} for p in pts]
    deck = (f"* ring device noise at {len(pts)} bias points for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top) + top
            + ".control\nset num_threads=1\n" + _noise_cmds(points, "v(hn1)", name) + ".endc\n.end\n")
    _run_plain(env, deck, name)
    return np.array([read_wrdata(env["dir"] / f"{name}_{k}.txt") for k in range(len(pts))])


# ------------------------------------------------------------------------------------------- shared paths: .noise

# A device's noise vector in ngspice's noise1 plot (pts_per_summary given): onoise.m.<instance path> for a FET,
# onoise_r.<path> for a resistor, each with its sources after a further "." or "_" (id, 1overf, thermal, ...).
# The paths of the DCO's tail current, by the device's instance path; the ring's own devices (N1..N3's stages,
# the bank, the output buffer) are counted per node in ring_inv, so their share of the tail is left out here.
TAIL_GROUPS = (
    ("starve", re.compile(r"(^|\.)xdco\.xring\.(xmn0|xrs0|xmp0)\.")),  # starving array, its degeneration, PMOS tail
    ("dac", re.compile(r"(^|\.)(xdco\.xdac\.|xbf\d\.)")),               # DAC chain, units, switches; the fine bits
    ("bias", re.compile(r"(^|\.)xbias\.")),                              # the bias cell and its filters
    ("ring_inv", re.compile(r"(^|\.)xdco\.(xring|xbank)\.")),           # the ring's own devices
)


def device_vectors(raw: dict) -> dict:
    """A noise1 plot's per-device output noise (V^2/Hz), one entry a device: its total vector, not its
    sources'. The devices' sum must give onoise_spectrum (to 0.1 %), or the plot was not read whole."""
    names = [k for k in raw if k.startswith("onoise") and k != "onoise_spectrum"]
    have = set(names)
    out = {}
    for k in names:
        cut = [i for i, c in enumerate(k) if c in "._" and i > 7]
        if any(k[:i] in have for i in cut):
            continue                                  # a source of a device listed whole
        out[k] = np.abs(np.asarray(raw[k])) ** 2
    if not out or "onoise_spectrum" not in raw:
        raise BlockError("noise: no per-device noise vectors in the plot")
    tot = np.abs(np.asarray(raw["onoise_spectrum"])) ** 2
    s = np.sum(list(out.values()), axis=0)
    if not np.all(np.isfinite(s)) or np.any(np.abs(s / tot - 1) > 1e-3):
        raise BlockError(f"noise: the devices' sum is {np.max(np.abs(s / tot - 1)):.2%} off the total")
    return out


def _device_name(vec: str) -> str:
    """A device's instance path from its noise vector's name (xdco.xdac.xmd0 from onoise.m.xdco.xdac.xmd0.msky...)."""
    return re.sub(r"^onoise[._][a-z]\.", "", vec).split(".msky130")[0]


def group_noise(vecs: dict) -> dict:
    """device_vectors summed by TAIL_GROUPS (the first that matches), the rest in 'other'."""
    out = {}
    for k, v in vecs.items():
        g = next((n for n, rx in TAIL_GROUPS if rx.search(k)), "other")
        out[g] = out.get(g, 0) + v
    return out


def _tail_top(env: dict, top: str, holds: tuple, ksn: float, kdp: float) -> str:
    """A DCO deck with N1..N3, VSN and VDP held (holds), read as frequency: fo = ksn i(VSN) + kdp i(VDP), the
    currents that the held rails take, which the free rails would take in (one output keeps the paths' correlation
    over the two rails)."""
    top += _ring_holds(env, holds[:3]) + _rail_holds(env, *holds[3:5])
    return top + f"hsn fo fp vhsn {ksn:.6e}\nhdp fp 0 vhdp {kdp:.6e}\n" + NOISE_IN


def _tail_run(env: dict, deck_head: str, top: str, name: str) -> dict:
    """Run a tail deck's .noise with per-device vectors (pts_per_summary 1) into NAME.raw; print its largest
    devices at 10 kHz and 1 MHz and return its output grouped by path (group_noise)."""
    deck = (deck_head + top + ".control\nset num_threads=1\n"
            + f"noise v(fo) vnin {NOISE_GRID} 1\nsetplot noise1\nwrite {name}.raw\n.endc\n.end\n")
    raw = _run(env, deck, name)
    f = np.real(np.asarray(raw.get("frequency", [])))
    if f.size != NOISE_F.size or not np.allclose(f, NOISE_F, rtol=1e-6):
        raise BlockError(f"{name}: the noise plot is not on the expected grid")
    vecs = device_vectors(raw)
    tot = sum(vecs.values())
    for f0 in (1e4, 1e6):
        i = int(np.argmin(np.abs(NOISE_F - f0)))
        big = sorted(vecs.items(), key=lambda kv: -kv[1][i])[:6]
        print(f"# {name} at {f0:.0e} Hz, the largest devices' shares of the output: "
              + ", ".join(f"{_device_name(k)} {v[i] / tot[i]:.1%}" for k, v in big), flush=True)
    return group_noise(vecs)


def tail_noise(env: dict, band: int, fine: int, vbn: float, vbp: float, holds: tuple, ksn: float,
               kdp: float) -> dict:
    """The shared paths' frequency noise S_f (Hz^2/Hz on NOISE_F), counted once: .noise of the DCO with VBN and
    VBP held (the bias line is its own path), N1..N3 held at a bias point and VSN and VDP at their means over
    the cycle, output ksn i(VSN) + kdp i(VDP) with df/dI measured on the held-bias deck (the quasi-static
    sensitivity, the ISF's mean over the three stages' share of the tail). ngspice's per-device vectors split the
    output: starve (XMN0, XRS0, XMP0), dac (the DAC's reference chain, units and switches, and the fine bits'
    buffers), and the ring's own devices' share (ring_inv, returned for the record, not used: counted per node)."""
    name = "blk_tailnoise"
    top = _tail_top(env, _held_bias(env, _dco_top(env, band, fine), vbn, vbp), holds, ksn, kdp)
    head = (f"* DCO tail-current noise by device for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top))
    return _tail_run(env, head, top, name)


def whole_noise(env: dict, band: int, fine: int, holds: tuple, ksn: float, kdp: float, ohms: dict) -> dict:
    """One .noise of the whole DCO and its bias cell (the filters' kit resistors by linear stand-ins of ohms, as
    bias_noise; VBN and VBP live), read as tail_noise reads it: every device noisy at once, grouped by path, to
    check the paths measured apart (starve and dac by tail_noise, bias by bias_noise)."""
    name = "blk_wholenoise"
    line = bias_line(env)
    top = _dco_top(env, band, fine)
    if top.count(line) != 1:
        raise BlockError("the DCO deck's bias line was not found")
    sub, res = _bias_cell(env)
    top = _tail_top(env, top.replace(line, line + "_rlin"), holds, ksn, kdp)
    head = (f"* DCO and bias cell noise, whole, for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top) + linear_standins(sub, res, ohms, "bias_rlin"))
    return _tail_run(env, head, top, name)


def _run_plain(env: dict, deck: str, name: str) -> str:
    """Run a deck that writes its own files (no raw); any ngspice failure raises."""
    d = env["dir"]
    (d / f"{name}.sp").write_text(deck)
    w0, c0 = time.time(), lb._child_cpu()
    print(f"# start {name}", flush=True)
    with open(d / f"{name}.log", "w") as f:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT)
    text = (d / f"{name}.log").read_text(errors="replace")
    bad = lb.failures(text) + [ln for ln in text.splitlines() if re.search(r"(?i)\bmeas\b.*\bfailed", ln)]
    if r.returncode != 0 or bad:
        raise BlockError(f"ngspice {name} failed (exit {r.returncode}): {bad[:4]}")
    c1 = lb._child_cpu()
    print(f"# {name}: {time.time() - w0:.1f} s wall, {c1 - c0:.1f} s CPU, {c1:.1f} s CPU of ngspice so far",
          flush=True)
    return text


def bias_sensitivity(env: dict, band: int, fine: int, vbn: float, vbp: float, dv: float = 2e-3,
                     di: float = TAIL_DI) -> dict:
    """df/dVBN and df/dVBP (Hz/V) of the DCO at (band, fine), VBN and VBP from ideal sources at their running
    values and +-dv, and df/dI into VSN and into VDP (Hz/A) from DC sources of +-di into each rail, the rails
    started settled: central differences of the frequency over 10 periods (rises 6 to 16, each run 18 periods of
    F_OSC long: the 16th rise comes by 16.4 of them at 877 MHz). f0 is the VBN and VBP runs' mean."""
    vdd = env["vdd"]
    rn = ring_nodes(env)
    top = _held_bias(env, _dco_top(env, band, fine), vbn, vbp,
                     ".param pvbn={:.6f} pvbp={:.6f}\nvbnh VBN 0 dc {{pvbn}}\nvbph VBP 0 dc {{pvbp}}".format(vbn, vbp))
    top += f".param pisn=0 pidp=0\niisn 0 {rn['vsn']} dc {{pisn}}\niidp 0 {rn['vdp']} dc {{pidp}}\n"
    cases = [("np", vbn + dv, vbp, 0, 0), ("nm", vbn - dv, vbp, 0, 0), ("pp", vbn, vbp + dv, 0, 0),
             ("pm", vbn, vbp - dv, 0, 0), ("sp", vbn, vbp, di, 0), ("sm", vbn, vbp, -di, 0),
             ("dp", vbn, vbp, 0, di), ("dm", vbn, vbp, 0, -di)]
    per = 1.0 / F_OSC
    h = vdd / 2
    lines = [".control", "set num_threads=1"]
    for tag, a, b, isn, idp in cases:
        lines += [f"alterparam pvbn={a:.6f}", f"alterparam pvbp={b:.6f}", f"alterparam pisn={isn:.6e}",
                  f"alterparam pidp={idp:.6e}", "reset",
                  f"tran {per / 400:.4e} {18 * per:.4e} 0 {per / 100:.4e}",
                  f"meas tran ta when v(ckv)={h:g} rise=6", f"meas tran tb when v(ckv)={h:g} rise=16",
                  f"let f_{tag} = 10/(tb-ta)", f"echo \"cal_{tag} = $&f_{tag}\""]
    name = "blk_biassens"
    deck = (f"* DCO sensitivity to VBN and VBP and to the rails' currents for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top) + top + RING_IC
            + ".options method=trap klu\n" + "\n".join(lines) + "\n.endc\n.end\n")
    text = _run_plain(env, deck, name)
    vals = lb._echoed(text)
    if any(c[0] not in vals or not math.isfinite(vals[c[0]]) for c in cases):
        raise BlockError(f"bias sensitivity: frequencies missing ({sorted(vals)})")
    return {"kn": (vals["np"] - vals["nm"]) / (2 * dv), "kp": (vals["pp"] - vals["pm"]) / (2 * dv),
            "ksn": (vals["sp"] - vals["sm"]) / (2 * di), "kdp": (vals["dp"] - vals["dm"]) / (2 * di),
            "f0": 0.25 * sum(vals[t] for t in ("np", "nm", "pp", "pm"))}


# The kit's sky130_fd_pr__res_xhigh_po has a behavioural body (r = a function of v(t1,t2) and of the substrate's
# voltage), and ngspice gives such a resistor no thermal noise: .noise sees its heads only. The bias cell's filter
# resistors are of that type (R1 of the core, the kit's res_generic_nd, and the high_po degeneration have linear
# bodies and are noisy as they are). So the bias line's noise deck stands in, for each of them, a linear resistor
# of its resistance at the operating point, measured on a copy of the kit resistor held at the instance's node
# voltages. No DC current flows in the filters, so the DC point does not move (checked); the kit's poly-to-substrate
# capacitance (fF) beside CN and CP (pF) is left out.
NOISELESS_RES = re.compile(r"(?im)^(x\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(sky130_fd_pr__res_xhigh_po\w*)\b"
                           r"(.*(?:\n\+.*)*)$")   # its parameters on the line and any + lines after it
DC_TOL = 1e-4                        # VBN and VBP with the stand-ins against the kit's: 0.01 %


def subckt_text(netlist: str, name: str) -> str:
    """The .subckt NAME ... .ends block of a netlist."""
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", netlist)
    if not m:
        raise BlockError(f"no subckt {name} in the netlist")
    return m.group(0)


def noiseless_resistors(sub: str, inst: str, port_nets: list[str]) -> list[dict]:
    """The kit resistors of a subckt with a noiseless body: name, model and parameters, and its three terminals
    as nets of the deck's top level (a port to the net the instance ``inst`` connects, VSS to 0, an internal
    node as inst.node)."""
    ports = subckt_ports(sub)
    if len(ports) != len(port_nets):
        raise BlockError(f"{inst}: {len(port_nets)} nets for {len(ports)} ports")
    nets = {p.lower(): n for p, n in zip(ports, port_nets)}
    out = [{"name": m.group(1).lower(), "key": re.sub(r"\W", "_", m.group(1).lower()), "nodes": m.group(2, 3, 4),
            "model": m.group(5), "top": [nets.get(x.lower(), f"{inst}.{x}".lower()) for x in m.group(2, 3, 4)],
            "params": " ".join(m.group(6).replace("\n+", " ").split()), "line": m.group(0)}
           for m in NOISELESS_RES.finditer(sub)]
    keys = [r["key"] for r in out]
    if len(set(keys)) != len(keys):
        raise BlockError(f"{inst}: kit resistors whose names clash once made plain: {[r['name'] for r in out]}")
    return out


def _bias_cell(env: dict) -> tuple[str, list[dict]]:
    """The bias subckt and its kit resistors with a noiseless body; the filters' RN and RP (each one or several
    in series or parallel) must be among them."""
    sub = subckt_text(_netlist(env), "bias")
    res = noiseless_resistors(sub, "xbias", bias_line(env).split()[1:-1])
    for f in ("rn", "rp"):
        if not any(re.fullmatch(rf"x{f}(\b|[^a-z].*)", r["name"]) for r in res):
            raise BlockError(f"bias: no kit res_xhigh_po named {f.upper()} (found {[r['name'] for r in res]})")
    return sub, res


def resistance_probe(res: list[dict]) -> str:
    """For each resistor, a copy of it held by ideal sources at its instance's three node voltages, and an ac 1 V
    in series at r0: its small-signal resistance at the operating point is 1/|i(vq_NAME)| (at V = 0 across, as in
    the filters, the kit's r(v) is even in v, so this is also V/I)."""
    out = []
    for r in res:
        q = f"q_{r['key']}"
        a, b, s = r["top"]
        out += [f"eq{q}a {q}a0 0 {a} 0 1", f"vq_{r['key']} {q}a0 {q}a dc 0 ac 1", f"eq{q}b {q}b 0 {b} 0 1",
                f"eq{q}s {q}s 0 {s} 0 1", f"x{q} {q}a {q}b {q}s {r['model']} {r['params']}"]
    return "\n".join(out) + "\n"


def linear_standins(sub: str, res: list[dict], ohms: dict, name: str) -> str:
    """The subckt renamed NAME, each of ``res`` replaced by a linear resistor of ohms[its name]."""
    out = re.sub(r"(?i)^(\.subckt\s+)\S+", rf"\g<1>{name}", sub, count=1)
    for r in res:
        a, b, _ = r["nodes"]
        out = out.replace(r["line"], f"r{r['key'][1:]}_lin {a} {b} {ohms[r['name']]:.6e}"
                                     f"  $ {r['model']} {r['params']} at its operating point")
    if NOISELESS_RES.search(out):
        raise BlockError(f"{name}: a kit resistor with a noiseless body is left")
    return out


def bias_noise(env: dict, band: int, fine: int, kn: float, kp: float, holds: tuple) -> tuple[np.ndarray, dict]:
    """The bias line's noise as the DCO's frequency noise S_f (Hz^2/Hz on NOISE_F): .noise of the bias cell and
    its filters loaded by the DCO (its ring held at one bias point, holds: N1, N2, N3, VSN, VDP, as the tail decks
    hold them; the starving array's own noise still reaches VBN through XMN0's gate from its source side, and above
    300 kHz it is most of this output: doc/notes/dco-noise-paths.md), output kn v(VBN) + kp v(VBP) (the two
    lines are correlated: one output keeps the correlation). Two decks: the kit's resistances at the operating
    point, then the noise with linear stand-ins of them (see NOISELESS_RES); the stand-ins' ohms and VBN, VBP
    with the kit's resistors and with the stand-ins are returned beside S_f."""
    top = _dco_top(env, band, fine)
    line = bias_line(env)
    if top.count(line) != 1:
        raise BlockError("the DCO deck's bias line was not found")
    if len(holds) != 5:
        raise BlockError(f"bias noise: {len(holds)} node voltages, 5 (N1..N3, VSN, VDP) expected")
    top += _ring_holds(env, holds[:3]) + _rail_holds(env, *holds[3:5])
    top += f"esn fo fp VBN 0 {kn:.6e}\nesp fp 0 VBP 0 {kp:.6e}\n" + NOISE_IN
    sub, res = _bias_cell(env)
    op = "op\nlet a = v(vbn)\nlet b = v(vbp)\necho \"cal_vbn = $&a\"\necho \"cal_vbp = $&b\"\n"
    # the kit's resistances at the operating point
    name = "blk_biasres"
    meas = "".join(f"let r = 1/mag(i(vq_{r['key']}))\necho \"cal_r_{r['key']} = $&r\"\n" for r in res)
    deck = (f"* the bias cell's kit resistors at the operating point for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top) + top + resistance_probe(res)
            + ".control\nset num_threads=1\n" + op + "ac lin 1 1 1\n" + meas + ".endc\n.end\n")
    kit = lb._echoed(_run_plain(env, deck, name))
    ohms = {r["name"]: kit.get(f"r_{r['key']}", math.nan) for r in res}
    if not all(math.isfinite(v) and v > 0 for v in ohms.values()) or "vbn" not in kit or "vbp" not in kit:
        raise BlockError(f"bias resistors: resistance or bias point missing ({sorted(kit)})")
    # the noise, with the stand-ins
    name = "blk_biasnoise"
    top_lin = top.replace(line, line + "_rlin")
    deck = (f"* bias line noise at the DCO for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dco.spice"], name, top) + linear_standins(sub, res, ohms, "bias_rlin")
            + top_lin + ".control\nset num_threads=1\n" + op
            + _noise_cmds([{"alter": []}], "v(fo)", name) + ".endc\n.end\n")
    lin = lb._echoed(_run_plain(env, deck, name))
    for v in ("vbn", "vbp"):
        if v not in lin or abs(lin[v] - kit[v]) > DC_TOL * abs(kit[v]):
            raise BlockError(f"bias noise: {v} with the linear stand-ins {lin.get(v)} V, with the kit's {kit[v]} V")
    return read_wrdata(env["dir"] / f"{name}_0.txt"), {"ohms": ohms, "dc_kit": (kit["vbn"], kit["vbp"]),
                                                       "dc_lin": (lin["vbn"], lin["vbp"])}


# ------------------------------------------------------------------------------------------- reference path: .noise

# The stages of the reference's path through ref_buf and the DTC at DTC_NOISE_CODE (tap 2, the even tree, all four
# slices on A): (name, held input node, output node, how many of it the path has: "line" = one a tap run).
REF_STAGES = [
    ("ref1", "REFIN", "xref.n1", 1),
    ("ref2", "xref.n1", "xref.a", 1),
    ("ref3", "xref.a", "xref.ndf", 1),
    ("ref4", "xref.ndf", "FREF_P", 1),
    ("line_a", "xdtc.t1", "xdtc.xline.m[2]", "line"),
    ("line_b", "xdtc.xline.m[2]", "xdtc.t2", "line"),
    ("own", "xdtc.t2", "xdtc.xmux.e2[0]", 1),
    ("rebuf2", "xdtc.xmux.e2[0]", "xdtc.xmux.e4[0]", 1),
    ("rebuf4", "xdtc.xmux.e4[0]", "xdtc.a", 1),
    ("slices", "xdtc.a", "xdtc.xfine.x", 1),
    ("outa", "xdtc.xfine.x", "xdtc.xfine.xb", 1),
    ("outb", "xdtc.xfine.xb", "FREF_DLY", 1),
]
def _alias_lines(env: dict) -> str:
    """Unit-gain copies of the stages' output nodes (kit names with brackets cannot be saved or probed)."""
    return "".join(f"eal_{s} al_{s} 0 {lb.dtc_node(env, out)} 0 1\n" for s, _, out, _ in REF_STAGES)


def _dtc_noise_nodes() -> list[str]:
    return [f"v(al_{s})" for s, _, _, _ in REF_STAGES]


REF_GRID = "dec 5 1k 100meg"        # the path's stages: 5 points a decade, interpolated to NOISE_F (log-log)
REF_F = np.logspace(3, 8, 26)
# Each .noise finds its own operating point from scratch (ngspice's NOISEan calls CKTop). At slow plain Newton fails
# on every one of them and the stepping after it often fails too, down to the transient op: the 12 stages cost 262 s
# of CPU in three decks, 181 s in one. Straight to gmin stepping (noopiter) they cost 122 s, with the same currents
# and the spectra within 0.23 % (doc/notes/model-bench-cpu.md).
REF_OPTIONS = ".options noopiter"


def _nid(node: str) -> str:
    return re.sub(r"\W", "_", node.lower())


def stage_points(raw: dict, vdd: float, t_from: float, t_to: float) -> dict:
    """Each stage's edge: the time its output crosses vdd/2 in [t_from, t_to], its input's voltage then, and
    the output's slew (V/s) there."""
    t = raw["time"]
    out = {}
    for i, (s, inp, _, _) in enumerate(REF_STAGES):
        v = raw[f"v(al_{s})"]
        w = (t >= t_from) & (t <= t_to)
        idx = np.flatnonzero(w[:-1] & (np.sign(v[:-1] - vdd / 2) != np.sign(v[1:] - vdd / 2)))
        if idx.size == 0:
            raise BlockError(f"reference path: stage {s} does not switch in the noise code's cycle")
        k = idx[0]
        tc = t[k] + (vdd / 2 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        vin = raw["v(refin)"] if i == 0 else raw[f"v(al_{REF_STAGES[i - 1][0]})"]
        out[s] = {"t": float(tc), "vin": float(np.interp(tc, t, vin)),
                  "slew": float(abs((v[k + 1] - v[k]) / (t[k + 1] - t[k])))}
    return out


def ref_noise(env: dict, pts: dict) -> dict:
    """Each stage of the reference path at its edge's bias point: its input held at the voltage it had when the
    output crossed vdd/2 and its output held at vdd/2 (every second stage in one operating point, so no node is
    held twice), the rest of the path as it stands (the DTC's code latch held open at DTC_NOISE_CODE, the pulse
    timer's RC node at 0 as during the rise, a few nodes off the path fixed at a rail). Returns, a stage, the output's short-circuit noise current S_i
    (A^2/Hz on NOISE_F) and its DC current I_c (the current that moves the edge)."""
    vdd = env["vdd"]
    code = "".join(f"vc{b} C{b} 0 dc {((DTC_NOISE_CODE >> b) & 1) * vdd:g}\n"
                   f"xc{b} C{b} 0 0 VDDD VDDD C{b}b sky130_fd_sc_hd__buf_2\n" for b in range(8))
    top = lb.DTC_CAL_TOP.format(vdd=vdd, refsrc="", codesrc=code)
    top += (f"vhle {lb.dtc_node(env, 'xdtc.xlatch.le')} 0 dc {vdd:g}\nvhx xref.x 0 dc 0\n" + _alias_lines(env)
            + NOISE_IN)
    # nodes off the path that would sit at their trip points behind a held stage, fixed at a rail so that each
    # operating point converges at once (each drives only gates of the path, so no stage's bias or load moves):
    # the line's taps 0 and 3 (the rest of the line and tap 0's inverter), the CLK_REF branch, and the resets of
    # the code latch's and snap's flip-flops (their loops have no defined DC state with a clock at mid-rail)
    top += (f"vfx_t0 xdtc.t0 0 dc {vdd:g}\nvfx_t3 xdtc.t3 0 dc 0\nvfx_ck CLK_REFa 0 dc {vdd:g}\n"
            f"vfx_lr {lb.dtc_node(env, 'xdtc.xlatch.rstb')} 0 dc 0\nvfx_sr xsnap.rstb 0 dc 0\n")
    nodes = []
    for _, inp, out, _ in REF_STAGES:
        for n in (inp, out):
            if n not in nodes:
                nodes.append(n)
    for n in nodes:
        i = _nid(n)
        top += f"vh_{i} hm_{i} 0 dc 0\nrh_{i} {lb.dtc_node(env, n)} hm_{i} 1e12\nhs_{i} hs_{i} 0 vh_{i} 1\n"
    # REFIN has no other driver: hold it through its resistor at all times
    top = top.replace("rh_refin REFIN hm_refin 1e12", "rh_refin REFIN hm_refin 1e-3")
    # one deck: every second stage at once in one operating point (parity 0, then 1), a .noise a stage
    name = "blk_refnoise"
    lines = [".control", "set num_threads=1"]
    k = 0
    for par in (0, 1):
        group = [st for i, st in enumerate(REF_STAGES) if i % 2 == par]
        held = {}
        for s, inp, out, _ in group:
            held[inp] = pts[s]["vin"]
            held[out] = vdd / 2
        for nd in nodes:
            i = _nid(nd)
            on = nd in held or nd == "REFIN"
            lines.append(f"alter rh_{i} = {1e-3 if on else 1e12:g}")
            lines.append(f"alter vh_{i} dc = {held.get(nd, 0.0):.6f}")
        lines.append("op")
        for s, _, out, _ in group:
            lines += [f"let ic_{s} = i(vh_{_nid(out)})", f"echo \"cal_{s} = $&ic_{s}\""]
        for s, _, out, _ in group:
            lines += [f"noise v(hs_{_nid(out)}) vnin {REF_GRID}", f"setplot noise{2 * k + 1}",
                      f"wrdata {name}_{s}.txt onoise_spectrum", "setplot const"]
            k += 1
    deck = (f"* reference path noise at the edges' bias points for the model at {env['SIGNOFF_CORNER']}\n"
            + lb.includes(env, ["spice/dtc.spice"], name, top) + top + REF_OPTIONS + "\n"
            + "\n".join(lines) + "\n.endc\n.end\n")
    vals = lb._echoed(_run_plain(env, deck, name))
    out = {}
    for s, _, _, _ in REF_STAGES:
        if s not in vals or not math.isfinite(vals[s]) or vals[s] == 0:
            raise BlockError(f"reference path: no current at stage {s}'s bias point")
        s_i = read_wrdata(env["dir"] / f"{name}_{s}.txt", REF_F)
        out[s] = {"s_i": np.exp(np.interp(np.log(NOISE_F), np.log(REF_F), np.log(s_i))), "i_c": abs(vals[s])}
    return out


def edge_jitter(f, s_i, i_c: float, slew: float, vdd: float, f_ref: float = F_REF) -> np.ndarray:
    """A stage's time-jitter PSD (s^2/Hz) on f from its output's short-circuit noise current S_i (A^2/Hz) and DC
    current I_c at the edge's bias point and the edge's slew: the edge takes t_d = (vdd/2)/slew to reach the
    crossing, so a slow (flicker) current i moves it by t_d i/I_c, S_t = (t_d/I_c)^2 S_fl; white noise adds a
    charge of variance (S_w/2) t_d, sigma^2 = S_w t_d/(2 I_c^2) an edge, sampled once a reference cycle and so
    flat over 0..f_ref/2: sigma^2/(f_ref/2)."""
    if not (i_c > 0 and slew > 0):
        raise BlockError(f"edge jitter: current {i_c} A and slew {slew} V/s must be positive")
    t_d = 0.5 * vdd / slew
    w, fl = white_flicker(s_i, f)
    return (t_d / i_c) ** 2 * fl + (w * t_d / (2 * i_c ** 2)) / (f_ref / 2)


# ------------------------------------------------------------------------------------------- blocks.json

def _commit() -> str:
    """The checkout's HEAD (read only; the working tree may hold changes beyond it)."""
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=lb.ROOT, capture_output=True, text=True,
                           timeout=10).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        h = ""
    return f"working tree on HEAD {h}" if h else "no git checkout"


def check_blocks(d: dict) -> None:
    """The schema of blocks.json: every key, every length, every value finite. Raises on the first fault."""
    def num(x, what):
        if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x):
            raise BlockError(f"blocks.json: {what} is not a finite number ({x!r})")
    for k in ("corner", "vdd", "temp", "run", "dco", "dtc", "tdc", "noise"):
        if k not in d:
            raise BlockError(f"blocks.json: no {k}")
    bands = d["dco"]["bands"]
    if [b["band"] for b in bands] != list(range(32)):
        raise BlockError("blocks.json: dco.bands is not bands 0..31")
    for b in bands:
        num(b["f32_hz"], f"band {b['band']} f32_hz")
        num(b["f224_hz"], f"band {b['band']} f224_hz")
    if len(d["dtc"]["codes"]) != len(d["dtc"]["delay_s"]) or not d["dtc"]["codes"]:
        raise BlockError("blocks.json: dtc.codes and dtc.delay_s differ in length")
    for x in d["dtc"]["delay_s"]:
        num(x, "a DTC delay")
    num(d["tdc"]["step_s"], "tdc.step_s")
    n = d["noise"]
    nf = len(n["f_hz"])
    for path in [("dco_side", k) for k in DCO_PATHS] + [("ref_side", "ref_buf_dtc")]:
        v = n[path[0]][path[1]]
        if len(v) != nf:
            raise BlockError(f"blocks.json: noise.{'.'.join(path)} has {len(v)} points, {nf} expected")
        for x in v:
            num(x, f"noise.{'.'.join(path)}")
            if x <= 0:
                raise BlockError(f"blocks.json: noise.{'.'.join(path)} is not positive")
    for k in ("f_osc_hz", "isf_rms", "isf_dc", "qmax_c", "l1m_dbc_hz"):
        num(n[k], f"noise.{k}")
    if n["f_osc_hz"] <= 0:
        raise BlockError(f"blocks.json: noise.f_osc_hz = {n['f_osc_hz']!r} is not a frequency")
    if not isinstance(n.get("method"), str) or not n["method"]:
        raise BlockError("blocks.json: no noise.method")


def noise_at_ring(res: dict) -> dict:
    """blocks.json's spectra at the ring's own frequency f_osc_meas (the held-bias deck where the ISF and the ring's
    .noise ran): the DCO's four paths' S_phi (DCO_PATHS) as measured there, the reference path's time jitter turned
    into phase at that same frequency, and f_osc_hz = f_osc_meas, so that the model's (f_v/f_osc)^2 scales them
    alike (design review V31: 900 MHz was written where the ring ran at 889.88 MHz)."""
    f_osc = float(_finite(res["f_osc_meas"], "the ring's measured frequency"))
    if f_osc <= 0:
        raise BlockError(f"the ring's measured frequency {f_osc!r} is not positive")
    paths = {"ring_inv": res["ring"]["total"], "starve": res["starve"], "dac": res["dac"], "bias": res["bias"]}
    return {"f_osc_hz": f_osc,
            "dco_side": {k: [float(x) for x in paths[k]] for k in DCO_PATHS},
            "ref_side": {"ref_buf_dtc": [float(x) for x in jitter_to_phase(NOISE_F, res["ref"]["s_t"], f_osc)]}}


def _dco_part(env: dict, res: dict) -> None:
    rows = measure_bands(env)
    band, fine_x = band_for(rows, F_OSC)
    fine = int(round(fine_x))
    res["bands"], res["band"], res["fine"] = rows, band, fine
    ring_start(env, band, fine)
    vbn, vbp = bias_point(env, band, fine)
    # the held-bias deck's own frequency (the sensitivity runs' mean) places the kicks, not F_OSC: at fast the ring
    # ran 1.6 % off it and the kicks fell on three phases (doc/notes/model-isf-kick-phases.md)
    sens = bias_sensitivity(env, band, fine, vbn, vbp)
    run = isf_run(env, band, fine, sens["f0"], vbn, vbp)
    kick, ref = run["kick"], run["ref"]
    s = isf_samples(ref["time"], ref["v(n1)"], kick["time"], kick["v(n1)"], run["t_kick"], KICK_Q)
    coef = fourier_fit(s["x"], s["g"])
    res["isf"] = s
    res["isf_coef"] = coef
    # bias points over the run's last full cycle
    r = s["rises"]
    per = r[-2] - r[-3]
    xm = (np.arange(RING_POINTS) + 0.5) / RING_POINTS
    tm = r[-3] + xm * per
    t = ref["time"]
    pts = np.stack([np.interp(tm, t, ref[f"v({k})"]) for k in ("n1", "n2", "n3", "vsn", "vdp")], axis=1)
    res["f_osc_meas"] = 1.0 / s["period"]
    res["vbn"], res["vbp"] = vbn, vbp
    # ring inverters: each node's own devices (VSN and VDP held), x 3 nodes incoherent, through the ISF
    s_i = ring_noise(env, band, fine, vbn, vbp, pts)
    res["ring"] = ring_phase_noise(NOISE_F, fourier_eval(coef, xm), s_i)
    res["ring_points"] = {"x": xm, "v": pts, "s_i_1k": s_i[:, 0], "s_i_100m": s_i[:, -1]}
    res["sens"] = sens
    # bias line: its cell and filters into kn VBN + kp VBP, the ring and its rails held (rails at their means)
    holds = tuple(pts[0, :3]) + tuple(np.mean(pts[:, 3:], axis=0))
    s_f, res["bias_res"] = bias_noise(env, band, fine, sens["kn"], sens["kp"], holds)
    res["bias"] = s_f / NOISE_F ** 2
    # starving array and DAC: once, at the same held rails, through df/dI
    tail = tail_noise(env, band, fine, vbn, vbp, holds, sens["ksn"], sens["kdp"])
    res["tail"] = tail
    missing = [k for k in ("starve", "dac") if k not in tail or not np.all(tail[k] > 0)]
    if missing:                                 # a path no device matched is a failed measurement, never a zero
        raise BlockError(f"tail noise: no noise in path {', '.join(missing)} (TAIL_GROUPS matched no device)")
    res["starve"] = tail["starve"] / NOISE_F ** 2
    res["dac"] = tail["dac"] / NOISE_F ** 2
    # the check: one .noise of the whole DCO and bias cell against the paths measured apart
    res["whole"] = whole_noise(env, band, fine, holds, sens["ksn"], sens["kdp"], res["bias_res"]["ohms"])
    res["whole_check"] = whole_check(res)


def whole_check(res: dict) -> dict:
    """The shared paths measured apart (starve and dac by tail_noise, bias by bias_noise) against the whole deck's
    same groups: their sum's ratio in dB at 10 kHz and 1 MHz and the largest |ratio| over 10 kHz to 25 MHz, and
    each group's own ratio at 10 kHz and 1 MHz (a device whose noise the held VBN shorts in the tail deck reaches
    the tail in the whole deck, so a group can differ where the sum agrees)."""
    w = res["whole"]
    whole = sum(w.get(k, 0 * NOISE_F) for k in ("starve", "dac", "bias"))
    apart = (res["starve"] + res["dac"] + res["bias"]) * NOISE_F ** 2
    if np.any(whole <= 0) or np.any(apart <= 0):
        raise BlockError("whole-deck check: a path's noise is not positive")
    db = 10 * np.log10(apart / whole)
    band = (NOISE_F >= 1e4) & (NOISE_F <= 25e6)
    at = lambda f0: float(np.interp(np.log(f0), np.log(NOISE_F), db))
    tot = sum(w.values())
    each = {}
    for k in ("starve", "dac", "bias"):
        g = 10 * np.log10(res[k] * NOISE_F ** 2 / np.maximum(w.get(k, 0 * NOISE_F), 1e-300))
        each[k] = tuple(float(np.interp(np.log(f0), np.log(NOISE_F), g)) for f0 in (1e4, 1e6))
    return {"db_10k": at(1e4), "db_1m": at(1e6), "db_max": float(np.max(np.abs(db[band]))), "by_path": each,
            "ring_share_1m": float(np.interp(np.log(1e6), np.log(NOISE_F), w.get("ring_inv", 0 * NOISE_F) / tot)),
            "other_share_1m": float(np.interp(np.log(1e6), np.log(NOISE_F), w.get("other", 0 * NOISE_F) / tot))}


def _ref_part(env: dict, res: dict) -> None:
    # the TDC (a few seconds), the DTC transient, the reference path's .noise at the DTC run's bias points
    res["tdc"] = measure_tdc(env)
    dtc = measure_dtc(env)
    res["dtc"] = dtc
    cyc = dtc["run"]["cycles"]
    k = max(i for i, c in enumerate(cyc) if c["code"] == DTC_NOISE_CODE)   # the fine codes' cycle, latch at rest
    t_p = cyc[k]["t_p"]
    pts = stage_points(dtc["run"]["raw"], env["vdd"], t_p - 2e-9, t_p + cyc[k]["delay"] + 0.5e-9)
    del dtc["run"]
    rn = ref_noise(env, pts)
    # stages a tap in the path: taps 0 .. j, j spread over the codes of one 900 MHz period (their mean)
    k900 = 1.0 / F_OSC / dtc["step_s"]
    n_line = 1 + k900 / 8
    s_t = np.zeros_like(NOISE_F)
    parts = {}
    for s, _, _, m in REF_STAGES:
        mult = n_line if m == "line" else m
        part = mult * edge_jitter(NOISE_F, rn[s]["s_i"], rn[s]["i_c"], pts[s]["slew"], env["vdd"])
        parts[s] = part
        s_t = s_t + part
    res["ref"] = {"s_t": s_t, "points": pts, "n_line": n_line,
                  "sigma_ps": {s: math.sqrt(np.trapezoid(p, NOISE_F)) * 1e12 for s, p in parts.items()}}


def measure(env: dict) -> dict:
    """Every block figure of blocks.json at the corner of ``env`` (loopbench.corner_env()); written to
    $SIGNOFF_DIR/blocks.json and returned. The DCO's blocks, then the reference side's, one deck at a time."""
    w0 = time.time()
    res = {}
    try:
        _dco_part(env, res)
        _ref_part(env, res)
    except Exception as e:                      # every failure ends the bench
        raise BlockError(f"block measurements failed: {e}") from e
    ring = res["ring"]
    rms, dc = fourier_rms_dc(res["isf_coef"])
    s = res["isf"]
    qmax = s["c_node"] * s["swing"]
    l1m = l_dbc(NOISE_F, ring["total"] + res["starve"] + res["dac"] + res["bias"])
    wc = res["whole_check"]
    cpu = lb._child_cpu()
    method = (
        f"DCO: every band at fine {BAND_FINE[0]} and {BAND_FINE[1]}, bias and DCO on transistors (the loop bench's "
        f"calibration circuit; 4 periods from the 3rd CKV rise, each run's step 1/50 of the last period and its "
        f"ring rails started where the last run left them, as the DCO bench does). DTC: FREF_P rise to FREF_DLY rise "
        f"through the real "
        f"ref_buf, snap as the load, a code a reference cycle; measured at codes {dtc_codes_text(res['dtc'])} "
        f"after a warm-up cycle, "
        f"the other codes reconstructed from the tap times of the code-{DTC_TOP_CODE} cycle, a tree offset for "
        f"each parity (codes {4 * DTC_FULL_TAP} and {4 * DTC_FULL_TAP + 4}) and tap {DTC_FULL_TAP}'s fine weights. "
        f"TDC: slope of the "
        f"eight stages' Y = YB crossings after a START rise. Ring (estimate, not a noiseless run's jitter): "
        f"band {res['band']}, fine {res['fine']} ({res['f_osc_meas'] / 1e6:.2f} MHz, the band search's code nearest "
        f"{F_OSC / 1e6:.0f} MHz; S_phi as measured there); ISF from {KICKS} kicks of "
        f"{KICK_Q * 1e15:.0f} fC on N1, one every {KICK_EVERY} cycles at bit-reversed phases, in one transient "
        f"against a twin without them, VBN and VBP held at their bias point (the bias line is its own figure), "
        f"fitted by a Fourier series to harmonic {ISF_HARMONICS}; q_max = C(N1) x swing, C from the voltage "
        f"step across the kicks where N1 is flat. The DCO's noise by path (noise.dco_side), each from its own .noise "
        f"and each device counted once. Ring inverters (ring_inv): .noise of N1's short-circuit current at "
        f"{RING_POINTS} bias points of one cycle (N1..N3 and the shared rails VSN and VDP held at their transient "
        f"values, VBN and VBP held, so that only the node's own stages, bank units and buffer gate reach it); "
        f"S_phi = 3/w^2 [mean(G^2 S_white) + |mean(G sqrt(S_flicker))|^2], G = ISF/q_max, white = the mean above "
        f"50 MHz, the 3 nodes incoherent. Starving array (starve: XMN0, XRS0 and the PMOS tail XMP0) and DAC (dac: "
        f"its reference chain, units and switches, and the fine bits' buffers), each once for the three stages: "
        f".noise of the DCO with VBN and VBP held, N1..N3 held at one bias point and VSN and VDP at their means "
        f"over the cycle, output df/dI_VSN i(VSN) + df/dI_VDP i(VDP), the currents the held rails take; "
        f"df/dI_VSN = {res['sens']['ksn'] / 1e9:.2f} kHz/uA and df/dI_VDP = {res['sens']['kdp'] / 1e9:.2f} kHz/uA "
        f"by central differences (+-{TAIL_DI * 1e6:.0f} uA DC into each rail, 10 periods, on the held-bias deck: "
        f"the quasi-static sensitivity, the ISF's coherent mean over the stages' shares; the tail's noise near the "
        f"harmonics of f_osc, folded by the ISF's rms, is left out); ngspice's per-device noise vectors split that "
        f"output into the paths, the ring's own devices' share ({wc['ring_share_1m']:.1%} of it at 1 MHz in the "
        f"whole deck) left out (counted per node); S_phi = S_f/f^2. The DAC's dump-divider resistors RG1 and RG2 "
        f"(kit xhigh_po, noiseless in .noise) reach only the switched-off units' drains, not VSN, and are not "
        f"added. Check: one .noise of the whole DCO and bias cell (every device noisy, the bias resistors' "
        f"stand-ins below), read and grouped the same way, against starve + dac + bias measured apart: "
        f"{wc['db_1m']:+.2f} dB at 1 MHz, {wc['db_10k']:+.2f} dB at 10 kHz, at most {wc['db_max']:.2f} dB over "
        f"10 kHz to 25 MHz; by path (apart against whole, at 10 kHz and 1 MHz): "
        + ", ".join(f"{k} {a:+.2f} and {b:+.2f} dB" for k, (a, b) in wc["by_path"].items())
        + f". Bias (bias): df/dVBN = "
        f"{res['sens']['kn'] / 1e6:.1f} MHz/V and df/dVBP = {res['sens']['kp'] / 1e6:.1f} MHz/V by central "
        f"differences (+-2 mV, 10 periods), .noise of the bias cell and filters loaded by the DCO (ring and rails "
        f"held; above 300 kHz its output is mostly the starving array's own noise reaching VBN through XMN0's gate, "
        f"which this path counts a second time) "
        f"into kn VBN + kp VBP, S_phi = S_f/f^2, the kit's xhigh_po resistors (a noiseless behavioural body in "
        f"ngspice) replaced by linear resistors of their resistance at the operating point ("
        + ", ".join(f"{k} {v / 1e3:.1f} kOhm" for k, v in res["bias_res"]["ohms"].items())
        + f"). Reference path (estimate): each stage of ref_buf and of the DTC's "
        f"path at code {DTC_NOISE_CODE} at its edge's bias point (input held at its value when the output crossed "
        f"VDD/2 in the DTC run, output held at VDD/2): .noise of the output's short-circuit current S_i and its DC "
        f"current I_c; with t_d = (VDD/2)/slew, S_t = (t_d/I_c)^2 S_flicker + S_white t_d/(2 I_c^2)/(f_ref/2) (an "
        f"edge a reference cycle), the line's tap stage times {res['ref']['n_line']:.1f} taps (the mean path over "
        f"one 900 MHz period), as output phase (2 pi f_osc)^2 S_t at the ring's measured "
        f"{res['f_osc_meas'] / 1e6:.2f} MHz (f_osc_hz; every spectrum here is at it). L(1 MHz) (l1m_dbc_hz) is "
        f"the DCO's, the four paths' sum.")
    out = {
        "corner": env["SIGNOFF_CORNER"], "vdd": env["vdd"], "temp": float(env["SIGNOFF_TEMP"]),
        "run": f"python3 -m maaedgepredictclock.blocks (signoff command bench), corner {env['SIGNOFF_CORNER']}, "
               f"{_commit()}, {lb.netlist_kind(env)}; {cpu:.0f} s of ngspice CPU, {time.time() - w0:.0f} s wall",
        "dco": {"bands": res["bands"]},
        "dtc": {"codes": res["dtc"]["codes"], "delay_s": res["dtc"]["delay_s"]},
        "tdc": {"step_s": res["tdc"]["step_s"], "stages": TDC_STAGES},
        "noise": {
            "f_hz": [float(x) for x in NOISE_F], **noise_at_ring(res),
            "isf_rms": rms * qmax, "isf_dc": dc * qmax, "qmax_c": qmax, "l1m_dbc_hz": l1m,
            "method": method}}
    check_blocks(out)
    (env["dir"] / "blocks.json").write_text(json.dumps(out, indent=1))
    _report(out, res, cpu)
    return out


def dtc_codes_text(dtc: dict) -> str:
    return f"{DTC_TOP_CODE} and " + ", ".join(str(c) for c in dtc["measured"])


def _report(out: dict, res: dict, cpu: float) -> None:
    """The figures as the bench's log shows them (name = value lines)."""
    n = out["noise"]
    ring = res["ring"]
    i1 = int(np.argmin(np.abs(NOISE_F - 1e6)))
    f_lo = min(b["f32_hz"] for b in out["dco"]["bands"])
    f_hi = max(b["f224_hz"] for b in out["dco"]["bands"])
    d = out["dtc"]
    lines = {
        "blk_f_min_mhz": f_lo / 1e6, "blk_f_max_mhz": f_hi / 1e6, "blk_band_900": res["band"],
        "blk_fine_900": res["fine"], "blk_dtc_step_ps": res["dtc"]["step_s"] * 1e12,
        "blk_dtc_codes": len(d["codes"]), "blk_dtc_t0_ps": d["delay_s"][0] * 1e12,
        "blk_tdc_step_ps": out["tdc"]["step_s"] * 1e12,
        "blk_isf_rms": n["isf_rms"], "blk_isf_dc": n["isf_dc"], "blk_qmax_fc": n["qmax_c"] * 1e15,
        "blk_l1m_dbc_hz": n["l1m_dbc_hz"],
        **{f"blk_l1m_{k}_dbc_hz": 10 * math.log10(n["dco_side"][k][i1] / 2) for k in DCO_PATHS},
        "blk_l1m_ring_inv_thermal_dbc_hz": 10 * math.log10(ring["thermal"][i1] / 2),
        "blk_l1m_ring_inv_flicker_dbc_hz": (10 * math.log10(ring["flicker"][i1] / 2) if ring["flicker"][i1] > 0
                                            else -999),
        "blk_dfdvbn_mhz_v": res["sens"]["kn"] / 1e6, "blk_dfdvbp_mhz_v": res["sens"]["kp"] / 1e6,
        "blk_dfdisn_khz_ua": res["sens"]["ksn"] / 1e9, "blk_dfdidp_khz_ua": res["sens"]["kdp"] / 1e9,
        "blk_whole_check_db_1m": res["whole_check"]["db_1m"], "blk_whole_check_db_10k": res["whole_check"]["db_10k"],
        "blk_whole_check_db_max": res["whole_check"]["db_max"],
        **{f"blk_whole_check_{k}_db_1m": v[1] for k, v in res["whole_check"]["by_path"].items()},
        "blk_vbn_v": res["vbn"], "blk_vbp_v": res["vbp"],
        "blk_ref_l1m_dbc_hz": 10 * math.log10(n["ref_side"]["ref_buf_dtc"][i1] / 2),
        "blk_ref_jitter_ps": math.sqrt(np.trapezoid(res["ref"]["s_t"], NOISE_F)) * 1e12,
        "blk_cpu_s": cpu}
    for k, v in lines.items():
        print(f"{k} = {v:.6g}", flush=True)
    print("# reference path stages, ps rms over 1 kHz..100 MHz: "
          + ", ".join(f"{s} {v:.3f}" for s, v in res["ref"]["sigma_ps"].items()), flush=True)
    br = res["bias_res"]
    print("# bias line's linear stand-ins at the operating point: "
          + ", ".join(f"{k} {v / 1e3:.2f} kOhm" for k, v in br["ohms"].items())
          + "; VBN, VBP {:.6f}, {:.6f} V with the kit's resistors, {:.6f}, {:.6f} V with the stand-ins".format(
              *br["dc_kit"], *br["dc_lin"]), flush=True)
    db = lambda v: 10 * math.log10(max(float(np.interp(np.log(1e6), np.log(NOISE_F), v)) / 2, 1e-300) / 1e12)
    for tag, g in (("the tail deck (VBN, VBP held)", res["tail"]), ("the whole deck", res["whole"])):
        print(f"# {tag} at 1 MHz, L by group (dBc/Hz): "
              + ", ".join(f"{k} {db(v):.1f}" for k, v in sorted(g.items()) if np.any(v > 0))
              + " (ring_inv here is the ring's own devices' share of the tail, left out: counted per node)",
              flush=True)


def main(argv: list[str]) -> int:
    try:
        measure(lb.corner_env())
    except (BlockError, lb.BenchError, ValueError) as e:
        print(f"blocks: {e}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
