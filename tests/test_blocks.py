# ==============================================================================================================
# test_blocks: known-answer tests of the block measurements' reductions (maaedgepredictclock/blocks.py)
# ==============================================================================================================
import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from maaedgepredictclock import blocks as B


# ---- ISF and phase noise ----

def test_fourier_fit_recovers_a_known_isf():
    x = (np.arange(24) + 0.5) / 24
    g = 0.3 + 1.2 * np.cos(2 * np.pi * x) - 0.4 * np.sin(2 * np.pi * 2 * x)
    c = B.fourier_fit(x, g)
    assert c[0] == pytest.approx(0.3, abs=1e-12)
    assert c[1] == pytest.approx(1.2, abs=1e-12)
    assert c[4] == pytest.approx(-0.4, abs=1e-12)
    rms, dc = B.fourier_rms_dc(c)
    assert rms == pytest.approx(math.sqrt(0.3 ** 2 + (1.2 ** 2 + 0.4 ** 2) / 2), rel=1e-12)
    assert dc == pytest.approx(0.3)
    assert np.allclose(B.fourier_eval(c, x), g)


def test_ring_phase_noise_of_a_sinusoidal_isf():
    """S_phi = n Gamma_rms^2 S_w / (q^2 w^2) (thermal), n Gamma_dc^2 S_fl / (q^2 w^2) (flicker)."""
    f = B.NOISE_F
    m = 12
    x = (np.arange(m) + 0.5) / m
    q = 2e-13
    gam = 0.2 + 0.8 * np.cos(2 * np.pi * x)
    g = gam / q                                              # rad/C
    s_w = 4e-23                                              # A^2/Hz
    s_fl = 4e-23 * 1e6 / f                                   # corner 1 MHz
    s = np.tile(s_w + s_fl, (m, 1))
    # the white level is the mean above 50 MHz, where s_fl is not 0: take it as the model does
    w_meas = np.mean((s_w + s_fl)[f >= 50e6])
    r = B.ring_phase_noise(f, g, s)
    w2 = (2 * np.pi * f) ** 2
    assert np.allclose(r["thermal"], 3 * (0.2 ** 2 + 0.8 ** 2 / 2) * w_meas / q ** 2 / w2, rtol=1e-9)
    fl = np.clip(s_w + s_fl - w_meas, 0, None)
    assert np.allclose(r["flicker"], 3 * 0.2 ** 2 * fl / q ** 2 / w2, rtol=1e-9)
    # a factor of 2 in the ISF is a factor of 4 in S_phi
    r2 = B.ring_phase_noise(f, 2 * g, s)
    assert np.allclose(r2["total"], 4 * r["total"])


def test_ring_phase_noise_rejects_a_wrong_shape():
    with pytest.raises(B.BlockError):
        B.ring_phase_noise(B.NOISE_F, np.ones(12), np.ones((11, B.NOISE_F.size)))


def test_l_dbc_is_half_of_s_phi():
    f = B.NOISE_F
    s = 2e-10 * (1e6 / f) ** 2
    assert B.l_dbc(f, s) == pytest.approx(-100.0, abs=1e-9)
    with pytest.raises(B.BlockError):
        B.l_dbc(f, -s)


def test_isf_samples_from_known_phase_steps():
    """Two clipped sine waves, the second advanced at each kick by Gamma(x) dq / q: the samples give back Gamma/q
    with its sign (an earlier edge is a phase advance) and the node's capacitance from the kick's voltage step."""
    f0 = 1e9
    per = 1 / f0
    dq, q = 2e-15, 3e-13
    t = np.arange(0, 80 * per, per / 2000)
    kicks = B.kick_times(5 * per, per)
    gam = lambda x: 0.5 * np.sin(2 * np.pi * x) + 0.1
    phi = np.zeros_like(t)
    for tk in kicks:
        x = (tk / per) % 1.0
        phi = phi + np.where(t >= tk, gam(x) * dq / q, 0.0)
    c_node = 1e-13
    step = np.zeros_like(t)
    for tk in kicks:
        step += np.where((t >= tk + B.KICK_W / 4) & (t < tk + B.KICK_W * 2), dq / c_node, 0.0)
    # a ring node's shape: a clipped sine, flat at its rails for a third of the cycle
    v_ref = 0.9 + 0.9 * np.clip(2 * np.sin(2 * np.pi * f0 * t), -1, 1)
    v_kick = 0.9 + 0.9 * np.clip(2 * np.sin(2 * np.pi * f0 * t + phi), -1, 1) + step
    s = B.isf_samples(t, v_ref, t, v_kick, kicks, dq)
    # the phase of a kick from the rise of the sine (at x = 0 of its cycle)
    assert np.allclose(s["g"], gam(s["x"]) / q, rtol=2e-3, atol=2e-3 * 0.5 / q)
    assert s["c_node"] == pytest.approx(c_node, rel=1e-6)
    assert s["swing"] == pytest.approx(1.8, rel=1e-3)
    # swapped runs give the opposite sign
    s2 = B.isf_samples(t, v_kick - step, t, v_ref + step, kicks, dq)
    assert np.allclose(s2["g"], -s["g"], rtol=1e-2, atol=1e-3 / q)


