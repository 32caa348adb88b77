"""The model bench: block simulations, the model from them, and the transistors beside it.

The first ngspice run at the corner that signoff gives holds these circuits, which share only
ideal sources:
- the receive path as benches/sparam.sp builds it (50 ohm ports with pads), with a copy of
  M1, M2, M3 and M4 whose terminals follow the IP's nodes: the transistors' S21 and .noise,
  and the devices' operating points, from which the model takes gm, gds and the capacitances;
- each passive block of the receive path (dablna.model_netlist) once for each of its ports,
  that port driven and the others held at AC ground: its admittance matrix;
- the IP held in the bypass and in the LNA search at code 0, the attenuator's two-port at each
  code of one bit, the detector held after auto-zero and three copies of its squarer: the
  self-test path's losses and steps, and the detector's square law.
A second, short run holds one instance of each modelled device at its bias, with its terminals
returned through small noiseless parts, and gives the correlation of its terminals' noise.
The model (dablna.model) then solves the nodal equations with those values and runs the
sequencer's search on the self-test path.

    build/venv/bin/python -m dablna.model_bench [--band] [--selftest-sweep] [--folder DIR]
"""
import argparse
import math
import os
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model
from .constants import BAND_HIGH, BAND_LOW, TONE
from .model_netlist import CONTROL_PINS, NetlistError, parts, read_project
from .wrdata import MeasureError, read

ROOT = Path(__file__).resolve().parent.parent
OP_NAMES = ("gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cgb", "cdb", "cjd", "csb",
            "cjs", "rg", "sid", "sig", "cigid", "ids", "vds", "vdss")
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


# dablna_analog's pins as the receive path's deck connects them
TOP_NETS = {"0": "0", "vss": "0", "vdd": "vdd", "rfin": "p1", "rfout": "p2"}


# inner nodes whose ac voltage the run keeps, to compare the model node by node
PROBES = {"g1": "g1", "s1": "s1", "d1": "d1", "x": "x", "xcore.xstack.g2": "g2", "d2": "d2",
          "xcore.xbuffer.src": "src"}


# SELF-TEST
TONE_EMF = 0.2              # V behind 50 ohm at TONE, as benches/selftest.sp
VTH = 0.022                 # V, the threshold of the level plan
ATTENUATOR_CODES = (0, 1, 2, 4, 8, 16)
SQUARER = "xsquare"
SQUARER_STEP = 5e-3         # V, for the squarer's curvature
CHAIN_FREQ = 1e6            # Hz, the held level's transfer
# nodes that only off switches tie to their reference after auto-zero, and how far the operating
# point may put them from it: the preamp inputs set the pairs' currents, the hold nodes only
# the bias of the comparator's gates
FLOATING = (("xdet.pre_sq", "xdet.rep_buf", 5e-3), ("xdet.pre_rep", "xdet.rep_buf", 5e-3),
            ("xdet.mid_pre_sq", "xdet.mid_rep", 5e-3), ("xdet.mid_pre_rep", "xdet.mid_rep", 5e-3),
            ("outp", "xdet.refp", 50e-3), ("outn", "xdet.refn", 50e-3))
ATTENUATOR_CHECK_DB = 0.05
SWEEP_TONE_DBM = (-25.0, 5.01, 0.25)
SWEEP_VTH = (5e-3, 80.01e-3, 0.5e-3)
MARGIN = 4                  # codes, as the selftest_margin row
# the sequencer's levels in the LNA search at code 0
SEARCH_LEVELS = {"en_bias": "vdd", "en_lna": "vdd", "en_st": "vdd", "en_sb": "0", "en_term": "vdd",
                 "en_det": "vdd", "az": "vdd", "strobe": "0", "code0": "0", "code1": "0", "code2": "0",
                 "code3": "0", "code4": "0"}
BIAS_NET = "idet"


class BenchError(Exception):
    pass


def frequencies(band):
    """ac and noise sweep: 8 GHz alone, or the band in 0.1 GHz steps, which holds 8 GHz."""
    if band:
        count = int(round((BAND_HIGH - BAND_LOW) / 0.1e9)) + 1
        return f"lin {count} {BAND_LOW:g} {BAND_HIGH:g}"
    return f"lin 1 {TONE:g} {TONE:g}"


def block_name(block, driven, search=False):
    return f"{'s' if search else 'b'}{block}_{driven}"


def squarer_line(subckts):
    """Model and parameters of the detector's squarer, from its netlist."""
    if "detector" not in subckts:
        raise NetlistError("no subcircuit detector")
    for line in subckts["detector"][1]:
        words = line.split()
        if words[0].lower() == SQUARER:
            if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise NetlistError(f"the squarer is not a kit transistor: {line}")
            return " ".join(words[5:])
    raise NetlistError(f"no {SQUARER} in the detector")


