# =====================================================================================================
# test_plant: known answers of the analog's cycle model (maaedgepredictclock/plant.py)
# =====================================================================================================
import json
import math

import numpy as np
import pytest

from maaedgepredictclock import plant as P


def flat_dco(blocks, f_hz):
    """The corner's blocks with every band at one frequency, whatever the fine code."""
    return P.replace(blocks, f32_hz=np.full(32, f_hz), f224_hz=np.full(32, f_hz))


def blocks_dict(corner="tt"):
    """A blocks.json body (the BLOCKS schema) from the typed figures of a corner."""
    b = P.corner_blocks(corner)
    codes = list(range(0, 120))
    return {"corner": corner, "vdd": 1.8, "temp": 27, "run": "test",
            "dco": {"bands": [{"band": i, "f32_hz": float(b.f32_hz[i]), "f224_hz": float(b.f224_hz[i])}
                              for i in range(32)]},
            "dtc": {"codes": codes, "delay_s": [b.dtc_t0_s + c * b.dtc_step_s for c in codes]},
            "tdc": {"step_s": b.tdc_step_s, "stages": 8}}


# ---- counts
def test_known_count_for_known_frequency():
    """At 600 MHz (FCW 12) the mod-128 differences of R_V over 256 cycles sum to 256*12, at any code."""
    plant = P.Plant(flat_dco(P.corner_blocks("tt"), 600e6), phase0=0.37, cnt_offset=101)
    rng = np.random.default_rng(1)
    s = [plant.cycle(int(rng.integers(0, 256)), 5, 128) for _ in range(257)]
    total = sum((b.cnt - a.cnt) % 128 for a, b in zip(s, s[1:]))
    assert total == 256 * 12
    assert all(x.cnt == (x.edge + 101) % 128 for x in s)


def test_band_record_line():
    """The fine code is a line between the records at 32 and 224; tt band 0 at fine 32 reads its record."""
    plant = P.plant_for("tt")
    b = plant.b
    assert plant.dco_hz(0, 32) == pytest.approx(b.f32_hz[0])
    assert plant.dco_hz(0, 224) == pytest.approx(b.f224_hz[0])
    assert plant.dco_hz(0, 128) == pytest.approx((b.f32_hz[0] + b.f224_hz[0]) / 2)
    assert b.f32_hz[0] > b.f32_hz[31]                 # band 0 is the top band


# ---- TDC
def test_tdc_code_for_known_residue():
    plant = P.plant_for("tt")
    tau, w0 = plant.b.tdc_step_s, plant.b.tdc_w0_s
    assert plant.tdc(w0 + 4.5 * tau) == (4, 0x0F)
    assert plant.tdc(w0 - 1e-12) == (0, 0)
    assert plant.tdc(w0 + 30 * tau) == (8, 0xFF)      # saturates
    # the tt centre of code 4 sits 384 ps after FREF_DLY (snap-arming-margin note)
    assert w0 + 4 * tau == pytest.approx(384e-12)


def test_residue_through_the_cycle():
    """A constant 600 MHz DCO from phase 0: the first edge after the arming boundary, its residue and n."""
    b = flat_dco(P.corner_blocks("tt"), 600e6)
    plant = P.Plant(b, phase0=0.0)
    code = 40
    t_dly = b.dtc_t0_s + code * b.dtc_step_s
    s = plant.cycle(code, 0, 128)
    tv = 1 / 600e6
    m = math.floor((t_dly + b.arm_s) / tv) + 1
    assert s.edge == m
    assert s.residue_s == pytest.approx(m * tv - t_dly, abs=1e-15)
    assert s.n == min(max(math.floor((s.residue_s - b.tdc_w0_s) / b.tdc_step_s), 0), 8)


