# dablna

dablna is a duty-cycled low-noise amplifier for the 6.2 to 9.7 GHz upper UWB
band, for the ranging radio of a microcontroller. It is built on IHP SG13G2
with sg13_lv MOS from a regulated 1.2 V rail. Two common-source stages share
one 4 mA drain current (current reuse): M1 is tuned to the low end of the
band and M2 to the high end, and a source follower drives the 50 ohm output.
A constant-gm bias with start-up wakes the LNA from EN. A self-test measures
the gain with an on-chip 5-bit attenuator, a squaring detector with auto-zero
and a StrongARM comparator under a SystemVerilog sequencer, and reports it to
a tester as digital bits, with no RF probing.

```
                      receive path
  RFIN --pad--+--Cin--+--Lg--M1(Ls)--L3--X--M2--L5--[SF M3/M4]--Cout--+--pad-- RFOUT
              |       Lsh       \___C2____/ ^ VB2 servo               +--Lout (1.8 nH to ground)
              |                                                      +--S_B--+   +--R_TERM (88 ohm, self-test)
             S_T                                                     |       |   +--detector (auto-zero)--StrongARM--sequencer
              |                                                      |       |
  TONE --pad--[5-bit rsil attenuator]--[test pad, rppd]--node T------+-------+
```

## Ports

| port | kind | description |
|---|---|---|
| VDD, VSS | supply | analog rail, 1.14 to 1.26 V |
| VDDD | supply | digital rail of the sequencer, equal to VDD |
| RFIN, RFOUT | RF | 50 ohm input and output, AC-coupled, 100 fF of pad each |
| TONE | RF | 8 GHz test tone from the transmit synthesiser |
| EN | digital in | receive enable; the LNA follows it without a clock outside a self-test |
| TEST | digital in | a rising edge starts a self-test, also one that comes after reset but before CLK starts; an edge during a run is ignored; TEST must stay high through a run. TEST falling turns every self-test enable off at once, but the run ends only once CLK has sampled TEST low (three CLK edges); until then a new TEST edge is ignored, and if TEST is high again when CLK returns, the interrupted run resumes with its earlier auto-zero. To end a run, TEST stays low for at least three CLK edges |
| CLK | digital in | 100 MHz sequencer clock, needed only during a self-test and free to stop outside one |
| RST_N | digital in | asynchronous reset, active low |
| VTH | analog in | detector threshold, a DC voltage through 1 kohm; 22 mV in the level plan, which puts both searches 4 codes or more inside their range at every corner without mismatch; for the fast corners under mismatch see `signoff/pending` (`selftest_margin_ff_mismatch`) |
| LIM_LO[4:0], LIM_HI[4:0] | digital in | gain limits in dB, static during a run |
| GAIN[4:0] | digital out | LNA code less bypass code, floored at 0 |
| DONE, PASS, FAIL, RANGE | digital out | run finished, verdict, and a search that left its code range; PASS needs LIM_LO <= GAIN <= LIM_HI and RANGE low |

## Results

The LNA core (lna_stack, lna_buffer, lna_bias) is drawn and every row runs on
it as extracted (capacitance only, fingers merged); the pads, input network,
inductors with RD2, self-test path, detector and comparator are schematics,
with estimated wire loads, and the sequencer is its RTL under co-simulation.
signoff labels a row "met on the schematic" for that reason, and the
datasheet marks it "extracted core". The figures are from `.ci/run` on a
clean clone of commit 5203d54 with an empty HOME on 2026-12-26 (signoff
1.6c), in which `signoff run signoff/dablna.toml` ends `SIGNOFF OPEN`: every
row passes but the two power-down rows, which stand in `signoff/pending`.
The power-down bench runs the sequencer as the flow routes it, on the kit's
cell netlists, for its current into VDDD. The datasheet (`doc/datasheet.rst`)
gives every row at typical and at its worst corner, with the curves.

