# ==============================================================================================================
# test_model: known-answer tests of the phase-domain model (maaedgepredictclock/model.py) and its bench
# ==============================================================================================================
"""Each test has an answer known without the model, tight enough to catch a factor of 2, a swapped sign or a
missing input. The blocks files are tests/cases/blocks_*.json: typed, not measured (each says what it was typed
from, and its noise spectra are a marked placeholder of the plan's budget)."""

from __future__ import annotations

import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from maaedgepredictclock import model as m
from maaedgepredictclock import modelbench

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "blocks_tt.json"


@pytest.fixture(scope="module")
def raw_tt() -> dict:
    return json.loads(TT.read_text())


@pytest.fixture(scope="module")
def blocks_tt(raw_tt) -> dict:
    return m.load_blocks(raw_tt)


# ------------------------------------------------------------------------------------------- inputs

PKG_TEXT = """package p;
  localparam logic [5:0] ALPHA_RST   = 6'd5;
  localparam logic [3:0] BETA_SH_RST = 4'hB;
  localparam logic [1:0] DITH_RST    = 2'd1;
  localparam int         LOOP_LATENCY = 3;
  localparam int         LMS_SH0     = 13;
endpackage
"""


def test_rtl_params_by_name(tmp_path):
    f = tmp_path / "pkg.sv"
    f.write_text(PKG_TEXT)
    p = m.rtl_params(f)
    assert (p["ALPHA_RST"], p["BETA_SH_RST"], p["DITH_RST"], p["LOOP_LATENCY"], p["LMS_SH0"]) == (5, 11, 1, 3, 13)
    assert "LMS_SH1" in p["fallback"] and p["LMS_SH1"] == 8          # the plan's 2^-8 until the RTL names it
    f.write_text(PKG_TEXT.replace("LOOP_LATENCY", "LOOP_LAT"))
    with pytest.raises(m.ModelError, match="LOOP_LATENCY"):
        m.rtl_params(f)


def test_rtl_params_of_the_project():
    p = m.rtl_params()
    assert p["LOOP_LATENCY"] >= 1 and 1 <= p["ALPHA_RST"] < 64 and p["BETA_SH_RST"] > 0


