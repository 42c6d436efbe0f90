"""The model and its parameter tables: output impedance from a synthetic table, the sampling
rule, the worst offset, unreadable tables, and the guard against mismatch runs that drew no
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


def test_sampling_skips_only_at_light_load():
    c = conv()
    light = c.simulate(2e-6)
    heavy = c.simulate(40e-6)
    # one pump in many cycles: after ABOVE_RUN samples, one cycle in SKIPS + 1
    assert light["sample_rate"][0] < 0.5 * dsmodel.FCLK
    assert heavy["sample_rate"][0] == pytest.approx(dsmodel.FCLK)
    assert light["pump_rate"][0] < heavy["pump_rate"][0]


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
