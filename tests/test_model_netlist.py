"""Tests of how the model finds its devices in a netlist typed in here."""

import pytest

from dablna.model_netlist import NetlistError, parts, read_subckts

# the follower as an extractor may write it: M3's source named its drain, and M4 as two
# devices in series on VB4
NETLIST = """\
.subckt dablna_analog d2 rfout vdd vss
xcore d2 rfout vdd vss lna_core
.ends
.subckt lna_core d2 out vdd vss
xbuffer d2 out vb4 vdd vss lna_buffer
.ends
.subckt lna_buffer in out vb4 vdd vss
xm3 src in vdd vss sg13_lv_nmos w=1.8u l=0.13u m=40
xm4 src vb4 m4m vss sg13_lv_nmos w=1u l=0.2u m=40
xm4s m4m vb4 vss vss sg13_lv_nmos w=1u l=0.2u m=40
.ends
"""


def devices(text):
    transistors, _, _ = parts(read_subckts(text))
    return {t.name: t for t in transistors}


def test_a_follower_named_source_first_is_turned_round():
    found = devices(NETLIST)
    m3 = found["xcore.xbuffer.xm3"]
    assert m3.role == "m3"
    assert m3.nodes == ["0", "d2", "src"]
    assert m3.nets == ["vdd", "d2", "xcore.xbuffer.src", "vss"]
    assert m3.m == 40


def test_the_upper_half_of_m4_is_m4_and_the_lower_has_no_role():
    found = devices(NETLIST)
    assert found["xcore.xbuffer.xm4"].role == "m4"
    assert found["xcore.xbuffer.xm4"].nodes == ["src", "vb4", "m4m"]
    assert found["xcore.xbuffer.xm4s"].role is None
    assert found["xcore.xbuffer.xm4s"].nodes == ["m4m", "vb4", "0"]


def test_a_device_in_the_usual_order_keeps_it():
    found = devices(NETLIST.replace("xm3 src in vdd vss", "xm3 vdd in src vss"))
    assert found["xcore.xbuffer.xm3"].nodes == ["0", "d2", "src"]
    assert found["xcore.xbuffer.xm3"].role == "m3"


def test_a_terminal_off_the_model_fails():
    text = NETLIST.replace(".subckt dablna_analog d2 rfout vdd vss\n",
                           ".subckt dablna_analog d2 rfout vdd vss\nxq d2 nokit vss vss sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(NetlistError, match="does not hold"):
        devices(text)
