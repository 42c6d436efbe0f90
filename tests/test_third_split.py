"""The third range's power split: channel directions, the metered top level, the stage's
channel groups and the header without KLU."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import spice  # noqa: E402
import third_split  # noqa: E402

STAGE = """.subckt ds_power_stage VIN VOUT VSS G1
X1 t1 G1 VIN VIN sg13_lv_pmos w=4u l=0.13u
X2 VIN G1 t1 VIN sg13_lv_pmos w=4u l=0.13u
X3 b1 G7 VSS VSS sg13_lv_nmos w=7u l=0.13u
X4 t1 b1 cap_cmim l=48u w=48u
.ends ds_power_stage
"""


STAGE_FULL = ".subckt ds_power_stage VIN VOUT VSS\n" + "\n".join(
    f"X{k} {a} G {b} VSS sg13_lv_nmos w=1u l=0.13u"
    for k, (_, a, b) in enumerate(third_split.GROUPS)) + "\n" + "\n".join(
    f"XC{k} {t} {b} cap_cmim l=48u w=48u" for k in range(4)
    for t, b in (("t1", "b1"), ("t2", "b2"))) + "\n.ends ds_power_stage\n"


def test_channel_magnitudes_and_signs():
    p = ("x1", "t1", "g1", "vin", "sg13_lv_pmos")       # drain t1, source VIN
    assert third_split.channel("a", p, "vin", "t1") == "abs(@n.a.x1.nsg13_lv_pmos[ids])"
    assert third_split.channel("a", p, "t1", "vin") == "abs(@n.a.x1.nsg13_lv_pmos[ids])"
    assert third_split.channel("a", p, "t1", "t2") is None
    lets = third_split.stage_lets(STAGE_FULL)[1]
    s1 = [x for x in lets if x.startswith("let i_s1 ")][0]
    assert s1.endswith("*(v(vin) - v(xdut.xpwr.t1))/(abs(v(vin) - v(xdut.xpwr.t1)) + 1e-7)")
    s7 = [x for x in lets if x.startswith("let i_s7 ")][0]
    assert "(v(xdut.xpwr.b1) - 0)" in s7


def test_split_top_meters_every_block_but_the_stage():
    with open(third_split.TOP) as f:
        top = third_split.split_top(f.read())
    assert ".subckt ds_top_split " in top and ".ends ds_top_split" in top
    for name in ("ctrl", "nov", "drv", "div", "cmp"):
        assert f"V_{name} VIN vi_{name} 0" in top
    assert "V_G9T G9T_d G9T 0" in top and "V_divo VOUT vo_div 0" in top
    stage = [x for x in top.splitlines() if x.startswith("XPWR")][0]
    assert stage.split()[1:4] == ["VIN", "VOUT", "VSS"]


def test_stage_groups_need_every_plate_channel():
    with pytest.raises(spice.RunError):
        third_split.stage_lets(STAGE)     # no S2, and CF1 has one unit


def test_header_without_klu(tmp_path, monkeypatch):
    h = tmp_path / "h.spice"
    h.write_text(".lib x mos_tt\n.option seed=1 method=gear trtol=1 klu\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    text = spice.header_text(drop=("klu",))
    assert ".option seed=1 method=gear trtol=1\n" in text
    assert "klu" in spice.header_text()
