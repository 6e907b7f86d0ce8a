# Edelna

Edelna is a 915 MHz low-noise amplifier hard macro on IHP SG13G2 for the radio
of a body-worn medical sensor patch. A common-emitter npn13G2 with inductive
emitter degeneration drives a common-base cascode into a tuned LC tank, which
feeds the following mixer pair directly and a 50 ohm port through a
capacitive tap. Q1 is sized by emitter area scaling so that the real part of
its optimum source impedance is 50 ohm at 1 mA, and Le and Lb then give the
noise match and the power match at the same bias. A 1:10 npn13G2 mirror with
replica resistors biases Q1 from a 4-bit PMOS current DAC fed by a PTAT
reference. Qref sits on the centre row of the Q1 array, and a tank shunt
switched by the top code bit keeps the gain of the high codes near that of
the nominal code, so the cascode stays within its breakdown rating. A
SystemVerilog sequencer puts the bias to sleep and wakes it with a counted
fast-charge.

## 1. Block diagram

The analog top (netlist/edelna_amp.spice) joins the three leaf cells and the
lumped coils as drawn below.

```
            vdda                     vdda
             |                        |
           Lload 17 nH               Rcb, Ccb (Q2 base held at RF)
             |                        |
             +---- tank ----------- Q2 (2 x Nx=10) --------------> rf_mix
             |   |                    |
             |  Rsh, MPsh (codes 8-15) Q1 (30 x Nx=10), Qref (3 x Nx=10) and RE
             C1                       |     \
             +---> rf_out             Le     base <- R_iso <- vbias
             C2                       |        ^
             |                       vss       Cs <- Lb <- rf_in
            vss

  iref -> bias_dac (5 fixed + 1, 2, 4, 8 units of 10 uA) -> idac -> Qref in lna_core
       -> bias_mirror (replica resistors, R_f C_f, fc and pd switches) -> vbias

  en, clk, rst_n, code[3:0] -> edelna_seq -> pd, fc, charge_all, code_q[3:0], ready
```

## 2. Ports

The macro has the ports below. The sequencer and the analog top are joined in
the benches, each logic output through a kit sg13g2_buf_2 on vddd.

| Port      | Direction | Description |
|-----------|-----------|-------------|
| rf_in     | input     | RF input, 50 ohm, the outer end of Lb |
| rf_out    | output    | 50 ohm output through the capacitive tap |
| rf_mix    | output    | tank node, to the mixer input pair |
| iref      | input     | PTAT reference, 10 uA at 27 C, sunk from the pin |
| code[3:0] | input     | bias code, Ic = 0.5 mA + 0.1 mA x code at 27 C, nominal code 5 |
| en        | input     | 1 awake, 0 asleep |
| clk       | input     | 32 MHz, may stop while en is low, runs 3 cycles before en rises |
| rst_n     | input     | asynchronous reset, active low |
| ready     | output    | 1 once gain and bias have settled |
| vdda      | supply    | 1.35 to 1.65 V, amplifier and bias |
| vddd      | supply    | 1.35 to 1.65 V, sequencer and switch drivers, within 0.1 V of vdda |
| vss       | ground    | |

The reference current must be settled before en rises and may stay on while
the macro sleeps. In power-down the DAC cuts its gate line from the iref pin
and pulls it to vdda, so a sink left on pulls the pin towards vss and draws no
supply current. The benches sink iref with an NMOS mirror that stops near vss
and delivers 10 uA x T/300.15 K at the pin, 1 Mohm beside the pin included.

## 3. Results

Every row is run at the five corners below unless its limit names one
corner. The mismatch rows run 20 fixed-seed samples at tt.

| Corner    | Process | vdda, vddd | Temperature | Resistors, capacitors, HBT |
|-----------|---------|------------|-------------|----------------------------|
| tt        | tt      | 1.50 V     | 27 C        | typical                    |
| slow_cold | ss      | 1.35 V     | -20 C       | wcs                        |
| slow_hot  | ss      | 1.35 V     | 85 C        | wcs                        |
| fast_cold | ff      | 1.65 V     | -20 C       | bcs                        |
| fast_hot  | ff      | 1.65 V     | 85 C        | bcs                        |

The figures below come from `bash .ci/run` on a clean clone of commit
e902670 (2026-12-24, exit 0, 14 min 45 s), with lna_core and bias_mirror
drawn and simulated from their extraction (capacitance only) and bias_dac,
the sequencer's output buffers and the coils on their netlists. signoff marks
these rows "on the schematic" because bias_dac is not drawn. The table lists
each figure with its limit, its value at tt, its worst value and the corner
of that value. A row marked unmet stands in `signoff/pending`.

