# ==============================================================================================================
# test_measure: known-answer tests of the waveform measurements (maaedgepredictclock/measure.py)
# ==============================================================================================================
# Each signal has an answer in closed form; tolerances are far below a factor of 2, a swapped edge or a swapped
# sign. Random sample times use fixed seeds.

import numpy as np
import pytest

from maaedgepredictclock import measure as m

# ------------------------------------------------------------------------------------------- signals

F0 = 37.3e6          # Hz, test sine
VDD = 1.8


def uneven_sine(periods=6, per_period=800, seed=1, phase=0.3):
    """v = 0.9 + 0.9 sin(2 pi F0 t + phase) on random sample times, and its time vector."""
    rng = np.random.default_rng(seed)
    n = periods * per_period
    t = np.sort(rng.uniform(0, periods / F0, n))
    t[0], t[-1] = 0.0, periods / F0
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * F0 * t + phase)


def sine_crossing_times(frac, periods, phase=0.3):
    """Times where 2 pi F0 t + phase = 2 pi (k + frac), inside [0, periods / F0]."""
    k = np.arange(-1, periods + 2)
    tt = (k + frac - phase / (2 * np.pi)) / F0
    return tt[(tt > 0) & (tt < periods / F0)]


# ----------------------------------------------------------------------------- crossings

def test_crossings_sine_rise_and_fall_at_known_times():
    t, v = uneven_sine()
    T = 1 / F0
    # level 1.35 V = 0.9 + 0.9*sin(x) with sin(x) = 1/2: rise at x = pi/6, fall at 5 pi/6
    rise = m.crossings(t, v, 1.35, "rise")
    fall = m.crossings(t, v, 1.35, "fall")
    np.testing.assert_allclose(rise, sine_crossing_times(1 / 12, 6), atol=1e-4 * T)
    np.testing.assert_allclose(fall, sine_crossing_times(5 / 12, 6), atol=1e-4 * T)
    both = m.crossings(t, v, 1.35, "both")
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])))


def test_crossings_mid_level_default_is_rise():
    t, v = uneven_sine(seed=7)
    got = m.crossings(t, v, 0.9)
    np.testing.assert_allclose(got, sine_crossing_times(0.0, 6), atol=1e-4 / F0)


def test_crossings_linear_interpolation_exact():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 1.0, 0.0])
    assert m.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert m.crossings(t, v, 0.25, "fall") == pytest.approx([2.5])   # 1 + 2*(0.75)
    # a sample exactly at the level is a crossing at that sample
    assert m.crossings([0, 1, 2], [0, 0.5, 1], 0.5, "rise") == pytest.approx([1.0])


def test_crossings_one_edge_kind_missing():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.8, 1.8, 0.0])        # only a fall
    assert m.crossings(t, v, 0.9, "fall") == pytest.approx([1.5])
    with pytest.raises(ValueError, match="no rising crossing of level 0.9"):
        m.crossings(t, v, 0.9, "rise")


