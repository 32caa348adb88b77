.subckt lna_core g1 s1 d1 x d2 out bias bias_b lna lna_b det det_b idet vdd vss
xstack g1 s1 d1 x d2 vb1 vb2 vdd vss lna_stack
xbuffer d2 out vb4 vdd vss lna_buffer
xbias bias bias_b lna lna_b det det_b vb1 vb2 vb2 vb4 idet vdd vss lna_bias

* WIRE LOADS
xw1 d2 vss cparasitic c=8f
xw2 vb1 vss cparasitic c=5f
xw3 vb2 vss cparasitic c=5f
xw4 vb4 vss cparasitic c=5f
.ends lna_core
