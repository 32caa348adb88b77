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
              |       Lsh       \___C2____/ ^ VB2 servo               |
              |                                                      +--S_B--+   +--R_TERM (50 ohm, self-test)
             S_T                                                     |       |   +--detector (auto-zero)--StrongARM--sequencer
              |                                                      |       |
  TONE --pad--[5-bit rsil attenuator]--[test pad, rppd]--node T------+-------+
```

## Results

RESULTS_TABLE

## Use

Two commands set up and check everything on a fresh machine:

| command | what it does |
|---|---|
| `make signoff` | creates the Python environment, compiles the sequencer for co-simulation, and runs the main job, `signoff run signoff/dablna.toml` |
| `make test` | runs the sequencer's self-checking Icarus test and the tests of the measurement code |

The project needs `signoff`, the sign-off command installed on the machine,
which runs every bench at every corner and holds each figure to the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints. The project also uses ngspice 45 with
d_cosim, Icarus Verilog 13, GNU make and Python 3 with numpy, scipy,
scikit-rf, matplotlib and pytest from PyPI (`requirements.txt`). CI
(`.ci/run`) installs the packages, builds from source, runs `make test` and
then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `dablna_analog` is the level the benches include |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `benches/` | the ngspice decks of the sign-off benches; `benches/blocks/` holds the block benches, run by make targets |
| `dablna/` | measurement code that turns ngspice output into figures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and the notes on design failures |
| `tests/` | the tests of the measurement code and of the sequencer |

Block benches outside sign-off: `make testpath` (attenuator, test pad,
switches, termination, drivers, pads), `make detector` (detector and
comparator), `make iip3` (two-tone IIP3 at typical), each with a single-bench
form such as `make tp-atten CORNER=ss_hot`.