| Figure | Limit | tt | Worst | At | Bench | Status |
|---|---|---|---|---|---|---|
| S21 at 915 MHz, code 5 | >= 13 dB | 16.40 dB | 15.54 dB | slow_hot | sp | met |
| S11, 902 to 928 MHz, code 5 | <= -10 dB | -24.88 dB | -12.22 dB | fast_hot | sp | met |
| Noise figure, 902 to 928 MHz, code 5 | <= 3.5 dB | 1.659 dB | 2.176 dB | slow_hot | noise | met |
| Noise figure, 902 to 928 MHz, code 0 | <= 4.5 dB at tt | 2.334 dB | 2.334 dB | tt | noise_low | met |
| Least Rollett K, 10 MHz to 10 GHz, all codes | > 1 | 17.50 | 15.66 | fast_hot | stab | met |
| Wake-up, codes 0, 5 and 15 | <= 2 us | 1.344 us | 1.344 us | slow_hot | top | met |
| Power, code 5, awake | <= 3.3 mW at tt | 1.692 mW | 1.692 mW | tt | top | met |
| Tone gain after ready, whole circuit | >= 13 dB at tt | 16.51 dB | 16.51 dB | tt | top | met |
| Tone gain after ready, whole circuit | >= 13 dB | 16.51 dB | 15.01 dB | slow_hot | top | met |
| Wake-ups leaving the band after ready (own row) | 0 | 0 | 0 | every corner | top | met |
| S21 over 20 mismatch samples | >= 13 dB | 16.40 dB | 16.15 dB | tt sample 7 | sp | met |
| S11 over 20 mismatch samples | <= -10 dB | -24.88 dB | -20.09 dB | tt sample 18 | sp | met |
| Noise figure over 20 mismatch samples | <= 3.5 dB | 1.659 dB | 1.729 dB | tt sample 7 | noise | met |
| Q2 peak Vce at -25 dBm, codes 5 and 15 (own row) | <= 1.4 V | 1.263 V | 1.300 V | fast_cold | swing | met |
| Mirror error, codes 0, 5, 15, both fc states (own row) | +-2 % | 0.482 % | 1.249 % | fast_hot | bias | met |
| Ic against the code law, codes 0, 5, 15 (own row) | +-3 % | 0.468 % | 1.245 % | fast_hot | bias | met |
| Ic against the code law at code 5, 20 samples (own row) | +-8 % | 0.40 % | 6.10 % | tt sample 13 | bias | met |
| Phase margin of the DAC's base-current loop (own row) | >= 45 deg | 81.5 deg | 80.9 deg | slow_hot | loop | met |
| Noise source temperature, noise and noise_low (own rows) | 289.9 to 290.1 K | 290.0 K | 290.0 K | every corner | noise | met |
| Power-down current (stretch) | <= 1 uA at fast_hot | | 0.271 uA | fast_hot | sleep | met |
| Power-down current, every corner (stretch) | <= 1 uA | 0.017 uA | 0.271 uA | fast_hot | sleep | met |
| Noise figure at code 0, every corner (stretch) | <= 4.5 dB | 2.334 dB | 3.033 dB | slow_hot | noise_low | met |
| Re(Zopt) of the cascode stage (stretch) | 40 to 60 ohm | 58.3 ohm | 65.3 ohm | fast_hot | nparams | unmet at fast_cold and fast_hot, listed |
| Model S21 against the transistors | <= 0.5 dB | | | | | unmet: not built yet, pending |
| IIP3, model (stretch) | >= -10 dBm | | | | | unmet: not built yet, pending |
| Logic bench failures | 0 | | | | | unmet: not built yet, pending |
| Unknown outputs after reset | 0 | | | | | unmet: not built yet, pending |
| Setup slack | >= 0 ns | | | | | unmet: not built yet, pending |
| Hold slack | >= 0 ns | | | | | unmet: not built yet, pending |
| Route violations | 0 | | | | | unmet: not built yet, pending |

The drawn blocks have configurations of their own, whose S21 row runs with
that block extracted and the other two on their schematics. Both ended in
SIGNOFF PASS in the same CI run.

| Block | Area | DRC | LVS | Wiring capacitance | LU.b tie distance | Wide-line spacing margin | S21, worst corner |
|---|---|---|---|---|---|---|---|
| lna_core | 259.1 x 179.1 um (46,418 um2) | 0 errors | match | 703.6 fF | 3.35 um | 0.015 um | 15.54 dB, slow_hot |
| bias_mirror | 157 x 126 um (19,799 um2) | 0 errors | match | 200.5 fF | 2.50 um | 0.45 um | 15.98 dB, fast_hot |

The LU.b distance and the wide-line margin come from measure/layout_rules.py,
the specification's own measure of the two rules beside the kit's DRC deck.

At tt the nparams bench gives Re(Zopt) = 58.3 ohm, Xopt = 148 ohm at rfb (Cs
included) and Fmin = 0.83 dB for the cascode stage with Le, at code 5 on the
extracted core. The 20 mismatch samples of the bias bench give Ic at code 5
a mean of +0.82 % and a sigma of 2.50 % against the code law, almost all from
the kit's npn13G2 mismatch model, which draws the same area spread for every
instance whatever its emitter count. In the top bench the last wake-up stays
awake 6 us, and its final Ic after 1.8 us lies 0.12 to 0.44 % under the
steady state over the corners.

### Cascode rating and input limit

