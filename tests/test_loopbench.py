# ==============================================================================================================
# test_loopbench: what signoff's kind `models` does not check for the closed-loop benches, and known answers of
# their reductions (maaedgepredictclock/loop*.py)
# ==============================================================================================================
# What these tests show beside signoff is listed in the README's section 5.2. The netlists come from
# `make netlists` (build/sch); a test that needs them and finds none fails.

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from maaedgepredictclock import loopbench as lb
from maaedgepredictclock import loopanalysis, loopcal, loopdeck, loopplace, loopspice

ROOT = Path(__file__).resolve().parent.parent
SCH = ROOT / "build" / "sch"


# ------------------------------------------------------------------------------------------- netlist walk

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
    for lv in loopspice.LEVELS:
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


# ------------------------------------------------------------------------------------------- decks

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
    regs = loopdeck.regs_for({"dtc": {"step": 17e-12}, "dco": {"kdco": 420e3, "fine_exact": 128.0, "band": 12}})
    regs["_dco_f0"], regs["_dco_kf"] = 850e6, 420e3
    regs["_cnt"] = {"rise": [300e-12] * 7, "fall": [330e-12] * 7, "t_rise": [78e-12] * 7, "t_fall": [60e-12] * 7}
    if not (ROOT / "build/cosim/pll_cosim.so").exists():
        pytest.fail("build/cosim/pll_cosim.so is missing: run `make cosim` first")
    deck = loopdeck.loop_deck(env, regs, [10e-9, 30e-9], 20e-9, 40e-9, "settle", swap=loopdeck.SETTLE_SWAP)
    text = (tmp_path / "pll_analog_beh.spice").read_text()
    assert re.search(r"(?m)^xdco .* dco_beh ", text) and re.search(r"(?m)^xcnt .* cnt_beh vh=\{beh_vh\} rd0=\{beh_rd0\} ", text)
    # the counter's fit reaches the deck
    assert re.search(r"(?m)^\.param beh_vh=1\.71 beh_rd0=3\.0000e-10 ", deck)
    assert "pll_analog_beh" in deck
    # the other blocks stay the transistor ones
    assert re.search(r"(?m)^xdtc .* dtc$", text) and re.search(r"(?m)^xtdc .* tdc$", text)
    # the copy holds no wire loads of its own: the drawn DTC's extraction carries them (loopspice.includes)
    assert "dtc_wires" not in text
    (tmp_path / "pll_analog_beh.spice").unlink()
    loop = loopdeck.loop_deck(env, regs, [10e-9, 30e-9], 20e-9, 40e-9, "loop")
    assert "dco_beh" not in loop and "cnt_beh" not in loop and "pll_analog_beh" not in loop
    assert f".include {loopspice.ROOT / 'spice/pll_analog.spice'}" in loop


# ------------------------------------------------------------------------------------------- corner and header

def fake_env(tmp_path: Path, temp: str = "125") -> dict:
    header = tmp_path / "header.spice"
    header.write_text(f"* slow\n.temp {temp}\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    os.environ.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                       "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.71",
                       "SIGNOFF_TEMP": "125"})
    return loopspice.corner_env()


def test_each_deck_reads_its_corners_header(tmp_path):
    env = fake_env(tmp_path)
    inc = loopspice.includes(env, ["spice/dtc.spice"], "t")
    assert inc.splitlines()[0] == f".include {tmp_path / 'header.spice'}"
    assert inc.splitlines()[1] == f".include {tmp_path / 'cells.spice'}"
    # a header of another temperature is refused
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(loopspice.BenchError, match="temperature"):
        loopspice.corner_env()


def test_dtc_wire_loads_go_only_with_the_dtc_leaf_schematics(tmp_path):
    env = fake_env(tmp_path)
    wires = f".include {loopspice.ROOT / loopspice.DTC_WIRES}"
    top_dtc = "xdtc FREF_P C0 C1 C2 C3 C4 C5 C6 C7 FREF_DLY VDD 0 dtc\n"
    # the leaf schematics: the loads go beside a top-level xdtc, and with the prefix xpll. beside the loop's
    (tmp_path / "cells.spice").write_text("* cells\n.subckt dtc_line A B\n.ends\n")
    inc = loopspice.includes(env, ["spice/dtc.spice"], "t", top_dtc)
    assert wires in inc and f".include {loopspice.ROOT / 'spice/dtc.spice'}" in inc
    inc = loopspice.includes(env, loopspice.LEVELS, "t", "xpll REFIN EN BYP pll_analog\n")
    assert wires not in inc and f".include {tmp_path / 't_dtc_wires.spice'}" in inc
    copy = (tmp_path / "t_dtc_wires.spice").read_text().splitlines()
    loads = [ln for ln in copy if ln.startswith("CW_")]
    assert len(loads) > 200 and all(ln.split()[1].startswith("xpll.") for ln in loads)
    assert "CW_fine_CY xpll.FREF_DLY 0" in "\n".join(loads) and loads[1].split()[1] == "xpll.xdtc.T63"
    assert loopspice.dtc_node(env, "xdtc.xline.m[2]") == "xdtc.xline.m[2]"
    # the drawn cell (one flat subckt dtc): no loads, no spice/dtc.spice, and its inner nets named part_net
    (tmp_path / "cells.spice").write_text("* cells\n.SUBCKT dtc FREF_P C0 VDD VSS\n.ends\n")
    for body in (top_dtc, "xpll REFIN EN BYP pll_analog\n"):
        inc = loopspice.includes(env, loopspice.LEVELS, "u", body)
        assert "dtc_wires" not in inc and "spice/dtc.spice" not in inc and "spice/pll_analog.spice" in inc
    assert loopspice.dtc_node(env, "xdtc.xline.m[2]") == "xdtc.xline_m[2]"
    assert loopspice.dtc_node(env, "xdtc.xlatch.le") == "xdtc.xlatch_le"
    assert loopspice.dtc_node(env, "xdtc.a") == "xdtc.a"
    assert loopspice.dtc_node(env, "FREF_DLY") == "FREF_DLY"
    # the whole schematic as one cell (signoff sim --schematic) keeps its leaves: loads and paths as drawn
    (tmp_path / "cells.spice").write_text("* cells\n.subckt dtc A\n.ends\n.subckt dtc_line A B\n.ends\n")
    inc = loopspice.includes(env, ["spice/dtc.spice"], "v", top_dtc)
    assert wires in inc and "spice/dtc.spice" not in inc
    assert loopspice.dtc_node(env, "xdtc.xline.m[2]") == "xdtc.xline.m[2]"
    assert "dtc_wires" not in (loopspice.ROOT / "spice/pll_analog.spice").read_text()


