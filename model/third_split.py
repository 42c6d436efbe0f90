#!/usr/bin/env python3
"""The third range's input power, block by block and within the power stage: model/decks/third_split.sp
(the reg bench, gate-level controller) with a meter on each block's supply. A command bench of
benches/third.toml (`make third-split`).

    .venv/bin/python model/third_split.py

Block supplies: a 0 V source in every VIN pin but the stage's (its current is the input less
the others), in each gate line (the charge a line draws up is VIN's) and in the divider's VOUT
pin, each on an energy meter integrated by the simulator. Within the stage and the drivers the
split takes the channel currents of the devices (the model's `ids`) from the extracted netlist,
summed in ngspice, and integrates them here over the reg bench's efficiency window:

  S1's charge a from VIN would give 3a at VOUT at gain 1/3. The stage delivers Q_out (the
  channel charge of the switches into VOUT), so VIN a = VIN Q_out / 3 + VIN (3a - Q_out) / 3.
  The first part is the ideal input for the charge delivered; it is shared among the load,
  the divider's string and COUT's leakage by their charges, and the load's share less the
  output power is the loss of charge sharing at gain 1/3. The second part is what the plates'
  parasitic capacitance, the bootstrap's charge from T2 and the switches' leakage cost:
  with each plate's charge balance in phase 1 (PHI2 low) and phase 2 split by node, the
  deficit 3a - Q_out is exactly 3 p_T1,1 + p_T1,2 + 2 p_B1,1 + 2 p_T2,1 + p_T2,2 + p_B2,1
  + 2 q_MN4,1 + q_MN4,2 + (switch terms), given that CF1 and CF2 end the window with the
  charge they began it with (p: the charge a plate node takes that no switch or flying
  capacitor carries).
  The drivers' shoot-through is, net by net, the current that the pull-up and the pull-down
  carry at once (the lesser of the two), times VIN.

Prints each part in uW and its share, the total of the parts against the input and what is
left, and the figures as "name = number".
"""
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))

import dsmeas  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
DECK = os.path.join(HERE, "decks", "third_split.sp")
TOP = os.path.join(ROOT, "cells", "ds_top.spice")
STAGE = os.path.join(ROOT, "cells", "ds_power_stage.spice")
METERED = ("XCTRL", "XNOV", "XDRV", "XDIV", "XCMP")     # every block but the stage
LINES = ("G1", "G2", "G3", "G4", "G5", "G6", "G7", "G8", "G9", "G3B", "G4B", "G5B", "G9T")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the stage's channel groups: name, from net, to net
GROUPS = (("s1", "vin", "t1"), ("s2", "vin", "t2"), ("s3", "b1", "vout"), ("s4", "b2", "vout"),
          ("s5", "t1", "vout"), ("s6", "t2", "vout"), ("s7", "b1", "vss"), ("s8", "b2", "vss"),
          ("s9", "b1", "t2"), ("mn4", "t2", "cbn"), ("mp1", "vin", "ct"),
          ("ibp", "vin", "g9tb"), ("mp2", "ct", "gb"), ("mn1", "cbn", "vss"), ("mn3", "gy", "vss"))
BOOT = ("mp1", "mp2", "mn1", "mn3", "mn4")     # the bootstrap's charges by G9T's edges
PLATES = ("t1", "b1", "t2", "b2")


def subckt(text, name):
    """The device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == name
            continue
        if t[0].lower() == ".ends":
            if inside:
                return lines
            continue
        if inside:
            if t[0] == "+" and lines:
                lines[-1] += " " + " ".join(t[1:])
            else:
                lines.append(line)
    raise spice.RunError(f"no subcircuit {name} in the netlist")


def mos_lines(lines):
    """(instance, drain, gate, source, model) of the kit's MOS devices."""
    out = []
    for line in lines:
        t = line.split()
        if t[0][0].upper() == "X" and len(t) > 5 and t[5] in MOS:
            out.append((t[0].lower(), t[1].lower(), t[2].lower(), t[3].lower(), t[5]))
    return out


def channel(path, dev, a, b):
    """ngspice expression of the magnitude of a device's channel current if its channel joins
    nets a and b, or None. The model's ids is the same for either order of drain and source
    (the extracted netlist draws fingers both ways), so the direction comes from the nets'
    voltages: the channel current flows from the higher to the lower."""
    inst, d, _, s, model = dev
    if {d, s} == {a, b} and a != b:
        return f"abs(@n.{path}.{inst}.n{model}[ids])"
    return None


def node(path, net):
    """ngspice expression of a net's voltage inside the stage at path: its pins are the
    bench's vin, vout and ground."""
    return {"vin": "v(vin)", "vout": "v(vout)", "vss": "0"}.get(net, f"v({path}.{net})")


