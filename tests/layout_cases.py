import sys

import klayout.db as db

ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, METAL2, METAL3, METAL4, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (134, 0)


def draw(path, faulty, swapped):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cases")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # substrate tie, and N+ whose far corner is 13 um from it
    box(ACTIV, 0, 0, 2, 2)
    box(PSD, -0.1, -0.1, 2.1, 2.1)
    box(CONT, 0.9, 0.9, 1.06, 1.06)
    box(ACTIV, 5, 0, 15, 2)
    if faulty:
        box(ACTIV, 30, 0, 32, 2)  # 30 um out

    # Metal1: a 0.5 um line with neighbours 0.30 and 0.25 um away, 5 um along
    gaps = [0.30, 0.25] if not swapped else [0.25, 0.30]
    for row, gap in enumerate(gaps):
        y = 10 + 5 * row
        box(METAL1, 0, y, 5, y + 0.5)
        box(METAL1, 0, y + 0.5 + gap, 5, y + 0.7 + gap)
    if faulty:
        box(METAL1, 0, 20, 5, 20.5)
        box(METAL1, 0, 20.7, 5, 20.9)  # 0.20 um

    # Metal3 0.26 um and, when faulty, Metal4 0.23 um beside 0.5 um lines
    box(METAL3, 10, 10, 15, 10.5)
    box(METAL3, 10, 10.76, 15, 10.96)
    if faulty:
        box(METAL4, 10, 15, 15, 15.5)
        box(METAL4, 10, 15.73, 15, 15.93)

    # Metal2: a 12 um plate with a line 0.7 um (faulty: 0.5 um) along it
    gap = 0.5 if faulty else 0.7
    box(METAL2, 20, 10, 32, 22)
    box(METAL2, 32 + gap, 10, 32.5 + gap, 22)

    # TopMetal2: a 6 um line, 60 um long, 5.5 um (faulty: 4 um) from another
    gap = 4.0 if faulty else 5.5
    box(TOPMETAL2, 0, 40, 60, 46)
    box(TOPMETAL2, 0, 46 + gap, 60, 48 + gap)

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 3 or sys.argv[2] not in ("clean", "faulty"):
        sys.exit("usage: layout_cases.py OUT.gds clean|faulty [swapped]")
    draw(sys.argv[1], sys.argv[2] == "faulty", "swapped" in sys.argv[3:])
