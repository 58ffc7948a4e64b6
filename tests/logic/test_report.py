# =====================================================================================================
# test_report: the logic bench's count of failed checks (maaedgepredictclock/logicbench.py), no simulator
# =====================================================================================================
import json

from maaedgepredictclock import logicbench as lb


def test_plan_names_every_case():
    plan = lb.planned_cases()
    assert "cold_start_tt" in plan and "captured_counts" in plan
    assert all(isinstance(v, list) and v for v in plan.values())


def test_failures_counted(tmp_path, capsys):
    plan = {"a": ["x", "y"], "b": ["z"], "c": ["p", "q", "r"]}
    res = tmp_path / "r.jsonl"
    res.write_text(json.dumps({"case": "a", "planned": ["x", "y"], "note": "",
                               "results": {"x": {"ok": True, "figure": "1"}, "y": {"ok": False, "figure": "2"}}})
                   + "\n" + json.dumps({"case": "b", "planned": ["z"], "note": "stopped",
                                        "results": {}}) + "\n")
    # a: one failed check; b: its planned check not reached; c: did not finish, all three count
    assert lb.report(res, plan, ["a", "b", "c"]) == 1 + 1 + 3
    out = capsys.readouterr().out
    assert "a: MISS" in out and "c: did not finish" in out and " = " not in out.replace("failures = ", "")
