# ==============================================================================================================
# datasheet: the IP's datasheet (doc/datasheet.md) and its plots (doc/img/), from one whole sign-off run
# ==============================================================================================================
"""python3 -m maaedgepredictclock.datasheet OUT.md [--tree DIR] [--build DIR] [--img DIR] [--accept-rebuilt PATH]

Reads a whole sign-off run (BUILD: build/signoff of TREE unless given): pll/report.json, dtc/report.json, their
spec/values.csv and the benches' logs, and TREE's signoff/*.toml, signoff/pending, rtl/pll_regs.sv, rtl/pll_pkg.sv,
rtl/pll_top.sv and spice/pll_analog.spice. It writes OUT.md and four PNGs into IMG (OUT's folder/img unless given).

The run must be TREE's: TREE's sources are clean at HEAD, the model bench's logs name that HEAD, and every file in
the reports' `inputs` hashes as it did
in the run (an xschem netlist under build/ after the run's root is put back into its sch_path line). A product
that make rebuilt (Magic writes dates into the GDS) is compared only if not named by --accept-rebuilt; the
datasheet then says which were not compared. A partial run (not_run, a missing check, bench folder, row, corner,
sample or log line, a figure not finite) exits 1 with the reason and writes nothing.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import hashlib
import io
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

CONFIGS = ("pll", "dtc")
CORNER_ORDER = ("tt", "slow", "fast")
SOURCES = (".", ":!doc", ":!README.md", ":!runs")     # what a run reads: the tree less its documents and records
PNG_MAX = 100_000
# the checks of kind models (pll) and analog (dtc) that a whole run holds
CHECKS = {"pll": ("lock", "spec", "faults"), "dtc": ("lock", "drc", "lvs", "pex", "spec", "faults")}

# ---- what each bench's figure is (config, bench) -> kind; a bench not here is an error, never a guess
KIND = {
    ("pll", "loop"): "schematic, DTC extracted",
    ("pll", "settle"): "schematic (behavioural DCO and counter), DTC extracted",
    ("pll", "dco"): "schematic",
    ("pll", "count_path"): "schematic",
    ("pll", "dtc"): "extracted (the DTC)",
    ("pll", "model"): "model on the corner's blocks (schematic, DTC extracted)",
    ("pll", "drift"): "model on the corner's band records (schematic)",
    ("pll", "bias_release"): "schematic",
    ("pll", "bias_startup"): "schematic",
    ("pll", "logic"): "RTL simulation",
    ("pll", "logic_reset"): "RTL simulation",
    ("pll", "flow"): "extracted (routed, OpenRCX)",
    ("dtc", "dtc"): "extracted",
    ("dtc", "dnl"): "extracted",
}
# the values csv's netlist column that each kind must agree with
NETLIST = {"pll": {"logic": "configured", "logic_reset": "configured", "flow": "configured"}, "dtc": {}}
NETLIST_DEFAULT = {"pll": "schematic", "dtc": "layout"}


class Refused(Exception):
    """The run cannot make a datasheet; the message says why."""


def need(cond, msg: str) -> None:
    if not cond:
        raise Refused(msg)


def md(s) -> str:
    return str(s).replace("|", "\\|").replace("\n", " ")


def num(v: float) -> str:
    return f"{v:.5g}"


# ---- the run and the tree

def git(tree: Path, *args: str) -> str:
    r = subprocess.run(["git", "-C", str(tree), *args], capture_output=True, text=True)
    need(r.returncode == 0, f"git {' '.join(args)} in {tree}: {r.stderr.strip()}")
    return r.stdout


def load_report(build: Path, cfg: str) -> dict:
    p = build / cfg / "report.json"
    need(p.is_file(), f"{p}: missing (a partial run)")
    try:
        r = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise Refused(f"{p}: not whole JSON ({e})") from None
    for k in ("verdict", "not_run", "figures", "checks", "inputs"):
        need(isinstance(r, dict) and k in r, f"{p}: no '{k}'")
    need(not r["not_run"], f"{p}: items not run: {', '.join(map(str, r['not_run']))}")
    need(r["verdict"] in ("PASS", "OPEN"), f"{p}: verdict {r['verdict']}")
    missing = [c for c in CHECKS[cfg] if c not in r["checks"]]
    need(not missing, f"{p}: checks missing: {', '.join(missing)}")
    for name, c in r["checks"].items():
        need(isinstance(c, dict) and "status" in c and "items" in c, f"{p}: check {name} has no status or items")
    return r


def run_root(build: Path) -> str | None:
    """The project's root that the run's commands started in (`cd ROOT && ...` of a command bench)."""
    for cmd in sorted(build.glob("pll/spec/*/*/command.log.cmd")):
        m = re.match(r"cd (\S+) &&", cmd.read_text())
        if m:
            return m.group(1)
    return None


def check_tree(tree: Path, build: Path, reports: dict, accept: set[str]) -> tuple[str, list[str]]:
    head = git(tree, "rev-parse", "HEAD").strip()
    dirty = git(tree, "status", "--porcelain", "--", *SOURCES).strip()
    need(not dirty, f"{tree}: the files a run reads are not clean at HEAD:\n{dirty}")
    root, mine = run_root(build), str(tree.resolve())
    notes = []
    for cfg, r in reports.items():
        for path, h in sorted(r["inputs"].items()):
            f = tree / path
            need(f.is_file(), f"{cfg}/report.json input {path}: not in {tree}")
            data = f.read_bytes()
            same = hashlib.sha256(data).hexdigest() == h
            if not same and path.startswith("build/") and root:
                data = data.replace(f"** sch_path: {mine}/".encode(), f"** sch_path: {root}/".encode())
                same = hashlib.sha256(data).hexdigest() == h
            if not same and path in accept and path.startswith("build/"):
                notes.append(path)
                continue
            need(same, f"{cfg}/report.json input {path}: its hash differs from {tree}'s file (a run of another "
                       f"commit or build)")
    # the model bench names the HEAD it ran on: the commit of the run (the inputs above hold no source of the
    # logic or the scripts)
    logs = sorted(build.glob("pll/spec/model/*/command.log"))
    need(logs, f"{build}: no model bench log, which names the run's commit")
    for log in logs:
        m = re.search(r"working tree on HEAD ([0-9a-f]{7,40})", log.read_text())
        need(m is not None, f"{log}: names no commit ('working tree on HEAD ...')")
        need(head.startswith(m.group(1)), f"{log}: a run on HEAD {m.group(1)}, not the tree's {head[:7]}")
    return head, sorted(set(notes))


# ---- the rows, their figures and their kinds

def corners_of(conf: dict) -> list[str]:
    return [c["name"] for c in conf.get("corner", [])]


def load_config(tree: Path, cfg: str) -> tuple[list[dict], list[dict], list[str]]:
    """The spec rows of signoff/CFG.limits.toml (locked) and of signoff/CFG.toml (the project's), the benches."""
    lim = tomllib.loads((tree / f"signoff/{cfg}.limits.toml").read_text())
    own = tomllib.loads((tree / f"signoff/{cfg}.toml").read_text())
    rows = [dict(r, locked=True) for r in lim.get("spec", [])] + [dict(r, locked=False) for r in own.get("spec", [])]
    return rows, own.get("bench", []), corners_of(lim) or corners_of(own)


def load_values(build: Path, cfg: str) -> dict[str, list[dict]]:
    p = build / cfg / "spec" / "values.csv"
    need(p.is_file(), f"{p}: missing")
    out: dict[str, list[dict]] = {}
    for r in csv.DictReader(io.StringIO(p.read_text())):
        need(set(r) >= {"row", "where", "value", "unit", "netlist"} and None not in r.values(), f"{p}: a broken line")
        try:
            v = float(r["value"])
        except ValueError:
            raise Refused(f"{p}: {r['row']} at {r['where']}: '{r['value']}' is no number") from None
        need(math.isfinite(v), f"{p}: {r['row']} at {r['where']}: {v} is not finite")
        out.setdefault(r["row"], []).append(dict(r, value=v))
    return out


def spec_status(report: dict, cfg: str) -> dict[str, str]:
    """signoff's met / missed for each row: the spec check's items, and its notes for stretch rows."""
    spec = report["checks"].get("spec")
    need(spec is not None, f"{cfg}/report.json: no spec check")
    st = {i["name"]: {"pass": "met", "fail": "missed"}.get(i["status"], i["status"]) for i in spec["items"]}
    for n in spec.get("notes", []):
        m = re.match(r"stretch row (\w+), (met|missed)", n)
        if m:
            st[m.group(1)] = m.group(2) + " (stretch)"
    return st


def row_results(tree: Path, build: Path, cfg: str, report: dict) -> list[dict]:
    rows, benches, all_corners = load_config(tree, cfg)
    bench = {b["name"]: b for b in benches}
    values, status = load_values(build, cfg), spec_status(report, cfg)
    out = []
    for r in rows:
        name, fig = r["name"], r["figure"]
        bname = fig.split(".")[0]
        need(bname in bench, f"{cfg}: row {name}: bench {bname} not in signoff/{cfg}.toml")
        need((cfg, bname) in KIND, f"{cfg}: row {name}: bench {bname} has no kind (model, schematic or extracted)")
        corners = r.get("corners") or (["tt"] if r.get("samples") else all_corners)
        npts = math.prod(len(v) if isinstance(v, list) else 1 for v in r.get("at", {}).values())
        per = npts * (r.get("samples") or 1)
        vals = values.get(name, [])
        need(vals, f"{cfg}: row {name}: no figure in spec/values.csv")
        want = NETLIST[cfg].get(bname, NETLIST_DEFAULT[cfg])
        by_corner = {}
        for c in corners:
            got = [v for v in vals if v["where"].split()[0] == c]
            need(len(got) == per, f"{cfg}: row {name} at {c}: {len(got)} figures where {per} are due")
            for v in got:
                need(v["netlist"] == want, f"{cfg}: row {name} at {v['where']}: netlist '{v['netlist']}' is not "
                                           f"'{want}' of its kind")
                folder = build / cfg / "spec" / bname / v["where"].replace("=", "_").replace(" ", "_")
                need((folder / "run.log").is_file() or (folder / "command.log").is_file(),
                     f"{cfg}: row {name}: bench folder {folder} missing or without its log")
            by_corner[c] = got
        extra = [v["where"] for v in vals if v["where"].split()[0] not in corners]
        need(not extra, f"{cfg}: row {name}: figures at {extra} outside its corners")
        hi = "max" in r
        allv = [v for c in corners for v in by_corner[c]]
        worst = (max if hi else min)(allv, key=lambda v: v["value"])
        f = report["figures"].get(f"spec.{name}")
        need(f is not None and math.isfinite(f), f"{cfg}/report.json: no figure spec.{name}")
        need(math.isclose(f, worst["value"], rel_tol=1e-5, abs_tol=1e-12),
             f"{cfg}: row {name}: report.json's {f} is not values.csv's worst {worst['value']}")
        ok = all((v["value"] <= r["max"]) if "max" in r else True for v in allv) and \
            all((v["value"] >= r["min"]) if "min" in r else True for v in allv)
        need(name in status, f"{cfg}/report.json: row {name} has no item")
        need(status[name].startswith("met") == ok, f"{cfg}: row {name}: signoff's '{status[name]}' is not what "
                                                   f"its figures give")
        limit = " and ".join(f"{'≤' if k == 'max' else '≥'} {r[k]:g}" for k in ("min", "max") if k in r)
        out.append(dict(cfg=cfg, name=name, locked=r["locked"], unit=r.get("unit", ""), limit=limit, hi=hi,
                        about=r.get("about", ""), reason=r.get("reason", ""), status=status[name],
                        kind=KIND[(cfg, bname)], bench=bname, by_corner=by_corner, stretch=r.get("stretch", False)))
    return out


def folders(x: dict) -> str:
    names = [v["where"].replace("=", "_").replace(" ", "_") for c in x["by_corner"] for v in x["by_corner"][c]]
    where = ", ".join(names) if len(names) <= 3 else f"{names[0]} … {names[-1]} ({len(names)} runs)"
    return f"{x['cfg']}/spec/{x['bench']}/ {where}"


def cell(vals: list[dict], hi: bool) -> str:
    if len(vals) == 1:
        return num(vals[0]["value"])
    w = (max if hi else min)(vals, key=lambda v: v["value"])
    lo, up = min(v["value"] for v in vals), max(v["value"] for v in vals)
    at = " ".join(w["where"].split()[1:])
    return f"{num(w['value'])} at {at} ({len(vals)} figures, {num(lo)} to {num(up)})"


# ---- the jitter budget by source (the model bench's "# jitter at 900 MHz" table)

def jitter_table(log: Path) -> tuple[str, list[tuple[str, float]], str]:
    need(log.is_file(), f"{log}: missing")
    lines = log.read_text().splitlines()
    start = [i for i, s in enumerate(lines) if s.startswith("# jitter at 900 MHz")]
    need(len(start) == 1, f"{log}: {len(start)} '# jitter at 900 MHz' tables")
    rows = []
    for s in lines[start[0] + 1:]:
        m = re.match(r"#(\s+)(\S.*?)\s+(\S+) ps(?:\s+\(([^()]+)\))?$", s)     # a share may follow in brackets
        need(m is not None, f"{log}: unparsed line in the jitter table: {s!r}")
        try:
            v = float(m.group(3))
        except ValueError:
            raise Refused(f"{log}: unparsed figure in the jitter table: {s!r}") from None
        need(math.isfinite(v), f"{log}: {m.group(2)}: {v} is not finite")
        need(m.group(4) is None or re.fullmatch(r"[0-9.]+ % of the DCO's power", m.group(4)) is not None,
             f"{log}: unparsed share in the jitter table: {s!r}")     # the share differs by corner: not a label
        rows.append((("↳ " if len(m.group(1)) > 3 else "") + m.group(2), v))
        if m.group(2).startswith("RSS"):
            break
    else:
        raise Refused(f"{log}: the jitter table has no RSS line")
    after = lines[start[0] + 1 + len(rows)] if start[0] + 1 + len(rows) < len(lines) else ""
    return lines[start[0]][2:].rstrip(":"), rows, after[2:] if after.startswith("# the linear") else ""


def log_figures(log: Path) -> dict[str, float]:
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)$", log.read_text())}


