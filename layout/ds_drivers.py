#!/usr/bin/env python3
# Usage: ds_drivers.py OUT.gds   (KLAYOUT_PATH set to the kit's klayout folder)
import os
import sys

import gdstk

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2, NWELL, VIA2, METAL3 = 1, 5, 6, 8, 14, 19, 10, 31, 29, 30
PIN, TEXT = 2, 25

# rows: NMOS tops on Y_NTOP, PMOS bottoms on Y_PBOT; gate contacts in the gap between
Y_NTOP = 0.0
Y_PBOT = 0.70                      # 0.31 NWell to N+ Activ, 0.31 NWell around P+ Activ
WN_MAX, WP_MAX = 0.8, 1.6
VSS_RAIL = (-1.60, -1.10)          # 0.30 below the deepest NMOS metal
VIN_RAIL = (Y_PBOT + 1.88, Y_PBOT + 2.38)
Y_LINK = Y_PBOT + 0.20             # PMOS drains of a NAND2 joined on Metal2
TRACK_TOP, TRACK_PITCH = -1.95, 0.80     # twice the minimum pitch: less coupling between long tracks
WIRE = 0.26                        # Metal2/Metal3 wires: 0.19 via plus 0.035 each side

library = gdstk.Library("ds_drivers")
layout = pya.Layout()
devices = {}


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def device(kind, w, l):
    """The kit's PCell as a gdstk cell, with the boxes that placement needs."""
    key = (kind, w, l)
    if key in devices:
        return devices[key]
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
    cell = library.new_cell(f"{kind}_w{w}_l{l}".replace(".", "p"))
    boxes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in pya.Region(pcell.begin_shapes_rec(index)).merged().each():
            points = [(p.x / 1000, p.y / 1000) for p in shape.each_point_hull()]
            cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        if (info.layer, info.datatype) in ((GATPOLY, 0), (ACTIV, 0)):
            box = pya.Region(pcell.begin_shapes_rec(index)).bbox()
            boxes[info.layer] = (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
        if (info.layer, info.datatype) == (METAL1, 0):
            strips = sorted(pya.Region(pcell.begin_shapes_rec(index)).merged().each(), key=lambda p: p.bbox().left)
            boxes["metal"] = [(s.bbox().left / 1000, s.bbox().bottom / 1000, s.bbox().right / 1000, s.bbox().top / 1000)
                              for s in strips]
    devices[key] = (cell, boxes)
    return devices[key]


def place(top, kind, w, l, xg, row_edge):
    """Put a device with its gate's left edge on xg; NMOS top / PMOS bottom on row_edge."""
    cell, boxes = device(kind, w, l)
    ax0, ay0, ax1, ay1 = boxes[ACTIV]
    gx0 = boxes[GATPOLY][0]
    dx = xg - gx0
    dy = row_edge - (ay1 if kind == "nmos" else ay0)
    top.add(gdstk.Reference(cell, (dx, dy)))
    left, right = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in boxes["metal"]]
    return {"left": left, "right": right, "activ": (ax0 + dx, ay0 + dy, ax1 + dx, ay1 + dy),
            "gate": (boxes[GATPOLY][0] + dx, boxes[GATPOLY][2] + dx)}


def via(top, x, y, cut, lower, along_x=True):
    """A 0.19 cut with 0.05 end caps on the lower metal, along x or y; the upper wire is WIRE wide."""
    h = 0.095
    rect(top, cut, x - h, y - h, x + h, y + h)
    if along_x:
        rect(top, lower, x - h - 0.05, y - h - 0.01, x + h + 0.05, y + h + 0.01)
    else:
        rect(top, lower, x - h - 0.01, y - h - 0.05, x + h + 0.01, y + h + 0.05)


def inv(name, wn, wp, a, y):
    return [dict(name=name, n=(wn, 0.13), p=(wp, 0.13), g=a, nl="VSS", nr=y, pl="VIN", pr=y)]


