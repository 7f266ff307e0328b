#!/usr/bin/env python3
"""merge_extracted: merge exact parallel MOS devices of a flat extracted netlist.

Magic's flat extraction of a unit array holds every unit as a device of its
own (the drawn gm3 core: 1,290 MOS). Devices that are exact parallels - the
same model, the same drain, gate, source and bulk nets in that order, and the
same value of every parameter other than m and the four area and perimeter
parameters - are one device electrically, and are written as one instance:

    m      = sum of m_i                          (m_i = 1 where not given)
    P      = sum of m_i P_i / sum of m_i          for P in ad, as, pd, ps

so m x P, the total junction area or perimeter that the kit's model sees, is
kept; P is the per-device mean. A device whose P is zero (the kit then
computes its own area from W) merges only with devices whose same P is zero
too. A device with drain and source exchanged is not an exact parallel here
and is kept apart (electrically harmless: it stays a second instance).

Every other line - capacitors, resistors, other subcircuit instances,
comments, the .subckt header with its port order, .ends - is written as it
was, in its place; a merged instance takes the place and the name of its
group's first device. Merging is done within each .subckt.

With --max-units N, a set of exact parallels is written as groups of at
most N units an instance, as equal as possible, in the order read: 64
parallel units with N = 8 become 8 instances of m = 8, 20 become 7, 7 and 6,
3 become one of m = 3. Each group takes the name of its first device; the
groups are written one after another in place of the set's first device.
A device is never split: one whose m is over N is a group alone.

What merging changes: in the kit's mismatch models each instance is one
mismatch draw, and the width and length draws are not scaled by m, so a
merged instance carries the whole group's width error as one draw (as the
schematic's m = units does); the unmerged netlist draws each device alone.
Groups of at most N units keep k = ceil(units / N) draws a set: the set's
relative width error is about the unit's over sqrt(k) rather than over
sqrt(units) unmerged, or the unit's whole when merged into one instance.

Usage: merge_extracted.py IN.spice OUT.spice [--max-units N] [--mos MODEL ...]
A missing or unreadable file, a netlist with no .subckt, or a MOS line that
cannot be read (not four nets, a parameter that is not NAME=number, no w or
l) fails with a message and exit status 1; nothing is written then.
"""
import argparse
import math
import os
import re
import sys
from collections import OrderedDict

# IHP SG13G2's MOS subcircuits (drain gate source bulk)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREA_PARAMS = ("ad", "as", "pd", "ps")

_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[afpnumkgt])?$",
                  re.IGNORECASE)
_SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
          "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}


