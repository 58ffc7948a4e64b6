# ==============================================================================================================
# test_dcoconvergence: known answers of the dco_convergence bench's measurements and its decks
# (maaedgepredictclock/dcoconvergence.py)
# ==============================================================================================================
# Synthetic edge times with known answers (window frequency, drift a reference cycle, settling time, the step
# test's ppm), garbled or short inputs that must raise, and the decks' step rule taken from the loop bench.

from __future__ import annotations

import math

import numpy as np
import pytest

from maaedgepredictclock import dcoconvergence as dc
from maaedgepredictclock import loopcal, loopspice

# ------------------------------------------------------------------------------------------- synthetic edges

F0 = 899.5e6


def edges_of(phase, t_end: float, f_max: float = 1e9) -> np.ndarray:
    """Rise times where a phase (in cycles, increasing) crosses whole numbers, from a fine grid."""
    t = np.linspace(0.0, t_end, int(t_end * f_max * 400) + 1)
    ph = phase(t)
    k = np.arange(math.ceil(ph[0] + 1e-9), math.floor(ph[-1]) + 1)
    return np.interp(k, ph, t)


def ramp_edges(f0: float, ppm_per_cycle: float, t_end: float) -> np.ndarray:
    """Edges of f(t) = f0 (1 + a t), a set so that f moves ppm_per_cycle every reference cycle (exact roots)."""
    a = ppm_per_cycle * 1e-6 / loopspice.T_REF
    k = np.arange(1, int(f0 * t_end * (1 + a * t_end)) + 1)
    if a == 0:
        return k / f0
    return (np.sqrt(1 + 2 * a * k / f0) - 1) / a


# ------------------------------------------------------------------------------------------- known answers

def test_window_frequency_of_a_steady_clock():
    e = np.arange(1, 3000) / F0
    assert dc.window_frequency(e, 1e-6, 1.1e-6) == pytest.approx(F0, rel=1e-12)


def test_window_frequency_counts_whole_periods_only():
    # 10 periods of 1 ns inside a window that starts and ends mid-period: 10/10 ns, not 10.6/10.6 ns or 11/10.6 ns
    e = np.arange(0, 40) * 1e-9
    assert dc.window_frequency(e, 4.7e-9, 15.3e-9) == pytest.approx(1e9, rel=1e-12)


def test_drift_of_a_linear_ramp():
    # 5 ppm a reference cycle: every window pair reads 5 (a factor of 2 or a swapped sign fails)
    e = ramp_edges(F0, 5.0, 3e-6)
    starts, f = dc.window_profile(e, 3e-6)
    assert starts.size == 30 and starts[1] == pytest.approx(100e-9)
    d = dc.drift_per_cycle(f)
    assert d.size == 29
    assert np.all(np.abs(d - 5.0) < 0.1)
    assert np.all(np.abs(dc.drift_per_cycle(f[::-1]) + 5.0) < 0.1)


def test_profile_frequency_is_the_window_middle():
    e = ramp_edges(F0, 5.0, 3e-6)
    _, f = dc.window_profile(e, 3e-6)
    a = 5e-6 / loopspice.T_REF
    mid = (np.arange(30) + 0.5) * 100e-9
    assert np.all(np.abs(f / (F0 * (1 + a * mid)) - 1) < 2e-6)


def test_settling_time_of_an_exponential_approach():
    # f = f_inf (1 - A exp(-t/tau)): the drift is A T_REF/tau exp(-t/tau) = 80 ppm exp(-t/tau) a cycle, under 10 ppm
    # after tau ln 8 = 1.04 us (first boundary 1.1 us) and under 2 ppm after tau ln 40 = 1.84 us (1.9 us)
    amp, tau = 2e-3, 0.5e-6
    e = edges_of(lambda t: F0 * (t - amp * tau * (1 - np.exp(-t / tau))), 3e-6)
    starts, f = dc.window_profile(e, 3e-6)
    d = dc.drift_per_cycle(f)
    k = 10                                     # boundary at 1.0 us
    assert d[k - 1] == pytest.approx(80.0 * math.exp(-1.0e-6 / tau), rel=0.01)
    assert dc.settled_after(starts[1:], d, 10.0) == pytest.approx(1.1e-6)
    assert dc.settled_after(starts[1:], d, 2.0) == pytest.approx(1.9e-6)