def test_isf_samples_fail_when_the_runs_do_not_pair():
    t = np.linspace(0, 40e-9, 40001)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(B.BlockError):
        B.isf_samples(t, v, t, np.sin(2 * np.pi * 1.5e9 * t), B.kick_times(2e-9, 1e-9)[:8], 1e-15)


# ---- TDC ----

def test_tdc_step_from_known_crossings():
    t = 100e-12 + 30e-12 * np.arange(8)
    assert B.tdc_step(t) == pytest.approx(30e-12, rel=1e-12)
    t2 = t + np.array([0, 1, -1, 0, 1, -1, 0, 0]) * 1e-12
    assert B.tdc_step(t2) == pytest.approx(np.polyfit(np.arange(8), t2, 1)[0])
    with pytest.raises(B.BlockError):
        B.tdc_step(t[::-1])                                  # a swapped order: not advancing
    with pytest.raises(B.BlockError):
        B.tdc_step(np.array([1e-12, np.nan, 3e-12, 4e-12]))
    with pytest.raises(B.BlockError):
        B.tdc_step(t[:2])


# ---- DTC reconstruction ----

def _line(j):
    return 100e-12 * j + 2e-12 * (j % 3)                     # an uneven line


def test_dtc_reconstruct_known_transfer():
    taps = {j: _line(j) for j in range(64)}
    off = {0: 300e-12, 1: 304e-12}
    w = [0, 0.24, 0.5, 0.77]

    def true(c):
        j, k = divmod(c, 4)
        d0 = taps[j] + off[j % 2]
        d1 = taps[j + 1] + off[(j + 1) % 2]
        return d0 + w[k] * (d1 - d0)
    full = {c: true(c) for c in range(8, 13)}
    codes = list(range(0, 100))
    assert np.allclose(B.dtc_reconstruct(taps, full, codes), [true(c) for c in codes], atol=1e-18)
    # the odd tree's offset matters: without it the transfer is off at odd taps
    same = {c: true(c) for c in range(8, 13)}
    same[12] -= 4e-12
    assert not np.allclose(B.dtc_reconstruct(taps, same, [13]), [true(13)], atol=1e-13)


def test_dtc_reconstruct_needs_both_trees_and_a_full_tap():
    taps = {j: _line(j) for j in range(64)}
    with pytest.raises(B.BlockError):
        B.dtc_reconstruct(taps, {c: 300e-12 + 25e-12 * c for c in range(8, 12)}, [0, 1, 2])  # no code 12
    with pytest.raises(B.BlockError):
        B.dtc_reconstruct(taps, {8: 500e-12, 12: 600e-12}, [0, 1])                        # no fine codes
    full = {c: 300e-12 + 25e-12 * c for c in range(8, 13)}
    with pytest.raises(B.BlockError):
        B.dtc_reconstruct({j: taps[j] for j in range(10)}, full, [40])   # code 40 needs taps 10 and 11


# ---- noise files and the reference path ----

def _write(path, rows):
    path.write_text("".join(" ".join(f"{x:.8e}" for x in r) + "\n" for r in rows))


def test_read_wrdata_good_and_bad(tmp_path):
    f = B.NOISE_F
    p = tmp_path / "n.txt"
    _write(p, [(x, 3e-12) for x in f])
    assert np.allclose(B.read_wrdata(p), 9e-24)
    with pytest.raises(B.BlockError):
        B.read_wrdata(tmp_path / "missing.txt")
    p.write_text(p.read_text().replace("3.00000000e-12", "3.0e-1x", 1))
    with pytest.raises(B.BlockError):
        B.read_wrdata(p)
    _write(p, [(x, 3e-12) for x in f[:-1]])
    with pytest.raises(B.BlockError):
        B.read_wrdata(p)
    _write(p, [(x, -3e-12 if i == 5 else 3e-12) for i, x in enumerate(f)])
    with pytest.raises(B.BlockError):
        B.read_wrdata(p)                                     # negative noise (the kit's 5 V switch trap)
    p.write_text(p.read_text().replace("-3.00000000e-12", "nan"))
    with pytest.raises(B.BlockError):
        B.read_wrdata(p)
    _write(p, [(x * 1.1, 3e-12) for x in f])
    with pytest.raises(B.BlockError):
        B.read_wrdata(p)                                     # another grid


def test_edge_jitter_white_and_flicker():
    f = B.NOISE_F
    vdd, slew, i_c, w = 1.8, 1e10, 2e-4, 1e-22
    t_d = 0.9 / slew
    s = B.edge_jitter(f, np.full(f.size, w), i_c, slew, vdd)
    assert np.allclose(s, w * t_d / (2 * i_c ** 2) / (B.F_REF / 2))
    fl = w * 1e8 / f
    s2 = B.edge_jitter(f, w + fl, i_c, slew, vdd)
    white = np.mean((w + fl)[f >= 50e6])
    assert s2[0] == pytest.approx((t_d / i_c) ** 2 * (w + fl[0] - white) + white * t_d / (2 * i_c ** 2)
                                  / (B.F_REF / 2), rel=1e-9)
    with pytest.raises(B.BlockError):
        B.edge_jitter(f, np.full(f.size, w), 0.0, slew, vdd)


def test_jitter_to_phase_is_times_omega_squared():
    assert B.jitter_to_phase(B.NOISE_F, np.full(B.NOISE_F.size, 1e-30), 900e6)[0] == \
        pytest.approx((2 * np.pi * 900e6) ** 2 * 1e-30)


