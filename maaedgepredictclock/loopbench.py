# ==============================================================================================================
# loopbench: the closed-loop command benches (loop, settle) and the recorded full transistor loop
# ==============================================================================================================
"""Closed-loop benches of maaedgepredictclock, run by signoff from the project's root with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER/_VDD/_TEMP set; every deck includes that header and netlist.

    python3 -m maaedgepredictclock.loopbench loop     # the corner's whole transistor deck, started in lock
    python3 -m maaedgepredictclock.loopbench settle   # behavioural oscillator and counter, the rest as built
    python3 -m maaedgepredictclock.loopbench full     # the whole transistor deck from a phase error to settled
    python3 -m maaedgepredictclock.loopbench reread RUN_DIR MODE   # a run's figures again from its files

The method (calibration, pilots, main runs) and the figures are in the README's section on the loop bench. A
failed simulation or a missing waveform makes the command exit non-zero.
"""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure
from .rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1.0 / F_REF
FCW_WORD = 1178993                 # 17.99 in UQ5.16: 17.9899... (the word the logic holds)
FCW = FCW_WORD / 65536.0
STEP_UI = 0.05                     # the reference phase steps of the loop bench (design review V4)

# Cells that a deck builds on: the hand-written levels above the leaf cells.
LEVELS = ["spice/dco.spice", "spice/dtc.spice", "spice/tdc.spice", "spice/cnt_tspc.spice", "spice/retime.spice",
          "spice/pll_analog.spice"]
CNT_LEVELS = ["spice/cnt_tspc.spice", "spice/retime.spice"]   # the counter and retime over their leaves
DTC_WIRES = "spice/dtc_wires.spice"   # the estimated wire loads that left the DTC's leaf schematics (V36)
BEHAVIOURAL = ["spice/behav/dco_beh.spice", "spice/behav/cnt_beh.spice"]
KIT_STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    """A simulation failed or gave no usable waveform."""


# ------------------------------------------------------------------------------------------- corner

def corner_env() -> dict:
    """The corner that signoff set, and the run folder. Missing variables are an error."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {k: os.environ[k] for k in need}
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    if f".temp {env['SIGNOFF_TEMP']}" not in header and f".temp {float(env['SIGNOFF_TEMP']):g}" not in header:
        raise BenchError(f"the header {env['SIGNOFF_HEADER']} does not set the corner's temperature "
                         f"{env['SIGNOFF_TEMP']}")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    # every ngspice run of these benches: one thread, the kit's compatibility mode (as signoff's own runs)
    (env["dir"] / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                           "set ngbehavior=hsa\n")
    return env


def stdcells_for(texts: list[str], have: str) -> str:
    """The kit std-cell subcircuits that ``texts`` instantiate and ``have`` does not define yet."""
    used = set()
    for t in texts:
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", t))
    defined = set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", have))
    want = used - defined
    if not want:
        return ""
    kit = KIT_STDCELLS.read_text()
    out = []
    for m in re.finditer(r"(?ims)^\.subckt\s+(sky130_fd_sc_hd__\w+)\b.*?^\.ends\b[^\n]*", kit):
        if m.group(1) in want:
            out.append(m.group(0))
            want.discard(m.group(1))
    if want:
        raise BenchError(f"kit std cells not found in {KIT_STDCELLS}: {sorted(want)}")
    return "\n".join(out) + "\n"


def includes(env: dict, levels: list[str], name: str, body: str = "") -> str:
    """Header, leaf-cell netlist, the levels above, and the kit std cells that they and the deck's ``body``
    instantiate (written beside the deck)."""
    texts = [(ROOT / p).read_text() for p in levels] + [body]
    have = Path(env["SIGNOFF_NETLIST"]).read_text()
    extra = stdcells_for(texts, have)
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if extra:
        p = env["dir"] / f"{name}_stdcells.spice"
        p.write_text("* kit std cells used by the levels above the leaf cells (copied from the kit's SPICE)\n" + extra)
        lines.append(f".include {p}")
    drawn, leaves = dtc_in_netlist(have)
    if drawn:
        levels = [lv for lv in levels if lv != "spice/dtc.spice"]   # the netlist's own dtc (extracted) stands
    lines += [f".include {ROOT / p}" for p in levels]
    if leaves:
        # the schematic DTC's estimated wire loads, beside its instance: xdtc at the top, or inside pll_analog
        if re.search(r"(?m)^xdtc ", body):
            lines.append(f".include {ROOT / DTC_WIRES}")
        elif re.search(r"(?m)^xpll ", body):
            p = env["dir"] / f"{name}_dtc_wires.spice"
            p.write_text("* spice/dtc_wires.spice for the DTC inside xpll (written by maaedgepredictclock.loopbench)\n"
                         + re.sub(r"(?m)^([^*\s]\S* )", r"\1xpll.", (ROOT / DTC_WIRES).read_text()))
            lines.append(f".include {p}")
    return "\n".join(lines) + "\n"


def dtc_in_netlist(netlist: str) -> tuple[bool, bool]:
    """Which DTC the leaf-cell netlist holds: (a cell dtc of its own, i.e. the drawn cell's extraction or its
    whole schematic; the DTC's leaf schematics, which take the estimated wire loads of spice/dtc_wires.spice)."""
    return (re.search(r"(?im)^\.subckt dtc\s", netlist) is not None,
            re.search(r"(?im)^\.subckt dtc_line\s", netlist) is not None)


def netlist_kind(env: dict) -> str:
    """What the run's leaf-cell netlist is, in the words a figure's record uses."""
    drawn, leaves = dtc_in_netlist(Path(env["SIGNOFF_NETLIST"]).read_text())
    return "the DTC extracted, the other blocks schematic" if drawn and not leaves else "schematic netlists"


def dtc_node(env: dict, node: str) -> str:
    """A net inside the DTC by its schematic path (xdtc.xline.m[2]): the drawn cell's extracted netlist is flat,
    with the inner nets named part_net (xdtc.xline_m[2])."""
    drawn, leaves = dtc_in_netlist(Path(env["SIGNOFF_NETLIST"]).read_text())
    if drawn and not leaves:
        return re.sub(r"^(xdtc\.)(x[a-z]+)\.", r"\1\2_", node)
    return node


def failures(log: str) -> list[str]:
    """The lines of an ngspice log that void its run: errors, a singular matrix, a time step too small, a
    vector that is not there."""
    return [ln for ln in log.splitlines()
            if re.search(r"(?i)\b(error|fatal|singular matrix|timestep too small|aborted)\b", ln)
            or "no such vector" in ln.lower()]


def _ngspice(env: dict, deck: str, name: str) -> int:
    """Run one deck, written as NAME.sp in the run folder, as one ngspice process (one thread); its exit code."""
    with open(env["dir"] / f"{name}.log", "w") as f:
        return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=env["dir"], stdout=f,
                              stderr=subprocess.STDOUT).returncode