def test_settled_after_edge_cases():
    b = np.array([1.0, 2.0, 3.0, 4.0])
    assert dc.settled_after(b, [1, 1, 1, 1], 2) == 1.0
    assert dc.settled_after(b, [5, -5, 1, 1], 2) == 3.0          # |drift|: a negative drift counts too
    assert math.isnan(dc.settled_after(b, [1, 1, 1, 5], 2))       # not settled within the run


def test_halving_ppm_sign_and_size():
    e = np.arange(1, 3000) / F0
    e2 = np.arange(1, 3000) / (F0 * (1 + 15e-6))
    fa, fb, ppm = dc.halving_ppm(e, e2, 2e-6, 3e-6)
    assert fa == pytest.approx(F0, rel=1e-12)
    assert ppm == pytest.approx(15.0, abs=0.01)
    assert dc.halving_ppm(e2, e, 2e-6, 3e-6)[2] == pytest.approx(-15.0, abs=0.01)


def test_window_mean():
    t = np.linspace(0, 1e-6, 1001)
    assert dc.window_mean(t, 0.5 + 0 * t, 0.1e-6, 0.2e-6) == pytest.approx(0.5)
    assert dc.window_mean(t, t * 1e6, 0.1e-6, 0.3e-6) == pytest.approx(0.2)


def test_spice_times_and_halving():
    assert dc.spice_seconds("20p") == pytest.approx(20e-12)
    assert dc.spice_seconds("2.5e-12") == pytest.approx(2.5e-12)
    assert dc._halved("20p", 1) == "10p" and dc._halved("5p", 1) == "2.5p" and dc._halved("20p", 2) == "5p"


# ------------------------------------------------------------------------------------------- garbled input

def test_garbled_or_short_input_raises():
    e = np.arange(1, 3000) / F0
    with pytest.raises(ValueError):
        dc.window_frequency(e, 1e-6, 1e-6 + 0.5 / F0)         # one rise in the window
    bad = e.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        dc.window_frequency(bad, 0, 3e-6)
    back = e.copy()
    back[100], back[101] = back[101], back[100]
    with pytest.raises(ValueError):
        dc.window_frequency(back, 0, 3e-6)
    with pytest.raises(ValueError):
        dc.window_profile(e[e < 2.5e-6], 3e-6)                # the run stops before the last window
    with pytest.raises(ValueError):
        dc.window_profile(e, 0.15e-6)                         # not whole windows
    with pytest.raises(ValueError):
        dc.drift_per_cycle([F0])
    with pytest.raises(ValueError):
        dc.drift_per_cycle([F0, float("nan"), F0])
    with pytest.raises(ValueError):
        dc.settled_after([1.0, 2.0], [1.0], 2.0)
    with pytest.raises(ValueError):
        dc.spice_seconds("20 ps please")
    with pytest.raises(ValueError):
        dc.window_mean(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.2, 0.3)


# ------------------------------------------------------------------------------------------- the decks

def test_runs_use_the_loop_benchs_options_and_step_rule(monkeypatch, tmp_path):
    """run_dco writes the loop bench's DCO top, start (DCO_KICK) and options, and the step rule it is given."""
    seen = {}
    monkeypatch.setattr(loopcal, "dco_cal_top", lambda env: "* top\n")
    monkeypatch.setattr(loopspice, "includes",
                        lambda env, levels, name, body="": "* includes " + " ".join(levels) + "\n")
    monkeypatch.setattr(loopcal, "DCO_KICK", ".ic v(xdco.n1)=0\n")

    def fake_run(env, deck, name):
        seen[name] = deck
        t = np.linspace(0, 0.4e-6, 40001)
        return {"time": t, "v(ckv)": 0.9 + 0.9 * np.sin(2 * np.pi * F0 * t), "v(vbn)": 0 * t + 0.6,
                "v(vbp)": 0 * t + 1.1}
    monkeypatch.setattr(loopspice, "run_ngspice", fake_run)
    env = {"vdd": 1.8, "SIGNOFF_CORNER": "tt", "dir": tmp_path}
    r = dc.run_dco(env, 3, 140, dc._halved(loopcal.TRAN_STEP, 1), dc._halved(loopcal.TRAN_MAX, 1), "conv_x", 0.4e-6)
    deck = seen["conv_x"]
    assert loopcal.DCO_OPTIONS in deck and ".ic v(xdco.n1)=0" in deck and "spice/dco.spice" in deck
    step, ceil = loopcal.TRAN_STEP, loopcal.TRAN_MAX
    assert f"tran {dc._halved(step, 1)} 4.0000e-07 0 {dc._halved(ceil, 1)}" in deck
    assert "alterparam bb0=1" in deck and "alterparam bf2=1" in deck     # band 3, fine 140 = 0b10001100
    assert r["ck"].size > 300


