# ==============================================================================================================
# logicbench: the `logic` command bench, the cocotb + Icarus logic bench (tests/logic/) from the project root
# ==============================================================================================================
"""python3 -m maaedgepredictclock.logicbench [--rtl DIR] [--out DIR] [--cases NAME,...]

Builds rtl/*.sv (pll_cosim.sv left out) with Icarus, runs the cases of tests/logic/cases.py into $SIGNOFF_DIR
(build/logic/run when unset), prints each case's checks and then `failures = N`: the failed checks, every
planned check of a case that did not finish counted as failed. Exits 0 when the bench ran, 1 when it could not.
--blocks tt=FILE,... takes a corner's plant figures from a blocks.json in place of the typed ones.
"""

from __future__ import annotations

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"


def sources(rtl: Path) -> list[Path]:
    files = sorted(p for p in rtl.glob("*.sv") if p.name != "pll_cosim.sv")
    return sorted(files, key=lambda p: p.name != "pll_pkg.sv")      # the package first


def planned_cases() -> dict[str, list[str]]:
    """Every case's planned checks, read from tests/logic/cases.py's PLAN without importing cocotb."""
    import ast
    tree = ast.parse((BENCH / "cases.py").read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(t, "id", "") == "PLAN" for t in node.targets):
            return ast.literal_eval(node.value)
    raise SystemExit("tests/logic/cases.py has no PLAN")


def report(results: Path, plan: dict[str, list[str]], wanted: list[str]) -> int:
    got = {}
    if results.exists():
        for line in results.read_text().splitlines():
            rec = json.loads(line)
            got[rec["case"]] = rec
    failures = 0
    for case in wanted:
        rec = got.get(case)
        if rec is None:
            print(f"{case}: did not finish: {len(plan[case])} planned checks counted as failed")
            failures += len(plan[case])
            continue
        res = rec["results"]
        missing = [c for c in rec["planned"] if c not in res]
        bad = [c for c, v in res.items() if not v["ok"]]
        failures += len(bad) + len(missing)
        print(f"{case}: {'passed' if not bad and not missing else 'MISS'}"
              + (f" ({rec['note']})" if rec["note"] else ""))
        for c, v in res.items():                                 # no "name = number" here: not figures
            print(f"  {c:24s} {'pass' if v['ok'] else 'MISS'}  {v['figure'].replace(' = ', ': ')}")
        for c in missing:
            print(f"  {c:24s} MISS  not reached")
    return failures


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    ap.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run"))
    ap.add_argument("--cases", default="")
    ap.add_argument("--blocks", default="", help="CORNER=blocks.json,...: the plant's figures from these files")
    args = ap.parse_args(argv)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    plan = planned_cases()
    wanted = [c for c in args.cases.split(",") if c] or list(plan)
    unknown = [c for c in wanted if c not in plan]
    if unknown:
        print(f"unknown cases: {', '.join(unknown)}")
        return 1
    results = out / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    (out / "results.xml").unlink(missing_ok=True)

    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        print("cocotb is not installed (pip install cocotb)")
        return 1
    start = time.time()
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(p) for p in sources(args.rtl)], hdl_toplevel="pll_top",
                     build_dir=out / "sim_build", always=True, log_file=out / "build.log")
    except Exception as exc:                                    # the RTL does not compile: the bench cannot run
        print(f"the logic did not compile: {exc} (see {out / 'build.log'})")
        return 1
    sys.path[:0] = [str(BENCH), str(ROOT)]                      # the runner hands sys.path to the simulator
    env = {"LOGIC_RESULTS": str(results), "LOGIC_BLOCKS": args.blocks, "LOGIC_RTL": str(args.rtl.resolve())}
    try:
        runner.test(test_module="cases", hdl_toplevel="pll_top", build_dir=out / "sim_build", test_dir=out,
                    extra_env=env, results_xml=str(out / "results.xml"), log_file=out / "sim.log",
                    testcase=wanted, seed=1)
    except Exception as exc:                                    # a failed cocotb test is counted below
        print(f"cocotb: {exc}")
    if not (out / "results.xml").exists():
        print(f"the simulation did not run (see {out / 'sim.log'})")
        return 1
    from .plant import blocks_from_json, corner_blocks
    given = dict(x.split("=", 1) for x in args.blocks.split(",") if x)
    for corner in ("tt", "slow", "fast"):
        b = blocks_from_json(given[corner]) if corner in given else corner_blocks(corner)
        print(f"plant {corner}: {b.run}")
    failures = report(results, plan, wanted)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"wall time {time.time() - start:.1f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
