.. ---------------------------------------------------------------------------
.. model.rst : behavioural model of Edelna and its fit
.. ---------------------------------------------------------------------------

Edelna behavioural model
========================

1. Model
--------

model/edelna.va is a Verilog-A two-port of the macro between its 50 ohm
ports, compiled by OpenVAF into build/model/edelna.osdi (``make all``). It is
continuous in time and holds no events. Every quantity that follows the
bias is a parabola in d = code - 5, and bit 3 of the code adds the tank
shunt. The model has the ports below.

======= ========= ============================================
Port    Direction Description
======= ========= ============================================
rf_in   input     RF input, the outer end of Lb
rf_out  output    50 ohm output through the capacitive tap
vss     ground
======= ========= ============================================

The model is made of four parts:

* Input impedance. A series Rin, Lin and Cin runs from rf_in to vss. Rin
  stands for the real part that the emitter degeneration presents and is
  noiseless.
* Gain. The voltage across Cin drives a current gm vsat tanh(v / vsat) into
  a tank on an inner node (gtank, ltank, ctank), which reaches rf_out
  through ctap and has cout from rf_out to vss. For codes 8 to 15 the tank
  conductance grows by gshunt.
* Noise. Two white sources, named ``input`` (an input noise voltage of
  4 k T rn in series with Rin) and ``tank`` (4 k T times the tank
  conductance). ngspice reads them under their own vectors in .noise.
* Cubic term and swing limit. The tanh gives the cubic term
  -gm v^3 / (3 vsat^2). A smooth clamp of softplus form adds a conductance
  glim on the tank beyond +-vlim. It is symmetric, while the transistors
  clip on the downward swing at Q2's saturation.

The instance parameters are ``code`` (0 to 15) and ``compression`` (a scale
on gm, 1 unless a record sets it). Every other parameter is a model-card
parameter.

2. Fit
------

The model bench (``model`` in bench/edelna_benches.toml, run by
measure/model_bench.py at each corner) simulates netlist/edelna_amp.spice
through bench/edelna_bench.spice with the cells that signoff gives it:
lna_core, bias_mirror and bias_dac extracted. It runs the
transistor decks below, fits the card and writes it to edelna_card.spice in
its run folder.

=================== ===================================== ====================================
Deck                Run                                   Fits
=================== ===================================== ====================================
model_sp            S-parameters, 815 to 1015 MHz, 16     Rin, Lin, Cin and gm at codes 0, 5,
                    codes                                 8 and 15; the shared tank and tap
model_noise         noise figure, 902 to 928 MHz, codes   rn at 915 MHz
                    0, 5, 8 and 15
model_two_tone_core two tones of -40 dBm, codes 0, 5      vsat law from codes 0, 5 and 15;
                    and 15 (10 too at tt), mixer pair     code 10 is a check only
                    replaced by its input admittance,
                    150 to 650 ns, one run per code
model_tone          one tone at 915 MHz, -26 to -14 dBm,  vlim and glim
                    codes 5 and 15, 70 to 100 ns
model_two_tone      two tones of -40 dBm, code 5, tt      nothing, printed beside the model
                    only, 0.3 to 0.8 us
=================== ===================================== ====================================

The input impedance is fitted from S11 with the pad taken off, the tank and
tap from S22 at all four codes together, and gm from S21 over 902 to 928
MHz. vsat is set at codes 0, 5 and 15 so that the model's intercept equals
the amplifier's own at each of them, read with the mixer pair replaced by
its input admittance at 915 MHz (bench/mixer_linear.spice), because the
pair's nonlinear input adds products of its own (design notes, entry 39).
The law of vsat against code is the parabola through those three values. The
compression of each tone is its gain less S21 at the same code, and the
compression fit holds the vsat law and fits vlim and glim alone. The bench
then simulates the model in ngspice at all sixteen codes and compares S21 at
915 MHz with the transistors' at all sixteen codes, so twelve of the codes
are not in the fit. The intercepts of the model and of the transistors come
from tones of -40 dBm at 914 and 916 MHz, and the bench prints that level as
``iip3_tone_dbm``. The model's intercept is simulated at codes 0, 5, 10 and
15, and at tt the bench prints its difference from the transistors' at code
10, which the fit leaves out (``iip3_code10_error_db``, judged by the row
iip3_law).

