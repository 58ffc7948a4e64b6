# ==============================================================================================================
# biasbench: the `bias_release` command bench (design review V12): does the bias start-up let go once the core
# runs? One .op of the cell as built and one of a copy with the injecting device's drain tied to its source
# ==============================================================================================================
"""The bias release bench, run by signoff from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER/_VDD/_TEMP set:

    python3 -m maaedgepredictclock.biasbench

Its method and the figures it prints are in the README's section 5.1.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

# ---- the cell's device names (xschem/bias.sch) ----
CELL = "bias"
INJECT = "xms3"          # start-up: pulls vp low while the core is at zero current
SENSE = "xms1"           # start-up's sense on the core's gate vn
PULLUP = "xms2"          # the sense node's pull-up, on while EN is high
CORE = "xm3"             # the core branch whose current the ratio is read against (PMOS mirror into M1)
NODES = ["vn", "vp", "vr", "vs", "vbnu", "vbpu", "enb", "bypb"]   # inner nodes set from the first run

# ---- the loads: the DCO's gate loads (its starving array and the DAC's reference mirror): 254 groups of 20
# starving units (nfet 1/4) on one res_high_po_0p35 L=11 each, drains at 0.35 V, as 5,080 units on one
# res_high_po L=11 of 254 x 0.35 um; the header's 5 pF on VBP
LOADS = """\
.subckt dco_starve_load D G VSS
XU D G s VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=5080 m=5080
XR s VSS VSS sky130_fd_pr__res_high_po L=11 W=88.9 mult=1
.ends
VDD VDD 0 {vdd}
VDL VDL 0 0.35
VEN EN 0 {vdd}
VBY BYP 0 0
XBIAS EN BYP VBN VBP VDD 0 bias
XLN VDL VBN 0 dco_starve_load
CLP VBP VDD 5p
"""
OPTIONS = ".option reltol=1e-7 abstol=1e-16 vntol=1e-10 gmin=1e-15\n"   # VBN to 1e-7: the row is 1e-4


class BenchError(RuntimeError):
    pass


def joined(text: str) -> list[str]:
    """Netlist lines with SPICE continuations ('+') joined."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    """Indices of the .subckt NAME line and of its .ends."""
    start = next((i for i, ln in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{name}\s", ln)), None)
    if start is None:
        raise BenchError(f"no .subckt {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if re.match(r"(?i)^\.ends\b", lines[i]))
    return start, end


def device(lines: list[str], name: str) -> tuple[int, list[str]]:
    """The index and fields of the cell's instance NAME (X d g s b model ...)."""
    start, end = subckt_span(lines, CELL)
    for i in range(start + 1, end):
        f = lines[i].split()
        if f and f[0].lower() == name:
            return i, f
    raise BenchError(f"no {name} in .subckt {CELL}")


def without_startup(netlist: str) -> str:
    """The netlist with the injecting device's drain tied to its source: the start-up removed, every device in
    its place."""
    lines = joined(netlist)
    i, f = device(lines, INJECT)
    f[1] = f[3]
    lines[i] = " ".join(f)
    return "\n".join(lines) + "\n"


def replicas(netlist: str) -> str:
    """The sense device and its pull-up copied beside the cell, each with its drain held at vdd/2: the sense's
    gate at the core's gate voltage (saturation current once running), the pull-up's gate at VSS (on)."""
    lines = joined(netlist)
    _, s = device(lines, SENSE)
    _, p = device(lines, PULLUP)
    return ("VRH rh 0 {vdd/2}\nVRS rh rhs 0\nERG rg 0 xbias.vn 0 1\n"
            + " ".join(["XRS", "rhs", "rg", "0", "0"] + s[5:]) + "\n"
            + " ".join(["XRP", "rh", "0", "VDD", "VDD"] + p[5:]) + "\n")


def deck(env: dict, netlist: Path, nodeset: dict | None, rep: str) -> str:
    """One .op deck: header, netlist, loads, the sense replicas; echoes `cal_NAME = value`."""
    ns = ""
    if nodeset:
        ns = ".nodeset " + " ".join(f"v(xbias.{k})={v:.9g}" for k, v in nodeset.items()) + "\n"
    probes = [("vbn", "v(vbn)"), ("vbp", "v(vbp)")] + [(n, f"v(xbias.{n})") for n in NODES]
    probes += [("iinj", f"@m.xbias.{INJECT}.msky130_fd_pr__nfet_01v8[id]"),
               ("icore", f"@m.xbias.{CORE}.msky130_fd_pr__pfet_01v8[id]"),
               ("isense", "i(vrs)"), ("ipull", "@m.xrp.msky130_fd_pr__pfet_01v8[id]")]
    body = "".join(f"let q = {e}\necho \"cal_{n} = $&q\"\n" for n, e in probes)
    return (f"* bias release at {env['SIGNOFF_CORNER']}, {env['SIGNOFF_TEMP']} C, {env['SIGNOFF_VDD']} V\n"
            f".include {env['SIGNOFF_HEADER']}\n.include {netlist}\n" + LOADS + rep + ns + OPTIONS
            + ".control\nset num_threads=1\nop\n" + body + ".endc\n.end\n")


def run(env: dict, text: str, name: str) -> dict:
    d = Path(env["SIGNOFF_DIR"])
    (d / f"{name}.sp").write_text(text)
    with open(d / f"{name}.log", "w") as f:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, stdout=f, stderr=subprocess.STDOUT)
    log = (d / f"{name}.log").read_text(errors="replace")
    vals = {m.group(1): float(m.group(2))
            for m in re.finditer(r"(?m)^cal_(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", log)}
    bad = [ln for ln in log.splitlines() if re.search(r"(?i)^error|fatal|singular|timestep too small", ln)]
    if r.returncode != 0 or bad or "vbn" not in vals:
        raise BenchError(f"ngspice {name} failed (exit {r.returncode}): {bad[:3]}")
    return vals


def figures(a: dict, b: dict) -> dict:
    """The bench's figures from the run as built (a) and with the start-up removed (b)."""
    return {"inject_ratio": abs(a["iinj"] / a["icore"]),
            "vbn_shift_pct": abs(a["vbn"] - b["vbn"]) / abs(b["vbn"]) * 100,
            "vbp_shift_pct": abs(a["vbp"] - b["vbp"]) / abs(b["vbp"]) * 100,
            "sense_ratio": abs(a["isense"] / a["ipull"]),
            "vbn_filter_pct": abs(a["vbn"] - a["vbnu"]) / abs(a["vbnu"]) * 100,
            "vs_mv": a["vs"] * 1e3, "vbn_v": a["vbn"], "vbp_v": a["vbp"], "icore_ua": abs(a["icore"]) * 1e6}


def main() -> int:
    env = dict(os.environ)
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    miss = [k for k in need if k not in env]
    if miss:
        print(f"biasbench: {', '.join(miss)} not set (run by signoff)", file=sys.stderr)
        return 2
    d = Path(env["SIGNOFF_DIR"])
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    rep = replicas(text)
    try:
        a = run(env, deck(env, Path(env["SIGNOFF_NETLIST"]), None, rep), "release_built")
        nost = d / "netlist_without_startup.spice"
        nost.write_text("* measurement fixture: the bias start-up's injecting device carries no current\n"
                        + without_startup(text))
        b = run(env, deck(env, nost, {n: a[n] for n in NODES}, rep), "release_removed")
    except BenchError as e:
        print(f"biasbench: {e}", file=sys.stderr)
        return 1
    for k, v in figures(a, b).items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
