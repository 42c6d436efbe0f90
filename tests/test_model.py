"""The model and its parameter tables: output impedance from a synthetic table, the sampling
rules, the worst offset, unreadable tables, and the guard against mismatch runs that drew no
mismatch."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))

import dsmodel  # noqa: E402
import spice  # noqa: E402
import table  # noqa: E402


def conv():
    return dsmodel.Converter(table.read(os.path.join(CASES, "model_table.txt")))


def test_output_impedance_from_table():
    c = conv()
    assert c.rout == pytest.approx(1000.0, rel=1e-9)
    assert c.voc == pytest.approx(0.44 + 16 / 100, rel=1e-9)


def test_mean_output_sits_above_the_trip():
    c = conv()
    res = c.simulate(20e-6)
    vtrip = dsmodel.VREF / c.ratio
    step = c.packet(vtrip) / c.c
    assert vtrip < res["mean"][0] < vtrip + step
    assert 0 < res["eff"][0] < 1


def test_longrun_skips_only_at_light_load():
    c = conv()
    light = c.simulate(2e-6, rule="longrun")
    heavy = c.simulate(40e-6, rule="longrun")
    # one pump in many cycles: after ABOVE_RUN samples, one cycle in SKIPS + 1
    assert light["sample_rate"][0] < 0.5 * dsmodel.FCLK
    assert heavy["sample_rate"][0] == pytest.approx(dsmodel.FCLK)
    assert light["pump_rate"][0] < heavy["pump_rate"][0]


def postpump_trace(cycles=3000, draws=64, seed=7):
    """The post-pump rule under random comparator answers, each draw at its own share of
    `below`: per cycle (rows), whether it was sampled, whether it pumped, and k before it."""
    rng = np.random.default_rng(seed)
    share = rng.uniform(0.05, 0.95, draws)
    ctrl = dsmodel.PostPump(draws)
    rows = []
    for _ in range(cycles):
        sampled = ctrl.sampled()
        below = sampled & (rng.random(draws) < share)
        rows.append((sampled, below, ctrl.k.copy()))
        ctrl.next(sampled, below)
    return (np.array(r) for r in zip(*rows))


def test_postpump_skips_k_cycles_after_each_pump():
    sampled, pump, k = postpump_trace()
    for c, d in zip(*np.nonzero(pump[:-4])):
        skipped = np.argmax(np.append(sampled[c + 1:c + 5, d], True))
        assert skipped == k[c, d], (c, d)


def test_postpump_pump_after_a_skip_is_followed_by_a_skip_unless_k_is_0():
    sampled, pump, k = postpump_trace()
    after_skip = pump[2:-1] & ~sampled[1:-2]        # granted by the first sample after a skip
    again = after_skip & pump[3:]                   # and a pump in the next cycle
    assert np.any(after_skip) and np.any(again)
    assert np.all(k[2:-1][again] == 0)
    # k reached 0 through a pump two cycles before, the first sample after a one-cycle skip
    assert np.all(pump[:-3][again])


def test_postpump_skips_at_most_three_in_a_row():
    sampled, _, _ = postpump_trace()
    runs = np.zeros(sampled.shape[1], dtype=int)
    longest = np.zeros_like(runs)
    for row in sampled:
        runs = np.where(row, 0, runs + 1)
        longest = np.maximum(longest, runs)
    assert longest.max() == 3
    c = conv()
    for iload in (1e-6, 20e-6, 40e-6):
        assert c.simulate(iload)["max_skip_in_row"][0] <= 3


def test_rules_give_the_same_mean():
    c = conv()
    means = {rule: c.simulate(20e-6, rule=rule)["mean"][0] for rule in dsmodel.RULES}
    assert max(means.values()) - min(means.values()) < 3e-3, means


def test_rule_none_samples_every_cycle():
    c = conv()
    for iload in (1e-6, 40e-6):
        res = c.simulate(iload, rule="none")
        assert res["sample_rate"][0] == pytest.approx(dsmodel.FCLK)
        assert res["max_skip_in_row"][0] == 0


def test_unknown_rule_fails():
    with pytest.raises(dsmodel.ModelError, match="no controller rule"):
        conv().simulate(20e-6, rule="sometimes")


def test_rules_on_draws():
    c = conv()
    offset, ratio = dsmodel.draws(c, 8, 3)
    for rule in dsmodel.RULES:
        res = c.simulate(20e-6, offset=offset, ratio=ratio, noise=True, rule=rule)
        assert res["mean"].shape == (8,) and res["double_pumps"].shape == (8,)


def test_worst_offset_in_either_order():
    values = [-2.0, 0.5, 1.0, -1.5, 0.2, -0.7]
    worst = dsmodel.worst_offset(values)
    assert worst == dsmodel.worst_offset(values[::-1])
    m, sd = np.mean(values), np.std(values, ddof=1)
    assert worst == pytest.approx(m - 3 * sd)
    assert worst < 0
    flipped = [-v for v in values]
    assert dsmodel.worst_offset(flipped) == pytest.approx(m * -1 + 3 * sd)


def test_missing_table_fails():
    with pytest.raises(table.TableError):
        table.read(os.path.join(CASES, "no_such_table.txt"))


def test_garbled_table_fails():
    with pytest.raises(table.TableError):
        table.read(os.path.join(CASES, "model_table_garbled.txt"))


def test_incomplete_table_fails():
    t = table.read(os.path.join(CASES, "model_table.txt"))
    del t["stage.pump_hi_pc"]
    with pytest.raises(dsmodel.ModelError):
        dsmodel.Converter(t)


def lean_converter(keys, **lean):
    """The synthetic table without keys: a Converter that needs them refuses it, one told to
    do without them builds; returns that one and the full table's run at 20 uA."""
    t = table.read(os.path.join(CASES, "model_table.txt"))
    full = dsmodel.Converter(t).simulate(20e-6)
    for k in keys:
        del t[k]
    with pytest.raises(dsmodel.ModelError):
        dsmodel.Converter(t)
    return dsmodel.Converter(t, **lean), full