def test_missing_corner_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loopspice.BenchError, match="SIGNOFF_HEADER"):
        loopspice.corner_env()


def test_failed_simulation_raises(tmp_path):
    env = fake_env(tmp_path)
    with pytest.raises(loopspice.BenchError, match="failed"):
        loopspice.run_ngspice(env, "* broken\nv1 a 0 1\nxq a b no_such_subckt\n.tran 1n 10n\n"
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


# ------------------------------------------------------------------------------------------- known answers

def test_lsq_frequency_known_answer():
    import numpy as np
    tv = 1 / 899.5e6
    edges = 3e-9 + tv * np.arange(100)
    assert loopanalysis.lsq_frequency(edges) == pytest.approx(899.5e6, rel=1e-9)
    # a +-10 ps alternating wobble over 100 edges: the least-squares estimate moves 5.4 ppm (closed form:
    # 10 ps * sum((n - 49.5) (-1)^n) / sum((n - 49.5)^2) against the period), the end-point one 180 ppm
    wob = edges + 10e-12 * (-1) ** np.arange(100)
    n = np.arange(100) - 49.5
    expect = 10e-12 * np.sum(n * (-1) ** np.arange(100)) / np.sum(n ** 2) / tv
    assert loopanalysis.lsq_frequency(wob) / 899.5e6 - 1 == pytest.approx(-expect, rel=1e-4)
    assert abs(loopanalysis.lsq_frequency(wob) / 899.5e6 - 1) < 1e-5
    assert abs(99 / (wob[-1] - wob[0]) / 899.5e6 - 1) > 1.5e-4
    with pytest.raises(loopspice.BenchError):
        loopanalysis.lsq_frequency(edges[:2])


def test_register_words_place_each_field():
    regs = {"test_en": 1, "test_oen": 1, "band": 0b10110, "fine": 0xA5, "fcw": loopspice.FCW_WORD, "c_off": -3 & 0xFF,
            "dith": 2, "kr": 0x12345, "k": 0x4321, "inv_k": 0x7E57, "rho": 0x188, "g_b": 0x760}
    w = loopdeck.register_words(regs)
    assert (w["in_w0"] >> 19) & 0x1F == 0b10110 and (w["in_w0"] >> 24) & 0xFF == 0xA5
    assert (w["in_w0"] >> 18) & 1 == 1 and w["in_w0"] & 0x3FFFF == 0     # circuit-driven bits stay 0
    assert w["in_w1"] & 0x1FFFFF == loopspice.FCW_WORD and (w["in_w1"] >> 21) & 0xFF == 0xFD
    assert (w["in_w1"] >> 29) & 3 == 2 and (w["in_w1"] >> 31) == 1
    assert w["in_w2"] & 0xFFFFF == 0x12345 and (w["in_w2"] >> 20) & 0x3FF == 0x188 and (w["in_w2"] >> 30) & 1 == 1
    assert w["in_w3"] == 0x7E57 << 16 | 0x4321 and w["in_w4"] == 0x760
    # G_b is UQ10.4 in in_w4[13:0] and the fraction of OTW_0 in in_w4[28:25] (rtl/pll_cosim.sv)
    w = loopdeck.register_words(dict(regs, g_b=0x3ABC, frac=0x9))
    assert w["in_w4"] & 0x3FFF == 0x3ABC and (w["in_w4"] >> 25) & 0xF == 0x9 and (w["in_w4"] >> 14) & 0x7FF == 0


def test_register_words_hold_bit():
    regs = {"test_en": 1, "band": 3, "fine": 100, "fcw": loopspice.FCW_WORD, "c_off": 8, "kr": 1, "k": 2, "inv_k": 3,
            "rho": 4, "g_b": 5}
    assert loopdeck.register_words(regs)["in_w2"] >> 31 == 0
    w = loopdeck.register_words(dict(regs, test_hold=1))
    assert w["in_w2"] >> 31 == 1 and w["in_w2"] & 0x7FFFFFFF == loopdeck.register_words(regs)["in_w2"]


def test_sigma_delta_codes_known_answer():
    # OTW_0 = 128 + 5/16: the integer part through RESET and the preload (rises 0, 1), then a carry in 5 of
    # every 16 rises; 3 fraction bits or a carry one rise early would change the sum or the first carry
    codes = loopplace.sigma_delta_codes(128 * 16 + 5, 2 + 32)
    assert codes[:2] == [128, 128]
    assert sum(codes[2:18]) == 16 * 128 + 5 and sum(codes[18:34]) == 16 * 128 + 5
    assert codes[2:6] == [128, 128, 128, 129]          # acc 5, 10, 15, then 20 -> carry
    assert loopplace.sigma_delta_codes(255 * 16 + 15, 8)[-1] == 255
    assert set(loopplace.sigma_delta_codes(64 * 16, 9)) == {64}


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
    s = loopanalysis.tdc_samples(_tdc_raw(vdd, 29e-12, 3.5, 4), vdd, [0.0], [0])[0]
    assert s["tau"] == pytest.approx(29e-12, rel=1e-3) and s["x"] == pytest.approx(3.5, abs=0.01)
    assert s["passed"] == 4 and s["n"] == 4
    assert s["ckv"] == pytest.approx(2.05e-9, abs=1e-13) and s["fref_dly"] == pytest.approx(2e-9, abs=1e-13)
    # a later CKI, another step: x and tau follow, in both directions
    s2 = loopanalysis.tdc_samples(_tdc_raw(vdd, 37e-12, 6.25, 7), vdd, [0.0], [0])[0]
    assert s2["tau"] == pytest.approx(37e-12, rel=1e-3) and s2["x"] == pytest.approx(6.25, abs=0.01)
    assert s2["passed"] == 7 and s2["n"] == 7
    s3 = loopanalysis.tdc_samples(_tdc_raw(vdd, 23e-12, 0.5, 1), vdd, [0.0], [0])[0]
    assert s3["x"] == pytest.approx(0.5, abs=0.02) and s3["passed"] == 1 and s3["n"] == 1


def test_tdc_samples_missing_vector_fails():
    vdd = 1.8
    raw = _tdc_raw(vdd, 29e-12, 3.5, 4)
    del raw["v(xpll.xtdc.y5)"]
    with pytest.raises(KeyError, match="y5"):
        loopanalysis.tdc_samples(raw, vdd, [0.0], [0])
    raw = _tdc_raw(vdd, 29e-12, 3.5, 4)
    raw["v(xpll.xtdc.cki)"][:] = 0.0                   # no SAFF clock after FREF_DLY
    with pytest.raises(loopspice.BenchError, match="no crossing"):
        loopanalysis.tdc_samples(raw, vdd, [0.0], [0])


# ------------------------------------------------------------------------------------------- model agreement
# the transistors' step response read from one run's edges against its lock window's line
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
    got = loopanalysis.output_phase_response(raw, refs, 1.8, tv, (0, 4))
    assert got.size == len(shift)
    # the CLKOUT edge after reference j carries the shift of reference j, + = leads, read against the line of
    # rises 0 to 4 (which holds the run's own 30 ppm off period)
    assert np.allclose(got, shift, atol=0.01)


def _ramps(t, edges, high, vdd=1.8, ramp=20e-12):
    """Pulses rising at each edge (its VDD/2 point) and high for ``high``, with linear 20 ps ramps."""
    pts_t, pts_v = [0.0], [0.0]
    for e in edges:
        pts_t += [e - ramp / 2, e + ramp / 2, e + high - ramp / 2, e + high + ramp / 2]
        pts_v += [0.0, vdd, vdd, 0.0]
    return np.interp(t, pts_t, pts_v)


def test_output_phase_response_removes_the_sigma_deltas_phase():
    # CLKOUT with the steps' shift and, on top, a Sigma-Delta's own phase (a wander of +-0.02 UI): given that
    # phase, the reading is the steps' shift; without it the wander stays in the reading
    tv = 1 / 900e6
    shift = [0, 0, 0, 0, 0, 0.05, 0.1, 0.15, 0.15, 0.1, 0.0]
    refs = list(10e-9 + 20e-9 * np.arange(len(shift)))
    sdp = lambda x: 0.02 * np.sin(2 * np.pi * np.asarray(x) / 20e-9 * 0.37)
    t = np.arange(0.0, 240e-9, 2e-12)
    e0 = np.arange(1e-9, 235e-9, tv)
    es = e0.copy()
    for j, r in enumerate(refs):
        es[e0 > r] = e0[e0 > r] - shift[j] * tv
    es = es - sdp(es) * tv
    raw = {"time": t, "v(clkout)": _ramps(t, es, tv / 2), "v(clk_ref)": _ramps(t, refs, 10e-9)}
    got = loopanalysis.output_phase_response(raw, refs, 1.8, tv, (0, 4), sd=sdp)
    assert np.allclose(got, shift, atol=2e-3)
    plain = loopanalysis.output_phase_response(raw, refs, 1.8, tv, (0, 4))
    assert np.max(np.abs(plain - shift)) > 0.01


def test_output_phase_response_sign_swapped_fails_the_answer():
    tv = 1 / 900e6
    shift = [0, 0, 0, 0, 0, 0.1, 0.1, 0.1, 0.0, 0.0, 0.0]
    raw, refs = _edge_run([-x for x in shift], tv)
    got = loopanalysis.output_phase_response(raw, refs, 1.8, tv, (0, 4))
    assert not np.allclose(got, shift, atol=0.01)


def test_output_phase_response_missing_vector_or_short_window_fails():
    tv = 1 / 900e6
    raw, refs = _edge_run([0.0] * 11, tv)
    del raw["v(clkout)"]
    with pytest.raises(KeyError):
        loopanalysis.output_phase_response(raw, refs, 1.8, tv, (0, 4))
    raw, refs = _edge_run([0.0] * 11, tv)
    with pytest.raises(loopspice.BenchError, match="lock window"):
        loopanalysis.output_phase_response(raw, refs, 1.8, tv, (0, 40))


# ------------------------------------------------------------------------------------------- correction sign
# after each step, read from one run's fine word
def test_correction_errors_known_answer():
    # latency 3; a +step at rise 7 reaches the word at rise 10, a -step at rise 11 the word at rise 14
    otw = np.array([100.0] * 10 + [100.25, 100.3, 100.2, 100.28] + [100.0, 99.9, 99.95])
    otw[5:10] += np.array([0.06, -0.06, 0.0, 0.06, -0.06])     # lock noise about the mean 100
    c = loopanalysis.correction_errors(otw, (7, 11), (1, -1), 3, 2)
    assert c == {"wrong": 0, "zero": 0, "judged": 7}
    # the same words judged with the step signs swapped: every cycle wrong
    c = loopanalysis.correction_errors(otw, (7, 11), (-1, 1), 3, 2)
    assert c["wrong"] == 7
    # a loop that corrects nothing: every word at the lock mean, the second step's reference its last word
    flat = np.full(17, 100.0)
    c = loopanalysis.correction_errors(flat, (7, 11), (1, -1), 3, 2)
    assert c == {"wrong": 0, "zero": 7, "judged": 7}
    # the row's figure counts a cycle with no move as uncorrected: the dead loop fails correction_sign
    assert loopanalysis.sign_figures(c)["sign_errors"] == 7
    assert loopanalysis.sign_figures({"wrong": 2, "zero": 1, "judged": 7}) == {
        "sign_errors": 3.0, "sign_wrong": 2.0, "sign_zero": 1.0, "sign_cycles": 7.0}
    assert loopanalysis.sign_figures(loopanalysis.correction_errors(otw, (7, 11), (1, -1), 3, 2))["sign_errors"] == 0
    # a word that moves late by one rise (latency 4 read as 3): its first judged cycle is wrong-signed noise
    late = otw.copy()
    late[10] = 99.94
    assert loopanalysis.correction_errors(late, (7, 11), (1, -1), 3, 2)["wrong"] == 1


def test_correction_errors_refuses_a_bad_schedule():
    otw = np.full(17, 100.0)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.correction_errors(otw, (11, 7), (1, -1), 3, 2)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.correction_errors(otw, (7, 11), (1, 0), 3, 2)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.correction_errors(otw[:9], (7, 11), (1, -1), 3, 2)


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
    fw = loopplace.window_frequencies(raw, vdd)
    assert len(fw) == 2
    assert abs((fw[1] - fw[0]) / 900e6 * 1e6 - 100.0) < 5.0


# ------------------------------------------------------------------------------------------- preset and open loop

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
    with pytest.raises(loopspice.BenchError, match="unknown mode"):
        lb.schedule("full_open")
    with pytest.raises(loopspice.BenchError, match="unknown mode"):
        lb.schedule("loop_opn")


def test_preset_word_moves_the_preset_by_ppm():
    f = 899.5e6
    # 300 ppm of 899.5 MHz at 426.1 kHz a code: 0.633 LSB, 10 sixteenths
    assert loopplace.preset_word(44.0, 0.0, f, 426.1e3) == 704
    assert loopplace.preset_word(44.0, +300.0, f, 426.1e3) == 704 + 10
    assert loopplace.preset_word(44.0, -300.0, f, 426.1e3) == 704 - 10
    assert loopplace.preset_word(0.2, -300.0, f, 426.1e3) == 0            # held inside the fine range
    with pytest.raises(loopspice.BenchError, match="slope"):
        loopplace.preset_word(44.0, 300.0, f, -426.1e3)


def test_loop_bench_runs_one_pilot():
    # one pilot from the DCO's first snapshot: no second settling run or second pilot before the main runs
    src = (ROOT / "maaedgepredictclock/loopbench.py").read_text()
    body = src[src.index("\ndef main("):]
    assert body.count("pilot(env,") == 1 and "settle_dco(" not in body


def test_every_loopbench_name_the_other_benches_read_resolves():
    # blocks, driftbench, model and modelbench read the loop bench's parts as lb.NAME or loopbench.NAME
    for f in ("blocks", "driftbench", "model", "modelbench"):
        src = (ROOT / f"maaedgepredictclock/{f}.py").read_text()
        names = set(re.findall(r"(?<![\w.])(?:lb|loopbench)\.([A-Za-z_]\w*)\b(?!\.py)", src))
        missing = sorted(n for n in names if not hasattr(lb, n))
        assert not missing, f"{f}.py reads loopbench names that it does not hold: {missing}"


def test_window_errors_known_answer():
    # CLK_REF at 50 MHz and an oscillator 100 ppm above 900 MHz, sampled finely: every 16-cycle window reads +100 ppm
    f_ref, f_t = 50e6, 900e6
    t = np.arange(0, 20 * 20e-9, 5e-12)
    vdd = 1.8
    clk = vdd * (np.sin(2 * np.pi * f_ref * t - 0.3) > 0)
    ckv = vdd * (np.sin(2 * np.pi * f_t * (1 + 100e-6) * t) > 0)
    raw = {"time": t, "v(clk_ref)": clk.astype(float), "v(xpll.ckv)": ckv.astype(float)}
    w = loopanalysis.window_errors(raw, vdd, f_t)
    assert len(w) >= 2 and [k for k, _ in w] == list(range(len(w)))
    assert all(abs(e - 100.0) < 1.0 for _, e in w)


def test_loop_schedule_fits_the_cycle_budget_and_the_rows():
    from maaedgepredictclock import model
    # design review V33: at most 20 full-deck reference cycles a corner with the pilot (at most 2)
    s = lb.schedule("loop")
    assert loopplace.PILOT_CYCLES <= 2 and loopplace.PILOT_CYCLES + s["cycles"] <= 20
    # the lock figure from at least six cycles whose fine codes carry no stepped sample (latency 3: the step at
    # rise 4 reaches the code of the interval after rise 7)
    lat = int(model.rtl_params()["LOOP_LATENCY"])
    k1, k2 = s["step_at"]
    assert (k1, k2) == (4, 11) and s["window_end"] - s["window"] >= 6 and s["window_end"] <= k1 + lat
    # -0.05 UI at rise 4 and +0.05 UI back at rise 11 (design review V41), model_agreement read over rises 7 to 15
    assert s["step_ui"] == (-0.05, +0.05) and s["agree_from"] == k1 + lat == 7 and s["cycles"] - 1 == 15
    tv = 1 / 900e6
    r0 = loopplace.rises_for(dict(s, steps=[]), 0.0, tv)
    rs = loopplace.rises_for(s, 0.0, tv)
    d = (np.array(r0) - np.array(rs)) / tv
    # + = the reference advances (earlier): the first step retards it
    assert np.allclose(d, [0] * k1 + [-0.05] * (k2 - k1) + [0] * (s["cycles"] - k2))


# ------------------------------------------------------------------------------------------- Sigma-Delta phase
# design review V41, V42

def _sd_codes(otw16: int, n: int) -> list[int]:
    """A first-order Sigma-Delta from an empty accumulator: code = int part + carry of acc + frac."""
    out, acc = [], 0
    for _ in range(n):
        s = acc + (otw16 & 15)
        out.append((otw16 >> 4) + (s >> 4))
        acc = s & 15
    return out


def test_sigma_delta_phase_known_answer():
    k, T = 706e3, 20e-9
    otw = 120 + 9 / 16
    fine = _sd_codes(120 * 16 + 9, 17)
    assert fine[:4] == [120, 121, 120, 121]            # acc 9, 18 -> 2 carry, 11, 20 -> 4 carry
    ts = 1e-9 + T * np.arange(17)
    ow = np.full(17, otw)
    ph = loopanalysis.sigma_delta_phase(ts, ts, fine, ow, k)
    # at the start of interval 2: K T ((120 - 120.5625) + (121 - 120.5625)) = -0.125 K T = -1.765e-3 UI
    assert ph[0] == 0.0 and ph[1] == pytest.approx(-0.5625 * k * T, rel=1e-9)
    assert ph[2] == pytest.approx(-0.125 * k * T, rel=1e-9) and ph[2] == pytest.approx(-1.765e-3, rel=1e-6)
    # 16 intervals hold 9 carries: the phase is back at 0 at the 17th start; inside an interval it is linear
    assert abs(ph[16]) < 1e-15
    assert loopanalysis.sigma_delta_phase([ts[0] + 10e-9], ts, fine, ow, k)[0] == pytest.approx(-0.5625 * k * 10e-9)
    assert loopanalysis.sigma_delta_phase([ts[0] - 1e-9], ts, fine, ow, k)[0] == 0.0


def test_sigma_delta_phase_removed_from_edges_leaves_the_words_line():
    # a DCO at f0 + K (code - 120) over 16 code intervals of 20 ns: its edges, the Sigma-Delta's phase removed
    # (an edge advanced by x UI moved x periods later), lie on the line of the word's own frequency
    k, T, f0 = 706e3, 20e-9, 899.3e6
    otw = 120 + 9 / 16
    fine = np.array(_sd_codes(120 * 16 + 9, 16))
    ts = 1e-9 + T * np.arange(16)
    edges, t, ph = [], ts[0], 0.0
    for j, c in enumerate(fine):
        f = f0 + k * (c - 120)
        end = ts[0] + T * (j + 1)
        while True:
            nxt = t + (math.ceil(ph + 1e-12) - ph) / f
            if nxt > end:
                ph += (end - t) * f
                t = end
                break
            edges.append(nxt)
            ph = round(ph + (nxt - t) * f)
            t = nxt
    e = np.array(edges)
    f_w = f0 + k * (otw - 120)
    tv = 1 / f_w

    def resid(kk, sign=1.0):
        corr = e + sign * loopanalysis.sigma_delta_phase(e, ts, fine, np.full(16, otw), kk) * tv
        n = np.arange(e.size)
        return np.max(np.abs(corr - np.polyval(np.polyfit(n, corr, 1), n))) / tv

    assert resid(k) < 2e-4
    raw = np.max(np.abs(e - np.polyval(np.polyfit(np.arange(e.size), e, 1), np.arange(e.size)))) / tv
    assert raw > 3e-3                                   # the Sigma-Delta's own wander, before the correction
    assert resid(2 * k) > 2e-3 and resid(k / 2) > 1e-3  # a factor of 2 either way
    assert resid(k, -1.0) > 4e-3                        # the sign
    corr = e + loopanalysis.sigma_delta_phase(e, ts, fine, np.full(16, otw), k) * tv
    assert abs(loopanalysis.lsq_frequency(corr) / f_w - 1) < 2e-6


def test_sigma_delta_phase_refuses_garbled_or_missing_words():
    ts = 20e-9 * np.arange(8)
    fine = _sd_codes(120 * 16 + 9, 8)
    ow = np.full(8, 120 + 9 / 16)
    loopanalysis.sigma_delta_phase(ts, ts, fine, ow, 7e5)
    bad = list(fine)
    bad[5] += 2                                           # a misread bit of the code
    with pytest.raises(loopspice.BenchError, match="garbled"):
        loopanalysis.sigma_delta_phase(ts, ts, bad, ow, 7e5)
    ow2 = ow.copy()
    ow2[3] = 128.0                                        # a word still at its reset value
    with pytest.raises(loopspice.BenchError, match="garbled"):
        loopanalysis.sigma_delta_phase(ts, ts, fine, ow2, 7e5)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.sigma_delta_phase(ts, ts, fine, None, 7e5)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.sigma_delta_phase(ts, ts, fine[:7], ow, 7e5)
    ow3 = ow.copy()
    ow3[2] = np.nan
    with pytest.raises(loopspice.BenchError):
        loopanalysis.sigma_delta_phase(ts, ts, fine, ow3, 7e5)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.sigma_delta_phase(ts, ts, fine, ow + 0.01, 7e5)    # no multiple of 1/16
    with pytest.raises(loopspice.BenchError):
        loopanalysis.sigma_delta_phase(ts, ts, fine, ow, 0.0)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.sigma_delta_phase(ts, ts[::-1], fine, ow, 7e5)


def test_model_step_response_without_its_sigma_delta():
    from maaedgepredictclock import model
    regs = loopdeck.regs_for({"dtc": {"step": 19.76e-12}, "dco": {"kdco": 765.75e3, "fine_exact": 120.5625, "band": 0},
                        "rho": 1.495})
    p = loopanalysis.model_params(regs, 19.76e-12, 1.0935e-9, 706e3, 29.5e-12)
    s = lb.schedule("loop")
    r = model.step_response(p, list(zip(s["step_at"], s["step_ui"])), 16)
    # the model's own Sigma-Delta phase: K T (fine - otw) summed over the intervals before each rise
    e = r["fine"] - r["otw"]
    assert np.allclose(r["sd_ui"], np.concatenate([[0], np.cumsum(706e3 * 20e-9 * e)[:-1]]))
    # free of it, nothing moves before the first step reaches the DCO (rise 4 + latency 3), then the output
    # follows the -0.05 UI step; a loop that corrects nothing reads 35 to 41 % against it (design review V41)
    m = r["response_sd_free_ui"]
    assert np.all(m[:8] == 0) and -0.05 < m[14] < -0.02 and np.all(np.diff(m[7:15]) <= 0)
    dead = 100 * np.sqrt(np.mean(m[7:] ** 2)) / 0.05
    assert 35 <= dead <= 41


def test_code_figures_known_answer():
    f_t = 899.5e6
    k, f0 = 706e3, 899.1e6
    codes = np.array(_sd_codes(120 * 16 + 9, 15))
    prev = np.concatenate([[120], codes[:-1]])
    n = np.arange(15)
    freq = f0 + k * (codes - 120) + 5e-6 * f_t * n               # +5 ppm a cycle
    cf = loopanalysis.code_figures(freq, codes, prev, f_t)
    assert cf["kdco_deck"] == pytest.approx(k, rel=1e-6) and cf["trend_all_ppm"] == pytest.approx(5.0, rel=1e-6)
    assert cf["trends"] and all(v == pytest.approx(5.0, rel=1e-6) for v in cf["trends"].values())
    assert cf["code_trend_ppm"] == pytest.approx(5.0, rel=1e-6)
    assert sum(cf["groups"].values()) == 15
    # a cycle after a code change runs 200 ppm higher and drifts -4 ppm a cycle in that group alone: the groups by
    # the previous code keep it apart, and the largest |trend| is that group's
    codes = np.array(([120] * 3 + [121] * 3) * 3)              # three of each change, and runs of one code
    prev = np.concatenate([[120], codes[:-1]])
    n = np.arange(codes.size)
    kick = (codes != prev)
    freq2 = f0 + k * (codes - 120) + kick * (200e-6 * f_t - 4e-6 * f_t * n)
    cf2 = loopanalysis.code_figures(freq2, codes, prev, f_t)
    assert cf2["code_trend_ppm"] == pytest.approx(4.0, rel=1e-6)
    same = [v for (c, pv), v in cf2["trends"].items() if c == pv]
    assert same and all(abs(v) < 1e-6 for v in same)
    # one code only: no code step, the trend still read
    one = loopanalysis.code_figures(np.full(6, f0) + 1e-6 * f_t * np.arange(6), np.full(6, 120), np.full(6, 120), f_t)
    assert math.isnan(one["kdco_deck"]) and one["code_trend_ppm"] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.code_figures(freq[:3], codes[:3], prev[:3], f_t)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.code_figures(freq, codes[:-1], prev, f_t)


def test_interval_frequencies_known_answer():
    ts = 1e-9 + 20e-9 * np.arange(4)
    f = [900e6, 900.1e6, 899.9e6]
    e, t = [], ts[0] + 0.05e-9
    for j in range(3):
        while t < ts[j + 1]:
            e.append(t)
            t += 1 / f[j]
    got = loopanalysis.interval_frequencies(np.array(e), ts)
    assert got.size == 3 and np.allclose(got, f, rtol=1e-9)


# ------------------------------------------------------------------------------------------- placement and settling

def test_tdc_middle_from_samples_in_range_and_at_full_scale():
    tau = 23e-12
    s = lambda d, n: {"ckv": 1e-9 + d, "fref_dly": 1e-9, "n": n}
    # inside: delta + (4 - n) tau, averaged
    mid, src = loopplace.tdc_middle([s(330e-12, 5), s(290e-12, 4)], tau, 296e-12)
    assert src == "pilot" and mid == pytest.approx(((330e-12 - tau) + 290e-12) / 2)
    # at full scale (n = 8) a sample bounds the middle at delta - 4 tau: a prior beyond it moves onto the bound,
    # half the TDC window from the sample (design review V44); one inside it stays
    mid, src = loopplace.tdc_middle([s(380e-12, 8), s(400e-12, 8)], tau, 296e-12)
    assert mid == pytest.approx(380e-12 - 4 * tau) and "full-scale" in src
    mid, src = loopplace.tdc_middle([s(1022e-12, 8), s(1036e-12, 8)], tau, 296e-12)
    assert mid == 296e-12 and src == "prior"
    mid, src = loopplace.tdc_middle([s(150e-12, 0)], tau, 200e-12)
    assert mid == pytest.approx(150e-12 + 4 * tau) and "zero" in src
    # n = 8 at 137 ps and n = 0 at 161 ps (the snap's arming edge, runs/settle_open-tt.txt): no bound is used
    mid, src = loopplace.tdc_middle([s(137e-12, 8), s(161e-12, 0)], 29.5e-12, 384e-12)
    assert mid == 384e-12 and "contradict" in src


def test_settle_figures_known_answer():
    f_t = 900e6
    clk = 10e-9 + 20e-9 * np.arange(36)
    # the oscillator +30 ppm until rise 27, +10 ppm after
    e, t = [], 9e-9
    while t < clk[-1] + 5e-9:
        e.append(t)
        t += 1 / (f_t * (1 + (30e-6 if t < clk[27] else 10e-6)))
    phi = np.concatenate([np.full(28, 0.03), [0.01, -0.02, 0.0, 0.02, -0.01, 0.015, 0.0, -0.005]])
    step = 0.026
    got = loopanalysis.settle_figures(np.array(e), clk, phi, step, f_t)
    assert got["settle_window_a_ppm"] == pytest.approx(30.0, abs=0.5)
    assert got["settle_window_b_ppm"] == pytest.approx(10.0, abs=0.5)
    assert got["settle_windows_ppm"] == pytest.approx(20.0, abs=1.0)
    assert got["end_phase_tdc_steps"] == pytest.approx(0.02 / step)
    assert got["end_phase_mean_tdc_steps"] == pytest.approx(np.mean(phi[-8:]) / step)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.settle_figures(np.array(e), clk[:10], phi, step, f_t)
    with pytest.raises(loopspice.BenchError):
        loopanalysis.settle_figures(np.array(e), clk, phi, 0.0, f_t)


def test_settle_starts_on_the_side_of_the_standing_error():
    s = lb.schedule("settle")
    assert s.get("pilot") is False and s["phase0"] is None
    # a preset fast (+300 ppm) makes the phase lead (phi falls): the start is a negative phi, and the other way
    assert loopplace.settle_phase0(s, +300.0) == -0.05 and loopplace.settle_phase0(s, -300.0) == +0.05
    with pytest.raises(loopspice.BenchError):
        loopplace.settle_phase0(s, 0.0)


def test_beh_phase_known_answer():
    f_of = lambda c: 899e6 + 700e3 * (c - 120)
    # code 120 from the first rise at 60 ps, code 121 from 41 ns: 30 ns later the phase has 700 kHz x 30 ns more
    t0 = 60e-12
    assert loopplace.beh_phase(t0 + 10e-9, t0, f_of, [120, 120, 121], [0, 21e-9, 41e-9]) == pytest.approx(8.99)
    got = loopplace.beh_phase(71e-9, t0, f_of, [120, 120, 121], [0, 21e-9, 41e-9])
    assert got == pytest.approx((71e-9 - t0) * 899e6 + 700e3 * 30e-9)


# ------------------------------------------------------------------------------------------- bias and DCO start

def test_bias_figures_known_answer():
    clk = 6e-9 + 20e-9 * np.arange(8)
    t = np.linspace(0, 170e-9, 17001)
    raw = {"time": t, "v(xpll.vbn)": 0.45 + 10e-6 * t / 20e-9, "v(xpll.vbp)": np.full_like(t, 1.2)}
    got = loopanalysis.bias_figures(raw, clk)
    assert got["vbn_drift_uv_per_cycle"] == pytest.approx(10.0, rel=1e-3) and got["vbp_drift_uv_per_cycle"] == pytest.approx(0.0, abs=1e-9)
    assert got["vbp_v"] == pytest.approx(1.2)
    assert "v(xpll.vbn)" in loopdeck.SAVE and "v(xpll.vbp)" in loopdeck.SAVE
    del raw["v(xpll.vbp)"]
    with pytest.raises(KeyError):
        loopanalysis.bias_figures(raw, clk)


def test_bias_ports_are_checked_by_name(tmp_path):
    env = fake_env(tmp_path)
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n.subckt bias EN BYP VBN VBP\n+ VDD VSS\n.ends\n")
    assert "xbias ENb 0 VBN VBP VDD 0 bias" in loopcal.dco_cal_top(env)      # BYP low: the test mode's value
    for bad in (".subckt bias EN VBN VBP VDD VSS", ".subckt bias EN VBN BYP VBP VDD VSS", ".subckt bias EN BYP VBN VBP VSS"):
        net.write_text(f"* cells\n{bad}\n.ends\n")
        with pytest.raises(loopspice.BenchError, match="EN BYP VBN VBP VDD VSS wanted"):
            loopcal.dco_cal_top(env)
    net.write_text("* cells\n.subckt biass EN BYP VBN VBP VDD VSS\n.ends\n")
    with pytest.raises(loopspice.BenchError, match="no subcircuit bias"):
        loopcal.dco_cal_top(env)



def test_loop_top_holds_byp_low_into_pll_analog():
    top = loopdeck.LOOP_TOP.format(vdd=1.8, refsrc="", t_rst=1e-9, t_rst2=1.2e-9, top="pll_analog")
    assert "xpll REFIN EN BYP C0" in top and "vbyp BYP 0 0" in top
    ports = loopcal.subckt_ports((loopspice.ROOT / "spice/pll_analog.spice").read_text(), "pll_analog")
    assert ports[:3] == ["REFIN", "EN", "BYP"] and len(ports) == 46



def test_snapshot_leaves_out_the_dacs_code_nodes():
    # the fine DAC's unit drains and bit inverters follow the code, which differs between the decks
    for node in ("xdco.xdac.d0", "xdco.xdac.d7", "xdco.xdac.fb0", "xdco.xdac.fb7"):
        assert loopcal.SNAPSHOT_SKIP.match(node), node
    for node in ("xdco.xdac.vbd", "xdco.xdac.vdmp", "xdco.xbank.vmid", "xdco.vsn", "xdco.xdac.fbx", "xdco.xring.d0"):
        assert not loopcal.SNAPSHOT_SKIP.match(node), node


def test_dac_code_nodes_start_at_their_own_bits_level(monkeypatch):
    # a snapshot at code 0b00001011 (units 0, 1, 3 on): on drains 0.4227 V, off drains 0.4319 V, each bit inverter
    # at the rail of its bit (low when on)
    code = 0b00001011
    vals = {}
    for k in range(8):
        on = (code >> k) & 1
        vals[f"xdco.xdac.d{k}"] = 0.4227 + 0.0001 * k if on else 0.4319
        vals[f"xdco.xdac.fb{k}"] = 0.0 if on else 1.8
    lv = loopcal.dac_levels(vals, code)
    assert lv[("d", 0)] == {1: 0.4227, 0: 0.4319}
    assert abs(lv[("d", 2)][1] - np.mean([0.4227, 0.4228, 0.4230])) < 1e-9 and lv[("d", 2)][0] == 0.4319
    monkeypatch.setattr(loopcal, "SNAP_DAC", lv)
    # a deck at code 0b00000110 (units 1 and 2 on): unit 1 keeps its own on level, unit 2 takes the on units' mean,
    # unit 0 and 3 the off level; the inverters follow their bits
    got = loopcal.dac_values(0b00000110)
    assert got["xdco.xdac.d1"] == 0.4228 and got["xdco.xdac.d0"] == 0.4319 and got["xdco.xdac.d3"] == 0.4319
    assert abs(got["xdco.xdac.d2"] - np.mean([0.4227, 0.4228, 0.4230])) < 1e-9
    assert got["xdco.xdac.fb2"] == 0.0 and got["xdco.xdac.fb0"] == 1.8
    # the bits swapped (a deck read as the snapshot's code): unit 2 would be off
    assert loopcal.dac_values(0b00001011)["xdco.xdac.d2"] == 0.4319
    # and a DCO case carries them as parameters
    c = loopcal.dco_case(0, 0b00000110, "x")
    assert c["params"]["pdac_d2"] == got["xdco.xdac.d2"] and c["params"]["pdac_fb0"] == 1.8


def test_settle_drift_known_answer():
    # 100 ns of CKV near 900 MHz rising 5 ppm a 20 ns cycle: the drift reads +5 ppm a cycle, a falling one -5
    for d in (+5.0, -5.0):
        t, e, f0 = 0.0, [], 900e6
        while t < 100e-9:
            e.append(t)
            t += 1.0 / (f0 * (1 + d * 1e-6 * t / 20e-9))
        f, got = loopcal.settle_drift(np.array(e))
        assert abs(got - d) < 0.2 and abs(f / f0 - 1) < 2e-5
    with pytest.raises(loopspice.BenchError):
        loopcal.settle_drift(np.arange(10) * 1.1e-9)


def test_start_hold_lets_go_over_its_fade(tmp_path):
    # an RC node held at 0.7 V at the operating point by start_hold, let go over START_FADE: it starts at 0.7 V and
    # decays with the RC's own 1 ns after the fade (no `.ic`, no jump at t = 0)
    deck = ("* start_hold\nv1 in 0 0\nr1 in x 1k\nc1 x 0 1p\n" + loopcal.start_hold({"x": 0.7})
            + ".options method=trap\n.control\nset num_threads=1\ntran 1p 5n\n"
            "meas tran v0 find v(x) at=1p\nmeas tran v1 find v(x) at=1.05n\nmeas tran v3 find v(x) at=3.05n\n"
            "echo \"cal_v0 = $&v0\"\necho \"cal_v1 = $&v1\"\necho \"cal_v3 = $&v3\"\n.endc\n.end\n")
    env = {"dir": tmp_path}
    v = loopcal.run_control(env, deck, "start_hold")
    assert abs(v["v0"] - 0.7) < 1e-3
    tau = 1e-9
    assert abs(v["v1"] - 0.7 * np.exp(-(1.05e-9 - loopcal.START_FADE) / tau)) < 0.02
    assert abs(v["v3"] - 0.7 * np.exp(-(3.05e-9 - loopcal.START_FADE) / tau)) < 0.01


def test_hold_at_op_holds_the_operating_point_and_lets_go(tmp_path):
    # a node driven to 1 V through 1 kOhm onto 1 pF, its snapshot 0.3 V: held there at the operating point (as .ic
    # holds it) and free for t > 0, so it rises toward 1 V with the RC's 1 ns time constant
    deck = ("* hold_at_op known answer\nv1 a 0 1\nr1 a n 1k\nc1 n 0 1p\n" + loopcal.hold_at_op({"n": 0.3}, "")
            + ".control\nset num_threads=1\ntran 10p 5n 0 10p\n"
            + "print v(n)[0]\nmeas tran v1ns find v(n) at=1n\nmeas tran v5ns find v(n) at=5n\n.endc\n.end\n")
    (tmp_path / "h.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "h.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    v0 = float(re.search(r"v\(n\)\[0\]\s*=\s*(\S+)", out).group(1))
    v1 = float(re.search(r"v1ns\s*=\s*(\S+)", out).group(1))
    v5 = float(re.search(r"v5ns\s*=\s*(\S+)", out).group(1))
    assert abs(v0 - 0.3) < 1e-5
    assert abs(v1 - (1 - 0.7 * np.exp(-1.0))) < 5e-3 and abs(v5 - (1 - 0.7 * np.exp(-5.0))) < 5e-3