def split_top(text):
    """ds_top as ds_top_split: a 0 V source in each metered block's VIN pin, in each gate line
    at the drivers and in the divider's VOUT pin."""
    out, inside = [], False
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == "ds_top":
            inside = True
            line = line.replace(" ds_top ", " ds_top_split ", 1)
        elif t and t[0].lower() == ".ends":
            if inside:
                out.append(line.replace("ds_top", "ds_top_split"))
                inside = False
                continue
        elif inside and t and t[0] in METERED:
            name = t[0][1:].lower()
            if t[1] != "VIN":
                raise spice.RunError(f"{t[0]}: VIN is not its first pin: {line}")
            t[1] = f"vi_{name}"
            out.append(f"V_{name} VIN vi_{name} 0")
            if t[0] == "XDRV":
                t = [f"{x}_d" if x in LINES else x for x in t]
                out += [f"V_{g} {g}_d {g} 0" for g in LINES]
            if t[0] == "XDIV":
                t = ["vo_div" if x == "VOUT" else x for x in t]
                out.append("V_divo VOUT vo_div 0")
            line = " ".join(t)
        out.append(line)
    if not any(x.startswith("V_drv ") for x in out):
        raise spice.RunError(f"no XDRV in ds_top ({TOP})")
    return "\n".join(out) + "\n"


def cout_copy():
    """COUT's MOS part, from the cell, with its gate on vlkg."""
    with open(STAGE) as f:
        for line in subckt(f.read(), "ds_power_stage"):
            t = line.split()
            if t[0] == "XCM":
                return " ".join(["XLK", "0", "vlkg", "0", "0"] + t[5:]) + "\n"
    raise spice.RunError(f"no XCM in {STAGE}")


def stage_lets(netlist):
    """Saves and lets for the stage's channel groups and its flying capacitors."""
    lines = subckt(netlist, "ds_power_stage")
    devs = mos_lines(lines)
    path = "xdut.xpwr"
    saves, lets = [], []
    used = set()
    for name, a, b in GROUPS:
        terms = []
        for dev in devs:
            e = channel(path, dev, a, b)
            if e:
                terms.append(e)
                saves.append(f"@n.{path}.{dev[0]}.n{dev[4]}[ids]")
                used.add(dev[0])
        if not terms:
            raise spice.RunError(f"no device between {a} and {b} in the extracted stage")
        va, vb = node(path, a), node(path, b)
        for v in (va, vb):
            if v.startswith(f"v({path}."):
                saves.append(v)
        # the sign of V(a) - V(b); 0.1 uV is far below any switch's drop while it conducts
        lets.append(f"let i_{name} = ({' + '.join(terms)})*({va} - {vb})/"
                    f"(abs({va} - {vb}) + 1e-7)")
    # every channel that touches a plate is in a group, so a plate's balance is capacitance
    for dev in devs:
        if dev[0] not in used and {dev[1], dev[3]} & set(PLATES):
            raise spice.RunError(f"{dev[0]} ({dev[1]}, {dev[3]}) touches a plate and is in no group")
    for cf, top, bottom in (("cf1", "t1", "b1"), ("cf2", "t2", "b2")):
        terms = []
        for line in lines:
            t = line.split()
            if len(t) > 3 and t[3] == "cap_cmim" and {t[1].lower(), t[2].lower()} == {top, bottom}:
                vec = f"@r.{path}.{t[0].lower()}.r1[i]"
                saves.append(vec)
                terms.append(vec if t[1].lower() == top else f"(-{vec})")
        if len(terms) != 4:
            raise spice.RunError(f"{cf}: {len(terms)} cap_cmim units between {top} and {bottom}")
        lets.append(f"let i_{cf} = " + " + ".join(terms))
    return saves, lets


def driver_lets(netlist):
    """Saves and lets for the drivers' shoot-through: net by net, the lesser of the pull-up's
    current from VIN and the pull-down's current away from the net, where both flow."""
    devs = mos_lines(subckt(netlist, "ds_drivers"))
    path = "xdut.xdrv"
    nets = sorted({n for d in devs for n in (d[1], d[3])} - {"vin", "vss"})
    saves = [f"@n.{path}.{d[0]}.n{d[4]}[ids]" for d in devs if d[1] != d[3]]
    lets, count = ["let i_sc = 0*time"], 0
    # a pull-up carries current from VIN to its net and a pull-down from its net down, so the
    # magnitudes serve
    for net in nets:
        up = [e for d in devs if d[4].endswith("pmos") for e in [channel(path, d, "vin", net)] if e]
        down = []
        for d in devs:
            if d[4].endswith("nmos") and net in (d[1], d[3]) and d[1] != d[3]:
                other = d[3] if d[1] == net else d[1]
                if other != "vin":
                    down.append(channel(path, d, net, other))
        if not up or not down:
            continue
        count += 1
        lets.append("let su = " + " + ".join(up))
        lets.append("let sd = " + " + ".join(down))
        lets.append("let sm = (su + sd - abs(su - sd))/2")
        lets.append("let i_sc = i_sc + (sm + abs(sm))/2")
    if count < 20:
        raise spice.RunError(f"only {count} driven nets found in the extracted drivers")
    return saves, lets