def test_noise_is_written_at_the_ring_frequency():
    # V31: the ring ran at 889.88 MHz at tt; blocks.json's f_osc_hz is that frequency, not 900 MHz, and the
    # reference path's time jitter is turned into phase at it too (so the model scales every spectrum alike)
    nf = B.NOISE_F.size
    res = {"f_osc_meas": 889.88e6, "ring": {"total": np.full(nf, 2e-10)}, "bias": np.full(nf, 3e-12),
           "starve": np.full(nf, 4e-12), "dac": np.full(nf, 5e-11), "ref": {"s_t": np.full(nf, 1e-30)}}
    n = B.noise_at_ring(res)
    assert n["f_osc_hz"] == 889.88e6
    assert n["ref_side"]["ref_buf_dtc"][0] == pytest.approx((2 * np.pi * 889.88e6) ** 2 * 1e-30, rel=1e-12)
    assert list(n["dco_side"]) == list(B.DCO_PATHS) == ["ring_inv", "starve", "dac", "bias"]
    assert n["dco_side"]["ring_inv"] == [2e-10] * nf and n["dco_side"]["bias"] == [3e-12] * nf
    assert n["dco_side"]["starve"] == [4e-12] * nf and n["dco_side"]["dac"] == [5e-11] * nf
    d = _good()
    d["noise"].update(n)
    B.check_blocks(d)
    for bad in (float("nan"), 0.0, -889.88e6):
        with pytest.raises(B.BlockError):
            B.noise_at_ring({**res, "f_osc_meas": bad})


# ---- band choice and the file's schema ----

def _rows(pairs):
    return [{"band": b, "f32_hz": lo, "f224_hz": hi} for b, (lo, hi) in enumerate(pairs)]


def test_band_for_picks_the_middle_in_both_orders():
    a = (850e6, 910e6)     # 900 near its top
    b = (880e6, 940e6)     # 900 nearer its middle
    band, fine = B.band_for(_rows([a, b]), 900e6)
    assert band == 1 and fine == pytest.approx(32 + 20 / 60 * 192)
    band, _ = B.band_for(_rows([b, a]), 900e6)
    assert band == 0
    with pytest.raises(B.BlockError):
        B.band_for(_rows([(700e6, 800e6)]), 900e6)


def _good():
    nf = len(B.NOISE_F)
    return {"corner": "tt", "vdd": 1.8, "temp": 27.0, "run": "test",
            "dco": {"bands": [{"band": b, "f32_hz": 5e8, "f224_hz": 5.5e8} for b in range(32)]},
            "dtc": {"codes": [0, 1, 2], "delay_s": [1e-9, 1.02e-9, 1.04e-9]},
            "tdc": {"step_s": 3e-11, "stages": 8},
            "noise": {"f_hz": list(B.NOISE_F), "f_osc_hz": 9e8,
                      "dco_side": {"ring_inv": [1e-10] * nf, "starve": [1e-11] * nf, "dac": [1e-11] * nf,
                                   "bias": [1e-11] * nf},
                      "ref_side": {"ref_buf_dtc": [1e-12] * nf},
                      "isf_rms": 0.5, "isf_dc": 0.1, "qmax_c": 2e-13, "l1m_dbc_hz": -95.0, "method": "m"}}


def test_check_blocks_accepts_a_good_file_and_rejects_faults():
    B.check_blocks(_good())
    bad = []
    d = _good(); del d["tdc"]; bad.append(d)
    d = _good(); d["noise"]["dco_side"]["ring_inv"][3] = float("nan"); bad.append(d)
    d = _good(); del d["noise"]["dco_side"]["dac"]; bad.append(d)
    d = _good(); d["noise"]["dco_side"]["starve"][5] = 0.0; bad.append(d)
    d = _good(); d["noise"]["dco_side"]["ring"] = d["noise"]["dco_side"].pop("ring_inv"); bad.append(d)
    d = _good(); d["noise"]["ref_side"]["ref_buf_dtc"].pop(); bad.append(d)
    d = _good(); d["dtc"]["delay_s"].pop(); bad.append(d)
    d = _good(); d["dco"]["bands"].pop(); bad.append(d)
    d = _good(); d["noise"]["dco_side"]["bias"][0] = -1e-11; bad.append(d)
    d = _good(); del d["noise"]["l1m_dbc_hz"]; bad.append(d)
    d = _good(); d["noise"]["f_osc_hz"] = 0.0; bad.append(d)
    for d in bad:
        with pytest.raises((B.BlockError, KeyError)):
            B.check_blocks(copy.deepcopy(d))


# ---- the reference path's .noise deck ----