def selftest_lines(squarer):
    """The IP held in each search, the detector with az low, and copies of its squarer."""
    lines = ["", "* SELF-TEST PATH",
             "* The IP held in the bypass and in the LNA search at code 0, az high so that the held",
             "* nodes have an operating point (as tp_path); 1 V of emf behind 50 ohm at TONE, RFIN and",
             "* RFOUT open, VTH at its level through 1 kohm"]
    for name, lna in (("tb0", False), ("tl0", True)):
        levels = selftest_levels(lna, az=True, code=0)
        lines += [f"x{name} {name}_rfin {name}_rfout {name}_tone {name}_vth {levels} {name}_cmp vdd 0 "
                  "dablna_analog",
                  f"v{name} {name}_emf 0 dc 0 ac 1", f"r{name} {name}_emf {name}_tone 50",
                  f"v{name}_vth {name}_vref 0 {VTH}", f"r{name}_vth {name}_vref {name}_vth 1k",
                  f"c{name}_cmp {name}_cmp 0 2f"]
    lines += ["", "* ATTENUATOR Y: at each code of one bit, each side driven in turn, the other at AC ground"]
    for code in ATTENUATOR_CODES:
        controls = " ".join("vdd 0" if code >> bit & 1 else "0 vdd" for bit in range(model.CODE_BITS))
        for driven in range(2):
            name = f"at{code}_{driven}"
            for side in range(2):
                lines.append(f"v{name}_{side} {name}_{side} 0 dc 0 ac {1 if side == driven else 0}")
            lines.append(f"x{name} {name}_0 {name}_1 {controls} 0 attenuator")
    lines += ["", "* DETECTOR AFTER AUTO-ZERO",
              "* The bypass search at code 31 with az low. An ac current from the squarer's drain to its",
              "* source stands for the mean current that the tone adds, and the held level follows it",
              f"xtd td_rfin td_rfout td_tone td_vth {selftest_levels(False, az=False, code=31)} td_cmp vdd 0 "
              "dablna_analog",
              "rtd td_tone 0 50", f"vtd_vth td_vref 0 {VTH}", "rtd_vth td_vref td_vth 1k",
              "ctd_cmp td_cmp 0 2f",
              "itd xtd.xdet.source_sq xtd.xdet.src_sq dc 0 ac 1",
              "* Only off switches reach the held nodes, and their leakage would carry them off. 10 Mohm",
              "* to a copy of each one's reference puts it where auto-zero left it, a high-pass near",
              "* 30 kHz that takes 0.1 % off at 1 MHz"]
    for k, (node, reference, _) in enumerate(FLOATING):
        lines += [f"efl{k} fl{k} 0 xtd.{reference} 0 1", f"rfl{k} xtd.{node} fl{k} 10meg"]
    lines += ["",
              "* SQUARER COPIES: gate, drain and source from the detector above, the source moved by",
              "* -step, 0 and +step"]
    for k, offset in enumerate((-SQUARER_STEP, 0.0, SQUARER_STEP)):
        lines += [f"esq{k}_g sq{k}_g 0 xtd.xdet.vsq 0 1",
                  f"esq{k}_d sq{k}_de 0 xtd.xdet.source_sq 0 1",
                  f"vsq{k}_d sq{k}_de sq{k}_d dc 0",
                  f"esq{k}_s sq{k}_se 0 xtd.xdet.src_sq 0 1",
                  f"vsq{k}_s sq{k}_s sq{k}_se dc {offset:g}",
                  f"xsq{k} sq{k}_d sq{k}_g sq{k}_s 0 {squarer}"]
    return lines


def selftest_levels(lna, az, code):
    """Control pins en_bias to code4 as the sequencer holds them in a search."""
    high, low = "vdd", "0"
    pins = [high, high if lna else low, high if lna else low, low if lna else high, high, high,
            high if az else low, low]
    pins += [high if code >> bit & 1 else low for bit in range(model.CODE_BITS)]
    return " ".join(pins)


def port_sources(lines, currents, name, count, driven):
    """One source at each port of a block copy, ac 1 at the driven port and AC ground elsewhere."""
    nets = []
    for j in range(count):
        source = f"v{name}_{j}"
        lines.append(f"{source} {name}_{j} 0 dc 0 ac {1 if j == driven else 0}")
        currents.append(f"i({source})")
        nets.append(f"{name}_{j}")
    return nets


