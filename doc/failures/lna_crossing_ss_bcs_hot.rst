Stack headroom at slow MOS with low-resistance passives
======================================================

Seen in ``make crossings`` (note "Crossings outside the sign-off corners"),
first on the schematic, then on the extracted core: at ss_bcs_hot (ss MOS,
bcs passives, 1.14 V, 85 C) M1 carries 5.25 mA, keeps 5.8 mV of VDS above
VDSAT (6.2 mV with L5 at 1.6 nH), VB2 sits 0.16 mV under VDD, and the
servo's ac run finds no unity crossing because the loop has left
regulation. S21, S11 and NF still hold there (13.78 dB, -10.47 dB, 3.60 dB
with Lout, and 14.99 dB, -8.84 dB, 3.39 dB with L5 at 1.6 nH and the noise
bench's source noiseless, 2026-12-25).

Cause: the constant-gm reference sets gm by its rppd resistor, so its current
goes as one over the MOS mobility and the square of the resistance. Slow hot
MOS and low-resistance rppd both raise it, and the five sign-off corners never
pair them: ss_hot has wcs resistors and gives M1 4.12 mA. At 5.25 mA, M1's
VDSAT, M2's VGS and L3's DC drop together take the whole 1.14 V.

Three attempts, each on the schematic with ``signoff sim
benches/blocks/crossings.toml sparam servo --corner ss_bcs_hot`` and
``signoff sim signoff/dablna.toml sparam --corner ss_cold``; none adopted:

1. M2 at 120 um (m=30) with its replica at 2 um and RD2 4 um long, to lower
   M2's VGS: 32.5 mV of VB2 room and 28.4 mV of M1 margin at ss_bcs_hot, but
   M2's Miller capacitance on the first tank took S21 at ss_cold to 9.57 dB,
   under the 10 dB row.
2. The same with L3 at 2.3 nH to retune the first tank: S21 at ss_cold
   9.75 dB.
3. L3 at 2.0 nH: the stack is no longer stable at ss_cold (mu_min -0.42).

Status: open. The crossing stands in ``signoff/pending`` as
``crossing_ss_bcs_hot`` with the figures above. The analysis points at the
reference: a current that does not rise with low rppd at slow MOS would keep
M1 near its ss_hot current there. That is a change of the bias core and was
not tried.

With the stack copy at M1's own drain voltage, the 7.5 mW budget and the
flat band, the crossing on the extracted core reads M1 at 4.38 mA with
56.1 mV above VDSAT, so M1's row would now hold there, while VB2 is 0.50 mV
under VDD and the servo is still out of regulation (``signoff sim
benches/blocks/crossings.toml sparam servo noise --corner ss_bcs_hot
--samples 0``). The cause is the same reference current, and the row stays
open.
