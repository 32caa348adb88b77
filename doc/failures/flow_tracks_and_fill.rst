Sequencer flow: routing tracks and decap fill
=============================================

The kit's stock OpenROAD flow did not route the sequencer cleanly as the
platform sets it up. Its routing tracks miss the standard cells' grid, and
decap cells placed before detailed routing break the detailed route. The
logs of those failing runs were not kept, so their violation counts are not
recorded here.

Fix
---

``flow/make_tracks.tcl`` lays the tracks on the cells' pitch (0.48 um in x
and 0.42 um in y on Metal1 to Metal5), and ``FILL_CELLS`` lists only the
fillers ``sg13g2_fill_1`` and ``sg13g2_fill_2`` (note "Sequencer flow",
section "Settings"). With both, ``signoff sim signoff/dablna.toml flow
--corner tt --samples 0`` on 2026-12-25 read ``route_violations = 0``.
