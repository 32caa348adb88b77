.subckt lna_core g1 s1 d1 x d2 out bias bias_b lna lna_b det det_b idet vdd vss
xstack g1 s1 d1 x d2 vb1 vb2 d1r vb1 vdd vss lna_stack
xbuffer d2 out vb4 sense4 vdd vss lna_buffer
xbias bias bias_b lna lna_b det det_b vb1 vb2 vb2 d1r vb4 sense4 idet vdd vss lna_bias

* WIRE LOADS
* The straps between the three cells as lna_core places them (make layout prints their
* lengths), 0.3 um on Metal4 and Metal5 at about 0.061 fF/um to substrate (the kit's
* Magic rules: 8.9 aF/um2 and 29.1 aF/um of edge on Metal4). The extracted cells carry
* everything inside their own outlines; these carry only the straps.
xw1 d2 vss cparasitic c=8f      ; 25.0 um, 1.5 fF, with the via stack to M3's gate: kept at 8 fF
xw2 vb1 vss cparasitic c=5f     ; 8.1 um and 4.2 um to the stack's sense pin, 0.75 fF, rounded up
xw3 vb2 vss cparasitic c=5f     ; 9.9 um and 13.9 um of the servo's strap, 1.45 fF, rounded up
xw4 vb4 vss cparasitic c=6f     ; 80.4 um, 4.9 fF
xw5 d1r vss cparasitic c=2f     ; 17.1 um, 1.0 fF
xw7 sense4 vss cparasitic c=6f  ; 72.0 um, 4.4 fF
.ends lna_core