def nand(name, a, b, y, w=0.4):
    """NAND2: input b on the stack's VSS side; the two PMOS drains meet on Metal2."""
    mid = y + "s"
    return [dict(name=name + "b", n=(w, 0.13), p=(w, 0.13), g=b, nl="VSS", nr=mid, pl="VIN", pr=y),
            dict(name=name + "a", n=(w, 0.13), p=(w, 0.13), g=a, nl=mid, nr=y, pl="VIN", pr=y)]


# left to right: the range decode, then the final stages' outputs in the power stage's order of
# switches, G9T (S9's bootstrap, east of the row) last
COLUMNS = (
    inv("NR1", 0.3, 0.3, "RANGE1", "NR1")
    + inv("NR0", 0.3, 0.3, "RANGE0", "NR0")
    + nand("N23", "RANGE0", "NR1", "N23")
    + inv("R23", 0.3, 0.3, "N23", "R23")
    + nand("N13", "RANGE1", "NR0", "N13")
    + inv("R13", 0.3, 0.3, "N13", "R13")
    + nand("K1", "PHI1", "VIN", "K1")
    + inv("P1", 0.3, 0.6, "K1", "P1")
    + inv("G1", 0.3, 0.6, "P1", "G1")
    + nand("K1T", "PHI1", "N13", "K1T")
    + inv("G3", 0.3, 0.6, "K1T", "G3")
    + nand("K1R", "PHI1", "R23", "K1R")
    + inv("Q1", 0.4, 0.8, "K1R", "Q1")
    + inv("G3B", 0.6, 1.2, "Q1", "G3B")
    + [dict(name="DLr", n=(0.15, 2.0), p=None, g="VIN", nl="VSS", nr="DLs", pl=None, pr=None),
       dict(name="DL", n=(0.3, 0.13), p=(0.6, 0.13), g="PHI2", nl="DLs", nr="DL", pl="VIN", pr="DL"),
       dict(name="DLc", n=(0.5, 0.5), p=None, g="DL", nl="VSS", nr="VSS", pl=None, pr=None)]
    + inv("DD", 0.15, 0.3, "DL", "PHI2D")
    + nand("K9", "PHI2D", "R23", "K9")
    + inv("Q5", 0.3, 0.6, "K9", "Q5")
    + nand("K5", "PHI2D", "VIN", "K5")
    + inv("G5", 0.3, 0.6, "K5", "G5")
    + inv("G5B", 0.4, 0.8, "Q5", "G5B")
    + nand("K2B", "PHI2", "N23", "K2B")
    + inv("G7", 0.8, 1.6, "K2B", "G7")
    + inv("G9", 0.3, 0.6, "K9", "G9")
    + nand("K2", "PHI2", "VIN", "K2")
    + inv("G8", 0.8, 1.6, "K2", "G8")
    + nand("K6", "PHI2D", "N23", "K6")
    + inv("G6", 0.3, 0.6, "K6", "G6")
    + inv("G4B", 0.6, 1.2, "Q1", "G4B")
    + inv("G4", 0.3, 0.6, "K1", "G4")
    + inv("P2", 0.3, 0.6, "K1T", "P2")
    + inv("G2", 0.3, 0.6, "P2", "G2")
    + nand("K9T", "PHI1", "R13", "K9T")
    + inv("G9T", 0.3, 0.6, "K9T", "G9T")
)
OUTPUTS = ["G1", "G2", "G3", "G4", "G5", "G6", "G7", "G8", "G9", "G3B", "G4B", "G5B", "G9T"]
INPUTS = ["PHI1", "PHI2", "RANGE1", "RANGE0"]
LOCAL = ["DL"]                     # joined on Metal1 in the gap: its wiring would outweigh the delay capacitor


