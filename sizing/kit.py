"""Run the IHP SG13G2 models in ngspice directly (no signoff) for the sizing tables.

Each table script builds one deck per corner, runs `ngspice -b` in build/tables/run/ with the
kit's .spiceinit beside it (it loads the PSP OSDI and sets the model search path), and reads
the `wrdata` output back.
"""
import os
import pathlib
import shutil
import subprocess

import numpy as np

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
RUN = OUT / "run"

# The three sign-off corners: MOS section, temperature (C), supply (V).
CORNERS = {
    "tt": (27.0, 1.20),
    "ss": (0.0, 1.08),
    "ff": (85.0, 1.32),
}


def mos(name, d, g, s, b, kind, w, l=0.13):
    """One sg13_lv device with explicit junction areas (single finger, 0.34 um diffusion)."""
    a = w * 0.34
    p = 2 * (w + 0.34)
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u ng=1 "
            f"ad={a:.4g}p as={a:.4g}p pd={p:.4g}u ps={p:.4g}u")


def run(name, corner, body, control):
    """Write and run one deck; return the path of the run folder."""
    RUN.mkdir(parents=True, exist_ok=True)
    init = RUN / ".spiceinit"
    if not init.exists():
        shutil.copy(PDK_ROOT / PDK / "libs.tech/ngspice/.spiceinit", init)
    temp, vdd = CORNERS[corner]
    deck = RUN / f"{name}_{corner}.sp"
    deck.write_text(
        f"* sizing table {name}, corner {corner}\n"
        f".lib cornerMOSlv.lib mos_{corner}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        ".options method=gear reltol=1e-4\n"
        f"{body}\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        f"{control}\n.endc\n.end\n")
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT))
    log = RUN / f"{name}_{corner}.log"
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, env=env,
                            stdout=fh, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if rc != 0 or "Error" in text or "error:" in text:
        raise RuntimeError(f"ngspice failed on {deck} (see {log})")
    return RUN


def read(path):
    """wrdata file with a header line -> dict of column arrays."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def write_table(fname, header, rows):
    """Numbered text table: 'line  key=value ...' so a comment can cite file + key."""
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / fname
    with open(path, "w") as fh:
        for h in header:
            fh.write(f"# {h}\n")
        for i, r in enumerate(rows, 1):
            fh.write(f"{i:4d}  {r}\n")
    print(f"wrote {path} ({len(rows)} rows)")
