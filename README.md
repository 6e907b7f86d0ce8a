# Edelna

Edelna is a 915 MHz low-noise amplifier hard macro on IHP SG13G2 for the radio
of a body-worn medical sensor patch. A common-emitter npn13G2 with inductive
emitter degeneration drives a common-base cascode into a tuned LC tank, which
feeds the following mixer pair directly and a 50 ohm port through a
capacitive tap. Q1 is sized by emitter area scaling so that the real part of
its optimum source impedance is 50 ohm at 1 mA, and Le and Lb then give the
noise match and the power match at the same bias. A 1:10 npn13G2 mirror with
replica resistors biases Q1 from a 4-bit PMOS current DAC fed by a PTAT
reference, and a SystemVerilog sequencer puts the bias to sleep and wakes it
with a counted fast-charge.

## 1. Block diagram

The analog top (netlist/edelna_amp.spice) joins the three leaf cells and the
lumped coils as drawn below.

```
            vdda                     vdda
             |                        |
           Lload 17 nH               Rcb, Ccb (Q2 base held at RF)
             |                        |
             +---- tank ----------- Q2 (2 x Nx=10) --------------> rf_mix
             |                        |
             C1                      Q1 (30 x Nx=10)
             +---> rf_out            |     \
             C2                      Le     base <- R_iso <- vbias
             |                       |        ^
            vss                     vss       Cs <- Lb <- rf_in

  iref -> bias_dac (5 fixed + 1, 2, 4, 8 units of 10 uA) -> idac
       -> bias_mirror (Qref 3 x Nx=10, replica resistors, R_f C_f, fc and pd switches) -> vbias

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
supply current. The benches sink iref with an NMOS mirror that stops near vss,
with 1 Mohm beside the pin.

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

The table below lists each figure with its limit, its worst value, the corner
of that value, its bench and the netlist it was measured on. A row marked
unmet stands in `signoff/pending`.

Values from `bash .ci/run on commit 1217bb9, 2026-12-24`, netlists built from the schematics, no layout extracted.

| Figure | Limit | Worst | At | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| S21 at 915 MHz, code 5 | >= 13 dB | 15.53 dB | slow_hot | sp | schematic | met |
| S11, 902 to 928 MHz, code 5 | <= -10 dB | -11.95 dB | fast_cold | sp | schematic | met |
| Noise figure, 902 to 928 MHz, code 5 | <= 3.5 dB | 2.344 dB | slow_hot | noise | schematic | met |
| Noise figure, 902 to 928 MHz, code 0 | <= 4.5 dB at tt | 2.384 dB | tt | noise_low | schematic | met |
| Least Rollett K, 10 MHz to 10 GHz, all codes | > 1 | 16.11  | fast_hot | stab | schematic | met |
| Wake-up, codes 0, 5 and 15 | <= 2 us | 1.344 us | slow_cold | top | schematic | met |
| Power, code 5, awake | <= 3.3 mW at tt | 1.871 mW | tt | top | schematic | met |
| Tone gain after ready, whole circuit | >= 13 dB at tt | 17.09 dB | tt | top | schematic | met |
| Tone gain after ready, whole circuit | >= 13 dB | 14.78 dB | slow_hot | top | schematic | met |
| Wake-ups leaving the band after ready | 0 | 0  | tt | top | schematic | met |
| S21 over 20 mismatch samples | >= 13 dB | 16.93 dB | tt sample 13 | sp | schematic | met |
| S11 over 20 mismatch samples | <= -10 dB | -20.58 dB | tt sample 17 | sp | schematic | met |
| Noise figure over 20 mismatch samples | <= 3.5 dB | 1.876 dB | tt sample 13 | noise | schematic | met |
| Mirror error, codes 0, 5, 15, both fc states | +-2 % (own row) | 1.167 % | fast_hot | bias | schematic | met |
| Power-down current (stretch) | <= 1 uA at fast_hot | 0.2647 uA | fast_hot | sleep | schematic | met |
| Power-down current, every corner (stretch) | <= 1 uA | 0.2647 uA | fast_hot | sleep | schematic | met |
| Noise figure at code 0, every corner (stretch) | <= 4.5 dB | 3.099 dB | slow_hot | noise_low | schematic | met |
| Re(Zopt) of the cascode stage (stretch) | 40 to 60 ohm | 57.57 ohm | fast_hot | nparams | schematic | met |
| Model S21 against the transistors | <= 0.5 dB | | | | | unmet: not built yet, pending |
| IIP3, model (stretch) | >= -10 dBm | | | | | unmet: not built yet, pending |
| Logic bench failures | 0 | | | | | unmet: not built yet, pending |
| Unknown outputs after reset | 0 | | | | | unmet: not built yet, pending |
| Setup slack | >= 0 ns | | | | | unmet: not built yet, pending |
| Hold slack | >= 0 ns | | | | | unmet: not built yet, pending |
| Route violations | 0 | | | | | unmet: not built yet, pending |

At tt the nparams bench gives Re(Zopt) = 52.3 ohm, Xopt = 150 ohm at rfb (Cs included) and Fmin = 1.11 dB for the cascode stage with Le at Ic = 1.03 mA.

The curves below come from the same run at tt, on the schematic netlists (stab bench at code 5, and top bench with Ic averaged over 8 tone cycles). doc/make_plots.py draws them from the run folders.

![S-parameters at code 5, schematic, tt](doc/img/sparams_tt.png)

![Wake-up at codes 0, 5 and 15, schematic, tt](doc/img/wakeup_tt.png)

bias_mirror is drawn (layout/bias_mirror.tcl, 157 x 126 um, 19,799 um2): four
58 um cmim for C_f at the left, the R_iso replica row and the R_f row (R_f one
unit among its ten replicas, a dummy at each end of both rows) at the right,
and the switches and inverters above them. `signoff run
signoff/bias_mirror.toml` on commit 616f69b (2026-12-24) gave zero DRC errors,
an LVS match, 200.5 fF of extracted wiring capacitance and S21 at code 5 of
17.25 dB at tt, 15.87 dB at slow_cold, 15.53 dB at slow_hot, 17.69 dB at
fast_cold and 17.30 dB at fast_hot, with bias_mirror extracted and lna_core
and bias_dac on their schematics. `make layout-png` draws the picture below.

![bias_mirror layout](doc/img/bias_mirror_layout.png)

lna_core is drawn (layout/lna_core.tcl, 259.1 x 179.1 um, 46,418 um2). The
npn13G2 array at the left has 11 rows of five devices: Q1 fills ten rows,
Qref's three instances sit on the centre row, and every row ends in a dummy
at each side. Its emitter stripes run down to the emit port with RE and the
vss strip below it, and its base stripes run up to Cs and R_iso on the centre
line. The four Ccb plates are at the bottom right, and Q2, the tank shunt and
the tank and tap capacitors at the top right. `signoff run
signoff/lna_core.toml` on commit 0f3eea2 (2026-12-24) gave zero DRC errors,
an LVS match (50 devices, 10 ports), 703.6 fF of extracted wiring
capacitance, a largest LU.b tie distance of 3.35 um, a least wide-line
spacing margin of 0.015 um (Metal1, inside the npn13G2 PCell) and S21 at code
5 of 16.97 dB at tt, 16.13 dB at slow_cold, 15.80 dB at slow_hot, 16.85 dB at
fast_cold and 16.46 dB at fast_hot, with lna_core extracted and bias_mirror
and bias_dac on their schematics.

The edelna benches simulate both drawn blocks from extraction. The table
below compares `signoff sim signoff/edelna.toml BENCH --corner CORNER
--samples 0` on commit 5d342f7, with the lna_core schematic (no wire-load
estimates), and on commit 0f3eea2, with lna_core extracted. bias_mirror is
extracted in both.

| Figure | Corner | lna_core schematic | lna_core extracted |
|---|---|---|---|
| S21 at 915 MHz, code 5 | tt | 17.27 dB | 16.97 dB |
| S11, 902 to 928 MHz, code 5 | tt | -15.55 dB | -22.77 dB |
| Noise figure, 902 to 928 MHz, code 5 | tt | 1.819 dB | 1.873 dB |
| Q2 peak Vce at -25 dBm, code 5 | fast_cold | 1.338 V | 1.332 V |
| Q2 peak Vce at -25 dBm, code 15 | fast_cold | 1.336 V | 1.335 V |

The extracted base capacitance (192 fF, of which 88 fF to the emitter)
takes the place of the 0.3 pF estimate that Le and Lb were matched with, so
S11 returns to about its value with the estimates. `make layout-png` draws
the picture below.

![lna_core layout](doc/img/lna_core_layout.png)

## 4. Use

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make sim`   | builds the netlists and the sequencer, runs the whole circuit at tt and prints its figures |
| `make layout` | writes the kit PCells and the Magic layouts to build/layout/ |
| `make check` | runs the tests and `signoff run` on every configuration in signoff/ |