def meters():
    out = []
    for blk in METERED:
        n = blk[1:].lower()
        out += [f"BE_{n} 0 e_{n} i={{v(vin)*i(v.xdut.v_{n})}}", f"CE_{n} e_{n} 0 1p"]
    out += ["BE_divo 0 e_divo i={v(vout)*i(v.xdut.v_divo)}", "CE_divo e_divo 0 1p"]
    for g in LINES:
        n = g.lower()
        out += [f"BE_{n} 0 e_{n} i={{v(vin)*max(i(v.xdut.v_{n}), 0)}}", f"CE_{n} e_{n} 0 1p"]
    names = [b[1:].lower() for b in METERED] + ["divo"] + [g.lower() for g in LINES]
    out.append(".ic " + " ".join(f"v(e_{n})=0" for n in names))
    return "\n".join(out) + "\n", names


def write_parts(folder, netlist):
    with open(TOP) as f:
        top = split_top(f.read())
    s_saves, s_lets = stage_lets(netlist)
    d_saves, d_lets = driver_lets(netlist)
    meter_text, names = meters()
    probes = (["save v(xdut.phi2) v(xdut.g9t) i(v.xload.vsnk) i(v.xload.vchn) i(vlkm) v(vref) i(vrefs)"]
              + [f"save v(e_{n})" for n in names]
              + [f"save {v}" for v in s_saves + d_saves])
    cols = ["vi", "phi2", "g9t", "il", "ilk", "ieref"] + [f"e_{n}" for n in names] + \
        [f"i_{g[0]}" for g in GROUPS] + ["i_cf1", "i_cf2", "i_sc"]
    lets = (["let vi = v(vin)", "let phi2 = v(xdut.phi2)", "let g9t = v(xdut.g9t)",
             "let il = i(v.xload.vsnk) + i(v.xload.vchn)", "let ilk = i(vlkm)",
             "let ieref = -v(vref)*i(vrefs)"]
            + [f"let e_{n} = v(e_{n})" for n in names] + s_lets + d_lets)
    files = {
        "ds_top_split.spice": top,
        "split_meters.inc": meter_text,
        "split_cout.inc": cout_copy(),
        "split_probes.inc": ".control\n" + "\n".join(probes) + "\n.endc\n",
        "split_lets.inc": ".control\n" + "\n".join(lets) + "\nwrdata split.dat "
                          + " ".join(cols) + "\n.endc\n",
    }
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)


def integ(t, v, t0, t1, mask=None):
    """Trapezoid of v over [t0, t1], with v set to zero where mask is false."""
    if mask is not None:
        v = np.where(mask, v, 0.0)
    return dsmeas.integral(t, v, t0, t1)


