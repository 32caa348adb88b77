Bias start-up stayed on after start
===================================

The start-up's sense device was a 2 um by 0.13 um NMOS on the gate of the
core's NMOS diode. That gate sits at the VGS of a 1 um long device, which at
ss_cold (0.506 V) is below the short device's threshold (0.519 V), so the
sense device could not pull down against the 0.3 um by 4 um pull-up. The
injector then kept 10.3 uA flowing into the PMOS diode, which carried
31.2 uA where the resistor branch carried 21.0 uA, and every mirror output was
49 % high. A DC operating point of lna_core at each corner (an ``op`` deck
printing ``@n.xcore.xbias.xms1.nsg13_lv_nmos[ids]``) gave 10.3 uA at ss_cold,
6.6 uA at ff_cold and 0.68 uA at tt in the injector. The startup bench read
only the resistor branch and passed.

Fix: the sense device is a copy of the core's NMOS diode (4 um by 1 um), so
its threshold tracks the gate it senses and it sinks the core current against
the pull-up's 2 to 4 uA at every corner. The same operating point then gave
at most 0.6 nA in the injector (ff_hot) and st below 16 mV at every corner.
