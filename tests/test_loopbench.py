"""What signoff's kind `models` does not check for the closed-loop benches, shown here:

- the loop deck holds only transistor blocks: below pll_analog there is no behavioural element (no B, E, F, G,
  H source, no XSPICE instance, no switch, no ideal source), while the settling deck does use the behavioural
  oscillator and counter it is meant to use;
- each bench reads its corner's header: a header whose temperature is not the corner's is refused, and the
  decks include exactly the header and netlist that signoff gave;
- a failed simulation makes the command exit non-zero.

The netlists come from `make netlists` (build/sch); a test that needs them and finds none fails.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from maaedgepredictclock import loopbench as lb

ROOT = Path(__file__).resolve().parent.parent
SCH = ROOT / "build" / "sch"


def subckts(text: str) -> dict[str, list[str]]:
    """Subcircuit name -> its element lines (continuations joined)."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    out, cur = {}, None
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        m = re.match(r"(?i)\.subckt\s+(\S+)", s)
        if m:
            cur = m.group(1).lower()
            out[cur] = []
            continue
        if re.match(r"(?i)\.ends", s):
            cur = None
            continue
        if cur is not None and not s.startswith("."):
            out[cur].append(s)
    return out


def all_ip_subckts() -> dict[str, list[str]]:
    files = sorted(SCH.glob("*.spice"))
    if not files:
        pytest.fail(f"no leaf netlists in {SCH}: run `make netlists` first")
    text = "\n".join(p.read_text() for p in files)
    for lv in lb.LEVELS:
        text += "\n" + (ROOT / lv).read_text()
    return subckts(text)


def model_of(line: str) -> str:
    """The subcircuit an X line instantiates: the last word before its first parameter."""
    words = line.split()
    k = next((i for i, w in enumerate(words) if "=" in w), len(words))
    return words[k - 1].lower()


def walk(cells: dict, top: str) -> list[tuple[str, str]]:
    """Every (subckt, element line) reachable from top through X instances of project subcircuits."""
    seen, todo, out = set(), [top], []
    while todo:
        c = todo.pop()
        if c in seen:
            continue
        seen.add(c)
        if c not in cells:
            pytest.fail(f"subcircuit {c} is instantiated but defined nowhere in the project")
        for ln in cells[c]:
            out.append((c, ln))
            if ln[0] in "xX":
                model = model_of(ln)
                if model in cells:
                    todo.append(model)
    return out


def test_loop_deck_holds_only_transistor_blocks():
    cells = all_ip_subckts()
    elems = walk(cells, "pll_analog")
    assert len(elems) > 200, "pll_analog reaches too few elements: is every block built?"
    bad = []
    for c, ln in elems:
        kind = ln[0].lower()
        if kind in "xc":
            if kind == "x":
                model = model_of(ln)
                ok = (model in cells or model.startswith("sky130_fd_pr__") or model.startswith("sky130_fd_sc_hd__"))
                if not ok or model in ("dco_beh", "cnt_beh"):
                    bad.append((c, ln))
            continue
        bad.append((c, ln))     # B E F G H sources, XSPICE (a), switches (s, w), ideal V/I, L, K, T ...
    assert not bad, f"behavioural or ideal elements below pll_analog: {bad[:5]}"


def test_settle_deck_uses_the_behavioural_oscillator_and_counter(tmp_path):
    env = fake_env(tmp_path)
    regs = lb.regs_for({"dtc": {"step": 17e-12}, "dco": {"kdco": 420e3, "fine_exact": 128.0, "band": 12}})
    regs["_dco_f0"], regs["_dco_kf"] = 850e6, 420e3
    regs["_cnt"] = {"rise": [300e-12] * 7, "fall": [330e-12] * 7, "t_rise": [78e-12] * 7, "t_fall": [60e-12] * 7}
    if not (ROOT / "build/cosim/pll_cosim.so").exists():
        pytest.fail("build/cosim/pll_cosim.so is missing: run `make cosim` first")
    deck = lb.loop_deck(env, regs, [10e-9, 30e-9], 20e-9, 40e-9, "settle", swap=lb.SETTLE_SWAP)
    text = (tmp_path / "pll_analog_beh.spice").read_text()
    assert re.search(r"(?m)^xdco .* dco_beh ", text) and re.search(r"(?m)^xcnt .* cnt_beh vh=\{beh_vh\} rd0=\{beh_rd0\} ", text)
    # the counter's fit reaches the deck
    assert re.search(r"(?m)^\.param beh_vh=1\.71 beh_rd0=3\.0000e-10 ", deck)
    assert "pll_analog_beh" in deck
    # the other blocks stay the transistor ones
    assert re.search(r"(?m)^xdtc .* dtc$", text) and re.search(r"(?m)^xtdc .* tdc$", text)
    # the copy holds no wire loads of its own: the drawn DTC's extraction carries them (lb.includes)
    assert "dtc_wires" not in text
    (tmp_path / "pll_analog_beh.spice").unlink()
    loop = lb.loop_deck(env, regs, [10e-9, 30e-9], 20e-9, 40e-9, "loop")
    assert "dco_beh" not in loop and "cnt_beh" not in loop and "pll_analog_beh" not in loop
    assert f".include {lb.ROOT / 'spice/pll_analog.spice'}" in loop


