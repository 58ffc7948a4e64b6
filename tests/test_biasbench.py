# ==============================================================================================================
# test_biasbench: the bias release bench's netlist fixture and figures (maaedgepredictclock/biasbench.py)
# ==============================================================================================================
from pathlib import Path

import pytest

from maaedgepredictclock import biasbench as bb

ROOT = Path(__file__).resolve().parents[1]

# ---- a cell of the bias's shape: core, start-up and a continued line ----
NET = """\
** test cell
.subckt bias EN BYP VBN VBP VDD VSS
XM3 vn vp VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=40 nf=1
+ mult=1 m=1
XMS2 vs enb VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1
XMS1 vs vn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 mult=1 m=1
XMS3 vp vs VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1
+ mult=1 m=1
.ends
.subckt other A B
XMS3 A B A A sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_without_startup_ties_only_the_injecting_drain():
    out = bb.without_startup(NET)
    before = bb.joined(NET)
    after = out.splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after)
    assert changed == [(before[5], "XMS3 VSS vs VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 mult=1 m=1")]
    # the other subckt's device of the same name is left alone
    assert "XMS3 A B A A" in out


def test_missing_device_raises():
    with pytest.raises(bb.BenchError):
        bb.without_startup(NET.replace("XMS3 vp", "XMX3 vp"))
    with pytest.raises(bb.BenchError):
        bb.without_startup(NET.replace(".subckt bias ", ".subckt biasx "))


def test_replicas_copy_the_sense_and_pullup_geometry():
    rep = bb.replicas(NET)
    assert "XRS rhs rg 0 0 sky130_fd_pr__nfet_01v8 L=2 W=20" in rep
    assert "XRP rh 0 VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42" in rep


def test_figures():
    a = {"iinj": 1e-12, "icore": -5e-6, "vbn": 0.8, "vbnu": 0.8, "vbp": 0.35, "isense": 40e-6, "ipull": -2e-6, "vs": 0.006}
    b = {"vbn": 0.80008, "vbp": 0.35}
    f = bb.figures(a, b)
    assert f["inject_ratio"] == pytest.approx(2e-7)
    assert f["vbn_shift_pct"] == pytest.approx(0.01, rel=1e-3)
    assert f["vbp_shift_pct"] == 0
    assert f["sense_ratio"] == pytest.approx(20)
    assert f["vs_mv"] == pytest.approx(6)


def test_built_cell_has_the_devices_the_bench_reads():
    net = ROOT / "build" / "sch" / "bias.spice"
    if not net.exists():
        pytest.skip("make netlists first")
    lines = bb.joined(net.read_text())
    for name in (bb.INJECT, bb.SENSE, bb.PULLUP, bb.CORE):
        bb.device(lines, name)
    _, f = bb.device(lines, bb.INJECT)
    assert f[1].lower() == "vp", "the start-up injects into the PMOS mirror's gate"
