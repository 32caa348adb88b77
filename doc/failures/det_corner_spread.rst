Crossing level moved by more than 3 dB at ss_cold
=================================================

A squarer near weak inversion at a fixed 10 uA rectifies roughly in
proportion to 1/T squared, and a preamp with a MOS tail and rppd loads adds
another 1/T. With that preamp the crossing level moved from -30.6 dBm at tt
to -33.7 dBm at ss_cold and -28.3 dBm at ff_hot (det_cross, one stage,
threshold 29 mV), so ss_cold missed the 3 dB window. A squarer at half the
width moved the same amount, and the rppd loads add about 0.8 dB between the
res corners.

The preamp tails are now rhigh resistors. Their current is the tail voltage
over rhigh, whose -2300 ppm/K and wider process spread raise the gain at the
hot and fast corners where the squarer gives least.