def fake_env(tmp_path: Path, temp: str = "125") -> dict:
    header = tmp_path / "header.spice"
    header.write_text(f"* slow\n.temp {temp}\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    os.environ.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.71",
                       "SIGNOFF_TEMP": "125"})
    return lb.corner_env()


def test_each_deck_reads_its_corners_header(tmp_path):
    env = fake_env(tmp_path)
    inc = lb.includes(env, ["spice/dtc.spice"], "t")
    assert inc.splitlines()[0] == f".include {tmp_path / 'header.spice'}"
    assert inc.splitlines()[1] == f".include {tmp_path / 'cells.spice'}"
    # a header of another temperature is refused
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(lb.BenchError, match="temperature"):
        lb.corner_env()


def test_dtc_wire_loads_go_only_with_the_dtc_leaf_schematics(tmp_path):
    env = fake_env(tmp_path)
    wires = f".include {lb.ROOT / lb.DTC_WIRES}"
    top_dtc = "xdtc FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD 0 dtc\n"
    # the leaf schematics: the loads go beside a top-level xdtc, and with the prefix xpll. beside the loop's
    (tmp_path / "cells.spice").write_text("* cells\n.subckt dtc_line A B\n.ends\n")
    inc = lb.includes(env, ["spice/dtc.spice"], "t", top_dtc)
    assert wires in inc and f".include {lb.ROOT / 'spice/dtc.spice'}" in inc
    inc = lb.includes(env, lb.LEVELS, "t", "xpll REFIN EN BYP pll_analog\n")
    assert wires not in inc and f".include {tmp_path / 't_dtc_wires.spice'}" in inc
    copy = (tmp_path / "t_dtc_wires.spice").read_text().splitlines()
    loads = [ln for ln in copy if ln.startswith("CW_")]
    assert len(loads) > 200 and all(ln.split()[1].startswith("xpll.") for ln in loads)
    assert "CW_fine_CY xpll.FREF_DLY 0" in "\n".join(loads) and loads[1].split()[1] == "xpll.xdtc.T63"
    assert lb.dtc_node(env, "xdtc.xline.m[2]") == "xdtc.xline.m[2]"
    # the drawn cell (one flat subckt dtc): no loads, no spice/dtc.spice, and its inner nets named part_net
    (tmp_path / "cells.spice").write_text("* cells\n.SUBCKT dtc FREF_P C0 VDD VSS\n.ends\n")
    for body in (top_dtc, "xpll REFIN EN BYP pll_analog\n"):
        inc = lb.includes(env, lb.LEVELS, "u", body)
        assert "dtc_wires" not in inc and "spice/dtc.spice" not in inc and "spice/pll_analog.spice" in inc
    assert lb.dtc_node(env, "xdtc.xline.m[2]") == "xdtc.xline_m[2]"
    assert lb.dtc_node(env, "xdtc.xlatch.le") == "xdtc.xlatch_le" and lb.dtc_node(env, "xdtc.a") == "xdtc.a"
    assert lb.dtc_node(env, "FREF_DLY") == "FREF_DLY"
    # the whole schematic as one cell (signoff sim --schematic) keeps its leaves: loads and paths as drawn
    (tmp_path / "cells.spice").write_text("* cells\n.subckt dtc A\n.ends\n.subckt dtc_line A B\n.ends\n")
    inc = lb.includes(env, ["spice/dtc.spice"], "v", top_dtc)
    assert wires in inc and "spice/dtc.spice" not in inc
    assert lb.dtc_node(env, "xdtc.xline.m[2]") == "xdtc.xline.m[2]"
    assert "dtc_wires" not in (lb.ROOT / "spice/pll_analog.spice").read_text()


