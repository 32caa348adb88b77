Model bench found no operating point at ss_cold
===============================================

With the switch in Mb's drain, the model deck's operating point at ss_cold
failed gmin and source stepping, singular at the constant-gm resistors' node
nsb, and ngspice's transient fallback ran for more than 30 minutes in
``.ci/run`` (commit 03d003f, 2026-12-26), which was then stopped. The other
benches, whose decks hold one IP, found their points; the model deck holds
several copies of the IP.

Fix: 1 Tohm from every node in the model deck (``rshunt=1e12``). A copy of
that run with it ended in 2.5 minutes, and the model row read 0.0033 to
0.0039 dB at the five corners (``signoff sim signoff/dablna.toml model``,
then ``.ci/run`` on 5203d54).
