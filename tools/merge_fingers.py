#!/usr/bin/env python3
"""Parallel MOS fingers of an extracted netlist as one device each.

    .venv/bin/python tools/merge_fingers.py IN.spice OUT.spice

Within each subcircuit (and at top level), X lines of one MOS model on the same four nets in the
same order, with equal W, L, ng and every other parameter apart from as, ad, ps, pd and m, become
one line: the first finger's name and place, m the sum, as/ad/ps/pd the mean over the fingers
weighted by m. Every other line is copied as it was. A netlist that cannot be read stops the script with the
line's number, and OUT is then left as it was.
"""
import os
import re
import sys
import tempfile
from decimal import Decimal, InvalidOperation

MOS = re.compile(r"(^|_)[np]mos($|_)", re.IGNORECASE)
DIFFUSION = ("as", "ad", "ps", "pd")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
# element letters an extracted netlist holds, with their fewest fields (name, nets, model or
# value); any other line is taken for a garbled one
ELEMENTS = {"c": 4, "r": 4, "l": 4, "d": 4, "q": 5, "m": 6, "x": 3}
DOT_COMMANDS = {".subckt", ".ends", ".param", ".include", ".inc", ".lib", ".endl", ".end",
                ".global", ".option", ".options", ".model", ".temp", ".title"}


class NetlistError(Exception):
    """A line of the netlist cannot be read."""


def value(text):
    m = NUMBER.match(text)
    if not m:
        raise ValueError(text)
    exponent = SCALE[m.group(2).lower()] if m.group(2) else 0
    # decimal first, so 70u and 70e-6 give the same float
    return float(Decimal(m.group(1)).scaleb(exponent))


def number_text(x):
    return str(int(x)) if x == int(x) and abs(x) < 1e15 else repr(x)


class Record:
    """One logical line: its first physical line and its continuations."""

    def __init__(self, number, text):
        self.number = number
        self.raw = [text]
        self.text = text
        self.scope = None
        self.device = None


def strip_comment(text):
    for mark in (" $", "\t$", ";"):
        at = text.find(mark)
        if at >= 0:
            text = text[:at]
    return text.strip()


def read_records(lines):
    records, last = [], None
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\r\n")
        bare = line.strip()
        if bare.startswith("+"):
            if last is None:
                raise NetlistError(f"{number}: continuation line with no line before it")
            # comment and blank lines between a line and its continuation go with it
            at = records.index(last)
            for between in records[at + 1:]:
                last.raw.extend(between.raw)
            del records[at + 1:]
            last.raw.append(line)
            last.text += " " + bare[1:]
            continue
        record = Record(number, line)
        records.append(record)
        if bare and not bare.startswith("*"):
            last = record
    return records