def test_ref_noise_is_one_deck_each_parity_at_one_operating_point(tmp_path, monkeypatch):
    # every stage once, parity 0 then 1 in the path's order; each parity's holds and op before its stages' .noise;
    # the deck goes straight to gmin stepping (noopiter), its only option
    decks = {}

    def run(env_, deck, name):
        decks[name] = deck
        return "".join(f"cal_{s} = 1e-4\n" for s, _, _, _ in B.REF_STAGES)
    monkeypatch.setattr(B, "_run_plain", run)
    monkeypatch.setattr(B.lb, "includes", lambda *a, **k: "")
    monkeypatch.setattr(B, "read_wrdata", lambda path, f_grid=B.NOISE_F: np.ones_like(f_grid))
    (tmp_path / "cells.spice").write_text("* the DTC's leaf schematics\n.subckt dtc_line A\n.ends\n")
    env = {"vdd": 1.8, "SIGNOFF_CORNER": "tt", "dir": tmp_path, "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    out = B.ref_noise(env, {s: {"vin": 0.1 * (i + 1)} for i, (s, _, _, _) in enumerate(B.REF_STAGES)})
    assert list(decks) == ["blk_refnoise"] and sorted(out) == sorted(s for s, _, _, _ in B.REF_STAGES)
    deck = decks["blk_refnoise"]
    assert re.findall(r"(?m)^\.options.*$", deck) == [B.REF_OPTIONS] == [".options noopiter"]
    ctl = deck[deck.index(".control"):].splitlines()
    ops = [i for i, ln in enumerate(ctl) if ln == "op"]
    outs = [B._nid(o) for _, _, o, _ in B.REF_STAGES]
    noises = [ln.split()[1][5:-1] for ln in ctl if ln.startswith("noise ")]
    order = [o for par in (0, 1) for i, o in enumerate(outs) if i % 2 == par]
    assert len(ops) == 2 and noises == order
    first = [i for i, ln in enumerate(ctl) if ln.startswith("noise ")]
    assert ops[0] < first[0] and first[5] < ops[1] < first[6]
    # the second parity holds its own stages' inputs at their edge's voltage (stage 2, ref2: 0.2 V) and outputs
    # at VDD/2, and lets the first parity's go
    second = ctl[ops[0]:ops[1]]
    assert "alter vh_xref_n1 dc = 0.200000" in second and "alter vh_xref_a dc = 0.900000" in second
    assert "alter rh_xref_n1 = 0.001" in second and "alter rh_xdtc_t1 = 1e+12" in second
    assert "alter rh_xdtc_t1 = 0.001" in ctl[:ops[0]]


# ---- the bias line's noise deck: linear stand-ins for the kit resistors with a noiseless body ----

SCH = B.lb.ROOT / "build" / "sch"
LINEAR_BODY = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_generic_nd")   # kit types whose body the kit
# models as a plain (noisy) resistor (res_generic_nd: an ngspice resistor of model rndiff between two junction diodes)


def _leaf_netlist() -> str:
    files = sorted(SCH.glob("*.spice"))
    if not files:
        pytest.fail(f"no leaf netlists in {SCH}: run `make netlists` first")
    return "\n".join(p.read_text() for p in files)


def test_every_kit_resistor_type_is_known_noisy_or_stood_in():
    types = set(re.findall(r"(?i)\b(sky130_fd_pr__res_\w+)", _leaf_netlist()))
    assert types
    for t in types:
        assert B.NOISELESS_RES.search(f"xr a b c {t} l=1") or t.startswith(LINEAR_BODY), t


def _bias_noise_decks(tmp_path, monkeypatch, vbn_lin=0.512345):
    net = tmp_path / "cells.spice"
    net.write_text(_leaf_netlist())
    env = {"vdd": 1.8, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(net), "dir": tmp_path}
    decks = {}

    def run(env_, deck, name):
        decks[name] = deck
        if name == "blk_biasres":
            return "cal_vbn = 0.512345\ncal_vbp = 1.123456\ncal_r_xrn = 618000\ncal_r_xrp = 621000\n"
        return f"cal_vbn = {vbn_lin}\ncal_vbp = 1.123456\n"
    monkeypatch.setattr(B, "_run_plain", run)
    monkeypatch.setattr(B, "read_wrdata", lambda path, f_grid=B.NOISE_F: np.ones_like(f_grid))
    out = B.bias_noise(env, 2, 128, 1e8, -1e8, (0.9, 0.9, 0.9, 0.45, 1.7))
    return decks, out, env


def test_bias_noise_deck_carries_linear_standins(tmp_path, monkeypatch):
    # on the leaf cells as built (the committed bias cell or the one with BYP: the instance follows its ports)
    decks, (s_f, info), env = _bias_noise_decks(tmp_path, monkeypatch)
    line = B.bias_line(env)
    assert line in ("xbias ENb VBN VBP VDD 0 bias", "xbias ENb 0 VBN VBP VDD 0 bias")
    kit = [m.group(1).lower() for m in B.NOISELESS_RES.finditer(B.subckt_text(_leaf_netlist(), "bias"))]
    assert kit == ["xrn", "xrp"]
    # the measuring deck holds a copy of each at its instance's nodes and reads its resistance
    for r in kit:
        assert re.search(rf"(?m)^xq_{r} \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po", decks["blk_biasres"])
        assert f"cal_r_{r} =" in decks["blk_biasres"]
    # the noise deck instantiates the copy of the bias cell with a linear resistor for each, of the measured value
    noise = decks["blk_biasnoise"]
    assert re.search(rf"(?m)^{re.escape(line)}_rlin$", noise)
    assert not re.search(r"(?m)^xbias .* bias$", noise)
    sub = B.subckt_text(noise, "bias_rlin")
    assert not B.NOISELESS_RES.search(sub)
    assert re.search(r"(?m)^rrn_lin VBN vbnu 6\.180000e\+05\b", sub)
    assert re.search(r"(?m)^rrp_lin VBP vbpu 6\.210000e\+05\b", sub)
    assert "noise v(fo) vnin" in noise
    assert "vhsn xdco.vsn 0 dc 0.450000" in noise and "vhdp xdco.xring.vdp 0 dc 1.700000" in noise
    assert info["ohms"] == {"xrn": 618000.0, "xrp": 621000.0}
    assert np.all(s_f == 1)


def test_bias_noise_fails_without_standins_or_when_dc_moves(tmp_path, monkeypatch):
    sub = B.subckt_text(_leaf_netlist(), "bias")
    ports = B.subckt_ports(sub)
    res = B.noiseless_resistors(sub, "xbias", B.lb.BIAS_LINE.split()[1:-1])
    assert len(ports) == len(B.lb.BIAS_LINE.split()) - 2
    with pytest.raises(B.BlockError):
        B.linear_standins(sub, res[:1], {"xrn": 6e5}, "bias_rlin")
    with pytest.raises(B.BlockError):
        _bias_noise_decks(tmp_path, monkeypatch, vbn_lin=0.512345 * (1 + 2e-4))


# ---- one ngspice run at a time; the cells' ports by name ----

# A stand-in for ngspice on PATH: it notes in $FAKE_NGSPICE_REC whether another ran while it did (a lock folder
# made at its start, removed at its end), echoes 0.5 for each cal_ value that the deck echoes, and takes 0.3 s.
FAKE_NGSPICE = """#!{py}
import os, re, sys, time
rec = os.environ["FAKE_NGSPICE_REC"]
try:
    os.mkdir(rec + ".running")
    alone = True
except FileExistsError:
    alone = False
deck = open(sys.argv[-1]).read()
with open(rec, "a") as f:
    f.write(("alone " if alone else "overlap ") + sys.argv[-1] + "\\n")
for name in re.findall(r'echo "cal_(\\w+) = ', deck):
    print(f"cal_{{name}} = 0.5")
time.sleep(0.3)
if alone:
    os.rmdir(rec + ".running")
"""


def _fake_ngspice(tmp_path, monkeypatch) -> Path:
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE_NGSPICE.format(py=sys.executable))
    exe.chmod(0o755)
    rec = tmp_path / "ngspice_runs.txt"
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_NGSPICE_REC", str(rec))
    return rec


