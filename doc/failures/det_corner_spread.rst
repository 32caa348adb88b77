Crossing level moved by more than 3 dB at ss_cold
=================================================

A squarer near weak inversion at a fixed 10 uA rectifies roughly in
proportion to 1/T squared, and a preamp with a MOS tail and rppd loads adds
another 1/T. With that preamp the crossing level moved from -30.6 dBm at tt
to -33.7 dBm at ss_cold and -28.3 dBm at ff_hot (det_cross, one NMOS stage,
threshold 29 mV), so ss_cold missed the 3 dB window. A squarer at half the
width moved by the same amount, and the rppd loads add about 0.8 dB between
the res corners.

The preamp tails are now rhigh resistors from vdd. The pair current rises
with vdd and at the bcs corner, which lifts the gain at the fast corners
where the squarer gives least. The detected level at -31 dBm now spans
+2.1 dB (ss_cold) to -1.4 dB (ff_hot) around tt in det_gain.

The rhigh tails were later replaced by mirrors of the constant-gm current,
because with the bias of the whole IP they put the first pair in triode at
ff_hot (see the note on that failure).
