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
              |       Lsh       \___C2____/ ^ VB2 servo               +--Lout (1.5 nH to ground)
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
| TEST | digital in | a rising edge starts a self-test, also one that comes after reset but before CLK starts; an edge during a run is ignored; TEST must stay high through a run, and a run ends, with every self-test enable off at once, when TEST falls |
| CLK | digital in | 100 MHz sequencer clock, needed only during a self-test and free to stop outside one |
| RST_N | digital in | asynchronous reset, active low |
| VTH | analog in | detector threshold, a DC voltage through 1 kohm; 22 mV in the level plan, which puts both searches 4 codes or more inside their range at every corner |
| LIM_LO[4:0], LIM_HI[4:0] | digital in | gain limits in dB, static during a run |
| GAIN[4:0] | digital out | LNA code less bypass code, floored at 0 |
| DONE, PASS, FAIL, RANGE | digital out | run finished, verdict, and a search that left its code range; PASS needs LIM_LO <= GAIN <= LIM_HI and RANGE low |

## Results

The LNA core (lna_stack, lna_buffer, lna_bias) is drawn and every row runs on
it as extracted (capacitance only, fingers merged); the pads, input network,
inductors, self-test path, detector and comparator are schematics, with
estimated wire loads, and the sequencer is its RTL under co-simulation.
signoff labels a row "met on the schematic" for that reason, and the
datasheet marks it "extracted core". The figures are from `signoff run
signoff/dablna.toml --release` on 2026-12-25 (signoff 1.6c), whose verdict
was `SIGNOFF PASS`, with its spec check taking 15.7 minutes on 8 cores. In
that run the operating point of the self-test at tt sample 4 converged only
through ngspice's transient start (its gmin and source stepping failed),
which signoff notes. The datasheet (`doc/datasheet.rst`) gives every row at
typical and at its worst corner, with the curves.

| figure | limit | tt | worst over the corners | status |
|---|---|---|---|---|
| S21, 6.2 to 9.7 GHz, lowest | at least 10 dB | 15.95 dB | 13.58 dB (ss_cold) | met |
| NF from .noise, highest in band | at most 5.5 dB | 2.83 dB | 3.39 dB (ss_hot) | met |
| S11 with pads, highest in band | at most -6 dB | -11.57 dB | -10.70 dB (ff_hot) | met |
| stability factor mu, 0.1 to 30 GHz | at least 1 | 1.230 | 1.193 (ss_cold) | met |
| M1 VDS above VDSAT at ss_cold, M2 the same | at least 0 | | 56.6 mV, 668.5 mV | met |
| servo phase margin | at least 45 degrees | 74.3 | 58.3 (ff_cold) | met |
| supply power, enabled | at most 15 mW | 12.16 mW | (typical only) | met |
| power-down current | at most 2 uA | | 1.14 uA (ff_hot) | met |
| wake-up to within 1 dB of final | at most 250 ns | 41.3 ns | 73.4 ns (ss_cold) | met |
| wake-up, stretch | at most 100 ns | 41.3 ns | 73.4 ns (ss_cold) | met |
| bias current at 200 ns over its value at 2 us | 0.99 to 1.01 | 1.0005 | 1.0009 (ss_cold) | met |
| bias current at 2 us from an all-zero start | at least 5 uA | 21.0 uA | 14.5 uA (ss_cold) | met |
| 8 GHz gain of the whole IP after enable (main_tt, main) | at least 10 dB | 18.70 dB | 16.31 dB (ss_cold) | met |
| self-test gain against the ac S21 at 8 GHz, with 1 dB of quantisation added | at most 2 dB | 1.14 dB | 1.32 dB (ss_hot) | met |
| the same over 8 mismatch samples at tt | at most 2 dB | | 1.45 dB (sample 7) | met |
| pass and fail bits agree | 1 | 1 | 1 (all) | met |
| IIP3, two tones near 8 GHz, stretch | at least -12 dBm | -11.64 dBm | (typical only) | met |
| model S21 at 8 GHz against the transistors | at most 0.5 dB | 0.0036 dB | 0.0052 dB (ss_cold) | met (model) |
| sequencer bench around the model: failures, checks | 0, at least 64 | 0, 448463 | | met (RTL) |
| outputs unknown after reset in Icarus | 0 | 0 | | met (RTL) |
| routed sequencer, setup and hold slack at the slow corner | at least 0 ns | | 4.171 ns, 0.375 ns | met (routed) |
| the same at the fast corner | at least 0 ns | | 5.695 ns, 0.099 ns | met (routed) |
| violations after detailed routing | 0 | | 0 | met (routed) |

The project's own rows hold as well: GAIN within 0.90 dB of S21 at every
corner (`selftest_gain`), both searches at least 4 codes inside their range
at every corner and over the mismatch samples at tt, M1 at least 44.9 mV
above VDSAT and VB2 at least 26.6 mV under VDD at every corner, the M1 and M4
mirrors at least 148 mV out of triode, and the start-up injector below
0.003 % of the reference after start. The drawn core alone
(`signoff run signoff/core.toml --release`, the same day) passes drc, lvs
and pex with its S21 row, and reads `SIGNOFF PASS`. `signoff/pending` holds
the project's own items that stay unmet, each with its attempts: block
figures of the self-test path that miss their budgets in the plan, the
ss_bcs_hot crossing, five mismatch samples at the fast corners that end 2 or
3 codes from the top of the code range, and the self-test bench's run time
and accuracy against the review's aims.

## Use

Two commands set up and check everything on a fresh machine:

| command | what it does |
|---|---|
| `make signoff` | creates the Python environment, compiles the sequencer for co-simulation, draws and extracts the core, and runs the main job: `signoff run signoff/core.toml` (the drawn core alone), then `signoff run signoff/dablna.toml` (the whole IP on the extracted core) |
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
| `make pex` | extracts the three cells and merges their fingers (`dablna/fingers.py`) into `build/pex/`, the netlists that the benches simulate |
| `make layout-rules`, `make layout-picture` | our own check of LU.b and the wide-line spaces; the picture `doc/core_layout.png` |
| `make crossings` | each block's shortest bench at the five crossings of process, supply, temperature and passives that the sign-off corners leave out |
| `make selftest-mismatch` | eight mismatch samples of the self-test at ff_hot and at ff_cold |
| `make iip3` | the two-tone IIP3 at typical |
| `make testpath`, `make detector` | the block benches of the self-test path and of the detector and comparator, each with a single-bench form such as `make tp-atten CORNER=ss_hot` |
| `make lna-op CORNER=C` | every LNA core device's operating point in receive, self-test and power-down |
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