def test_missing_corner_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lb.BenchError, match="SIGNOFF_HEADER"):
        lb.corner_env()


def test_failed_simulation_raises(tmp_path):
    env = fake_env(tmp_path)
    with pytest.raises(lb.BenchError, match="failed"):
        lb.run_ngspice(env, "* broken\nv1 a 0 1\nxq a b no_such_subckt\n.tran 1n 10n\n"
                            ".control\nrun\nwrite broken.raw v(a)\n.endc\n.end\n", "broken")


def test_failed_simulation_makes_the_command_exit_nonzero(tmp_path):
    fake_env(tmp_path)
    # the netlist holds a ring with its rail but no bias and no bank, so the first deck (the ring's start pilot)
    # cannot be simulated
    (tmp_path / "cells.spice").write_text("* cells\n.subckt dco_ring VBN VBP N1 N2 N3 VSN CKV VDD VSS\n"
                                          "r1 vdp VSS 1k\n.ends\n.subckt bias EN BYP VBN VBP VDD VSS\n.ends\n")
    r = subprocess.run([sys.executable, "-m", "maaedgepredictclock.loopbench", "loop"], cwd=ROOT,
                       env=dict(os.environ), capture_output=True, text=True, timeout=600)
    assert r.returncode != 0, r.stdout + r.stderr
    assert "failed" in r.stderr


def test_lsq_frequency_known_answer():
    import numpy as np
    tv = 1 / 899.5e6
    edges = 3e-9 + tv * np.arange(100)
    assert lb.lsq_frequency(edges) == pytest.approx(899.5e6, rel=1e-9)
    # a +-10 ps alternating wobble over 100 edges: the least-squares estimate moves 5.4 ppm (closed form:
    # 10 ps * sum((n - 49.5) (-1)^n) / sum((n - 49.5)^2) against the period), the end-point one 180 ppm
    wob = edges + 10e-12 * (-1) ** np.arange(100)
    n = np.arange(100) - 49.5
    expect = 10e-12 * np.sum(n * (-1) ** np.arange(100)) / np.sum(n ** 2) / tv
    assert lb.lsq_frequency(wob) / 899.5e6 - 1 == pytest.approx(-expect, rel=1e-4)
    assert abs(lb.lsq_frequency(wob) / 899.5e6 - 1) < 1e-5
    assert abs(99 / (wob[-1] - wob[0]) / 899.5e6 - 1) > 1.5e-4
    with pytest.raises(lb.BenchError):
        lb.lsq_frequency(edges[:2])


def test_register_words_place_each_field():
    regs = {"test_en": 1, "test_oen": 1, "band": 0b10110, "fine": 0xA5, "fcw": lb.FCW_WORD, "c_off": -3 & 0xFF,
            "dith": 2, "kr": 0x12345, "k": 0x4321, "inv_k": 0x7E57, "rho": 0x188, "g_b": 0x760}
    w = lb.register_words(regs)
    assert (w["in_w0"] >> 19) & 0x1F == 0b10110 and (w["in_w0"] >> 24) & 0xFF == 0xA5
    assert (w["in_w0"] >> 18) & 1 == 1 and w["in_w0"] & 0x3FFFF == 0     # circuit-driven bits stay 0
    assert w["in_w1"] & 0x1FFFFF == lb.FCW_WORD and (w["in_w1"] >> 21) & 0xFF == 0xFD
    assert (w["in_w1"] >> 29) & 3 == 2 and (w["in_w1"] >> 31) == 1
    assert w["in_w2"] & 0xFFFFF == 0x12345 and (w["in_w2"] >> 20) & 0x3FF == 0x188 and (w["in_w2"] >> 30) & 1 == 1
    assert w["in_w3"] == 0x7E57 << 16 | 0x4321 and w["in_w4"] == 0x760


def test_register_words_hold_bit():
    regs = {"test_en": 1, "band": 3, "fine": 100, "fcw": lb.FCW_WORD, "c_off": 8, "kr": 1, "k": 2, "inv_k": 3,
            "rho": 4, "g_b": 5}
    assert lb.register_words(regs)["in_w2"] >> 31 == 0
    w = lb.register_words(dict(regs, test_hold=1))
    assert w["in_w2"] >> 31 == 1 and w["in_w2"] & 0x7FFFFFFF == lb.register_words(regs)["in_w2"]