# ---- registers (rtl/pll_regs.sv's map, checked against its decode, read mux and reset) and README 4.4

def sv_value(tok: str, pkg: dict[str, int]) -> int:
    tok = tok.strip()
    if tok in pkg:
        return pkg[tok]
    m = re.fullmatch(r"\d*'s?([dhb])([0-9a-fA-F_]+)", tok)
    if m:
        return int(m.group(2).replace("_", ""), {"d": 10, "h": 16, "b": 2}[m.group(1)])
    need(tok.isdigit(), f"rtl: unread value {tok!r}")
    return int(tok)


def registers(tree: Path) -> list[dict]:
    src = (tree / "rtl/pll_regs.sv").read_text()
    pkg = {m.group(1): sv_value(m.group(2), {}) for m in re.finditer(
        r"localparam\s+logic\s+(?:signed\s+)?(?:\[\d+:\d+\]\s*)?(\w+)\s*=\s*([0-9]+'s?[dhb][0-9a-fA-F_]+)",
        (tree / "rtl/pll_pkg.sv").read_text())}
    regs, field = [], None
    body = src.split("// ---- register map", 1)
    need(len(body) == 2, "rtl/pll_regs.sv: no '// ---- register map'")
    for s in body[1].splitlines()[1:]:
        if not s.startswith("//") or re.match(r"//\s{0,2}\S", s):
            break
        m = re.match(r"//\s+(?:(0x[0-9A-Fa-f]+)\s+(\w+)\s+)?\[(\d+)(?::(\d+))?\]\s+(\w+)\s+(RW|R/W1C|W|R)\s+(\S+)"
                     r"(?:\s+(.*))?$", s)
        if m:
            if m.group(1):
                regs.append(dict(addr=int(m.group(1), 16), name=m.group(2), fields=[]))
            need(regs, f"rtl/pll_regs.sv: a field before the first register: {s!r}")
            hi, lo = int(m.group(3)), int(m.group(4) or m.group(3))
            field = dict(name=m.group(5), hi=hi, lo=lo, access=m.group(6), reset=sv_value(
                m.group(7).replace("0x", "'h"), {}), reset_text=m.group(7), text=m.group(8) or "")
            regs[-1]["fields"].append(field)
        elif re.match(r"//\s{30,}\S", s) and field:
            field["text"] += " " + s[2:].strip()
        else:
            raise Refused(f"rtl/pll_regs.sv: unparsed register map line {s!r}")
    need(regs, "rtl/pll_regs.sv: an empty register map")
    # the decode: A_* word addresses
    words = {m.group(1): int(m.group(2), 16) for m in re.finditer(r"(A_\w+)\s*=\s*6'h([0-9A-Fa-f]+)", src)}
    need(sorted(words.values()) == sorted(r["addr"] >> 2 for r in regs),
         "rtl/pll_regs.sv: the map's addresses are not the decode's")
    # widths of the signals, then the read mux's bit ranges and the reset values
    width = {}
    for m in re.finditer(r"(?m)^\s*(?:input|output)?\s*logic\s+(?:signed\s+)?(?:\[(\d+):(\d+)\])?\s*([\w\s,]+?)[,;]?"
                         r"\s*(?://.*)?$", src):
        for n in re.split(r"[\s,]+", m.group(3).strip()):
            if n:
                width[n] = int(m.group(1)) - int(m.group(2)) + 1 if m.group(1) else 1
    reads = {}
    for m in re.finditer(r"(A_\w+):\s+prdata = \{(.*?)\};", src):
        bit, rng = 32, {}
        for item in m.group(2).split(","):
            item = item.strip()
            c = re.fullmatch(r"(\d+)'d0", item)
            w = int(c.group(1)) if c else width.get(item)
            need(w, f"rtl/pll_regs.sv: unread item {item!r} in the read of {m.group(1)}")
            bit -= w
            if not c:
                rng[(bit + w - 1, bit)] = item
        need(bit == 0, f"rtl/pll_regs.sv: the read of {m.group(1)} is {32 - bit} bits")
        reads[words[m.group(1)]] = rng
    rst = src.split("if (!rst_n) begin", 1)[1].split("end else begin", 1)[0]
    reset = {m.group(1): sv_value(m.group(2), pkg) for m in re.finditer(r"(\w+)\s*<=\s*([^;]+);", rst)}
    for r in regs:
        rng = reads.get(r["addr"] >> 2, {})
        readable = {(f["hi"], f["lo"]) for f in r["fields"] if f["access"] != "W"}
        need(set(rng) == readable, f"rtl/pll_regs.sv: {r['name']}: the map's fields {sorted(readable)} are not the "
                                   f"read mux's {sorted(rng)}")
        for f in r["fields"]:
            sig = rng.get((f["hi"], f["lo"]))
            f["signal"] = sig
            if sig in reset:
                need(reset[sig] == f["reset"], f"rtl/pll_regs.sv: {r['name']}.{f['name']}: the map's reset "
                                               f"{f['reset']} is not the reset branch's {reset[sig]} ({sig})")
    return regs