def test_one_ngspice_at_a_time(tmp_path, monkeypatch):
    # the bench runs each deck after the one before it: no threads, no process left running (design review V21)
    assert B.NGSPICE_AT_ONCE == 1
    src = (B.lb.ROOT / "maaedgepredictclock" / "blocks.py").read_text()
    for bad in ("import threading", "Thread(", "concurrent.futures", "Popen(", "multiprocessing",
                "lb.run_ngspice_side_by_side(", "lb.kick_setup("):
        assert bad not in src, bad
    rec = _fake_ngspice(tmp_path, monkeypatch)
    # the stand-in tells two ngspice at once from one after the other (a known answer for the check below)
    deck = tmp_path / "two.sp"
    deck.write_text('echo "cal_x = 1"\n')
    ps = [subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.DEVNULL) for _ in range(2)]
    assert [q.wait() for q in ps] == [0, 0]
    assert sorted(ln.split()[0] for ln in rec.read_text().splitlines()) == ["alone", "overlap"]
    rec.unlink()
    # the reference path's .noise deck (three decks side by side before), the ring's start pilots and the bias
    # point: each starts only when the one before has ended
    env = _env_with(tmp_path, BIAS_NEW.format(body=RES_ONE))
    monkeypatch.setattr(B.lb, "includes", lambda *a, **k: "")
    monkeypatch.setattr(B, "read_wrdata", lambda path, f_grid=B.NOISE_F: np.ones_like(f_grid))
    monkeypatch.setattr(B, "RING_IC", "")                  # restored after the test
    pts = {s: {"vin": 0.9} for s, _, _, _ in B.REF_STAGES}
    out = B.ref_noise(env, pts)
    assert sorted(out) == sorted(s for s, _, _, _ in B.REF_STAGES) and out["ref1"]["i_c"] == 0.5
    B.ring_start(env, 3, 100)
    assert B.bias_point(env, 3, 100) == (0.5, 0.5)
    runs = rec.read_text().splitlines()
    assert all(ln.startswith("alone ") for ln in runs), runs
    assert [ln.split()[1] for ln in runs] == ["blk_refnoise.sp", "blk_ringstart0.sp", "blk_ringstart1.sp",
                                              "blk_biasop.sp"]


BIAS_NEW = ".subckt bias EN BYP VBN VBP VDD VSS\n{body}.ends\n"
RES_ONE = ("XRN VBN vbnu VSS sky130_fd_pr__res_xhigh_po_0p35 L=84 mult=1 m=1\n"
           "XRP VBP vbpu VSS sky130_fd_pr__res_xhigh_po_0p35 L=84 mult=1 m=1\n")
# RN as two in series, RP as two in parallel (bus names), one with its parameters on a + line
RES_MANY = ("XRN1 VBN rnm VSS sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1\n"
            "XRN2 rnm vbnu VSS sky130_fd_pr__res_xhigh_po_0p35\n+ L=100 mult=1 m=1\n"
            "XRP[1] VBP vbpu VSS sky130_fd_pr__res_xhigh_po_0p35 L=150 mult=1 m=1\n"
            "XRP[0] VBP vbpu VSS sky130_fd_pr__res_xhigh_po_0p35 L=150 mult=1 m=1\n"
            "XSW1 VBN BYP vbnu VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1\n")