def deck(header, netlist, transistors, blocks, sweep, squarer):
    lines = ["dablna model: receive path, device copies and passive blocks",
             f".include {header}", f".include {netlist}",
             f".include {ROOT}/cells/lna_core.spice",
             f".include {ROOT}/cells/dablna_analog.spice",
             f".include {ROOT}/benches/receive_mode.inc",
             # 1 Tohm from every node: at ss_cold the operating point of the IP's copies failed
             # gmin and source stepping (singular at the constant-gm resistors' node nsb once
             # Mb had a drain switch), and ngspice fell back to a transient that did not end
             ".option num_threads=1 rshunt=1e12", "",
             "* RECEIVE PATH, as benches/sparam.sp; the source and the load noiseless",
             "vdd vdd 0 {vdd}",
             "xdut p1 p2 tone vth en_bias en_lna en_st en_sb en_term en_det az strobe",
             "+ code0 code1 code2 code3 code4 cmp vdd 0 dablna_analog",
             "vs1 n1 0 dc 0 ac 1", "rs1 n1 p1 50 noisy=0", "rs2 p2 0 50 noisy=0",
             "rtone tone 0 50", "",
             "* DEVICE COPIES: one instance of each modelled device, m=1, terminals from the IP"]
    currents = []
    for k, mos in enumerate(transistors):
        d, g, s, b = (TOP_NETS.get(n, f"xdut.{n}") for n in mos.nets)
        lines.append(f"xsh{k} sh{k}_d sh{k}_g sh{k}_s sh{k}_b {mos.model} {mos.params}")
        for term, node in zip("dgsb", (d, g, s, b)):
            lines.append(f"esh{k}_{term} sh{k}_{term} 0 {node} 0 1")
    lines.append("")
    lines.append("* DEVICE Y: each modelled device, all its fingers, its bias from the IP through a")
    lines.append("* low-pass (1 Mohm, 1 F: DC only), one terminal driven at a time, body at ground")
    for k, mos in enumerate(transistors):
        nodes = [TOP_NETS.get(n, f"xdut.{n}") for n in mos.nets[:3]]
        for term, node in zip("dgs", nodes):
            lines.append(f"rlp{k}_{term} {node} lp{k}_{term} 1meg")
            lines.append(f"clp{k}_{term} lp{k}_{term} 0 1")
        for driven in range(3):
            terms = []
            for j, term in enumerate("dgs"):
                lines.append(f"edy{k}_{driven}_{term} dy{k}_{driven}_{term}e 0 lp{k}_{term} 0 1")
                lines.append(f"vdy{k}_{driven}_{term} dy{k}_{driven}_{term}e dy{k}_{driven}_{term} "
                             f"dc 0 ac {1 if j == driven else 0}")
                currents.append(f"i(vdy{k}_{driven}_{term})")
                terms.append(f"dy{k}_{driven}_{term}")
            body = TOP_NETS.get(mos.nets[3], "0")
            lines.append(f"xdy{k}_{driven} {' '.join(terms)} {body} {mos.model} {mos.params} m={mos.m}")
    lines.append("")
    lines.append("* PASSIVE BLOCKS: one copy for each port, that port driven, the others at AC ground")
    for k, blk in enumerate(blocks):
        pins = " ".join([*(f"p{j}" for j in range(len(blk.ports))), "vdd", *blk.pins])
        lines.append(f".subckt blk{k} {pins}")
        lines.extend(blk.lines)
        lines.append(f".ends blk{k}")
        for driven in range(len(blk.ports)):
            name = block_name(k, driven)
            nets = port_sources(lines, currents, name, len(blk.ports), driven)
            lines.append(f"x{name} {' '.join(nets)} vdd {' '.join(blk.pins)} blk{k}")
    lines.append("")
    lines.append("* PASSIVE BLOCKS IN THE LNA SEARCH: each block with control pins once more at the search's")
    lines.append("* levels, the detector's bias current from the IP held in that search")
    for k, blk in enumerate(blocks):
        if not blk.pins:
            continue
        levels = " ".join(SEARCH_LEVELS[pin] for pin in blk.pins)
        for driven in range(len(blk.ports)):
            name = block_name(k, driven, search=True)
            nets = port_sources(lines, currents, name, len(blk.ports), driven)
            lines.append(f"x{name} {' '.join(nets)} vdd {levels} blk{k}")
            if any(BIAS_NET in line.split()[1:-1] for line in blk.lines):
                lines.append(f"e{name}_bias x{name}.{BIAS_NET} 0 xtl0.{BIAS_NET} 0 1")
    lines += selftest_lines(squarer)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "op"]
    for k in range(len(transistors)):
        for name in OP_NAMES:
            lines.append(f"let op_{k}_{name} = @n.xsh{k}.n{transistors[k].model}[{name}]")
            lines.append(f'echo "op {k} {name} $&op_{k}_{name}"')
    for k in range(len(transistors)):
        for term in model.TERMINALS:
            lines.append(f"let bias_{k}_{term} = v(sh{k}_{term})")
            lines.append(f'echo "bias {k} {term} $&bias_{k}_{term}"')
    for k in range(3):
        lines.append(f"let sq_{k} = i(vsq{k}_d)")
        lines.append(f'echo "det sq{k} $&sq_{k}"')
    for node, reference, _ in FLOATING:
        name = node.split(".")[-1]
        lines.append(f"let float_{name} = v(xtd.{node}) - v(xtd.{reference})")
        lines.append(f'echo "det {name} $&float_{name}"')
    lines.append(f"ac {sweep}")
    probes = " ".join(f"v(xdut.{n})" for n in PROBES)
    path = "v(tb0_tone) v(xtb0.atn) v(xtb0.node_t) v(tb0_rfout) v(tl0_rfin) "
    path += "v(tl0_rfout) v(xtb0.xdet.src_sq) "
    path += " ".join(f"i(vat{code}_{driven}_{side})" for code in ATTENUATOR_CODES
                     for driven in range(2) for side in range(2))
    lines.append(f"wrdata model_ac.dat v(p2) v(p1) {probes} " + " ".join(currents))
    lines.append(f"wrdata model_path.dat {path}")
    lines.append(f"noise v(p2) vs1 {sweep}")
    lines.append("setplot noise1")
    lines.append("wrdata model_noise.dat inoise_spectrum onoise_spectrum")
    lines.append(f"ac lin 1 {CHAIN_FREQ:g} {CHAIN_FREQ:g}")
    lines.append("wrdata model_det.dat v(xtd.outp) v(xtd.outn)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# DEVICE NOISE
# copy a returns every terminal through NOISE_R; copy b the gate and copy c the source through
# NOISE_L instead, for the imaginary parts
NOISE_R = 1.0               # ohm
NOISE_L = 20e-12            # H, about 1 ohm at 8 GHz
NOISE_COPIES = {"a": "", "b": "g", "c": "s"}
NOISE_OUTPUTS = {"d": ("a", "d", None), "g": ("a", "g", None), "s": ("a", "s", None),
                 "d-g": ("a", "d", "g"), "d-s": ("a", "d", "s"), "g-s": ("a", "g", "s"),
                 "d-jg": ("b", "d", "g"), "d-js": ("c", "d", "s"), "g-js": ("c", "g", "s")}


def noise_deck(header, transistors, bias, sweep):
    """Each modelled device alone at its bias, its terminals returned through small noiseless
    parts, and a noise run for each voltage that terminal_noise needs."""
    lines = ["dablna model: noise of each modelled device at its operating point",
             f".include {header}", ".option num_threads=1", "",
             "* DEVICES: one instance of each, body at ground",
             "vin nin 0 dc 0 ac 1", "rin nin 0 1 noisy=0"]
    for k, mos in enumerate(transistors):
        for copy, reactive in NOISE_COPIES.items():
            name = f"n{k}{copy}"
            for term in model.TERMINALS:
                lines.append(f"v{name}_{term} {name}_{term}b 0 dc {bias[k][term]:.9g}")
                if term == reactive:
                    lines.append(f"l{name}_{term} {name}_{term} {name}_{term}b {NOISE_L:g}")
                else:
                    lines.append(f"r{name}_{term} {name}_{term} {name}_{term}b {NOISE_R:g} noisy=0")
            lines.append(f"x{name} {name}_d {name}_g {name}_s 0 {mos.model} {mos.params}")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    # A sweep of more than one point leaves its integrated noise as the current plot, and the
    # spectrum before it; each run's plots are dropped so that the next run's are the last.
    several = sweep.split()[1] != "1"
    for k in range(len(transistors)):
        for key, (copy, plus, minus) in NOISE_OUTPUTS.items():
            node = f"n{k}{copy}_{plus}" if minus is None else f"n{k}{copy}_{plus},n{k}{copy}_{minus}"
            lines.append(f"noise v({node}) vin {sweep}")
            if several:
                lines.append("setplot previous")
            lines.append(f"wrdata {noise_file(k, key)} onoise_spectrum")
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_file(k, key):
    return f"model_devnoise_{k}_{key.replace('-', '_')}.dat"


def read_bias(output, count):
    """DC voltages of each device copy's terminals, from the echo lines."""
    bias = [dict() for _ in range(count)]
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "bias":
            try:
                bias[int(words[1])][words[2]] = float(words[3])
            except ValueError:
                raise MeasureError(f"bias {words[1]} {words[2]}: not a number: {words[3]}") from None
    for k, terms in enumerate(bias):
        if sorted(terms) != sorted(model.TERMINALS) or not all(map(math.isfinite, terms.values())):
            raise MeasureError(f"device copy {k}: no bias of every terminal in the output")
    return bias


def device_noise(folder, transistors, freq):
    """Correlation matrix of each device's terminal currents, all its instances, at each frequency."""
    matrices = []
    for k, mos in enumerate(transistors):
        squares = {}
        for key in NOISE_OUTPUTS:
            table = read(Path(folder) / noise_file(k, key), "frequency")
            if len(table.scale) != len(freq) or not np.allclose(table.scale, freq, rtol=1e-9):
                raise MeasureError(f"{noise_file(k, key)} has other frequencies than model_ac.dat")
            squares[key] = table.real("onoise_spectrum") ** 2
        matrices.append([mos.m * model.terminal_noise(NOISE_R, 2 * math.pi * f * NOISE_L,
                                                      {key: value[i] for key, value in squares.items()})
                         for i, f in enumerate(freq)])
    return matrices


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set, so the kit's OSDI models cannot be loaded")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      *(f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{f}" for f in OSDI),
                      ""])


