"""Structure of the benches: the main bench's co-simulated top equals ds_top but for the
controller, and no whole-converter bench starts with uic."""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt_lines(text, name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends {name}", text, re.S | re.M)
    assert m, f"no subckt {name}"
    return [l.strip() for l in m.group(0).splitlines()[1:-1] if l.strip() and not l.startswith("*")]


def test_main_top_equals_ds_top_but_the_controller():
    top = subckt_lines(open(os.path.join(ROOT, "cells", "ds_top.spice")).read(), "ds_top")
    main = subckt_lines(open(os.path.join(ROOT, "benches", "main.sp")).read(), "ds_top_cosim")
    top_rest = [l for l in top if not l.startswith("XCTRL")]
    main_rest = [l for l in main if not re.match(r"^(A|XGBUF|XPBUF)", l)]
    assert top_rest == main_rest
    assert any(l.startswith("XCTRL") for l in top)
    assert any("d_cosim" in l or "ds_ctrl_vl" in l for l in main)


def test_no_uic_in_benches():
    for name in ("reg", "step", "startup", "quiescent", "main"):
        text = open(os.path.join(ROOT, "benches", f"{name}.sp")).read()
        assert not re.search(r"^\s*tran\b.*\buic\b", text, re.M | re.I), name
