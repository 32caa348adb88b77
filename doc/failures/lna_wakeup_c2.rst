Wake-up slowed by a large C2
============================

During the retune of the stack, C2 was raised to 5.4 pF to pass more of the
first stage's output to the wider M2. The wake-up then took 104 ns at tt and
129 ns at ss_hot, which misses the 100 ns stretch (``signoff sim
signoff/dablna.toml wakeup --corner tt,ss_hot``).

Cause: in power-down VB2 parks at VDD and M2 pulls node X and M1's drain up
to about 1 V. At enable M1 pulls them down to 0.3 V, C2 couples that step onto
M2's gate, and through the 3 k gate feed VB2 fell to 0.5 V. VB2 then rose
only as fast as xmfb's 40 uA could recharge C2 (``make lna-wake`` node
waveforms).

Fix: C2 is 2.4 pF, which keeps S21 at 8 GHz within 0.8 dB of the first
circuit at every corner, and xmfb is four units (about 80 uA at tt). With
C2 at 2.4 pF and the first xmfb the same bench gave 48.5 ns at tt and 66.0 ns
at ss_hot; with both changes it gave 35.8 ns at tt and 54.2 ns at worst
(ss_cold) over the five corners.
