# ==============================================================================================================
# test_rawfile: known answers of the raw-file reader (maaedgepredictclock/rawfile.py) on ngspice's own
# files and on files written here
# ==============================================================================================================
# tests/cases holds ngspice's files of tests/cases/make_rc_cases.sh (rc.cir, rc_two.cir: an RC low-pass,
# R = 1 kohm, C = 1 pF), whose answers are known in closed form.

from pathlib import Path

import numpy as np
import pytest

from maaedgepredictclock.rawfile import read_raw, read_raw_plots

# ------------------------------------------------------------------------------------------- the RC cases

CASES = Path(__file__).parent / "cases"
R, C = 1e3, 1e-12
TAU = R * C
TD, TR = 0.5e-9, 10e-12  # the PULSE's delay and rise time in rc.cir


def rc_step(t):
    """v(out) of the RC for a 0-to-1 V ramp from TD to TD + TR, V."""
    t = np.asarray(t)
    x = t - TD
    ramp = (x - TAU * (1 - np.exp(-x / TAU))) / TR
    after = 1 - TAU / TR * (np.exp(-(x - TR) / TAU) - np.exp(-x / TAU))
    return np.where(x <= 0, 0.0, np.where(x < TR, ramp, after))


# ----------------------------------------------------------------------------- writer