@pytest.mark.parametrize("t,v,level,edge,msg", [
    ([], [], 0.5, "rise", "t: empty"),
    ([0, 1, 2], [0, 1], 0.5, "rise", "unequal lengths"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise", "v: NaN or infinite value at index 1"),
    ([0, np.nan, 2], [0, 1, 1], 0.5, "rise", "t: NaN"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise", "non-decreasing"),
    ([0, 1, 2], [0, 1, 0], 1.5, "both", r"no crossing of level 1.5: v spans \[0, 1\]"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up", "edge: must be"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise", "level: must be finite"),
])
def test_crossings_bad_input(t, v, level, edge, msg):
    with pytest.raises(ValueError, match=msg):
        m.crossings(t, v, level, edge)


# ----------------------------------------------------------------------------- frequency, ppm

def test_frequency_of_sine_edges():
    t, v = uneven_sine(periods=12, seed=3)
    f = m.frequency(m.crossings(t, v, 0.9, "rise"))
    assert f == pytest.approx(F0, rel=1e-5)
    f_fall = m.frequency(m.crossings(t, v, 0.9, "fall"))
    assert f_fall == pytest.approx(F0, rel=1e-5)


def test_frequency_window_picks_the_right_edges():
    # 10 edges 1 ns apart, then 10 edges 2 ns apart
    e = np.concatenate([np.arange(10) * 1e-9, 9e-9 + np.arange(1, 11) * 2e-9])
    assert m.frequency(e, t1=9e-9) == pytest.approx(1e9, rel=1e-12)
    assert m.frequency(e, t0=9.5e-9) == pytest.approx(0.5e9, rel=1e-12)
    # window ends inclusive: [9 ns, 29 ns] holds 11 edges over 20 ns
    assert m.frequency(e, 9e-9, 29e-9) == pytest.approx(10 / 20e-9, rel=1e-12)
    # whole: 19 intervals over 29 ns
    assert m.frequency(e) == pytest.approx(19 / 29e-9, rel=1e-12)


@pytest.mark.parametrize("edges,t0,t1,msg", [
    ([], None, None, "edge_times: empty"),
    ([1e-9], None, None, "at least 2 values"),
    ([0, 2e-9, 1e-9], None, None, "strictly increasing"),
    ([0, 1e-9, 1e-9], None, None, "strictly increasing"),
    ([0, np.nan, 2e-9], None, None, "NaN"),
    ([0, 1e-9, 2e-9, 3e-9], 1.5e-9, 2.5e-9, r"holds 1 edge\(s\)"),
    ([0, 1e-9, 2e-9], 2e-9, 1e-9, "must be after t0"),
])
def test_frequency_bad_input(edges, t0, t1, msg):
    with pytest.raises(ValueError, match=msg):
        m.frequency(edges, t0, t1)


def test_ppm_error_sign_and_scale():
    assert m.ppm_error(900.09e6, 900e6) == pytest.approx(100.0, rel=1e-9)
    assert m.ppm_error(899.91e6, 900e6) == pytest.approx(-100.0, rel=1e-9)
    # unequal values in both orders: not symmetric, so a swap is caught
    assert m.ppm_error(900e6, 900.09e6) == pytest.approx(-0.09e6 / 900.09e6 * 1e6, rel=1e-12)
    np.testing.assert_allclose(m.ppm_error([1.0, 1.5], 1.0), [0.0, 5e5])


@pytest.mark.parametrize("f,ft,msg", [
    (1.0, 0.0, "must be positive"),
    (1.0, -5.0, "must be positive"),
    (np.nan, 1.0, "f: must be finite"),
    ([], 1.0, "f: empty"),
    ("abc", 1.0, "not a number"),
])
def test_ppm_error_bad_input(f, ft, msg):
    with pytest.raises(ValueError, match=msg):
        m.ppm_error(f, ft)


# ----------------------------------------------------------------------------- sample, words

def test_sample_and_word_from_bits():
    t = np.array([0.0, 1e-9, 2e-9])
    assert m.sample(t, [0.0, 1.8, 0.0], [0.5e-9, 1.5e-9]) == pytest.approx([0.9, 0.9])
    word = 0b1011001  # 89; read with bit 6 first it would be 0b1001101 = 77
    levels = [np.array([VDD if (word >> b) & 1 else 0.02]) for b in range(7)]
    assert m.word_from_bits(levels, VDD / 2).tolist() == [89]
    with pytest.raises(ValueError, match="bit 3 at sample 0"):
        levels[3] = np.array([0.95])
        m.word_from_bits(levels, VDD / 2, margin=0.2)
    with pytest.raises(ValueError, match="outside the waveform"):
        m.sample(t, [0, 1, 0], [3e-9])


# ----------------------------------------------------------------------------- count_errors

def clock_and_strobes(f=873e6, t_end=400e-9, t_ref=20e-9, offset=0.3e-9, bits=7):
    edges = np.arange(0.1e-9, t_end, 1 / f)
    strobes = np.arange(offset, t_end, t_ref)
    counts = np.mod(np.searchsorted(edges, strobes, side="right") + 5, 2 ** bits)
    return strobes, counts, edges


def test_count_errors_none_across_wrap():
    s, c, e = clock_and_strobes()
    assert np.any(np.diff(c) < 0)  # the 7-bit count wraps in this run
    n, det = m.count_errors(s, c, e)
    assert n == 0 and len(det) == len(s) - 1
    assert {d["expected"] for d in det} == {17, 18}   # 20 ns at 873 MHz: 17.46 edges


@pytest.mark.parametrize("delta", [+1, -1])
def test_count_errors_one_bad_capture(delta):
    s, c, e = clock_and_strobes()
    c = c.copy()
    c[6] = (c[6] + delta) % 128
    n, det = m.count_errors(s, c, e)
    assert n == 2
    assert det[5]["counted"] - det[5]["expected"] == delta
    assert det[6]["counted"] - det[6]["expected"] == -delta
    assert not det[5]["ok"] and not det[6]["ok"] and det[4]["ok"]


def test_count_errors_bits_and_boundaries():
    # 7 bits: 120 -> 5 is 13 edges (a wrong modulus of 2**8 would read 141)
    s = [0.0, 1.0]
    e = np.linspace(0.05, 0.95, 13)
    assert m.count_errors(s, [120, 5], e)[0] == 0
    assert m.count_errors(s, [120, 5], e, bits=8)[0] == 1
    # an edge at a strobe's time belongs to the interval the strobe ends; edges outside unused
    n, det = m.count_errors([0.0, 1.0, 2.0], [0, 1, 1], [-0.5, 0.0, 1.0, 2.5])
    assert n == 0 and [d["expected"] for d in det] == [1, 0]
    # no edges at all: every interval expects 0
    assert m.count_errors([0.0, 1.0], [3, 3], [])[0] == 0


@pytest.mark.parametrize("s,c,e,bits,msg", [
    ([0.0], [0], [], 7, "at least 2 values"),
    ([0.0, 1.0], [0], [], 7, "unequal lengths"),
    ([1.0, 0.0], [0, 1], [], 7, "strictly increasing"),
    ([0.0, 1.0], [0, 128], [], 7, "outside 0 .. 127"),
    ([0.0, 1.0], [0, 1.5], [], 7, "not an integer"),
    ([0.0, 1.0], [0, np.nan], [], 7, "NaN"),
    ([0.0, 1.0], [0, 1], [0.5, 0.2], 7, "edge_times: must be non-decreasing"),
    ([0.0, 1.0], [0, 1], np.linspace(0.1, 0.9, 9), 3, "wraps"),
    ([0.0, 1.0], [0, 1], [], 0, "bits"),
])
def test_count_errors_bad_input(s, c, e, bits, msg):
    with pytest.raises(ValueError, match=msg):
        m.count_errors(s, c, e, bits=bits)


# ----------------------------------------------------------------------------- sign_errors

def test_sign_errors_up_then_down_both_orders():
    t = np.arange(40) * 20e-9
    u = np.full(40, 100.0)
    u[11:20] = 100 + np.arange(1, 10)      # rises after the step at 10.5 cycles
    u[20:31] = 109 - np.arange(1, 12)      # falls below its last value (109) after the step at 19.5
    steps = [10.5 * 20e-9, 19.5 * 20e-9]
    win = 5 * 20e-9
    n_wrong, n_zero, det = m.sign_errors(t, u, steps, [+1, -1], win)
    assert (n_wrong, n_zero) == (0, 0)
    assert [d["n"] for d in det] == [5, 5]
    assert [d["before"] for d in det] == [100.0, 109.0]
    # the opposite expectation: every sample wrong
    n_wrong, n_zero, _ = m.sign_errors(t, u, steps, [-1, +1], win)
    assert (n_wrong, n_zero) == (10, 0)
    # and mixed: only the first step's samples wrong
    n_wrong, _, det = m.sign_errors(t, u, steps, [-1, -1], win)
    assert n_wrong == 5 and det[0]["wrong"] == 5 and det[1]["wrong"] == 0


def test_sign_errors_reference_is_the_last_sample_before_the_step():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    u = np.array([0.0, 5.0, 10.0, 9.0, 11.0])  # from 10: -1 then +1 (from 0 both would be up)
    n_wrong, n_zero, det = m.sign_errors(t, u, [2.5], [+1], 2.0)
    assert (n_wrong, n_zero) == (1, 0) and det[0]["before"] == 10.0


def test_sign_errors_zero_changes_and_latency_window():
    t = np.arange(10.0)
    u = np.array([4, 4, 4, 4, 4, 4, 3, 6, 7, 8], dtype=float)  # step at 3.5: flat, dip, then up
    n_wrong, n_zero, _ = m.sign_errors(t, u, [3.5], [+1], 6.0)
    assert (n_wrong, n_zero) == (1, 2)      # t=4,5 zero; t=6 wrong; t=7..9 right
    # skip two cycles of latency: window (5.5, 9.5]
    n_wrong, n_zero, det = m.sign_errors(t, u, [3.5], [+1], (2.0, 6.0))
    assert (n_wrong, n_zero) == (1, 0) and det[0]["n"] == 4


@pytest.mark.parametrize("t,u,st,sg,w,msg", [
    ([], [], [1.0], [1], 1.0, "times: empty"),
    ([0, 1, 2], [0, 1], [0.5], [1], 1.0, "unequal lengths"),
    ([0, 1, 1], [0, 1, 2], [0.5], [1], 1.0, "strictly increasing"),
    ([0, 1, 2], [0, np.nan, 2], [0.5], [1], 1.0, "control: NaN"),
    ([0, 1, 2], [0, 1, 2], [0.5], [0], 1.0, r"must be \+1 or -1"),
    ([0, 1, 2], [0, 1, 2], [0.5], [2], 1.0, r"must be \+1 or -1"),
    ([0, 1, 2], [0, 1, 2], [0.5, 1.5], [1], 1.0, "unequal lengths"),
    ([0, 1, 2], [0, 1, 2], [0.0], [1], 1.0, "no sample of the control word before it"),
    ([0, 1, 2], [0, 1, 2], [0.5], [1], 0.2, "no sample in its window"),
    ([0, 1, 2], [0, 1, 2], [0.5], [1], (1.0, 0.5), "start < stop"),
    ([0, 1, 2], [0, 1, 2], [0.5], [1], -1.0, "start < stop"),
])
def test_sign_errors_bad_input(t, u, st, sg, w, msg):
    with pytest.raises(ValueError, match=msg):
        m.sign_errors(t, u, st, sg, w)


# ----------------------------------------------------------------------------- average_power

def uneven_time(n=20000, t_end=100e-9, seed=5):
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, t_end, n))
    t[0], t[-1] = 0.0, t_end
    return t