class NetlistError(ValueError):
    """A netlist that cannot be merged as read."""


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix (0.102p ->
    1.02e-13, 10u -> 1e-05, 1meg -> 1e6). Stricter than ngspice, which
    ignores letters after the number: here a word such as 0.1xp is garbled
    and raises NetlistError, as does anything else that is not a number."""
    m = _NUM.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    suffix = m.group(2).lower() if m.group(2) else None
    return float(m.group(1)) * _SCALE[suffix]


def _logical_lines(lines):
    """Join '+' continuation lines: yields (first index, last index, text)."""
    out = []
    for i, line in enumerate(lines):
        if line.startswith("+") and out and not out[-1][2].lstrip().startswith("*"):
            first, _, text = out[-1]
            out[-1] = (first, i, text + " " + line[1:].strip())
        else:
            out.append((i, i, line.rstrip("\n")))
    return out


def parse_mos(text, mos_models):
    """Read one instance line. Returns None if it is not a MOS of
    mos_models, else dict(name, nets (d, g, s, b), model, params: ordered
    name -> text). A MOS line that is not 'X d g s b MODEL name=value ...'
    raises NetlistError."""
    body = re.split(r"\s[;$]", text, maxsplit=1)[0]
    words = body.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    named = [w for w in words[1:] if "=" in w]
    bare = [w for w in words[1:] if "=" not in w]
    hits = [w for w in bare if w.lower() in mos_models]
    if not hits:
        return None
    n_bare = len(bare)
    # bare words first (nets, then the model), then name=value only
    if any("=" in w for w in words[1:n_bare + 1]) or bare[-1].lower() not in mos_models:
        raise NetlistError(f"MOS line not read as 'X d g s b MODEL name=value ...': {text!r}")
    if n_bare != 5:
        raise NetlistError(f"MOS line with {n_bare - 1} nets, want 4 (d g s b): {text!r}")
    params = OrderedDict()
    for w in named:
        key, _, val = w.partition("=")
        key = key.lower()
        if not key or not val:
            raise NetlistError(f"parameter {w!r} is not name=value: {text!r}")
        if key in params:
            raise NetlistError(f"parameter {key} given twice: {text!r}")
        spice_number(val)  # every MOS parameter must be a number
        params[key] = val
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS line with no {key}=: {text!r}")
    return {"name": words[0], "nets": tuple(bare[:4]), "model": bare[4],
            "params": params}


def _key(dev):
    """Devices with equal keys are exact parallels."""
    fixed = tuple(sorted((k, spice_number(v)) for k, v in dev["params"].items()
                         if k not in AREA_PARAMS and k != "m"))
    zero = tuple(spice_number(dev["params"].get(k, "0")) == 0 for k in AREA_PARAMS)
    return (dev["model"].lower(), dev["nets"], fixed, zero)


def _fmt(x):
    return f"{x:.9g}"


def merged_line(group):
    """One instance line for a group of exact parallel devices."""
    first = group[0]
    ms = [spice_number(d["params"].get("m", "1")) for d in group]
    total = sum(ms)
    params = OrderedDict(first["params"])
    for k in AREA_PARAMS:
        if k not in params and not any(k in d["params"] for d in group):
            continue
        vals = [spice_number(d["params"].get(k, "0")) for d in group]
        texts = {d["params"].get(k) for d in group}
        if len(texts) == 1 and len(set(ms)) == 1:
            continue  # all equal: keep the text as written
        params[k] = _fmt(sum(m * v for m, v in zip(ms, vals)) / total)
    params["m"] = _fmt(total) if total != int(total) else str(int(total))
    words = [first["name"], *first["nets"], first["model"]]
    words += [f"{k}={v}" for k, v in params.items()]
    return " ".join(words)


def _units(dev):
    return spice_number(dev["params"].get("m", "1"))


def split_groups(devices, max_units):
    """Split a list of exact parallel devices, in order, into groups of at
    most max_units units (sum of m) each, as equal as possible: each group
    takes devices while it holds under ceil(remaining units / remaining
    groups), with remaining groups = ceil(remaining units / max_units).
    A device whose m is over max_units is a group alone. max_units None:
    one group."""
    if max_units is None:
        return [list(devices)]
    groups = []
    i = 0
    while i < len(devices):
        remaining = sum(_units(d) for d in devices[i:])
        n_left = math.ceil(remaining / max_units - 1e-9)
        cap = math.ceil(remaining / n_left - 1e-9)
        group = [devices[i]]
        total = _units(devices[i])
        i += 1
        while i < len(devices) and total + _units(devices[i]) <= cap + 1e-9:
            total += _units(devices[i])
            group.append(devices[i])
            i += 1
        groups.append(group)
    return groups


def merge(lines, mos_models=MOS_MODELS, max_units=None):
    """Merge exact parallel MOS devices in netlist lines (without newlines),
    into groups of at most max_units units an instance if given.
    Returns (out lines, devices read, instances written)."""
    if max_units is not None and (max_units != int(max_units) or max_units < 1):
        raise NetlistError(f"max_units must be a whole number of at least 1, not {max_units!r}")
    mos_models = {m.lower() for m in mos_models}
    logical = _logical_lines(lines)
    if not any(t.lower().startswith(".subckt") for _, _, t in logical):
        raise NetlistError("no .subckt in the netlist")
    out = []           # items: str, or a list (a group, filled as read)
    groups = {}
    n_dev = 0
    depth = 0
    scope = 0
    for first, last, text in logical:
        low = text.strip().lower()
        if low.startswith(".subckt"):
            depth += 1
            scope += 1
            if depth > 1:
                raise NetlistError("nested .subckt: not a flat netlist")
        elif low.startswith(".ends"):
            depth -= 1
            if depth < 0:
                raise NetlistError(".ends with no .subckt")
        dev = parse_mos(text, mos_models) if not low.startswith((".", "*")) else None
        if dev is None:
            out.extend(lines[first:last + 1])  # as written, continuation lines too
            continue
        n_dev += 1
        key = (scope,) + _key(dev)
        if key in groups:
            groups[key].append(dev)
        else:
            groups[key] = [dev]
            out.append(groups[key])
    if depth != 0:
        raise NetlistError(".subckt with no .ends")
    result = []
    n_inst = 0
    for item in out:
        if isinstance(item, list):
            for group in split_groups(item, max_units):
                result.append(merged_line(group))
                n_inst += 1
        else:
            result.append(item)
    return result, n_dev, n_inst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("input")
    ap.add_argument("output")
    ap.add_argument("--max-units", type=int, default=None, metavar="N",
                    help="at most N units (sum of m) an instance, groups as equal as possible")
    ap.add_argument("--mos", action="append", default=[],
                    help="another MOS model name (drain gate source bulk)")
    args = ap.parse_args(argv)
    try:
        with open(args.input) as fh:
            lines = fh.read().splitlines()
        if not lines:
            raise NetlistError("empty netlist")
        out, n_dev, n_inst = merge(lines, MOS_MODELS + tuple(args.mos), args.max_units)
    except (OSError, NetlistError) as e:
        print(f"merge_extracted: {args.input}: {e}", file=sys.stderr)
        return 1
    limit = f" (at most {args.max_units} units an instance)" if args.max_units else ""
    head = (f"* Generated by tools/merge_extracted.py from {args.input}: "
            f"{n_dev} MOS devices merged into {n_inst} instances{limit}; do not edit")
    tmp = args.output + ".tmp"
    try:
        with open(tmp, "w") as fh:
            fh.write("\n".join([head] + out) + "\n")
        os.replace(tmp, args.output)
    except OSError as e:
        print(f"merge_extracted: {args.output}: {e}", file=sys.stderr)
        return 1
    print(f"merge_extracted: {n_dev} MOS devices -> {n_inst} instances in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
