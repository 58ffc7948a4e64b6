# ==============================================================================================================
# loopcal: the loop benches' calibration at the corner: the DCO (band, code, start, snapshot), DTC, counter
# ==============================================================================================================
"""The bench's own measurements of the transistor blocks at the corner, one deck after the other, and the DCO's
start that every later deck takes up (DCO_KICK, DCO_KICK_LOOP, SNAP_DAC, LOOP_SNAP: set by kick_setup and
settle_dco). The method is in the README's section 5.2.
"""

from __future__ import annotations

import math
import re
import time
from pathlib import Path

import numpy as np

from . import measure
from .loopanalysis import lsq_frequency
from .loopspice import (_child_cpu, _ngspice, BenchError, code_bits, failures, includes, pwl_clock, ROOT,
                        run_ngspice, T_REF)


# ------------------------------------------------------------------------------------------- control runs

def _control_loop(cases: list[dict], tran: str, meas: str) -> str:
    """A .control block that runs one transient a case, after alterparam of the case's parameters, and echoes
    the case's measurements (the lines of ``meas`` may use {tag})."""
    out = [".control", "set num_threads=1"]
    for c in cases:
        for k, v in c["params"].items():
            out.append(f"alterparam {k}={v:g}")
        out += ["reset", tran, meas.format(tag=c["tag"])]
    out += [".endc"]
    return "\n".join(out) + "\n"


def _echoed(log: str) -> dict:
    vals = {}
    for m in re.finditer(r"(?m)^cal_(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", log):
        vals[m.group(1)] = float(m.group(2))
    return vals


def run_control(env: dict, deck: str, name: str) -> dict:
    """Run a deck whose .control echoes `cal_NAME = value` lines; return them. Failures raise."""
    d = env["dir"]
    sp = d / f"{name}.sp"
    log = d / f"{name}.log"
    sp.write_text(deck)
    w0 = time.time()
    print(f"# start {name}", flush=True)
    rc = _ngspice(env, deck, name)
    text = log.read_text(errors="replace")
    bad = failures(text) + [ln for ln in text.splitlines() if re.search(r"(?i)^\s*meas\b.*\bfailed", ln)]
    if rc != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {rc}): {bad[:4]}")
    print(f"# {name}: {time.time() - w0:.1f} s wall, {_child_cpu():.1f} s CPU of ngspice so far", flush=True)
    return _echoed(text)


# ------------------------------------------------------------------------------------------- DCO decks

DCO_CAL_TOP = """\
vdd  VDD  0 {vdd}
vddd VDDD 0 {vdd}
* band and fine bits as the logic would give them: a source each, into a kit buffer (as in pll_analog)
{bitsrc}
xbe  VDDD 0 0 VDDD VDDD ENb sky130_fd_sc_hd__buf_2
xbias ENb 0 VBN VBP VDD 0 bias
xdco  B0b B1b B2b B3b B4b F0b F1b F2b F3b F4b F5b F6b F7b VBN VBP CKV VDD 0 dco
* CKV's load: the ring drives it through its own output buffer, so the loads beyond barely move the frequency;
* here a kit inverter and the estimated wire (the loop deck has the real ones)
xld  CKV 0 0 VDD VDD CKVB sky130_fd_sc_hd__inv_4
cwckv CKV 0 30f
"""