def parse_device(record, tokens):
    name = tokens[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    params = [t.split("=", 1) for t in tokens[1:] if "=" in t]
    if len(positional) < 5:
        raise NetlistError(f"{record.number}: {name} has {len(positional) - 1} nets, a MOS "
                           "device needs four (d g s b) and its model")
    if len(positional) > 5:
        raise NetlistError(f"{record.number}: {name} has {len(positional) - 1} nets, a MOS "
                           "device has four (d g s b)")
    values = {}
    for key, text in params:
        key = key.lower()
        if not key or key in values:
            raise NetlistError(f"{record.number}: {name}: parameter '{key}' empty or repeated")
        try:
            values[key] = value(text)
        except (ValueError, InvalidOperation):
            raise NetlistError(f"{record.number}: {name}: {key}={text} is not a number")
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{record.number}: {name} has no {key}")
    values.setdefault("ng", 1.0)
    if values.get("m", 1.0) <= 0:
        raise NetlistError(f"{record.number}: {name}: m must be above 0")
    shape = tuple(sorted((k, v) for k, v in values.items() if k not in DIFFUSION + ("m",)))
    return {"name": name, "nets": tuple(positional[:4]), "model": positional[4],
            "params": params, "values": values,
            "key": (record.scope, positional[4], tuple(positional[:4]), shape)}


def classify(records):
    """Checks every line's kind and marks the MOS devices with the scope they belong to."""
    own = {strip_comment(r.text).split()[1].lower() for r in records
           if re.match(r"\s*\.subckt\s+\S", r.text, re.IGNORECASE)}
    stack, scopes = [], 0
    for record in records:
        text = strip_comment(record.text)
        if not text or text.startswith("*"):
            continue
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        head = tokens[0].lower()
        if head.startswith("."):
            if head not in DOT_COMMANDS:
                raise NetlistError(f"{record.number}: unknown command {tokens[0]}")
            if head == ".subckt":
                if len(tokens) < 2:
                    raise NetlistError(f"{record.number}: .subckt without a name")
                scopes += 1
                stack.append((tokens[1], scopes, record.number))
            elif head == ".ends":
                if not stack:
                    raise NetlistError(f"{record.number}: .ends without .subckt")
                name, _, _ = stack.pop()
                if len(tokens) > 1 and tokens[1].lower() != name.lower():
                    raise NetlistError(f"{record.number}: .ends {tokens[1]} closes "
                                       f".subckt {name}")
            continue
        if head[0] not in ELEMENTS:
            raise NetlistError(f"{record.number}: not a comment, command or element line: "
                               f"{record.text.strip()[:60]}")
        if len(tokens) < ELEMENTS[head[0]]:
            raise NetlistError(f"{record.number}: {tokens[0]} has too few fields")
        record.scope = stack[-1][1] if stack else 0
        positional = [t for t in tokens[1:] if "=" not in t]
        model = positional[-1].lower() if positional else ""
        if head[0] == "x" and MOS.search(model) and model not in own:
            record.device = parse_device(record, tokens)
    if stack:
        name, _, number = stack[-1]
        raise NetlistError(f"{number}: .subckt {name} has no .ends (netlist cut short?)")


def merged_line(group):
    """One device for a group of parallel fingers.

    m is the sum of the fingers' m, and as, ad, ps and pd are their mean weighted by m (the plain
    mean when every m is 1). The kit's junction model is linear in areas and perimeters and the
    device scales with m, so sum(m) devices of the mean hold exactly the fingers' diffusion, and
    with it their junction charge and current. A finger without one of them counts as 0 there,
    the kit's default. Note that the kit's MOS subcircuits replace as=0 (and with it ad, ps, pd)
    by defaults from w and ng: a group that mixes as=0 with a lumped as, as Magic writes inner
    fingers, simulates once merged with the extracted figures alone, without those defaults.
    """
    first = group[0]
    weights = [d["values"].get("m", 1.0) for d in group]
    total_m = sum(weights)
    means = {}
    for key in DIFFUSION:
        if any(key in d["values"] for d in group):
            means[key] = sum(w * d["values"].get(key, 0.0)
                             for w, d in zip(weights, group)) / total_m
    params, seen = [], set()
    for key, text in first["params"]:
        low = key.lower()
        seen.add(low)
        if low in means:
            text = repr(means[low])
        elif low == "m":
            text = number_text(total_m)
        params.append(f"{key}={text}")
    for key in DIFFUSION:
        if key in means and key not in seen:
            params.append(f"{key}={means[key]!r}")
    if "m" not in seen:
        params.append(f"m={number_text(total_m)}")
    return " ".join([first["name"], *first["nets"], first["model"], *params])


def merge(lines):
    records = read_records(lines)
    classify(records)
    groups = {}
    for record in records:
        if record.device:
            groups.setdefault(record.device["key"], []).append(record)
    out, devices_out, merged = [], 0, 0
    for record in records:
        group = groups[record.device["key"]] if record.device else [record]
        if len(group) == 1:
            out.extend(record.raw)
            devices_out += bool(record.device)
            continue
        if group[0] is record:
            out.append(merged_line([r.device for r in group]))
            devices_out += 1
            merged += 1
        out.extend(r for r in record.raw[1:] if not r.strip().startswith("+"))
    devices_in = sum(len(g) for g in groups.values())
    return out, (devices_in, devices_out, merged)


def write(target, lines):
    """Writes OUT whole or not at all."""
    handle, temporary = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(target)),
                                         prefix=".merge_fingers.")
    try:
        with os.fdopen(handle, "w") as f:
            f.write("\n".join(lines) + "\n")
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as f:
            out, (devices_in, devices_out, merged) = merge(f.readlines())
    except NetlistError as e:
        print(f"merge_fingers: {source}:{e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    try:
        write(target, out)
    except OSError as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {devices_in} devices in, {devices_out} out, {merged} groups merged",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