def test_sigma_delta_codes_known_answer():
    # OTW_0 = 128 + 5/16: the integer part through RESET and the preload (rises 0, 1), then a carry in 5 of
    # every 16 rises; 3 fraction bits or a carry one rise early would change the sum or the first carry
    codes = lb.sigma_delta_codes(128 * 16 + 5, 2 + 32)
    assert codes[:2] == [128, 128]
    assert sum(codes[2:18]) == 16 * 128 + 5 and sum(codes[18:34]) == 16 * 128 + 5
    assert codes[2:6] == [128, 128, 128, 129]          # acc 5, 10, 15, then 20 -> carry
    assert lb.sigma_delta_codes(255 * 16 + 15, 8)[-1] == 255 and set(lb.sigma_delta_codes(64 * 16, 9)) == {64}


def _tdc_raw(vdd, tau, x, n_ones, t_fd=2e-9, t_ckv=2.05e-9):
    """A synthetic loop-deck waveform of one reference: CLK_REF rises at 0.5 and 20.5 ns, FREF_DLY at t_fd, CKV
    rising every 1.111 ns through t_ckv, the 8 TDC stages crossing every tau after Y0, CKI at Y0 + x*tau, and
    a thermometer of n_ones ones at the capture."""
    import numpy as np
    t = np.linspace(0, 22e-9, 220001)
    edge = lambda t0: np.clip((t - t0) / 20e-12, 0, 1) * vdd          # a rise at t0 - 10 ps .. t0 + 10 ps
    raw = {"time": t, "v(clk_ref)": edge(0.5e-9 - 10e-12) - edge(10e-9) + edge(20.5e-9 - 10e-12),
           "v(xpll.fref_dly)": edge(t_fd - 10e-12)}
    ckv = np.zeros_like(t)
    for k in range(-2, 19):
        t0 = t_ckv + k * 1.111e-9
        ckv += edge(t0 - 10e-12) - edge(t0 + 0.55e-9 - 10e-12)
    raw["v(xpll.ckv)"] = np.clip(ckv, 0, vdd)
    y0 = t_fd + 150e-12
    for k in range(8):
        raw[f"v(xpll.xtdc.y{k})"] = edge(y0 + k * tau - 10e-12)
    raw["v(xpll.xtdc.cki)"] = edge(y0 + x * tau - 10e-12)
    for k in range(8):
        raw[f"v(tq{k})"] = np.full_like(t, vdd if k < n_ones else 0.0)
    return raw


def test_tdc_samples_known_answer():
    vdd = 1.8
    s = lb.tdc_samples(_tdc_raw(vdd, 29e-12, 3.5, 4), vdd, [0.0], [0])[0]
    assert s["tau"] == pytest.approx(29e-12, rel=1e-3) and s["x"] == pytest.approx(3.5, abs=0.01)
    assert s["passed"] == 4 and s["n"] == 4
    assert s["ckv"] == pytest.approx(2.05e-9, abs=1e-13) and s["fref_dly"] == pytest.approx(2e-9, abs=1e-13)
    # a later CKI, another step: x and tau follow, in both directions
    s2 = lb.tdc_samples(_tdc_raw(vdd, 37e-12, 6.25, 7), vdd, [0.0], [0])[0]
    assert s2["tau"] == pytest.approx(37e-12, rel=1e-3) and s2["x"] == pytest.approx(6.25, abs=0.01)
    assert s2["passed"] == 7 and s2["n"] == 7
    s3 = lb.tdc_samples(_tdc_raw(vdd, 23e-12, 0.5, 1), vdd, [0.0], [0])[0]
    assert s3["x"] == pytest.approx(0.5, abs=0.02) and s3["passed"] == 1 and s3["n"] == 1


def test_tdc_samples_missing_vector_fails():
    vdd = 1.8
    raw = _tdc_raw(vdd, 29e-12, 3.5, 4)
    del raw["v(xpll.xtdc.y5)"]
    with pytest.raises(KeyError, match="y5"):
        lb.tdc_samples(raw, vdd, [0.0], [0])
    raw = _tdc_raw(vdd, 29e-12, 3.5, 4)
    raw["v(xpll.xtdc.cki)"][:] = 0.0                   # no SAFF clock after FREF_DLY
    with pytest.raises(lb.BenchError, match="no crossing"):
        lb.tdc_samples(raw, vdd, [0.0], [0])


