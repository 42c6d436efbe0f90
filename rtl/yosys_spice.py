#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist of sg13g2_stdcell cells as a SPICE subcircuit.

Each cell instance lists its nets in the kit's own SPICE port order (read from the kit's
sg13g2_stdcell.spice), with VDD and VSS of every cell on the supply ports. The kit cells'
.subckt definitions are not copied: signoff supplies them. Each signal net gets an estimated
wire load to VSS (WIRE_BASE_FF + WIRE_PIN_FF a cell input it reaches), as the routed ds_ctrl's
extraction gives: 0.1-5.7 fF a net, 1.9 fF on average, the clock nets the largest. Anything
unexpected stops the script with an error: a non-kit cell, a missing or unknown pin, a constant bit (constants
must come from tie cells), an undriven or multiply driven net, a port without a net.

usage: yosys_spice.py NETLIST.json KIT.spice TOP "PORT PORT ..." OUT.spice
  PORT names are the subcircuit's ports in order: the supply ports VIN and VSS, then the
  module's ports in upper case (e.g. "VIN VSS CLK RST_N BELOW GCLK").
"""
import json
import re
import sys

SUPPLY = {"VDD": "VIN", "VSS": "VSS"}  # kit cell supply pin -> subcircuit port
WIRE_BASE_FF = 1.0  # a net's wire in a block of about 30 x 30 um
WIRE_PIN_FF = 0.5   # each cell input on the net


def fail(msg):
    sys.exit(f"yosys_spice.py: error: {msg}")


def kit_ports(path):
    """Kit subcircuit name -> list of its ports, in order."""
    ports = {}
    with open(path) as f:
        for line in f:
            tok = line.split()
            if len(tok) >= 2 and tok[0].lower() == ".subckt":
                ports[tok[1]] = tok[2:]
    if not ports:
        fail(f"no .subckt found in {path}")
    return ports


def main(argv):
    if len(argv) != 6:
        fail(__doc__)
    js, kit, top, port_list, out = argv[1:]
    kit = kit_ports(kit)
    mods = json.load(open(js))["modules"]
    if top not in mods:
        fail(f"module {top} not in {js}")
    mod = mods[top]
    sub_ports = port_list.split()

    # Net names: module ports first (upper case, as the subcircuit names them), then the
    # public wire names, then n<bit>.
    name = {}
    for p, d in mod["ports"].items():
        if len(d["bits"]) != 1:
            fail(f"port {p} is {len(d['bits'])} bits wide; only scalar ports are expected")
        b = d["bits"][0]
        if isinstance(b, str):
            fail(f"port {p} is tied to constant {b!r}")
        if b in name:
            fail(f"ports {name[b]} and {p.upper()} are the same net (needs a buffer cell)")
        name[b] = p.upper()
    for n, d in sorted(mod["netnames"].items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        for i, b in enumerate(d["bits"]):
            if isinstance(b, str) or b in name:
                continue
            nm = n if len(d["bits"]) == 1 else f"{n}_{i}"
            nm = "n" + str(b) if d.get("hide_name") else re.sub(r"[^A-Za-z0-9_]", "_", nm)
            name[b] = nm

    want = set(SUPPLY.values()) | {p.upper() for p in mod["ports"]}
    if set(sub_ports) != want or len(sub_ports) != len(want):
        fail(f"subcircuit ports {sub_ports} differ from module ports and supplies {sorted(want)}")

    drivers = {}
    loads = {}
    lines = []
    for idx, (cname, c) in enumerate(sorted(mod["cells"].items())):
        typ = c["type"]
        if typ not in kit or not typ.startswith("sg13g2_"):
            fail(f"cell {cname} of type {typ} is not a kit standard cell")
        conn = c["connections"]
        dirs = c.get("port_directions", {})
        nets = []
        for pin in kit[typ]:
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
                continue
            if pin not in conn:
                fail(f"{typ} {cname}: pin {pin} not connected")
            bits = conn[pin]
            if len(bits) != 1:
                fail(f"{typ} {cname}: pin {pin} has {len(bits)} bits")
            b = bits[0]
            if isinstance(b, str):
                fail(f"{typ} {cname}: pin {pin} tied to constant {b!r}; use tie cells")
            if b not in name:
                name[b] = f"n{b}"
            if dirs.get(pin) == "output":
                if b in drivers:
                    fail(f"net {name[b]} driven by {drivers[b]} and {cname}")
                drivers[b] = cname
            else:
                loads.setdefault(b, []).append(cname)
            nets.append(name[b])
        extra = set(conn) - set(kit[typ])
        if extra:
            fail(f"{typ} {cname}: pins {sorted(extra)} not in the kit subcircuit")
        lines.append(f"* {cname}")
        lines.append(f"X{idx} {' '.join(nets)} {typ}")

    for p, d in mod["ports"].items():
        b = d["bits"][0]
        if d["direction"] == "output" and b not in drivers:
            fail(f"output port {p} has no driver cell")
        if d["direction"] == "input" and b in drivers:
            fail(f"input port {p} is driven by {drivers[b]}")
    inputs = {d["bits"][0] for d in mod["ports"].values() if d["direction"] == "input"}
    for b, ls in loads.items():
        if b not in drivers and b not in inputs:
            fail(f"net {name[b]} loaded by {ls} has no driver")

    wires = ["* wire estimates: %g fF a net and %g fF a cell input on it" % (WIRE_BASE_FF, WIRE_PIN_FF)]
    for b in sorted(set(drivers) | set(loads), key=lambda b: name[b]):
        c = WIRE_BASE_FF + WIRE_PIN_FF * len(loads.get(b, []))
        wires.append(f"CW_{name[b]} {name[b]} VSS {c:g}f")

    with open(out, "w") as f:
        f.write(f"* {top}: gate-level netlist on sg13g2_stdcell, written by rtl/yosys_spice.py\n")
        f.write(f"* from Yosys ({js}). Built, not committed. Kit cells come from signoff.\n")
        f.write(f".subckt {top} {' '.join(sub_ports)}\n")
        f.write("\n".join(lines + wires) + "\n")
        f.write(f".ends {top}\n")


if __name__ == "__main__":
    main(sys.argv)
