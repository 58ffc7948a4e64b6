# ==============================================================================================================
# loopdeck: the closed-loop deck: pll_analog, the logic through d_cosim, the reference, the reset, the loads
# ==============================================================================================================
"""The deck of every loop run (pilot and main run): pll_analog or its copy with behavioural stand-ins, the logic
(rtl/pll_cosim.sv) through d_cosim with its register words, the DCO's start from loopcal. README 5.2.
"""

from __future__ import annotations

import re

from .loopcal import CNT_BEH_KEYS, cnt_beh_params, cnt_start, LOOP_OPTIONS, loop_start, TRAN_MAX, TRAN_STEP
from .loopspice import (BEHAVIOURAL, BenchError, code_bits, F_REF, FCW, FCW_WORD, includes, LEVELS, pwl_clock,
                        ROOT, T_REF)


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


# ------------------------------------------------------------------------------------------- closed loop

LOOP_TOP = """\
vdd  VDD  0 {vdd}
vddd VDDD 0 {vdd}
* EN (bias and reference buffer on; the system drives it, the logic has no such output): a source, high from the
* operating point on, so that the bias is on there (with EN undefined at the operating point the bias filter
* carries the wrong VBN for microseconds: doc/notes/loop-dco-start.md)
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
            ("" if "xcnt" in swap else cnt_start(vdd)),
            LOOP_OPTIONS,
            # only the vectors written are kept: with every node saved, a Gear run of 13 cycles held about 3 GB
            # and two corners' runs side by side in CI ran the machine out of memory
            ".save " + save,
            f".tran {TRAN_STEP} {tstop:.5e} 0 {'100p' if 'xdco' in swap else TRAN_MAX}",
            ".control", "set num_threads=1", "run",
            f"write {name}.raw " + save, ".endc", ".end"]
    return "\n".join(deck) + "\n"
