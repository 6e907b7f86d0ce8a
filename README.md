# Edelna

Edelna is a 915 MHz low-noise amplifier hard macro on IHP SG13G2 for the radio
of a body-worn medical sensor patch. A common-emitter npn13G2 with inductive
emitter degeneration drives a common-base cascode into a tuned LC tank, which
feeds the following mixer pair directly and a 50 ohm port through a
capacitive tap. Q1 is sized by emitter area scaling so that the real part of
its optimum source impedance is near 50 ohm at 1 mA, and Le and Lb then give
the noise match and the power match at the same bias. A 1:10 npn13G2 mirror
with replica resistors biases Q1 from a 4-bit PMOS current DAC fed by a PTAT
reference. Qref's ten instances sit on the centre row of the Q1 array, and a tank shunt
switched by the top code bit keeps the gain of the high codes near that of
the nominal code, so the cascode stays within its breakdown rating. A
capacitor across Q1's base and emitter lowers the input network's Q, and a
7 kohm base bias resistor keeps the base impedance low at the tone
spacing, which together raise the intercept at 1 mA. The high codes buy
about 2 dB of intercept and a lower noise figure, but no compression point
(doc/datasheet.rst, section 6). A SystemVerilog sequencer puts the bias to
sleep and wakes it with a counted fast-charge.

Table 1 gives the main results of `bash .ci/run` on a clean clone of commit
8daf2ff (2026-12-26). Every figure comes from the netlist with lna_core,
bias_mirror and bias_dac extracted from their layouts (capacitance only),
and the coils and the sequencer's output buffers on their schematics,
unless the Source column names the Verilog-A model or the sequencer's own
runs. Minimum and maximum are taken over the five corners (tt, slow_cold,
slow_hot, fast_cold and fast_hot, at 1.35 to 1.65 V and -20 to 85 C), and
typical is tt. Rows 6 to 9 take the worst of codes 0, 5 and 15 at each
corner. The intercepts of rows 15 to 19 come from two tones of -40 dBm at
914 and 916 MHz, and "linear mixer load" means the mixer pair replaced by
its input admittance. A row marked unmet stands in `signoff/pending`.

Table 1. Results at code 5 (1 mA) unless stated.

| # | Parameter | Min | Typ | Max | Unit | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| 1 | S21 at 915 MHz | 14.69 | 15.55 | 15.55 | dB | >= 13 | extracted | met |
| 2 | S11, worst from 902 to 928 MHz | -24.12 | -24.12 | -13.17 | dB | <= -10 | extracted | met |
| 3 | Noise figure, worst from 902 to 928 MHz | 1.39 | 1.73 | 2.28 | dB | <= 3.5 | extracted | met |
| 4 | Noise figure at code 0 (0.5 mA), tt | | 2.49 | | dB | <= 4.5 | extracted | met |
| 5 | Least Rollett K, 10 MHz to 10 GHz, all 16 codes | 16.63 | 18.40 | 19.97 | | > 1 | extracted | met |
| 6 | Wake-up, the latest of rows 7 to 9 | 0.969 | 0.969 | 0.969 | us | <= 2 | extracted, sequencer in d_cosim | met |
| 7 | Ready time, en to the rise of ready | 0.969 | 0.969 | 0.969 | us | | extracted, sequencer in d_cosim | for information |
| 8 | Ic settling, en to Ic within 2% | 0.438 | 0.465 | 0.709 | us | | extracted, sequencer in d_cosim | for information |
| 9 | Gain settling, en to gain within 1 dB | 0.384 | 0.399 | 0.416 | us | | extracted, sequencer in d_cosim | for information |
| 10 | Supply power, awake, tt | | 1.69 | | mW | <= 3.3 | extracted | met |
| 11 | Tone gain after ready, whole circuit | 14.19 | 15.66 | 15.82 | dB | >= 13 | extracted, sequencer in d_cosim | met |
| 12 | Power-down supply current, clock stopped | 0.009 | 0.036 | 0.880 | uA | <= 1 at fast_hot (stretch) | extracted, sequencer as gates | met |
| 13 | Tank shunt switch, peak forward junction bias while off, -25 dBm, codes 5 and 7 | -1.229 | -1.010 | -0.899 | V | <= 0.3 | extracted | met |
| 14 | Model S21 against the transistors, all 16 codes | 0.037 | 0.040 | 0.040 | dB | <= 0.5 | model | met |
| 15 | Input IP3 | -12.26 | -9.74 | -8.82 | dBm | >= -10 (stretch) | model | met at tt, unmet at slow_cold and fast_cold, listed |
| 16 | Input IP3, linear mixer load | -12.23 | -9.74 | -8.75 | dBm | | extracted | for information |
| 17 | Input IP3, with the mixer pair, tt | | -17.34 | | dBm | | extracted | for information |
| 18 | Input IP3 at code 15, linear mixer load | -9.53 | -7.67 | -5.92 | dBm | | extracted | for information |
| 19 | Model input IP3 at code 10, left out of the fit, against the transistors, tt | | 0.77 | | dB | <= 1 | model | met |
| 20 | S21, S11 and NF over 20 mismatch samples, tt, worst | | | 15.36, -22.56, 1.76 | dB | as rows 1 to 3 | extracted | met |
| 21 | Testbench failures, unknown outputs after reset | | 0, 0 | | | 0 | RTL in Icarus | met |
| 22 | Setup and hold slack, slow and fast Liberty, 5% derate | | 24.08, 0.046 | | ns | >= 0 | routed sequencer | met |
| 23 | Route violations | | 0 | | | 0 | routed sequencer | met |
| 24 | Sigma of Ic against the code law at codes 0, 5 and 15, 20 mismatch samples, tt | | 3.02, 2.32, 1.60 | | % | < 1 (budget) | extracted | unmet, listed |
| 25 | NF from the Touchstone view's noise parameters against the noise bench, codes 0, 5 and 15, tt | | 2e-8 | | dB | <= 0.1 | extracted | met |