def subckt_ports(text: str, name: str) -> list[str]:
    """The ports of subcircuit ``name`` in a SPICE text (continuation lines joined); an absent one raises."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)$", joined)
    if not m:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return [p for p in m.group(1).split() if "=" not in p]


# The bias cell's ports, by name; every calibration deck holds BYP (the filter's bypass) low, the test mode's value
# (the logic raises it in WAIT_BIAS only).
BIAS_PORTS = ["EN", "BYP", "VBN", "VBP", "VDD", "VSS"]
BIAS_LINE = "xbias ENb 0 VBN VBP VDD 0 bias"


def check_bias_ports(env: dict) -> None:
    """The bias cell in $SIGNOFF_NETLIST has the ports the decks wire (EN BYP VBN VBP VDD VSS), or this raises."""
    ports = [p.upper() for p in subckt_ports(Path(env["SIGNOFF_NETLIST"]).read_text(), "bias")]
    if ports != BIAS_PORTS:
        raise BenchError(f"the bias cell's ports are {' '.join(ports)}: {' '.join(BIAS_PORTS)} wanted")


def dco_cal_top(env: dict) -> str:
    check_bias_ports(env)
    return DCO_CAL_TOP.format(vdd=env["vdd"], bitsrc=_bit_sources(env["vdd"]))


def _bit_sources(vdd: float) -> str:
    lines = []
    for name, pin in [(f"bb{k}", f"B{k}") for k in range(5)] + [(f"bf{k}", f"F{k}") for k in range(8)]:
        lines.append(f".param {name}=0")
        lines.append(f"v{name} {pin} 0 {{{name}*{vdd:g}}}")
        lines.append(f"x{name} {pin} 0 0 VDDD VDDD {pin}b sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def dco_case(band: int, fine: int, tag: str) -> dict:
    """A DCO deck's case: its band and fine bits and, once a snapshot holds the DAC's code nodes (SNAP_DAC), their
    levels at this fine code."""
    p = {f"bb{k}": b for k, b in enumerate(code_bits(band, 5))}
    p.update({f"bf{k}": b for k, b in enumerate(code_bits(fine, 8))})
    p.update({DAC_PARAM(n): v for n, v in dac_values(fine).items()})
    return {"params": p, "tag": tag, "band": band, "fine": fine}


def measure_dco(env: dict, cases: list[dict], name: str, periods: int = 15, f_min: float = 300e6) -> dict:
    """Frequency of the transistor DCO with its bias, for each case, in Hz: ``periods`` periods from the 5th
    rise (the first ns are the start from the operating point)."""
    vdd = env["vdd"]
    top = dco_cal_top(env)
    tstop = (5 + periods + 2) / f_min            # long enough down to f_min
    tran = f"tran {TRAN_STEP} {tstop:.4e} 0 {TRAN_MAX}"
    meas = ("meas tran ta when v(CKV)={h:g} rise=5\nmeas tran tb when v(CKV)={h:g} rise={r}\n"
            "let f_{{tag}} = {p}/(tb-ta)\necho \"cal_{{tag}} = $&f_{{tag}}\"").format(h=vdd / 2, r=5 + periods,
                                                                              p=periods)
    deck = (f"* DCO calibration of the loop bench at {env['SIGNOFF_CORNER']}\n"
            + includes(env, ["spice/dco.spice"], name, top) + top + DCO_KICK + DCO_OPTIONS + "\n"
            + _control_loop(cases, tran, meas) + ".end\n")
    vals = run_control(env, deck, name)
    out = {}
    for c in cases:
        f = vals.get(c["tag"])
        if f is None or not math.isfinite(f) or f <= 0:
            raise BenchError(f"DCO calibration: no frequency for band {c['band']} fine {c['fine']}")
        out[(c["band"], c["fine"])] = f
    return out


# ------------------------------------------------------------------------------------------- DCO start

# Start the ring at once from the operating point (its DC solution sits at the metastable point): a node of the
# first stage is held low and the rails at their running values at the operating point. Filled in from the ring's
# netlist: see kick_setup() and settle_dco().
DCO_KICK = ""
DCO_KICK_LOOP = ""
# The DCO decks hold their start by B-sources that let go linearly over START_FADE, not by `.ic`: under trap a deck
# started by `.ic` (or by a hold released at once) begins from a state that is no DC solution of the deck, and at
# slow band 24's coarse case stopped at 0.28 ps on "timestep too small" (every .ic set tried, with and without KLU,
# xmu 0.49, a 1 ps first step); held and let go over 50 or 200 ps it ran, 372.59 MHz either way
# (doc/notes/dco-trap-start.md). The operating point is then a DC solution of the deck with its holds.
START_FADE = 50e-12


def start_hold(values: dict, prefix: str = "", params: dict | None = None) -> str:
    """B-sources that hold each node at its value at the operating point (1e3 S) and let go linearly over
    START_FADE, carrying nothing after it. A node in ``params`` (node -> parameter name) is held at that
    parameter's value, which a deck's cases set (the DAC's code nodes, dco_case)."""
    params = params or {}
    lines = ["* the DCO's start, held at the operating point and let go over START_FADE (loopbench.start_hold)"]
    for k, (n, v) in enumerate(sorted(values.items())):
        target = f"{{{params[n]}}}" if n in params else f"{v:.6f}"
        lines.append(f"bstart{k} {prefix}{n} 0 i = time < {START_FADE:g} ? "
                     f"{G_HOLD:g}*(1 - time/{START_FADE:g})*(v({prefix}{n}) - ({target})) : 0")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------- integration

# One integration method and one step rule for every deck whose DCO state or frequency another deck takes up: the
# DCO's calibration decks, its settling run and snapshot, the pilot and the main runs (design review V24). Under Gear
# the DCO read 1,390 to 1,711 ppm below trap at fast, so a snapshot made under Gear was no steady state of the trap
# loop deck it started. Trap, KLU and ngspice's default tolerances, a time step of at most TRAN_MAX (1/55 of a
# 900 MHz cycle). Halving it moves the DCO by -384 / +30 / +121 ppm at tt / slow / fast, not the plan's 20 ppm
# (runs/dco-convergence.txt, doc/notes/dco-convergence-trap.md; signoff/pending: dco_step_convergence): every deck
# shares the method, so the pilot measures the loop deck's own frequency.
# (Trap with looser tolerances, reltol 2e-3, abstol 1e-10 A and vntol 10 uV, pumped charge into the filtered bias
# nodes: doc/notes/loop-dco-drift.md; those tolerances are not used.)
TRAN_STEP = "5p"
TRAN_MAX = "20p"
DCO_OPTIONS = ".options method=trap klu"
# The loop decks add only how their operating point is found: no plain Newton, gmin stepping, no source stepping (its
# singular-matrix warnings void the run), and ngspice's transient operating point last. The transient operating
# point alone (gminsteps=0) served the schematic DTC (doc/notes/loop-op-ic-cost.md) but stops with "timestep too
# small" on the redrawn DTC's latch, drawn or schematic, where true gmin stepping converges in 8 to 51 s of CPU
# (doc/notes/loop-op-drawn-dtc.md).
LOOP_OPTIONS = DCO_OPTIONS + " noopiter srcsteps=0"
# The DTC's calibration deck has no oscillator and no bias: the DTC bench's own time-step control
# (doc/notes/dtc-bench-timestep-trtol.md).
DTC_OPTIONS = ".options method=trap klu trtol=1"


# ------------------------------------------------------------------------------------------- ring start

def kick_setup(env: dict, band: int = 8, fine: int = 128) -> None:
    """The ring's start. At the operating point the ring sits at its trip point with its starved rails VSN and
    VDP far from their running values; started from there, the rails' jump lands on VBN through the starving
    array's gate charge and the bias filter holds it for microseconds (doc/notes/dco-vbn-start-kick.md). So the
    ring starts held (start_hold): its first node low and its rails at their running values at this band and fine code,
    read from two short pilot runs (the second started from the first's values)."""
    global DCO_KICK, DCO_KICK_LOOP
    m = re.search(r"(?im)^xring\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                  (ROOT / "spice/dco.spice").read_text())
    if not m:
        raise BenchError("spice/dco.spice has no xring line (VBN VBP N1 N2 N3 VSN ...) to start the ring from")
    n1, vsn = m.group(3).lower(), m.group(6).lower()
    if not re.search(r"(?m)\bvdp\b", Path(env["SIGNOFF_NETLIST"]).read_text()):
        raise BenchError("dco_ring has no node vdp (its starved upper rail) to start the ring from")
    vdd = env["vdd"]
    ic = {"vsn": 0.3, "vdp": vdd - 0.3}
    for it in range(2):
        DCO_KICK = start_hold({f"xdco.{n1}": 0.0, f"xdco.{vsn}": ic["vsn"], "xdco.xring.vdp": ic["vdp"]})
        top = dco_cal_top(env)
        case = dco_case(band, fine, "pilot")
        meas = (f"meas tran vsn avg v(xdco.{vsn}) from=20n to=40n\nmeas tran vdp avg v(xdco.xring.vdp) from=20n to=40n\n"
                "echo \"cal_vsn = $&vsn\"\necho \"cal_vdp = $&vdp\"")
        deck = (f"* DCO start pilot {it} of the loop bench at {env['SIGNOFF_CORNER']}\n"
                + includes(env, ["spice/dco.spice"], f"cal_dco_pilot{it}", top) + top + DCO_KICK
                + DCO_OPTIONS + "\n" + _control_loop([case], f"tran {TRAN_STEP} 40n 0 {TRAN_MAX}", meas) + ".end\n")
        vals = run_control(env, deck, f"cal_dco_pilot{it}")
        if "vsn" not in vals or "vdp" not in vals:
            raise BenchError("the DCO start pilot measured no rail voltages")
        ic = vals
    print(f"# ring rails at band {band}, fine {fine}: VSN {ic['vsn']:.4f} V, VDP {ic['vdp']:.4f} V", flush=True)
    start = {f"xdco.{n1}": 0.0, f"xdco.{vsn}": ic["vsn"], "xdco.xring.vdp": ic["vdp"]}
    DCO_KICK = start_hold(start)
    DCO_KICK_LOOP = start_hold(start, "xpll.")


# ------------------------------------------------------------------------------------------- snapshot

# The DCO's start from the operating point leaves slow nodes behind: the floating bottom plates of the bank's off
# units (their DC level set only by the off switches' leakage) keep moving the frequency up for microseconds, about
# 1,200 ppm from 50 ns to 500 ns at tt even with the bias nodes held (doc/notes/loop-dco-drift.md); on the chip
# they have settled long before lock. So the near-code calibration and the loop decks start the DCO from a
# snapshot of every node of the DCO and its bias at the end of a long run at the chosen band and code.
# Under trap the DCO falls for its first 0.3 to 1 us from the ring's start and then rises steadily, VBN up and VBP
# down with the bias filter's long time constant: at 1 to 3 us +12.7 ppm a reference cycle at tt, +4.2 at fast
# and +0.6 to +1.9 at slow; at 1 us the drift is +10 / +4 / -0.6 ppm a cycle, at 3 us +13 / +4 / +2
# (dco_convergence's settling profile, runs/dco-convergence.txt). A longer run buys nothing, so the first run is 1 us.
T_SETTLE = 1e-6      # s: the first run, from the ring's start
T_RESETTLE = 0.5e-6  # s: the second run, from the first's snapshot, at the near codes' estimate (V25's code-step
                     # kick on VBN rises over about 70 ns)
# The fine DAC's nodes that follow the code (its units' drains d0..d7 and its bit inverters' outputs fb0..fb7) are
# held by the deck's own code, not at the snapshot's values: held at the snapshot's code, a bit inverter's output
# fights its input at the deck's code through the operating point and its release kicks VBD (the DCO drifted
# -2,700 ppm over 300 ns at slow from a code 9 LSB away, doc/notes/loop-snapshot-code-nodes.md); left free, the
# drains start from the operating point 70 to 90 uV off their running level and settle over about 40 ns, and the
# DCO fell 140 ppm in the first 150 ns (design review V27, doc/notes/loop-snapshot-restart-dac.md). So each unit's
# drain and inverter start at the level that the snapshot's units of the same bit held (SNAP_DAC, dac_values).
SNAPSHOT_SKIP = re.compile(r"^xdco\.xdac\.(d|fb)(\d+)$")
SNAP_DAC: dict = {}          # (kind, unit) -> {bit: V}: each code node's level with its bit at 0 and at 1
LOOP_SNAP: dict = {}         # the snapshot's other nodes, which the loop decks hold at the operating point


def DAC_PARAM(node: str) -> str:
    """The deck parameter that holds a DAC code node's start level (xdco.xdac.d3 -> pdac_d3)."""
    return "pdac_" + node.rsplit(".", 1)[-1]


def dac_levels(values: dict, code: int) -> dict:
    """From the DAC's code nodes at the end of a settled run at ``code`` (node -> V): each node's level with its
    bit at 0 and at 1, its own where its bit had that value, else the mean of the same kind's nodes that did."""
    units = {}
    for n, v in values.items():
        m = SNAPSHOT_SKIP.match(n)
        if m:
            units[(m.group(1), int(m.group(2)))] = v
    out = {}
    for (kind, k), v in units.items():
        lv = {}
        for b in (0, 1):
            same = [u for (kk, j), u in units.items() if kk == kind and (code >> j) & 1 == b]
            if (code >> k) & 1 == b:
                lv[b] = v
            elif same:
                lv[b] = float(np.mean(same))
        out[(kind, k)] = lv
    return out


def dac_values(fine: int) -> dict:
    """The DAC's code nodes at a deck's fine code from SNAP_DAC (node -> V; empty before a snapshot)."""
    out = {}
    for (kind, k), lv in SNAP_DAC.items():
        b = (fine >> k) & 1
        if b in lv:
            out[f"xdco.xdac.{kind}{k}"] = lv[b]
    return out


SETTLE_TAIL = 100e-9     # s: the end of a settling run that is written, for its drift (settle_drift)


def settle_drift(ckv: np.ndarray) -> tuple[float, float]:
    """CKV's frequency over a run's written tail and its drift a reference cycle: the least-squares frequencies of
    the tail's two halves, their difference over the time between their middles, in ppm a 20 ns cycle. The DCO deck
    has no reference, so the drift that the loop decks start with is read here to a ppm or two (the loop's own pilot
    reads it only to its two 12 ns windows' precision)."""
    ckv = np.asarray(ckv, dtype=float)
    if ckv.size < 20:
        raise BenchError(f"DCO settling run: {ckv.size} CKV rises in its tail, 20 wanted")
    h = ckv.size // 2
    a, b = ckv[:h], ckv[h:]
    fa, fb = lsq_frequency(a), lsq_frequency(b)
    dt = 0.5 * (b[0] + b[-1]) - 0.5 * (a[0] + a[-1])
    return lsq_frequency(ckv), (fb - fa) / fa * 1e6 * T_REF / dt


def settle_dco(env: dict, band: int, fine: int, t_settle: float = T_SETTLE) -> None:
    """Run the DCO with its bias for t_settle at (band, fine) from the present start (the ring start of
    kick_setup, or an earlier snapshot), and make DCO_KICK (DCO decks) and DCO_KICK_LOOP (loop decks) start from
    the node voltages at its last time point."""
    global DCO_KICK, DCO_KICK_LOOP, SNAP_DAC, LOOP_SNAP
    vdd = env["vdd"]
    top = dco_cal_top(env)
    case = dco_case(band, fine, "settle")
    alter = "\n".join(f"alterparam {k}={v}" for k, v in case["params"].items())
    name = f"cal_dco_settle{fine}"
    deck = (f"* DCO settling run of the loop bench at {env['SIGNOFF_CORNER']}: band {band}, fine {fine}\n"
            + includes(env, ["spice/dco.spice"], name, top) + top + DCO_KICK + DCO_OPTIONS + "\n"
            + ".control\nset num_threads=1\n" + alter + "\nreset\nsave all\n"
            + f"tran {TRAN_STEP} {t_settle:.4e} {t_settle - SETTLE_TAIL:.4e} {TRAN_MAX}\n"
            + f"write {name}.raw\n.endc\n.end\n")
    raw = run_ngspice(env, deck, name)
    t = raw["time"]
    ck = measure.crossings(t, raw["ckv"] if "ckv" in raw else raw["v(ckv)"], vdd / 2, "rise")
    if len(ck) < 2:
        raise BenchError("DCO settling run: the ring does not oscillate at its end")
    snap, dac = {}, {}
    for k, v in raw.items():
        node = k[2:-1] if k.startswith("v(") and k.endswith(")") else k
        if "#" in node or node == "time":
            continue
        if node.startswith(("xdco.", "xbias.")) or node in ("vbn", "vbp", "ckv"):
            (dac if SNAPSHOT_SKIP.match(node) else snap)[node] = float(v[-1])
    need = [n for n in ("vbn", "vbp", "ckv") if n not in snap]
    if need or not any(n.startswith("xdco.xbank.") for n in snap):
        raise BenchError(f"DCO settling run: the snapshot lacks {need or 'the bank nodes'}")
    if len(dac) != 16:
        raise BenchError(f"DCO settling run: {len(dac)} of the DAC's 16 code nodes (d0..d7, fb0..fb7) were saved")
    f_end, drift = settle_drift(ck)
    print(f"# DCO settled over {t_settle * 1e6:.1f} us at band {band}, fine {fine}: {f_end / 1e6:.4f} MHz over its "
          f"last {SETTLE_TAIL * 1e9:.0f} ns, drifting {drift:+.2f} ppm a reference cycle; snapshot of {len(snap)} nodes",
          flush=True)
    print(f"snapshot_drift_ppm_per_cycle = {drift:.4g}", flush=True)

    SNAP_DAC = dac_levels(dac, fine)
    LOOP_SNAP = snap
    print("# the DAC's code nodes at the snapshot's code, bit 0 / bit 1 (V): "
          + ", ".join(f"{kind}{k} {lv.get(0, float('nan')):.4f}/{lv.get(1, float('nan')):.4f}"
                      for (kind, k), lv in sorted(SNAP_DAC.items())), flush=True)
    dac_now = dac_values(fine)
    DCO_KICK = ("".join(f".param {DAC_PARAM(n)}={v:.6f}\n" for n, v in sorted(dac_now.items()))
                + start_hold(dict(snap, **dac_now), params={n: DAC_PARAM(n) for n in dac_now}))
    DCO_KICK_LOOP = ""          # the loop decks hold LOOP_SNAP and the DAC at their own code (loop_deck)


# ------------------------------------------------------------------------------------------- loop decks' start

# The loop decks hold the snapshot with current sources that act at the operating point alone (time = 0) and carry
# nothing after it, in place of .ic: with KLU, ngspice 45 clears each .ic node's matrix row by a search over every
# node at every iteration of the operating point, 52 % of a fast loop deck's operating point; held this way the same
# operating point (within 1 uV) took 40 s of CPU in place of 128 s (doc/notes/loop-op-ic-cost.md).
G_HOLD = 1e3         # S: a node held this way sits within microvolts of its snapshot value (a few mA of fight)


def loop_start(fine: int) -> str:
    """A loop deck's DCO start: the snapshot's nodes and the DAC's code nodes at the deck's fine code held at the
    operating point (hold_at_op), or, before any snapshot, the ring's start (DCO_KICK_LOOP)."""
    if not LOOP_SNAP:
        return DCO_KICK_LOOP
    return hold_at_op(dict(LOOP_SNAP, **dac_values(fine)), "xpll.")


def hold_at_op(snap: dict, prefix: str, what: str = "the DCO's snapshot", name: str = "bsnap") -> str:
    """B-sources that pull each snapshot node to its value at the operating point and are open for t > 0."""
    lines = [f"* {what}, held at the operating point only (loopbench.hold_at_op)"]
    for k, (n, v) in enumerate(sorted(snap.items())):
        lines.append(f"{name}{k} {prefix}{n} 0 i = time > 0 ? 0 : {G_HOLD:g}*(v({prefix}{n}) - ({v:.6f}))")
    return "\n".join(lines) + "\n"


# cnt_tspc's dynamic nodes S_i float while CK is low, and CK is the inverse of CKV, which the DCO's snapshot may
# hold high: then true gmin stepping fails on the loop decks at slow and fast and ngspice's transient operating point
# takes tens of minutes (doc/notes/count-capture-strobe.md). They are held at the operating point alone, at S_i high
# (the count 0): any count is a state of the running counter, and the logic takes count differences.
CNT_DYNAMIC = tuple(f"xcnt.s{i}" for i in range(7))


def cnt_start(vdd: float) -> str:
    """A loop deck's counter start: its dynamic nodes held at VDD at the operating point (hold_at_op)."""
    return hold_at_op({n: vdd for n in CNT_DYNAMIC}, "xpll.", "the counter's dynamic nodes", "bcnt")


# ------------------------------------------------------------------------------------------- band and code

# The coarse sweep's bands at fine 128. The target lies in band 2 to 4 at every corner (3 / 2 / 4 at tt / slow /
# fast): bands 0, 4 and 8 read 1,142.3, 843.5 and 665.6 MHz at tt, 1,060.8, 770.4 and 601.4 MHz at slow and 1,212.9,
# 912.8 and 729.2 MHz at fast (design runs build/d35/D-loop-*), so the two nearest the target are band 4 and band 0
# or 8, and the target's band follows from them in 1/f. A target that no candidate band holds fails the bench (the
# fine sweep's check); the dco bench measures every band.
COARSE_BANDS = (0, 4, 8)


def choose_band(env: dict, f_target: float, settle: bool = True) -> dict:
    """The band whose fine range holds f_target nearest its middle, the fine code for it and K_DCO there. With
    ``settle`` (a transistor DCO in the loop deck) the DCO is then settled at the code below the estimate for its
    snapshot, and the codes around it are measured from that state (``f_near``); without, the band's three
    points are all (a behavioural oscillator is fitted to them)."""
    coarse = [dco_case(b, 128, f"b{b}") for b in COARSE_BANDS]
    # the coarse sweep only picks the bands to measure closely: 8 periods (50 ns a case) in place of 15 (73 ns)
    fc = measure_dco(env, coarse, "cal_dco_coarse", periods=8)
    bands = sorted({b for b, _ in fc})
    # the bands next to the target at fine 128
    near = sorted(bands, key=lambda b: abs(fc[(b, 128)] - f_target))[:2]
    lo, hi = min(near), max(near)
    # the bands between the two nearest at fine 128, by interpolation in 1/f (the bank adds capacitance)
    inv = {b: 1.0 / fc[(b, 128)] for b in (lo, hi)}
    est = lo + (1.0 / f_target - inv[lo]) / (inv[hi] - inv[lo]) * (hi - lo) if hi != lo else lo
    b0 = int(round(est))
    cand = [b for b in (b0 - 1, b0, b0 + 1) if 0 <= b <= 31]
    cases = []
    for b in cand:
        for fine in (0, 128, 255):
            cases.append(dco_case(b, fine, f"b{b}f{fine}"))
    ff = measure_dco(env, cases, "cal_dco_fine", f_min=0.6 * f_target)
    best = None
    for b in cand:
        f0, f1, f2 = ff[(b, 0)], ff[(b, 128)], ff[(b, 255)]
        flo, fhi = min(f0, f2), max(f0, f2)
        if not flo <= f_target <= fhi:
            continue
        mid = 0.5 * (flo + fhi)
        score = abs(f_target - mid) / (fhi - flo)
        if best is None or score < best[0]:
            best = (score, b, f0, f1, f2)
    if best is None:
        raise BenchError(f"DCO calibration: no band holds {f_target / 1e6:.3f} MHz: "
                         + ", ".join(f"b{b}: {ff[(b, 0)] / 1e6:.1f}..{ff[(b, 255)] / 1e6:.1f}" for b in cand))
    _, b, f0, f1, f2 = best
    # piecewise-linear fine code for the target
    if (f_target - f0) * (f_target - f1) <= 0:
        fine = 0 + 128 * (f_target - f0) / (f1 - f0)
        k = (f1 - f0) / 128
    else:
        fine = 128 + 127 * (f_target - f1) / (f2 - f1)
        k = (f2 - f1) / 127
    # the two codes either side of the estimate, measured from the settled DCO at this band, give the fraction;
    # the loop deck then starts the DCO from the same snapshot
    if not settle:
        return {"band": b, "fine_exact": fine, "kdco": k, "f0": f0, "f128": f1, "f255": f2,
                "f_near": {}, "coarse": fc, "fine_table": ff}
    n = int(min(max(math.floor(fine), 0), 254))
    kick_setup(env, b, n)
    settle_dco(env, b, n)
    n_snap = n
    # the Sigma-Delta dithers between two adjacent codes, so the preset lies between the adjacent pair whose
    # frequencies hold the target (a binary DAC need not be monotonic at its carries). The first window is
    # centred on the estimate from fine 0/128/255; where it does not hold the target, its own slope places a
    # second window (the band's three points were measured with the ring started from other rails). The near
    # codes start from the settled DCO's snapshot, as the loop's decks do (started from the ring's rails, the
    # DCO runs about 0.5 % slow for microseconds); the loop's own pilot then measures the preset in its deck.
    fr = {}
    near = None
    for attempt in range(3):
        codes = [c for c in range(n - 1, n + 3) if 0 <= c <= 255 and (b, c) not in fr]
        if codes:
            fr.update(measure_dco(env, [dco_case(b, c, f"n{c}") for c in codes], f"cal_dco_near{attempt}",
                                  periods=30, f_min=0.8 * f_target))
        have = sorted(c for (_, c) in fr)
        for c in have:
            if c + 1 in have:
                fa, fb = fr[(b, c)], fr[(b, c + 1)]
                if (fa - f_target) * (fb - f_target) <= 0 and fa != fb:
                    x = c + (f_target - fa) / (fb - fa)
                    if near is None or abs(x - fine) < abs(near - fine):
                        near = x
        print(f"# near codes of band {b}: " + ", ".join(f"{c}: {fr[(b, c)] / 1e6:.3f}" for c in have), flush=True)
        if near is not None:
            break
        slope = np.polyfit(np.array(have, float), np.array([fr[(b, c)] for c in have]), 1)[0]
        c0 = min(have, key=lambda c: abs(fr[(b, c)] - f_target))
        if slope <= 0:
            break
        n = int(round(c0 + (f_target - fr[(b, c0)]) / slope))
        if not 0 <= n <= 255:
            break
    if near is None:
        near = float(min((c for (_, c) in fr), key=lambda c: abs(fr[(b, c)] - f_target)))
    fine = near
    # the loop decks start at the preset's code, near the near codes' estimate, and a code step from the snapshot's
    # code kicks VBN through the starving array's gate over about 70 ns (design review V25): so where the estimate
    # lies a code or more from the snapshot's, the DCO settles again there, from the first snapshot
    n2 = int(min(max(math.floor(near), 0), 254))
    if n2 != n_snap:
        settle_dco(env, b, n2, T_RESETTLE)
        n_snap = n2
    return {"band": b, "fine_exact": fine, "kdco": k, "f0": f0, "f128": f1, "f255": f2,
            "f_near": fr, "coarse": fc, "fine_table": ff, "snapshot_code": n_snap}


# ------------------------------------------------------------------------------------------- DTC

DTC_CAL_TOP = """\
vdd  VDD  0 {vdd}
vddd VDDD 0 {vdd}
{refsrc}
{codesrc}
xbe  VDDD 0 0 VDDD VDDD ENb sky130_fd_sc_hd__buf_2
xref REFIN FREF_P CLK_REFa ENb VDD 0 ref_buf
xlr  CLK_REFa 0 0 VDDD VDDD CLK_REF sky130_fd_sc_hd__clkbuf_4
xdtc FREF_P C0b C1b C2b C3b C4b C5b C6b C7b FREF_DLY VDD 0 dtc
* FREF_DLY's load: snap, with CKV held low by a kit buffer
xck  0 0 0 VDD VDD CKV sky130_fd_sc_hd__buf_2
xsnap FREF_DLY CKV CKG STB START VDD 0 snap
cw1 FREF_P 0 5f
cw2 FREF_DLY 0 5f
"""


def code_sources(seq: list[int], rises: list[float], vdd: float) -> str:
    """The DTC's code bits: a source each, set 2 ns after each reference rise (as the logic does), into a kit buf_2."""
    lines = []
    for b in range(8):
        pts = [(0.0, ((seq[0] >> b) & 1) * vdd)]
        for k in range(len(seq) - 1):
            v = ((seq[k + 1] >> b) & 1) * vdd
            t = rises[k] + 2e-9
            pts += [(t, pts[-1][1]), (t + 100e-12, v)]
        lines.append(f"vc{b} C{b} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")")
        lines.append(f"xc{b} C{b} 0 0 VDDD VDDD C{b}b sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def measure_dtc(env: dict, name: str = "cal_dtc") -> dict:
    """Delay of reference buffer + DTC at codes 0 and 192 (the DTC_CAL pair), alternating over 3 reference
    cycles, each code set 2 ns after the previous rise as the logic does; the first cycle (from the operating point)
    is left out, so code 0's delay is the third cycle's and code 192's the second's (the schematic DTC repeats a
    code's delay within 0.11 ps, design review V36, so a fourth cycle added nothing). Returns step (s) and t0 (s)."""
    vdd = env["vdd"]
    t_first = 5e-9
    seq = [0, 192, 0]
    rises = [t_first + k * T_REF for k in range(len(seq))]
    ref = pwl_clock("ref", "REFIN", rises, vdd)
    top = DTC_CAL_TOP.format(vdd=vdd, refsrc=ref, codesrc=code_sources(seq, rises, vdd))
    tstop = rises[-1] + 12e-9
    deck = (f"* DTC calibration of the loop bench at {env['SIGNOFF_CORNER']}\n"
            + includes(env, ["spice/dtc.spice"], name, top) + top
            + DTC_OPTIONS + "\n"
            + f".tran 5p {tstop:.4e} 0 100p\n"
            + ".control\nset num_threads=1\nrun\n"
            + "save all\n"
            + f"write {name}.raw v(REFIN) v(FREF_DLY) v(FREF_P) v(CLK_REF)\n.endc\n.end\n")
    raw = run_ngspice(env, deck, name)
    t = raw["time"]
    r_in = measure.crossings(t, raw["v(refin)"], vdd / 2, "rise")
    r_out = measure.crossings(t, raw["v(fref_dly)"], vdd / 2, "rise")
    if len(r_in) < len(seq) or len(r_out) < len(seq):
        raise BenchError(f"DTC calibration: {len(r_in)} reference and {len(r_out)} FREF_DLY rises, "
                         f"{len(seq)} wanted")
    dly = []
    for k, tr in enumerate(r_in[:len(seq)]):
        after = r_out[r_out > tr]
        dly.append(after[0] - tr)
    dly = np.array(dly)
    d0 = dly[np.array(seq) == 0][1:].mean()           # the first cycle is left out (start from the op)
    d192 = dly[np.array(seq) == 192].mean()
    step = (d192 - d0) / 192
    if not step > 0:
        raise BenchError(f"DTC calibration: step {step * 1e12:.2f} ps is not positive")
    # for the settling run's placement: a reference rise's start to REFIN's VDD/2 crossing (the source's ramp into
    # the reference buffer's input, which the delays above start from), and REFIN to CLK_REF (the logic's clock)
    t_in = float(np.mean(r_in[:len(seq)] - np.array(rises)))
    r_clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    t_clk = float(np.mean([r_clk[r_clk > tr][0] - tr for tr in r_in[:len(seq)]]))
    return {"step": step, "t0": d0, "delays": dly, "t_in": t_in, "t_clk": t_clk}


# ------------------------------------------------------------------------------------------- counter (settle)

# The settling run's behavioural counter (spice/behav/cnt_beh.spice) is fitted to cnt_tspc at the corner and the
# target frequency. cnt_tspc is synchronous and steps on the CKV fall, so one copy started at 126 (.ic on S_i = not
# Q_i) gives every bit's fall at 127 -> 0 and bit 0's rise at 0 -> 1; the other bits' rises and rising edges follow
# from bit 0's (the bits differ by their loads only: within 4.9 ps and 3 ps of one copy a rising bit,
# doc/notes/settle-count-fit.md). Its CKV comes from dco_beh's driver with CKV's other loads and starts high, so that
# CK is low at the operating point and the started state holds to the first fall; its outputs load the retime flops
# with STB low (masters open).
CNT_CAL_START = 126
CNT_CAL_EDGE = 40e-12          # dco_beh's bridge ramp into the buf_4
CNT_CAL_CKV_LOAD = 25e-15      # C_w_ckv 15 fF, snap's 3 fF wire and two gate inputs, out_buf's input


def measure_cnt(env: dict, f_ckv: float, name: str = "cal_cnt") -> dict:
    """cnt_tspc at ``f_ckv``, three CKV falls: each bit's delay from the CKV fall (VDD/2 at the counter's input)
    to its own VDD/2 crossing, falling and rising, its 20-80 % edges and the bits' high level (s, V)."""
    vdd = env["vdd"]
    tper = 1.0 / f_ckv
    t1 = 0.3e-9
    n = " ".join(f"N{i}" for i in range(7))
    body = (f"vdd VDD 0 {vdd}\n"
            f"vck CKS 0 pulse({vdd} 0 {t1:.4e} {CNT_CAL_EDGE:.3e} {CNT_CAL_EDGE:.3e} "
            f"{tper / 2 - CNT_CAL_EDGE:.5e} {tper:.5e})\n"
            "xb CKS 0 0 VDD VDD CKV sky130_fd_sc_hd__buf_4\n"
            f"cl CKV 0 {CNT_CAL_CKV_LOAD:.3e}\n"
            f"xc CKV {n} VDD 0 cnt_tspc\n"
            f"xr 0 CKV {n} " + " ".join(f"R{i}" for i in range(7)) + " RL VDD 0 retime\n"
            ".ic " + " ".join(f"v(xc.s{i})={0 if (CNT_CAL_START >> i) & 1 else vdd}" for i in range(7)) + "\n")
    tstop = t1 + 2.7 * tper
    save = "v(CKV) " + " ".join(f"v(N{i})" for i in range(7))
    deck = (f"* counter calibration of the settling run at {env['SIGNOFF_CORNER']}\n"
            + includes(env, [], name, body) + body
            + ".options method=trap klu\n"
            + f".tran 2p {tstop:.4e} 0 {tper / 100:.4e}\n"
            + ".control\nset num_threads=1\nrun\n"
            + f"write {name}.raw {save}\n.endc\n.end\n")
    raw = run_ngspice(env, deck, name)
    t = raw["time"]
    h = vdd / 2
    ck = measure.crossings(t, raw["v(ckv)"], h, "fall")
    if ck.size < 3:
        raise BenchError(f"counter calibration: {ck.size} CKV falls, 3 wanted")

    def edge(i: int, e: int, kind: str) -> tuple[float, float, float]:
        """Bit i after CKV fall e: its VDD/2 delay, its 20-80 % edge, its peak until the run's end."""
        v = raw[f"v(n{i})"]
        a, b = ck[e], (ck[e + 1] if ck.size > e + 1 else t[-1])
        got = []
        for lv in (h, 0.2 * vdd, 0.8 * vdd):
            try:
                c = measure.crossings(t, v, lv, kind)
            except ValueError:
                c = np.array([])
            c = c[(c > a) & (c < b)]
            if c.size != 1:
                raise BenchError(f"counter calibration: bit {i} has no single {kind} after CKV fall {e + 1}")
            got.append(float(c[0]))
        return got[0] - a, abs(got[2] - got[1]), float(np.max(v[t > got[0]]))
    fall = [edge(i, 1, "fall") for i in range(7)]              # 127 -> 0
    r0 = edge(0, 2, "rise")                                     # 0 -> 1
    d_rf = fall[0][0] - r0[0]
    k_rf = r0[1] / fall[0][1]
    out = {"fall": [f[0] for f in fall], "t_fall": [f[1] for f in fall],
           "rise": [f[0] - d_rf for f in fall], "t_rise": [f[1] * k_rf for f in fall], "high": r0[2]}
    for i in range(7):
        # cnt_beh starts each ramp half a ramp (edge / 1.2) before the VDD/2 delay, 3 ps after the clock
        if min(out["rise"][i] - out["t_rise"][i] / 1.2, out["fall"][i] - out["t_fall"][i] / 1.2) < 4e-12:
            raise BenchError(f"counter calibration: bit {i}'s delay is shorter than half its ramp")
    print("# counter at the corner (cnt_tspc, CKV fall to each bit's VDD/2, ps): fall "
          + " ".join(f"{x * 1e12:.1f}" for x in out["fall"]) + "; rise "
          + " ".join(f"{x * 1e12:.1f}" for x in out["rise"]) + "; 20-80 % edges fall "
          + " ".join(f"{x * 1e12:.1f}" for x in out["t_fall"]) + ", rise "
          + " ".join(f"{x * 1e12:.1f}" for x in out["t_rise"])
          + f"; high {out['high']:.4f} V", flush=True)
    return out


# cnt_beh's parameters and the fit's keys: rdI, fdI each bit's rising and falling delay, reI, feI its edges
CNT_BEH_KEYS = (("rd", "rise"), ("fd", "fall"), ("re", "t_rise"), ("fe", "t_fall"))


def cnt_beh_params(cnt: dict, vdd: float, prefix: str = "") -> str:
    """cnt_beh's parameters from measure_cnt's fit (``prefix`` before each name): the corner's supply as its
    high level, each bit's delays and edges."""
    p = [f"{prefix}vh={vdd:g}"]
    for key, src in CNT_BEH_KEYS:
        p += [f"{prefix}{key}{i}={cnt[src][i]:.4e}" for i in range(7)]
    return " ".join(p)