3. Results
----------

The table gives the tt figures of ``make model-card`` on commit 0ce0745
(``signoff sim signoff/edelna.toml model --corner tt --samples 0 -j 1``),
with lna_core and bias_mirror extracted and bias_dac on its schematic. The
CI run on 8e0c27f gave the same figures at tt. The CI run on db2cf43, with
bias_dac drawn and extracted and Qref split into ten instances, gave an S21
error of 0.040 dB, a model IIP3 of -9.74 dBm, an amplifier IIP3 of
-9.74 dBm and a code-10 error of 0.78 dB at tt. The CI run on e4db5cf,
with the Q1 rows' dummies at Nx=1, the benches' mixer pair without
self-heating and the one-tone deck at one step setting for every level
(design notes, entry 63), gave 0.040 dB, -9.74 dBm, -9.74 dBm and 0.77 dB,
and the datasheet gives its other corners.

================================== ==============
Figure                             tt
================================== ==============
S21 error, worst of 16 codes       0.041 dB
Code of the worst error            3
S21 error, fit codes               0.022 dB
Model IIP3, code 5, -40 dBm tones  -9.71 dBm
Amplifier IIP3, linear mixer load  -9.71 dBm
Model IIP3 error at code 10        0.79 dB
Transistor IIP3 with the mixer     -17.34 dBm
Compression fit residual           0.61 dB
Run time, one core                 12 min 40 s
================================== ==============

The run time was taken while ``make linearity`` ran on another core. The
compression fit residual was 1.10 dB at slow_cold and 2.79 dB at fast_cold
in the CI run on 8e0c27f (1.11 and 2.78 dB on e4db5cf), against 0.40 to
0.63 dB at the other corners, so the model's compression at the cold
corners is a rough figure. The stretch row on IIP3 judges the model's
figure at every corner. It is met at tt, slow_hot and fast_hot and missed
at slow_cold (-10.78 dBm) and fast_cold (-12.22 dBm) on 8e0c27f, and
-10.83 and -12.26 dBm on 8daf2ff.

4. Records
----------

``make model-card`` runs the model bench at tt and copies its card to
model/edelna_card_tt.spice with the commit it ran on. ``make model-records``
runs the model with that card through compression, blocker, noise and
two-tone decks at every code, outside CI, and writes doc/model_records.rst
and its plots in doc/img. The model's input P1dB is -18.8 dBm at code 5
and -17.3 dBm at code 15 there, against -17.98 and -18.84 dBm for the
extracted transistors with the linear mixer load in ``make linearity``, so
the model's compression point does not follow code (design notes, entry
54). The noise figure under a
blocker in those records is an estimate, as they state.

5. Planted fault
----------------

tests/faults/edelna_amp_lb_without_cs.patch sets Lb for resonance with Q1's
input capacitance alone, leaving out Cs, which gives 11.5 nH in place of
the design's Lb (26.2 nH when the table below was recorded, 24 nH since).
The input then resonates near 1.4 GHz. The s11 row catches it. The table
gives the figures, recorded with commit 41c82ae before the tank shunt's
redesign, of one run of each bench at tt on a patched clone, lna_core and
bias_mirror extracted, beside those of the unpatched tree.

=============================== ============ ============
Figure at tt                    Unpatched    Fault
=============================== ============ ============
S11, worst of 902 to 928 MHz    -24.88 dB    -3.28 dB
Model Lin (card)                26.3 nH      11.6 nH
Transistor S21, code 5          16.40 dB     14.30 dB
Model S21, code 5               16.36 dB     14.27 dB
Model NF, code 5                1.69 dB      1.92 dB
Model IIP3, code 5              -5.6 dBm     -7.7 dBm
S21 error, worst of 16 codes    0.056 dB     0.052 dB
=============================== ============ ============

The S11 figures come from the sp bench. The model follows the circuit that
it is fitted to, so model_s21 stays met under the fault.
