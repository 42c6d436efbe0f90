"""Inverter delay and gate capacitance tables for sizing the clock phases and the drivers.

inverter: Wp = 2*Wn (balances rise and fall roughly: build/tables/ron_*.txt shows the PMOS
  2.5-4x weaker per um), L = 0.13 um, supply = the corner's VIN. For each Wn:
  FO4: an inverter of the same size drives the device under test, which drives four copies:
       tpd (50%-50%, mean of both edges) and the 10-90% output edges.
  C100: the same device drives a fixed 100 fF: tpd, rise and fall 10-90%. Edges scale as C/W:
       edge(C, Wn) ~ edge_C100 * (C / 100 fF) * (Wn_row / Wn) once C dominates the self-load.
gate capacitance: charge drawn by the gate of a 10 um device over a full swing (0 -> VIN for
  NMOS, VIN -> 0 for PMOS) divided by VIN*W: the C per um of width that a driver pays each edge,
  with source/drain at the named voltage (overlap and channel charge included).
Output: build/tables/inv_delay.txt, build/tables/cgate.txt
"""
import numpy as np

import kit

WN = (0.3, 0.5, 1.0, 2.0, 4.0, 8.0)


def inv(name, a, y, wn):
    return [kit.mos(name + "n", y, a, "0", "0", "nmos", wn),
            kit.mos(name + "p", y, a, "vdd", "vdd", "pmos", 2 * wn)]


def cross(t, v, level, rising, after=0.0):
    """First time after `after` that v crosses level in the given direction."""
    s = (v - level) if rising else (level - v)
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    if len(idx) == 0:
        return float("nan")
    k = idx[0]
    return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])


def edges(t, a, y, vdd):
    """tpd (mean of both edges), rise and fall 10-90% of y; a is the driving node."""
    h = vdd / 2
    ta_r = cross(t, a, h, True)       # input rises -> output falls
    ty_f = cross(t, y, h, False, ta_r - 1e-9)
    ta_f = cross(t, a, h, False)
    ty_r = cross(t, y, h, True, ta_f - 1e-9)
    fall = cross(t, y, 0.1 * vdd, False, ta_r - 1e-9) - cross(t, y, 0.9 * vdd, False, ta_r - 1e-9)
    rise = cross(t, y, 0.9 * vdd, True, ta_f - 1e-9) - cross(t, y, 0.1 * vdd, True, ta_f - 1e-9)
    return 0.5 * ((ty_f - ta_r) + (ty_r - ta_f)), rise, fall


def main():
    dl, cg = [], []
    for corner, (temp, vdd) in kit.CORNERS.items():
        lines = ["Vdd vdd 0 {vdd}",
                 "Vin src 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)", "Rin src in 100"]
        save = []
        for j, w in enumerate(WN):
            lines += inv(f"S{j}", "in", f"a{j}", w)        # shaping stage
            lines += inv(f"D{j}", f"a{j}", f"y{j}", w)      # device under test, FO4
            for k in range(4):
                lines += inv(f"L{j}{k}", f"y{j}", f"z{j}{k}", w)
            lines += inv(f"T{j}", "in", f"b{j}", w)        # shaping stage
            lines += inv(f"E{j}", f"b{j}", f"c{j}", w)      # device under test, 100 fF
            lines.append(f"C{j} c{j} 0 100f")
            save += [f"v(a{j})", f"v(y{j})", f"v(b{j})", f"v(c{j})"]
        # gate charge over a full swing, 10 um devices
        lines += ["Vgn gn 0 pulse(0 {vdd} 1n 1n 1n 5n 20n)",
                  "Vgq gq 0 pulse({vdd} 0 1n 1n 1n 5n 20n)",
                  "Vgm gm 0 pulse(0 {vdd} 1n 1n 1n 5n 20n)",
                  "Vgr gr 0 pulse({vdd} 0 1n 1n 1n 5n 20n)",
                  "Vmid45 m45 0 0.45", "Vmid60 m60 0 0.6",
                  kit.mos("CN", "0", "gn", "0", "0", "nmos", 10.0),
                  kit.mos("CP", "vdd", "gq", "vdd", "vdd", "pmos", 10.0),
                  kit.mos("CM", "m45", "gm", "m45", "0", "nmos", 10.0),
                  kit.mos("CR", "m60", "gr", "m60", "vdd", "pmos", 10.0)]
        save += ["i(vgn)", "i(vgq)", "i(vgm)", "i(vgr)"]
        ctl = f"tran 2p 8n 0 2p\nwrdata inv_{corner}.txt {' '.join(save)}"
        run = kit.run("delay", corner, "\n".join(lines), ctl)
        d = kit.read(run / f"inv_{corner}.txt")
        t = d["time"]
        for j, w in enumerate(WN):
            tp, tr, tf = edges(t, d[f"v(a{j})"], d[f"v(y{j})"], vdd)
            dl.append(f"{corner} VIN={vdd:.2f} Wn={w:g} Wp={2 * w:g} FO4 tpd={tp * 1e9:.3f} "
                      f"rise={tr * 1e9:.3f} fall={tf * 1e9:.3f}")
        for j, w in enumerate(WN):
            tp, tr, tf = edges(t, d[f"v(b{j})"], d[f"v(c{j})"], vdd)
            dl.append(f"{corner} VIN={vdd:.2f} Wn={w:g} Wp={2 * w:g} C100 tpd={tp * 1e9:.3f} "
                      f"rise={tr * 1e9:.3f} fall={tf * 1e9:.3f}")
        on = (t > 0.5e-9) & (t < 3.5e-9)     # the rising/falling ramp and its settling
        for name, dev, cond in (("vgn", "nmos", "d=s=b=0"), ("vgq", "pmos", "d=s=b=VIN"),
                                ("vgm", "nmos", "d=s=0.45 b=0"), ("vgr", "pmos", "d=s=0.60 b=VIN")):
            q = abs(np.trapezoid(d[f"i({name})"][on], t[on]))
            cg.append(f"{corner} {dev} L=0.13 {cond} Cg={q / vdd / 10.0 * 1e15:.3f} fF/um")
    kit.write_table("inv_delay.txt", [
        "Inverter delays (ns) at L = 0.13 um, Wp = 2*Wn, supply VIN of the corner",
        "FO4: driven by and driving copies of itself; C100: driving a fixed 100 fF",
        "corners: tt 27 C 1.20 V, ss 0 C 1.08 V, ff 85 C 1.32 V"], dl)
    kit.write_table("cgate.txt", [
        "Gate capacitance per um of width over a full 0..VIN swing (charge / (VIN * W)), L = 0.13 um",
        "corners: tt 27 C 1.20 V, ss 0 C 1.08 V, ff 85 C 1.32 V"], cg)


if __name__ == "__main__":
    main()