`make check` is the test command, and `.ci/run` calls it. The project needs
the `signoff` command, which is installed on the build machines and is not
part of this repository. Only a last line of `SIGNOFF PASS` from it is signed
off. `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`.
Besides `signoff`, the build uses xschem, ngspice 45 with XSPICE d_cosim,
Icarus Verilog, Magic, KLayout (its Python module under `PYTHON_EXE` writes
the kit's PCells) and the IHP SG13G2 kit under `PDK_ROOT`. Python packages
(numpy, scipy, scikit-rf, pytest) are installed by `.ci/run`.

## 5. Files

The files are laid out as follows.

| Path | Contents |
|------|----------|
| design/lna_core.sch | cascode core, coupling, tap and decaps (hand-written xschem) |
| design/bias_mirror.sch | mirror: replica resistors, R_f C_f, fc and pd switches (hand-written xschem) |
| design/bias_dac.sch | DAC, generated by design/bias_schematics.py |
| netlist/inductor.spice, netlist/edelna_amp.spice | lumped coils and the analog top |
| layout/bias_mirror.tcl, layout/bias_mirror.pcells | Magic layout of bias_mirror and the kit PCells it reads |
| layout/lna_core.tcl, layout/lna_core.pcells | Magic layout of lna_core and the kit PCells it reads |
| layout/pcells.py, layout/png.py | one kit PCell as a flat GDS cell; a layout drawn to a PNG |
| rtl/edelna_seq.sv | sequencer |
| bench/ | ngspice benches, the mixer pair load and the d_cosim wrapper |
| measure/ | K, noise parameters, settling, tone and the benches' post scripts |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/design_review.rst, doc/design_notes.rst | review table and design notes |