def test_average_power_fixed_supply_sign_convention():
    f, i0 = 50e6, 0.7e-3
    t = uneven_time()
    i = -i0 * (1 + 0.5 * np.sin(2 * np.pi * f * t))  # the supply delivers: ngspice's i < 0
    p = m.average_power(t, VDD, i, 20e-9, 80e-9)       # three whole periods
    assert p == pytest.approx(VDD * i0, rel=1e-5)
    # a source that absorbs power reads negative
    assert m.average_power(t, VDD, -i, 20e-9, 80e-9) == pytest.approx(-VDD * i0, rel=1e-5)


def test_average_power_varying_voltage_cross_term():
    f, i0 = 50e6, 1e-3
    t = uneven_time(seed=9)
    v = VDD + 0.1 * np.sin(2 * np.pi * f * t)
    i = -i0 * (1 + 0.4 * np.sin(2 * np.pi * f * t))
    # mean of v*(-i) over whole periods: VDD*i0 + 0.1*0.4*i0/2
    p = m.average_power(t, v, i, 0.0, 100e-9)
    assert p == pytest.approx(VDD * i0 + 0.02 * i0, rel=1e-5)


def test_average_power_window_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    i = np.array([0.0, -2.0, -2.0, 0.0])
    # over [0.5, 2.5]: current -1 at the ends, -2 inside: energy 1.5+2+1.5 = 5 (x VDD) over 2
    assert m.average_power(t, 1.0, i, 0.5, 2.5) == pytest.approx(1.75)
    assert m.average_power(t, 2.0, i, 1.0, 2.0) == pytest.approx(4.0)


@pytest.mark.parametrize("t,v,i,t0,t1,msg", [
    ([], 1.8, [], 0, 1, "t: empty"),
    ([0, 1, 2], 1.8, [0, 1], 0, 1, "unequal lengths"),
    ([0, 1, 2], [1.8, 1.8], [0, 1, 2], 0, 1, "unequal lengths"),
    ([0, 2, 1], 1.8, [0, 1, 2], 0, 1, "non-decreasing"),
    ([0, 1, 2], 1.8, [0, np.nan, 2], 0, 1, "i: NaN"),
    ([0, 1, 2], np.nan, [0, 1, 2], 0, 1, "v: must be finite"),
    ([0, 1, 2], 1.8, [0, 1, 2], 1, 1, "must be after t0"),
    ([0, 1, 2], 1.8, [0, 1, 2], 0.5, 3, "outside the waveform"),
])
def test_average_power_bad_input(t, v, i, t0, t1, msg):
    with pytest.raises(ValueError, match=msg):
        m.average_power(t, v, i, t0, t1)
