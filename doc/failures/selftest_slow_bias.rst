Self-test wrong at the slow corners on the redrawn core
=======================================================

With the bias copies, the 7.5 mW budget and the redrawn core, the first whole
run (``signoff run signoff/dablna.toml``) gave no self-test figure at ss_cold,
ss_hot and one mismatch sample at tt: the measurement found an attenuator
step that moved the detector by far more or less than 1 dB. At ss_cold the
comparator read low at the first LNA trial with the detector 65 mV over the
threshold, and then high at every bypass trial with it 16 to 20 mV under, so
the bypass search ran to code 31. At ss_hot the first LNA trial came with the
detector still rising (20 mV against 88 mV at tt).

Cause: the sequencer gave the bias 100 ns of wake and auto-zero and the LNA
100 ns of wake. On the extracted core the constant-gm core's PMOS line (vp)
still moves by 26 mV between 60 and 100 ns after enable at ss_hot, so the
detector's current and its stored zero move after auto-zero, and the
follower's VB4 loop starts only once the core is up and then slews its 20 uA
into about 1 pF (wake-up bench at ss_hot, 108 ns).

Fix: ``T_AZ`` at 20 cycles and ``T_WAKE`` at 16 cycles, with the self-test
bench run to 940 ns. Copies of the ss_cold and ss_hot self-test decks with
the sequencer so built read LNA codes 21 and 19, bypass codes 8 and 6, and
error_db 1.89 and 1.83 dB against 2 dB; the deck at ss_cold with the old
timing failed as in the whole run. A run is 16 cycles longer.
