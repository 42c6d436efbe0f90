"""Parameter tables of the model: one "name = number" a line, '#' comments.

A table that is missing, holds a line that is not "name = number", names a parameter twice or
gives a value that is not finite cannot be read: read() raises TableError.
"""
import math
import os
import re

LINE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)$")


class TableError(Exception):
    """A parameter table cannot be read."""


def read(path):
    if not os.path.isfile(path):
        raise TableError(f"no parameter table: {path}")
    out = {}
    with open(path) as f:
        for n, raw in enumerate(f, start=1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            m = LINE.match(line)
            if not m:
                raise TableError(f"{path}:{n}: not 'name = number': {raw.strip()[:60]}")
            name, text = m.groups()
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{n}: {name} is not a number: {text[:30]}")
            if not math.isfinite(value):
                raise TableError(f"{path}:{n}: {name} = {text}")
            if name in out:
                raise TableError(f"{path}:{n}: {name} given twice")
            out[name] = value
    if not out:
        raise TableError(f"{path}: no parameters")
    return out


def write(path, values, title):
    with open(path, "w") as f:
        f.write(f"# {title}\n")
        for k in sorted(values):
            f.write(f"{k} = {values[k]:.9g}\n")
