#!/usr/bin/env python3
"""The controller's power cell by cell: model/decks/ctrl.sp on the gate-level netlist with a
0 V source in each cell's supply, so each cell's share of the idle, counting and below power
is its own supply current (idle, a pump every nine cycles, always below). A command bench of benches/corners.toml (`make ctrl-cells`).

    .venv/bin/python model/ctrl_cells.py

Reads build/ctrl/ds_ctrl.spice (`make ctrl`) and prints, for each cell instance, its type and
its power in the three windows of the deck, then the sums, which equal the deck's own figures
(the supply that the split leaves out is none: every cell's VIN pin gets its own source).
A cell's share counts the charge of the wire and inputs that it drives; the CLK, RST_N and
BELOW pins are driven from outside, so their charge is in no share, as in the deck itself.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import spice  # noqa: E402

NETLIST = os.path.join(spice.ROOT, "build", "ctrl", "ds_ctrl.spice")
DECK = os.path.join(HERE, "decks", "ctrl.sp")
# the deck's windows (model/decks/ctrl.sp)
WINDOWS = {"idle": ("650n", "1250n"), "pump": ("1250n", "3050n"), "below": ("4050n", "5050n")}


def split_netlist(text):
    """ds_ctrl as ds_ctrl_split, each cell instance on a supply node of its own behind a 0 V
    source named V_<instance>; returns the netlist and the (instance, cell) list."""
    out, cells, inside = [], [], False
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == "ds_ctrl":
            inside = True
            line = line.replace(" ds_ctrl ", " ds_ctrl_split ", 1)
        elif t and t[0].lower() == ".ends":
            inside = False
        elif inside and t and t[0].upper().startswith("X"):
            if t[1:-1].count("VIN") != 1:
                raise spice.RunError(f"{t[0]}: expected one VIN pin: {line}")
            node = f"vi_{t[0]}"
            line = " ".join(node if x == "VIN" else x for x in t)
            out.append(line)
            out.append(f"V_{t[0]} VIN {node} 0")
            cells.append((t[0], t[-1]))
            continue
        out.append(line)
    if not cells:
        raise spice.RunError(f"no cell instance of ds_ctrl in {NETLIST}")
    return "\n".join(out) + "\n", cells


def main():
    with open(NETLIST) as f:
        netlist, cells = split_netlist(f.read())
    folder = os.path.join(spice.env("SIGNOFF_DIR"), "runs")
    os.makedirs(folder, exist_ok=True)
    split = os.path.join(folder, "ds_ctrl_split.spice")
    with open(split, "w") as f:
        f.write(netlist)
    # the deck with the split controller and one measure a cell and window
    with open(DECK) as f:
        deck = f.read()
    deck = re.sub(r"^(XDUT .*) ds_ctrl$", r"\1 ds_ctrl_split", deck, count=1, flags=re.M)
    meas = []
    for name, _ in cells:
        for w, (t0, t1) in WINDOWS.items():
            meas.append(f"meas tran c_{w}_{name} avg i(v.xdut.v_{name}) from={t0} to={t1}")
            meas.append(f"let p_{w}_{name} = c_{w}_{name}*vdd*1e6")
            meas.append(f'echo "cell_{w}_{name} = $&p_{w}_{name}"')
    # The split netlist's operating point failed at typical (source stepping gave up), so the
    # run starts from zero: reset sets every register long before the first window.
    deck, n = re.subn(r"^tran (\S+) (\S+)$", r"tran \1 \2 uic", deck, count=1, flags=re.M)
    if n != 1:
        raise spice.RunError(f"no tran line in {DECK}")
    deck = deck.replace("save i(vsup) v(pgood)",
                        "save i(vsup) v(pgood) " + " ".join(f"i(v.xdut.v_{n})" for n, _ in cells))
    deck = deck.replace("let pidle_uw", "\n".join(meas) + "\nlet pidle_uw", 1)
    body = os.path.join(folder, "ctrl_cells.sp")
    with open(body, "w") as f:
        f.write(f"* ctrl_cells\n.include {split}\n" + deck.split("\n", 1)[1])
    fig = spice.run("ctrl_cells", body, {}, ["pidle_uw", "ppump_uw", "pbelow_uw"] +
                    [f"cell_{w}_{n}" for n, _ in cells for w in WINDOWS])
    rows = sorted(cells, key=lambda c: -fig[f"cell_idle_{c[0]}"])
    print(f"{'cell':6} {'type':18} {'idle_uw':>8} {'pump_uw':>9} {'below_uw':>9}")
    for name, kind in rows:
        print(f"{name:6} {kind:18} " + " ".join(f"{fig[f'cell_{w}_{name}']:8.3f} "
                                                  for w in WINDOWS))
    for w, total in (("idle", "pidle_uw"), ("pump", "ppump_uw"), ("below", "pbelow_uw")):
        s = sum(fig[f"cell_{w}_{n}"] for n, _ in cells)
        print(f"sum_{w}_uw = {s:.6g}")
        print(f"{total} = {fig[total]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.RunError as e:
        print(f"ctrl_cells: {e}", file=sys.stderr)
        sys.exit(1)