def run_ngspice(folder, name, text, log_name):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / name).write_text(text)
    # ngspice's notes go to stderr and would break the echo lines on stdout
    err_name = Path(log_name).with_suffix(".err")
    with open(folder / log_name, "w") as log, open(folder / err_name, "w") as err:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=err)
    output = (folder / log_name).read_text(errors="replace")
    output += (folder / err_name).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {done.returncode}; see {folder / log_name}")
    for bad in ("Error", "error:", "Fatal", "singular matrix", "Timestep too small"):
        for line in output.splitlines():
            if bad in line and "no error" not in line.lower():
                raise BenchError(f"ngspice {name}: {line.strip()}")
    return output


def read_op(output, count):
    """op values of each device copy, from the echo lines; every one must be a number."""
    ops = [dict() for _ in range(count)]
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "op":
            k, name = int(words[1]), words[2]
            try:
                value = float(words[3])
            except ValueError:
                raise MeasureError(f"op {k} {name}: not a number: {words[3]}") from None
            if not math.isfinite(value):
                raise MeasureError(f"op {k} {name} is not a number")
            ops[k][name] = value
    for k, op in enumerate(ops):
        missing = [name for name in OP_NAMES if name not in op]
        if missing:
            raise MeasureError(f"device copy {k}: no {', '.join(missing)} in the output")
    return ops


