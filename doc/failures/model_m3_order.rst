Model bench lost M3 on the redrawn follower
===========================================

After M4 became two devices in series and the core was extracted again, the
model bench stopped at every corner with "found devices m1, m2, m4, not m1,
m2, m3 and m4" (``.ci/run`` on a clean clone of 27b0b5f,
2026-12-26). Magic had named M3's source as its drain, and the finger merge
keeps the first finger's order, so the line read ``src in vdd``; the model
finds each device by its drain and gate nets.

Fix: a transistor whose terminals match a role only with drain and source
swapped is turned round (``dablna/model_netlist.py``,
``tests/test_model_netlist.py``). The node between M4 and M4S is a model node
as well: with M4's source taken at AC ground the model read 0.11 dB from the
transistors at tt, and with it 0.0037 dB (``signoff sim signoff/dablna.toml
model --corner tt,ff_hot``).
