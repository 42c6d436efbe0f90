"""gm/ID table for sg13_lv_nmos and sg13_lv_pmos at L = 0.13, 0.5, 1.0 um, three corners.

Saturation bias |VDS| = VDD/2, source and body at the rail, W = 5 um, |VGS| swept 0..VDD.
Columns: corner, device, L (um), |VGS| (V), ID/W (uA/um), gm/ID (1/V).
Output: build/tables/gmid.txt
"""
import numpy as np

import kit

LENGTHS = (0.13, 0.5, 1.0)
W = 5.0


def main():
    rows = []
    for corner, (temp, vdd) in kit.CORNERS.items():
        body = ["Vdd vdd 0 {vdd}", "Vg g 0 0", "Vmid mid 0 {vdd/2}",
                "Egp gp 0 vdd g 1"]
        save = []
        for j, l in enumerate(LENGTHS):
            body.append(f"Vdn{j} mid dn{j} 0")
            body.append(kit.mos(f"N{j}", f"dn{j}", "g", "0", "0", "nmos", W, l))
            body.append(f"Vdp{j} dp{j} mid 0")
            body.append(kit.mos(f"P{j}", f"dp{j}", "gp", "vdd", "vdd", "pmos", W, l))
            save += [f"i(vdn{j})", f"i(vdp{j})"]
        ctl = f"dc Vg 0 {vdd} 0.01\nwrdata gmid_{corner}.txt {' '.join(save)}"
        run = kit.run("gmid", corner, "\n".join(body), ctl)
        d = kit.read(run / f"gmid_{corner}.txt")
        vgs = d["v-sweep"]
        for j, l in enumerate(LENGTHS):
            for dev in ("nmos", "pmos"):
                i = np.abs(d[f"i(vd{dev[0]}{j})"])
                gm = np.gradient(i, vgs)
                for k in range(5, len(vgs), 5):  # 50 mV steps
                    rows.append(f"{corner} {dev} L={l:g} VGS={vgs[k]:.2f} "
                                f"ID/W={i[k] / W * 1e6:.4g} gm/ID={gm[k] / i[k]:.3f}")
    kit.write_table("gmid.txt", [
        "gm/ID of sg13_lv devices; |VDS| = VDD/2, VSB = 0, W = 5 um (ID/W in uA/um, gm/ID in 1/V)",
        "corners: tt 27 C VDD 1.20, ss 0 C VDD 1.08, ff 85 C VDD 1.32; VGS means |VGS|",
    ], rows)


if __name__ == "__main__":
    main()