def write_raw(path, names, types, data, fmt="binary", complex_=False, plotname="Transient Analysis",
              npoints=None):
    """Write an ngspice-style raw file; ``data`` is (points, vars). Returns the path."""
    data = np.asarray(data, dtype=complex if complex_ else float)
    n = data.shape[0] if npoints is None else npoints
    head = ["Title: * written by the test", "Date: none", f"Plotname: {plotname}",
            f"Flags: {'complex' if complex_ else 'real'}", f"No. Variables: {len(names)}",
            f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{nm}\t{ty}" for k, (nm, ty) in enumerate(zip(names, types))]
    if fmt == "binary":
        head.append("Binary:")
        if complex_:
            flat = np.empty((data.shape[0], 2 * data.shape[1]))
            flat[:, 0::2], flat[:, 1::2] = data.real, data.imag
        else:
            flat = data
        body = flat.astype("<f8").tobytes()
    else:
        head.append("Values:")
        lines = []
        for k, row in enumerate(data):
            vals = [f"{x.real:.15e},{x.imag:.15e}" if complex_ else f"{x:.15e}" for x in row]
            lines.append(f" {k}\t{vals[0]}")
            lines += [f"\t{v}" for v in vals[1:]]
            lines.append("")
        body = ("\n".join(lines) + "\n").encode()
    Path(path).write_bytes(("\n".join(head) + "\n").encode() + body)
    return Path(path)


def sample_tran(n=7):
    t = np.linspace(0, 6e-9, n)
    return t, np.column_stack([t, 1.8 * np.sin(2e9 * t), -1e-3 * np.cos(3e9 * t)])


# ----------------------------------------------------------------------------- ngspice's files

@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_ngspice_tran_known_answer(fmt):
    d = read_raw(CASES / f"rc_tran_{fmt}.ngraw")
    assert list(d) == ["time", "v(in)", "v(out)", "i(v1)"]
    t = d["time"]
    assert t.size == 26 and t.dtype == float
    assert t[-1] == pytest.approx(5e-9, rel=1e-12)
    # v(out) against the closed form: 3e-4 V seen, a 2x error in tau would be near 0.2 V
    assert np.max(np.abs(d["v(out)"] - rc_step(t))) < 2e-3
    assert d["v(out)"][-1] == pytest.approx(1 - np.exp(-(5e-9 - TD - TR / 2) / TAU), abs=2e-3)
    # ngspice's source current flows into the + node: the source delivers, so i(v1) < 0
    np.testing.assert_allclose(d["i(v1)"], -(d["v(in)"] - d["v(out)"]) / R, atol=1e-12)
    assert d["i(v1)"][t > 0.6e-9].max() < 0


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_ngspice_ac_known_answer(fmt):
    d = read_raw(CASES / f"rc_ac_{fmt}.ngraw")
    f = d["frequency"]
    assert np.isrealobj(f) and f.size == 17
    np.testing.assert_allclose(f[[0, -1]], [1e6, 1e10], rtol=1e-12)
    h = 1 / (1 + 2j * np.pi * f * TAU)
    assert np.iscomplexobj(d["v(out)"])
    np.testing.assert_allclose(d["v(out)"], h, rtol=1e-9, atol=1e-12)
    # the phase lags (negative imaginary part): a swapped re/im or sign would fail here
    assert np.all(d["v(out)"].imag < 0)
    np.testing.assert_allclose(d["i(v1)"], -(1 - h) / R, rtol=1e-9, atol=1e-15)


def test_binary_and_ascii_agree():
    for kind in ("tran", "ac"):
        b = read_raw(CASES / f"rc_{kind}_binary.ngraw")
        a = read_raw(CASES / f"rc_{kind}_ascii.ngraw")
        assert list(a) == list(b)
        for k in a:
            np.testing.assert_allclose(a[k], b[k], rtol=1e-14, atol=1e-30)


def test_ngspice_two_plots_last_is_returned():
    path = CASES / "rc_two_binary.ngraw"
    plots = read_raw_plots(path)
    assert [p["plotname"] for p in plots] == ["AC Analysis", "Transient Analysis"]
    # the AC scale is real although ngspice -r leaves its imaginary part unset
    assert np.isrealobj(plots[0]["vectors"]["frequency"])
    d = read_raw(path)
    assert "time" in d and "frequency" not in d
    assert np.max(np.abs(d["v(out)"] - rc_step(d["time"]))) < 2e-3
    ac = plots[0]["vectors"]
    np.testing.assert_allclose(ac["v(out)"], 1 / (1 + 2j * np.pi * ac["frequency"] * TAU), rtol=1e-9)


def test_ngspice_interp_point_count_is_refused():
    # ngspice 45 -r with .options interp: header says 26 points, data hold 69
    with pytest.raises(ValueError, match="do not begin a new plot"):
        read_raw(CASES / "rc_two_interp.ngraw")


def test_wanted_vectors_case_insensitive_and_missing():
    path = CASES / "rc_tran_binary.ngraw"
    d = read_raw(path, ["V(OUT)"])
    assert list(d) == ["time", "v(out)"]
    with pytest.raises(ValueError, match=r"v\(nope\).*not in plot"):
        read_raw(path, ["v(out)", "v(nope)"])


# ----------------------------------------------------------------------------- files written here

@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_written_real_round_trip(tmp_path, fmt):
    t, data = sample_tran()
    p = write_raw(tmp_path / "x.raw", ["time", "v(a)", "i(vdd)"], ["time", "voltage", "current"],
                  data, fmt)
    d = read_raw(p)
    np.testing.assert_allclose(d["time"], t, rtol=1e-14)
    np.testing.assert_allclose(d["v(a)"], data[:, 1], rtol=1e-14)
    np.testing.assert_allclose(d["i(vdd)"], data[:, 2], rtol=1e-14)


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_written_complex_round_trip(tmp_path, fmt):
    f = np.array([1e3, 1e6, 1e9])
    data = np.column_stack([f, 0.5 - 0.25j * np.arange(3), 1j * np.ones(3)])
    p = write_raw(tmp_path / "a.raw", ["frequency", "v(x)", "v(y)"], ["frequency", "voltage", "voltage"],
                  data, fmt, complex_=True, plotname="AC Analysis")
    d = read_raw(p)
    assert np.isrealobj(d["frequency"])
    np.testing.assert_allclose(d["v(x)"], data[:, 1])
    np.testing.assert_allclose(d["v(y)"], data[:, 2])


def test_written_two_plots_last_wins(tmp_path):
    t, data = sample_tran()
    a = write_raw(tmp_path / "a.raw", ["time", "v(a)"], ["time", "voltage"], data[:, :2])
    b = write_raw(tmp_path / "b.raw", ["time", "v(b)"], ["time", "voltage"], 2 * data[:3, :2],
                  fmt="ascii")
    both = tmp_path / "ab.raw"
    both.write_bytes(a.read_bytes() + b.read_bytes())
    d = read_raw(both)
    assert list(d) == ["time", "v(b)"]
    np.testing.assert_allclose(d["v(b)"], 2 * data[:3, 1])
    assert len(read_raw_plots(both)) == 2


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothere.raw"):
        read_raw(tmp_path / "nothere.raw")


def test_empty_file(tmp_path):
    p = tmp_path / "empty.raw"
    p.write_bytes(b"")
    with pytest.raises(ValueError, match="empty"):
        read_raw(p)


def test_truncated_binary_ngspice_file(tmp_path):
    src = (CASES / "rc_tran_binary.ngraw").read_bytes()
    p = tmp_path / "cut.raw"
    p.write_bytes(src[:-20])
    with pytest.raises(ValueError, match=r"cut\.raw: truncated binary data.*26 points.*25 whole"):
        read_raw(p)


def test_truncated_ascii_ngspice_file(tmp_path):
    src = (CASES / "rc_tran_ascii.ngraw").read_bytes()
    p = tmp_path / "cut.raw"
    p.write_bytes(src[: len(src) // 2])
    with pytest.raises(ValueError, match="truncated ascii data"):
        read_raw(p)


def test_truncated_header(tmp_path):
    src = (CASES / "rc_tran_binary.ngraw").read_bytes()
    p = tmp_path / "head.raw"
    p.write_bytes(src[: src.index(b"\nVariables:") + 1])
    with pytest.raises(ValueError, match="truncated header"):
        read_raw(p)


@pytest.mark.parametrize("old,new,msg", [
    (b"No. Points: 26", b"No. Points: 2x", "'No. Points' is not an integer"),
    (b"No. Variables: 4", b"No. Variables: 0", "'No. Variables' is 0"),
    (b"Flags: real", b"Flags: fuzzy", "neither real nor complex"),
    (b"Plotname:", b"Plotnme:", "garbled header line"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "garbled variable line 2"),
])
def test_garbled_header(tmp_path, old, new, msg):
    src = (CASES / "rc_tran_binary.ngraw").read_bytes()
    assert old in src
    p = tmp_path / "bad.raw"
    p.write_bytes(src.replace(old, new, 1))
    with pytest.raises(ValueError, match=msg):
        read_raw(p)


def test_garbled_ascii_value(tmp_path):
    t, data = sample_tran()
    p = write_raw(tmp_path / "x.raw", ["time", "v(a)", "i(vdd)"], ["time", "voltage", "current"],
                  data, "ascii")
    txt = p.read_text().replace("\n 3\t", "\n 3\t1.0q", 1)
    p.write_text(txt)
    with pytest.raises(ValueError, match="garbled ascii data: point 3"):
        read_raw(p)


def test_trailing_garbage(tmp_path):
    t, data = sample_tran()
    p = write_raw(tmp_path / "x.raw", ["time", "v(a)"], ["time", "voltage"], data[:, :2])
    p.write_bytes(p.read_bytes() + b"\x00\x01garbage")
    with pytest.raises(ValueError, match="do not begin a new plot"):
        read_raw(p)


def test_nan_in_data(tmp_path):
    t, data = sample_tran()
    data[4, 1] = np.nan
    p = write_raw(tmp_path / "x.raw", ["time", "v(a)", "i(vdd)"], ["time", "voltage", "current"], data)
    with pytest.raises(ValueError, match=r"v\(a\).*NaN"):
        read_raw(p)


def test_time_going_backwards(tmp_path):
    t, data = sample_tran()
    data[[2, 3], 0] = data[[3, 2], 0]
    p = write_raw(tmp_path / "x.raw", ["time", "v(a)", "i(vdd)"], ["time", "voltage", "current"], data)
    with pytest.raises(ValueError, match="time vector decreases"):
        read_raw(p)
