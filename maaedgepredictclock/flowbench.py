# ==============================================================================================================
# flowbench: the `flow` command bench, the logic through the stock sky130hd OpenROAD flow and timed at two corners
# ==============================================================================================================
"""python3 -m maaedgepredictclock.flowbench --rtl "FILES" [--out DIR] [--cores N] [--set VAR=VALUE ...]

Runs ORFS ($FLOW_HOME, flow/config.mk) on pll_top from synthesis to the final report into DIR (build/flow unless
$SIGNOFF_DIR is set), every product there, then flow/sta.tcl on the routed design and its extracted parasitics
at slow (ss_100C_1v60) and at fast (ff_n40C_1v95), one openroad session each. Prints each stage's wall and CPU
time, the per-corner figures and the cell count and area, then `violations = N` (detailed routing's DRC report
and check_antennas' report), `setup_slack_ns` and `hold_slack_ns` (the worst of the two corners). A figure whose
report is missing or unread is not printed, and the bench then exits 1: a check that can't run fails.
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
NUM_CORES = 1                                        # CI hands the bench one of its 8 workers


# ---- one timed child: wall and CPU (user + system of the child and everything it waited for)
def timed(cmd: list[str], log: Path, env: dict[str, str]) -> tuple[int, float, float]:
    start = time.time()
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
        _, status, usage = os.wait4(proc.pid, 0)
    return os.waitstatus_to_exitcode(status), time.time() - start, usage.ru_utime + usage.ru_stime


# ---- the flow's stages: ORFS make targets (the last one the final report, its extraction included)
def stages(work: Path) -> list[tuple[str, str]]:
    logs = work / "logs/sky130hd/pll_top/base"
    return [("synth", "synth"), ("floorplan", "floorplan"), ("place", "place"), ("cts", "cts"),
            ("grt", "grt"), ("route", "route"), ("final", str(logs / "6_report.log"))]


def routing_violations(reports: Path) -> int | None:
    """Detailed routing's DRC report: one 'violation type' entry a violation; None when it is missing."""
    rpt = reports / "5_route_drc.rpt"
    if not rpt.exists():
        return None
    return sum(1 for line in rpt.read_text().splitlines() if line.lstrip().startswith("violation type"))


def antenna_violations(reports: Path, logs: Path) -> int | None:
    """check_antennas after detailed routing: the nets it found in violation (ANT-0002, its last count in the
    routing log, the one that wrote drt_antennas.log); None when either is missing."""
    log = logs / "5_2_route.log"
    if not (reports / "drt_antennas.log").exists() or not log.exists():
        return None
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", log.read_text())
    return int(found[-1]) if found else None


def sta(work: Path, corner: str, env: dict[str, str], out: Path) -> tuple[dict[str, str], float, float, int]:
    results = work / "results/sky130hd/pll_top/base"
    env = dict(env, STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
               STA_LIB=str(KIT_LIB / CORNERS[corner]), STA_SDC=str(FLOW / "constraint.sdc"), STA_CORNER=corner)
    log = out / f"sta_{corner}.log"
    rc, wall, cpu = timed(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
                          log, env)
    figures = {}
    for line in log.read_text().splitlines():
        m = re.match(rf"sta {corner} (\w+) = (.*)$", line)
        if m:
            figures[m.group(1)] = m.group(2).strip()
    return figures, wall, cpu, rc


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", required=True, help="the RTL files of pll_top from the project root, package first")
    ap.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow"))
    ap.add_argument("--cores", type=int, default=NUM_CORES)
    ap.add_argument("--set", action="append", default=[], metavar="VAR=VALUE",
                    help="an ORFS variable over flow/config.mk's, for a design run (the bench sets none)")
    args = ap.parse_args(argv)
    work = args.out.resolve()
    work.mkdir(parents=True, exist_ok=True)
    for sub in ("logs", "objects", "reports", "results"):         # every run from synthesis
        subprocess.run(["rm", "-rf", str(work / sub)], check=True)
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT), NUM_CORES=str(args.cores),
               OMP_NUM_THREADS=str(args.cores))
    make = ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"FLOW_RTL={args.rtl}", f"PROJECT_ROOT={ROOT}", f"NUM_CORES={args.cores}"] + args.set
    print(f"flow: {FLOW_HOME}, {args.cores} thread(s) (NUM_CORES), into {work}"
          + (f", with {' '.join(args.set)}" if args.set else ""))

    # ---- the flow, stage by stage
    total_wall = total_cpu = 0.0
    for name, target in stages(work):
        rc, wall, cpu = timed(make + [target], work / f"stage_{name}.log", env)
        total_wall += wall
        total_cpu += cpu
        print(f"stage {name:9s} wall {wall:8.1f} s  cpu {cpu:8.1f} s" + ("" if rc == 0 else f"  FAILED ({rc})"))
        if rc != 0:
            tail = (work / f"stage_{name}.log").read_text().splitlines()[-15:]
            print("\n".join("  | " + line for line in tail))
            print(f"flow total wall {total_wall:.1f} s  cpu {total_cpu:.1f} s")
            return 1

    # ---- timing: one corner a session
    ok = True
    worst = {"setup": None, "hold": None}
    size = {}
    for corner in CORNERS:
        figs, wall, cpu, rc = sta(work, corner, env, work)
        total_wall += wall
        total_cpu += cpu
        print(f"stage sta_{corner:4s}  wall {wall:8.1f} s  cpu {cpu:8.1f} s" + ("" if rc == 0 else f"  FAILED ({rc})"))
        size = size or {k: v for k, v in figs.items() if k in ("cells", "cell_area_um2", "core_area_um2")}
        for side in worst:
            key = f"{side}_slack_ns"
            if rc != 0 or key not in figs:
                ok = False
                continue
            val = float(figs[key])
            print(f"  {corner} {side}: {val:.3f} ns, {figs.get(side + '_tns_ns', '?')} ns total negative, "
                  f"{figs.get(side + '_from', '?')} -> {figs.get(side + '_to', '?')}")
            worst[side] = val if worst[side] is None else min(worst[side], val)
    print(f"flow total wall {total_wall:.1f} s  cpu {total_cpu:.1f} s")

    # ---- size, from the slow session (the placed cells less well taps, fill and decap)
    if "cells" in size:
        print(f"cells: {size['cells']} placed cells of {size.get('cell_area_um2', '?')} um2 in a core of "
              f"{size.get('core_area_um2', '?')} um2 (well taps, fill and decap left out)")

    # ---- the bench's figures
    reports = work / "reports/sky130hd/pll_top/base"
    drc = routing_violations(reports)
    ant = antenna_violations(reports, work / "logs/sky130hd/pll_top/base")
    print(f"routing DRC: {'not read' if drc is None else drc}, antenna: {'not read' if ant is None else ant}")
    if drc is None or ant is None:
        ok = False
    else:
        print(f"violations = {drc + ant}")
    for side, val in worst.items():
        if val is not None and ok:
            print(f"{side}_slack_ns = {val:.3f}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