# ---- model agreement: the transistors' step response read from one run's edges against its lock window's line
def _edge_run(shift_ui: list[float], tv: float, vdd: float = 1.8, drift: float = 0.0) -> tuple[dict, list]:
    """One run of square waves: CLKOUT at period tv (times 1 + drift), its edges earlier by shift_ui[j]·tv from
    the j-th reference rise on; references (and CLK_REF) every 20 ns from 10 ns."""
    t = np.arange(0.0, 240e-9, tv / 200)
    refs = list(10e-9 + 20e-9 * np.arange(len(shift_ui)))
    def square(edges):
        v = np.zeros_like(t)
        for e in edges:
            v[(t >= e) & (t < e + tv / 2)] = vdd
        return v
    e0 = np.arange(1e-9, 235e-9, tv * (1 + drift))
    es = e0.copy()
    for j, r in enumerate(refs):
        es[e0 > r] = e0[e0 > r] - shift_ui[j] * tv
    return {"time": t, "v(clkout)": square(es), "v(clk_ref)": square(refs)}, refs


def test_output_phase_response_known_answer():
    tv = 1 / 900e6
    shift = [0, 0, 0, 0, 0, 0.05, 0.1, 0.15, 0.15, 0.1, 0.0]
    raw, refs = _edge_run(shift, tv, drift=30e-6)
    got = lb.output_phase_response(raw, refs, 1.8, tv, (0, 4))
    assert got.size == len(shift)
    # the CLKOUT edge after reference j carries the shift of reference j, + = leads, read against the line of
    # rises 0 to 4 (which holds the run's own 30 ppm off period)
    assert np.allclose(got, shift, atol=0.01)


def test_output_phase_response_sign_swapped_fails_the_answer():
    tv = 1 / 900e6
    shift = [0, 0, 0, 0, 0, 0.1, 0.1, 0.1, 0.0, 0.0, 0.0]
    raw, refs = _edge_run([-x for x in shift], tv)
    got = lb.output_phase_response(raw, refs, 1.8, tv, (0, 4))
    assert not np.allclose(got, shift, atol=0.01)


def test_output_phase_response_missing_vector_or_short_window_fails():
    tv = 1 / 900e6
    raw, refs = _edge_run([0.0] * 11, tv)
    del raw["v(clkout)"]
    with pytest.raises(KeyError):
        lb.output_phase_response(raw, refs, 1.8, tv, (0, 4))
    raw, refs = _edge_run([0.0] * 11, tv)
    with pytest.raises(lb.BenchError, match="lock window"):
        lb.output_phase_response(raw, refs, 1.8, tv, (0, 40))


# ---- the correction's sign after each step, read from one run's fine word
def test_correction_errors_known_answer():
    # latency 3; a +step at rise 7 reaches the word at rise 10, a -step at rise 11 the word at rise 14
    otw = np.array([100.0] * 10 + [100.25, 100.3, 100.2, 100.28] + [100.0, 99.9, 99.95])
    otw[5:10] += np.array([0.06, -0.06, 0.0, 0.06, -0.06])     # lock noise about the mean 100
    c = lb.correction_errors(otw, (7, 11), (1, -1), 3, 2)
    assert c == {"wrong": 0, "zero": 0, "judged": 7}
    # the same words judged with the step signs swapped: every cycle wrong
    c = lb.correction_errors(otw, (7, 11), (-1, 1), 3, 2)
    assert c["wrong"] == 7
    # a loop that corrects nothing: every word at the lock mean, the second step's reference its last word
    flat = np.full(17, 100.0)
    c = lb.correction_errors(flat, (7, 11), (1, -1), 3, 2)
    assert c == {"wrong": 0, "zero": 7, "judged": 7}
    # the row's figure counts a cycle with no move as uncorrected: the dead loop fails correction_sign
    assert lb.sign_figures(c)["sign_errors"] == 7
    assert lb.sign_figures({"wrong": 2, "zero": 1, "judged": 7}) == {
        "sign_errors": 3.0, "sign_wrong": 2.0, "sign_zero": 1.0, "sign_cycles": 7.0}
    assert lb.sign_figures(lb.correction_errors(otw, (7, 11), (1, -1), 3, 2))["sign_errors"] == 0
    # a word that moves late by one rise (latency 4 read as 3): its first judged cycle is wrong-signed noise
    late = otw.copy()
    late[10] = 99.94
    assert lb.correction_errors(late, (7, 11), (1, -1), 3, 2)["wrong"] == 1


