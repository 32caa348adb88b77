"""Tests of the finger merge on small netlists typed in here."""

import pytest

from dablna.fingers import FingerError, merge, number

# three fingers of one device, the middle one flipped as Magic writes shared diffusions,
# a second device on other nets, a dummy with all four terminals on vss, and a capacitor
CELL = """\
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u rfmode=1
X1 s g d b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u rfmode=1
X2 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u rfmode=1
X3 s g b b sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u
X4 b b b b sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.13u
C5 d b 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_become_one_device_with_their_total_junctions():
    out = merge(CELL)
    rows = devices(out)
    assert len(rows) == 3
    first = rows[0]
    assert first[:6] == ["X0", "d", "g", "s", "b", "sg13_lv_nmos"]
    p = params(first)
    assert p["m"] == "3"
    assert p["w"] == "2u" and p["l"] == "0.13u" and p["rfmode"] == "1"
    # on d: 0.68p + 0.38p (X1's source) + 0.38p = 1.44p over 3 fingers
    assert number(p["ad"]) == pytest.approx(0.48e-12, rel=1e-6)
    # on s: 0.38p + 0.38p (X1's drain) + 0.68p = 1.44p over 3
    assert number(p["as"]) == pytest.approx(0.48e-12, rel=1e-6)
    assert number(p["pd"]) == pytest.approx((4.68 + 2.38 + 2.38) / 3 * 1e-6, rel=1e-6)
    assert number(p["ps"]) == pytest.approx((2.38 + 2.38 + 4.68) / 3 * 1e-6, rel=1e-6)


def test_unequal_sides_keep_their_own_areas_in_either_order():
    flipped = CELL.replace("X0 d g s b", "X0 s g d b", 1)
    for text in (CELL, flipped):
        rows = devices(merge(text))
        first = rows[0]
        p = params(first)
        drain = first[1]
        area = {first[1]: number(p["ad"]), first[3]: number(p["as"])}
        assert drain in ("d", "s")
        assert sum(area.values()) * 3 == pytest.approx(2.88e-12, rel=1e-6)
    # X0 flipped moves its 0.68p drain onto s: s has 1.74p, d has 1.14p
    p = params(devices(merge(flipped))[0])
    first = devices(merge(flipped))[0]
    area = {first[1]: number(p["ad"]), first[3]: number(p["as"])}
    assert area["s"] == pytest.approx(1.74e-12 / 3, rel=1e-6)
    assert area["d"] == pytest.approx(1.14e-12 / 3, rel=1e-6)


def test_other_devices_and_lines_are_kept():
    out = merge(CELL)
    rows = devices(out)
    assert params(rows[1])["m"] == "1" and rows[1][1:5] == ["s", "g", "b", "b"]
    dummy = params(rows[2])
    # a dummy with drain and source on one net keeps its total area, split over both sides
    assert number(dummy["ad"]) + number(dummy["as"]) == pytest.approx(0.8e-12, rel=1e-6)
    assert "C5 d b 1.5f\n" in out
    assert out.startswith(".subckt cell d g s b\n") and out.endswith(".ends cell\n")


@pytest.mark.parametrize("bad", [
    CELL.replace("ad=0.68p", "ad=0.68q", 1),
    CELL.replace(" ps=2.38u", "", 1),
    CELL.replace("rfmode=1\nX1", "rfmode=1 m=2\nX1", 1),
    CELL.replace(".ends cell\n", ""),
    CELL.replace("X3 s g b b", "+ X3 s g b b", 1),
    CELL.replace("w=1u l=0.13u\nX4", "w=1u l=0.13u junk\nX4", 1),
])
def test_garbled_input_fails(bad):
    with pytest.raises(FingerError):
        merge(bad)