def test_table_without_controller_power():
    """The yield's table has no controller power: the mean output is the same and the model
    gives no efficiency."""
    conv, full = lean_converter(dsmodel.REQUIRED_POWER, power=False)
    lean = conv.simulate(20e-6)
    assert lean["mean"][0] == full["mean"][0]
    assert np.isnan(lean["eff"][0])


def test_table_without_mismatch_sigmas():
    """The agreement's table has no sigmas: the mean output is the same, and no yield."""
    conv, full = lean_converter(dsmodel.REQUIRED_MISMATCH, mismatch=False)
    assert conv.simulate(20e-6)["mean"][0] == full["mean"][0]
    with pytest.raises(dsmodel.ModelError):
        dsmodel.draws(conv, 10, 1)


def test_equal_samples_guard_fires():
    with pytest.raises(dsmodel.ModelError, match="drew no mismatch"):
        dsmodel.spread([0.25] * 10, "comparator offset")
    mean, sd = dsmodel.spread([0.25, 0.3, 0.2], "comparator offset")
    assert sd > 0


def test_mismatch_header_needs_statistical_sections(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", os.path.join(CASES, "header_nominal.spice"))
    with pytest.raises(spice.RunError, match="_mismatch"):
        spice.header_text(seed=3)
    assert "seed=1" in spice.header_text()


def test_sweep_table(tmp_path, monkeypatch):
    import bench
    monkeypatch.setattr(bench, "SWEEP_LOADS", np.array([1e-6, 20e-6, 40e-6]))
    c = conv()
    figures = bench.sweep(c, str(tmp_path / "sweep.txt"), "test table")
    rows = np.loadtxt(tmp_path / "sweep.txt")
    assert rows.shape == (3, 6)
    assert figures["worst_ripple_mv"] == pytest.approx(rows[:, 2].max(), abs=1e-3)
    assert figures["worst_ripple_ua"] == rows[rows[:, 2].argmax(), 0]
    assert figures["double_pumps"] == rows[:, 5].sum()
    err = np.abs(rows[:, 1] - 450.0).max()
    assert abs(figures["worst_mean_err_mv"]) == pytest.approx(err, abs=1e-3)
