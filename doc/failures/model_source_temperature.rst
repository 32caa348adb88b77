Source resistor at 317 K in the noise runs
==========================================

The model bench read the model's NF 0.25 to 0.28 dB below the transistors'
``.noise`` at every corner (``signoff sim signoff/dablna.toml model --corner
C --samples 0``, 2026-12-25). Taking each device's noise from a noise run of
its copy in place of the operating point's ``sid`` closed only 0.05 dB of it.

Cause
-----

The deck gave the 50 ohm source ``temp=16.85`` for 290 K. A trial deck with
one 50 ohm resistor in ngspice 45 gave it the noise of 317.15 K at a
circuit temperature of 27, -40 and 85 C alike, while ``dtemp`` moved it as
expected. The noise contributions of the tt run showed the source at 317 K,
and with the source taken at 290 K the transistors' NF is 2.566 dB, against
the model's 2.565 dB.

Fix
---

The source resistor is noiseless in the model bench, and the noise factor is
1 + inoise² / (4 k 290 K x 50 ohm). The NF error is now below 0.01 dB.

``benches/noise.sp``, the bench of the locked nf row, gave its source the
same ``temp=16.85`` and took the noise factor as inoise² / (4 k 290 K x
50 ohm), so its NF held the source's noise at 317 K. In the model bench's
receive deck the same source gave 2.785 dB at tt against 2.566 dB at 290 K.
The noise bench and ``dablna.noise`` now take the same fix, as does the
block bench ``lna_ac``. With it ``signoff sim signoff/dablna.toml noise``
read the highest NF in the band at 2.83 dB at tt and 3.39 dB at ss_hot,
where the same deck with the 317 K source read 3.06 and 3.57 dB.
