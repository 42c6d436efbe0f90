#!/usr/bin/env python3
"""The load sweep's table: every run of a `signoff sim ... load_sweep` folder as one row.

    .venv/bin/python tools/sweep_table.py RUN_FOLDER [RUN_FOLDER ...] > table.md

Each run folder's spec/load_sweep/<corner>_..._iload_<A>_vset_<V>/post.log holds the figures
that tools/dsmeas.py printed for that run. A run without a post.log, or whose post.log lacks a
figure, stops the script: a missing run is never a blank row.
"""
import os
import re
import sys

FIGURES = ["vout_err_mv", "ripple_mv", "decisions_per_us", "double_pumps", "max_pumps_in_row"]
# printed only when the window holds two whole pump cycles; dsmeas says why when it does not
RATE, RATE_NOTE = "pump_rate_mhz", "* eff_note:"
NAME = re.compile(r"^(?P<corner>[a-z_]+?)_ctrl_gates_[0-9.]+_iload_(?P<iload>[0-9.e+-]+)"
                  r"_vset_(?P<vset>[0-9.]+)$")
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class TableError(Exception):
    """A run of the sweep is missing or unreadable."""


def read_run(folder):
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise TableError(f"no post.log in {folder}")
    figures, note = {}, False
    with open(path) as f:
        for line in f:
            m = LINE.match(line.strip())
            if m:
                figures[m.group(1)] = float(m.group(2))
            note |= line.startswith(RATE_NOTE)
    missing = [k for k in FIGURES if k not in figures]
    if RATE not in figures and not note:
        missing.append(RATE)
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return figures


def rows(root):
    base = os.path.join(root, "spec", "load_sweep")
    if not os.path.isdir(base):
        raise TableError(f"no load_sweep runs under {root}")
    out = []
    for name in sorted(os.listdir(base)):
        m = NAME.match(name)
        if not m:
            raise TableError(f"unexpected run folder {name}")
        f = read_run(os.path.join(base, name))
        out.append((m["corner"], float(m["vset"]), float(m["iload"]) * 1e6, f))
    return out


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        table = [r for root in argv[1:] for r in rows(root)]
    except TableError as e:
        print(f"sweep_table: {e}", file=sys.stderr)
        return 1
    table.sort(key=lambda r: (r[0], r[1], r[2]))
    print("| corner | range | load, uA | mean error, mV | ripple, mV | pumps a us | "
          "decisions a us | double pumps | most pumps in a row |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, vset, load, f in table:
        rate = f"{f[RATE]:.3f}" if RATE in f else "under two cycles in 10 us"
        print(f"| {corner} | {vset:.2f} V | {load:g} | {f['vout_err_mv']:.2f} | "
              f"{f['ripple_mv']:.2f} | {rate} | {f['decisions_per_us']:.1f} | "
              f"{f['double_pumps']:.0f} | {f['max_pumps_in_row']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
