Detector preamp in triode at ff_hot in the whole IP
===================================================

In the first full sign-off run the self-test at ff_hot (1.26 V, 85 C) ended
with the bypass search at code 0 and RANGE set, while the LNA search stopped
at 16 instead of 23. The detected level at code 16 was 24 mV against 141 mV
at tt. The detector block benches had shown only 1.4 dB between tt and
ff_hot, because they feed ``ibias`` from an ideal 10 uA source. In the whole
IP the current comes from lna_bias, and the squarer load drop in the probed
self-test run (``signoff sim``, selftest deck with the detector nodes saved)
put it near 15 uA at ff_hot.

The first pair's inputs sit at the input follower level, about 0.26 V. With
the rhigh tails and the larger bias the first-stage loads rose to 0.55 V,
and the stage gain fell to 1.35 (from the held-level steps at the first
strobe). The tail node was not saved in that run; with a gate-source voltage
near 0.35 V it sits about 60 mV above the loads.

A first fix mirrored both tails from ``ref_bias`` at 3.5 times the reference
diode. The reference sink works at 0.75 V of drain against 0.32 V on the
``ibias`` diode, so channel-length modulation made the tails 28 uA at tt, and
at ff_hot the loads reached 0.76 V, 20 mV under the tail. The LNA search then
stopped at code 5.

The tails are now scaled down from that measurement: about 18 uA for the
first stage, which puts 0.3 V on its loads at tt, and 23 uA for the second,
whose inputs sit at the first stage's output level. In the probed self-test
run at ff_hot the first-stage loads sit at 0.48 V under a 0.595 V tail, so
the pair keeps 0.11 V of drain-source voltage, and the second pair keeps
0.19 to 0.24 V. The self-test runs of that circuit gave codes 24/6 at tt, 21/3 at ff_hot and
26/7 at ss_cold with no range flag (see the results table of the README for
the sign-off run).