def test_swapped_edge():
    """An edge just before the arming boundary is passed over: CKG takes the next one, a period late, and the
    TDC saturates at 8; just after the boundary the same edge is taken and reads 0."""
    b = flat_dco(P.corner_blocks("tt"), 600e6)
    tv = 1 / 600e6
    code = 40
    t_arm = b.dtc_t0_s + code * b.dtc_step_s + b.arm_s
    early = P.Plant(b, phase0=1.0 - (t_arm - 2e-12) / tv)     # edge 1 at 2 ps before the boundary
    late = P.Plant(b, phase0=1.0 - (t_arm + 2e-12) / tv)      # edge 1 at 2 ps after it
    se, sl = early.cycle(code, 0, 128), late.cycle(code, 0, 128)
    assert sl.edge == 1 and sl.n == 0
    assert se.edge == 2 and se.n == 8 and se.cnt == (sl.cnt + 1) % 128


def test_fine_code_takes_effect_after_its_delay():
    """The new fine code moves the phase only from fine_delay after the rise on."""
    b = P.corner_blocks("tt")
    a, c = P.Plant(b), P.Plant(b)
    a.cycle(0, 3, 100)
    c.cycle(0, 3, 100)
    a.cycle(0, 3, 200)
    c.cycle(0, 3, 100)
    fa, fc = a.dco_hz(3, 200), a.dco_hz(3, 100)
    dphi = (a.m0 + a.frac) - (c.m0 + c.frac)
    assert dphi == pytest.approx((fa - fc) * (P.T_REF - b.fine_delay_s), rel=1e-9)


# ---- DTC
def test_dtc_delay_and_last_tap():
    plant = P.plant_for("slow")
    b = plant.b
    assert plant.dtc_delay_s(100) == pytest.approx(b.dtc_t0_s + 100 * 24.676e-12)
    assert plant.dtc_delay_s(255) == plant.dtc_delay_s(252)
    assert plant.k_r() == pytest.approx(20e-9 / 24.676e-12)
    plant.dtc_gain = 1.1
    assert plant.k_r() == pytest.approx(20e-9 / (1.1 * 24.676e-12))


def test_ref_lost_delay():
    b = flat_dco(P.corner_blocks("tt"), 500e6)
    plant = P.Plant(b)
    plant.cycle(0, 0, 128)
    t = plant.ref_lost_delay_s()
    assert 256 * 2e-9 - P.T_REF < t < 257 * 2e-9


# ---- blocks.json
def test_blocks_json_reads(tmp_path):
    d = blocks_dict("fast")
    d["dtc"]["delay_s"][10] += 3e-12
    f = tmp_path / "blocks.json"
    f.write_text(json.dumps(d))
    b = P.blocks_from_json(f)
    t = P.corner_blocks("fast")
    assert np.allclose(b.f32_hz, t.f32_hz) and b.tdc_step_s == t.tdc_step_s
    assert b.dtc_step_s == pytest.approx(t.dtc_step_s, rel=1e-3)
    plant = P.Plant(b)
    assert plant.dtc_delay_s(10) == pytest.approx(t.dtc_t0_s + 10 * t.dtc_step_s + 3e-12, abs=0.2e-12)


@pytest.mark.parametrize("spoil", ["no_tdc", "no_band", "nan_delay", "short_delay", "no_f224", "stages"])
def test_missing_input_fails(tmp_path, spoil):
    d = blocks_dict("tt")
    if spoil == "no_tdc":
        del d["tdc"]
    elif spoil == "no_band":
        del d["dco"]["bands"][7]
    elif spoil == "nan_delay":
        d["dtc"]["delay_s"][3] = float("nan")
    elif spoil == "short_delay":
        d["dtc"]["delay_s"] = d["dtc"]["delay_s"][:-1]
    elif spoil == "no_f224":
        del d["dco"]["bands"][4]["f224_hz"]
    elif spoil == "stages":
        d["tdc"]["stages"] = 7
    f = tmp_path / "blocks.json"
    f.write_text(json.dumps(d).replace("NaN", "NaN"))
    with pytest.raises(P.PlantError):
        P.blocks_from_json(f)


def test_typed_figures_validate():
    b = P.corner_blocks("tt")
    with pytest.raises(P.PlantError):
        P.replace(b, f32_hz=b.f32_hz[:31])
    with pytest.raises(P.PlantError):
        P.replace(b, tdc_step_s=float("nan"))
    with pytest.raises(P.PlantError):
        P.corner_blocks("typical")
