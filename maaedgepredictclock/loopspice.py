# ==============================================================================================================
# loopspice: what the loop benches' decks share: constants, the corner, includes, one ngspice run at a time
# ==============================================================================================================
"""What every deck of the closed-loop benches shares: the bench's constants, the corner that signoff set, the
includes (header, leaf netlists, the levels above, the kit std cells), one ngspice run at a time, the reference
source and the register fields. Used by loopcal, loopdeck, loopplace, loopanalysis and loopbench (README 5.2).
"""

from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

from .rawfile import read_raw


# ------------------------------------------------------------------------------------------- constants

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1.0 / F_REF
FCW_WORD = 1178993                 # 17.99 in UQ5.16: 17.9899... (the word the logic holds)
FCW = FCW_WORD / 65536.0
STEP_UI = 0.05                     # the reference phase steps of the loop bench (design review V4)
# the first reference whose TDC reading the logic uses: its code is the first prediction
J0 = 2

# Cells that a deck builds on: the hand-written levels above the leaf cells.
LEVELS = ["spice/dco.spice", "spice/dtc.spice", "spice/tdc.spice", "spice/pll_analog.spice"]
DTC_WIRES = "spice/dtc_wires.spice"   # the estimated wire loads that left the DTC's leaf schematics (V36)
BEHAVIOURAL = ["spice/behav/dco_beh.spice", "spice/behav/cnt_beh.spice"]
KIT_STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    """A simulation failed or gave no usable waveform."""


# ------------------------------------------------------------------------------------------- corner

def corner_env() -> dict:
    """The corner that signoff set, and the run folder. Missing variables are an error."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    env = {k: os.environ[k] for k in need}
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    if f".temp {env['SIGNOFF_TEMP']}" not in header and f".temp {float(env['SIGNOFF_TEMP']):g}" not in header:
        raise BenchError(f"the header {env['SIGNOFF_HEADER']} does not set the corner's temperature "
                         f"{env['SIGNOFF_TEMP']}")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    env["dir"] = Path(env["SIGNOFF_DIR"])
    # every ngspice run of these benches: one thread, the kit's compatibility mode (as signoff's own runs)
    (env["dir"] / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                           "set ngbehavior=hsa\n")
    return env


def stdcells_for(texts: list[str], have: str) -> str:
    """The kit std-cell subcircuits that ``texts`` instantiate and ``have`` does not define yet."""
    used = set()
    for t in texts:
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", t))
    defined = set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", have))
    want = used - defined
    if not want:
        return ""
    kit = KIT_STDCELLS.read_text()
    out = []
    for m in re.finditer(r"(?ims)^\.subckt\s+(sky130_fd_sc_hd__\w+)\b.*?^\.ends\b[^\n]*", kit):
        if m.group(1) in want:
            out.append(m.group(0))
            want.discard(m.group(1))
    if want:
        raise BenchError(f"kit std cells not found in {KIT_STDCELLS}: {sorted(want)}")
    return "\n".join(out) + "\n"


def includes(env: dict, levels: list[str], name: str, body: str = "") -> str:
    """Header, leaf-cell netlist, the levels above, and the kit std cells that they and the deck's ``body``
    instantiate (written beside the deck)."""
    texts = [(ROOT / p).read_text() for p in levels] + [body]
    have = Path(env["SIGNOFF_NETLIST"]).read_text()
    extra = stdcells_for(texts, have)
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if extra:
        p = env["dir"] / f"{name}_stdcells.spice"
        p.write_text("* kit std cells used by the levels above the leaf cells (copied from the kit's SPICE)\n" + extra)
        lines.append(f".include {p}")
    drawn, leaves = dtc_in_netlist(have)
    if drawn:
        levels = [lv for lv in levels if lv != "spice/dtc.spice"]   # the netlist's own dtc (extracted) stands
    lines += [f".include {ROOT / p}" for p in levels]
    if leaves:
        # the schematic DTC's estimated wire loads, beside its instance: xdtc at the top, or inside pll_analog
        if re.search(r"(?m)^xdtc ", body):
            lines.append(f".include {ROOT / DTC_WIRES}")
        elif re.search(r"(?m)^xpll ", body):
            p = env["dir"] / f"{name}_dtc_wires.spice"
            p.write_text("* spice/dtc_wires.spice for the DTC inside xpll (written by maaedgepredictclock.loopbench)\n"
                         + re.sub(r"(?m)^([^*\s]\S* )", r"\1xpll.", (ROOT / DTC_WIRES).read_text()))
            lines.append(f".include {p}")
    return "\n".join(lines) + "\n"


def dtc_in_netlist(netlist: str) -> tuple[bool, bool]:
    """Which DTC the leaf-cell netlist holds: (a cell dtc of its own, i.e. the drawn cell's extraction or its
    whole schematic; the DTC's leaf schematics, which take the estimated wire loads of spice/dtc_wires.spice)."""
    return (re.search(r"(?im)^\.subckt dtc\s", netlist) is not None,
            re.search(r"(?im)^\.subckt dtc_line\s", netlist) is not None)


def netlist_kind(env: dict) -> str:
    """What the run's leaf-cell netlist is, in the words a figure's record uses."""
    drawn, leaves = dtc_in_netlist(Path(env["SIGNOFF_NETLIST"]).read_text())
    return "the DTC extracted, the other blocks schematic" if drawn and not leaves else "schematic netlists"


def dtc_node(env: dict, node: str) -> str:
    """A net inside the DTC by its schematic path (xdtc.xline.m[2]): the drawn cell's extracted netlist is flat,
    with the inner nets named part_net (xdtc.xline_m[2])."""
    drawn, leaves = dtc_in_netlist(Path(env["SIGNOFF_NETLIST"]).read_text())
    if drawn and not leaves:
        return re.sub(r"^(xdtc\.)(x[a-z]+)\.", r"\1\2_", node)
    return node


# ------------------------------------------------------------------------------------------- ngspice runs

def failures(log: str) -> list[str]:
    """The lines of an ngspice log that void its run: errors, a singular matrix, a time step too small, a
    vector that is not there."""
    return [ln for ln in log.splitlines()
            if re.search(r"(?i)\b(error|fatal|singular matrix|timestep too small|aborted)\b", ln)
            or "no such vector" in ln.lower()]


def _ngspice(env: dict, deck: str, name: str) -> int:
    """Run one deck, written as NAME.sp in the run folder, as one ngspice process (one thread); its exit code."""
    with open(env["dir"] / f"{name}.log", "w") as f:
        return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=env["dir"], stdout=f,
                              stderr=subprocess.STDOUT).returncode


