#!/usr/bin/env python3
"""The datasheet's curves from one `signoff run` of signoff/dasher_step.toml, one
`make eff-curve` and one `make model-eff`.

usage: plots.py RUN_FOLDER EFF_FOLDER MODEL_EFF_FOLDER OUT_FOLDER
       (build/signoff/dasher_step, build/eff/run, build/model_eff/run)
       plots.py third RUN_FOLDER THIRD_FOLDER OUT_FOLDER
       (build/signoff/dasher_step, build/corners/third): the third range's start-up and load
       step at 0.30 V, typical from the signoff run, slow and fast from `make corners-third`,
       into third_range.png

Reads RUN/spec/values.csv (the rows' figures), the start-up and load-step waveforms that the
runs left (RUN/spec/startup/*/wave.dat, RUN/spec/step/*/wave.dat), the efficiency runs'
waveforms (EFF/spec/curve/*/wave.dat) and the model's parameter tables with the controller's
power (MODEL_EFF/spec/model_eff/*/params.txt; the CI run's agreement has no power run), and
writes mean_output.png, efficiency.png, startup.png and step.png. A missing or unreadable
input stops the script.
"""
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import dsmeas  # noqa: E402
import dsmodel  # noqa: E402
import table  # noqa: E402

CORNERS = ("typical", "slow", "fast")
RANGES = (0.45, 0.6)
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def fail(msg):
    sys.exit(f"plots.py: {msg}")


def read_values(path):
    """row -> list of (corner, {param: value}, value)."""
    if not os.path.isfile(path):
        fail(f"no {path}")
    rows = {}
    with open(path) as f:
        for rec in csv.DictReader(f):
            words = rec["where"].replace(",", " ").split()
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            rows.setdefault(rec["row"], []).append(
                (words[0], {k: float(v) for k, v in params.items()}, float(rec["value"])))
    return rows


def wave(run, bench, corner, vset):
    path = os.path.join(run, "spec", bench, f"{corner}_vset_{vset:g}", "wave.dat")
    try:
        return dsmeas.load_wrdata(path)
    except dsmeas.MeasureError as e:
        fail(str(e))


def mean_output(rows, out):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, vset in zip(axes, RANGES):
        for corner in CORNERS:
            pts = sorted((p["iload"] * 1e6, v) for c, p, v in rows["mean_output"]
                         if c == corner and p["vset"] == vset)
            if not pts:
                fail(f"no mean_output at {corner}, {vset} V")
            ax.plot(*zip(*pts), "o-", color=COLOURS[corner], label=corner)
        ax.axhline(25, color="k", ls="--", lw=0.8)
        ax.set_title(f"{vset:.2f} V range")
        ax.set_xlabel("load (uA)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("|mean output - setpoint| (mV)")
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "mean_output.png"), dpi=90)


EFF_CORNERS = ("typical", "fast")
EFF_LOADS = (2e-6, 5e-6, 10e-6, 20e-6, 40e-6)


def measured_efficiency(eff_run, corner, vset, iload):
    """The run's efficiency, or None where its 10 us window holds no whole pump cycle (a
    light load at which pumps are more than 10 us apart); the caller says so."""
    # signoff names the folder after the --at values as it prints them (ctrl_gates 1 or 1.0)
    names = [f"{corner}_ctrl_gates_{g}_iload_{iload:g}_vset_{vset:g}" for g in ("1", "1.0")]
    folders = [os.path.join(eff_run, "spec", "curve", n) for n in names]
    folders = [f for f in folders if os.path.isdir(f)]
    if len(folders) != 1:
        fail(f"expected one run folder of {names[0]} (or with 1.0) in {eff_run}")
    try:
        d = dsmeas.load_wrdata(os.path.join(folders[0], "wave.dat"))
        res = dsmeas.bench_reg(d, vset, 0.3e-6, 10.3e-6)
    except dsmeas.MeasureError as e:
        fail(str(e))
    if "eff_pct" not in res:
        print(f"plots.py: {folders[0]}: no whole pump cycle in the window, no point drawn")
        return None
    return res["eff_pct"]


def efficiency(model_run, eff_run, out):
    loads = np.array([1, 2, 3, 5, 7, 10, 15, 20, 25, 30, 35, 40]) * 1e-6
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, vset in zip(axes, RANGES):
        for corner in EFF_CORNERS:
            path = os.path.join(model_run, "spec", "model_eff", f"{corner}_vset_{vset:g}",
                                "params.txt")
            try:
                # the efficiency's block runs: the controller's power, no mismatch sigmas
                conv = dsmodel.Converter(table.read(path), mismatch=False)
            except (table.TableError, dsmodel.ModelError) as e:
                fail(str(e))
            eff = [100 * conv.simulate(i)["eff"][0] for i in loads]
            ax.plot(loads * 1e6, eff, "-", color=COLOURS[corner], label=f"{corner}, model")
            pts = [(i * 1e6, measured_efficiency(eff_run, corner, vset, i)) for i in EFF_LOADS]
            pts = [p for p in pts if p[1] is not None]
            ax.plot(*zip(*pts), "o", color=COLOURS[corner], label=f"{corner}, extracted")
        ax.axhline(40, color="k", ls="--", lw=0.8)
        ax.set_title(f"{vset:.2f} V range")
        ax.set_xlabel("load (uA)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("efficiency (%)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "efficiency.png"), dpi=90)


def vout_panels(panels, path):
    """Two panels of VOUT against time, one trace a corner, with the +/- 25 mV window; each
    panel is (title, vset, {corner: wrdata})."""
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for ax, (title, vset, traces) in zip(axes, panels):
        for corner in CORNERS:
            d = traces[corner]
            ax.plot(d["time"] * 1e6, d["vo"], color=COLOURS[corner], lw=0.8, label=corner)
        for edge in (vset - 0.025, vset + 0.025):
            ax.axhline(edge, color="k", ls="--", lw=0.8)
        ax.set_title(f"{title}, {vset:.2f} V range")
        ax.set_xlabel("time (us)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def waveforms(run, bench, title, out):
    vout_panels([(title, vset, {c: wave(run, bench, c, vset) for c in CORNERS}) for vset in RANGES],
                os.path.join(out, f"{bench}.png"))


def third_wave(folder, bench, corner, case):
    path = os.path.join(folder, "spec", bench, f"{corner}_{case}", "wave.dat")
    if not os.path.exists(path):
        fail(f"{path} is missing")
    return dsmeas.load_wrdata(path)


def third_range(run, third_run, out):
    """Start-up at 20 uA and the 1 to 20 uA step at 0.30 V, three corners."""
    panels = []
    for bench, case, title in (("startup", "iload_2e-05_vset_0.3", "start-up at 20 uA"),
                               ("step", "il2_2e-05_vset_0.3", "load step 1 to 20 uA")):
        traces = {c: third_wave(run if c == "typical" else third_run, bench, c, case)
                  for c in CORNERS}
        panels.append((title, 0.3, traces))
    vout_panels(panels, os.path.join(out, "third_range.png"))


def main(argv):
    if len(argv) == 5 and argv[1] == "third":
        third_range(argv[2], argv[3], argv[4])
        return 0
    if len(argv) != 5:
        fail(__doc__)
    run, eff_run, model_run, out = argv[1:5]
    rows = read_values(os.path.join(run, "spec", "values.csv"))
    for needed in ("mean_output",):
        if needed not in rows:
            fail(f"values.csv has no row {needed}")
    mean_output(rows, out)
    efficiency(model_run, eff_run, out)
    waveforms(run, "startup", "start-up at 40 uA", out)
    waveforms(run, "step", "load step 1 to 40 uA", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