def run_ngspice(env: dict, deck: str, name: str) -> dict:
    """Write and run one deck in the run folder, one ngspice process (one thread), and wait for it; return its raw
    file's vectors. Any failure raises. A bench runs its decks one after the other: one ngspice at a time."""
    d = env["dir"]
    w0 = time.time()
    print(f"# start {name}", flush=True)
    (d / f"{name}.sp").write_text(deck)
    raw = d / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    rc = _ngspice(env, deck, name)
    text = (d / f"{name}.log").read_text(errors="replace")
    bad = failures(text)
    if rc != 0 or bad or not raw.exists():
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice {name} failed (exit {rc}); {bad[:3]}\n{tail}")
    print(f"# {name}: {time.time() - w0:.1f} s wall, {_child_cpu():.1f} s CPU of ngspice so far", flush=True)
    return read_raw(raw)


def _child_cpu() -> float:
    ru = os.times()
    return ru.children_user + ru.children_system


# ------------------------------------------------------------------------------------------- stimulus

def pwl_clock(name: str, node: str, rises: list[float], vdd: float, high: float = 10e-9,
              edge: float = 250e-12) -> str:
    """A PWL reference source (0..vdd) rising at ``rises`` and high ``high`` each time, 50 ohm behind it.
    ``edge`` is the full ramp (200 ps from 10 to 90 %)."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + edge, vdd), (t + high, vdd), (t + high + edge, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    return (f"v{name} {node}_s 0 pwl({body})\n"
            f"r{name} {node}_s {node} 50\n")


def code_bits(value: int, n: int) -> list[int]:
    return [(value >> k) & 1 for k in range(n)]


# ------------------------------------------------------------------------------------------- logic

ADC = ".model lb_adc adc_bridge(in_low={lo:g} in_high={hi:g} rise_delay=1p fall_delay=1p)\n"
DAC = ".model lb_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={half:g} t_rise=50p t_fall=50p)\n"
COSIM = ('.model lb_logic d_cosim(simulation="{so}" delay=0.5n queue_size=256)\n')


def register_words(regs: dict) -> dict:
    """The five 32-bit input words of pll_cosim (rtl/pll_cosim.sv) but for the bits driven from the circuit
    (clk, rst_n, tdc_q, cnt, ref_lost), which stay 0 here and are wired by name."""
    w0 = (int(regs["test_en"]) << 18) | (regs["band"] << 19) | (regs["fine"] << 24)
    w1 = regs["fcw"] | ((regs["c_off"] & 0xFF) << 21) | (regs.get("dith", 1) << 29) | (1 << 31)
    w2 = (regs["kr"] | (regs["rho"] << 20) | (int(regs.get("test_oen", 0)) << 30)
          | (int(regs.get("test_hold", 0)) << 31))
    w3 = regs["k"] | (regs["inv_k"] << 16)
    w4 = regs["g_b"] | ((regs.get("frac", 0) & 0xF) << 25)
    return {"in_w0": w0, "in_w1": w1, "in_w2": w2, "in_w3": w3, "in_w4": w4}


T_HOLD = 2e-9        # s: the start-up hold of band and fine (see logic_block); the first reference edge is later


def logic_block(regs: dict, vdd: float) -> str:
    """The d_cosim instance of the logic with its bridges.

    Circuit nodes read (each is the output of a kit std-cell input stage in pll_analog): CLK_REF, RST_N (bench),
    TQ0..TQ7, CQ0..CQ6, REF_LOST. Circuit nodes driven (each into a kit std-cell buffer in pll_analog): C0..C7,
    B0..B4, F0..F7, OEN; and analog copies of debug words for the measurements: ST0..2, PHV, PHI0..19,
    OTW0..11, NK0..3."""
    so = ROOT / "build/cosim/pll_cosim.so"
    if not so.exists():
        raise BenchError(f"{so} is missing: run `make cosim` first")
    words = register_words(regs)
    dyn = {("in_w0", 0): "d_clk", ("in_w0", 1): "d_rst", ("in_w0", 17): "d_rl"}
    for k in range(8):
        dyn[("in_w0", 2 + k)] = f"d_tq{k}"
    for k in range(7):
        dyn[("in_w0", 10 + k)] = f"d_cq{k}"
    ins = []
    for w in ["in_w0", "in_w1", "in_w2", "in_w3", "in_w4"]:
        for b in range(31, -1, -1):
            ins.append(dyn.get((w, b), "d_hi" if (words[w] >> b) & 1 else "d_lo"))
    outs = []
    names = {}
    for b in range(8):
        names[("out_w0", b)] = f"d_c{b}"
    for b in range(5):
        names[("out_w0", 8 + b)] = f"d_b{b}"
    for b in range(8):
        names[("out_w0", 13 + b)] = f"d_f{b}"
    names[("out_w0", 21)] = "d_oen"
    for b in range(3):
        names[("out_w0", 22 + b)] = f"d_st{b}"
    for b in range(20):
        names[("out_w1", b)] = f"d_phi{b}"
    for b in range(4):
        names[("out_w1", 20 + b)] = f"d_nk{b}"
    names[("out_w1", 24)] = "d_phv"
    for b in range(12):
        names[("out_w2", b)] = f"d_otw{b}"
    for w in ["out_w0", "out_w1", "out_w2"]:
        for b in range(31, -1, -1):
            outs.append(names.get((w, b), f"d_nc_{w}_{b}"))
    analog_in = ["CLK_REF", "RST_N", "REF_LOST"] + [f"TQ{k}" for k in range(8)] + [f"CQ{k}" for k in range(7)]
    digital_in = ["d_clk", "d_rst", "d_rl"] + [f"d_tq{k}" for k in range(8)] + [f"d_cq{k}" for k in range(7)]
    # band and fine reach their bridges through the start-up hold below (d_bh*, d_fh*)
    drive = ([(f"d_c{b}", f"C{b}") for b in range(8)] + [(f"d_bh{b}", f"B{b}") for b in range(5)]
             + [(f"d_fh{b}", f"F{b}") for b in range(8)] + [("d_oen", "OEN")]
             + [(f"d_st{b}", f"ST{b}") for b in range(3)] + [("d_phv", "PHV")]
             + [(f"d_phi{b}", f"PHI{b}") for b in range(20)] + [(f"d_otw{b}", f"OTW{b}") for b in range(12)]
             + [(f"d_nk{b}", f"NK{b}") for b in range(4)])
    txt = ["* ---- the logic (rtl/pll_cosim.sv through d_cosim), its static register inputs tied to d_hi/d_lo",
           ADC.format(lo=0.45 * vdd, hi=0.55 * vdd), DAC.format(vdd=vdd, half=vdd / 2), COSIM.format(so=so),
           ".model lb_hi d_pullup(load=1f)", ".model lb_lo d_pulldown(load=1f)",
           "alb_hi d_hi lb_hi", "alb_lo d_lo lb_lo",
           f"alb_adc [{' '.join(analog_in)}] [{' '.join(digital_in)}] lb_adc"]
    txt.append("alb_logic [" + " ".join(ins) + "]")
    txt.append("+ [" + " ".join(outs) + "] lb_logic")
    txt.append(f"alb_dac [{' '.join(d for d, _ in drive)}]")
    txt.append(f"+ [{' '.join(a for _, a in drive)}] lb_dac")
    # Start-up hold: the logic's outputs are 0 at the operating point and take the test register's band and fine
    # code one d_cosim delay (0.5 ns) later, so the DCO would start from code 0 and switch at t = 0+
    # (doc/notes/dco-dac-vbd-settling.md). On the chip the DCO has run at the preset codes long before the point
    # where the bench starts, so until T_HOLD each band and fine bit is forced to the register's value by a digital
    # OR (a 1) or AND (a 0) with a hold signal; the logic's own value is the same from 0.5 ns on, so nothing switches
    # at T_HOLD, and after it the bit is the logic's alone. Digital gates, not an analog source: the operating point
    # then has the preset code, and the analog side is the same as without the hold.
    txt.append("* start-up hold of band and fine at the test register's values until T_HOLD (bench driver)")
    txt.append(f"vhold HOLD_A 0 pwl(0 {vdd:g} {T_HOLD:g} {vdd:g} {T_HOLD + 50e-12:g} 0)")
    txt.append("ahold_adc [HOLD_A] [d_hold] lb_adc")
    txt.append(".model lb_inv d_inverter(rise_delay=1p fall_delay=1p)")
    txt.append(".model lb_or d_or(rise_delay=1p fall_delay=1p)")
    txt.append(".model lb_and d_and(rise_delay=1p fall_delay=1p)")
    txt.append("ahold_inv d_hold d_holdn lb_inv")
    for name, value, n in (("b", regs["band"], 5), ("f", regs["fine"], 8)):
        for k, bit in enumerate(code_bits(value, n)):
            if bit:
                txt.append(f"ahold_{name}{k} [d_{name}{k} d_hold] d_{name}h{k} lb_or")
            else:
                txt.append(f"ahold_{name}{k} [d_{name}{k} d_holdn] d_{name}h{k} lb_and")
    return "\n".join(txt) + "\n"


def word(raw: dict, prefix: str, n: int, times, vdd: float, signed: bool = False) -> np.ndarray:
    t = raw["time"]
    bits = [measure.sample(t, raw[f"v({prefix}{b})".lower()], times) for b in range(n)]
    w = measure.word_from_bits(bits, vdd / 2)
    if signed:
        w = np.where(w >= 1 << (n - 1), w - (1 << n), w)
    return w


# ------------------------------------------------------------------------------------------- calibration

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


def hold_at_op(snap: dict, prefix: str) -> str:
    """B-sources that pull each snapshot node to its value at the operating point and are open for t > 0."""
    lines = ["* the DCO's snapshot, held at the operating point only (loopbench.hold_at_op)"]
    for k, (n, v) in enumerate(sorted(snap.items())):
        lines.append(f"bsnap{k} {prefix}{n} 0 i = time > 0 ? 0 : {G_HOLD:g}*(v({prefix}{n}) - ({v:.6f}))")
    return "\n".join(lines) + "\n"


# The coarse sweep's bands at fine 128. The target lies in band 0 or 1 at every corner: band 0 read 902.1 / 894.2 /
# 931.3 MHz there and band 4 748.3 / 727.8 / 788.6 MHz at tt / slow / fast (CI of commit c802f36, whose sweep took
# bands 0, 4, ..., 28 and 31), so the two nearest the target are 0 and 4 and band 8 stands beyond them; the six
# slower bands changed no choice and cost two thirds of the deck. A target that no candidate band holds fails the
# bench (the fine sweep's check); the dco bench measures every band.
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
# target frequency. cnt_tspc is synchronous, so one copy started at 126 (.ic on S_i = not Q_i) gives every bit's fall
# at 127 -> 0 and bit 0's rise at 0 -> 1; the other bits' rises and rising edges follow from bit 0's (the bits differ
# by their loads only: within 4.9 ps and 3 ps of one copy a rising bit, doc/notes/settle-count-fit.md). Its CKV comes
# from dco_beh's driver with CKV's other loads, its outputs load the retime flops with STB low (masters open).
CNT_CAL_START = 126
CNT_CAL_EDGE = 40e-12          # dco_beh's bridge ramp into the buf_4
CNT_CAL_CKV_LOAD = 25e-15      # C_w_ckv 15 fF, snap's 3 fF wire and two gate inputs, out_buf's input


def measure_cnt(env: dict, f_ckv: float, name: str = "cal_cnt") -> dict:
    """cnt_tspc at ``f_ckv``, three CKV rises: each bit's delay from the CKV rise (VDD/2 at the counter's input)
    to its own VDD/2 crossing, falling and rising, its 20-80 % edges and the bits' high level (s, V)."""
    vdd = env["vdd"]
    tper = 1.0 / f_ckv
    t1 = 0.3e-9
    n = " ".join(f"N{i}" for i in range(7))
    body = (f"vdd VDD 0 {vdd}\n"
            f"vck CKS 0 pulse(0 {vdd} {t1:.4e} {CNT_CAL_EDGE:.3e} {CNT_CAL_EDGE:.3e} "
            f"{tper / 2 - CNT_CAL_EDGE:.5e} {tper:.5e})\n"
            "xb CKS 0 0 VDD VDD CKV sky130_fd_sc_hd__buf_4\n"
            f"cl CKV 0 {CNT_CAL_CKV_LOAD:.3e}\n"
            f"xc CKV {n} VDD 0 cnt_tspc\n"
            f"xr 0 CKV {n} " + " ".join(f"R{i}" for i in range(7)) + " RL VDD 0 retime\n"
            ".ic " + " ".join(f"v(xc.xb{i}.s)={0 if (CNT_CAL_START >> i) & 1 else vdd}" for i in range(7)) + "\n")
    tstop = t1 + 2.7 * tper
    save = "v(CKV) " + " ".join(f"v(N{i})" for i in range(7))
    deck = (f"* counter calibration of the settling run at {env['SIGNOFF_CORNER']}\n"
            + includes(env, CNT_LEVELS, name, body) + body
            + ".options method=trap klu\n"
            + f".tran 2p {tstop:.4e} 0 {tper / 100:.4e}\n"
            + ".control\nset num_threads=1\nrun\n"
            + f"write {name}.raw {save}\n.endc\n.end\n")
    raw = run_ngspice(env, deck, name)
    t = raw["time"]
    h = vdd / 2
    ck = measure.crossings(t, raw["v(ckv)"], h, "rise")
    if ck.size < 3:
        raise BenchError(f"counter calibration: {ck.size} CKV rises, 3 wanted")

    def edge(i: int, e: int, kind: str) -> tuple[float, float, float]:
        """Bit i after CKV rise e: its VDD/2 delay, its 20-80 % edge, its peak until the run's end."""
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
                raise BenchError(f"counter calibration: bit {i} has no single {kind} after CKV rise {e + 1}")
            got.append(float(c[0]))
        return got[0] - a, abs(got[2] - got[1]), float(np.max(v[t > got[0]]))
    fall = [edge(i, 1, "fall") for i in range(7)]              # 127 -> 0
    r0 = edge(0, 2, "rise")                                     # 0 -> 1
    d_rf = fall[0][0] - r0[0]
    k_rf = r0[1] / fall[0][1]
    out = {"fall": [f[0] for f in fall], "t_fall": [f[1] for f in fall],
           "rise": [f[0] - d_rf for f in fall], "t_rise": [f[1] * k_rf for f in fall], "high": r0[2]}
    for i in range(7):
        # cnt_beh starts each ramp half a ramp (edge / 1.2) before the VDD/2 delay, 2 ps after the clock
        if min(out["rise"][i] - out["t_rise"][i] / 1.2, out["fall"][i] - out["t_fall"][i] / 1.2) < 3e-12:
            raise BenchError(f"counter calibration: bit {i}'s delay is shorter than half its ramp")
    print("# counter at the corner (cnt_tspc, CKV rise to each bit's VDD/2, ps): fall "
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


# ------------------------------------------------------------------------------------------- closed loop

LOOP_TOP = """\
vdd  VDD  0 {vdd}
vddd VDDD 0 {vdd}
* EN (bias and reference buffer on) is a static register bit: a source, so that the operating point already has
* the bias on (from the logic's bridge it is undefined at the operating point, and the bias filter then carries
* the wrong VBN for microseconds: doc/notes/loop-dco-start.md)
ven  EN 0 {vdd}
* BYP (the bias filter's bypass) low: the test mode's value, static like EN
vbyp BYP 0 0
{refsrc}
vrst RST_S 0 pwl(0 0 {t_rst:.6e} 0 {t_rst2:.6e} {vdd})
rrst RST_S RST_N 50
xpll REFIN EN BYP C0 C1 C2 C3 C4 C5 C6 C7 B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 OEN
+ CLK_REF TQ0 TQ1 TQ2 TQ3 TQ4 TQ5 TQ6 TQ7 CQ0 CQ1 CQ2 CQ3 CQ4 CQ5 CQ6 REF_LOST CLKOUT VDD VDDD 0 {top}
* the clock tree's load: 0.5 pF and 0.1 pF of wire
cl CLKOUT 0 0.5p
cw CLKOUT 0 0.1p
"""

SAVE = (["v(REFIN)", "v(CLK_REF)", "v(CLKOUT)", "v(xpll.ckv)", "v(xpll.stb)", "v(xpll.fref_dly)", "v(PHV)",
         "i(vdd)"]
        + [f"v(CQ{k})" for k in range(7)] + [f"v(ST{k})" for k in range(3)] + [f"v(PHI{k})" for k in range(20)]
        + [f"v(OTW{k})" for k in range(12)] + [f"v(NK{k})" for k in range(4)] + [f"v(F{k})" for k in range(8)]
        + [f"v(C{k})" for k in range(8)]
        # the bias (design review V45): a drift of the loop run shows here before it shows in the DCO
        + ["v(xpll.vbn)", "v(xpll.vbp)"])


# the pilot's and the main run's extra vectors: the TDC thermometer, its stages and its SAFF clock
PILOT_SAVE = ([f"v(TQ{k})" for k in range(8)] + [f"v(xpll.xtdc.y{k})" for k in range(8)] + ["v(xpll.xtdc.cki)"])


def regs_for(cal: dict) -> dict:
    """Register values of the test register for FCW 17.99 from the bench's own calibration."""
    kr = T_REF / cal["dtc"]["step"]                  # DTC steps a reference period
    k = kr / FCW                                     # DTC steps an oscillator period
    rho = cal.get("rho", 1.53)
    g_b = F_REF / cal["dco"]["kdco"]                 # fine LSB per UI of phase error per cycle
    otw0 = int(round(cal["dco"]["fine_exact"] * 16))    # OTW_0 in UQ8.4
    otw0 = min(max(otw0, 0), 255 * 16)
    return {"test_en": 1, "test_oen": 1, "band": cal["dco"]["band"], "fine": otw0 >> 4, "frac": otw0 & 0xF,
            "fcw": FCW_WORD, "c_off": 8, "dith": 1,
            "kr": int(round(kr * 256)) & 0xFFFFF, "k": int(round(k * 256)) & 0xFFFF,
            "inv_k": int(round(2 ** 21 / k)) & 0xFFFF, "rho": int(round(rho * 256)) & 0x3FF,
            "g_b": int(round(g_b * 16)) & 0x3FFF}


# Behavioural stand-ins (spice/behav/), by pll_analog instance: the settling run swaps the oscillator and the
# counter. Never in the loop bench's deck.
BEHAV_BLOCKS = {"xdco": "dco_beh f0={beh_f0} kf={beh_kf}",
                "xcnt": "cnt_beh vh={beh_vh} " + " ".join(f"{k}{i}={{beh_{k}{i}}}" for k, _ in CNT_BEH_KEYS
                                                          for i in range(7))}
SETTLE_SWAP = ("xdco", "xcnt")


def loop_deck(env: dict, regs: dict, rises: list[float], t_rst: float, tstop: float, name: str,
              swap=(), extra_save=()) -> str:
    """The closed-loop deck: pll_analog (or a copy with the instances in ``swap`` behavioural), the logic
    through d_cosim, the reference from 50 ohm, the reset, the clock tree's load. The time step is at most 1/50
    of a 900 MHz cycle where the oscillator is the transistor ring; with the behavioural oscillator (d_osc,
    exact event times) the edges set the step and 100 ps is the ceiling."""
    vdd = env["vdd"]
    save = " ".join(list(SAVE) + list(extra_save))
    levels = list(LEVELS)
    top = "pll_analog"
    beh = ""
    if swap:
        text = (ROOT / "spice/pll_analog.spice").read_text()
        for inst in swap:
            text, n = re.subn(rf"(?m)^({inst} .*) \S+$", lambda m: f"{m.group(1)} {BEHAV_BLOCKS[inst]}", text)
            if n != 1:
                raise BenchError(f"spice/pll_analog.spice: instance {inst} not found for the behavioural swap")
        text = text.replace(".subckt pll_analog ", ".subckt pll_analog_beh ").replace(
            ".ends pll_analog", ".ends pll_analog_beh")
        p = env["dir"] / "pll_analog_beh.spice"
        p.write_text("* pll_analog with behavioural stand-ins for " + ", ".join(swap)
                     + " (written by maaedgepredictclock.loopbench; never the loop bench's deck)\n" + text)
        gone = {"spice/pll_analog.spice"} | {lv for inst, lv in (("xdco", "spice/dco.spice"),
                                             ("xdtc", "spice/dtc.spice"), ("xtdc", "spice/tdc.spice")) if inst in swap}
        levels = [lv for lv in levels if lv not in gone] + BEHAVIOURAL + [str(p)]
        top = "pll_analog_beh"
        if "xdco" in swap:
            beh = f".param beh_f0={regs['_dco_f0']:.9e} beh_kf={regs['_dco_kf']:.6e}\n"
        if "xcnt" in swap:
            beh += ".param " + cnt_beh_params(regs["_cnt"], vdd, prefix="beh_") + "\n"
    inc = includes(env, levels, name, LOOP_TOP)
    deck = [f"* closed loop ({name}) at {env['SIGNOFF_CORNER']}: written by maaedgepredictclock.loopbench", inc, beh,
            LOOP_TOP.format(vdd=vdd, refsrc=pwl_clock("ref", "REFIN", rises, vdd), t_rst=t_rst,
                            t_rst2=t_rst + 200e-12, top=top),
            logic_block(regs, vdd), ("" if "xdco" in swap else loop_start(regs["fine"])),
            LOOP_OPTIONS,
            # only the vectors written are kept: with every node saved, a Gear run of 13 cycles held about 3 GB
            # and two corners' runs side by side in CI ran the machine out of memory
            ".save " + save,
            f".tran {TRAN_STEP} {tstop:.5e} 0 {'100p' if 'xdco' in swap else TRAN_MAX}",
            ".control", "set num_threads=1", "run",
            f"write {name}.raw " + save, ".endc", ".end"]
    return "\n".join(deck) + "\n"




def analyse(raw: dict, vdd: float, rises: list[float]) -> dict:
    """Per-cycle words read at each CLK_REF rise + 5 ns (the logic's outputs have settled by then)."""
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    clk = clk[clk + 5e-9 < t[-1]]
    at = clk + 5e-9
    out = {"clk": clk,
           "state": word(raw, "st", 3, at, vdd),
           "phi": word(raw, "phi", 20, at, vdd, signed=True) / 4096.0,
           "otw": word(raw, "otw", 12, at, vdd) / 16.0,
           "nk": word(raw, "nk", 4, at, vdd),
           "fine": word(raw, "f", 8, at, vdd),
           "code": word(raw, "c", 8, at, vdd)}
    out["phv"] = measure.word_from_bits([measure.sample(t, raw["v(phv)"], at)], vdd / 2)
    return out


def lsq_frequency(edges: np.ndarray) -> float:
    """Mean frequency of a run of successive edges: the least-squares slope of edge time against edge index
    (less sensitive than the end-point estimate to the phase at the window's two ends)."""
    n = np.arange(edges.size, dtype=float)
    if edges.size < 3:
        raise BenchError(f"{edges.size} edges are too few for a frequency")
    slope = np.polyfit(n, edges, 1)[0]
    return 1.0 / slope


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


MODES = ("loop", "settle", "full", "loop_open", "settle_open")


# ------------------------------------------------------------------------------------------- pilot

PILOT_CYCLES = 2     # reference cycles of the pilot: rises 0 and 1 (the reset is released between them), to 40 ns
J0 = 2               # the first reference whose TDC reading the logic uses: its code is the first prediction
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


def _crossing_after(raw: dict, name: str, level: float, t0: float, edge: str = "both") -> float:
    try:
        c = measure.crossings(raw["time"], raw[name], level, edge)
    except ValueError as e:
        raise BenchError(f"{name}: no crossing after {t0 * 1e9:.3f} ns ({e})") from None
    c = c[c > t0]
    if c.size == 0:
        raise BenchError(f"{name}: no crossing after {t0 * 1e9:.3f} ns")
    return float(c[0])


def tdc_samples(raw: dict, vdd: float, rises: list[float], refs) -> list[dict]:
    """For each reference j in ``refs``, from the waveform: the FREF_DLY rise, the CKV rise that snap passed,
    the SAFF clock CKI, the crossings of the 8 TDC stages after FREF_DLY (so the TDC step tau and the position
    x = (CKI - Y0)/tau in stages) and the TDC thermometer 3 ns after CKI (n, its count of ones)."""
    t = raw["time"]
    h = vdd / 2
    fd = measure.crossings(t, raw["v(xpll.fref_dly)"], h, "rise")
    ckv = measure.crossings(t, raw["v(xpll.ckv)"], h, "rise")
    out = []
    for j in refs:
        f_j = float(fd[fd > rises[j]][0])
        cki = _crossing_after(raw, "v(xpll.xtdc.cki)", h, f_j, "rise")
        ys = np.array([_crossing_after(raw, f"v(xpll.xtdc.y{k})", h, f_j) for k in range(8)])
        tau = float(np.polyfit(np.arange(8.0), ys, 1)[0])
        sel = float(ckv[ckv < cki][-1])
        cap = cki + 3e-9                        # the thermometer, held from its SAFFs' decision to the next CKG
        if cap > t[-1]:
            raise BenchError(f"reference {j}: the run ends before its TDC reading settles")
        tq = [measure.sample(t, raw[f"v(tq{k})"], [cap])[0] for k in range(8)]
        out.append({"ref": j, "fref_dly": f_j, "ckv": sel, "cki": cki, "y0": float(ys[0]), "tau": tau,
                    "x": (cki - ys[0]) / tau, "passed": int(np.count_nonzero(ys < cki)),
                    "n": int(sum(v > h for v in tq))})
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


def signed8(v: int) -> int:
    return v - 256 if v >= 128 else v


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


def bias_figures(raw: dict, clk: np.ndarray) -> dict:
    """VBN and VBP over the run (design review V45): each one's mean over the whole reference cycles from rise 1 on
    and its drift a cycle (least squares of the cycles' means), in V and uV a cycle."""
    t = raw["time"]
    out = {}
    for name in ("vbn", "vbp"):
        v = raw[f"v(xpll.{name})"]
        means = []
        for a, b in zip(clk[1:-1], clk[2:]):
            sel = (t >= a) & (t < b)
            ts, vs = t[sel], v[sel]
            means.append(float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0])))
        if len(means) < 3:
            raise BenchError(f"bias_figures: {len(means)} whole cycles of {name.upper()}")
        out[f"{name}_v"] = float(np.mean(means))
        out[f"{name}_drift_uv_per_cycle"] = float(np.polyfit(np.arange(len(means), dtype=float), means, 1)[0]) * 1e6
    return out