def run_ngspice(env: dict, deck: str, name: str) -> dict:
    """Write and run one deck in the run folder, one ngspice process (one thread), and wait for it; return its raw
    file's vectors. Any failure raises. A bench runs its decks one after the other: one ngspice at a time."""
    d = env["dir"]
    w0 = time.time()
    print(f"# start {name}", flush=True)
    (d / f"{name}.sp").write_text(deck)
    raw = d / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    rc = _ngspice(env, deck, name)
    text = (d / f"{name}.log").read_text(errors="replace")
    bad = failures(text)
    if rc != 0 or bad or not raw.exists():
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice {name} failed (exit {rc}); {bad[:3]}\n{tail}")
    print(f"# {name}: {time.time() - w0:.1f} s wall, {_child_cpu():.1f} s CPU of ngspice so far", flush=True)
    return read_raw(raw)


def _child_cpu() -> float:
    ru = os.times()
    return ru.children_user + ru.children_system


# ------------------------------------------------------------------------------------------- stimulus

def pwl_clock(name: str, node: str, rises: list[float], vdd: float, high: float = 10e-9,
              edge: float = 250e-12) -> str:
    """A PWL reference source (0..vdd) rising at ``rises`` and high ``high`` each time, 50 ohm behind it.
    ``edge`` is the full ramp (200 ps from 10 to 90 %)."""
    pts = [(0.0, 0.0)]
    for t in rises:
        pts += [(t, 0.0), (t + edge, vdd), (t + high, vdd), (t + high + edge, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
    return (f"v{name} {node}_s 0 pwl({body})\n"
            f"r{name} {node}_s {node} 50\n")


# ------------------------------------------------------------------------------------------- register fields

def code_bits(value: int, n: int) -> list[int]:
    return [(value >> k) & 1 for k in range(n)]


def signed8(v: int) -> int:
    return v - 256 if v >= 128 else v