def build(columns, out):
    top = library.new_cell("ds_drivers")
    placed = []
    xg = 0.9
    for col in columns:
        n = place(top, "nmos", *col["n"], xg, Y_NTOP)
        p = place(top, "pmos", *col["p"], xg, Y_PBOT) if col["p"] else None
        placed.append((col, n, p))
        right = max(d["activ"][2] for d in (n, p) if d) - xg
        length = max(d["gate"][1] - d["gate"][0] for d in (n, p) if d)
        xg += max(right + 0.60, length + 0.90)
    x_end = xg

    taps = []        # (net, x, y_from) Metal2 drops to the channel
    rises = []       # (net, x, y_from) Metal2 lifts to the VIN rail or the top edge

    # gates, straps and local Metal1
    for i, (col, n, p) in enumerate(placed):
        g0, g1 = n["gate"]
        # poly from the NMOS up through the gap, and the contact pad left of the gate
        rect(top, GATPOLY, g0, Y_NTOP, g0 + 0.13, Y_PBOT if p else Y_NTOP + 0.50)
        rect(top, GATPOLY, g0 - 0.34, Y_NTOP + 0.20, g0 + 0.13, Y_NTOP + 0.50)
        rect(top, CONT, g0 - 0.27, Y_NTOP + 0.27, g0 - 0.11, Y_NTOP + 0.43)
        rect(top, METAL1, g0 - 0.36, Y_NTOP + 0.20, g0 - 0.04, Y_NTOP + 0.50)   # 0.096 um2 > M1.d
        xgate = g0 - 0.19
        rect(top, VIA1, xgate - 0.095, Y_NTOP + 0.255, xgate + 0.095, Y_NTOP + 0.445)
        (rises if col["g"] == "VIN" else taps).append((col["g"], xgate, Y_NTOP + 0.35))

        for side, net in (("left", col["nl"]), ("right", col["nr"])):
            if net == "VSS":
                x0, y0, x1, _ = n[side]
                rect(top, METAL1, x0, VSS_RAIL[1] - 0.05, x1, y0 + 0.05)
        if p and col["pl"] == "VIN":
            x0, _, x1, y1 = p["left"]
            rect(top, METAL1, x0, y1 - 0.05, x1, VIN_RAIL[0] + 0.05)
        if i + 1 < len(placed) and col["nr"] != "VSS" and placed[i + 1][0]["nl"] == col["nr"]:
            nxt = placed[i + 1][1]["left"]
            rect(top, METAL1, n["right"][0], Y_NTOP - 0.26, nxt[2], Y_NTOP - 0.06)
        if p and col["pr"] == col["nr"]:
            nx0, _, nx1, _ = n["right"]
            px0, _, px1, _ = p["right"]
            rect(top, METAL1, min(nx0, px0), Y_NTOP - 0.10, max(nx1, px1), Y_PBOT + 0.10)
            xo = (px0 + px1) / 2
            via(top, xo, Y_NTOP + 0.35, VIA1, METAL1, along_x=False)
            net = col["pr"]
            (rises if net in OUTPUTS else taps).append((net, xo, Y_NTOP + 0.35))
        elif p:
            # NAND2 input side: its PMOS drain joins the next column's on Metal2
            xo = (p["right"][0] + p["right"][2]) / 2
            nxt = placed[i + 1][2]["right"]
            xn = (nxt[0] + nxt[2]) / 2
            for x in (xo, xn):
                via(top, x, Y_LINK, VIA1, METAL1, along_x=False)
                rect(top, METAL1, x - 0.13, Y_PBOT, x + 0.13, Y_PBOT + 0.40)   # a lone drain meets M1.d
            rect(top, METAL2, xo - WIRE / 2, Y_LINK - 0.145, xn + WIRE / 2, Y_LINK + 0.145)

    for net in LOCAL:
        xs = [x for name, x, _ in taps if name == net]
        rect(top, METAL1, min(xs) - 0.105, Y_NTOP + 0.22, max(xs) + 0.105, Y_NTOP + 0.48)
        rect(top, METAL2, min(xs) - WIRE / 2, Y_NTOP + 0.205, max(xs) + WIRE / 2, Y_NTOP + 0.495)
    taps = [t for t in taps if t[0] not in LOCAL]

    # rails with their substrate and well ties
    x_start = 0.0
    for rail, name in ((VSS_RAIL, "VSS"), (VIN_RAIL, "VIN")):
        rect(top, METAL1, x_start, rail[0], x_end, rail[1])
        rect(top, ACTIV, x_start + 0.3, rail[0] + 0.07, x_end - 0.3, rail[1] - 0.07)
        xc = x_start + 0.4
        while xc + 0.16 < x_end - 0.4:
            rect(top, CONT, xc, (rail[0] + rail[1]) / 2 - 0.08, xc + 0.16, (rail[0] + rail[1]) / 2 + 0.08)
            xc += 0.5
        top.add(gdstk.Label(name, (x_start + 0.3, (rail[0] + rail[1]) / 2), layer=METAL1, texttype=TEXT))
        rect(top, METAL1, x_start, rail[0], x_start + 0.6, rail[1], datatype=PIN)
    rect(top, PSD, x_start + 0.2, VSS_RAIL[0] + 0.04, x_end - 0.2, VSS_RAIL[1] - 0.04)
    pmos_x = [d["activ"] for _, _, d in placed if d]
    rect(top, PSD, min(a[0] for a in pmos_x) - 0.18, Y_PBOT - 0.18, max(a[2] for a in pmos_x) + 0.18,
         Y_PBOT + WP_MAX + 0.18)
    y_top = VIN_RAIL[1] + 0.40
    rect(top, NWELL, x_start, Y_PBOT - 0.31, x_end, VIN_RAIL[1] + 0.24)

    # Metal2 lifts: VIN gates onto the rail, outputs to the top edge
    for net, x, y in rises:
        if net == "VIN":
            via(top, x, (VIN_RAIL[0] + VIN_RAIL[1]) / 2, VIA1, METAL1)
            rect(top, METAL2, x - WIRE / 2, y - 0.145, x + WIRE / 2, (VIN_RAIL[0] + VIN_RAIL[1]) / 2 + 0.145)
        else:
            rect(top, METAL2, x - WIRE / 2, y - 0.145, x + WIRE / 2, y_top)
            rect(top, METAL2, x - WIRE / 2, y_top - 0.4, x + WIRE / 2, y_top, datatype=PIN)
            top.add(gdstk.Label(net, (x, y_top - 0.2), layer=METAL2, texttype=TEXT))

    # channel: one Metal3 track a net, tracks shared where their spans do not meet
    spans = {}
    for net, x, _ in taps:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x, min(lo, x) + 0.4))   # a lone tap still meets M3.d
    for net in INPUTS:
        if net in spans:
            spans[net] = (x_start, spans[net][1])
    rows = []
    track = {}
    for net in sorted(spans, key=lambda k: spans[k][0]):
        lo, hi = spans[net]
        for r, end in enumerate(rows):
            if lo > end + 0.6:
                rows[r] = hi
                break
        else:
            rows.append(hi)
            r = len(rows) - 1
        track[net] = TRACK_TOP - r * TRACK_PITCH
    for net, (lo, hi) in spans.items():
        y = track[net]
        rect(top, METAL3, lo - WIRE / 2 - 0.05 if net not in INPUTS else lo, y - WIRE / 2, hi + WIRE / 2 + 0.05,
             y + WIRE / 2)
        if net in INPUTS:
            rect(top, METAL3, lo, y - WIRE / 2, lo + 0.6, y + WIRE / 2, datatype=PIN)
            top.add(gdstk.Label(net, (lo + 0.3, y), layer=METAL3, texttype=TEXT))
    for net, x, y in taps:
        rect(top, METAL2, x - WIRE / 2, track[net] - 0.145, x + WIRE / 2, y + 0.145)
        via(top, x, track[net], VIA2, METAL2, along_x=False)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    library.write_gds(out)
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"ds_drivers: {x1 - x0:.2f} x {y1 - y0:.2f} um, {2 * len(columns) - sum(1 for c in columns if not c['p'])} devices")


if __name__ == "__main__":
    build(COLUMNS, sys.argv[1])