def test_correction_errors_refuses_a_bad_schedule():
    otw = np.full(17, 100.0)
    with pytest.raises(lb.BenchError):
        lb.correction_errors(otw, (11, 7), (1, -1), 3, 2)
    with pytest.raises(lb.BenchError):
        lb.correction_errors(otw, (7, 11), (1, 0), 3, 2)
    with pytest.raises(lb.BenchError):
        lb.correction_errors(otw[:9], (7, 11), (1, -1), 3, 2)


def test_window_frequencies_read_the_drift_a_cycle():
    # CKV at 900 MHz rising 100 ppm a 20 ns reference cycle; CLK_REF every 20 ns from 10 ns: the windows 1 to 15.5 ns
    # after each rise read about 100 ppm apart
    vdd = 1.8
    t = np.arange(0, 50e-9, 2e-12)
    f = 900e6 * (1 + 100e-6 * t / 20e-9)
    ph = np.cumsum(f) * 2e-12
    ckv = vdd / 2 * (1 + np.sin(2 * np.pi * ph))          # a sine: its crossings interpolate well below the grid
    clk = vdd * ((((t - 10e-9) % 20e-9) < 10e-9) & (t >= 10e-9))
    raw = {"time": t, "v(xpll.ckv)": ckv, "v(clk_ref)": clk.astype(float)}
    fw = lb.window_frequencies(raw, vdd)
    assert len(fw) == 2
    assert abs((fw[1] - fw[0]) / 900e6 * 1e6 - 100.0) < 5.0


# ---- the settling run's preset and the open-loop records ----

def test_settle_preset_is_off_by_300_ppm_of_either_sign():
    s = lb.schedule("settle")
    p = s["preset_ppm"]
    assert p["slow"] == -300 and p["tt"] == +300 and p["fast"] == +300
    assert not s.get("hold")
    assert "preset_ppm" not in lb.schedule("loop")


def test_open_modes_hold_the_loop_and_keep_their_schedules():
    for m in ("loop", "settle"):
        o = lb.schedule(m + "_open")
        assert o["hold"] == 1 and dict(o, hold=None) == dict(lb.schedule(m), hold=None)
        assert m + "_open" in lb.MODES
    with pytest.raises(lb.BenchError, match="unknown mode"):
        lb.schedule("full_open")
    with pytest.raises(lb.BenchError, match="unknown mode"):
        lb.schedule("loop_opn")


def test_preset_word_moves_the_preset_by_ppm():
    f = 899.5e6
    # 300 ppm of 899.5 MHz at 426.1 kHz a code: 0.633 LSB, 10 sixteenths
    assert lb.preset_word(44.0, 0.0, f, 426.1e3) == 704
    assert lb.preset_word(44.0, +300.0, f, 426.1e3) == 704 + 10
    assert lb.preset_word(44.0, -300.0, f, 426.1e3) == 704 - 10
    assert lb.preset_word(0.2, -300.0, f, 426.1e3) == 0            # held inside the fine range
    with pytest.raises(lb.BenchError, match="slope"):
        lb.preset_word(44.0, 300.0, f, -426.1e3)


def test_loop_bench_runs_one_pilot():
    # one pilot from the DCO's first snapshot: no second settling run or second pilot before the main runs
    src = (ROOT / "maaedgepredictclock/loopbench.py").read_text()
    body = src[src.index("\ndef main("):src.index("\ndef figures_of(")]
    assert body.count("pilot(env,") == 1 and "settle_dco(" not in body


def test_window_errors_known_answer():
    # CLK_REF at 50 MHz and an oscillator 100 ppm above 900 MHz, sampled finely: every 16-cycle window reads +100 ppm
    f_ref, f_t = 50e6, 900e6
    t = np.arange(0, 20 * 20e-9, 5e-12)
    vdd = 1.8
    clk = vdd * (np.sin(2 * np.pi * f_ref * t - 0.3) > 0)
    ckv = vdd * (np.sin(2 * np.pi * f_t * (1 + 100e-6) * t) > 0)
    raw = {"time": t, "v(clk_ref)": clk.astype(float), "v(xpll.ckv)": ckv.astype(float)}
    w = lb.window_errors(raw, vdd, f_t)
    assert len(w) >= 2 and [k for k, _ in w] == list(range(len(w)))
    assert all(abs(e - 100.0) < 1.0 for _, e in w)