def readme_registers(tree: Path, regs: list[dict]) -> list[str]:
    """The differences between README section 4.4's hand-written table and the generated one."""
    text = (tree / "README.md").read_text()
    sec = text.split("### 4.4 ", 1)
    if len(sec) < 2:
        return ["README.md has no section 4.4"]
    hand = {}
    for s in sec[1].split("\n### ", 1)[0].splitlines():
        c = [x.strip() for x in s.strip().strip("|").split("|")]
        if len(c) == 6 and re.fullmatch(r"0x[0-9A-Fa-f]+", c[0]):
            hand[int(c[0], 16)] = c
    diffs = []
    for r in regs:
        c = hand.pop(r["addr"], None)
        if c is None:
            diffs.append(f"0x{r['addr']:02X} {r['name']}: not in README 4.4")
            continue
        bits = [b.strip() for b in re.split(r",|/", c[3])]
        mine = [f"[{f['hi']}:{f['lo']}]" if f["hi"] != f["lo"] else f"[{f['hi']}]" for f in r["fields"]]
        resets = [int(x, 16) if x.startswith("0x") else int(x) for x in re.findall(r"0x[0-9A-Fa-f]+|\d+",
                  re.sub(r"\([^)]*\)", "", c[4]))]
        if len(resets) == 1:
            resets *= len(r["fields"])
        if c[1] != r["name"]:
            diffs.append(f"0x{r['addr']:02X}: README names it {c[1]}, the RTL {r['name']}")
        if bits != mine:
            diffs.append(f"0x{r['addr']:02X} {r['name']}: README's bits {', '.join(bits)}, the RTL's {', '.join(mine)}")
        if resets != [f["reset"] for f in r["fields"]]:
            diffs.append(f"0x{r['addr']:02X} {r['name']}: README's resets {resets}, the RTL's "
                         f"{[f['reset'] for f in r['fields']]}")
    diffs += [f"0x{a:02X} {c[1]}: in README 4.4 only" for a, c in hand.items()]
    return diffs


