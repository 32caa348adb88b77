TEST edge before CLK started no run
===================================

The TEST synchroniser was two flops on CLK that reset to 1, so that a TEST
pin held high through reset would not read as a rising edge. A tester that
raises TEST after reset and only then starts CLK got no edge either: the
flops already read 1 when the clock arrived, and the part never ran. The
powerdown bench, with TEST rising at 250 ns while CLK is stopped and CLK
returning at 305 ns, drew 1.25 uA from 560 to 600 ns at ff_hot (``signoff
sim signoff/dablna.toml powerdown --corner ff_hot``) where a run draws
9.5 mA.

Fix: a request flop clocked by TEST itself catches the edge without CLK. It
is cleared by reset and held cleared while a run is busy, and its output is
synchronised to CLK with an edge register. The same bench then drew 9.49 mA
in that window, and the Icarus testbench has the case.