def test_loop_schedule_fits_the_cycle_budget_and_the_rows():
    # design review V33: at most 20 full-deck reference cycles a corner with the pilot (at most 2)
    s = lb.schedule("loop")
    assert lb.PILOT_CYCLES <= 2 and lb.PILOT_CYCLES + s["cycles"] <= 20
    # the lock figure from at least six cycles with no step in them, before the first step
    k1, k2 = s["step_at"]
    assert s["window_end"] - s["window"] >= 6 and s["window_end"] <= k1
    # a +0.05 UI step and a -0.05 UI step (back), and at least eight cycles from the first step to the run's end
    assert s["step_ui"] == (+0.05, -0.05) and s["cycles"] - 1 - k1 >= 8
    tv = 1 / 900e6
    r0 = lb.rises_for(dict(s, steps=[]), 0.0, tv)
    rs = lb.rises_for(s, 0.0, tv)
    d = (np.array(r0) - np.array(rs)) / tv
    assert np.allclose(d, [0] * k1 + [0.05] * (k2 - k1) + [0] * (s["cycles"] - k2))


def test_bias_ports_are_checked_by_name(tmp_path):
    env = fake_env(tmp_path)
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n.subckt bias EN BYP VBN VBP\n+ VDD VSS\n.ends\n")
    assert "xbias ENb 0 VBN VBP VDD 0 bias" in lb.dco_cal_top(env)      # BYP low: the test mode's value
    for bad in (".subckt bias EN VBN VBP VDD VSS", ".subckt bias EN VBN BYP VBP VDD VSS", ".subckt bias EN BYP VBN VBP VSS"):
        net.write_text(f"* cells\n{bad}\n.ends\n")
        with pytest.raises(lb.BenchError, match="EN BYP VBN VBP VDD VSS wanted"):
            lb.dco_cal_top(env)
    net.write_text("* cells\n.subckt biass EN BYP VBN VBP VDD VSS\n.ends\n")
    with pytest.raises(lb.BenchError, match="no subcircuit bias"):
        lb.dco_cal_top(env)



def test_loop_top_holds_byp_low_into_pll_analog():
    top = lb.LOOP_TOP.format(vdd=1.8, refsrc="", t_rst=1e-9, t_rst2=1.2e-9, top="pll_analog")
    assert "xpll REFIN EN BYP C0" in top and "vbyp BYP 0 0" in top
    ports = lb.subckt_ports((lb.ROOT / "spice/pll_analog.spice").read_text(), "pll_analog")
    assert ports[:3] == ["REFIN", "EN", "BYP"] and len(ports) == 46



def test_snapshot_leaves_out_the_dacs_code_nodes():
    # the fine DAC's unit drains and bit inverters follow the code, which differs between the decks
    for node in ("xdco.xdac.d0", "xdco.xdac.d7", "xdco.xdac.fb0", "xdco.xdac.fb7"):
        assert lb.SNAPSHOT_SKIP.match(node), node
    for node in ("xdco.xdac.vbd", "xdco.xdac.vdmp", "xdco.xbank.vmid", "xdco.vsn", "xdco.xdac.fbx", "xdco.xring.d0"):
        assert not lb.SNAPSHOT_SKIP.match(node), node


