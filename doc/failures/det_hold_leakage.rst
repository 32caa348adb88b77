Detector hold nodes at ground leak at ff_hot
============================================

The first output auto-zero sampled the comparator inputs to vss and to the
vth pin. An off NMOS switch with its gate, source and drain all near 0 V
conducts in weak inversion, and at ff_hot a 0.3/0.13 um switch passes 74 pA
at 20 mV (kit model, ngspice ``.op`` at 85 C). On a 0.43 pF hold node
that is a time constant near 90 ns, so a held signal drooped by a third within
one 30 ns trial and the zero drifted with the history of the search.

We moved both references up by a PMOS gate-source voltage: refp is a PMOS
follower of vss and refn a matched follower of vth. The off switches now see
-0.3 V or less between gate and source at every corner, which cuts their
leakage by more than two decades, and the vth pin still draws no current.
