"""On-resistance per um of width of sg13_lv switches, L = 0.13 um, VDS = 20 mV.

NMOS: VGS 0.45..1.32 V with VSB 0, 0.15, 0.30, 0.45, 0.60 V (body at VSS, source at VSB).
PMOS: VSG 0.45..1.32 V with the body at the source, and with the body at the corner's VIN
(the S3p/S4p/S5p case: gate at 0, source at VOUT = VSG, n-well at VIN; rows only up to VIN).
R*W in ohm*um: a switch of width W has R_on = (R*W)/W.
Output: build/tables/ron_nmos.txt, build/tables/ron_pmos.txt
"""
import numpy as np

import kit

W = 10.0
VDS = 0.02
VSB = (0.0, 0.15, 0.30, 0.45, 0.60)


def main():
    rn, rp = [], []
    for corner, (temp, vdd) in kit.CORNERS.items():
        body = "\n".join([
            # NMOS: source at VSB, drain 20 mV above, gate VGS above the source
            "Vsn sn 0 0", f"Vdn dn sn {VDS}", "Vgn gn sn 0.45",
            kit.mos("N", "dn", "gn", "sn", "0", "nmos", W),
            # PMOS, body at source: source at 1.32, drain 20 mV below, gate VSG below
            "Vsp sp 0 1.32", f"Vdp sp dp {VDS}", "Vgp sp gp 0.45",
            kit.mos("P", "dp", "gp", "sp", "sp", "pmos", W),
            # PMOS, body at VIN: gate at 0, source at VSG, drain 20 mV below
            "Vsq sq 0 0.45", f"Vdq sq dq {VDS}", f"Vbq bq 0 {vdd}",
            kit.mos("Q", "dq", "0", "sq", "bq", "pmos", W),
        ])
        ctl = "\n".join([
            f"dc Vgn 0.45 1.3201 0.03 Vsn 0 0.6001 0.15",
            f"wrdata ronn_{corner}.txt i(vdn)",
            f"dc Vgp 0.45 1.3201 0.03",
            f"wrdata ronp_{corner}.txt i(vdp)",
            f"dc Vsq 0.45 {vdd + 1e-4} 0.03",
            f"wrdata ronq_{corner}.txt i(vdq)",
        ])
        run = kit.run("ron", corner, body, ctl)
        d = kit.read(run / f"ronn_{corner}.txt")
        vgs, i = d["v-sweep"], np.abs(d["i(vdn)"])
        n = int(round((1.32 - 0.45) / 0.03)) + 1
        for k, vsb in enumerate(VSB):
            for m in range(n):
                j = k * n + m
                rn.append(f"{corner} VGS={vgs[j]:.2f} VSB={vsb:.2f} RW={VDS / i[j] * W:.0f}")
        d = kit.read(run / f"ronp_{corner}.txt")
        for v, i in zip(d["v-sweep"], np.abs(d["i(vdp)"])):
            rp.append(f"{corner} VSG={v:.2f} body=source RW={VDS / i * W:.0f}")
        d = kit.read(run / f"ronq_{corner}.txt")
        for v, i in zip(d["v-sweep"], np.abs(d["i(vdq)"])):
            rp.append(f"{corner} VSG={v:.2f} body=VIN({vdd:.2f}) RW={VDS / i * W:.0f}")
    hdr = ["R_on * W (ohm*um) of sg13_lv at L = 0.13 um, VDS = 20 mV, W = 10 um",
           "corners: tt 27 C VIN 1.20, ss 0 C VIN 1.08, ff 85 C VIN 1.32"]
    kit.write_table("ron_nmos.txt", hdr + ["NMOS: body at VSS, source at VSB"], rn)
    kit.write_table("ron_pmos.txt", hdr + ["PMOS: body at source, or gate at 0 / source at VSG / n-well at VIN"], rp)


if __name__ == "__main__":
    main()