def split(wave, data, vset):
    t = data["time"]
    tw = wave["time"]
    if len(t) != len(tw) or np.max(np.abs(t - tw)) > 1e-15:
        raise dsmeas.MeasureError("wave.dat and split.dat are not on the same time points")
    thr = 0.5 * float(np.median(wave["vi"]))
    _, a, b, pumps = dsmeas.efficiency(tw, wave["ein"], wave["eout"], wave["phi1"], thr,
                                       0.3e-6, 10.3e-6, wave["vo"])
    span = b - a
    uw = 1e-12 / span * 1e6                      # pJ over the window -> uW

    def e(name):                                 # meter name -> uW
        return dsmeas.energy(t, data[f"e_{name}"], a, b) * uw

    def q(name, mask=None):                      # charge in C over the window
        return integ(t, data[name], a, b, mask)

    ph1 = data["phi2"] < thr
    ph2 = ~ph1
    vin = data["vi"]
    p = {}
    p_in = dsmeas.energy(t, wave["ein"], a, b) * uw
    p_out = dsmeas.energy(t, wave["eout"], a, b) * uw

    # the stage's channel charges; k: the input voltage at which S1's charge is drawn
    s = {g[0]: q(f"i_{g[0]}") for g in GROUPS}
    q1 = {g[0]: q(f"i_{g[0]}", ph1) for g in GROUPS}
    q2 = {n: s[n] - q1[n] for n in s}
    e_s1 = integ(t, vin * data["i_s1"], a, b)
    k = e_s1 / s["s1"]
    q_out = s["s3"] + s["s4"] + s["s5"] + s["s6"]
    deficit = 3 * s["s1"] - q_out

    # plate balances: what no switch or flying capacitor carries
    bal = {
        "t1": data["i_s1"] - data["i_cf1"] - data["i_s5"],
        "b1": data["i_cf1"] - data["i_s9"] - data["i_s7"] - data["i_s3"],
        "t2": data["i_s9"] + data["i_s2"] - data["i_cf2"] - data["i_s6"] - data["i_mn4"],
        "b2": data["i_cf2"] - data["i_s4"] - data["i_s8"],
    }
    pp = {(n, 1): integ(t, v, a, b, ph1) for n, v in bal.items()}
    pp.update({(n, 2): integ(t, v, a, b, ph2) for n, v in bal.items()})
    top = 3 * pp["t1", 1] + pp["t1", 2] + 2 * pp["t2", 1] + pp["t2", 2]
    bottom = 2 * pp["b1", 1] + pp["b2", 1]
    boot_t2 = 2 * q1["mn4"] + q2["mn4"]
    switches = (2 * q2["s1"] - 2 * q1["s2"] - q2["s2"] + 2 * q1["s5"] + 2 * q1["s7"]
                + q1["s3"] - q2["s3"] + q1["s6"] + q1["s8"] - q2["s9"] - q2["s4"])
    cf_drift = deficit - (top + bottom + boot_t2 + switches)

    # the ideal input for the charge delivered, shared by the charges at VOUT
    q_load = q("il")
    q_lk = q("ilk")
    q_div = dsmeas.energy(t, data["e_divo"], a, b) * 1e-12 / float(
        dsmeas.window_mean(t, wave["vo"], a, b))
    q_other = q_out - q_load - q_lk - q_div

    p["load, output power"] = p_out
    p["stage, charge sharing at gain 1/3 (intrinsic)"] = k * q_load / 3 * 1e6 / span - p_out
    p["stage, top-plate parasitics (T1, T2)"] = k * top / 3 * 1e6 / span
    p["stage, bottom-plate parasitics (B1, B2)"] = k * bottom / 3 * 1e6 / span
    p["stage, switch leakage and overlap"] = k * switches / 3 * 1e6 / span
    p["stage, S2's charge into T2"] = integ(t, vin * data["i_s2"], a, b) * 1e6 / span
    p["COUT's gate leakage"] = k * q_lk / 3 * 1e6 / span
    p["divider string at VOUT"] = k * q_div / 3 * 1e6 / span
    p["S9's bootstrap, CB's recharge and inverter"] = (
        integ(t, vin * (data["i_mp1"] + data["i_ibp"]), a, b) * 1e6 / span)
    p["S9's bootstrap, charge from T2"] = k * boot_t2 / 3 * 1e6 / span
    p["S9's bootstrap, G9T line"] = e("g9t")
    lines = sum(e(g.lower()) for g in LINES if g != "G9T")
    p["switch gate charge (gate lines)"] = lines
    sc = integ(t, vin * data["i_sc"], a, b) * 1e6 / span
    p["drivers, shoot-through"] = sc
    p["drivers, own nodes and decode"] = e("drv") - lines - e("g9t") - sc
    p["non-overlap generator"] = e("nov")
    p["divider, VIN (tap decode)"] = e("div")
    p["comparator"] = e("cmp")
    p["controller"] = e("ctrl")
    stage_pin = p_in - sum(e(n) for n in ("ctrl", "nov", "drv", "div", "cmp"))
    stage_known = e_s1 + integ(t, vin * (data["i_s2"] + data["i_mp1"] + data["i_ibp"]),
                               a, b)
    p["left: stage VIN pin less its channels (well and plate capacitance to VIN)"] = (
        stage_pin - stage_known * 1e6 / span)
    p["left: CF charge drift in the plate split"] = k * cf_drift / 3 * 1e6 / span
    p["left: VOUT charge not in load, divider, leakage"] = k * q_other / 3 * 1e6 / span
    # the bootstrap's charges a pump around G9T's edges: 1 ns before to 2 ns after its rise,
    # 1 ns before to 3 ns after its fall, the phase between and the rest
    rise = dsmeas.rising_edges(t, data["g9t"], thr)
    fall = dsmeas.falling_edges(t, data["g9t"], thr)
    near = {"rise": np.zeros(len(t), bool), "fall": np.zeros(len(t), bool)}
    for r in rise:
        near["rise"] |= (t > r - 1e-9) & (t < r + 2e-9)
    for f in fall:
        near["fall"] |= (t > f - 1e-9) & (t < f + 3e-9)
    high = (data["g9t"] > thr) & ~near["rise"] & ~near["fall"]
    masks = {"G9T rise": near["rise"], "phase 1": high, "G9T fall": near["fall"],
             "rest": ~(near["rise"] | near["fall"] | high)}
    boot = {(n, w): q(f"i_{n}", m) / pumps for n in BOOT for w, m in masks.items()}
    return {"p": p, "p_in": p_in, "boot": boot, "boot_windows": list(masks), "p_out": p_out, "window": (a, b), "pumps": pumps,
            "q_out": q_out, "s1": s["s1"], "deficit": deficit, "pp": pp, "q_load": q_load,
            "q_lk": q_lk, "q_div": q_div, "k": k, "eref": q("ieref") * 1e6 / span}


