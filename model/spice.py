"""Block runs for the model: ngspice decks on the sign-off's header and netlist.

A command bench gets the corner's header ($SIGNOFF_HEADER: model sections, options, .temp,
.param vdd) and the cells ($SIGNOFF_NETLIST). A run writes its own deck from the two and a
deck body, runs ngspice in a folder of its own under $SIGNOFF_DIR and returns the figures
that the body echoes as "name = number". Mismatch runs load the header's sections with
_mismatch and a seed of their own.
"""
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# statistical sections: every kit library but the diodes has a _mismatch one
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)\s*$", re.I)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class RunError(Exception):
    """A block run failed or did not print a figure it must."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"environment variable {name} is not set")
    return value


def header_text(seed=None):
    """The corner's header; with a seed, its statistical sections and that seed."""
    with open(env("SIGNOFF_HEADER")) as f:
        lines = f.read().splitlines()
    if seed is None:
        return "\n".join(lines) + "\n"
    out, swapped, seeded = [], 0, 0
    for line in lines:
        m = MISMATCH_SECTIONS.match(line)
        if m and not m.group(2).lower().endswith("_mismatch"):
            line = f"{m.group(1)}{m.group(2)}_mismatch"
            swapped += 1
        if re.match(r"^\.options?\s", line, re.I) and "seed=" in line:
            line, n = re.subn(r"seed=\d+", f"seed={seed}", line)
            seeded += n
        out.append(line)
    if swapped == 0:
        raise RunError("the header has no model section with a _mismatch variant")
    if seeded != 1:
        raise RunError(f"the header sets the seed {seeded} times, expected once")
    return "\n".join(out) + "\n"


def body_text(path, params):
    """A deck body: its title line dropped, $ROOT filled in, and every .param line that sets
    one of params replaced by the run's value (a line that sets one name to an expression in
    braces goes whole)."""
    with open(path) as f:
        lines = f.read().splitlines()
    out = []
    for line in lines[1:]:
        line = line.replace("$ROOT", ROOT)
        m = re.match(r"^\.param\s+(.*)$", line, re.I)
        one = m and re.fullmatch(r"(\w+)=\{[^{}]*\}", m.group(1).strip())
        if one and one.group(1).lower() in params:
            line = "*"
        elif m and any(re.search(rf"\b{p}\s*=", m.group(1), re.I) for p in params):
            items = m.group(1).split()
            if not all(re.fullmatch(r"\w+=[^{}\s]+", a) for a in items):
                raise RunError(f"{path}: a .param line that sets {sorted(params)} must hold "
                               f"plain name=value items: {line}")
            kept = [a for a in items if a.split("=")[0].lower() not in params]
            line = ".param " + " ".join(kept) if kept else "*"
        out.append(line)
    return "\n".join(out) + "\n"


def run(name, deck, params, expect, seed=None):
    """Run one deck and return its figures (a dict); raise RunError on any failure."""
    folder = os.path.join(env("SIGNOFF_DIR"), "runs", name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as f:
        f.write(header_text(seed))
    lines = [f"* {name}", ".include header.spice", f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".param {k}={v}" for k, v in params.items()]
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write("\n".join(lines) + "\n" + body_text(deck, {k.lower() for k in params}))
    log = os.path.join(folder, "run.log")
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=f,
                              stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if proc.returncode != 0:
        raise RunError(f"{name}: ngspice exit {proc.returncode}; see {log}")
    for bad in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if bad in text:
            raise RunError(f"{name}: '{bad}' in {log}")
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                raise RunError(f"{name}: not a number: {line.strip()}")
    missing = [k for k in expect if k not in figures]
    if missing:
        raise RunError(f"{name}: no figure {', '.join(missing)} in {log}")
    for k in expect:
        if not math.isfinite(figures[k]):
            raise RunError(f"{name}: {k} = {figures[k]}")
    return figures
