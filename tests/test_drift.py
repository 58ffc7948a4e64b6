# ==============================================================================================================
# test_drift: known-answer tests of the model's supply and temperature ramp (model.py M19 to M22) and its bench
# ==============================================================================================================
"""Each answer is known without the model: hand arithmetic of the RTL's formulas (rtl/sequencer.sv,
rtl/kr_divider.sv), or the logic bench's recorded result on the same plant (README section 5.3), tight enough to
catch a factor of 2, a swapped sign or a missing input. The band records are the logic bench's typed tt figures
(maaedgepredictclock/plant.py), not a measurement."""

from __future__ import annotations

import copy
import json

import numpy as np
import pytest

from maaedgepredictclock import driftbench as db
from maaedgepredictclock import model as m
from maaedgepredictclock import plant

FCW_1237 = 810680                        # 12.37 in UQ5.16, the logic bench's band_hop channel


@pytest.fixture(scope="module")
def rec_tt() -> np.ndarray:
    b = plant.corner_blocks("tt")
    return np.stack([b.f32_hz, b.f224_hz], axis=1)


@pytest.fixture(scope="module")
def fig() -> dict:
    return db.detector_figures()


# ------------------------------------------------------------------------------------------- M19, M20

def test_ramp_records_by_hand():
    a = np.array([[800e6, 900e6], [700e6, 780e6]])
    b = np.array([[700e6, 760e6], [650e6, 690e6]])
    assert np.array_equal(m.ramp_records(a, b, 0.0), a)
    assert np.array_equal(m.ramp_records(a, b, 1.0), b)
    # a quarter of the way: 800 - 25 = 775, 900 - 35 = 865 (x doubled gives 750, the sign swapped 825)
    np.testing.assert_allclose(m.ramp_records(a, b, 0.25), [[775e6, 865e6], [687.5e6, 757.5e6]], rtol=1e-12)


def test_recorded_frequency_by_hand():
    # 16 N_lo at OTW 512 (fine 32); fine 224 reads 16 N_hi less the 21845/2^22 rounding of 1/192
    assert m.rec_freq16(512, 3000, 3400) == 48000
    assert m.rec_freq16(3584, 3000, 3400) == 48000 + (3072 * 400 * 21845 >> 22) == 54399
    # below fine 32 the arithmetic shift floors: -512*400*21845/2^22 = -1066.7 -> -1067
    assert m.rec_freq16(0, 3000, 3400) == 46933
    assert m.rec_freq16(4095, 8000, 8191) <= (1 << 18) - 1


def test_otw0_by_hand():
    assert m.otw0_of(16 * 3000, 3000, 2048) == 512
    assert m.otw0_of(16 * 3000 + 100, 3000, 2048) == 562        # 100 x 2048/4096 = 50
    assert m.otw0_of(16 * 3000 - 100, 3000, 2048) == 462
    assert m.otw0_of(16 * 3000 + 10**6, 3000, 2048) == 4095
    assert m.otw0_of(0, 3000, 2048) == 0


def test_measured_gb_by_hand():
    # dF = 2000 x 50000/50000 = 2000, G = 4096 x 1000/2000 = 2048, inside [1000, 4000]
    assert m.gb_measured(1000, 2000, 50000, 50000, 2000) == 2048
    # the recorded step scaled to the present frequency: T16/F16 = 0.8 -> dF = 1600, G = 2560 (T16 left out: 2048)
    assert m.gb_measured(1000, 2000, 50000, 40000, 2000) == 2560
    assert m.gb_measured(-1000, -2000, 50000, 40000, 2000) == 2560          # magnitudes, as the RTL takes them
    assert m.gb_measured(100, 2000, 50000, 50000, 2000) == 1000              # kept at half the record's
    assert m.gb_measured(1000, 2000, 50000, 25000, 2000) == 4000             # 8192 kept at twice the record's
    assert m.gb_measured(4000, 1000, 50000, 25000, 9000) == 16383            # 32768, the register saturates (UQ10.4)


def test_sequencer_constants_by_name(tmp_path):
    p = m.rtl_seq_params()
    assert (p["HOP_N"], p["HOP_HI"], p["HOP_LO"], p["HOP_ACQ"], p["HOP_MAX"]) == (256, 240, 16, 64, 1024)
    f = tmp_path / "pkg.sv"
    text = m.PKG.read_text()
    f.write_text(text.replace("HOP_MAX", "HOP_LIMIT"))
    with pytest.raises(m.ModelError, match="HOP_MAX"):
        m.rtl_seq_params(f)


# ------------------------------------------------------------------------------------------- M21

