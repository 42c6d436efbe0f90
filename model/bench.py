#!/usr/bin/env python3
"""The model's command bench: block runs at the sign-off's corner and range, the parameter
table they give, and the model's figures.

    .venv/bin/python model/bench.py agree    block runs (no mismatch samples, no controller power run),
                                    the model at 20 uA, the whole converter at 20 uA on
                                    transistors, agree_mv = |model - transistors| mean output
    .venv/bin/python model/bench.py yield    block runs (no controller power run) and 2000 mismatch
                                    draws of the model at 1, 20 and 40 uA: yield_pct within
                                    25 mV of the setpoint at every load
    .venv/bin/python model/bench.py eff      block runs, the model's efficiency at 20 uA beside the whole
                                    converter's on transistors (reg, gate-level controller)
    .venv/bin/python model/bench.py sweep    block runs (no mismatch samples, no controller power run),
                                    the model at 1-40 uA in 0.5 uA steps (1-20 uA at gain 1/3):
                                    the worst ripple and its load, the double pumps summed over
                                    the sweep, the worst mean error; the table load by load in
                                    $SIGNOFF_DIR/sweep.txt
    .venv/bin/python model/bench.py table FILE [LOAD_UA [RULE]]   the model alone on a parameter
                                    table, under a controller rule (none, the RTL's; postpump; longrun)

Every run that a figure uses is made here, in $SIGNOFF_DIR/runs. Mismatch samples load the
header's _mismatch sections with seeds of their own, since a command bench's header holds the
nominal sections.
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))

import dsmeas  # noqa: E402
import dsmodel  # noqa: E402
import spice  # noqa: E402
import table  # noqa: E402

ROOT = spice.ROOT
DECKS = os.path.join(HERE, "decks")
BENCHES = os.path.join(ROOT, "benches")

COMP_SAMPLES = 10       # comparator offsets, about 5 s each
DIVIDER_SAMPLES = 40    # divider ratios, an operating point each
YIELD_DRAWS = 2000
YIELD_LOADS = (1e-6, 20e-6, 40e-6)
YIELD_LOADS_THIRD = (1e-6, 20e-6)   # gain 1/3 serves 1-20 uA
WINDOW = 0.025
SWEEP_LOADS = 0.5e-6 * np.arange(2, 81)     # 1 to 40 uA in 0.5 uA steps
SWEEP_CYCLES = 4000
SEED0 = 1001            # first mismatch seed; sample k uses SEED0 + k


def block_runs(vset, vin, power=True, mismatch=True):
    """Every block figure the model needs, as a flat table. Without power, the controller's
    power run is left out: the mean output and the yield do not depend on it. Without
    mismatch, the divider's and comparator's mismatch samples are left out: only the yield's
    draws use their sigmas."""
    t = {"vin": vin, "vset": vset}
    rtap = 1.0 if vset < 0.4 else 43 / 85 if vset > 0.5 else 58 / 85   # gain 1/3: FB = VOUT

    stage = spice.run("stage", os.path.join(DECKS, "stage.sp"), {"vset": vset},
                      ["cnode_pf", "pump_lo_pc", "pump_hi_pc", "ph1_frac", "t1_ns", "t2_ns",
                       "qin_lo_pc", "qin_hi_pc", "edrv_pj", "ileak_ua", "istat_stage_ua",
                       "istat_drv_ua"])
    t.update({f"stage.{k}": v for k, v in stage.items()})

    div = spice.run("divider", os.path.join(DECKS, "divider.sp"), {"vset": vset},
                    ["ratio", "idiv_ua"])
    if mismatch and rtap == 1.0:
        # FB is VOUT itself (gain 1/3) through the mux gate, which carries no current, so the
        # resistors' mismatch does not reach FB
        t["divider.ratio_sigma"] = 0.0
    elif mismatch:
        ratios = [spice.run(f"divider_s{k}", os.path.join(DECKS, "divider.sp"),
                            {"vset": vset}, ["ratio"], seed=SEED0 + k)["ratio"]
                  for k in range(DIVIDER_SAMPLES)]
        _, t["divider.ratio_sigma"] = dsmodel.spread(ratios, "divider ratio")
    t["divider.ratio"] = div["ratio"]
    t["divider.idiv_ua"] = div["idiv_ua"]
    t["divider.ratio_err_vout_mv"] = (div["ratio"] / rtap - 1.0) * vset * 1e3

    comp_deck = os.path.join(BENCHES, "comp.sp")
    comp = spice.run("comp", comp_deck, {"vset": vset}, ["offset_mv"])
    if mismatch:
        offsets = [spice.run(f"comp_s{k}", comp_deck, {"vset": vset}, ["offset_mv"],
                             seed=SEED0 + k)["offset_mv"] for k in range(COMP_SAMPLES)]
        _, t["comp.offset_sigma_mv"] = dsmodel.spread(offsets, "comparator offset")
        t["comp.offset_worst_mv"] = dsmodel.worst_offset(offsets)
    t["comp.offset_mv"] = comp["offset_mv"]

    delay = spice.run("comp_delay", os.path.join(BENCHES, "blk_comp_delay.sp"), {},
                      ["delay_ns", "energy_pj"])
    t["comp.energy_pj"] = delay["energy_pj"]
    t["comp.delay_ns"] = delay["delay_ns"]

    # integration bandwidth: half the inverse of the decision time
    fn = 1.0 / (2.0 * delay["delay_ns"] * 1e-9)
    noise = spice.run("noise", os.path.join(DECKS, "noise.sp"),
                      {"vset": vset, "vt": dsmodel.VREF / div["ratio"], "fn": f"{fn:.6g}"},
                      ["unbalance_mv", "vn_vout_uv", "runit_ohm", "runit_density"])
    if noise["unbalance_mv"] > 1.0:
        raise spice.RunError(f"noise: the latch is not at its balanced point "
                             f"({noise['unbalance_mv']:.3g} mV between its nodes)")
    temp = float(spice.env("SIGNOFF_TEMP"))
    thermal = math.sqrt(4 * 1.380649e-23 * (temp + 273.15) * noise["runit_ohm"])
    t["noise.rhigh_ratio"] = noise["runit_density"] / thermal
    if not 0.7 < t["noise.rhigh_ratio"] < 1.5:
        raise spice.RunError(f"noise: an rhigh unit gives {noise['runit_density']:.3g} V/rtHz "
                             f"against 4kTR's {thermal:.3g}: the resistors' noise is not modelled")
    t["comp.noise_uv"] = noise["vn_vout_uv"]

    if power:
        ctrl = spice.run("ctrl", os.path.join(DECKS, "ctrl.sp"), {},
                         ["pidle_uw", "ppump_uw", "pbelow_uw", "pgood_high", "grants_pump"])
        if ctrl["pgood_high"] != 1.0:
            raise spice.RunError("ctrl: PGOOD fell during the power run")
        if round(ctrl["grants_pump"]) != 2:
            raise spice.RunError(f"ctrl: {ctrl['grants_pump']:.3g} grants in the pump window, not 2")
        t.update({f"ctrl.{k}": ctrl[k] for k in ("pidle_uw", "ppump_uw", "pbelow_uw")})

    load = spice.run("load", os.path.join(DECKS, "load.sp"), {"vset": vset},
                     ["isink_20", "ichain_ua"])
    t["load.sink_gain"] = load["isink_20"] / 20.0
    t["load.ichain_ua"] = load["ichain_ua"]
    return t


def converter_mean(vset, iload):
    """Mean output of the whole converter on transistors over whole pump cycles."""
    # the RTL controller through d_cosim: the mean output does not depend on its supply current
    spice.run("converter", os.path.join(BENCHES, "reg.sp"),
              {"vset": vset, "iload": iload, "tstep": "1n", "tstop": "6.3u", "ctrl_gates": 0}, [])
    d = dsmeas.load_wrdata(os.path.join(spice.env("SIGNOFF_DIR"), "runs", "converter",
                                        "wave.dat"))
    t, vout = d["time"], d["vo"]
    thr = 0.5 * float(d["vi"].mean())
    edges = dsmeas.rising_edges(t, d["phi1"], thr)
    edges = edges[edges >= 0.4e-6]
    if len(edges) < 3:
        raise dsmeas.MeasureError(f"{len(edges)} pumps after 0.4 us: fewer than two whole cycles")
    return dsmeas.window_mean(t, vout, edges[0], edges[-1]), len(edges) - 1


def converter_efficiency(vset, iload):
    """Efficiency and decision rate of the whole converter on transistors, the reg bench with
    the gate-level controller, whose supply current counts."""
    spice.run("converter_eff", os.path.join(BENCHES, "reg.sp"),
              {"vset": vset, "iload": iload, "ctrl_gates": 1}, [])
    d = dsmeas.load_wrdata(os.path.join(spice.env("SIGNOFF_DIR"), "runs", "converter_eff",
                                        "wave.dat"))
    return dsmeas.bench_reg(d, vset, 0.3e-6, 10.3e-6)


def show(figures):
    for k, v in figures.items():
        if not math.isfinite(v):
            raise dsmodel.ModelError(f"{k} is not finite")
        print(f"{k} = {v:.6g}")


def block_figures(conv, t):
    f = {
        "rout_ohm": conv.rout,
        "voc_mv": conv.voc * 1e3,
        "cnode_pf": t["stage.cnode_pf"],
        "drive_energy_pj": t["stage.edrv_pj"],
        "offset_mv": t["comp.offset_mv"],
        "comp_energy_pj": t["comp.energy_pj"],
        "comp_noise_uv": t["comp.noise_uv"],
        "ratio_err_vout_mv": t["divider.ratio_err_vout_mv"],
        "divider_ua": t["divider.idiv_ua"],
        "vout_leak_ua": t["stage.ileak_ua"],
        "sink_gain": t["load.sink_gain"],
    }
    if conv.mismatch:
        f.update({
            "offset_sigma_mv": t["comp.offset_sigma_mv"],
            "offset_worst_mv": t["comp.offset_worst_mv"],
            "ratio_sigma_ppm": t["divider.ratio_sigma"] / t["divider.ratio"] * 1e6,
        })
    if conv.power:
        f.update({
            "ctrl_idle_uw": t["ctrl.pidle_uw"],
            "ctrl_pump_uw": t["ctrl.ppump_uw"],
            "ctrl_pump_pj": conv.e_grant * 1e12,
        })
    return f


def sweep_row(conv, iload):
    """load_ua, mean_mv, ripple_mv, pumps_per_us, decisions_per_us, double_pumps at a load."""
    res = conv.simulate(iload, cycles=SWEEP_CYCLES)
    return (iload * 1e6, res["mean"][0] * 1e3, res["ripple"][0] * 1e3,
            res["pump_rate"][0] * 1e-6, res["sample_rate"][0] * 1e-6,
            round(res["double_pumps"][0] * SWEEP_CYCLES))


def sweep(conv, path, title):
    """The model at every load of the sweep under its default rule; the table into path."""
    loads = SWEEP_LOADS[SWEEP_LOADS <= 20e-6] if conv.vset < 0.4 else SWEEP_LOADS
    rows = np.array([sweep_row(conv, iload) for iload in loads])
    np.savetxt(path, rows, fmt=["%.1f", "%.3f", "%.3f", "%.4f", "%.4f", "%d"],
               header=f"{title}, rule {dsmodel.RULE}, {SWEEP_CYCLES} cycles a load\n"
               "load_ua mean_mv ripple_mv pumps_per_us decisions_per_us double_pumps")
    err = rows[:, 1] - conv.vset * 1e3
    worst = rows[:, 2].argmax()
    return {"worst_ripple_mv": rows[worst, 2], "worst_ripple_ua": rows[worst, 0],
            "double_pumps": int(rows[:, 5].sum()),
            "worst_mean_err_mv": err[np.abs(err).argmax()], "sweep_loads": len(rows)}


def table_figures(path, load_ua, rule):
    """The model alone on a saved parameter table at one load, under one rule."""
    t = table.read(path)
    # a table of the agreement holds no sigmas, one of the yield no controller power
    conv = dsmodel.Converter(
        t, power=all(k in t for k in dsmodel.REQUIRED_POWER),
        mismatch=all(k in t for k in dsmodel.REQUIRED_MISMATCH))
    res = conv.simulate(load_ua * 1e-6, cycles=SWEEP_CYCLES, rule=rule)
    figures = {"mean_mv": res["mean"][0] * 1e3, "ripple_mv": res["ripple"][0] * 1e3,
               "rout_ohm": conv.rout, "pumps_per_us": res["pump_rate"][0] * 1e-6,
               "decisions_per_us": res["sample_rate"][0] * 1e-6,
               "double_pumps": round(res["double_pumps"][0] * SWEEP_CYCLES),
               "max_skip_in_row": res["max_skip_in_row"][0], "cycles": SWEEP_CYCLES}
    if conv.power:
        figures["eff_pct"] = res["eff"][0] * 100
    return figures


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    try:
        if mode == "table" and len(argv) > 2:
            load_ua = float(argv[3]) if len(argv) > 3 else 20.0
            show(table_figures(argv[2], load_ua, argv[4] if len(argv) > 4 else dsmodel.RULE))
            return 0
        if mode not in ("agree", "yield", "eff", "sweep"):
            print(__doc__, file=sys.stderr)
            return 2
        vset = float(spice.env("SIGNOFF_VSET"))
        vin = float(spice.env("SIGNOFF_VDD"))
        # the load of the agreement and the efficiency: 20 uA unless the row names one (the
        # third range's agreement is at 10 uA)
        iload = float(os.environ.get("SIGNOFF_ILOAD", "20e-6"))
        # the yield needs the mismatch samples, the efficiency the controller's power, and the
        # agreement and the sweep (mean output and ripple, which the controller's supply
        # current does not move) neither
        power = mode == "eff"
        mismatch = mode == "yield"
        t = block_runs(vset, vin, power=power, mismatch=mismatch)
        title = f"block runs at {spice.env('SIGNOFF_CORNER')}, vset {vset}"
        table.write(os.path.join(spice.env("SIGNOFF_DIR"), "params.txt"), t, title)
        conv = dsmodel.Converter(t, power=power, mismatch=mismatch)
        figures = block_figures(conv, t)
        if mode == "agree":
            res = conv.simulate(iload)
            model_mean = float(res["mean"][0])
            tr_mean, cycles = converter_mean(vset, iload)
            figures.update({
                "model_mean_mv": model_mean * 1e3,
                "model_ripple_mv": float(res["ripple"][0]) * 1e3,
                "model_decisions_per_us": float(res["sample_rate"][0]) * 1e-6,
                "transistor_mean_mv": tr_mean * 1e3,
                "transistor_cycles": cycles,
                "agree_mv": abs(model_mean - tr_mean) * 1e3,
            })
        elif mode == "eff":
            res = conv.simulate(iload)
            tr = converter_efficiency(vset, iload)
            if "eff_pct" not in tr:
                raise dsmeas.MeasureError(f"the {iload * 1e6:g} uA run holds no whole pump cycle")
            figures.update({
                "model_eff_pct": float(res["eff"][0]) * 100,
                "transistor_eff_pct": tr["eff_pct"],
                "eff_diff_pts": float(res["eff"][0]) * 100 - tr["eff_pct"],
                "model_decisions_per_us": float(res["sample_rate"][0]) * 1e-6,
                "transistor_decisions_per_us": tr["decisions_per_us"],
                "model_pump_rate_mhz": float(res["pump_rate"][0]) * 1e-6,
                "transistor_pump_rate_mhz": tr["pump_rate_mhz"],
                "model_mean_mv": float(res["mean"][0]) * 1e3,
                "transistor_mean_mv": tr["vout_mean_v"] * 1e3,
            })
        elif mode == "sweep":
            figures.update(sweep(conv, os.path.join(spice.env("SIGNOFF_DIR"), "sweep.txt"),
                                 title))
        else:
            loads = YIELD_LOADS_THIRD if vset < 0.4 else YIELD_LOADS
            pct, worst = dsmodel.regulation_yield(conv, loads, WINDOW, YIELD_DRAWS, SEED0)
            figures.update({"yield_pct": pct, "worst_error_mv": float(
                worst[abs(worst).argmax()]) * 1e3, "draws": YIELD_DRAWS})
        show(figures)
    except (spice.RunError, dsmodel.ModelError, dsmeas.MeasureError, table.TableError,
            ValueError) as e:
        print(f"model {mode}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
