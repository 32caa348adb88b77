import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# RULES
TIE_REACH = 20.0  # LU.b, um
CIRCLE_POINTS = 64
STEP = 0.005

# (figure, layer, width above, run above, space at least), in um
WIDE_SPACES = [
    ("metal1_space_wide", "Metal1", 0.3, 1.0, 0.22),
    ("metal1_space_10um", "Metal1", 10.0, 10.0, 0.6),
    *((f"metal{n}_space_wide", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"metal{n}_space_10um", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    ("topmetal2_space_wide", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def layer_numbers():
    """{name: (layer, datatype)} of the drawing purposes in the kit's layer table."""
    if not os.environ.get("PDK_ROOT"):
        raise RuleError("PDK_ROOT is not set, so the kit's layer table cannot be found")
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer table {path}: {error.strerror}") from None
    found = {name: (int(layer), int(datatype)) for name, layer, datatype in
             re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)", text)}
    wanted = {"Activ", "pSD", "NWell", "Cont", "TopMetal2", *(f"Metal{n}" for n in range(1, 6))}
    if missing := wanted - found.keys():
        raise RuleError(f"the layer table {path} lacks {', '.join(sorted(missing))}")
    return found


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layers, name):
    index = layout.find_layer(*layers[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def circle(radius):
    """An inscribed polygon, so that a reach read from it is never short."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


# LU.B
def tie_distance(layout, cell, layers):
    """Farthest distance from any N+ area outside a well to a contacted substrate tie, in um."""
    active = region(layout, cell, layers, "Activ")
    implant = region(layout, cell, layers, "pSD")
    well = region(layout, cell, layers, "NWell")
    contacts = region(layout, cell, layers, "Cont")
    n_plus = (active - implant) - well
    ties = ((active & implant) - well).interacting(contacts)
    if n_plus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, len(n_plus)

    def covered(distance):
        return (n_plus - ties.minkowski_sum(circle(distance / layout.dbu))).is_empty()

    high = TIE_REACH
    while not covered(high):
        high *= 2
        if high > 1e4:
            return math.inf, len(n_plus)
    low = 0.0
    while high - low > STEP:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    far = n_plus - ties.minkowski_sum(circle(TIE_REACH / layout.dbu))
    return high, len(n_plus.interacting(far))


# WIDE-LINE SPACE
def wide_space(layout, cell, layers, layer, width, run, space):
    """Smallest space beside a line wider than width over a run above run, and the places under space."""
    metal = region(layout, cell, layers, layer)
    half = round((width / 2) / layout.dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    # The wide parts lie inside the metal, which would shield every pair.
    window = round(10 * space / layout.dbu)
    pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian, None,
                                   round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return None, 0
    distances = [pair.distance() * layout.dbu for pair in pairs.each()]
    close = db.EdgePairs([pair for pair in pairs.each() if pair.distance() * layout.dbu < space - 1e-9])
    return min(distances), len(close.polygons().merged())


def check(path, layers):
    """Figures of one layout and the number of violations."""
    layout, cell = read(path)
    figures, violations = {}, 0
    worst, count = tie_distance(layout, cell, layers)
    figures[f"{cell.name}.lu_b_tie_distance_um"] = worst
    figures[f"{cell.name}.lu_b_violations"] = count
    violations += count
    for name, layer, width, run, space in WIDE_SPACES:
        worst, count = wide_space(layout, cell, layers, layer, width, run, space)
        figures[f"{cell.name}.{name}_um"] = worst
        figures[f"{cell.name}.{name}_violations"] = count
        violations += count
    return figures, violations


def shown(value):
    if value is None:
        return "none"
    if isinstance(value, int):
        return str(value)
    return "inf" if math.isinf(value) else f"{value:.3f}"


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    try:
        layers = layer_numbers()
        total = 0
        for path in paths:
            figures, violations = check(path, layers)
            for name, value in figures.items():
                print(f"{name} = {shown(value)}")
            total += violations
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    if total:
        print(f"rules: {total} violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
