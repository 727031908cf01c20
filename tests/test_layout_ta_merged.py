"""TA extraction merge: exactly parallel MOS become one instance with m."""
import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location(
    "ta_merged", Path(__file__).resolve().parents[1] / "layout" / "ta_merged.py")
ta_merged = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ta_merged)

NETLIST = """* ta, extracted
.subckt ta a b vdd vss
X0 x ib s vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=0.6u l=2u pre_layout=0
X1 s ib x vss sg13_lv_nmos ad=0.1p pd=0.9u as=0.2p ps=1.8u w=0.6u l=2u pre_layout=0
X2 x ib s vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=0.6u l=2u pre_layout=0
X3 x ib s vss sg13_lv_nmos ad=0.3p pd=1.8u as=0.1p ps=0.9u w=0.6u l=2u pre_layout=0
X4 x ib2 s vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=0.6u l=2u pre_layout=0
X5 y ib s vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u
+ w=0.6u l=2u pre_layout=0
X6 c vss cap_cmim l=8u w=8u
Cw0 x vss 1e-15
.ends ta
"""


def test_parallel_devices_merge_with_drain_and_source_swapped():
    lines, n_in, n_out = ta_merged.merge(NETLIST.splitlines(True))
    assert (n_in, n_out) == (6, 4)
    mos = [ln for ln in lines if "sg13_lv_nmos" in ln]
    assert mos[0].startswith("X0 ") and mos[0].endswith(" m=3")
    # other areas, another gate, another drain: kept apart
    assert [ln.split()[0] for ln in mos[1:]] == ["X3", "X4", "X5"]
    assert not any("m=" in ln for ln in mos[1:])


def test_other_lines_are_kept_in_order():
    lines, _, _ = ta_merged.merge(NETLIST.splitlines(True))
    assert lines[0] == "* ta, extracted"
    assert "X6 c vss cap_cmim l=8u w=8u" in lines and "Cw0 x vss 1e-15" in lines
    assert lines[-1] == ".ends ta"