def device_matrices(table, transistors):
    """Admittance matrix (d, g, s) of each device, all fingers, body at ground."""
    matrices = []
    for k, _ in enumerate(transistors):
        y = np.zeros((len(table.scale), 3, 3), dtype=complex)
        for driven in range(3):
            for j, term in enumerate("dgs"):
                # the source's current flows from its + node, on the bias side, to the device
                # and back: the current into the device is its negative
                y[:, j, driven] = -table.complex(f"i(vdy{k}_{driven}_{term})")
        matrices.append(y)
    return matrices


def block_matrices(table, blocks, search=False):
    """Admittance matrix of each block at each frequency: Y[:, row, col]; in the LNA search,
    those of the blocks with control pins and None for the others."""
    matrices = []
    for k, blk in enumerate(blocks):
        if search and not blk.pins:
            matrices.append(None)
            continue
        n = len(blk.ports)
        y = np.zeros((len(table.scale), n, n), dtype=complex)
        for driven in range(n):
            name = block_name(k, driven, search)
            for j in range(n):
                # the current into the block at port j is the source's current out of its + node
                y[:, j, driven] = -table.complex(f"i(v{name}_{j})")
        if not np.all(np.isfinite(y)):
            raise MeasureError(f"block {blk.name}: admittance is not a number")
        matrices.append(y)
    return matrices


def receive_network(omega, temp_k, transistors, devices, capacitors, blocks, matrices, index,
                    passive=(), left_out=()):
    net = model.Network(omega, temp_k)
    for mos, dev in zip(transistors, devices):
        if mos.role not in left_out:
            net.transistor(*mos.nodes, dev, active=mos.role not in passive)
    for _, a, b, c in capacitors:
        net.capacitor(a, b, c)
    for blk, y in zip(blocks, matrices):
        net.block(blk.ports, y[index])
    return net


