"""Gate-level sequencer as a SPICE subcircuit, from the flow's routed Verilog netlist.

The flow (flow/run.sh) writes the sequencer as instances of the kit's standard cells with named
port connections and no supply pins. This module types out the same netlist as one SPICE
subcircuit whose instances call the kit's cell netlists (sg13g2_stdcell.spice), with every cell's
VDD on the subcircuit's vddd pin and VSS on vss. The subcircuit's signal pins are those of
selftest_logic (benches/selftest_seq.inc), bus bits split as lim_lo0 .. lim_lo4, so a deck can
take one in place of the other.

usage: python -m dablna.gates NETLIST.v CELLS.spice OUT.spice
"""

from __future__ import annotations

import re
import sys
from pathlib import Path


class GatesError(Exception):
    """The netlist or the cell library can't be read as expected."""


# the order of selftest_logic's pins, then the supplies
PINS = (
    ["clk", "rst_n", "en", "test", "cmp"]
    + [f"lim_lo{i}" for i in range(5)]
    + [f"lim_hi{i}" for i in range(5)]
    + ["en_bias", "en_lna", "en_st", "en_sb", "en_term", "en_det", "az", "strobe"]
    + [f"code{i}" for i in range(5)]
    + [f"gain{i}" for i in range(5)]
    + ["done", "pass", "fail", "range"]
)
SUPPLIES = ["vddd", "vss"]

# the library's output pin names; only these may be left unconnected
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}

# cells without devices, placed only to fill rows
EMPTY_CELLS = {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"}

_IDENT = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
_BIT = rf"{_IDENT}(?:\s*\[\d+\])?"


def cell_pins(library_text: str) -> dict[str, list[str]]:
    """Pin order of every .subckt in the kit's cell netlist."""
    pins: dict[str, list[str]] = {}
    lines = library_text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            # continuation lines
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            if not words:
                raise GatesError(f"a .subckt line without a name: {line!r}")
            pins[words[0]] = [w for w in words[1:] if "=" not in w]
        i += 1
    if not pins:
        raise GatesError("no .subckt in the cell library")
    return pins


def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(bit: str) -> str:
    """A Verilog net or bus bit as a SPICE node name."""
    bit = bit.strip()
    # an escaped name runs to the first blank, and a bit-select may follow the blank
    m = re.fullmatch(r"\\(\S+)(?:\s+\[(\d+)\])?", bit)
    if not m:
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[(\d+)\])?", bit)
    if not m:
        raise GatesError(f"not a net: {bit!r}")
    base, index = m.group(1), m.group(2) or ""
    name = re.sub(r"[^A-Za-z0-9_]", "_", base) + index
    return name


def parse(verilog: str, library: dict[str, list[str]]) -> tuple[str, list[str], list[tuple[str, str, dict[str, str]]], list[tuple[str, str]]]:
    """Module name, port bits, instances (cell, name, pin to net) and assigns (left, right)."""
    text = _strip_comments(verilog)
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    if len(modules) != 1:
        raise GatesError(f"expected one module, found {len(modules)}")
    body_match = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;(.*)\bendmodule", text, flags=re.S)
    if not body_match:
        raise GatesError("no module body with endmodule")
    body = body_match.group(2)

    ports: list[str] = []
    assigns: list[tuple[str, str]] = []
    instances: list[tuple[str, str, dict[str, str]]] = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        m = re.fullmatch(r"(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(.+)", statement, flags=re.S)
        if m:
            names = [n.strip() for n in m.group(4).split(",")]
            for n in names:
                if m.group(2) is None:
                    ports.append(n)
                else:
                    hi, lo = int(m.group(2)), int(m.group(3))
                    step = -1 if hi >= lo else 1
                    ports += [f"{n}[{k}]" for k in range(hi, lo + step, step)]
            continue
        if re.match(r"wire\b", statement):
            continue
        m = re.fullmatch(rf"assign\s+({_BIT})\s*=\s*({_BIT}|1'b[01])", statement, flags=re.S)
        if m:
            assigns.append((m.group(1), m.group(2)))
            continue
        m = re.fullmatch(rf"(\w+)\s+({_IDENT})\s*\((.*)\)", statement, flags=re.S)
        if not m:
            raise GatesError(f"a statement that is not read: {statement[:80]!r}")
        cell, name, conns = m.group(1), m.group(2), m.group(3)
        if cell not in library and cell not in EMPTY_CELLS:
            raise GatesError(f"cell {cell} is not in the cell library")
        pins: dict[str, str] = {}
        for c in re.finditer(rf"\.(\w+)\s*\(\s*({_BIT})?\s*\)", conns):
            if c.group(2) is None:
                continue
            pins[c.group(1)] = c.group(2)
        leftover = re.sub(rf"\.(\w+)\s*\(\s*({_BIT})?\s*\)", "", conns).replace(",", "").strip()
        if leftover:
            raise GatesError(f"instance {name}: connections not read: {leftover[:60]!r}")
        instances.append((cell, name, pins))
    return modules[0], ports, instances, assigns