| figure | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| S21, 6.2 to 9.7 GHz, lowest | at least 10 dB | 13.34 dB | 11.06 dB (ss_cold) | met |
| S21 ripple in band | at most 2 dB | 1.06 dB | 1.41 dB (ss_cold) | met |
| NF from .noise, highest in band | at most 5.5 dB | 3.90 dB | 4.68 dB (ss_hot) | met |
| S11 with pads, highest in band | at most -6 dB | -10.67 dB | -9.61 dB (ss_cold) | met |
| S22 with pads, highest in band | at most -10 dB | -15.72 dB | -13.66 dB (ff_hot) | met |
| stability factor mu, 0.1 to 30 GHz | at least 1 | 1.233 | 1.208 (ss_cold) | met |
| M1 VDS above VDSAT at ss_cold, M2 the same, 8 samples | at least 0 | | 74.1 mV, 646.0 mV | met |
| M1 VDS above VDSAT at ss_hot and ff_hot, 8 samples | at least 25 mV | 89.5 mV | 67.4 mV (ss_hot) | met |
| VB2 under VDD at ss_hot and ff_hot, 8 samples | at least 15 mV | 147.1 mV | 56.2 mV (ss_hot) | met |
| sigma of M1's current over its mean, 8 samples | at most 5 % | 3.18 % | (typical only) | met |
| phase margin of the VB2, VB1 and VB4 loops | at least 45 degrees | 66.5, 91.3, 55.8 | 52.4, 90.1, 47.2 (ff_cold) | met |
| supply power, enabled | at most 7.5 mW at tt, 15 mW at every corner | 7.00 mW | 10.64 mW (ff_hot) | met |
| power-down current into VDD and VDDD together | at most 2 uA | | 3.48 uA (ff_hot): 0.79 uA into VDD, 2.69 uA into VDDD | missed (pending) |
| wake-up to within 1 dB of final | at most 250 ns | 77.3 ns | 111.7 ns (ss_hot) | met |
| wake-up, stretch | at most 100 ns | 77.3 ns | 111.7 ns (ss_hot) | missed (pending) |
| bias current at 300 ns over its value at 2.1 us | 0.99 to 1.01 | 1.0000 | 1.0002 (ss_hot) | met |
| bias current at 2.1 us from an all-zero start | at least 5 uA | 21.8 uA | 15.6 uA (ss_cold) | met |
| 8 GHz gain of the whole IP after enable (main_tt, main) | at least 10 dB | 14.09 dB | 11.88 dB (ss_cold) | met |
| self-test gain against the ac S21 at 8 GHz, with 1 dB of quantisation added | at most 2 dB | 1.56 dB | 1.92 dB (ss_cold) | met |
| the same over 8 mismatch samples at tt | at most 2 dB | | 1.56 dB (sample 2) | met |
| pass and fail bits agree | 1 | 1 | 1 (all) | met |
| IIP3, two tones near 8 GHz, stretch | at least -12 dBm | -14.14 dBm | (typical only) | missed (pending) |
| model S21 at 8 GHz against the transistors | at most 0.5 dB | 0.0037 dB | 0.0039 dB (ff_cold) | met (model) |
| sequencer bench around the model: failures, checks | 0, at least 64 | 0, 521167 | | met (RTL) |
| outputs unknown after reset in Icarus | 0 | 0 | | met (RTL) |
| routed sequencer, setup and hold slack at the slow corner | at least 0 ns | | 4.174 ns, 0.348 ns | met (routed) |
| the same at the fast corner | at least 0 ns | | 5.695 ns, 0.089 ns | met (routed) |
| violations after detailed routing | 0 | | 0 | met (routed) |

The self-test codes of that run:

| corner | LNA code | bypass code | GAIN | S21 at 8 GHz |
|---|---|---|---|---|
| ss_cold | 21 | 8 | 13 | 11.73 dB |
| ss_hot | 19 | 6 | 13 | 12.15 dB |
| tt | 21 | 7 | 14 | 14.00 dB |
| ff_cold | 24 | 8 | 16 | 15.56 dB |
| ff_hot | 22 | 5 | 17 | 15.99 dB |