def test_no_drift_holds_the_select_gain(rec_tt, fig):
    r = m.drift_run(rec_tt, rec_tt, FCW_1237, (2000, 2000, 0), fig)
    rs = m.band_records(rec_tt)
    band, _ = m.select(FCW_1237, rs)
    kd = (rec_tt[band, 1] - rec_tt[band, 0]) / 192
    g = kd / m.F_REF * rs["g_b"][band] / 16 * r["g_side"]
    assert 0 <= r["locked_at"] < 2000 and not r["hops"] and not r["drops"] and r["net_slips"] == 0
    np.testing.assert_allclose(r["gain"][r["locked_at"]:], g, rtol=1e-12)
    assert 0.97 < g < 1.03 and 0.99 < r["g_side"] < 1.01
    # SELECT's OTW_0 with the sequencer's arithmetic (T16 = FCW x 4096): the fine code starts there
    assert r["otw0"] >> 4 == m.otw0_of(FCW_1237 >> 4, int(rs["n_lo"][band]), int(rs["g_b"][band])) >> 4


@pytest.mark.parametrize("scale, hops, step", [(0.88, 2, -1), (1.12, 1, +1)])
def test_scaled_drift_as_the_logic_bench(rec_tt, fig, scale, hops, step):
    # the logic bench's band_hop cases (the RTL on the same plant, a pure frequency scale over 96,000 cycles):
    # 2 hops slower, 1 hop faster, one band a hop, LOCKED kept, no cycle slipped, the fine code off its rails
    r = m.drift_run(rec_tt, rec_tt * scale, FCW_1237, (2000, 96000, 2048), fig)
    assert len(r["hops"]) == hops and all(h["to"] == h["from"] + step for h in r["hops"])
    assert all("gb_measured" in h for h in r["hops"])
    assert not r["drops"] and r["net_slips"] == 0 and not r["losses"]
    fine = r["fine"][r["locked_at"]:]
    assert fine.min() > 0 and fine.max() < 255
    # the re-based OTW lands near the frequency before the hop: the loop's phase stays inside the TDC's range
    assert np.max(np.abs(r["phi"][r["locked_at"]:])) < 0.1
    # G_b in use: the new band's record from the hop's ACQUIRE form on, the measured one after the division
    hold, ramp = 2000, 96000
    for h in r["hops"]:
        for at, gb in ((h["cycle"] + 5, h["gb_record"]), (h["settled_cycle"] + 5, h["gb_measured"])):
            x = min((at + 3 - hold) / ramp, 1.0)
            rec = m.ramp_records(rec_tt, rec_tt * scale, x)[h["to"]]
            want = (rec[1] - rec[0]) / 192 / m.F_REF * gb / 16 * r["g_side"]
            np.testing.assert_allclose(r["gain"][at], want, rtol=1e-9)


def test_fine_gain_drift_moves_the_loop_gain(rec_tt, fig):
    # the fine gain halved, the band frequencies kept: K_DCO and so the gain fall to half before any hop
    b = rec_tt.copy()
    b[:, 1] = b[:, 0] + 0.5 * (rec_tt[:, 1] - rec_tt[:, 0])
    r = m.drift_run(rec_tt, b, FCW_1237, (2000, 20000, 0), fig)
    g = r["gain"]
    assert not r["hops"]
    np.testing.assert_allclose(g[-1] / g[1999], 0.5, rtol=2e-3)
    np.testing.assert_allclose(g[2000 + 10000 - 3] / g[1999], 0.75, rtol=2e-3)   # half way, three cycles ahead


def test_a_run_never_locked_counts(rec_tt, fig):
    out = m.drift_figures(rec_tt, rec_tt, (FCW_1237,), (60, 100, 0), fig)
    assert out["drift_lock_drops"] == 2 and out["drift_slips"] == 2          # both ways, LOCKED only after 127


def test_a_run_with_no_band_counts_as_never_locked(rec_tt, fig):
    # at the cold extreme every band at half its frequency: SELECT finds no band (CAL_FAIL) from cold, so the cold to
    # hot run counts one and gives no gain; hot to cold still runs
    cold = rec_tt * 0.5
    out = m.drift_figures(cold, rec_tt, (FCW_1237,), (60, 100, 0), fig)
    assert out["drift_cal_fail"] == 1 and out["drift_lock_drops"] == 2
    assert [r.get("cal_fail", "") != "" for r in out["runs"]] == [True, False]
    with pytest.raises(m.ModelError, match="no band in any run"):
        m.drift_figures(cold, cold, (FCW_1237,), (60, 100, 0), fig)


# ------------------------------------------------------------------------------------------- bench