# ---- pins: rtl/pll_top.sv's ports and spice/pll_analog.spice's subckt

def rtl_pins(tree: Path) -> list[tuple[str, str, str, str, str]]:
    src = (tree / "rtl/pll_top.sv").read_text()
    head = src.split("module pll_top", 1)[1].split(");", 1)[0]
    out, group = [], ""
    for s in head.splitlines():
        g = re.match(r"\s*// ---- (.*)", s)
        if g:
            group = g.group(1)
            continue
        m = re.match(r"\s*(input|output|inout)\s+logic\s+(?:signed\s+)?(\[\d+:\d+\])?\s*(\w+),?\s*(?://\s*(.*))?$", s)
        if m:
            out.append((m.group(3), m.group(1), m.group(2) or "1 bit", group, m.group(4) or ""))
    need(out, "rtl/pll_top.sv: no ports read")
    return out


def subckt_pins(text: str) -> dict[str, list[str]]:
    text = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split() for m in re.finditer(r"(?mi)^\.subckt\s+(\S+)\s+(.*)$", text)}


def pin_words(text: str) -> dict[str, str]:
    """Each pin's words from the header of spice/pll_analog.spice: a line '*   NAME  words' (a bus as C0..C7),
    continued on the lines indented under the words."""
    words: dict[str, str] = {}
    key = None
    for s in text.split(".subckt pll_analog", 1)[0].splitlines():
        m = re.match(r"\*   ([A-Z][A-Z_]*\d*(?:\.\.[A-Z][A-Z_]*\d+)?)\s{2,}(\S.*)$", s)
        c = re.match(r"\*\s{10,}(\S.*)$", s)
        if m:
            key = m.group(1).replace("..", " … ")
            words[key] = m.group(2).strip()
        elif key and c:
            words[key] += " " + c.group(1).strip()
        else:
            key = None
    return words