def write_subckt(verilog: str, library_text: str, source: str = "", include: str = "") -> str:
    """The SPICE subcircuit selftest_gates, after an .include of the cell library if given."""
    library = cell_pins(library_text)
    module, ports, instances, assigns = parse(verilog, library)
    port_nets = {net_name(p) for p in ports}
    missing = [p for p in PINS if p not in port_nets]
    extra = sorted(port_nets - set(PINS))
    if missing or extra:
        raise GatesError(f"ports differ from selftest_logic: missing {missing}, extra {extra}")

    out = [
        f"* Generated by dablna/gates.py from the flow's routed netlist of {module}{source}; do not edit.",
        "* Each instance calls the kit's cell netlist; every cell's VDD is vddd and VSS is vss.",
    ]
    if include:
        out.append(f".include {include}")
    out += [
        ".subckt selftest_gates " + " ".join(PINS),
        "+ " + " ".join(SUPPLIES),
    ]
    # two Verilog names must not meet in one SPICE node
    seen: dict[str, str] = {}
    every = [p for p in ports] + [n for _, _, pins in instances for n in pins.values()]
    every += [n for pair in assigns for n in pair if not n.startswith("1'b")]
    for bit in every:
        key = re.sub(r"\s+", "", bit)
        node = net_name(bit)
        if seen.setdefault(node, key) != key:
            raise GatesError(f"nets {seen[node]} and {key} would both be node {node}")

    used = 0
    for cell, name, pins in instances:
        if cell in EMPTY_CELLS:
            continue
        order = library[cell]
        nodes = []
        for pin in order:
            if pin.upper() == "VDD":
                nodes.append("vddd")
            elif pin.upper() == "VSS":
                nodes.append("vss")
            elif pin in pins:
                nodes.append(net_name(pins[pin]))
            elif pin in OUTPUT_PINS:
                # an output left open, as on the flow's clock-load cells
                nodes.append(f"open_{net_name(name)}_{pin}")
            else:
                raise GatesError(f"instance {name} of {cell}: pin {pin} is not connected")
        for pin in pins:
            if pin not in order:
                raise GatesError(f"instance {name}: {cell} has no pin {pin}")
        out.append(f"x{net_name(name)} " + " ".join(nodes) + f" {cell}")
        used += 1
    for k, (left, right) in enumerate(assigns):
        if right.startswith("1'b"):
            node = "vddd" if right.endswith("1") else "vss"
        else:
            node = net_name(right)
        out.append(f"vassign{k} {net_name(left)} {node} 0")
    out.append(".ends selftest_gates")
    if used == 0:
        raise GatesError("no cell instance in the netlist")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    verilog, cells, target = (Path(a) for a in argv)
    try:
        text = write_subckt(verilog.read_text(), cells.read_text(), f" ({verilog.name})",
                            str(cells.resolve()))
    except (OSError, GatesError) as err:
        print(f"gates: {err}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"gates: {text.count(chr(10) + 'x')} cells written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