def main():
    vset = float(os.environ.get("SIGNOFF_VSET", "0.3"))
    iload = float(os.environ.get("SIGNOFF_ILOAD", "1e-5"))
    if vset > 0.4:
        raise spice.RunError("the split is written for gain 1/3 (vset 0.3)")
    with open(spice.env("SIGNOFF_NETLIST")) as f:
        netlist = f.read()
    folder = os.path.join(spice.env("SIGNOFF_DIR"), "runs", "third_split")
    os.makedirs(folder, exist_ok=True)
    write_parts(folder, netlist)
    # KLU with the meters in the drivers' and the blocks' supplies crawled (0.1 us in over
    # 12 minutes of CPU against 15 s with the default solver), as with sources in the stage's
    # supply pins (docs/failures.md)
    spice.run("third_split", DECK, {"vset": vset, "iload": iload}, [], drop=("klu",))
    wave = dsmeas.load_wrdata(os.path.join(folder, "wave.dat"))
    data = dsmeas.load_wrdata(os.path.join(folder, "split.dat"))
    r = split(wave, data, vset)
    a, b = r["window"]
    print(f"window {a*1e6:.4f}-{b*1e6:.4f} us, {r['pumps']} pumps; input {r['p_in']:.4f} uW")
    print(f"{'part':72} {'uW':>8} {'share':>7}")
    for name, v in r["p"].items():
        print(f"{name:72} {v:8.4f} {100*v/r['p_in']:6.2f}%")
    total = sum(r["p"].values())
    left = sum(v for n, v in r["p"].items() if n.startswith("left"))
    print(f"{'sum of the parts':72} {total:8.4f} {100*total/r['p_in']:6.2f}%")
    print(f"S1's charge {r['s1']*1e12:.3f} pC, delivered {r['q_out']*1e12:.3f} pC, deficit "
          f"{r['deficit']*1e12:.3f} pC, load {r['q_load']*1e12:.3f} pC, divider "
          f"{r['q_div']*1e12:.4f} pC, COUT leakage {r['q_lk']*1e12:.4f} pC, k {r['k']:.4f} V")
    print("plate balances, pC (phase 1, phase 2): " + ", ".join(
        f"{n} {r['pp'][n, 1]*1e12:.4f} {r['pp'][n, 2]*1e12:.4f}" for n in PLATES))
    print(f"reference source (not in the input) {r['eref']:.5f} uW")
    print("bootstrap, fC a pump (" + ", ".join(r["boot_windows"]) + "): " + "; ".join(
        f"{n} " + " ".join(f"{r['boot'][n, w]*1e15:.1f}" for w in r["boot_windows"])
        for n in BOOT))
    print(f"eff_pct = {100*r['p_out']/r['p_in']:.6g}")
    print(f"pin_uw = {r['p_in']:.6g}")
    print(f"left_uw = {left:.6g}")
    print(f"sum_err_uw = {total - r['p_in']:.6g}")
    for key, name in (("intrinsic_uw", "stage, charge sharing at gain 1/3 (intrinsic)"),
                      ("bottom_plate_uw", "stage, bottom-plate parasitics (B1, B2)"),
                      ("top_plate_uw", "stage, top-plate parasitics (T1, T2)"),
                      ("gate_charge_uw", "switch gate charge (gate lines)"),
                      ("shoot_through_uw", "drivers, shoot-through"),
                      ("comparator_uw", "comparator"), ("controller_uw", "controller")):
        print(f"{key} = {r['p'][name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.RunError, dsmeas.MeasureError) as e:
        print(f"third_split: {e}", file=sys.stderr)
        sys.exit(1)