def analog_pins(tree: Path) -> list[tuple[str, str, str, str]]:
    raw = (tree / "spice/pll_analog.spice").read_text()
    top = re.sub(r"\n\+", " ", raw)
    ports = subckt_pins(top).get("pll_analog")
    need(ports, "spice/pll_analog.spice: no .subckt pll_analog")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    kit_pins = subckt_pins(kit.read_text()) if kit.is_file() else {}
    info = {}
    for f in sorted((tree / "build/sch").glob("*.spice")):
        t = f.read_text()
        m = re.search(r"(?m)^\.subckt (\S+) .*\n\*\.PININFO (.*)$", t)
        if m:
            info[m.group(1)] = dict(p.rsplit(":", 1) for p in m.group(2).split())
    use: dict[str, list[tuple[str, str]]] = {p: [] for p in ports}
    body = top.split(".subckt pll_analog", 1)[1].split(".ends", 1)[0]
    for s in body.splitlines():
        if not s[:1].lower() == "x":
            continue
        t = s.split()
        sub, nets = t[-1], t[1:-1]
        if sub.startswith("sky130_fd_sc_hd__"):
            pins = kit_pins.get(sub)
            need(pins and len(pins) == len(nets), f"pll_analog: {t[0]}: {sub}'s pins not found in the kit")
            dirs = ["S" if p in ("VGND", "VNB", "VPB", "VPWR") else "O" if p in ("X", "Y", "Q", "Q_N") else "I"
                    for p in pins]
        elif sub in info:
            dirs = list(info[sub].values())
            need(len(dirs) == len(nets), f"pll_analog: {t[0]}: {sub}'s pins are not its PININFO")
        else:
            continue
        for n, d in zip(nets, dirs):
            if n in use:
                use[n].append((d, sub.replace("sky130_fd_sc_hd__", "")))
    out = []
    for p in ports:
        ds = {d for d, _ in use[p]}
        need(ds, f"pll_analog: port {p} meets no pin of known direction")
        d = "out" if "O" in ds else "supply (inout)" if ds <= {"S", "B"} else "in" if ds == {"I"} else None
        need(d, f"pll_analog: port {p}: directions {sorted(ds)}")
        cells = sorted({c for x, c in use[p] if (x == "O") == (d == "out")})
        out.append((p, d, ", ".join(cells)))
    grouped = []                        # buses as NAME0…NAMEn
    for key, grp in itertools.groupby(out, key=lambda x: (re.sub(r"\d+$", "", x[0]), x[1], x[2])):
        grp = list(grp)
        name = grp[0][0] if len(grp) == 1 else f"{grp[0][0]} … {grp[-1][0]}"
        grouped.append((name, key[1], key[2]))
    words = pin_words(raw)
    for g in grouped:
        need(g[0] in words, f"spice/pll_analog.spice: pin {g[0]} has no line in the header")
    return [(*g, words[g[0]]) for g in grouped]


