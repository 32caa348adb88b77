Detector drew 2.1 uA while off at ff_hot
========================================

``det_az`` at ff_hot gave 2.1 uA of supply current with en low, where the
first circuit drew 110 nA. The wide Widlar device (160 um) leaked 1.4 uA and
the input follower sinks 0.32 uA each, from an ``op`` of the detector at
ff_hot with en low reading each device's current. Both now have a switch in
their source path that opens while the detector is off, and ``det_az`` gives
51 nA at ff_hot.
