# =====================================================================================================
# test_rtl: the control logic's self-checking Icarus benches (tests/rtl/tb_*.sv), its lint, the loop
# latency that the benches measure, and the d_cosim build and deck (benches/logic_cosim.sp)
# =====================================================================================================
# Each Icarus bench prints "PASS tb_<name>: N checks" or "FAIL ..." lines; a bench that does not compile,
# does not finish or prints no PASS line fails here.
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f for f in (
    "pll_pkg.sv", "tdc_decode.sv", "phase_acc.sv", "phase_det.sv",
    "loop_filter.sv", "sigma_delta.sv", "kr_divider.sv", "band_search.sv", "dtc_cal.sv", "dtc_lms.sv",
    "lock_det.sv", "sequencer.sv", "pll_ctrl.sv", "pll_cosim.sv", "pll_regs.sv", "pll_top.sv")]
# benches that need more than the sources above: run by their own tests below
SPECIAL = {"tb_ctrl_identity"}   # a recorded design check against a given commit: make rtl-identity REF=...
BENCHES = sorted(p.stem for p in (ROOT / "tests" / "rtl").glob("tb_*.sv") if p.stem not in SPECIAL)


# ---- helpers
def run(cmd, cwd=ROOT, timeout=600):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def icarus(bench, tmp_path, extra=()):
    """Compile and run one bench with the logic; its whole output, after the PASS-line checks."""
    vvp = tmp_path / f"{bench}.vvp"
    comp = run(["iverilog", "-g2012", "-o", str(vvp), *map(str, RTL), *map(str, extra),
                str(ROOT / "tests" / "rtl" / f"{bench}.sv")])
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = run(["vvp", "-n", str(vvp)], timeout=300)
    out = sim.stdout + sim.stderr
    assert sim.returncode == 0, out
    assert "FAIL" not in out, out
    assert re.search(rf"^PASS {bench}: \d+ checks$", out, re.M), out
    return out


def loop_latency_param():
    """pll_pkg's LOOP_LATENCY, as the phase-domain model reads it."""
    text = (ROOT / "rtl" / "pll_pkg.sv").read_text()
    m = re.search(r"^\s*localparam\s+int\s+LOOP_LATENCY\s*=\s*(\d+)\s*;", text, re.M)
    assert m, "rtl/pll_pkg.sv has no `localparam int LOOP_LATENCY = N;`"
    return int(m.group(1))


# ---- Icarus benches and lint
def test_benches_found():
    assert {"tb_phase_acc", "tb_tdc_decode", "tb_phase_det", "tb_loop_filter",
            "tb_sigma_delta", "tb_pll_ctrl", "tb_pll_hold", "tb_loop_latency",
            "tb_sequencer", "tb_band_search", "tb_dtc_cal", "tb_dtc_lms", "tb_lock_det",
            "tb_kr_divider", "tb_pll_regs", "tb_pll_top", "tb_reset_x"} <= set(BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_icarus_bench(bench, tmp_path):
    icarus(bench, tmp_path)


def test_reset_unknowns(tmp_path):
    """pll_top: no output unknown after the reset's release, nor when reset comes while LOCKED."""
    lines = re.findall(r"^unknown_outputs = (\d+)$", icarus("tb_reset_x", tmp_path), re.M)
    assert lines == ["0"], lines


def test_loop_latency(tmp_path):
    """The latency that tb_loop_latency measures (one line) is the one pll_pkg gives the model: 3 (V6)."""
    lines = re.findall(r"^latency_cycles = (\d+)$", icarus("tb_loop_latency", tmp_path), re.M)
    assert len(lines) == 1, lines
    assert int(lines[0]) == loop_latency_param() == 3


def test_wrap_vectors_are_the_benchs(tmp_path):
    """tests/cases/wrap_update_vectors.txt is what tb_dtc_lms_vectors writes today (make wrap-vectors rewrites it)."""
    out = tmp_path / "wrap_update_vectors.txt"
    vvp = tmp_path / "tb.vvp"
    comp = run(["iverilog", "-g2012", "-o", str(vvp), *map(str, RTL),
                str(ROOT / "tests" / "rtl" / "tb_dtc_lms_vectors.sv")])
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = run(["vvp", "-n", str(vvp), f"+vectors={out}"])
    assert sim.returncode == 0 and re.search(r"^PASS tb_dtc_lms_vectors: \d+ checks$", sim.stdout, re.M), sim.stdout
    assert out.read_text() == (ROOT / "tests" / "cases" / "wrap_update_vectors.txt").read_text()


def test_rtl_lint():
    res = run(["make", "--no-print-directory", "-f", "rtl/rtl.mk", "rtl-lint"])
    assert res.returncode == 0, res.stdout + res.stderr


# ---- the d_cosim deck
def figures(text):
    """name = number lines as printed by meas and echo."""
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def test_figures_parser():
    f = figures("state_end           =  6.000000e+00\ntrack_rise = 68\nfine_min = 1.27e+02 at= 1e-06\n")
    assert f == {"state_end": 6.0, "track_rise": 68.0, "fine_min": 127.0}
    assert figures("no figures here\n") == {}


def test_cosim_deck():
    build = run(["make", "--no-print-directory", "-f", "rtl/rtl.mk", "cosim"])
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build" / "cosim" / "pll_cosim.so").is_file()
    sim = run(["ngspice", "-b", "benches/logic_cosim.sp"], timeout=300)
    out = sim.stdout + sim.stderr
    assert sim.returncode == 0, out
    f = figures(out)
    for name in ("state_rise1", "state_rise3", "state_end", "track_rise", "out_delay",
                 "dtc_code_min", "dtc_code_max", "fine_end", "fine_min", "fine_max",
                 "otw_end", "int_err_abs_max", "phi_abs_max", "phi_mean", "hold_otw_min", "hold_otw_max",
                 "hold_fine_min", "hold_fine_max", "otw_min_after", "otw_max_after"):
        assert name in f, f"figure {name} missing:\n{out}"
    assert f["state_rise1"] == 5 and f["state_rise3"] == 5      # ACQUIRE from rise 1 (R6)
    assert f["state_end"] == 6 and f["track_rise"] == 68         # 64 zero-error captures from rise 4
    assert 0 < f["out_delay"] < 2e-9
    assert f["int_err_abs_max"] == 0
    # D = round((1 - PHRF)*65.37) + 8 + d over the run's PHRF values, d in {-1, 0, 1}
    assert 7 <= f["dtc_code_min"] <= 10 and 70 <= f["dtc_code_max"] <= 75
    # with the TDC fixed at n = 4, phi is (d - rem)/K^: small, zero-mean, and fine stays near 128
    assert f["phi_abs_max"] <= 1.5 / 65.37 + 2 / 4096
    assert abs(f["phi_mean"]) < 2e-3
    assert 124 <= f["fine_min"] <= f["fine_end"] <= f["fine_max"] <= 132
    # the hold bit (in_w2[31]) keeps OTW and fine at OTW_0 = 128.0 through rise 19, and the loop runs after it
    assert f["hold_otw_min"] == f["hold_otw_max"] == 128 and f["hold_fine_min"] == f["hold_fine_max"] == 128
    assert f["otw_min_after"] < f["otw_max_after"]
