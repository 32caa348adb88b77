Detector reference started too slowly for auto-zero
===================================================

The first Widlar reference ran at 1.8 uA at ss_cold, and its PMOS diode had to
pull the gates of every PMOS source (about 1 pF) down from vdd. ``det_az`` at
ss_cold saw ref_bias settle after more than 250 ns, and the zero after
auto-zero came out at 218 mV. The 1 pF that decoupled the squarer gate then
needed another 80 ns.

The reference now runs at 5 uA at tt, every PMOS copy is 0.5 um long, and two
200 fF capacitors from en_b and en take ref_bias and the squarer gate most of
the way as the detector turns on. Both settle within 40 ns of en at ss_cold.