def _bands_file(tmp_path, cold, hot) -> dict:
    d = {"run": "typed from plant.py tt", "corner": "tt", "extremes": {
        n: {**db.EXTREMES[n], "bands": [{"band": i, "f32_hz": float(r[0]), "f224_hz": float(r[1])}
                                        for i, r in enumerate(rec)]} for n, rec in (("cold", cold), ("hot", hot))}}
    return d


@pytest.mark.parametrize("fault", ["drop", "nan", "short", "falling"])
def test_bands_fault_fails(tmp_path, rec_tt, fault):
    d = _bands_file(tmp_path, rec_tt, rec_tt)
    rows = d["extremes"]["hot"]["bands"]
    if fault == "drop":
        del rows[7]["f224_hz"]
    elif fault == "nan":
        rows[7]["f32_hz"] = float("nan")
    elif fault == "short":
        rows.pop()
    else:
        rows[7]["f224_hz"] = rows[7]["f32_hz"] * 0.9
    with pytest.raises(m.ModelError):
        db.load_bands(d)
    f = tmp_path / "bands.json"
    f.write_text(json.dumps(d))
    assert db.main(["--bands", str(f)]) != 0


def test_bench_fails_when_the_bands_cannot_be_measured(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(k, raising=False)
    assert db.main([]) != 0
    assert "band records failed" in capsys.readouterr().err


def test_extreme_header(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text("* tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = {"dir": tmp_path, "SIGNOFF_HEADER": str(h), "SIGNOFF_CORNER": "tt", "vdd": 1.8}
    e = db.extreme_env(env, "cold", -40.0, 1.89)
    text = (tmp_path / "cold" / "header.spice").read_text()
    assert ".temp -40\n" in text and ".param vdd=1.89\n" in text and ".temp 27" not in text
    assert e["vdd"] == 1.89 and e["dir"] == tmp_path / "cold" and (tmp_path / "cold" / ".spiceinit").exists()
    h.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(RuntimeError, match="temp"):
        db.extreme_env(env, "hot", 125.0, 1.71)


def test_bench_prints_every_figure(tmp_path, rec_tt, monkeypatch, capsys):
    monkeypatch.setattr(db, "CHANNELS", (FCW_1237,))
    monkeypatch.setattr(db, "HOLD_CYCLES", 2000)
    monkeypatch.setattr(db, "RAMP_CYCLES", 48000)
    monkeypatch.setattr(db, "END_CYCLES", 1000)
    f = tmp_path / "bands.json"
    f.write_text(json.dumps(_bands_file(tmp_path, rec_tt, rec_tt * 0.94)))
    assert db.main(["--bands", str(f)]) == 0
    got = {}
    for ln in capsys.readouterr().out.splitlines():
        if "=" in ln and not ln.startswith("#"):
            k, v = ln.split("=")
            got[k.strip()] = float(v)
    for k in ("drift_slips", "drift_hops", "loop_gain_min", "loop_gain_max", "bw_min_mhz", "bw_max_mhz",
              "peaking_db"):
        assert k in got
    assert got["drift_slips"] == 0 and got["drift_hops"] >= 2          # one hop each way at least
    assert 0.9 < got["loop_gain_min"] <= got["loop_gain_max"] < 1.1


def test_extremes_run_one_after_the_other(tmp_path, monkeypatch):
    # cold then hot, never side by side (one ngspice run at a time: signoff's 8 workers fill CI's 8 cores)
    from maaedgepredictclock import blocks
    import threading
    import time
    h = tmp_path / "header.spice"
    h.write_text("* slow\n.temp 125\n.param vdd=1.71\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt dtc FREF_P VDD VSS\n.ends\n")
    env = {"dir": tmp_path, "SIGNOFF_HEADER": str(h), "SIGNOFF_CORNER": "slow", "vdd": 1.71,
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    order, now, peak, lock = [], [0], [0], threading.Lock()

    def bands(e):
        with lock:
            now[0] += 1
            peak[0] = max(peak[0], now[0])
        order.append(e["SIGNOFF_CORNER"])
        time.sleep(0.05)
        with lock:
            now[0] -= 1
        return [{"band": b, "f32_hz": 1e9 - b * 1e7, "f224_hz": 1.1e9 - b * 1e7} for b in range(32)]
    monkeypatch.setattr(blocks, "measure_bands", bands)
    out = db.measure_extremes(env)
    assert peak[0] == 1 and order == ["slow at -40 C, 1.89 V", "slow at 125 C, 1.71 V"]
    assert set(out["extremes"]) == {"cold", "hot"}
    assert "the DTC extracted, the other blocks schematic" in out["run"]
