"""Self-checking benches of the control logic (tests/rtl/*.sv in Icarus), its lint, and the
d_cosim build and deck (benches/logic_cosim.sp in ngspice through Verilator).

Each Icarus bench prints "PASS tb_<name>: N checks" or "FAIL ..." lines; a bench that does not
compile, does not finish or prints no PASS line fails here.
"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f for f in (
    "pll_pkg.sv", "tdc_decode.sv", "phase_acc.sv", "phase_det.sv",
    "loop_filter.sv", "sigma_delta.sv", "pll_ctrl.sv", "pll_cosim.sv")]
BENCHES = sorted(p.stem for p in (ROOT / "tests" / "rtl").glob("tb_*.sv"))


def run(cmd, cwd=ROOT, timeout=600):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)


def test_benches_found():
    assert {"tb_phase_acc", "tb_tdc_decode", "tb_phase_det", "tb_loop_filter",
            "tb_sigma_delta", "tb_pll_ctrl"} <= set(BENCHES)


@pytest.mark.parametrize("bench", BENCHES)
def test_icarus_bench(bench, tmp_path):
    vvp = tmp_path / f"{bench}.vvp"
    comp = run(["iverilog", "-g2012", "-o", str(vvp), *map(str, RTL),
                str(ROOT / "tests" / "rtl" / f"{bench}.sv")])
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = run(["vvp", "-n", str(vvp)], timeout=300)
    out = sim.stdout + sim.stderr
    assert sim.returncode == 0, out
    assert "FAIL" not in out, out
    assert re.search(rf"^PASS {bench}: \d+ checks$", out, re.M), out


def test_rtl_lint():
    res = run(["make", "--no-print-directory", "-f", "rtl/rtl.mk", "rtl-lint"])
    assert res.returncode == 0, res.stdout + res.stderr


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
                 "otw_end", "int_err_abs_max", "phi_abs_max", "phi_mean"):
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