def evaluate(folder, transistors, capacitors, blocks, output, temp_k):
    """The model's S21 and noise factor at each frequency, and the transistors' beside them."""
    ops = read_op(output, len(transistors))
    table = read(Path(folder) / "model_ac.dat", "frequency")
    device_y = device_matrices(table, transistors)
    noise = read(Path(folder) / "model_noise.dat", "frequency")
    freq = table.scale
    noise_of = device_noise(folder, transistors, freq)
    if len(noise.scale) != len(freq) or not np.allclose(noise.scale, freq, rtol=1e-9):
        raise MeasureError("model_ac.dat and model_noise.dat have different frequencies")
    matrices = block_matrices(table, blocks)
    s21_tr = 2 * table.complex("v(p2)")
    # ngspice 45 gives a resistor with temp=16.85 the noise of 317 K at every corner, so the
    # source is noiseless in the deck and its 290 K is added here
    factor_tr = 1 + noise.real("inoise_spectrum") ** 2 / (4 * model.BOLTZMANN * model.T_REF * model.Z_PORT)
    s21_model, s11_model, factor_model, by_freq = [], [], [], []
    for index, f in enumerate(freq):
        devices = [model.device_from_y(y[index], 2 * math.pi * f, mos.m * op["sid"], noise[index])
                   for y, mos, op, noise in zip(device_y, transistors, ops, noise_of)]
        net = receive_network(2 * math.pi * f, temp_k, transistors, devices, capacitors,
                              blocks, matrices, index)
        by_freq.append(devices)
        s21, factor = model.two_port(net, "rfin", "rfout")
        s21_model.append(s21)
        s11_model.append(model.reflection(net, "rfin"))
        factor_model.append(factor)
    index = tone_index(freq)
    devices = {mos.role: dev for mos, dev in zip(transistors, by_freq[index])}
    pieces = (2 * math.pi * freq[index], temp_k, transistors, by_freq[index], capacitors, blocks,
              matrices, index)

    def terminated(**changes):
        net = receive_network(*pieces, **changes)
        for port in ("rfin", "rfout"):
            net.resistor(port, model.GROUND, model.Z_PORT, noisy=False)
        return net

    in_search = [y if y is not None else receive for y, receive
                 in zip(block_matrices(table, blocks, search=True), matrices)]
    search = receive_network(*pieces[:6], in_search, index)
    search_gain = search.voltage_gain("rfin", "rfout")

    m2, m3 = devices["m2"], devices["m3"]
    closed = {
        "stage2_gain_closed_form_db": model.db20(model.tuned_stage_gain(
            m2.gm, terminated(passive=("m2",)).impedance("d2"))),
        "stage2_gain_transistors_db": model.db20(table.complex("v(xdut.d2)")[index]
                                                 / table.complex("v(xdut.xcore.xstack.g2)")[index]),
        "follower_gain_closed_form_db": model.db20(model.follower_gain(
            m3.gm, m3.gmb, m3.gds, terminated(left_out=("m3",)).impedance("src"))),
        "follower_gain_transistors_db": model.db20(table.complex("v(xdut.xcore.xbuffer.src)")[index]
                                                   / table.complex("v(xdut.d2)")[index]),
    }
    return {"freq": freq, "s21_model": np.array(s21_model), "s21_tr": s21_tr, "closed_form": closed,
            "s11_model": np.array(s11_model), "s11_tr": 2 * table.complex("v(p1)") - 1,
            "search_gain": search_gain,
            "nf_model": 10 * np.log10(factor_model), "nf_tr": 10 * np.log10(factor_tr),
            "devices": [{mos.role or mos.name: dev for mos, dev in zip(transistors, devices)}
                        for devices in by_freq]}


