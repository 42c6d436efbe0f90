"""Known-answer tests of the bench measurements (tools/dsmeas.py) on waveforms written by
tests/cases/make_cases.py."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dsmeas  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return dsmeas.load_wrdata(os.path.join(CASES, name))


def test_dip_that_recovers():
    d = case("step_dip.dat")
    r = dsmeas.bench_step(d, 0.45, 4e-6, 3e-6, 0.025)
    assert r["undershoot_mv"] == pytest.approx(50.0, abs=0.1)
    assert r["recovery_us"] == pytest.approx(0.7, abs=0.005)
    assert r["vb_min_mv"] == pytest.approx(-200.0, abs=1e-6)


def test_dip_that_never_leaves_the_band():
    d = case("step_shallow.dat")
    r = dsmeas.bench_step(d, 0.45, 4e-6, 3e-6, 0.025)
    assert r["undershoot_mv"] == pytest.approx(12.0, abs=0.1)
    assert r["recovery_us"] == 0.0


def test_leaves_on_the_top_edge():
    d = case("step_top.dat")
    us, rec = dsmeas.step_metrics(d["time"], d["vo"], 4e-6, 0.45, 0.025, 3e-6)
    assert us * 1e3 == pytest.approx(10.0, abs=0.1)
    assert rec * 1e6 == pytest.approx(1.5, abs=0.005)


def test_efficiency_whole_cycles_and_window_shift():
    d = case("pump_train.dat")
    t, thr = d["time"], 0.6
    e1, a1, b1, n1 = dsmeas.efficiency(t, d["ein"], d["eout"], d["phi1"], thr, 0.3e-6, 10.3e-6)
    e2, a2, b2, n2 = dsmeas.efficiency(t, d["ein"], d["eout"], d["phi1"], thr, 0.8e-6, 10.8e-6)
    assert e1 == pytest.approx(50.0, rel=1e-3)
    assert e2 == pytest.approx(50.0, rel=1e-3)
    assert n1 == 9 and n2 == 9
    # a plain window average would count a part pump: check it differs, so the test has teeth
    # a window that is not a whole number of pump periods: a plain average over it counts a
    # part pump (54.4%), the cycle-based figure stays at 50%
    e3, _, _, n3 = dsmeas.efficiency(t, d["ein"], d["eout"], d["phi1"], thr, 0.3e-6, 10.1e-6)
    assert e3 == pytest.approx(50.0, rel=1e-3) and n3 == 8
    plain = dsmeas.integral(t, d["pout"], 0.3e-6, 10.1e-6) / dsmeas.integral(t, d["pin"], 0.3e-6, 10.1e-6)
    assert 100 * plain == pytest.approx(54.44, abs=0.05)


def test_efficiency_between_edges_at_equal_vout():
    d = case("pump_uneven.dat")
    t = d["time"]
    plain, _, _, n = dsmeas.efficiency(t, d["ein"], d["eout"], d["phi1"], 0.6, 0.3e-6, 10.3e-6)
    assert n == 9 and plain == pytest.approx(51.136, abs=0.01)
    eff, a, b, n = dsmeas.efficiency(t, d["ein"], d["eout"], d["phi1"], 0.6, 0.3e-6, 10.3e-6,
                                     d["vo"])
    assert eff == pytest.approx(50.0, abs=1e-6) and n == 8
    assert np.interp(a, t, d["vo"]) == pytest.approx(np.interp(b, t, d["vo"]), abs=1e-9)


def test_meter_outside_the_data_fails():
    d = case("pump_train.dat")
    with pytest.raises(dsmeas.MeasureError):
        dsmeas.energy(d["time"], d["ein"], 0.0, 20e-6)


def test_reg_figures():
    d = case("pump_train.dat")
    r = dsmeas.bench_reg(d, 0.45, 0.3e-6, 10.3e-6)
    assert r["vout_err_mv"] == pytest.approx(0.0, abs=0.05)
    assert r["ripple_mv"] == pytest.approx(20.0, abs=0.1)
    assert r["eff_pct"] == pytest.approx(50.0, rel=1e-3)
    assert r["vb_min_mv"] == pytest.approx(-70.0, abs=1e-6)
    assert r["decisions_per_us"] == pytest.approx(2.5)
    assert r["s9_stress_v"] == pytest.approx(1.03, abs=1e-9)
    assert (r["double_pumps"], r["max_pumps_in_row"]) == (0, 1)
    r6 = dsmeas.bench_reg(d, 0.47, 0.3e-6, 10.3e-6)
    assert r6["vout_err_mv"] == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("b1,b2,worst", [(-0.12, -0.03, -120.0), (-0.03, -0.12, -120.0)])
def test_worst_bottom_plate_either_order(b1, b2, worst):
    t = np.linspace(0, 22e-6, 101)
    d = {"time": t, "vo": np.full_like(t, 0.45), "b1": np.full_like(t, b1),
         "b2": np.full_like(t, b2), "gb": t * 0, "t2": t * 0}
    assert dsmeas.bench_startup(d, 0.45, 0.025)["vb_min_mv"] == pytest.approx(worst)
    assert dsmeas.bench_step(d, 0.45, 4e-6, 3e-6, 0.025)["vb_min_mv"] == pytest.approx(worst)


def test_startup_settle():
    r = dsmeas.bench_startup(case("startup.dat"), 0.45, 0.025)
    assert r["settle_us"] == pytest.approx(6.125, abs=0.01)
    assert r["s9_stress_v"] == pytest.approx(0.12, abs=1e-9)


def test_startup_that_never_settles_fails():
    t = np.linspace(0, 22e-6, 101)
    d = {"time": t, "vo": np.linspace(0, 0.3, 101), "b1": t * 0, "b2": t * 0, "gb": t * 0,
         "t2": t * 0}
    with pytest.raises(dsmeas.MeasureError):
        dsmeas.bench_startup(d, 0.45, 0.025)


def test_missing_file_fails():
    with pytest.raises(dsmeas.MeasureError):
        dsmeas.load_wrdata(os.path.join(CASES, "no_such_file.dat"))


def test_garbled_file_fails():
    with pytest.raises(dsmeas.MeasureError):
        dsmeas.load_wrdata(os.path.join(CASES, "garbled.dat"))


def test_missing_column_fails():
    d = case("step_dip.dat")
    with pytest.raises(dsmeas.MeasureError):
        dsmeas.bench_reg(d, 0.45, 0.3e-6, 6e-6)


def test_cli_exits_nonzero_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VSET", "0.45")
    assert dsmeas.main(["dsmeas.py", "reg", str(tmp_path / "none.dat")]) == 1


def test_quiescent_counts_power_and_pumps():
    r = dsmeas.bench_quiescent(case("pump_train.dat"), 0.3e-6, 10.3e-6)
    # 10 pumps of 10 pJ in 10 us
    assert r["pin_uw"] == pytest.approx(10.0, rel=1e-3)
    assert r["pumps"] == 10
    r2 = dsmeas.bench_quiescent(case("pump_train.dat"), 0.25e-6, 0.95e-6)
    assert r2["pumps"] == 0


def test_single_pumps_count_no_double():
    r = dsmeas.bench_reg(case("pump_single.dat"), 0.45, 0.3e-6, 10.3e-6)
    assert r["double_pumps"] == 0
    assert r["max_pumps_in_row"] == 1


def test_back_to_back_pair_counts_once():
    r = dsmeas.bench_reg(case("pump_pair.dat"), 0.45, 0.3e-6, 10.3e-6)
    assert r["double_pumps"] == 1
    assert r["max_pumps_in_row"] == 2
    # the pair's second pump outside the window leaves single pumps
    r2 = dsmeas.bench_reg(case("pump_pair.dat"), 0.45, 0.3e-6, 1.0e-6)
    assert (r2["double_pumps"], r2["max_pumps_in_row"]) == (0, 1)


def test_runs_of_three_and_a_lone_pump():
    edges = 1e-6 + 100e-9 * np.array([0, 1, 2, 5, 6, 9], dtype=float)
    assert dsmeas.pump_runs(edges) == (3, 3)
    assert dsmeas.pump_runs(edges[:1]) == (0, 1)


def test_no_pump_gives_no_pump_counts(monkeypatch, capsys):
    r = dsmeas.bench_reg(case("pump_none.dat"), 0.45, 0.3e-6, 10.3e-6)
    assert "double_pumps" not in r and "max_pumps_in_row" not in r
    assert "no phi1 rising edge" in r["pumps_note"]
    monkeypatch.setenv("SIGNOFF_VSET", "0.45")
    assert dsmeas.main(["dsmeas.py", "reg", os.path.join(CASES, "pump_none.dat")]) == 0
    out = capsys.readouterr().out
    assert "* pumps_note:" in out and "double_pumps" not in out