def window_errors(raw: dict, vdd: float, f_target: float, span: int = 16, out: str = "v(xpll.ckv)") -> list:
    """The frequency error (ppm, least squares over the oscillator's rises) over every window of ``span`` reference
    cycles of a run, from CLK_REF rise k to rise k + span: (k, ppm) for each k. The settling run prints them, so
    that the run shows from which rise on its row's window would read the same."""
    t = raw["time"]
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    edges = measure.crossings(t, raw[out], vdd / 2, "rise")
    res = []
    for k in range(clk.size - span):
        e = edges[(edges >= clk[k]) & (edges <= clk[k + span])]
        res.append((k, measure.ppm_error(lsq_frequency(e), f_target)))
    return res


def correction_errors(otw: np.ndarray, step_at: tuple, signs: tuple, latency: int, first: int) -> dict:
    """The sign of the loop's correction after each reference step of one run, from the fine word before the
    Sigma-Delta read at every CLK_REF rise (otw[r]: the word at rise r, which carries the TDC samples up to rise
    r - latency). Step j at rise k_j is judged on the words that carry it and not yet the next step: rises
    k_j + latency to k_(j+1) + latency - 1 (to the run's end for the last). Each is compared with the word the loop
    would hold without that step: for the first step the mean of the words that carry only the no-step samples
    from rise ``first`` on, for a later one the last word before it reaches the loop. A move of the wrong sign is
    wrong; no move is counted apart (zero). Returns wrong, zero and judged cycles."""
    otw = np.asarray(otw, dtype=float)
    ks = [int(k) for k in step_at]
    if len(ks) != len(signs) or not ks or any(b <= a for a, b in zip(ks, ks[1:])):
        raise BenchError(f"correction_errors: steps {step_at} with signs {signs}")
    if ks[0] + latency >= otw.size or first + latency > ks[0] + latency - 1:
        raise BenchError(f"correction_errors: {otw.size} words cannot hold the steps at {step_at} (latency {latency})")
    wrong = zero = judged = 0
    for j, (k, sg) in enumerate(zip(ks, signs)):
        if sg not in (1, -1):
            raise BenchError(f"correction_errors: sign {sg}")
        lo = k + latency
        hi = (ks[j + 1] + latency) if j + 1 < len(ks) else otw.size
        hi = min(hi, otw.size)
        ref = float(np.mean(otw[first + latency:lo])) if j == 0 else float(otw[lo - 1])
        move = (otw[lo:hi] - ref) * sg
        wrong += int(np.count_nonzero(move < 0))
        zero += int(np.count_nonzero(move == 0))
        judged += int(hi - lo)
    return {"wrong": wrong, "zero": zero, "judged": judged}