The datasheet (doc/datasheet.rst) gives the block diagram, the ports, the
operating conditions, every electrical characteristic over the corners, the
bias code table, the wake-up sequence, the input rating, the layouts, the
main curves and the views (GDS, LEF, Touchstone and model files). doc/model.rst describes the Verilog-A model and its fit, and
doc/model_records.rst holds the model's compression and blocker records.

## 1. Sign-off

`make check` is the test command, and `.ci/run` calls it. It builds the
netlists, the layouts, the sequencer, the flow and the model, runs the
tests, and then runs `signoff run` on every configuration in signoff/. The
project needs the `signoff` command, which is installed on the build
machines and is not part of this repository. Only a last line of
`SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, which also lists every item of the
specification that is not met, with its reason.

In the CI run of Table 1, which took 44 min 37 s on an 8-core Intel Xeon
at 2.0 GHz (the spec group of signoff/edelna.toml 2,365 s), all four
configurations ended in `SIGNOFF PASS`, with every gating row met, 364
tests passed and the four planted faults caught. That is over the 30
minute aim for the whole CI, which the same benches met on the machine of
the earlier runs (18 min 50 s on e4db5cf), and it stands in
`signoff/pending` (design notes, entries 62 to 64). After sign-off,
measure/mismatch_sigma.py prints the spread of Ic against the code law at
codes 0, 5 and 15 over the bias bench's 20 samples (row 24).
`signoff/pending` holds four items that gate no row: the 1% mismatch
budget of mirror and DAC (row 24), the logic's 0.7 uA share of the sleep
current (0.753 uA at fast_hot), the IIP3 stretch row (row 15, met at
tt and missed at slow_cold and fast_cold, -12.26 dBm at worst against
-10 dBm), and the CI time on the slower machine.

The configurations are listed below.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/edelna.toml | models | every locked row and the project's own rows, at five corners and 20 mismatch samples, and the four planted faults |
| signoff/lna_core.toml | analog | DRC, LVS, extraction and the LEF abstract of lna_core, with one S21 row and the two layout rules |
| signoff/bias_mirror.toml | analog | DRC, LVS, extraction and the LEF abstract of bias_mirror, with one S21 row and the two layout rules |
| signoff/bias_dac.toml | analog | DRC, LVS, extraction and the LEF abstract of bias_dac, with one S21 row and the two layout rules |

## 2. Use

The make targets are listed below.

| Command | What it does |
|---|---|
| `make all` | builds the netlists from the schematics, the layouts and their LEF abstracts, the sequencer for d_cosim, the flow with its CDL gate netlist, and the model |
| `make sim` | runs the whole circuit at tt and prints its figures |
| `make check` | runs the tests and `signoff run` on every configuration |
| `make layout-png` | draws the three layouts into doc/img |
| `make views` | writes Touchstone files with noise parameters for every code and corner into build/views (outside CI) |
| `make logic` | runs the sequencer's testbench and reset test in Icarus |
| `make flow` | runs the sequencer through the stock OpenROAD flow |
| `make crossings` | runs each block's shortest bench at the supply, temperature and process crossings (outside CI) |
| `make linearity` | runs the transistor-level compression and two-tone benches at codes 5 and 15, tt, with the linear mixer load (outside CI) |
| `make model-card`, `make model-records` | refits the model's tt card, and writes the model's records into doc/ (outside CI) |

Besides `signoff`, the build uses xschem, ngspice 45 with XSPICE d_cosim,
Icarus Verilog, Magic, KLayout (its Python module under `PYTHON_EXE` writes
the kit's PCells), OpenVAF, Yosys, OpenROAD with the OpenROAD flow scripts
under `FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. The Python
packages (numpy, scipy, scikit-rf, pytest, matplotlib, klayout) are
installed by `.ci/run`.

## 3. Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| design/lna_core.sch | cascode core with Q1, Qref and RE, tank shunt, coupling, tap and decaps (xschem, drawn by hand) |
| design/bias_mirror.sch | replica resistors, R_f C_f, fc and pd switches (xschem, drawn by hand) |
| design/bias_dac.sch | PTAT PMOS DAC with fast-charge and power-down (xschem, drawn by hand) |
| netlist/inductor.spice, netlist/edelna_amp.spice | lumped coils and the analog top |
| layout/ | Magic scripts of lna_core, bias_mirror and bias_dac, their shared drawing helpers, the kit PCells they read, the LEF writer and the PNG writer |
| rtl/edelna_seq.sv | sequencer |
| flow/ | the sequencer's OpenROAD flow script, configuration and constraints, the write_cdl step and the CDL wrapper for the benches |
| model/edelna.va, model/edelna_card_tt.spice | Verilog-A model and its tt card (written by `make model-card`) |
| bench/ | ngspice benches, the mixer pair load, the d_cosim and gate-level wrappers, and the sequencer's testbenches |
| bench/edelna_benches.toml | cells and benches shared by signoff/edelna.toml and bench/records.toml |
| bench/records.toml | crossing corners and the linearity bench, run outside CI |
| measure/ | K, noise parameters, settling, tones, loop gain, layout rules, the model fit, the Touchstone writer and views bench, the mismatch spread, the logic and flow benches, and the post scripts |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tests of the measurement code, test inputs in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, model description and records, design review table, design notes, the plot script and its PNGs |