def test_run_that_stops_early_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(loopcal, "dco_cal_top", lambda env: "* top\n")
    monkeypatch.setattr(loopspice, "includes", lambda env, levels, name, body="": "")
    t = np.linspace(0, 0.2e-6, 20001)
    monkeypatch.setattr(loopspice, "run_ngspice", lambda env, deck, name: {
        "time": t, "v(ckv)": 0.9 + 0.9 * np.sin(2 * np.pi * F0 * t), "v(vbn)": t, "v(vbp)": t})
    with pytest.raises(loopspice.BenchError):
        dc.run_dco({"vdd": 1.8, "SIGNOFF_CORNER": "tt", "dir": tmp_path}, 3, 140, "5p", "20p", "conv_y", 0.4e-6)


def test_main_prints_every_figure_and_runs_a_quarter_step_where_halving_misses(monkeypatch, tmp_path, capsys):
    """The bench's whole path on a stand-in simulator: a ring whose frequency reads 30 ppm lower at each halving
    of the step misses the 20 ppm bar, so a third run at a quarter of the step follows; every figure is printed."""
    monkeypatch.setattr(loopspice, "corner_env", lambda: {"vdd": 1.8, "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
                                                   "SIGNOFF_TEMP": "27", "dir": tmp_path})
    monkeypatch.setattr(loopcal, "kick_setup", lambda env, band=8, fine=128: None)
    monkeypatch.setattr(loopcal, "choose_band", lambda env, f, settle=True: {"band": 2, "fine_exact": 140.4})
    monkeypatch.setattr(loopcal, "dco_cal_top", lambda env: "* top\n")
    monkeypatch.setattr(loopspice, "includes", lambda env, levels, name, body="": "")
    decks = []

    def fake_run(env, deck, name):
        decks.append(deck)
        ceil = dc.spice_seconds(deck.split("\ntran ")[1].split()[3])
        f = F0 * (1 - 30e-6 * math.log2(20e-12 / ceil))
        t = np.linspace(0, 0.4e-6, 160001)
        return {"time": t, "v(ckv)": 0.9 - 0.9 * np.cos(2 * np.pi * f * t * (1 + 1e-6 * t / 1e-7)),
                "v(vbn)": 0.6 + 1e-9 * t / 1e-7, "v(vbp)": 1.1 + 0 * t}
    monkeypatch.setattr(loopspice, "run_ngspice", fake_run)
    assert dc.main(["--run-us", "0.4"]) == 0
    text = capsys.readouterr().out
    vals = dict(ln.split(" = ") for ln in text.splitlines() if " = " in ln and not ln.startswith("#"))
    assert len(decks) == 3
    assert float(vals["dco_step_halving_ppm"]) == pytest.approx(-30.0, abs=1.0)
    assert float(vals["dco_step_halving_pass"]) == 0
    assert float(vals["dco_step_halving_10p_ppm"]) == pytest.approx(-30.0, abs=1.0)
    for k in ("band", "fine", "dco_f_0p4us_mhz", "dco_vbn_halving_uv", "dco_vbn_halving_10p_uv", "cpu_s_5p",
              "dco_drift_max_late_ppm", "dco_settle_10ppm_reached"):
        assert k in vals, k
    assert vals["fine"] == "140"
