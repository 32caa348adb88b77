"""The power-down bench: current into VDD and into VDDD, with the IP between bursts.

Two ngspice runs at the corner that signoff gives:
- benches/powerdown.sp, the analog blocks as transistors (the LNA core as extracted) with the
  sequencer as RTL under d_cosim, which draws nothing from any supply: a receive burst, a
  self-test that TEST leaves with CLK stopped, and the current into VDD after it;
- benches/powerdown_logic.sp, the sequencer as the flow routed it, on the kit's cell netlists,
  through the same events: its current into VDDD in the two states that the first run passes
  through with CLK stopped (idle after a receive burst, and a run held with every enable off).
The second run takes CMP at the level that the comparator holds at the end of the first. Each
output of the gates is checked at four instants against what the sequencer must drive there,
so that a netlist that does not work fails the bench rather than giving a current.

Figures: receive_ma, run_ma, idd_vdd_ua, idd_vddd_burst_ua, idd_vddd_paused_ua, idd_vddd_ua
(the larger of the two states) and idd_ua = idd_vdd_ua + idd_vddd_ua.

    build/venv/bin/python -m dablna.powerdown_bench [--folder DIR]
"""
import argparse
import os
import re
import sys
from pathlib import Path

from .model_bench import BenchError, run_ngspice
from .wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ANALOG_DECK = ROOT / "benches" / "powerdown.sp"
LOGIC_DECK = ROOT / "benches" / "powerdown_logic.sp"
GATES = ROOT / "build" / "gates" / "selftest_gates.spice"

OUTPUTS = ("en_bias", "en_lna", "en_st", "en_sb", "en_term", "en_det", "az", "strobe",
           "code0", "code1", "code2", "code3", "code4", "gain0", "gain1", "gain2", "gain3",
           "gain4", "done", "pass", "fail", "range")

# What each output must be at each instant of the logic deck, as 1 (VDDD) or 0; every other
# output of the list is 0. The run window is inside WAKE: the LNA, S_T, R_TERM and the detector
# on, the code at 31 until the search.
HIGH_AT = {
    "burst": {"en_bias", "en_lna", "code0", "code1", "code2", "code3", "code4"},
    "idle": {"code0", "code1", "code2", "code3", "code4"},
    "run": {"en_bias", "en_lna", "en_st", "en_term", "en_det",
            "code0", "code1", "code2", "code3", "code4"},
    "paused": {"code0", "code1", "code2", "code3", "code4"},
}
LOGIC_THRESHOLD = 0.1   # of VDDD: a 1 above 0.9, a 0 below 0.1


def figures(output, names):
    """The values printed as 'name = number' for each of names; every one must be there."""
    found = {}
    for line in output.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{m.group(1)} is not a number: {line.strip()!r}") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def inline(text, depth=0):
    """The text with $ROOT as the project's root and each .include of a project file written out,
    because ngspice would read $ROOT inside an included file as lower case."""
    if depth > 8:
        raise BenchError("includes nested more than 8 deep")
    out = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            path = Path(words[1])
            if not path.is_file():
                raise BenchError(f"no file {path}")
            out.append(f"* {path.relative_to(ROOT)}")
            out.append(inline(path.read_text(), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def with_header(text, header, netlist=None, replace=None):
    """A deck with signoff's header (and netlist) after its title and the project's includes
    written out."""
    lines = inline(text).splitlines()
    if not lines:
        raise BenchError("an empty deck")
    includes = [f".include {header}"] + ([f".include {netlist}"] if netlist else [])
    body = "\n".join(lines[1:])
    for old, new in (replace or {}).items():
        if body.count(old) != 1:
            raise BenchError(f"'{old}' is in the deck {body.count(old)} times, not once")
        body = body.replace(old, new)
    return "\n".join([lines[0], *includes, body]) + "\n"


# lines of ngspice that a run with a co-simulation it could not load still ends without an error
FAILED_LINES = ("Unable to open", "mismatched XSPICE", "can't find", "Unknown model")


def run(folder, name, text):
    output = run_ngspice(folder, name, text, name.replace(".sp", ".log"))
    for bad in FAILED_LINES:
        for line in output.splitlines():
            if bad.lower() in line.lower():
                raise BenchError(f"ngspice {name}: {line.strip()}")
    return output


def check_levels(levels, vddd):
    """Every output at every instant against HIGH_AT; a list of what is wrong."""
    wrong = []
    for instant, high in HIGH_AT.items():
        for node in OUTPUTS:
            v = levels[f"lv_{instant}_{node}"] / vddd
            if node in high and v < 1 - LOGIC_THRESHOLD:
                wrong.append(f"{node} at {instant} is {v:.2f} VDDD, not high")
            if node not in high and v > LOGIC_THRESHOLD:
                wrong.append(f"{node} at {instant} is {v:.2f} VDDD, not low")
    return wrong


def totals(analog, logic):
    """The bench's figures from the two runs' values."""
    vddd_ua = max(logic["idd_vddd_burst_ua"], logic["idd_vddd_paused_ua"])
    return {
        "receive_ma": analog["receive_ma"],
        "run_ma": analog["run_ma"],
        "idd_vdd_ua": analog["idd_vdd_ua"],
        "idd_vddd_burst_ua": logic["idd_vddd_burst_ua"],
        "idd_vddd_paused_ua": logic["idd_vddd_paused_ua"],
        "idd_vddd_ua": vddd_ua,
        "idd_ua": analog["idd_vdd_ua"] + vddd_ua,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dablna.powerdown_bench", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise BenchError("no run folder: give --folder or set SIGNOFF_DIR")
        folder = Path(args.folder)
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vddd = float(os.environ["SIGNOFF_VDDD"])
        if not GATES.is_file():
            raise BenchError(f"no gate-level sequencer at {GATES}; make gates writes it")

        text = with_header(ANALOG_DECK.read_text(), header, netlist)
        analog = figures(run(folder, "powerdown.sp", text),
                         ("receive_ma", "run_ma", "idd_vdd_ua", "cmp_v"))
        cmp_level = min(max(analog["cmp_v"], 0.0), vddd)

        text = with_header(LOGIC_DECK.read_text(), header,
                           replace={"cmp_level=0": f"cmp_level={cmp_level:.4g}"})
        names = ["idd_vddd_burst_ua", "idd_vddd_paused_ua"]
        names += [f"lv_{i}_{n}" for i in HIGH_AT for n in OUTPUTS]
        logic = figures(run(folder, "powerdown_logic.sp", text),
                        names)
        wrong = check_levels(logic, vddd)
        if wrong:
            raise MeasureError("the gate-level sequencer drives " + "; ".join(wrong[:6]))
        result = totals(analog, logic)
    except KeyError as missing:
        print(f"powerdown: environment lacks {missing}", file=sys.stderr)
        return 1
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    print(f"cmp_v = {analog['cmp_v']:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