def test_dac_code_nodes_start_at_their_own_bits_level(monkeypatch):
    # a snapshot at code 0b00001011 (units 0, 1, 3 on): on drains 0.4227 V, off drains 0.4319 V, each bit inverter
    # at the rail of its bit (low when on)
    code = 0b00001011
    vals = {}
    for k in range(8):
        on = (code >> k) & 1
        vals[f"xdco.xdac.d{k}"] = 0.4227 + 0.0001 * k if on else 0.4319
        vals[f"xdco.xdac.fb{k}"] = 0.0 if on else 1.8
    lv = lb.dac_levels(vals, code)
    assert lv[("d", 0)] == {1: 0.4227, 0: 0.4319}
    assert abs(lv[("d", 2)][1] - np.mean([0.4227, 0.4228, 0.4230])) < 1e-9 and lv[("d", 2)][0] == 0.4319
    monkeypatch.setattr(lb, "SNAP_DAC", lv)
    # a deck at code 0b00000110 (units 1 and 2 on): unit 1 keeps its own on level, unit 2 takes the on units' mean,
    # unit 0 and 3 the off level; the inverters follow their bits
    got = lb.dac_values(0b00000110)
    assert got["xdco.xdac.d1"] == 0.4228 and got["xdco.xdac.d0"] == 0.4319 and got["xdco.xdac.d3"] == 0.4319
    assert abs(got["xdco.xdac.d2"] - np.mean([0.4227, 0.4228, 0.4230])) < 1e-9
    assert got["xdco.xdac.fb2"] == 0.0 and got["xdco.xdac.fb0"] == 1.8
    # the bits swapped (a deck read as the snapshot's code): unit 2 would be off
    assert lb.dac_values(0b00001011)["xdco.xdac.d2"] == 0.4319
    # and a DCO case carries them as parameters
    c = lb.dco_case(0, 0b00000110, "x")
    assert c["params"]["pdac_d2"] == got["xdco.xdac.d2"] and c["params"]["pdac_fb0"] == 1.8


def test_settle_drift_known_answer():
    # 100 ns of CKV near 900 MHz rising 5 ppm a 20 ns cycle: the drift reads +5 ppm a cycle, a falling one -5
    for d in (+5.0, -5.0):
        t, e, f0 = 0.0, [], 900e6
        while t < 100e-9:
            e.append(t)
            t += 1.0 / (f0 * (1 + d * 1e-6 * t / 20e-9))
        f, got = lb.settle_drift(np.array(e))
        assert abs(got - d) < 0.2 and abs(f / f0 - 1) < 2e-5
    with pytest.raises(lb.BenchError):
        lb.settle_drift(np.arange(10) * 1.1e-9)


def test_start_hold_lets_go_over_its_fade(tmp_path):
    # an RC node held at 0.7 V at the operating point by start_hold, let go over START_FADE: it starts at 0.7 V and
    # decays with the RC's own 1 ns after the fade (no `.ic`, no jump at t = 0)
    deck = ("* start_hold\nv1 in 0 0\nr1 in x 1k\nc1 x 0 1p\n" + lb.start_hold({"x": 0.7})
            + ".options method=trap\n.control\nset num_threads=1\ntran 1p 5n\n"
            "meas tran v0 find v(x) at=1p\nmeas tran v1 find v(x) at=1.05n\nmeas tran v3 find v(x) at=3.05n\n"
            "echo \"cal_v0 = $&v0\"\necho \"cal_v1 = $&v1\"\necho \"cal_v3 = $&v3\"\n.endc\n.end\n")
    env = {"dir": tmp_path}
    v = lb.run_control(env, deck, "start_hold")
    assert abs(v["v0"] - 0.7) < 1e-3
    tau = 1e-9
    assert abs(v["v1"] - 0.7 * np.exp(-(1.05e-9 - lb.START_FADE) / tau)) < 0.02
    assert abs(v["v3"] - 0.7 * np.exp(-(3.05e-9 - lb.START_FADE) / tau)) < 0.01


def test_hold_at_op_holds_the_operating_point_and_lets_go(tmp_path):
    # a node driven to 1 V through 1 kOhm onto 1 pF, its snapshot 0.3 V: held there at the operating point (as .ic
    # holds it) and free for t > 0, so it rises toward 1 V with the RC's 1 ns time constant
    deck = ("* hold_at_op known answer\nv1 a 0 1\nr1 a n 1k\nc1 n 0 1p\n" + lb.hold_at_op({"n": 0.3}, "")
            + ".control\nset num_threads=1\ntran 10p 5n 0 10p\n"
            + "print v(n)[0]\nmeas tran v1ns find v(n) at=1n\nmeas tran v5ns find v(n) at=5n\n.endc\n.end\n")
    (tmp_path / "h.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "h.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    v0 = float(re.search(r"v\(n\)\[0\]\s*=\s*(\S+)", out).group(1))
    v1 = float(re.search(r"v1ns\s*=\s*(\S+)", out).group(1))
    v5 = float(re.search(r"v5ns\s*=\s*(\S+)", out).group(1))
    assert abs(v0 - 0.3) < 1e-5
    assert abs(v1 - (1 - 0.7 * np.exp(-1.0))) < 5e-3 and abs(v5 - (1 - 0.7 * np.exp(-5.0))) < 5e-3