Every search ends at least 5 codes inside its range. The drawn core alone
(`signoff run signoff/core.toml`, in the same `.ci/run`) passes drc, lvs and pex with
its S21 row and its planted fault, and reads `SIGNOFF PASS`.
`signoff/pending` holds the project's own items that stay unmet, each with
its attempts: block figures of the self-test path that miss their budgets
in the plan, the ss_bcs_hot crossing, the fast-corner mismatch record of the
self-test, the self-test bench's run time and CI's, the IIP3 stretch row, the
wake-up stretch row at ss_hot, and the power-down current (note "Power-down
current above 2 uA once VDDD is counted").

## Use

Two commands set up and check everything on a fresh machine:

| command | what it does |
|---|---|
| `make signoff` | creates the Python environment, compiles the sequencer for co-simulation, routes it with the stock flow and types out its gate-level netlist for the power-down bench, draws and extracts the core, and runs the main job: `signoff run signoff/core.toml` (the drawn core alone), then `signoff run signoff/dablna.toml` (the whole IP on the extracted core) |
| `make test` | runs the sequencer's self-checking Icarus testbench on the model's cases (directly and through the co-simulation wrapper) and its reset test, our own layout rule check, and the tests of the measurement, model, datasheet, layout-rule and netlist code |

The project needs `signoff`, the sign-off command installed on the machine,
which runs every bench at every corner and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints. The project also uses ngspice 45 with
d_cosim, Icarus Verilog 13, Magic with the IHP SG13G2 kit under `PDK_ROOT`,
KLayout's Python module (the Python named by `PYTHON_EXE`), GNU make and
Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest from PyPI
(`requirements.txt`). CI (`.ci/run`) installs the packages, runs `make all`
and `make test`, then `signoff run` on every configuration in `signoff/`.

Other targets, each outside sign-off:

| command | what it does |
|---|---|
| `make layout` | draws lna_stack, lna_buffer, lna_bias and lna_core with Magic (`layout/core.tcl`) into `build/layout/` |
| `make pex` | extracts the three cells and merges the fingers of their larger devices (`dablna/fingers.py`) into `build/pex/`, the netlists that the benches simulate |
| `make layout-rules`, `make layout-picture` | our own check of LU.b and the wide-line spaces; the picture `doc/core_layout.png` |
| `make crossings` | each block's shortest bench at the five crossings of process, supply, temperature and passives that the sign-off corners leave out |
| `make selftest-mismatch` | eight mismatch samples of the self-test at ff_hot and at ff_cold |
| `make iip3` | the two-tone IIP3 at typical |
| `make testpath`, `make detector` | the block benches of the self-test path and of the detector and comparator, each with a single-bench form such as `make tp-atten CORNER=ss_hot` |
| `make lna-op CORNER=C` | every LNA core device's operating point in receive, both self-test searches and power-down, on the schematic |
| `make logic` | the sequencer's testbench around the model and its reset test, as the `logic` bench runs them, in `build/logic/` |
| `make flow` | the kit's OpenROAD flow of the sequencer at 100 MHz and its timing at the slow and fast corners, in `build/flow/` |
| `make model-band` | S21 and NF over the band at the five corners, from the model and from the transistors, in `build/model/band.txt` |
| `make model-selftest` | the model's self-test codes against the tone level and against VTH at the five corners, in `build/model/selftest.txt` |
| `make datasheet RUN=DIR` | the datasheet's table and curves in `doc/datasheet/` from the run folder of a whole `signoff run signoff/dablna.toml` |

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `dablna_analog` is the level the benches include |
| `layout/` | the Magic script that draws the core, and our own rule check and picture |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `flow/` | the sequencer's configuration, constraints and timing script for the kit's OpenROAD flow |
| `benches/` | the ngspice decks of the sign-off benches; `benches/blocks/` holds the block benches, run by make targets |
| `dablna/` | measurement code that turns ngspice output into figures, the model of the receive path and the self-test, the datasheet script and the finger merge |
| `signoff/` | the configurations, the locked limits and the pending list |
| `mk/` | the make targets of each part |
| `doc/` | design notes, the review table and the notes on design failures |
| `tests/` | the tests of the measurement code, the layout rule check and the sequencer, and the planted faults |
