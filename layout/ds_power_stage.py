import os
import sys
import tempfile

import gdstk

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402

sys.modules["pya"] = kdb
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}  # 6 is TopMetal1
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}          # 5 is TopVia1
CUT = {1: (0.19, 0.29, 0.06), 2: (0.19, 0.29, 0.06), 3: (0.19, 0.29, 0.06), 4: (0.19, 0.29, 0.06),
       5: (0.42, 0.42, 0.1)}  # size, space (0.29: arrays over 3 x 3), enclosure (TopVia1: by Metal5)

lib = gdstk.Library("ds_power_stage", unit=1e-6, precision=1e-9)
top = gdstk.Cell("ds_power_stage")
lib.add(top)
made = {}


def g(v):
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1, datatype=None):
    num, dt = (layer, 0) if isinstance(layer, int) else layer
    top.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=num,
                            datatype=dt if datatype is None else datatype))


def metal(level, x0, y0, x1, y1):
    rect(METAL[level], x0, y0, x1, y1)


def cuts(layer, x0, y0, x1, y1, size, space):
    """as many cuts as fit in the box, centred"""
    nx = int((x1 - x0 + space + 1e-6) // (size + space))
    ny = int((y1 - y0 + space + 1e-6) // (size + space))
    if nx < 1 or ny < 1:
        raise ValueError(f"no cut fits in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
    ox = x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2
    oy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = g(ox + i * (size + space)), g(oy + j * (size + space))
            top.add(gdstk.rectangle((x, y), (g(x + size), g(y + size)), layer=layer))


def via(level, x0, y0, x1, y1, space=None):
    size, least, enclosure = CUT[level]
    cuts(VIA[level], x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, size,
         least if space is None else space)


def stack(low, high, x0, y0, x1, y1, space=None):
    for level in range(low, high + 1):
        metal(level, x0, y0, x1, y1)
    for level in range(low, high):
        via(level, x0, y0, x1, y1, space)


def label(level, text, x0, y0, x1, y1):
    rect(METAL[level], x0, y0, x1, y1, datatype=2)
    top.add(gdstk.Label(text, (g((x0 + x1) / 2), g((y0 + y1) / 2)), layer=METAL[level], texttype=25))


def pcell(name, **params):
    """one kit PCell, drawn by KLayout and read back as a plain cell"""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key not in made:
        layout = kdb.Layout()
        device = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        static = layout.create_cell(key)
        static.insert(kdb.CellInstArray(device.cell_index(), kdb.Trans()))
        static.flatten(True)
        options = kdb.SaveLayoutOptions()
        options.add_cell(static.cell_index())
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.gds")
            layout.write(path, options)
            read = gdstk.read_gds(path)
        cell = [c for c in read.cells if c.name == key][0]
        lib.add(cell)
        made[key] = cell
    return made[key]


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (g(x), g(y))))


# floorplan (um): switch row on the south edge, its gate pins at y = 0 for ds_drivers below;
# buses above the row; CF1 (west) and CF2 (east) mirrored about x = 240; COUT fills the
# north, so the north edge, where comparator and divider go, sees only VOUT and VSS plates
WIDTH, MID = 480.0, 240.0
DEVICE_Y = 4.0

# buses on Metal3, 4 um each. Peaks at the stage's pins from pump at fast, 0.60 V: VIN 4.1 mA,
# VOUT 4.2 mA (extracted stage), VSS 2.9 mA (schematic, sensed at the pin); Metal2-5 carry
# 2 mA/um (kit LEF, DC average), so 4.2 mA needs 2.1 um; a CF terminal carries at most these
TRACK = {"VSS": (18.0, 22.0), "VOUT": (23.5, 27.5), "B": (29.0, 33.0), "T": (34.5, 38.5),
         "VIN": (40.0, 44.0)}
NET_TRACK = {"VSS": "VSS", "VOUT": "VOUT", "VIN": "VIN", "B1": "B", "B2": "B", "T1": "T", "T2": "T"}

# switch row, west to east in the order of the gate pins
SWITCHES = [  # name, kind, w, ng, outer strips, inner strips, gate
    ("S1", "pmos", 16, 4, "VIN", "T1", "G1"),
    ("S3N", "nmos", 16, 4, "VOUT", "B1", "G3"),
    ("S3P", "pmos", 48, 6, "VOUT", "B1", "G3B"),
    ("S5N", "nmos", 8, 2, "VOUT", "T1", "G5"),
    ("S5P", "pmos", 32, 4, "VOUT", "T1", "G5B"),
    ("S7", "nmos", 28, 4, "VSS", "B1", "G7"),
    ("S9", "nmos", 10, 2, "T2", "B1", "G9"),
    ("S9B", "nmos", 4, 2, "T2", "B1", "GB"),  # gate from the bootstrap, east of the row
    ("S8", "nmos", 28, 4, "VSS", "B2", "G8"),
    ("S6", "nmos", 8, 2, "VOUT", "T2", "G6"),
    ("S4P", "pmos", 48, 6, "VOUT", "B2", "G4B"),
    ("S4N", "nmos", 16, 4, "VOUT", "B2", "G4"),
    ("S2", "pmos", 16, 4, "VIN", "T2", "G2"),
]
stubs = []  # (x0, x1, y0, net)
GB_TRACK = (0.55, 1.25)  # Metal3, under the row's gate pins, from S9B to the bootstrap
gb_from = []


def switch(kind, w, ng, outer, inner, gate, x):
    """one switch at x (its Activ's west edge); NMOS in a p+ ring on VSS, PMOS with a VIN well tie"""
    y = DEVICE_Y
    length = w / ng
    width = 0.51 * ng + 0.3
    strip = [0.07 + 0.51 * i for i in range(ng + 1)]
    place(pcell(kind, w=f"{w}u", l="0.13u", ng=ng), x, y)

    # gate: poly bar and contacts south of the fingers, Metal2 down to the pin
    gate_x1 = 0.34 + 0.51 * (ng - 1) + 0.13
    rect(GATPOLY, x + 0.34, y - 0.74, x + gate_x1, y - 0.12)
    cuts(CONT[0], x + 0.41, y - 0.60, x + gate_x1 - 0.07, y - 0.44, 0.16, 0.18)
    metal(1, x + 0.30, y - 1.45, x + gate_x1 + 0.04, y - 0.38)
    via(1, x + 0.30, y - 1.45, x + gate_x1 + 0.04, y - 0.70)
    if gate == "GB":  # no pin: down to the GB track on Metal3
        metal(2, x + 0.30, GB_TRACK[0], x + gate_x1 + 0.04, y - 0.38)
        via(2, x + 0.30, GB_TRACK[0], x + gate_x1 + 0.04, GB_TRACK[1])
        gb_from.append(x + 0.30)
    else:
        metal(2, x + 0.30, 0.0, x + gate_x1 + 0.04, y - 0.38)
        label(2, gate, x + 0.30, 0.0, x + gate_x1 + 0.04, 0.5)

    # outer strips: Metal1 bar north of the fingers, Metal2 stub to the bus (2 um: 4 mA)
    a0, a1 = width - 3.0, width - 1.0
    bar_x0 = min(0.07, a0 + 0.1)
    metal(1, x + bar_x0, y + length + 0.30, x + strip[-1] + 0.16, y + length + 0.90)
    for i in range(0, ng + 1, 2):
        metal(1, x + strip[i], y + length - 0.01, x + strip[i] + 0.16, y + length + 0.31)
    via(1, x + max(a0, bar_x0), y + length + 0.30, x + a1, y + length + 0.90)
    stubs.append((x + a0, x + a1, y + length + 0.30, outer))

    # inner strips: Via1 columns into a Metal2 plate over the device, stub from its east end
    for i in range(1, ng + 1, 2):
        c = strip[i] + 0.08
        metal(1, x + c - 0.155, y + 0.05, x + c + 0.155, y + length - 0.05)
        via(1, x + c - 0.155, y + 0.05, x + c + 0.155, y + length - 0.05)
    metal(2, x, y, x + width, y + length)
    stubs.append((x + width - 0.5, x + width + 1.5, y, inner))

    # body: the ring's west side or the well tie carries a VSS or VIN stub
    q = width - 4.3 if kind == "nmos" else min(width - 4.3, -1.6)
    if kind == "nmos":
        inside = (x + q + 0.6, y - 2.2, x + width + 0.8, y + length + 1.6)
        ring(*inside, 0.6)
        via(1, x + q, y, x + q + 0.6, y + length)
        stubs.append((x + q, x + q + 1.0, y, "VSS"))
        return x + q - 0.1, x + width + 1.5
    place(pcell("ntap1", w="1u", l=f"{length}u"), x + q, y)
    rect(NWELL, x + q - 0.3, y - 0.5, x + width + 0.4, y + length + 0.5)
    via(1, x + q + 0.08, y + 0.11, x + q + 0.92, y + length - 0.11)
    stubs.append((x + q, x + q + 1.0, y, "VIN"))
    return x + q - 0.3, x + width + 1.5


def ring(x0, y0, x1, y1, width):
    """p+ substrate ring around the box, Activ, pSD, contacts and Metal1"""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(ACTIV, sx0, sy0, sx1, sy1)
        rect(PSD, sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
        metal(1, sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cuts(CONT[0], sx0 + 0.1, sy0 + 0.1, sx1 - 0.1, sy1 - 0.1, 0.16, 0.34)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cuts(CONT[0], sx0 + 0.1, sy0 + 0.8, sx1 - 0.1, sy1 - 0.8, 0.16, 0.34)


# place the row, centred on MID
def row_width():
    total, extents = 0.0, []
    for _, kind, _, ng, *_ in SWITCHES:
        width = 0.51 * ng + 0.3
        q = width - 4.3 if kind == "nmos" else min(width - 4.3, -1.6)
        west = q - 0.1 if kind == "nmos" else q - 0.3
        extents.append((west, width + 1.5))
        total += width + 1.5 - west
    return total + 2.0 * (len(SWITCHES) - 1), extents


total, extents = row_width()
x = MID - total / 2
for (name, kind, w, ng, outer, inner, gate), (west, east) in zip(SWITCHES, extents):
    switch(kind, w, ng, outer, inner, gate, x - west)
    x += east - west + 2.0

# S9's bootstrap (gain 1/3), east of the row: small devices in a line at BOOT_Y, each terminal
# a Metal2 column up to its net's Metal3 track (or to the bus, for VSS, VIN and T2), GB's down
# to GB_TRACK; the PMOS on CT in a well of their own on CT, the inverter's PMOS in one on VIN
BOOT_X, BOOT_Y = x + 4.0, 2.0
BOOT_TRACK = {"CT": (5.0, 5.5), "CBN": (6.0, 6.5), "X": (7.0, 7.5), "GY": (8.0, 8.5),
              "G9TB": (9.0, 9.5), "G9T": (10.0, 10.5)}
columns = []  # (x0, x1, y0, y1, net): Metal2 from the device, y1 its north end


def small(kind, w, l, drain, gate, source, x):
    """one single-finger device at x; source strip west, drain east, gate contact south"""
    y = BOOT_Y
    place(pcell(kind, w=f"{w}u", l=f"{l}u", ng=1), x, y)
    s1 = 0.07 + l + 0.38
    top_ = y + max(w, 0.3) + 0.05
    for net, x0 in ((source, x - 0.08), (drain, x + s1)):
        metal(1, x0, y - 0.05, x0 + 0.31, top_)
        via(1, x0, y - 0.05, x0 + 0.31, top_)
        columns.append((x0, x0 + 0.31, y - 0.05, top_, net))
    c = x + 0.34 + l / 2
    half = max(l, 0.30) / 2
    rect(GATPOLY, x + 0.34, y - 0.30, x + 0.34 + l, y - 0.12)
    rect(GATPOLY, c - half, y - 0.66, c + half, y - 0.30)
    cuts(CONT[0], c - 0.08, y - 0.56, c + 0.08, y - 0.40, 0.16, 0.18)
    gx = x + s1 + 0.54
    metal(1, c - 0.13, y - 0.66, gx + 0.31, y - 0.35)
    via(1, gx, y - 0.66, gx + 0.31, y - 0.35)
    columns.append((gx, gx + 0.31, y - 0.66, y - 0.35, gate))
    return gx + 0.31


def tap(kind, net, x):
    """a 1 x 1 um substrate (ptap1) or well (ntap1) tie at x"""
    place(pcell(kind, w="1u", l="1u"), x, BOOT_Y)
    via(1, x + 0.30, BOOT_Y + 0.03, x + 0.61, BOOT_Y + 0.97)
    columns.append((x + 0.30, x + 0.61, BOOT_Y + 0.03, BOOT_Y + 0.97, net))


bx = BOOT_X
tap("ptap1", "VSS", bx)
bx += 2.5
for w, l, d, gate, src in ((1, 0.13, "GY", "G9TB", "VSS"),   # MN3
                           (1, 0.13, "GB", "VIN", "GY"),     # MN2, the cascode
                           (2, 0.13, "CBN", "G9TB", "VSS"),  # MN1
                           (2, 0.13, "CBN", "GB", "T2"),     # MN4
                           (1, 0.13, "X", "G9T", "CBN"),     # MN5
                           (0.3, 0.13, "G9TB", "G9T", "VSS")):  # the inverter's NMOS
    bx = small("nmos", w, l, d, gate, src, bx) + 0.9
tap("ptap1", "VSS", bx + 0.6)
bx += 4.0
well = bx
bx = small("pmos", 0.6, 0.13, "G9TB", "G9T", "VIN", bx) + 1.2
tap("ntap1", "VIN", bx)
rect(NWELL, well - 0.7, BOOT_Y - 0.9, bx + 1.5, BOOT_Y + 1.5)
bx += 5.0
well = bx
for w, l, d, gate, src in ((1, 0.13, "CT", "GB", "VIN"),    # MP1
                           (2, 0.13, "GB", "X", "CT"),      # MP2
                           (0.3, 0.5, "X", "GB", "CT")):    # MP3
    bx = small("pmos", w, l, d, gate, src, bx) + 0.9
tap("ntap1", "CT", bx + 0.3)
rect(NWELL, well - 0.7, BOOT_Y - 0.9, bx + 1.8, BOOT_Y + 2.9)

# CB: 12 x 12 um MIM, bottom plate (Metal5) on CBN through a Metal5 tab on its west side, top
# plate (TopMetal1) on CT through a Metal5 island east of it
cx, cy = bx + 6.0, 4.0
place(pcell("cmim", w="12u", l="12u"), cx, cy)
metal(5, cx - 3.0, 5.6, cx, 6.9)
metal(4, cx - 3.0, 5.8, cx - 0.5, 6.7)
via(3, cx - 3.0, 6.0, cx - 0.5, 6.5)
via(4, cx - 3.0, 5.8, cx - 0.5, 6.7)
metal(6, cx + 0.33, cy + 0.33, cx + 16.8, cy + 5.0)
stack(3, 5, cx + 13.4, cy + 0.9, cx + 16.0, cy + 4.4)
metal(3, cx + 13.4, BOOT_TRACK["CT"][0], cx + 16.0, cy + 4.4)
via(5, cx + 13.4, cy + 0.9, cx + 16.0, cy + 4.4, space=0.5)
ends = {"CT": cx + 16.0, "CBN": cx - 0.5}

# columns: to the buses, to the tracks above, or down to GB's track; G9T's pin at y = 0 on the
# inverter's gate column
pin_g9t = [c for c in columns if c[4] == "G9T"][-2]
reach = {}
for x0, x1, y0, y1, net in columns:
    if net in NET_TRACK:
        stubs.append((x0, x1, y0, net))
    elif net == "GB":
        metal(2, x0, GB_TRACK[0], x1, y1)
        via(2, x0, GB_TRACK[0], x1, GB_TRACK[1])
        gb_from.append(x1)
    else:
        t0, t1 = BOOT_TRACK[net]
        metal(2, x0, y0, x1, t1)
        via(2, x0, t0, x1, t1)
        reach.setdefault(net, []).append((x0, x1))
for net, spans_ in reach.items():
    t0, t1 = BOOT_TRACK[net]
    metal(3, min(a for a, _ in spans_), t0, max(ends.get(net, 0.0), max(b for _, b in spans_)), t1)
metal(3, min(gb_from), GB_TRACK[0], max(gb_from), GB_TRACK[1])
metal(2, pin_g9t[0], 0.0, pin_g9t[1], pin_g9t[3])
label(2, "G9T", pin_g9t[0], 0.0, pin_g9t[1], 0.5)
# the internal nets by name, for the benches that probe them
for net in ("GB", "CT", "CBN", "X", "GY", "G9TB"):
    t0, t1 = BOOT_TRACK.get(net, GB_TRACK)
    x0 = [c for c in columns if c[4] == net][0][0]
    top.add(gdstk.Label(net.lower(), (g(x0 + 0.15), g((t0 + t1) / 2)), layer=METAL[3], texttype=25))

# buses and the stubs that reach them
spans = {}
for x0, x1, y0, net in stubs:
    t0, t1 = TRACK[NET_TRACK[net]]
    metal(2, x0, y0, x1, t1)
    via(2, x0, t0, x1, t1)
    spans.setdefault(net, []).append((x0, x1))

CF_WEST = [31.0 + 50.0 * k for k in range(4)]            # CF1 units, 48.3 um at 50 um pitch
CF_EAST = [WIDTH - 48.3 - c for c in CF_WEST]             # CF2, mirrored
B1_RISERS, T1_RISERS = [(45.0, 65.0), (120.0, 140.0), (195.0, 215.0)], [(82.0, 102.0), (158.0, 178.0)]


def mirror(spans_):
    return [(WIDTH - b, WIDTH - a) for a, b in spans_]


bus = {
    "VSS": (2.0, WIDTH - 2.0),
    "VOUT": (min(a for a, _ in spans["VOUT"]), max(b for _, b in spans["VOUT"])),
    "VIN": (0.0, WIDTH),
    "B1": (35.0, max(b for _, b in spans["B1"])),
    "T1": (35.0, max(b for _, b in spans["T1"])),
    "B2": (min(a for a, _ in spans["B2"]), WIDTH - 35.0),
    "T2": (min(a for a, _ in spans["T2"]), WIDTH - 35.0),
}
# VIN runs the full width, so CF1 and CF2 see equal coupling to it
for net, (x0, x1) in bus.items():
    t0, t1 = TRACK[NET_TRACK[net]]
    metal(3, x0, t0, x1, t1)
for net in ("B1", "T1", "B2", "T2"):
    t0, t1 = TRACK[NET_TRACK[net]]
    x0 = bus[net][0] if net.endswith("1") else bus[net][1] - 4.0
    label(3, net, x0, t0, x0 + 4.0, t1)
label(3, "VIN", 0.0, TRACK["VIN"][0], 3.0, TRACK["VIN"][1])

# flying capacitors: bottom plate (Metal5) on B, top plate (TopMetal1) on T; T reaches its bus
# through a Metal5 island under the TopMetal1 plate, B through Metal4 risers under the plate
CF_Y = 52.6
for units, b_risers, t_risers in ((CF_WEST, B1_RISERS, T1_RISERS),
                                  (CF_EAST, mirror(B1_RISERS), mirror(T1_RISERS))):
    for ux in units:
        place(pcell("cmim", w="48.3u", l="48.3u"), ux, CF_Y)
    x0, x1 = min(units) - 0.6, max(units) + 48.3 + 0.6
    metal(5, x0, CF_Y - 0.6, x1, CF_Y + 48.9)
    metal(6, x0, 45.0, x1, CF_Y + 48.9)
    metal(5, x0 + 4.6, 45.5, x1 - 4.6, 50.5)
    via(5, x0 + 4.6, 45.5, x1 - 4.6, 50.5, space=1.0)
    for r0, r1 in b_risers:
        metal(4, r0, TRACK["B"][0], r1, CF_Y + 9.0)
        via(3, r0, TRACK["B"][0], r1, TRACK["B"][1], space=0.4)
        via(4, r0, CF_Y, r1, CF_Y + 9.0, space=0.6)
    for r0, r1 in t_risers:
        metal(4, r0, TRACK["T"][0], r1, 50.5)
        via(3, r0, TRACK["T"][0], r1, TRACK["T"][1], space=0.4)
        via(4, r0, 45.5, r1, 50.5, space=0.4)

# output capacitor: 24 MIM units of 74 um on a VSS Metal5 plate a row, VOUT TopMetal1 over all;
# two 70 x 16 um MOS capacitors under each unit, gate on VOUT through a Metal5 strip north of
# each row, source, drain and p+ taps on VSS
CO_X = [13.0 + 76.0 * i for i in range(6)]
CO_Y = [105.6 + 77.4 * r for r in range(4)]
CO_TOP = CO_Y[-1] + 76.2
for yr in CO_Y:
    metal(5, 12.4, yr - 0.6, WIDTH - 12.4, yr + 74.6)
    metal(5, 13.0, yr + 75.2, WIDTH - 13.0, yr + 76.2)
    via(5, 13.0, yr + 75.2, WIDTH - 13.0, yr + 76.2, space=1.6)
    for ux in CO_X:
        place(pcell("cmim", w="74u", l="74u"), ux, yr)
        metal(1, ux + 3.0, yr + 0.2, ux + 43.36, yr + 1.0)
        for tap in (3.0, 22.68, 42.36):
            place(pcell("ptap1", w="1u", l="69.5u"), ux + tap, yr + 1.5)
            metal(1, ux + tap + 0.08, yr + 0.9, ux + tap + 0.92, yr + 1.7)
        for dev in (5.0, 24.68):
            dx, dy = ux + dev, yr + 1.5
            place(pcell("nmos", w="70u", l="16u", ng=1), dx, dy)
            for s in (0.07, 16.45):
                metal(1, dx + s, yr + 0.9, dx + s + 0.16, dy + 0.1)
            rect(GATPOLY, dx + 0.34, dy + 70.1, dx + 16.34, dy + 70.9)
            cuts(CONT[0], dx + 0.45, dy + 70.55, dx + 16.23, dy + 70.71, 0.16, 0.18)
            metal(1, dx + 0.39, dy + 70.45, dx + 16.29, dy + 70.85)
            for sx in (2.0, 12.0):
                for level in (2, 3, 4):
                    metal(level, dx + sx, dy + 70.45, dx + sx + 2.0, yr + 76.2)
                via(1, dx + sx, dy + 70.45, dx + sx + 2.0, dy + 70.85)
                for level in (2, 3, 4):
                    via(level, dx + sx, yr + 75.2, dx + sx + 2.0, yr + 76.2)
        for sx in (8.0, 18.0, 28.0, 38.0):
            stack(1, 5, ux + sx, yr + 0.2, ux + sx + 2.0, yr + 1.0)
metal(6, 12.5, CO_Y[0] - 0.5, WIDTH - 12.5, CO_TOP + 0.5)

# VSS: Metal5 straps on the west and east edges join the rows and come down to the VSS bus,
# 10.4 um each for the 2.9 mA peak (1.5 um at 2 mA/um)
for x0, x1 in ((2.0, 12.4), (WIDTH - 12.4, WIDTH - 2.0)):
    metal(5, x0, TRACK["VSS"][0], x1, CO_Y[-1] + 74.6)
    metal(4, x0, TRACK["VSS"][0], x1, TRACK["VSS"][1])
    via(3, x0, TRACK["VSS"][0], x1, TRACK["VSS"][1], space=0.4)
    via(4, x0, TRACK["VSS"][0], x1, TRACK["VSS"][1], space=0.4)
label(5, "VSS", 2.0, 200.0, 12.4, 210.0)

# VOUT: TopMetal1 strap between CF1 and CF2 down to a Metal5 island over the VOUT bus, 14 um
# for the 4.2 mA peak (TopMetal1 carries 15 mA/um); 144 TopVia1 and 140 Via3/Via4 cuts, where
# 3 and 11 would carry it (1.4 and 0.4 mA a cut)
metal(6, MID - 7.0, TRACK["VOUT"][0], MID + 7.0, CO_Y[0])
metal(5, MID - 6.0, TRACK["VOUT"][0], MID + 6.0, 50.5)
via(5, MID - 6.0, 28.0, MID + 6.0, 50.5, space=1.0)
metal(4, MID - 6.0, TRACK["VOUT"][0], MID + 6.0, TRACK["VOUT"][1])
via(3, MID - 6.0, TRACK["VOUT"][0], MID + 6.0, TRACK["VOUT"][1], space=0.4)
via(4, MID - 6.0, TRACK["VOUT"][0], MID + 6.0, TRACK["VOUT"][1], space=0.4)
label(6, "VOUT", MID - 7.0, 60.0, MID + 7.0, 70.0)

lib.write_gds(sys.argv[1])
