"""Structure of the benches: the co-simulated top equals ds_top but for the controller, each
converter bench takes the controller the README names, and none starts with uic."""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt_lines(text, name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends {name}", text, re.S | re.M)
    assert m, f"no subckt {name}"
    return [l.strip() for l in m.group(0).splitlines()[1:-1] if l.strip() and not l.startswith("*")]


def read(*path):
    return open(os.path.join(ROOT, *path)).read()


def test_cosim_top_equals_ds_top_but_the_controller():
    top = subckt_lines(read("cells", "ds_top.spice"), "ds_top")
    cosim = subckt_lines(read("benches", "top_cosim.inc"), "ds_top_cosim")
    top_rest = [l for l in top if not l.startswith("XCTRL")]
    cosim_rest = [l for l in cosim if not re.match(r"^(A|XGBUF|XPBUF|XCBUF)", l)]
    assert top_rest == cosim_rest
    assert any(l.startswith("XCTRL") for l in top)
    assert any("ds_ctrl_vl" in l for l in cosim)


def dut_tops(name):
    return re.findall(r"^XDUT .* (ds_top\w*)\s*$", read("benches", f"{name}.sp"), re.M)


def test_each_bench_takes_its_controller():
    # gates where the controller's supply current counts, the RTL model elsewhere
    assert dut_tops("quiescent") == ["ds_top"]
    for name in ("step", "startup", "main"):
        assert dut_tops(name) == ["ds_top_cosim"], name
    reg = read("benches", "reg.sp")
    assert dut_tops("reg") == ["ds_top", "ds_top_cosim"]
    assert re.search(r"^\.if \(ctrl_gates == 1\)$", reg, re.M)
    assert re.search(r"^\.param ctrl_gates=\{iload > 2u && iload < 30u \? 1 : 0\}$", reg, re.M)


def test_no_uic_in_benches():
    for name in ("reg", "step", "startup", "quiescent", "main"):
        text = open(os.path.join(ROOT, "benches", f"{name}.sp")).read()
        assert not re.search(r"^\s*tran\b.*\buic\b", text, re.M | re.I), name