# ---- the plots (each title names its run and its kind)

def plots(tree: Path, build: Path, img: Path, commit: str) -> dict[str, str]:
    from . import plots as pl
    run = f"commit {commit[:7]}"
    dco_log = build / "pll/spec/dco/tt/run.log"
    raw = build / "pll/spec/loop/tt/loop.raw"
    blocks = build / "pll/spec/model/tt/blocks.json"
    gds = tree / "build/layout/dtc.gds"
    for f in (dco_log, raw, blocks, gds):
        need(f.is_file(), f"{f}: missing (a plot's source)")
    out = {}
    out["dco_tuning_tt.png"] = "DCO tuning curves, every band, at tt (schematic)"
    pl.tuning(str(dco_log), str(img / "dco_tuning_tt.png"),
              title=f"DCO tuning, every band (schematic): dco bench at tt, sign-off run of {run}")
    out["lock_transient.png"] = "lock transient of the loop bench's main run at tt (schematic, the drawn DTC extracted)"
    pl.lock(str(raw), str(img / "lock_transient.png"),
            title=f"Closed loop, schematic with the DTC extracted: loop bench at tt, run of {run}")
    # the tree's own model on the run's blocks: the plot is the run's model only if it gives the run's figures
    code = ("import json,sys; from maaedgepredictclock import model; o = model.figures(sys.argv[1], plot=sys.argv[2], "
            "label=sys.argv[3]); print(json.dumps({'jitter_linear_ps': o['jitter_linear_ps']}))")
    label = f"the model bench's blocks at tt, sign-off run of {run} (model)"
    r = subprocess.run([sys.executable, "-c", code, str(blocks.resolve()), str((img / "phase_noise.png").resolve()),
                        label], cwd=tree, capture_output=True, text=True)
    need(r.returncode == 0, f"the model on {blocks}: {r.stderr.strip()[-400:]}")
    got = json.loads(r.stdout.strip().splitlines()[-1])["jitter_linear_ps"]
    want = log_figures(build / "pll/spec/model/tt/command.log").get("jitter_linear_ps")
    need(want is not None and math.isclose(got, want, rel_tol=1e-4),
         f"the tree's model gives {got} ps on the run's blocks, the run {want} ps")
    out["phase_noise.png"] = "phase noise by source at 900 MHz, tt (model)"
    from PIL import Image
    pn = img / "phase_noise.png"                     # matplotlib's full colour, kept small as 64 colours
    Image.open(pn).convert("RGB").quantize(colors=64).save(pn, optimize=True)
    # the layout: KLayout draws the GDS, a strip above it holds the title
    raw_png = img / "dtc_layout_raw.png"
    k = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd",
                        f"lyp={os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/klayout/tech/sky130A.lyp",
                        "-rd", f"png={raw_png}", "-r", str(tree / "layout/dtc_png.py")], capture_output=True, text=True)
    need(k.returncode == 0 and raw_png.is_file(), f"klayout: {k.stderr.strip()[-400:]}")
    from PIL import ImageDraw, ImageFont
    lay = Image.open(raw_png).convert("RGB")
    page = Image.new("RGB", (lay.width, lay.height + 28), "white")
    page.paste(lay, (0, 28))
    ImageDraw.Draw(page).text((8, 6), f"DTC as drawn (layout/dtc.tcl; build/layout/dtc.gds of the sign-off run of "
                              f"{run}): layout", fill="black", font=ImageFont.load_default(size=15))
    page.quantize(colors=64).save(img / "dtc_layout.png", optimize=True)
    raw_png.unlink()
    out["dtc_layout.png"] = "the drawn DTC (layout; its rows are judged on its extraction)"
    for name in out:
        size = (img / name).stat().st_size
        need(size <= PNG_MAX, f"{name}: {size} bytes, over {PNG_MAX}")
    return out


# ---- the datasheet

