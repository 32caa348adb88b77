Preamp with PMOS bleed loads lost headroom at the corners
=========================================================

To raise the preamp gain we let PMOS current sources carry part of the pair
current, so that a 107 kohm rppd load dropped only 0.43 V. The bleed current
came from an NMOS mirror of ibias with a different drain voltage than the
pair's tail and then through a PMOS mirror, so its ratio to the pair current
moved with the corner. The load drop was 0.16 V at ss_cold and 0.69 V at
ff_hot, where the pair sat 80 mV above its tail and the gain fell from 9 to
3.

We dropped the bleed. Gain now comes from two resistively loaded PMOS stages
with their own input coupling and 0.3 V across each load.