@pytest.mark.parametrize("path, how", [
    (("tdc", "step_s"), "drop"), (("noise", "dco_side", "bias"), "drop"), (("dtc", "delay_s"), "drop"),
    (("noise", "isf_rms"), "drop"), (("corner",), "drop"),
    (("noise", "dco_side", "ring_inv"), "nan"), (("noise", "dco_side", "dac"), "drop"),
    (("noise", "dco_side", "starve"), "nan"), (("dtc", "delay_s"), "nan"), (("tdc", "step_s"), "nan"),
    (("noise", "ref_side", "ref_buf_dtc"), "short"), (("dco", "bands"), "short"), (("dtc", "delay_s"), "short"),
])
def test_blocks_fault_fails(raw_tt, path, how):
    d = copy.deepcopy(raw_tt)
    node = d
    for k in path[:-1]:
        node = node[k]
    if how == "drop":
        del node[path[-1]]
    elif how == "nan":
        v = node[path[-1]]
        if isinstance(v, list):
            v[len(v) // 2] = float("nan")
        else:
            node[path[-1]] = float("nan")
    else:
        node[path[-1]] = node[path[-1]][:-1]
    with pytest.raises(m.ModelError):
        m.load_blocks(d)


def test_bench_fails_when_the_blocks_cannot_be_measured(monkeypatch, capsys):
    # outside signoff (no SIGNOFF_* variables) the block measurement cannot run: the bench must fail, not default
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(k, raising=False)
    assert modelbench.main([]) != 0
    assert "block measurement failed" in capsys.readouterr().err


def test_bench_fails_on_a_garbled_file(tmp_path, raw_tt, capsys):
    d = copy.deepcopy(raw_tt)
    del d["dco"]["bands"][5]["f224_hz"]
    f = tmp_path / "blocks.json"
    f.write_text(json.dumps(d))
    assert modelbench.main(["--blocks", str(f)]) != 0
    f.write_text("{ not json")
    assert modelbench.main(["--blocks", str(f)]) != 0
    assert "bw_min_mhz" not in capsys.readouterr().out


# ------------------------------------------------------------------------------ band search, SELECT

def test_band_search_and_select():
    # one band 800 to 900 MHz over fine 32 to 224: 4096 and 4608 counts, K_DCO 520.8 kHz, G_b = 96 LSB/UI
    bands = np.array([[800e6, 900e6]] + [[300e6 + 5e6 * i, 310e6 + 5e6 * i] for i in range(31)])
    rec = m.band_records(bands)
    assert (rec["n_lo"][0], rec["n_hi"][0], rec["g_b"][0]) == (4096, 4608, 1536)
    assert rec["kdco_meas"][0] == pytest.approx(100e6 / 192, rel=1e-9)
    # 850 MHz sits in the middle, at fine 128: OTW_0 = 128.0 in UQ8.4
    assert m.select(17 << 16, rec) == (0, 2048)
    # 825 MHz: a quarter of the way, fine 80
    assert m.select((16 << 16) + 32768, rec) == (0, 80 * 16)
    with pytest.raises(m.ModelError, match="CAL_FAIL"):
        m.select(12 << 16, rec)                              # 600 MHz: no band holds it


def test_select_otw0_is_the_rtl_product():
    # M2's OTW_0 is the divider's product as SELECT starts it (rtl/sequencer.sv: F = T16 = fcw[20:4], rtl/kr_divider.sv:
    # 512 + floor((F - 16 N_lo) G_b/4096), clamped), written here from the RTL's form: tb_sequencer's case (N_lo 3,140,
    # span 900, T16 50,672) and seeded random words and records; the old form with T = fcw[20:8] differs on some
    n_lo, span = 3140, 900
    bands = np.array([[n_lo * m.F_REF / 256 + 1, (n_lo + span) * m.F_REF / 256 + 1]]
                     + [[100e6 + 1e6 * i, 101e6 + 1e6 * i] for i in range(31)])
    rec = m.band_records(bands)
    assert (rec["n_lo"][0], rec["n_hi"][0]) == (n_lo, n_lo + span)
    assert m.select(50672 << 4, rec) == (0, 512 + (((50672 - 16 * n_lo) * (786432 // span)) >> 12))
    rng = np.random.default_rng(22)
    differ = 0
    for _ in range(400):
        lo = int(rng.integers(2400, 4000))
        sp = int(rng.integers(300, 1500))
        bands[0] = (lo * m.F_REF / 256 + 1, (lo + sp) * m.F_REF / 256 + 1)
        rec = m.band_records(bands)
        word = int(rng.integers(lo << 8, (lo + sp) << 8))
        g = min(786432 // sp, 16383)
        rtl = min(max(512 + ((((word >> 4) - 16 * lo) * g) >> 12), 0), 4095)
        assert m.select(word, rec) == (0, rtl)
        differ += rtl != min(max(512 + ((((word >> 8) - lo) * g) >> 8), 0), 4095)
    assert differ > 100


# ------------------------------------------------------------------------------ loop transfer

def _p(blocks, **kw):
    p = m.operating_point(blocks, 18 << 16)
    p.update(kw)
    return p


def test_bandwidth_first_order_closed_form(blocks_tt):
    # L = 0, beta = 0, no sampling delay: H = a z^-1 / (1 - (1 - a) z^-1), a = g alpha;
    # |H|^2 = 1/2 where cos w = (1 + b^2 - 2 (1 - b)^2)/(2 b), b = 1 - a
    p = _p(blocks_tt, latency=0, beta_sh=60, t_sample=0.0, alpha=5)
    for g in (1.0, 2.0):
        b = 1 - g * 5 / 64
        w = math.acos((1 + b * b - 2 * (1 - b) ** 2) / (2 * b))
        bw, peak = m.bandwidth(p, g)
        assert bw == pytest.approx(w / (2 * math.pi) * m.F_REF, rel=1e-4)
        assert peak == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_of_the_plan(blocks_tt):
    # the plan's numbers at L = 3, alpha = 5/64, beta = 2^-11 (design review V6): 0.61 to 1.58 MHz, <= 0.74 dB
    p = _p(blocks_tt, latency=3, alpha=5, beta_sh=11, t_sample=0.0)
    lo, pk_lo = m.bandwidth(p, 0.70)
    hi, pk_hi = m.bandwidth(p, 1.36)
    assert lo == pytest.approx(0.61e6, rel=0.02) and hi == pytest.approx(1.58e6, rel=0.02)
    assert max(pk_lo, pk_hi) == pytest.approx(0.74, abs=0.05)


def test_loop_tracks_in_band(blocks_tt):
    # type II: the output follows the reference in band and the DCO's own noise is removed (a swapped sign
    # or a missing integrator fails here)
    p = _p(blocks_tt)
    h, e = m.closed_loop(p, np.array([1e3, 10e3]), m.loop_gain(p))
    assert np.allclose(np.abs(h), 1.0, atol=5e-3)
    assert abs(e[0]) < 1e-4 and abs(e[1]) < 1e-2 and abs(e[1]) > 50 * abs(e[0])


# ------------------------------------------------------------------------------ noise

def test_tdc_floor_formula_and_measure():
    tau, tv = 29.1e-12, 1 / 900e6
    lf = m.tdc_floor_formula(tau, tv)
    assert 10 * math.log10(lf) == pytest.approx(10 * math.log10((2 * math.pi) ** 2 / 12 * (tau * 900e6) ** 2
                                                                 / 50e6), abs=1e-9)
    assert 10 * math.log10(lf) == pytest.approx(-103.46, abs=0.02)
    rng = np.random.default_rng(7)
    for step in (tau, 2 * tau):
        q = step / tv * (rng.random(1 << 17) - 0.5)           # uniform quantization error of a known step
        l_meas, _, _ = m.inband_floor(q, 500e3)
        assert 10 * math.log10(l_meas / m.tdc_floor_formula(step, tv)) == pytest.approx(0.0, abs=0.3)


def test_tdc_floor_on_a_known_step(blocks_tt):
    # V20: the loop's quantiser on the corner's step, a white in-window input: within a few tenths of a dB of the
    # formula at every spur channel, and near 0 on the mean; the quantiser at 2 tau against the formula at tau reads
    # 6 dB, and tau + 2 ps at tt's 29.1 ps reads 20 log10(31.1/29.1) = 0.58 dB: over the row's 0.5 dB
    errs, off2, offp = [], [], []
    for i, (n, fr) in enumerate((n, fr) for n in m.SPUR_N for fr in m.SPUR_F):
        p = m.operating_point(blocks_tt, (n << 16) + fr)
        fmax = m.bandwidth(p, m.loop_gain(p))[0] / 2
        errs.append(m.tdc_floor_known_step(p["tv"], p["tau"], p["tau"], fmax, m.TDC_FLOOR_SEED + i))
        off2.append(m.tdc_floor_known_step(p["tv"], 2 * p["tau"], p["tau"], fmax, m.TDC_FLOOR_SEED + i))
        offp.append(m.tdc_floor_known_step(p["tv"], 29.1e-12 + 2e-12, 29.1e-12, fmax, m.TDC_FLOOR_SEED + i))
    assert max(abs(e) for e in errs) < 0.4 and abs(np.mean(errs)) < 0.1
    assert np.mean(off2) == pytest.approx(20 * math.log10(2), abs=0.1)
    assert np.mean(offp) == pytest.approx(20 * math.log10(31.1 / 29.1), abs=0.05) and np.mean(offp) > 0.5


def test_tdc_code_is_the_loops_quantiser():
    # M8d: n = clamp(floor(4.5 - eps Tv/tau), 0, 8): the centre step holds |eps| < tau/(2 Tv), the ends clip
    g = 1 / 0.03                                             # Tv/tau, a step of 0.03 UI
    eps = np.array([0.0, 0.0149, -0.0149, 0.0151, -0.0151, 0.104, -0.104, 0.2, -0.2])
    assert m.tdc_code(eps, g).tolist() == [4, 4, 4, 3, 5, 1, 7, 0, 8]


def test_sigma_delta_floor_against_a_simulated_modulator(blocks_tt):
    # a first-order modulator on a random 4-bit fraction: e_k = acc_k/16, phase x_k = c (e_k - e_0) UI
    p = _p(blocks_tt)
    rng = np.random.default_rng(3)
    frac = rng.integers(0, 16, 1 << 18)
    acc = np.cumsum(frac) % 16
    x = p["kdco"] / m.F_REF * (acc / 16.0)
    f = np.linspace(200e3, 2e6, 40)
    s_sim = m.seq_spectrum(x, f)
    s_mod = m.sd_quantization(p, f)
    assert 10 * np.log10(np.mean(s_sim) / np.mean(s_mod)) == pytest.approx(0.0, abs=0.3)


def test_sigma_delta_at_the_rises_and_between_them(blocks_tt):
    # M14s: the modulator's phase at the rises, psi_k = -K T e_(k-1), is white over the whole band at
    # 2 T sigma^2 (2 pi K T)^2; M14, the continuous phase, is that times sinc^4(f T) (7.84 dB lower at fR/2) and
    # equals its closed form 2 T sigma^2 K^2 4 sin^2(pi f T) sinc^2(f T)/f^2
    p = _p(blocks_tt)
    rng = np.random.default_rng(3)
    acc = np.cumsum(rng.integers(0, 16, 1 << 18)) % 16
    x = -p["kdco"] / m.F_REF * (acc / 16.0)
    for lo, hi in ((1e6, 5e6), (10e6, 15e6), (20e6, 25e6)):
        f = np.linspace(lo, hi, 60)
        assert 10 * np.log10(np.mean(m.seq_spectrum(x, f)) / np.mean(m.sd_sampled(p, f))) == \
            pytest.approx(0.0, abs=0.3)
    f = np.array([1e4, 1e6, 12.5e6, 25e6])
    var = (1 - 2.0 ** -8) / 12
    closed = 2 * m.T_REF * var * p["kdco"] ** 2 * 4 * np.sin(np.pi * f * m.T_REF) ** 2 \
        * np.sinc(f * m.T_REF) ** 2 / f ** 2
    assert np.allclose(m.sd_quantization(p, f), closed, rtol=1e-12, atol=0)
    assert 10 * math.log10(m.sd_quantization(p, f)[-1] / m.sd_sampled(p, f)[-1]) == \
        pytest.approx(40 * math.log10(2 / math.pi), abs=1e-9)


def test_truncation_at_the_rises(blocks_tt):
    # M14t: a white error of v LSB^2 held over each interval walks the phase at the rises,
    # S_phi = 2 T v (2 pi K T)^2/(4 sin^2(pi f T)); the error doubled in power reads 3 dB up
    p = _p(blocks_tt)
    t = (np.random.default_rng(5).random(1 << 18) - 0.5) / 16           # one OTW step, uniform: v = 1/3072
    f = np.linspace(1e6, 20e6, 200)
    want = 2 * m.T_REF / 3072 * (2 * np.pi * p["kdco"] * m.T_REF) ** 2 / (4 * np.sin(np.pi * f * m.T_REF) ** 2)
    for scale, db in ((1.0, 0.0), (math.sqrt(2), 3.01)):
        got = m.trunc_sampled(scale * t, p, f)
        assert 10 * np.log10(np.mean(got / want)) == pytest.approx(db, abs=0.3)


def test_noise_scaled_from_the_ring_frequency(raw_tt):
    # V31: blocks.json holds the ring's noise at the ring's own frequency; at tt it ran at 889.88 MHz, so at the
    # jitter channel's 899.5 MHz every phase spectrum reads 20 log10(899.5/889.88) = +0.093 dB over the file's
    # (900 MHz written made it -0.004 dB); a frequency that is not one fails
    d = copy.deepcopy(raw_tt)
    d["noise"]["f_osc_hz"] = 889.88e6
    fv = m.JITTER_FCW / 65536 * m.F_REF
    assert 10 * math.log10(m.carrier_scale(m.load_blocks(d), fv)) == pytest.approx(0.0934, abs=5e-4)
    for bad in (0.0, -889.88e6):
        d["noise"]["f_osc_hz"] = bad
        with pytest.raises(m.ModelError, match="f_osc_hz"):
            m.load_blocks(d)


def test_noise_transfer_against_the_time_domain(blocks_tt):
    # the RTL-arithmetic loop with the blocks' device noise as time sequences: its output phase's jitter at the
    # rises equals the frequency-domain sum on that quantity (DCO side through E, reference side and TDC through
    # H, the Sigma-Delta M14s and the filter's truncation M14t through E, LMS wander through H) within 10 %; H and
    # E swapped, or a factor of 2 in a source, misses it
    p = m.operating_point(blocks_tt, m.JITTER_FCW)
    k0, n = 4096, 32768
    dn, rn = m.device_noise(blocks_tt, p, k0 + n)
    r = m.run_loop([p], k0 + n, np.array([round(p["kr"] * 256)]), dco_noise=dn[:, None], ref_noise=rn[:, None],
                   record=("psi", "q", "khat", "trunc"))
    f = np.logspace(4, math.log10(25e6), 2000)
    td = m.lane_jitter_ps(r["psi"][k0:, 0], f, p["f_target"])
    h, e = m.closed_loop(p, f, m.loop_gain(p))
    nz = blocks_tt["noise"]
    sc = m.carrier_scale(blocks_tt, p["f_target"])
    at = lambda s: np.exp(np.interp(np.log(f), np.log(blocks_tt["f_noise"]), np.log(s))) * sc
    _, fq, lq = m.inband_floor(r["q"][k0:, 0], 300e3)
    fd = m.jitter_ps({"dco": at(sum(nz[k] for k in m.DCO_PATHS)) * np.abs(e) ** 2,
                      "ref": at(nz["ref_buf_dtc"]) * np.abs(h) ** 2,
                      "tdc": np.interp(f, fq, 2 * lq) * np.abs(h) ** 2,
                      "sd": m.sd_sampled(p, f) * np.abs(e) ** 2,
                      "trunc": m.trunc_sampled(r["trunc"][k0:, 0], p, f) * np.abs(e) ** 2,
                      "lms": m.seq_spectrum(m.lms_wander(r["khat"][k0:, 0], p, k0), f) * np.abs(h) ** 2},
                     f, p["f_target"])["total"]
    assert td == pytest.approx(fd, rel=0.10)


def test_noise_sequence_has_its_spectrum():
    f = np.logspace(3, 8, 51)
    s = 1e-10 * (1e6 / f) ** 2 + 1e-13
    x = m.noise_sequence(f, s, 1 << 17, 5)
    fq = np.array([3e4, 3e5, 3e6])
    got = m.seq_spectrum(x, fq)
    assert np.allclose(10 * np.log10(got / np.interp(fq, f, s)), 0.0, atol=0.5)


def test_jitter_integral():
    f = np.logspace(4, math.log10(25e6), 3000)
    s = np.full_like(f, 1e-12)                               # flat: sigma_phi^2 = 1e-12 (25 MHz - 10 kHz)
    j = m.jitter_ps({"a": s, "b": 4 * s}, f, 1e9)
    ref = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 1e9) * 1e12
    assert j["a"] == pytest.approx(ref, rel=1e-3) and j["b"] == pytest.approx(2 * ref, rel=1e-3)
    assert j["total"] == pytest.approx(math.sqrt(5) * ref, rel=1e-3)


# ------------------------------------------------------------------------------ time domain

def test_spur_picks_the_larger_tone_in_both_orders():
    n = 65536
    k = np.arange(n)
    for a1, a2 in ((1e-3, 3e-3), (3e-3, 1e-3)):
        x = a1 * np.sin(2 * np.pi * 100 * k / n) + a2 * np.sin(2 * np.pi * 700 * k / n)
        dbc, fz = m.spur_dbc(x)
        assert dbc == pytest.approx(20 * math.log10(math.pi * 3e-3), abs=0.01)
        assert fz == pytest.approx((700 if a2 > a1 else 100) * m.F_REF / n)


@pytest.mark.parametrize("inl_ps", [10.0, 20.0])
def test_spur_of_a_sinusoidal_inl(raw_tt, inl_ps):
    # INL(D) = I sin(2 pi D/K) over one period, channel 17 + 2^-10 (48.8 kHz, in band): 20 log10(pi I/Tv) dBc
    d = copy.deepcopy(raw_tt)
    fcw = (17 << 16) + 64
    tv = 1 / (fcw / 65536 * m.F_REF)
    codes = np.array(d["dtc"]["codes"])
    step = (d["dtc"]["delay_s"][-1] - d["dtc"]["delay_s"][0]) / 255
    k = tv / step
    d["dtc"]["delay_s"] = list(d["dtc"]["delay_s"][0] + codes * step
                               + inl_ps * 1e-12 * np.sin(2 * np.pi * codes / k) * (codes <= 250))
    p = m.operating_point(m.load_blocks(d), fcw)
    r = m.run_loop([p], 8192 + 65536, np.array([round(p["kr"] * 256)]), lms=False)
    dbc, fz = m.spur_dbc(r["psi"][8192:, 0])
    assert fz == pytest.approx(64 / 65536 * m.F_REF)
    assert dbc == pytest.approx(20 * math.log10(math.pi * inl_ps * 1e-12 / tv), abs=0.5)


def test_lms_converges_from_both_sides(blocks_tt):
    # from +30 % and -30 % K^ comes to within 3 % (a swapped LMS sign runs away from both)
    p = m.operating_point(blocks_tt, (17 << 16) + 19661)
    kr = np.array([round(p["kr"] * s * 256) for s in (1.3, 0.7)])
    r = m.run_loop([p, p], 20000, kr, record=("kr",))
    err = r["kr"] / p["kr"] - 1
    assert err[0, 0] == pytest.approx(0.3, abs=0.01) and err[0, 1] == pytest.approx(-0.3, abs=0.01)
    for i in (0, 1):
        assert m.lms_settled(err[:10000, i]) < 10000
        assert abs(err[-1, i]) < 0.03


def test_wrap_update_follows_a_drifting_dtc(blocks_tt):
    # S3: held channels on both sides (17 + 2^-10 wraps down, 18 - 2^-10 wraps up), the DTC's gain 10 % up over
    # 30,720 cycles: the wrap update keeps K^ within 3 %; without it K^ ends 10 % off
    ps = [m.operating_point(blocks_tt, w) for w in ((17 << 16) + 64, (18 << 16) - 64)]
    n = 30720
    kr = np.array([round(p["kr"] * 256) for p in ps])
    dr = np.full(2, 0.10 / n)
    for lms, lo, hi in ((True, 0.0, 0.03), (False, 0.095, 0.105)):
        r = m.run_loop(ps, n, kr, lms=lms, drift=dr, record=("khat",))
        err = np.abs(r["khat"][-1] / (np.array([p["k"] for p in ps]) / (1 + 0.10 * (n - 1) / n)) - 1)
        assert np.all((err >= lo) & (err <= hi)), (lms, err)


def _wrap_vectors() -> list[tuple[int, int, np.ndarray]]:
    """tests/cases/wrap_update_vectors.txt: (fraction, K^_R loaded, rows) a channel."""
    chans = []
    for line in (CASES / "wrap_update_vectors.txt").read_text().splitlines():
        mm = re.fullmatch(r"# channel (\d+) (\d+)", line)
        if mm:
            chans.append((int(mm.group(1)), int(mm.group(2)), []))
        elif not line.startswith("#"):
            chans[-1][2].append([int(x) for x in line.split()])
    return [(f, k0, np.array(r, dtype=np.int64)) for f, k0, r in chans]


def test_wrap_update_against_the_rtl_vectors():
    # V18: rtl/dtc_lms.sv's wrap update as its bench ran it (tests/rtl/tb_dtc_lms_vectors.sv, make wrap-vectors): held
    # channels on both sides, seeded random phi, a step beyond the 12-bit clamp, a gap inside a collection (dropped)
    # and one just before a wrap (not taken). The model's wrap_replay, fed each row's phi, phi_valid and PHRF, gives
    # the RTL's K^_R after every rise; every kind of wrap is in the file
    hold_sh = m.rtl_params()["LMS_HOLD_SH"]
    chans = _wrap_vectors()
    assert {f < 32768 for f, _, _ in chans} == {True, False}
    kinds = {"taken": 0, "dropped": 0, "clamped": 0}
    for f, k0, a in chans:
        phi, valid, phrf, held, lo, kb, ka = a.T
        assert np.all(held == 1) and np.all(lo == int(f < 32768)) and m.held_channel(f, hold_sh)
        assert kb[0] == k0 and np.all(kb[1:] == ka[:-1])
        got = m.wrap_replay(phi, valid, phrf, f, k0, hold_sh)
        assert np.array_equal(got, ka), (f, np.flatnonzero(got != ka)[:5])
        for k, taken in m.wrap_schedule(phrf, valid, f < 32768):
            kinds["taken" if taken else "dropped"] += 1
            if taken and abs((phi[k:k + 4].sum() - phi[k - 4:k].sum()) >> 2) > m.WRAP_MAG_MAX:
                kinds["clamped"] += 1
        assert len(np.flatnonzero(np.diff(ka))) >= 3
    assert kinds["taken"] >= 12 and kinds["dropped"] >= 4 and kinds["clamped"] >= 4, kinds


def test_wrap_update_arithmetic():
    # M8f by hand: phi steps by -82 (Q.12) across a low-side wrap: dphi = -82, K^_R -= 82 K^_R/8192; the high side
    # moves up by the same; the mean's floor (-81.75 reads -82); the clamp at 4095 (half of K^_R)
    kr = 300000
    before, after = np.zeros(4, dtype=np.int64), np.full(4, -82, dtype=np.int64)
    assert int(m.wrap_update(before, after, kr, True)) == kr - (82 * kr >> 13)
    assert int(m.wrap_update(before, after, kr, False)) == kr + (82 * kr >> 13)
    assert int(m.wrap_update(before, np.array([-81, -82, -82, -82]), kr, True)) == kr - (82 * kr >> 13)
    assert int(m.wrap_update(before, np.full(4, 9000), kr, True)) == kr + (4095 * kr >> 13)
    assert int(m.wrap_update(before, np.full(4, 9000), m.KR_MAX, True)) == m.KR_MAX
    assert int(m.wrap_update(before, np.zeros(4), kr, True)) == kr


def test_wrap_update_in_the_loop_is_the_replayed_one(blocks_tt):
    # the loop's held lanes (both sides, from K^ 1 % high) move K^_R exactly as wrap_replay does on the loop's own
    # phi: the update lands at the rise RTL times it (phi k taken at rise k + 3, the product's end 15 phi after the
    # wrap), and only there
    ws = [(17 << 16) + 200, (18 << 16) - 200]
    ps = [m.operating_point(blocks_tt, w) for w in ws]
    kr0 = np.array([round(p["kr"] * 1.01 * 256) for p in ps])
    n = 2000
    r = m.run_loop(ps, n, kr0, record=("phi", "kr"))
    for i, w in enumerate(ws):
        frac = w & 0xFFFF
        phi = np.round(r["phi"][:, i] * 4096).astype(np.int64)
        rep = m.wrap_replay(phi, np.ones(n, dtype=bool), (np.arange(n) * frac) & 0xFFFF, frac, int(kr0[i]),
                            ps[i]["lms_hold_sh"])
        loop = np.round(r["kr"][3:, i] * 256).astype(np.int64)
        assert np.array_equal(rep[:n - 3], loop)
        assert len(np.unique(loop)) >= 4 and abs(loop[-1] / (ps[i]["kr"] * 256) - 1) < 0.01


def test_spur_channels_hold_both_sides_of_each_end():
    # V30: the fraction just above an integer (the wrap update's low side) and just below the next (its high side) at
    # the range's low end (9 + 2^-16, 10 - 2^-16), its top (17 + 2^-16, 18 - 2^-16) and an integer between
    words = {(n << 16) + f for n in m.SPUR_N for f in m.SPUR_F}
    lo_end, hi_end = 9, 17
    for n in (lo_end, hi_end):
        assert (n << 16) + 1 in words and ((n + 1) << 16) - 1 in words
    assert any(lo_end < n < hi_end and (n << 16) + 1 in words and ((n + 1) << 16) - 1 in words for n in m.SPUR_N)
    assert max(words) < 18 << 16 and min(words) >= 9 << 16


def test_dither_phase_shifts_the_lfsr(blocks_tt):
    # a lane at dither phase j runs the sequence from its j-th cycle; phase 0 is the default lane
    p = m.operating_point(blocks_tt, (17 << 16) + 19661)
    kr = np.array([round(p["kr"] * 256)] * 3)
    r = m.run_loop([p, p, p], 600, kr, lms=False, dither_phase=np.array([0, 0, 7]), record=("n", "phi"))
    r0 = m.run_loop([p], 600, kr[:1], lms=False, record=("n", "phi"))
    assert np.array_equal(r["phi"][:, 0], r0["phi"][:, 0]) and np.array_equal(r["phi"][:, 1], r0["phi"][:, 0])
    assert not np.array_equal(r["phi"][:, 2], r0["phi"][:, 0])


def test_step_response(blocks_tt):
    # a reference advance of 0.05 and of 0.10 UI: the output follows by the same amount (+ = advance), and
    # the RTL-arithmetic loop agrees with the linear transfer H (same latency and gains) within 20 % rms
    p = m.operating_point(blocks_tt, m.JITTER_FCW)
    r1 = m.step_response(p, [(10, 0.05)], 1500, settle=2000)
    r2 = m.step_response(p, [(10, 0.10)], 1500, settle=2000)
    assert np.all(np.abs(r1["response_ui"][:10]) < 1e-12)     # nothing before the step
    assert r1["response_ui"][-100:].mean() == pytest.approx(0.05, abs=0.003)
    assert r2["response_ui"][-100:].mean() == pytest.approx(0.10, abs=0.004)
    lin = np.concatenate([np.zeros(10), m.linear_step_response(p, 0.05, 290)])
    assert np.sqrt(np.mean((r1["response_ui"][:300] - lin) ** 2)) < 0.2 * 0.05
    assert len(r1["psi_ui"]) == 1500


def _printed(out: str) -> dict:
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line and not line.startswith("#"))


def test_bench_prints_every_figure(capsys):
    # the typed tt file (noise at the plan's budget): the lane stays inside the TDC and agrees, so jitter_ps stands
    assert modelbench.main(["--blocks", str(TT)]) == 0
    text = capsys.readouterr().out
    got = _printed(text)
    n_ch = len(m.SPUR_N) * len(m.SPUR_F)
    assert len(re.findall(r"^# spur at FCW ", text, re.M)) == n_ch
    assert len(re.findall(r"^# TDC floor on the known step at FCW ", text, re.M)) == n_ch
    assert float(got["tdc_floor_error_db"]) == pytest.approx(abs(float(got["tdc_floor_mean_db"])), abs=1e-6)
    for k in ("bw_min_mhz", "bw_max_mhz", "peaking_db", "jitter_ps", "spur_dbc", "lms_cycles",
              "tdc_floor_error_db", "jitter_dco_ring_inv_ps", "jitter_tdc_ps", "jitter_sd_ps", "jitter_trunc_ps",
              "jitter_linear_ps", "jitter_td_ps", "sigma_e_ui", "sigma_e_ps", "tdc_half_window_ps", "clip_share"):
        assert math.isfinite(float(got[k])), k
    assert got["jitter_valid"] == "1" and float(got["jitter_ps"]) == float(got["jitter_linear_ps"])
    # the DCO's four paths: each one's jitter, share and L(1 MHz); the shares are of the paths' RSS
    paths = m.DCO_PATHS
    assert sum(float(got[f"dco_share_{k}_pct"]) for k in paths) == pytest.approx(100, abs=0.1)
    assert float(got["jitter_dco_ps"]) == pytest.approx(
        math.sqrt(sum(float(got[f"jitter_dco_{k}_ps"]) ** 2 for k in paths)), rel=1e-3)
    # the typed file's placeholder: ring_inv one half of the ring's budget, starve and dac a quarter each
    assert float(got["dco_l1m_ring_inv_dbc_hz"]) - float(got["dco_l1m_dac_dbc_hz"]) == pytest.approx(
        10 * math.log10(2), abs=0.01)
    assert float(got["dco_share_starve_pct"]) == pytest.approx(float(got["dco_share_dac_pct"]), rel=1e-6)
    assert 3 * float(got["sigma_e_ps"]) < float(got["tdc_half_window_ps"])
    assert 0.5 < float(got["bw_min_mhz"]) < float(got["bw_max_mhz"]) < 2.0
    assert float(got["tdc_floor_error_db"]) < 0.5
    assert math.isfinite(float(got["tdc_floor_inloop_error_db"])) and "tdc_floor_dbc_hz" not in got


def test_bench_prints_no_jitter_where_the_loop_leaves_the_tdc(raw_tt, tmp_path, capsys):
    # the DCO side's noise 40 dB up: the lane's error leaves the TDC's window and its readings clip, so the bench
    # prints both figures, jitter_valid = 0 and no jitter_ps line (the row then fails for want of its figure)
    d = copy.deepcopy(raw_tt)
    for k in m.DCO_PATHS:
        d["noise"]["dco_side"][k] = [x * 1e4 for x in d["noise"]["dco_side"][k]]
    f = tmp_path / "blocks_loud.json"
    f.write_text(json.dumps(d))
    assert modelbench.main(["--blocks", str(f)]) == 0
    got = _printed(capsys.readouterr().out)
    assert "jitter_ps" not in got and got["jitter_valid"] == "0"
    assert float(got["jitter_linear_ps"]) > 0 and float(got["jitter_td_ps"]) > 0
    assert 3 * float(got["sigma_e_ps"]) > float(got["tdc_half_window_ps"]) and float(got["clip_share"]) > 0


# ------------------------------------------------------------------------------ M23 where the linear jitter stands

def test_in_loop_error_of_a_known_lane():
    # eps uniform over +-a UI: rms a/sqrt(3); tv 1.1 ns, tau 30 ps: half-window 120 ps; 2 of 8 readings at the ends
    a = 0.02
    e = np.linspace(-a, a, 100001)
    n = np.resize(np.array([0, 1, 4, 4, 4, 7, 8, 3]), e.size)
    r = m.in_loop_error(e, n, 1.1e-9, 30e-12)
    assert r["sigma_e_ui"] == pytest.approx(a / math.sqrt(3), rel=1e-4)
    assert r["sigma_e_ps"] == pytest.approx(a / math.sqrt(3) * 1100, rel=1e-4)
    assert r["tdc_half_window_ps"] == pytest.approx(120.0)
    assert r["clip_share"] == pytest.approx(0.25, abs=1e-4)
    with pytest.raises(m.ModelError):
        m.in_loop_error(np.array([0.0, np.nan]), np.array([4, 4]), 1.1e-9, 30e-12)


def test_m23_on_a_lane_with_sigma_delta_noise_alone(blocks_tt):
    # The jitter channel with no device noise, K^ exact and the LMS off: the Sigma-Delta's quantization of the DCO
    # is the lane's one noise source, with the TDC's and the filter's own quantization of the loop's error (M11,
    # M14t, read from the lane as M23 reads them). Held on one OTW fraction a first-order Sigma-Delta gives tones,
    # not M14's white error (noiseless, this lane reads -0.5 to +1.9 dB by channel and window), so the DCO's
    # frequency ramps by 4 LSB over the run and sweeps the modulator's input through every fraction; the loop being
    # type II, the ramp leaves a constant phase error and nothing in band. The lane, read at the rises, agrees with
    # the linear figure on that quantity (M14s) within M23's tolerance (-0.08 dB); the Sigma-Delta term doubled
    # misses it (-2.5 dB), and so does the continuous phase's M14 (+1.2 dB, design review V28)
    p = m.operating_point(blocks_tt, m.JITTER_FCW)
    k0, n = 8192, 32768
    ramp = 4 * p["kdco"] * m.T_REF * np.arange(k0 + n) / (k0 + n)
    r = m.run_loop([p], k0 + n, np.array([round(p["kr"] * 256)]), lms=False, dco_noise=ramp[:, None],
                   record=("psi", "q", "eps", "n", "trunc"))
    f = np.logspace(math.log10(m.F_LO), math.log10(m.F_HI), 2000)
    g = m.loop_gain(p)
    _, fq, lq = m.inband_floor(r["q"][k0:, 0], m.bandwidth(p, g)[0] / 2)
    ref = {"tdc": np.interp(f, fq, 2 * lq)}
    trunc = m.trunc_sampled(r["trunc"][k0:, 0], p, f)
    td = m.lane_jitter_ps(r["psi"][k0:, 0], f, p["f_target"])
    err = m.in_loop_error(r["eps"][k0:, 0], r["n"][k0:, 0], p["tv"], p["tau"])

    def verdict(sd):
        lin = m.shaped_jitter(p, f, g, {"sd": sd, "trunc": trunc}, ref)[0]
        return lin, m.jitter_verdict(lin["total"], td, lin["total"], err["sigma_e_ps"], err["tdc_half_window_ps"])
    lin, v = verdict(m.sd_sampled(p, f))
    assert lin["sd"] > 1.5 * math.hypot(lin["tdc"], lin["trunc"])       # the Sigma-Delta sets the lane's jitter
    assert err["clip_share"] == 0 and err["sigma_e_ps"] < err["tdc_half_window_ps"] / 3
    assert v["jitter_valid"] and abs(v["jitter_td_error_db"]) <= m.TD_AGREE_DB
    _, v2 = verdict(2 * m.sd_sampled(p, f))
    assert not v2["jitter_valid"] and v2["jitter_td_error_db"] < -m.TD_AGREE_DB
    _, vc = verdict(m.sd_quantization(p, f))
    assert not vc["jitter_valid"] and vc["jitter_td_error_db"] > m.TD_AGREE_DB


# (linear, td, linear at the nominal gain, sigma_e, half-window) -> valid, td error in dB, 3 sigma_e/half-window
VERDICTS = [
    ((10.0, 10.0, 9.0, 20.0, 120.0), True, 20 * math.log10(10 / 9), 0.5),        # inside, +0.92 dB
    ((10.0, 9.0, 10.0, 20.0, 120.0), True, 20 * math.log10(0.9), 0.5),           # inside, -0.92 dB
    ((10.0, 9.0, 8.5, 39.0, 120.0), True, 20 * math.log10(9 / 8.5), 0.975),      # just inside the window
    ((10.0, 9.0, 9.0, 40.0, 120.0), False, 0.0, 1.0),                             # 3 sigma_e on the edge
    ((10.0, 9.0, 9.0, 60.0, 120.0), False, 0.0, 1.5),                             # outside, lane agrees
    ((10.0, 12.0, 10.0, 20.0, 120.0), False, 20 * math.log10(1.2), 0.5),         # inside, lane +1.58 dB
    ((10.0, 8.0, 10.0, 20.0, 120.0), False, 20 * math.log10(0.8), 0.5),          # inside, lane -1.94 dB
    ((80.0, 815.0, 70.0, 300.0, 116.0), False, 20 * math.log10(815 / 70), 300 * 3 / 116),   # V19's tt case
]


@pytest.mark.parametrize("order", [1, -1])
def test_jitter_verdict_known_answers_in_both_orders(order):
    for args, valid, err_db, ratio in VERDICTS[::order]:
        v = m.jitter_verdict(*args)
        assert v["jitter_valid"] is valid, args
        assert v["jitter_td_error_db"] == pytest.approx(err_db, abs=1e-9)
        assert v["jitter_window_ratio"] == pytest.approx(ratio, rel=1e-9)
        if valid:
            assert v["jitter_ps"] == args[0]
        else:
            assert "jitter_ps" not in v


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1.0, 0.0, "12.0", None, True])
def test_jitter_verdict_fails_on_a_garbled_input(bad):
    for i in range(5):
        args = [10.0, 10.0, 10.0, 20.0, 120.0]
        args[i] = bad
        with pytest.raises(m.ModelError):
            m.jitter_verdict(*args)


def test_report_prints_jitter_only_where_it_stands():
    base = {"bw_min_mhz": 0.6, "bw_max_mhz": 1.5, "peaking_db": 0.7, "spur_dbc": -40.0, "lms_cycles": 5000,
            "tdc_floor_error_db": 0.1, "jitter_linear_ps": 10.0, "jitter_td_ps": 10.2,
            "jitter_fd_nominal_ps": 9.9, "sigma_e_ui": 0.02, "sigma_e_ps": 22.0, "tdc_half_window_ps": 116.0,
            "clip_share": 0.0, "jitter_table": {k: 1.0 for k in m.JITTER_SOURCES}, "jitter_gain": 0.7,
            "jitter_dco_ps": 2.0, "dco_share_pct": {k: 25.0 for k in m.DCO_PATHS},
            "dco_l1m_dbc_hz": {k: -110.0 for k in m.DCO_PATHS},
            "lms_wander_pct": 0.2, "lms_converged": True, "spur_fcw": 17.0, "spur_hz": 763.0, "spur_unlocked": 0,
            "tdc_floor_mean_db": 0.1, "tdc_floor_channel_max_db": 0.2, "tdc_floor_inloop_error_db": 0.6,
            "tdc_floor_inloop_dbc_hz": -103.0, "tdc_floor_formula_dbc_hz": -103.1, "s3_kerr_pct": 1.0,
            "s3_spur_dbc": -39.0, "spur_by_channel": {}, "tdc_floor_by_channel": {}}
    for order in ((True, False), (False, True)):
        for ok in order:
            out = dict(base)
            sig = 22.0 if ok else 60.0
            out.update(sigma_e_ps=sig, **m.jitter_verdict(10.0, 10.2, 9.9, sig, 116.0))
            got = _printed("\n".join(modelbench.report(out) + modelbench.table(out)))
            assert got["jitter_valid"] == ("1" if ok else "0")
            assert ("jitter_ps" in got) is ok
            assert float(got["jitter_linear_ps"]) == 10.0
            assert all(f"jitter_{k}_ps" in got for k in m.JITTER_SOURCES)