def read_detector(output):
    """Squarer currents and floating-node offsets from the echo lines."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "det":
            try:
                values[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"det {words[1]}: not a number: {words[2]}") from None
    floating = [(node.split(".")[-1], reference, limit) for node, reference, limit in FLOATING]
    wanted = ["sq0", "sq1", "sq2", *(node for node, _, _ in floating)]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasureError(f"no {', '.join(missing)} of the detector in the output")
    for node, reference, limit in floating:
        if not abs(values[node]) <= limit:
            raise MeasureError(f"detector after auto-zero: {node} is {values[node] * 1e3:.1f} mV "
                               f"from {reference}, not the level it holds")
    return values


def selftest(folder, output, s21_tr_db, search_gain):
    """The self-test code from the path and detector blocks and the model's LNA in its search,
    and the code of the transistors' S21 on the exact path."""
    detector = read_detector(output)
    table = read(Path(folder) / "model_path.dat", "frequency")
    index = tone_index(table.scale)

    def volts(name):
        return table.complex(name)[index]

    y_by_code = {}
    for code in ATTENUATOR_CODES:
        y = np.zeros((2, 2), dtype=complex)
        for driven in range(2):
            for side in range(2):
                y[side, driven] = -volts(f"i(vat{code}_{driven}_{side})")
        y_by_code[code] = y
    bypass = (volts("v(xtb0.atn)"), volts("v(xtb0.node_t)"), volts("v(tb0_rfout)"))
    atn_by_code = model.attenuator_outputs(y_by_code, volts("v(tb0_tone)"), bypass[0])
    if abs(model.db20(atn_by_code[0] / bypass[0])) > ATTENUATOR_CHECK_DB:
        raise MeasureError("the attenuator's two-port at code 0 does not give the path's voltage: "
                           f"{atn_by_code[0]} against {bypass[0]}")
    coupling = abs(volts("v(xtb0.xdet.src_sq)") / volts("v(tb0_rfout)"))

    chain = read(Path(folder) / "model_det.dat", "frequency")
    held = chain.complex("v(xtd.outp)")[0] - chain.complex("v(xtd.outn)")[0]
    if not held.real > abs(held.imag):
        raise MeasureError(f"held level per ampere of squarer current is {held}, not positive")
    law = model.SquareLaw(coupling, model.curvature([detector[f"sq{k}"] for k in range(3)], SQUARER_STEP),
                          abs(held))
    crossing = model.crossing_dbm(VTH, law.v_per_mw())

    path = model.path_from_voltages(1.0, atn_by_code, bypass, volts("v(tl0_rfin)"),
                                    model.available_dbm(TONE_EMF),
                                    model.db20(search_gain), crossing)
    found = model.result(path, 0, model.CODE_MAX)
    exact = model.result(model.exact_path(replace(path, lna_gain_db=s21_tr_db)), 0, model.CODE_MAX)
    errors = [model.attenuation_db(path, code) - path.code0_loss_db - code
              for code in range(model.CODE_MAX + 1)]
    lna_gain = model.db20(volts("v(tl0_rfout)") / volts("v(tl0_rfin)"))
    in_path = model.db20(volts("v(tl0_rfout)") / volts("v(tb0_rfout)"))
    return {
        "selftest_code_model": found["gain"],
        "selftest_code_transistors": exact["gain"],
        "selftest_code_error": found["gain"] - exact["gain"],
        "selftest_lna_code_model": found["lna_code"],
        "selftest_bypass_code_model": found["bypass_code"],
        "selftest_range_model": int(found["range"]),
        "selftest_unquantised_db": model.unquantised_gain_db(path),
        "selftest_unquantised_transistors_db": in_path,
        "selftest_crossing_dbm": crossing,
        "selftest_square_law_v_per_mw": law.v_per_mw(),
        "selftest_code0_loss_db": path.code0_loss_db,
        "selftest_step_error_max_db": model.worst(errors)[1],
        "selftest_pad_loss_db": path.pad_loss_db,
        "selftest_st_loss_db": path.st_loss_db,
        "selftest_sb_loss_db": path.sb_loss_db,
        "selftest_lna_gain_transistors_db": lna_gain,
        "selftest_lna_gain_model_db": model.db20(search_gain),
    }, path, law


def selftest_sweep(folder, path, law):
    """Codes against the tone level and against VTH, the other held at its level; the span of
    each over which both searches end at least MARGIN codes inside their range."""
    rows = []
    for tone in np.arange(*SWEEP_TONE_DBM):
        rows.append(("tone_dbm", tone, model.result(replace(path, tone_dbm=tone), 0, model.CODE_MAX)))
    for vth in np.arange(*SWEEP_VTH):
        crossing = model.crossing_dbm(vth, law.v_per_mw())
        rows.append(("vth_mv", vth * 1e3, model.result(replace(path, crossing_dbm=crossing), 0,
                                                       model.CODE_MAX)))
    with open(Path(folder) / "model_selftest.csv", "w") as out:
        out.write("swept,value,lna_code,bypass_code,gain,range\n")
        for swept, value, found in rows:
            out.write(f"{swept},{value:.4g},{found['lna_code']},{found['bypass_code']},"
                      f"{found['gain']},{int(found['range'])}\n")
    figures = {}
    for swept in ("tone_dbm", "vth_mv"):
        inside = [(value, found) for name, value, found in rows
                  if name == swept and not found["range"]
                  and min(found["bypass_code"], model.CODE_MAX - found["lna_code"]) >= MARGIN]
        if not inside:
            raise MeasureError(f"no {swept} of the sweep keeps both searches {MARGIN} codes inside")
        stem = swept.rsplit("_", 1)[0]
        unit = swept.rsplit("_", 1)[1]
        figures[f"sweep_{stem}_low_{unit}"] = min(value for value, _ in inside)
        figures[f"sweep_{stem}_high_{unit}"] = max(value for value, _ in inside)
        figures[f"sweep_{stem}_gain_min"] = min(found["gain"] for _, found in inside)
        figures[f"sweep_{stem}_gain_max"] = max(found["gain"] for _, found in inside)
    return figures