def table(head: list[str], rows: list[list]) -> list[str]:
    return ["", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
           ["| " + " | ".join(md(c) for c in r) + " |" for r in rows]


def build_datasheet(tree: Path, build: Path, img: Path, img_rel: str, accept: set[str]) -> tuple[str, list[str]]:
    reports = {cfg: load_report(build, cfg) for cfg in CONFIGS}
    commit, unchecked = check_tree(tree, build, reports, accept)
    results = [x for cfg in CONFIGS for x in row_results(tree, build, cfg, reports[cfg])]
    for cfg in CONFIGS:
        caught = {i["name"] for i in reports[cfg]["checks"]["faults"]["items"]}
        for f in tomllib.loads((tree / f"signoff/{cfg}.toml").read_text()).get("fault", []):
            need(f["name"] in caught, f"{cfg}/report.json: fault {f['name']} has no item (not run)")
    model_corners = sorted({c for x in results if x["bench"] == "model" for c in x["by_corner"]},
                           key=CORNER_ORDER.index)
    budget = {c: jitter_table(build / f"pll/spec/model/{c}/command.log") for c in model_corners}
    labels = [lab for lab, _ in budget[model_corners[0]][1]]
    for c in model_corners:
        need([lab for lab, _ in budget[c][1]] == labels, f"the jitter tables of {model_corners[0]} and {c} differ in "
                                                          f"their lines")
    pending = []
    for s in (tree / "signoff/pending").read_text().splitlines():
        if s.strip() and not s.startswith("#"):
            k, _, reason = s.strip().partition(" ")
            pending.append((k, reason.strip()))
    regs = registers(tree)
    diffs = readme_registers(tree, regs)
    pins_rtl, pins_an = rtl_pins(tree), analog_pins(tree)
    figs = plots(tree, build, img, commit)

    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = [f"<!-- Generated by maaedgepredictclock/datasheet.py (make datasheet) from the sign-off run of commit "
         f"{commit}, on {now}. Do not edit: generate it again. -->",
         "",
         "# maaedgepredictclock: datasheet generated from a sign-off run",
         "",
         f"Generated by `maaedgepredictclock/datasheet.py` on {now} from the whole sign-off run of commit "
         f"**{commit[:7]}** ({commit}), read from `{build}`. Every figure below is that run's; the README is the "
         "hand-written datasheet.",
         "", "## 1. The run", "",
         "The run's two configurations are given in the table below, with signoff's verdict."]
    L += table(["configuration", "verdict", "spec rows", "inputs checked against the tree"],
               [[f"signoff/{cfg}.toml", reports[cfg]["verdict"], len([x for x in results if x["cfg"] == cfg]),
                 f"{len(reports[cfg]['inputs'])} files"] for cfg in CONFIGS])
    sch = " (the xschem netlists under build/ after the run's root was put back into their sch_path lines)"
    L += ["", f"The tree's sources were clean at HEAD {commit[:7]}, the model bench's logs name that HEAD, and every "
              "input file of both reports hashed as in the run" + (sch if run_root(build) else "") +
          (f", except {', '.join(unchecked)}, rebuilt from the same sources and not compared (make's products hold "
           "their build dates)." if unchecked else ".")]
    not_used = [n for cfg in CONFIGS for n in reports[cfg]["checks"]["spec"].get("notes", []) if n.startswith("not run")]
    L += ["", "What the run left out, as signoff noted it: " + ("; ".join(not_used) if not_used else "nothing") + "."]
    L += ["", "## 2. Sign-off checks", "", "Each check of each configuration is given in the table below with its "
          "status (n/a: nothing to judge, with signoff's reason in the report)."]
    L += table(["configuration", "check", "status", "items"],
               [[cfg, n, c["status"], "; ".join(f"{i['name']}: {i['text']}" for i in c["items"])
                 if n in ("faults", "drc", "lvs", "pex", "lock") else f"{len(c['items'])} items"]
                for cfg in CONFIGS for n, c in reports[cfg]["checks"].items()])
    L += ["", "## 3. Results", "",
          "Sections 3.1 and 3.2 give every row at every corner it holds: a corner's single figure, or the worst of its "
          "samples or operating points with their count and spread. Each row is marked model, schematic or "
          "extracted by the bench that made it (schematic: transistors from the xschem netlists; extracted: the drawn "
          "DTC's capacitance-only extraction, or the routed logic's OpenRCX parasitics; model: the phase-domain model "
          "on the block figures that the same bench measured on transistors at that corner; RTL simulation: the "
          "logic in Icarus), and its run is the bench's folder under "
          f"`{build}/CONFIG/spec/BENCH/CORNER` of commit {commit[:7]}. A dash is a corner the row does not hold "
          "(section 3.3 gives its reason)."]
    for sec, title, sel in (("3.1", "The specification's rows (locked limits)", True),
                            ("3.2", "The project's own rows", False)):
        part = [x for x in results if x["locked"] == sel]
        files = "limits.toml" if sel else "toml"
        L += ["", f"### {sec} {title}", "", f"The {len(part)} rows of signoff/pll.{files} and signoff/dtc.{files} are "
              "given in the table below."]
        L += table(["row", "limit", "unit"] + list(CORNER_ORDER) + ["status", "kind", "run (bench folder)"],
                   [[x["name"], x["limit"], x["unit"]] +
                    [cell(x["by_corner"][c], x["hi"]) if c in x["by_corner"] else "–" for c in CORNER_ORDER] +
                    [x["status"] + (" (pending)" if any(k == f"{x['cfg']}:spec:{x['name']}" for k, _ in pending)
                                    else ""), x["kind"], folders(x)] for x in part])
    L += ["", "### 3.3 The rows' definitions", "", "Each row's definition (its `about`) and, where it holds fewer "
          "corners, the reason are given in the table below, as the limits files state them."]
    L += table(["row", "definition", "corners"], [[x["name"], x["about"], x["reason"] or "every corner"]
                                                  for x in results])
    L += ["", "## 4. Jitter budget by source", "",
          "The model bench's jitter table at each corner is given in the table below, line by line as the bench "
          "printed it (10 kHz to 25 MHz at 900 MHz). The random lines (ring, bias line, reference buffer and DTC) are "
          "estimates from `.noise` and the ring's impulse sensitivity, never from a noiseless run; the other lines "
          "are the model's; every figure of this section is model (on the corner's block measurements)."]
    L += table(["source"] + [f"{c} (ps)" for c in model_corners],
               [[lab] + [f"{budget[c][1][i][1]:.2f}" for c in model_corners] for i, lab in enumerate(labels)])
    L += [""] + [f"- {c}: {budget[c][0]}; {budget[c][2] or 'the table prints no verdict on the linear figure'} "
                 f"(pll/spec/model/{c}/command.log)." for c in model_corners]
    L += ["", "## 5. Not met and not built", "",
          "signoff/pending's rows at this commit are quoted in the table below: the row key (CONFIG:spec:ROW for a "
          "row of section 3, a plain key for a part or fault not built yet) and its reason."]
    L += table(["key", "reason"], pending)
    L += ["", "## 6. Registers", "",
          "The register map below is generated from rtl/pll_regs.sv's map, checked against its address decode, its "
          "read data's bit ranges and its reset branch (reset constants from rtl/pll_pkg.sv). Byte addresses, "
          "32-bit registers, APB3 on CLK_REF with no wait states; fields not listed read 0."]
    L += table(["addr", "register", "field", "bits", "reset", "access", "description"],
               [[f"0x{r['addr']:02X}" if i == 0 else "", r["name"] if i == 0 else "", f["name"],
                 f"[{f['hi']}:{f['lo']}]" if f["hi"] != f["lo"] else f"[{f['hi']}]",
                 f["reset_text"], f["access"], f["text"]]
                for r in regs for i, f in enumerate(r["fields"])])
    L += ["", "README section 4.4 holds the same map by hand; compared with it, "
          + ("it agrees in every address, name, bit range and reset." if not diffs else
             "it differs: " + "; ".join(diffs) + ".")]
    L += ["", "## 7. Pins", "", "### 7.1 The logic (rtl/pll_top.sv)", "",
          "The logic's top-level ports are given in the table below, from the module's port list."]
    L += table(["port", "direction", "width", "group", "description"], [list(p) for p in pins_rtl])
    L += ["", "### 7.2 The analog (spice/pll_analog.spice)", "",
          "The analog top level's pins are given in the table below, in the subckt's order; each direction is that "
          "of the cell pins the port meets (kit std cells and the xschem leaves' PININFO), and each description is "
          "the pin's line in the file's header."]
    L += table(["pin", "direction", "cells it drives or is driven by", "description"], [list(p) for p in pins_an])
    L += ["", "## 8. Plots", "", "The plots are given below; each one's title names its run and its kind."]
    for name, what in figs.items():
        L += ["", f"![{what}]({img_rel}/{name})", "", f"{what}: `{img_rel}/{name}`."]
    return "\n".join(L) + "\n", diffs


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("out", help="the datasheet to write, e.g. doc/datasheet.md")
    ap.add_argument("--tree", default=".", help="the project tree of the run's commit (default: .)")
    ap.add_argument("--build", help="the run's build/signoff folder (default: TREE/build/signoff)")
    ap.add_argument("--img", help="where the plots go (default: OUT's folder/img)")
    ap.add_argument("--accept-rebuilt", action="append", default=[], metavar="PATH",
                    help="a product under build/ that make rebuilt, not compared by hash (said in the datasheet)")
    a = ap.parse_args(argv)
    tree = Path(a.tree)
    build = Path(a.build) if a.build else tree / "build/signoff"
    out = Path(a.out)
    img = Path(a.img) if a.img else out.parent / "img"
    tmp = Path(tempfile.mkdtemp(prefix="datasheet-"))
    try:
        text, diffs = build_datasheet(tree, build, tmp, os.path.relpath(img, out.parent), set(a.accept_rebuilt))
    except Exception as e:                        # anything unread refuses the run: nothing is written
        shutil.rmtree(tmp, ignore_errors=True)
        print(f"datasheet: refused: {type(e).__name__ + ': ' if not isinstance(e, Refused) else ''}{e}",
              file=sys.stderr)
        return 1
    img.mkdir(parents=True, exist_ok=True)
    for p in tmp.glob("*.png"):
        shutil.move(str(p), img / p.name)
    shutil.rmtree(tmp, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: {out} and {img}/*.png written")
    for d in diffs:
        print(f"datasheet: README 4.4 differs from rtl/pll_regs.sv: {d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