def figures_of(raw: dict, rises: list[float], vdd: float, sch: dict, f_target: float, pilot_run=None,
               sd=None) -> dict:
    """lock_error_ppm and power_mw over the lock window (its rises hold no step), count_errors (every strobe of the
    main run and of the pilot after the reset's release), sign_errors (each step's correction: sign_figures).
    With ``sd`` (the Sigma-Delta's own phase, a function of time in UI) the loop bench's lock figure is read on
    the edges with it removed (design review V42), and the raw figure is printed beside it (lock_error_raw_ppm);
    the settling run's locked figure stays the raw one (lock_error_sd_free_ppm beside it)."""
    from . import model
    fig = {}
    t = raw["time"]
    a = analyse(raw, vdd, rises)
    clk = a["clk"]
    if clk.size < sch["cycles"] - 1:
        raise BenchError(f"{clk.size} CLK_REF rises, {sch['cycles']} references were sent")
    acq = np.flatnonzero(a["state"] == 5)
    fig["acquire_cycles"] = float(acq[0]) if acq.size else float("nan")   # rises from the first to ACQUIRE
    k_a = sch["window"]
    k_b = sch.get("window_end", clk.size - 1)
    t0, t1 = clk[k_a], clk[k_b]
    out = "v(clkout)" if sch.get("output", "clkout") == "clkout" else "v(xpll.ckv)"
    edges = measure.crossings(t, raw[out], vdd / 2, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    f_out = lsq_frequency(edges)
    fig["lock_error_ppm"] = abs(measure.ppm_error(f_out, f_target))
    fig["lock_error_endpoint_ppm"] = abs(measure.ppm_error(measure.frequency(edges), f_target))
    if sd is not None:
        corr = edges + np.asarray(sd(edges), dtype=float) / f_target
        err_sd = abs(measure.ppm_error(lsq_frequency(corr), f_target))
        if "step_at" in sch:
            fig["lock_error_raw_ppm"] = fig["lock_error_ppm"]
            fig["lock_error_ppm"] = err_sd
        else:
            fig["lock_error_sd_free_ppm"] = err_sd
    fig["lock_window_cycles"] = float(k_b - k_a)
    fig["power_mw"] = 1e3 * measure.average_power(t, vdd, raw["i(vdd)"], t0, t1)
    sel = (a["phv"] == 1) & (np.arange(clk.size) <= k_b)
    phi = a["phi"][sel]
    fig["phi_rms_ui"] = float(np.sqrt(np.mean(phi[1:] ** 2))) if phi.size > 1 else float("nan")
    # counted edges against the waveform's edges between strobes: the main run and the pilot
    n_err = n_stb = 0
    for raw_r, rises_r in [(raw, rises)] + ([pilot_run] if pilot_run else []):
        tr = raw_r["time"]
        clk_r = measure.crossings(tr, raw_r["v(clk_ref)"], vdd / 2, "rise")
        ckv = measure.crossings(tr, raw_r["v(xpll.ckv)"], vdd / 2, "rise")
        stb = measure.crossings(tr, raw_r["v(xpll.stb)"], vdd / 2, "rise")
        stb = stb[(stb > clk_r[0] + 10e-9) & (stb + 3e-9 < tr[-1])]       # after the reset's release
        if raw_r is not raw and stb.size < 2:
            continue                    # the pilot holds one strobe after the release: no interval to count
        cq = word(raw_r, "cq", 7, stb + 3e-9, vdd)
        e, _ = measure.count_errors(stb, cq, ckv, bits=7)
        n_err += e
        n_stb += stb.size
    fig["count_errors"] = float(n_err)
    fig["strobes"] = float(n_stb)
    if "step_at" in sch:
        lat = int(model.rtl_params()["LOOP_LATENCY"])
        signs = tuple(1 if x > 0 else -1 for x in sch["step_ui"])
        fig.update(sign_figures(correction_errors(a["otw"], sch["step_at"], signs, lat, J0)))
    return fig


def sign_figures(c: dict) -> dict:
    """correction_sign's figure from correction_errors: every judged cycle whose fine word moved the wrong way or
    did not move, since neither shows a correction of the right sign. With the loop opened (the hold bit) every
    cycle is a zero, which the wrong moves alone passed (runs/loop_open-tt.txt: 0 wrong, 6 of 6 zero); the closed
    loop read no zero at any corner (CI of commit c802f36). The two kinds are printed apart too."""
    return {"sign_errors": float(c["wrong"] + c["zero"]), "sign_wrong": float(c["wrong"]),
            "sign_zero": float(c["zero"]), "sign_cycles": float(c["judged"])}


# ------------------------------------------------------------------------------------------- Sigma-Delta phase

# The fine code follows a CLK_REF rise by the logic's d_cosim delay (COSIM: 0.5 ns) and the bridges and buffers
# after it; a code interval is taken to start this long after its rise. An error of 0.3 ns in it moves the
# Sigma-Delta's phase by K_DCO x 1 LSB x 0.3 ns, about 2e-4 UI.
T_CODE = 0.6e-9


def sigma_delta_phase(times, t_start, fine, otw, kdco: float) -> np.ndarray:
    """The Sigma-Delta's own phase (UI, + = the DCO leads) at ``times``: the DCO's fine-code gain ``kdco`` (Hz a
    code) times the code less the word it stands for, integrated over the code intervals. Interval k starts at
    t_start[k] and holds the code fine[k] for the word otw[k] (LSB, UQ8.4 read as a number); the last interval runs
    on. The phase is counted from t_start[0] (0 there and before). The words must be the run's own: a code that
    is not within one LSB of its word (a garbled or misread word) or a missing or non-finite value raises."""
    if t_start is None or fine is None or otw is None:
        raise BenchError("sigma_delta_phase: the code intervals, the fine codes and the words are all needed")
    ts = np.asarray(t_start, dtype=float)
    fc = np.asarray(fine, dtype=float)
    ow = np.asarray(otw, dtype=float)
    if not (ts.ndim == fc.ndim == ow.ndim == 1) or not ts.size == fc.size == ow.size or ts.size < 2:
        raise BenchError(f"sigma_delta_phase: {ts.size} interval starts, {fc.size} codes and {ow.size} words "
                         "(equal, at least 2)")
    if not (np.all(np.isfinite(ts)) and np.all(np.isfinite(fc)) and np.all(np.isfinite(ow))):
        raise BenchError("sigma_delta_phase: a non-finite interval start, code or word")
    if np.any(np.diff(ts) <= 0):
        raise BenchError("sigma_delta_phase: the interval starts do not rise")
    if not (math.isfinite(kdco) and kdco > 0):
        raise BenchError(f"sigma_delta_phase: the DCO's code gain {kdco!r} Hz a code is not positive")
    if np.any(fc != np.round(fc)) or np.any(np.abs(ow * 16 - np.round(ow * 16)) > 1e-6):
        raise BenchError("sigma_delta_phase: a code that is no integer or a word that is no multiple of 1/16")
    e = fc - ow
    if np.any(np.abs(e) >= 1.0):
        k = int(np.flatnonzero(np.abs(e) >= 1.0)[0])
        raise BenchError(f"sigma_delta_phase: code {fc[k]:g} in interval {k} is not the Sigma-Delta's code of the "
                         f"word {ow[k]:.4f} (a garbled word)")
    # the phase at each interval's start, then linear inside it
    at_start = np.concatenate([[0.0], np.cumsum(kdco * e[:-1] * np.diff(ts))])
    t = np.asarray(times, dtype=float)
    k = np.clip(np.searchsorted(ts, t, side="right") - 1, 0, ts.size - 1)
    ph = at_start[k] + kdco * e[k] * (t - ts[k])
    return np.where(t < ts[0], 0.0, ph)


def interval_frequencies(edges: np.ndarray, t_start: np.ndarray, settle: float = 0.2e-9) -> np.ndarray:
    """The oscillator's frequency in each whole code interval (t_start[k] + ``settle`` to t_start[k+1]), by the
    least-squares slope of its rises: one fewer than the interval starts."""
    edges = np.asarray(edges, dtype=float)
    return np.array([lsq_frequency(edges[(edges > a + settle) & (edges < b)])
                     for a, b in zip(t_start[:-1], t_start[1:])])


CODE_TREND_MIN = 3      # cycles a group needs for a trend


def code_figures(freq: np.ndarray, codes: np.ndarray, prev: np.ndarray, f_target: float) -> dict:
    """From the oscillator's frequency in successive code intervals (freq[k], Hz) at codes[k] after prev[k]:
    the deck's own fine-code step (least squares of the frequency on the code and a common linear trend over the
    intervals, Hz a code; nan where the run holds one code) and the frequency trend of each group of intervals
    with the same code after the same previous code (a code step kicks VBN for some 70 ns, design review V25, so
    a cycle after another code is no sample of the same state), in ppm of the target a cycle, over the groups with
    at least CODE_TREND_MIN cycles.
    code_trend_ppm is the largest |trend| of those groups (design review V45)."""
    f = np.asarray(freq, dtype=float)
    c = np.asarray(codes, dtype=float)
    pv = np.asarray(prev, dtype=float)
    if not f.size == c.size == pv.size or f.size < 4:
        raise BenchError(f"code_figures: {f.size} frequencies, {c.size} codes and {pv.size} previous codes "
                         "(equal, at least 4)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(c)) and np.all(np.isfinite(pv))):
        raise BenchError("code_figures: a non-finite frequency or code")
    k = np.arange(f.size, dtype=float)
    if np.unique(c).size < 2:
        # one code in the whole run (a held loop at a whole preset): no code step, the trend alone
        sol = [float("nan"), float("nan"), float(np.polyfit(k, f, 1)[0])]
    else:
        sol = np.linalg.lstsq(np.column_stack([np.ones_like(k), c, k]), f, rcond=None)[0]
    groups = {}
    for j in range(f.size):
        groups.setdefault((int(c[j]), int(pv[j])), []).append(j)
    trends = {}
    for g, idx in sorted(groups.items()):
        if len(idx) >= CODE_TREND_MIN:
            trends[g] = float(np.polyfit(k[idx], f[idx], 1)[0]) / f_target * 1e6
    return {"kdco_deck": float(sol[1]), "trend_all_ppm": float(sol[2]) / f_target * 1e6, "trends": trends,
            "code_trend_ppm": max((abs(v) for v in trends.values()), default=float("nan")),
            "groups": {g: len(v) for g, v in groups.items()}}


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


SETTLE_WINDOW = 8       # cycles: the settling run's last two windows


def settle_figures(edges_corr: np.ndarray, clk: np.ndarray, phi_ui: np.ndarray, step_ui: float,
                   f_target: float, window: int = SETTLE_WINDOW) -> dict:
    """The settling run's end (design review V43): the frequency error (ppm, least squares over the oscillator's
    rises with the Sigma-Delta's own phase removed, ``edges_corr``) over the run's last two windows of ``window``
    reference cycles (CLK_REF rises n-1-2w to n-1-w and n-1-w to n-1) and their difference, and the detector's phase
    over the last ``window`` readings in TDC steps (``step_ui``: one TDC step in UI): its largest |value| and its
    mean."""
    clk = np.asarray(clk, dtype=float)
    phi = np.asarray(phi_ui, dtype=float)
    if clk.size < 2 * window + 1 or phi.size < window:
        raise BenchError(f"settle_figures: {clk.size} CLK_REF rises and {phi.size} phase readings, "
                         f"{2 * window + 1} and {window} wanted")
    if not (math.isfinite(step_ui) and step_ui > 0) or not np.all(np.isfinite(phi[-window:])):
        raise BenchError("settle_figures: no TDC step or a missing phase reading")
    e = np.asarray(edges_corr, dtype=float)
    n = clk.size - 1
    err = []
    for a, b in ((n - 2 * window, n - window), (n - window, n)):
        sel = e[(e >= clk[a]) & (e <= clk[b])]
        err.append(measure.ppm_error(lsq_frequency(sel), f_target))
    last = phi[-window:] / step_ui
    return {"settle_window_a_ppm": err[0], "settle_window_b_ppm": err[1],
            "settle_windows_ppm": abs(err[1] - err[0]),
            "end_phase_tdc_steps": float(np.max(np.abs(last))), "end_phase_mean_tdc_steps": float(np.mean(last))}


# ------------------------------------------------------------------------------------------- model agreement

def model_params(regs: dict, dtc_step: float, dtc_t0: float, kdco: float, tau: float) -> dict:
    """The phase-domain model's operating point (model.operating_point's keys) from the bench's own figures and
    the registers it wrote: the DTC a line of its calibrated step, the DCO a line of its measured gain through the
    preset, the TDC step of the pilot."""
    from . import model
    rtl = model.rtl_params()
    tv = 1.0 / (FCW * F_REF)
    otw0 = (regs["fine"] << 4) | regs["frac"]
    k = tv / dtc_step
    codes = np.arange(256)
    c_off = signed8(regs["c_off"])
    return {"fcw_word": FCW_WORD, "fcw": FCW, "f_target": FCW * F_REF, "tv": tv, "band": regs["band"],
            "otw0": otw0, "g_b": regs["g_b"], "f32": FCW * F_REF - (otw0 / 16.0 - 32) * kdco, "kdco": kdco,
            "k": k, "kr": k * FCW, "step": dtc_step, "t0": dtc_t0, "dtc_delay": dtc_t0 + codes * dtc_step,
            "dtc_inl": np.zeros(256), "tau": tau, "rho": tau / dtc_step, "rho_reg": regs["rho"], "c_off": c_off,
            "alpha": int(rtl["ALPHA_RST"]), "beta_sh": int(rtl["BETA_SH_RST"]), "latency": int(rtl["LOOP_LATENCY"]),
            "dith": int(rtl["DITH_RST"]), "lms_sh0": int(rtl["LMS_SH0"]), "lms_sh1": int(rtl["LMS_SH1"]),
            "lms_gear0": int(rtl["LMS_GEAR0"]), "lms_hold_sh": int(rtl["LMS_HOLD_SH"]),
            "t_sample": float(dtc_t0 + (k / 2 + c_off) * dtc_step)}


def output_phase_response(raw: dict, nominal: list[float], vdd: float, tv: float, window: tuple[int, int],
                          sd=None) -> np.ndarray:
    """The transistors' answer to the steps, from one run: at each nominal (unstepped) reference rise, the CLKOUT
    edge's lead over the line that the lock window's edges fit (least squares of edge time against edge index over
    the rises ``window``, which hold no step), in UI (+ = CLKOUT leads). The line is the run's own trajectory
    without the steps; the edge read at rise k is the line's first edge after it. ``sd`` (a function of time, UI):
    the Sigma-Delta's own phase, removed from every edge first (an edge the Sigma-Delta has advanced by x UI is
    moved x periods later)."""
    t = raw["time"]
    e = measure.crossings(t, raw["v(clkout)"], vdd / 2, "rise")
    if sd is not None:
        e = e + np.asarray(sd(e), dtype=float) * tv
    clk = measure.crossings(t, raw["v(clk_ref)"], vdd / 2, "rise")
    k_a, k_b = window
    if clk.size <= k_b:
        raise BenchError(f"{clk.size} CLK_REF rises; the lock window ends at rise {k_b}")
    sel = np.flatnonzero((e >= clk[k_a]) & (e <= clk[k_b]))
    if sel.size < 3:
        raise BenchError(f"{sel.size} CLKOUT edges in the lock window")
    slope, icpt = np.polyfit(sel.astype(float), e[sel], 1)
    out = []
    for tr in nominal:
        i = int(math.ceil((tr - icpt) / slope))
        if i >= e.size:
            break
        # a rise before CLKOUT's first edge (the output is enabled at the start) has no answer: nan
        out.append((icpt + slope * i - e[i]) / tv if i >= 0 else float("nan"))
    return np.array(out)


def agreement(raw: dict, nominal: list[float], vdd: float, sch: dict, params: dict, sd=None) -> dict:
    """step_error_pct: the RMS difference between the transistors' and the model's output phase over the rises
    from the first step's arrival at the DCO (sch["agree_from"]) to the run's end, as a share of the step
    (model_agreement). Both sides without the Sigma-Delta's own phase: ``sd`` on the transistors' edges, and the
    model's response_sd_free_ui (model.step_response on the same registers, with the deck's own code step as
    K_DCO in ``params``). dead_loop_pct: what a loop that corrects nothing would read (the model's RMS alone)."""
    from . import model
    tr = output_phase_response(raw, nominal, vdd, params["tv"], (sch["window"], sch["window_end"]), sd=sd)
    k1, k2 = sch["step_at"]
    a = sch.get("agree_from", k1)
    steps = list(zip(sch["step_at"], sch["step_ui"]))
    if tr.size < k2 + 2:
        raise BenchError(f"the run gives the output phase at {tr.size} reference rises, {k2 + 2} wanted")
    resp = model.step_response(params, steps, tr.size)
    mdl = resp["response_sd_free_ui"] if sd is not None else resp["response_ui"]
    if not np.all(np.isfinite(tr[sch["window"]:])):
        raise BenchError("CLKOUT has no edge after a reference rise of the lock window or later")
    d = tr[a:] - mdl[a:tr.size]
    for k in range(tr.size):
        print(f"# output phase at rise {k}: transistors {tr[k]:+.5f} UI, model {mdl[k]:+.5f} UI")
    return {"step_error_pct": 100.0 * float(np.sqrt(np.mean(d ** 2))) / STEP_UI,
            "step_cycles": float(tr.size - a),
            "prestep_rms_ui": float(np.sqrt(np.mean(tr[sch["window"]:sch["window_end"]] ** 2))),
            "step_peak_tr_ui": float(np.max(np.abs(tr[a:]))), "step_peak_model_ui": float(np.max(np.abs(mdl[a:]))),
            "dead_loop_pct": 100.0 * float(np.sqrt(np.mean(mdl[a:tr.size] ** 2))) / STEP_UI}


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ValueError, FileNotFoundError) as e:
        print(f"loopbench: {e}", file=sys.stderr)
        sys.exit(1)