def _env_with(tmp_path, bias: str) -> dict:
    """The leaf netlists with the bias cell replaced by ``bias``."""
    net = re.sub(r"(?ims)^\.subckt\s+bias\s.*?^\.ends\b[^\n]*\n?", lambda _: bias, _leaf_netlist(), count=1)
    p = tmp_path / "cells.spice"
    p.write_text(net)
    return {"vdd": 1.8, "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(p), "dir": tmp_path}


def test_bias_line_checks_the_cells_ports(tmp_path):
    assert B.bias_line(_env_with(tmp_path, BIAS_NEW.format(body=RES_ONE))) == "xbias ENb 0 VBN VBP VDD 0 bias"
    env = _env_with(tmp_path, BIAS_NEW.format(body=RES_ONE))
    top = B.dco_cal_top(env, "* bits")
    assert re.search(r"(?m)^xbias ENb 0 VBN VBP VDD 0 bias$", top) and "* bits" in top
    held = B._held_bias(env, top, 0.8, 0.4)
    assert "xbias" not in held and "vbnh VBN 0 dc 0.800000" in held
    for ports in ("EN VBN VBP VDD VSS", "EN VBN VBP VDD", "EN BYP VBN VBP VDD VSS VREF", "EN EN VBN VBP VDD VSS", "EN BYPASS VBN VBP VDD VSS"):
        with pytest.raises(B.BlockError):
            B.bias_line(_env_with(tmp_path, f".subckt bias {ports}\n{RES_ONE}.ends\n"))


def test_standins_find_every_filter_resistor_of_the_new_cell(tmp_path, monkeypatch):
    env = _env_with(tmp_path, BIAS_NEW.format(body=RES_MANY))
    sub, res = B._bias_cell(env)
    assert [r["name"] for r in res] == ["xrn1", "xrn2", "xrp[1]", "xrp[0]"]
    assert res[1]["params"] == "L=100 mult=1 m=1" and res[0]["top"] == ["VBN", "xbias.rnm", "0"]
    ohms = {r["name"]: 3e5 + i for i, r in enumerate(res)}
    lin = B.linear_standins(sub, res, ohms, "bias_rlin")
    assert not B.NOISELESS_RES.search(lin) and "\n+ L=100" not in lin
    for pat in (r"rrn1_lin VBN rnm 3\.000000e\+05", r"rrn2_lin rnm vbnu 3\.000010e\+05",
                r"rrp_1__lin VBP vbpu 3\.000020e\+05", r"rrp_0__lin VBP vbpu 3\.000030e\+05"):
        assert re.search(rf"(?m)^{pat}\b", lin), pat
    probe = B.resistance_probe(res)
    assert re.search(r"(?m)^xq_xrp_0_ \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po_0p35 L=150", probe)
    # the noise deck on the new cell: its bias line with BYP low, the stand-ins' copy instantiated
    decks = {}

    def run(env_, deck, name):
        decks[name] = deck
        if name == "blk_biasres":
            return ("cal_vbn = 0.8\ncal_vbp = 0.4\n"
                    + "".join(f"cal_r_{r['key']} = {ohms[r['name']]}\n" for r in res))
        return "cal_vbn = 0.8\ncal_vbp = 0.4\n"
    monkeypatch.setattr(B, "_run_plain", run)
    monkeypatch.setattr(B, "read_wrdata", lambda path, f_grid=B.NOISE_F: np.ones_like(f_grid))
    _, info = B.bias_noise(env, 2, 128, 1e8, -1e8, (0.9, 0.9, 0.9, 0.45, 1.7))
    assert re.search(r"(?m)^xbias ENb 0 VBN VBP VDD 0 bias_rlin$", decks["blk_biasnoise"])
    assert re.search(r"(?m)^xbias ENb 0 VBN VBP VDD 0 bias$", decks["blk_biasres"])
    assert info["ohms"] == ohms
    # a cell whose filter resistors are not named RN and RP fails
    with pytest.raises(B.BlockError, match="RP"):
        B._bias_cell(_env_with(tmp_path, BIAS_NEW.format(body=RES_ONE.replace("XRP", "XRQ"))))


def test_ring_nodes_by_name(tmp_path):
    env = _env_with(tmp_path, BIAS_NEW.format(body=RES_ONE))
    assert B.ring_nodes(env) == {"n1": "xdco.n1", "n2": "xdco.n2", "n3": "xdco.n3", "vsn": "xdco.vsn",
                                 "vdp": "xdco.xring.vdp"}
    assert B._ring_holds(env, (0.1, 0.2, 0.3)).splitlines() == [
        "vh1 xdco.n1 0 dc 0.100000", "vh2 xdco.n2 0 dc 0.200000", "vh3 xdco.n3 0 dc 0.300000"]
    net = Path(env["SIGNOFF_NETLIST"])
    text = net.read_text()
    # a ring cell without a port N2, or without its VDP node, fails
    net.write_text(text.replace(".subckt dco_ring VBN VBP N1 N2 N3", ".subckt dco_ring VBN VBP N1 NX N3"))
    with pytest.raises(B.BlockError, match="N2"):
        B.ring_nodes(env)
    sub = B.subckt_text(text, "dco_ring")
    net.write_text(text.replace(sub, re.sub(r"(?i)\bvdp\b", "vtop", sub)))
    with pytest.raises(B.BlockError, match="VDP"):
        B.ring_nodes(env)


def test_ring_start_pilots_by_name(tmp_path, monkeypatch):
    # two pilots, the second from the first's rails; the start's .ic names N1, VSN and VDP as ring_nodes has them
    env = _env_with(tmp_path, BIAS_NEW.format(body=RES_ONE))
    decks = []

    def run(env_, deck, name):
        decks.append((name, deck))
        return f"cal_vsn = {0.2 + 0.01 * len(decks)}\ncal_vdp = 1.6\n"
    monkeypatch.setattr(B, "_run_plain", run)
    monkeypatch.setattr(B.lb, "includes", lambda *a, **k: "")
    monkeypatch.setattr(B, "RING_IC", "")                  # restored after the test
    ic = B.ring_start(env, 3, 100)
    assert [n for n, _ in decks] == ["blk_ringstart0", "blk_ringstart1"]
    assert ".ic v(xdco.n1)=0 v(xdco.vsn)=0.30000 v(xdco.xring.vdp)=1.50000" in decks[0][1]
    assert ".ic v(xdco.n1)=0 v(xdco.vsn)=0.21000 v(xdco.xring.vdp)=1.60000" in decks[1][1]
    assert re.search(r"(?m)^xbias ENb 0 VBN VBP VDD 0 bias$", decks[0][1])
    assert ic == B.RING_IC == ".ic v(xdco.n1)=0 v(xdco.vsn)=0.22000 v(xdco.xring.vdp)=1.60000\n"


def test_isf_kicks_spread_over_the_cycle_when_the_ring_runs_off_its_estimate():
    # the kicks placed at an estimated period; the ring's own period up to 3 % off it either way. The golden-ratio
    # step that this replaced left a 0.32-cycle gap at -1.6 % (three clusters: the fast corner's failed fit)
    per = 1 / 900e6
    tk = B.kick_times(0.0, per)
    assert len(tk) == B.KICKS and np.all(np.diff(tk) > (B.KICK_EVERY - 1) * per)
    for e in np.linspace(-0.03, 0.03, 121):
        ph = np.sort((tk / (per * (1 + e))) % 1.0)
        assert np.diff(np.r_[ph, ph[0] + 1]).max() < 0.2, e


# ---- the DCO's noise by path: per-device vectors, the shared devices once ----

def _noise_plot(devs: dict) -> dict:
    """A noise1 plot as ngspice writes it: per device its total and its sources (V/sqrt(Hz)), and the total."""
    raw = {"frequency": B.NOISE_F.astype(complex)}
    for name, (v, srcs) in devs.items():
        raw[name] = np.full(B.NOISE_F.size, v)
        for sfx, sv in srcs.items():
            raw[name + sfx] = np.full(B.NOISE_F.size, sv)
    raw["onoise_spectrum"] = np.sqrt(sum(np.abs(raw[k]) ** 2 for k in devs))
    raw["inoise_spectrum"] = raw["onoise_spectrum"] * 7.0
    return raw


DEVS = {
    "onoise.m.xdco.xring.xmn0.msky130_fd_pr__nfet_01v8": (3.0, {".id": 1.0, ".1overf": 2.8}),
    "onoise_r.xdco.xring.xrs0.rbody": (1.0, {"_thermal": 1.0, "_1overf": 0.0}),
    "onoise.m.xdco.xring.xmp0.msky130_fd_pr__pfet_01v8": (2.0, {".id": 2.0}),
    "onoise.m.xdco.xring.xmn1.msky130_fd_pr__nfet_01v8": (5.0, {".id": 3.0, ".1overf": 4.0}),
    "onoise.m.xdco.xbank.xmt0.msky130_fd_pr__nfet_01v8": (0.5, {}),
    "onoise.m.xdco.xdac.xmd0.msky130_fd_pr__nfet_01v8": (4.0, {".1overf": 4.0}),
    "onoise_r.xdco.xdac.xrr1.rbody": (1.5, {"_thermal": 1.5}),
    "onoise.m.xbf3.x2.msky130_fd_pr__nfet_01v8": (0.25, {}),
    "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": (6.0, {".id": 6.0}),
    "onoise.m.xld.x0.msky130_fd_pr__nfet_01v8": (0.1, {}),
}


def test_device_vectors_take_each_device_once_and_group_by_path():
    # each device's total, none of its sources (a source counted beside its total would count it twice)
    vecs = B.device_vectors(_noise_plot(DEVS))
    assert sorted(vecs) == sorted(DEVS)
    g = B.group_noise(vecs)
    assert g["starve"][0] == pytest.approx(9 + 1 + 4)          # XMN0, XRS0 and the PMOS tail XMP0
    assert g["dac"][0] == pytest.approx(16 + 2.25 + 0.0625)    # the DAC's chain and units, a fine bit's buffer
    assert g["bias"][0] == pytest.approx(36)
    assert g["ring_inv"][0] == pytest.approx(25 + 0.25)        # the ring's own devices: per node, left out here
    assert g["other"][0] == pytest.approx(0.01)
    # a plot whose devices do not add up to its total (a device missed) fails
    raw = _noise_plot(DEVS)
    for k in [k for k in raw if "xdac.xmd0" in k]:
        del raw[k]
    with pytest.raises(B.BlockError, match="off the total"):
        B.device_vectors(raw)
    with pytest.raises(B.BlockError):
        B.device_vectors({"frequency": B.NOISE_F, "onoise_spectrum": np.ones(B.NOISE_F.size)})


def _tail_env(tmp_path, monkeypatch):
    env = _env_with(tmp_path, BIAS_NEW.format(body=RES_ONE))
    decks = {}

    def run(env_, deck, name):
        decks[name] = deck
        return _noise_plot(DEVS)
    monkeypatch.setattr(B, "_run", run)
    monkeypatch.setattr(B.lb, "includes", lambda *a, **k: "")
    return env, decks


def test_tail_and_whole_decks_hold_the_rails_and_read_df_di(tmp_path, monkeypatch):
    env, decks = _tail_env(tmp_path, monkeypatch)
    holds = (0.1, 0.2, 0.3, 0.45, 1.75)
    g = B.tail_noise(env, 2, 128, 0.8, 0.4, holds, -2.2e11, 3.0e10)
    t = decks["blk_tailnoise"]
    for ln in ("vh1 xdco.n1 0 dc 0.100000", "vh3 xdco.n3 0 dc 0.300000", "vhsn xdco.vsn 0 dc 0.450000",
               "vhdp xdco.xring.vdp 0 dc 1.750000", "hsn fo fp vhsn -2.200000e+11", "hdp fp 0 vhdp 3.000000e+10",
               "vbnh VBN 0 dc 0.800000"):
        assert re.search(rf"(?m)^{re.escape(ln)}$", t), ln
    assert not re.search(r"(?m)^xbias ", t)                   # the bias line is held: its own path
    assert re.search(r"(?m)^noise v\(fo\) vnin dec 10 1k 100meg 1$", t) and "klu" not in t
    assert g["starve"][0] == pytest.approx(14)
    # the whole deck: the bias cell live with the stand-ins of its kit resistors
    w = B.whole_noise(env, 2, 128, holds, -2.2e11, 3.0e10, {"xrn": 6e5, "xrp": 6.1e5})
    d = decks["blk_wholenoise"]
    assert re.search(r"(?m)^xbias ENb 0 VBN VBP VDD 0 bias_rlin$", d) and "vbnh" not in d
    assert re.search(r"(?m)^rrn_lin VBN vbnu 6\.000000e\+05\b", B.subckt_text(d, "bias_rlin"))
    assert "vhsn xdco.vsn 0 dc 0.450000" in d and w["bias"][0] == pytest.approx(36)


def test_ring_noise_holds_the_shared_rails_at_each_point(tmp_path, monkeypatch):
    env = _env_with(tmp_path, BIAS_NEW.format(body=RES_ONE))
    decks = {}
    monkeypatch.setattr(B, "_run_plain", lambda env_, deck, name: decks.setdefault(name, deck))
    monkeypatch.setattr(B.lb, "includes", lambda *a, **k: "")
    monkeypatch.setattr(B, "read_wrdata", lambda path, f_grid=B.NOISE_F: np.ones_like(f_grid))
    pts = np.array([[0.1, 0.2, 0.3, 0.44, 1.70], [0.4, 0.5, 0.6, 0.46, 1.80]])
    s = B.ring_noise(env, 2, 128, 0.8, 0.4, pts)
    d = decks["blk_ringnoise"]
    assert s.shape == (2, B.NOISE_F.size)
    assert "vhsn xdco.vsn 0 dc 0.440000" in d and "vhdp xdco.xring.vdp 0 dc 1.700000" in d
    assert "alter vhsn dc = 0.460000" in d and "alter vhdp dc = 1.800000" in d and "h1 hn1 0 vh1 1" in d
    with pytest.raises(B.BlockError):
        B.ring_noise(env, 2, 128, 0.8, 0.4, pts[:, :3])          # N1..N3 alone: the rails would float


def test_shared_paths_are_counted_once_and_checked_against_the_whole():
    # a tail current noise S_i into VSN reaches f once, as (df/dI)^2 S_i, not three times as a node's own noise
    nf = B.NOISE_F.size
    res = {"starve": np.full(nf, 1.0) / B.NOISE_F ** 2, "dac": np.full(nf, 4.0) / B.NOISE_F ** 2,
           "bias": np.full(nf, 0.5) / B.NOISE_F ** 2,
           "whole": {"starve": np.full(nf, 1.0), "dac": np.full(nf, 4.0), "bias": np.full(nf, 0.5),
                     "ring_inv": np.full(nf, 0.55), "other": np.full(nf, 0.0)}}
    c = B.whole_check(res)
    assert c["db_1m"] == pytest.approx(0.0, abs=1e-12) and c["db_max"] == pytest.approx(0.0, abs=1e-12)
    assert c["ring_share_1m"] == pytest.approx(0.55 / 6.05)
    res["whole"]["bias"] = np.full(nf, 1.0)
    c = B.whole_check(res)
    assert c["db_1m"] == pytest.approx(10 * math.log10(5.5 / 6.0))
    assert c["by_path"]["bias"][1] == pytest.approx(10 * math.log10(0.5)) and c["by_path"]["dac"] == (0.0, 0.0)