Q2's base and the tank both sit at vdda, so the tank swing adds directly to
Q2's Vce. Its peak Vce stays at or below 1.4 V, the BVceo of the kit's
process specification, up to -25 dBm at codes 5 and 15 at every corner
(1.30 V at fast_cold, the q2_rating row). Above that level the cascode
leaves its BVceo rating. The absolute maximum input is 0 dBm, the top of the
swing bench's sweep: up to it Q2's peak Vcb stays under BVcbo (3.8 V, at most
2.73 V at fast_cold) and its mean base current stays positive at every
corner (no reversal). Codes 6 and 7 carry no tank shunt and are not rated.

### Records outside CI

`make crossings` runs the shortest bench of each block (sp, noise, bias, loop
and swing) at four crossings of the supply, temperature and process ranges,
and every row met there (doc/design_notes.rst, entry 23). `make linearity`
runs one-tone and two-tone transients at tt on the schematic netlists. It
gave an input 1 dB compression point of -20.3 dBm at code 5 and -20.6 dBm at
code 15, and a two-tone intercept of -17.3 dBm from tones at -40 dBm and
-12.1 dBm from tones at -34 dBm at code 5, so the intercept is not a
constant of the circuit (entry 22). The stretch row on IIP3 judges the
model, which is not built yet.

### Curves

The curves below come from the same CI run at tt, with lna_core and
bias_mirror extracted (stab bench at code 5, top bench with Ic averaged over
8 tone cycles, and the swing bench). doc/make_plots.py draws them from the
run folders. `make layout-png` draws the two layouts.

![S-parameters at code 5, extracted core, tt](doc/img/sparams_tt.png)

![Wake-up at codes 0, 5 and 15, extracted core, tt](doc/img/wakeup_tt.png)

![Q2 peak Vce and Vcb against input, extracted core, tt](doc/img/swing_tt.png)

In lna_core the npn13G2 array has 11 rows of five devices: Q1 fills ten rows,
Qref's three instances sit on the centre row, and every row ends in a dummy
at each side. Its emitter stripes run down to the emit port with RE below,
tied at the vss pad beside Le's return, and its base stripes run up to Cs and
R_iso on the centre line. The four Ccb plates are at the bottom right, and
Q2, the tank shunt and the tank and tap capacitors at the top right.

![lna_core layout](doc/img/lna_core_layout.png)

In bias_mirror four 58 um cmim for C_f sit at the left, the R_iso replica row
and the R_f row (R_f one unit among its ten replicas, a dummy at each end of
both rows) at the right, and the switches and inverters above them.

![bias_mirror layout](doc/img/bias_mirror_layout.png)

## 4. Use

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make sim`   | builds the netlists and the sequencer, runs the whole circuit at tt and prints its figures |
| `make layout` | writes the kit PCells and the Magic layouts to build/layout/ |
| `make check` | runs the tests and `signoff run` on every configuration in signoff/ |
| `make crossings` | runs each block's shortest bench at the supply, temperature and process crossings (outside CI) |
| `make linearity` | runs the transistor-level compression and two-tone benches at tt (outside CI) |

`make check` is the test command, and `.ci/run` calls it. The project needs
the `signoff` command, which is installed on the build machines and is not
part of this repository. Only a last line of `SIGNOFF PASS` from it is signed
off. `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.
Besides `signoff`, the build uses xschem, ngspice 45 with XSPICE d_cosim,
Icarus Verilog, Magic, KLayout (its Python module under `PYTHON_EXE` writes
the kit's PCells) and the IHP SG13G2 kit under `PDK_ROOT`. Python packages
(numpy, scipy, scikit-rf, pytest, matplotlib, klayout) are installed by
`.ci/run`.

## 5. Files

The files are laid out as follows.

| Path | Contents |
|------|----------|
| design/lna_core.sch | cascode core with Q1, Qref and RE, tank shunt, coupling, tap and decaps (hand-written xschem) |
| design/bias_mirror.sch | mirror: replica resistors, R_f C_f, fc and pd switches (hand-written xschem) |
| design/bias_dac.sch | DAC, generated by design/bias_schematics.py |
| netlist/inductor.spice, netlist/edelna_amp.spice | lumped coils and the analog top |
| layout/bias_mirror.tcl, layout/bias_mirror.pcells | Magic layout of bias_mirror and the kit PCells it reads |
| layout/lna_core.tcl, layout/lna_core.pcells | Magic layout of lna_core and the kit PCells it reads |
| layout/pcells.py, layout/png.py | one kit PCell as a flat GDS cell; a layout drawn to a PNG |
| rtl/edelna_seq.sv | sequencer |
| bench/ | ngspice benches, the mixer pair load and the d_cosim wrapper |
| bench/edelna_benches.toml | cells, models and benches shared by signoff/edelna.toml and bench/records.toml |
| bench/records.toml | crossing corners and the linearity bench, run outside CI |
| measure/ | K, noise parameters, settling, tones, loop gain, layout rules and the benches' post scripts |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| doc/design_review.rst, doc/design_notes.rst | review table and design notes |