def band(folder, result):
    """S21 and NF over the band, model and transistors, and the worst errors."""
    freq = result["freq"]
    s21_model = 20 * np.log10(np.abs(result["s21_model"]))
    s21_tr = 20 * np.log10(np.abs(result["s21_tr"]))
    s21_at, s21_error = model.worst(s21_model - s21_tr)
    nf_at, nf_error = model.worst(result["nf_model"] - result["nf_tr"])
    with open(Path(folder) / "model_band.csv", "w") as out:
        out.write("freq_ghz,s21_model_db,s21_transistors_db,nf_model_db,nf_transistors_db\n")
        for i, f in enumerate(freq):
            out.write(f"{f / 1e9:.2f},{s21_model[i]:.4f},{s21_tr[i]:.4f},"
                      f"{result['nf_model'][i]:.4f},{result['nf_tr'][i]:.4f}\n")
    return {"band_s21_error_max_db": s21_error, "band_s21_error_at_ghz": freq[s21_at] / 1e9,
            "band_nf_error_max_db": nf_error, "band_nf_error_at_ghz": freq[nf_at] / 1e9,
            "band_s21_min_model_db": np.min(s21_model), "band_s21_min_transistors_db": np.min(s21_tr),
            "band_nf_max_model_db": np.max(result["nf_model"]),
            "band_nf_max_transistors_db": np.max(result["nf_tr"])}


def tone_index(freq):
    index = int(np.argmin(np.abs(freq - TONE)))
    if abs(freq[index] - TONE) > 1e3:
        raise MeasureError(f"no point at {TONE:g} Hz")
    return index


def at_tone(result, key):
    return result[key][tone_index(result["freq"])]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dablna.model_bench", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--band", action="store_true", help="S21 and NF over the band too")
    parser.add_argument("--selftest-sweep", action="store_true",
                        help="the model's self-test codes against tone level and VTH too")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    start = time.time()
    try:
        folder = Path(args.folder or "")
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
        subckts = read_project(netlist, ROOT)
        transistors, capacitors, blocks = parts(subckts)
        roles = sorted(m.role for m in transistors if m.role)
        if roles != ["m1", "m2", "m3", "m4"]:
            raise NetlistError(f"found devices {roles}, not m1, m2, m3 and m4")
        text = deck(header, netlist, transistors, blocks, frequencies(args.band),
                    squarer_line(subckts))
        output = run_ngspice(folder, "model.sp", text, "model_spice.log")
        run_ngspice(folder, "model_devnoise.sp",
                    noise_deck(header, transistors, read_bias(output, len(transistors)),
                               frequencies(args.band)), "model_devnoise.log")
        result = evaluate(folder, transistors, capacitors, blocks, output, temp_k)
        s21_model = model.db20(at_tone(result, "s21_model"))
        s21_tr = model.db20(at_tone(result, "s21_tr"))
        selftest_figures, path, law = selftest(folder, output, s21_tr, result["search_gain"])
    except KeyError as missing:
        print(f"model: environment lacks {missing}", file=sys.stderr)
        return 1
    except (BenchError, MeasureError, NetlistError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    nf_model = at_tone(result, "nf_model")
    nf_tr = at_tone(result, "nf_tr")
    figures = {
        "s21_error_db": abs(s21_model - s21_tr),
        "s21_model_db": s21_model,
        "s21_transistors_db": s21_tr,
        "s11_model_db": model.db20(at_tone(result, "s11_model")),
        "s11_transistors_db": model.db20(at_tone(result, "s11_tr")),
        "nf_model_db": nf_model,
        "nf_transistors_db": nf_tr,
        "nf_error_db": abs(nf_model - nf_tr),
    }
    for role, dev in sorted(at_tone(result, "devices").items()):
        figures[f"{role}_gm_ms"] = abs(dev.gm) * 1e3
        figures[f"{role}_gds_ms"] = dev.gds * 1e3
        figures[f"{role}_cgs_ff"] = dev.cgs * 1e15
        figures[f"{role}_cgd_ff"] = dev.cgd * 1e15
        figures[f"{role}_drain_noise_over_sid"] = dev.noise[0, 0].real / dev.sid
    figures.update(result["closed_form"])
    figures.update(selftest_figures)
    try:
        if args.band:
            figures.update(band(folder, result))
        if args.selftest_sweep:
            figures.update(selftest_sweep(folder, path, law))
    except (MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["model_run_s"] = time.time() - start
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
