"""Merge the fingers of an extracted netlist into multiplied devices.

Magic extracts a drawn transistor finger by finger, so M1's 60 fingers come out as
60 instances with the same gate, bulk and pair of diffusion nets. ngspice then
evaluates the compact model 60 times a time step for one device. This module writes
the same netlist with each such group as one instance of the finger with m = N:

- a group is every MOS instance of one subcircuit with the same model, gate, bulk,
  unordered pair of diffusion nets and every parameter other than ad, as, pd, ps;
- the merged finger's drain is the group's first drain net; its ad and pd are the
  group's total diffusion area and perimeter on that net over N, and as and ps the
  same on the other net, so the junctions keep their total area and perimeter;
- every other line (capacitors, resistors, MIMs, comments) is copied unchanged.

A finger's current, charges and noise scale with m, so without mismatch the merged
netlist differs from the finger netlist only by the ordering of the diffusion areas
among fingers. Under mismatch it does not: the kit draws w and l once an instance, so
a merged group takes one geometry draw where its fingers took one each.

Usage: python -m dablna.fingers IN.spice OUT.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FingerError(ValueError):
    pass


def number(text):
    """Value of a SPICE number with an optional scale letter (0.38p, 2.38u, 1e-6)."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise FingerError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS instance line, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise FingerError(f"unparsed parameter {item!r} in: {line.strip()}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    if "m" in params:
        raise FingerError(f"a finger already has m: {line.strip()}")
    for key in JUNCTION:
        if key not in params:
            raise FingerError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge_block(lines):
    """The lines of one subcircuit body with its finger groups merged."""
    groups = {}
    order = []
    others = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            others.append(line)
            continue
        name, d, g, s, b, model, params = mos
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION))
        key = (model, g, b, tuple(sorted((d, s))), rest)
        if key not in groups:
            groups[key] = {"name": name, "first": d, "count": 0, "area": {}, "perim": {}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(params[area])
            group["perim"][net] = group["perim"].get(net, 0.0) + number(params[perim])
    merged = []
    for key in order:
        model, g, b, pair, rest = key
        group = groups[key]
        n = group["count"]
        d = group["first"]
        s = pair[1] if pair[0] == d else pair[0]
        # a finger with its drain and source on one net has all its area on that net
        ad = group["area"][d] / n / (2 if d == s else 1)
        pd = group["perim"][d] / n / (2 if d == s else 1)
        a_s = group["area"][s] / n / (2 if d == s else 1)
        p_s = group["perim"][s] / n / (2 if d == s else 1)
        words = [group["name"], d, g, s, b, model,
                 f"ad={ad:.8g}", f"pd={pd:.8g}", f"as={a_s:.8g}", f"ps={p_s:.8g}"]
        words += [f"{k}={v}" for k, v in rest]
        words.append(f"m={n}")
        merged.append(" ".join(words) + "\n")
    return merged + others


def merge(text):
    """The netlist text with the fingers of every subcircuit merged."""
    out = []
    body = None
    for line in text.splitlines(keepends=True):
        if line.startswith("+"):
            raise FingerError("continuation lines are not read: join them first")
        head = line.split()[:1]
        word = head[0].lower() if head else ""
        if word == ".subckt":
            if body is not None:
                raise FingerError("a subcircuit inside a subcircuit")
            out.append(line)
            body = []
        elif word == ".ends":
            if body is None:
                raise FingerError(".ends without .subckt")
            out.extend(merge_block(body))
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            if parse_mos(line) is not None:
                raise FingerError("a transistor outside a subcircuit")
            out.append(line)
    if body is not None:
        raise FingerError("a subcircuit without .ends")
    return "".join(out)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python -m dablna.fingers IN.spice OUT.spice")
    with open(argv[1]) as source:
        text = source.read()
    try:
        merged = merge(text)
    except FingerError as error:
        sys.exit(f"{argv[1]}: {error}")
    with open(argv[2], "w") as target:
        target.write(merged)


if __name__ == "__main__":
    main(sys.argv)
