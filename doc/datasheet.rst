.. ---------------------------------------------------------------------------
.. datasheet.rst : Edelna 915 MHz LNA macro datasheet
.. ---------------------------------------------------------------------------

=================================================
Edelna 915 MHz low-noise amplifier, IHP SG13G2
=================================================

1. Description
==============

Edelna is a low-noise amplifier hard macro for the 902 to 928 MHz band of a
body-worn sensor radio. A common-emitter npn13G2 with inductive emitter
degeneration drives a common-base npn13G2 cascode into a tuned LC tank. The
tank drives the input pair of the following mixer directly and a 50 ohm port
through a capacitive tap. Q1 is sized by emitter area so that the real part
of its optimum source impedance is near 50 ohm at 1 mA, and Le and Lb then
give the noise match and the power match at the same bias.

A 1:10 npn13G2 mirror biases Q1 through an rppd isolation resistor and an
R_f C_f filter. A binary-weighted sg13_lv PMOS DAC fed by a PTAT reference
sets the collector current from 0.5 to 2.0 mA with a 4-bit code. A tank
shunt switched by the top code bit holds the gain of codes 8 to 15 near that
of the nominal code 5, so the cascode stays within its rating. Its switch is
a thick-oxide NMOS behind a DC block, which the tank swing does not turn on
while it is off, up to the 0 dBm absolute maximum input (section 8). The high
codes raise the intercept by about 2 dB and lower the noise figure, at the
same compression point (section 6). A SystemVerilog
sequencer puts the bias to sleep and wakes it with a counted fast-charge of
the filter before it asserts ready.

The core (lna_core) and the mirror (bias_mirror) are drawn in Magic, pass
DRC and LVS, and are simulated from their extraction. The DAC (bias_dac)
stays a schematic, and the three coils are lumped models outside the drawn
core.

2. Block diagram
================

The analog top (netlist/edelna_amp.spice) joins the three leaf cells and the
coils as drawn below.

.. code-block:: text

              vdda                      vdda
               |                         |
             Lload 17 nH, Q 10          Rcb, Ccb (Q2 base held at RF)
               |                         |
               +---- tank ------------ Q2 (2 x Nx=10) ------------> rf_mix
               |   |                     |
               |  Csh, Rsh, MNsh (8-15)  Q1 (30 x Nx=10), Qref (3 x Nx=10), RE
               C1                        |      \
               +---> rf_out              Le      base <- R_iso 7 k <- vbias
               C2                       2.8 nH     ^
               |                         |         Cs <- Lb 24 nH <- rf_in
              vss                       vss

    Cbe (0.34 pF) joins Q1's base and emitter inside lna_core.

    iref -> bias_dac (5 fixed + 1, 2, 4, 8 units of 10 uA) -> idac -> Qref
         -> bias_mirror (replica resistors, R_f C_f, fc and pd switches) -> vbias

    en, clk, rst_n, code[3:0] -> edelna_seq -> pd, fc, charge_all, code_q[3:0], ready

3. Ports
========

The macro has the ports listed below. Each sequencer output reaches the
analog cells through a kit sg13g2_buf_1 on vddd.

=========  =========  =====================================================================
Port       Direction  Description
=========  =========  =====================================================================
rf_in      input      RF input, 50 ohm, the outer end of Lb
rf_out     output     50 ohm output through the capacitive tap
rf_mix     output     tank node, to the mixer input pair
iref       input      PTAT reference, 10 uA at 27 C, sunk from the pin
code[3:0]  input      bias code, Ic = 0.5 mA + 0.1 mA x code at 27 C, nominal code 5
en         input      1 awake, 0 asleep
clk        input      32 MHz (16 to 34 MHz), may stop while en is low, runs 3 cycles before en rises
rst_n      input      asynchronous reset, active low
ready      output     1 once gain and bias have settled
vdda       supply     amplifier and bias
vddd       supply     sequencer and switch drivers
vss        ground
=========  =========  =====================================================================

The reference current must be settled before en rises and may stay on while
the macro sleeps. In power-down the DAC cuts its gate line from the iref pin
and pulls it to vdda, so a sink left on pulls the pin towards vss and draws
no supply current. The code pins are sampled on the rising clock edge and
must meet the sequencer's setup and hold times.

4. Operating conditions
=======================

The macro is specified over the conditions below.

==========================  ===========  ===========  ===========  ======
Parameter                   Minimum      Typical      Maximum      Unit
==========================  ===========  ===========  ===========  ======
vdda                        1.35         1.50         1.65         V
vddd, against vdda          -0.1         0            0.1          V
Temperature                 -20          27           85           C
iref at the pin             \            10 T/300 K   \            uA
clk                         \            32           \            MHz
Source and load impedance   \            50           \            ohm
==========================  ===========  ===========  ===========  ======

Every figure in this datasheet was simulated at the five corners below,
unless its row names one corner.

=========  =======  ==========  ===========  ==========================
Corner     Process  vdda, vddd  Temperature  Resistors, capacitors, HBT
=========  =======  ==========  ===========  ==========================
tt         tt       1.50 V      27 C         typical
slow_cold  ss       1.35 V      -20 C        wcs
slow_hot   ss       1.35 V      85 C         wcs
fast_cold  ff       1.65 V      -20 C        bcs
fast_hot   ff       1.65 V      85 C         bcs
=========  =======  ==========  ===========  ==========================

The benches drive 50 ohm ports with the source at 290 K, load rf_mix with a
mixer input pair and both RF pins with 0.1 pF of pad, feed vdda through
1 nH and 0.2 ohm, and sink iref through a transistor mirror.

5. Electrical characteristics
=============================

The table below gives each figure at code 5 unless stated, as the least,
the tt and the greatest value over the five corners. The figures come from
the CI run of ``bash .ci/run`` on a clean clone of commit 69f63e3
(2026-12-25). In that run lna_core and bias_mirror were simulated from
their extraction (capacitance only), and bias_dac, the coils and the
sequencer's output buffers from their netlists, which the Source column
calls "extracted". Rows marked "model" come from the Verilog-A model fitted
in the same run. Rows 8 to 11 take the worst of codes 0, 5 and 15 at each
corner, and the wake-up of row 8 is the latest of rows 9 to 11. Row 19 is
the amplifier's own intercept, read with the mixer pair replaced by its
input admittance, to which the model's cubic term is fitted. Row 20 keeps
the pair's own products and is printed at tt only (design notes, entries
39 to 41).

==  =====================================================  ========  ========  ========  ======  =========
#   Parameter                                              Minimum   Typical   Maximum   Unit    Source
==  =====================================================  ========  ========  ========  ======  =========
1   S21 at 915 MHz                                         15.45     16.37     16.37     dB      extracted
2   S11, worst from 902 to 928 MHz                         -25.26    -25.26    -12.31    dB      extracted
3   Noise figure, worst from 902 to 928 MHz                1.34      1.66      2.18      dB      extracted
4   Noise figure at code 0, worst from 902 to 928 MHz      1.90      2.34      3.04      dB      extracted
5   Least Rollett K, 10 MHz to 10 GHz, all 16 codes        17.42     19.31     21.06             extracted
6   Tone gain after ready, whole circuit                   14.94     16.46     16.63     dB      extracted
7   Supply power, awake                                    1.28      1.69      2.23      mW      extracted
8   Wake-up, latest of ready, Ic and gain settling         0.969     0.969     0.969     us      extracted
9   Ready time, en to the rise of ready                    0.969     0.969     0.969     us      extracted
10  Ic settling, en to Ic within 2%                        0.516     0.516     0.795     us      extracted
11  Gain settling, en to gain within 1 dB                  0.412     0.416     0.610     us      extracted
12  Power-down supply current, clock stopped               0.003     0.036     0.884     uA      extracted
13  Ic against the code law, codes 0, 5 and 15             -1.35     0.36      1.18      %       extracted
14  Mirror error, codes 0, 5 and 15, both fc states        -1.32     0.37      1.17      %       extracted
15  Phase margin of the DAC's base-current loop            80.7      81.5      82.4      deg     extracted
16  Q2 peak Vce at -25 dBm, codes 5 and 15                 1.18      1.25      1.30      V       extracted
17  Model S21 against the transistors, all 16 codes        0.047     0.052     0.054     dB      model
18  Input IP3, two tones of -40 dBm, 914 and 916 MHz       -13.51    -12.03    -10.50    dBm     model
19  Input IP3, same tones, linear mixer load               -13.56    -12.04    -10.44    dBm     extracted
20  Input IP3, same tones, with the mixer pair                       -17.58              dBm     extracted
==  =====================================================  ========  ========  ========  ======  =========

The specification's limits on these figures are S21 at least 13 dB, S11 at
most -10 dB and NF at most 3.5 dB at every corner, NF at code 0 at most
4.5 dB at tt, K above 1, wake-up at most 2 us, power at most 3.3 mW at tt,
and the stretch limits of IIP3 at least -10 dBm and power-down current at
most 1 uA at fast_hot. The model's S21 must stay within 0.5 dB of the
transistors at every corner and code.

Mismatch was simulated with 20 fixed-seed samples at tt. The spread of each
figure is given below.

=====================================================  ========  ========  ========  ======
Parameter                                              Worst     Mean      Sigma     Unit
=====================================================  ========  ========  ========  ======
S21 at 915 MHz                                         16.10     16.38     0.16      dB
S11, worst from 902 to 928 MHz                         -22.08    -24.88    1.50      dB
Noise figure, worst from 902 to 928 MHz                1.72      1.66      0.024     dB
Ic against the code law at code 5                      5.83      0.64      1.78      %
=====================================================  ========  ========  ========  ======

6. Bias code
============

The code sets the DAC current to 10 uA x (5 + code) at 27 C, and the mirror
multiplies it by ten, so the collector current follows
Ic = (0.5 mA + 0.1 mA x code) x T/300.15 K. Codes 8 to 15 switch the tank
shunt in. The table below lists the collector current of each code at 27 C,
S21 at 915 MHz of the extracted transistors, and the model's S21, noise
figure, two-tone input IP3 (tones of -40 dBm at 914 and 916 MHz) and input
1 dB compression point. All were simulated at tt, the transistor figures in
the model bench of the CI run on 69f63e3 and the model figures in
``make model-records`` with the tt card fitted in that bench. The model's
cubic term is set at code 5 from the amplifier's own two-tone intercept,
and at the other codes the IIP3 column gives the trend against code only.

====  ========  ========  =====  ===========  ==========  ========  ===========  ===========
Code  Ic        DAC       Shunt  S21          S21         NF        IIP3         P1dB
      (mA)      (uA)             extracted    model       model     model        model
                                 (dB)         (dB)        (dB)      (dBm)        (dBm)
====  ========  ========  =====  ===========  ==========  ========  ===========  ===========
0     0.5       50        off    11.68        11.69       2.31      -12.3        -21.3
1     0.6       60        off    13.04        13.00       2.15      -12.2        -21.2
2     0.7       70        off    14.12        14.07       2.02      -12.1        -21.1
3     0.8       80        off    15.00        14.95       1.89      -12.1        -21.1
4     0.9       90        off    15.74        15.70       1.79      -12.1        -21.1
5     1.0       100       off    16.37        16.34       1.69      -12.0        -21.0
6     1.1       110       off    16.91        16.89       1.61      -12.0        -21.0
7     1.2       120       off    17.38        17.38       1.53      -12.0        -21.0
8     1.3       130       on     14.80        14.82       1.52      -12.0        -21.0
9     1.4       140       on     15.17        15.20       1.47      -12.0        -21.0
10    1.5       150       on     15.50        15.54       1.43      -12.0        -21.0
11    1.6       160       on     15.80        15.84       1.40      -12.0        -21.0
12    1.7       170       on     16.07        16.11       1.38      -12.0        -21.1
13    1.8       180       on     16.32        16.35       1.38      -12.1        -21.1
14    1.9       190       on     16.55        16.56       1.39      -12.1        -21.1
15    2.0       200       on     16.76        16.75       1.41      -12.2        -21.2
====  ========  ========  =====  ===========  ==========  ========  ===========  ===========

7. Wake-up and sleep
====================

En low or rst_n low puts the macro to sleep at once, with no clock edge.
pd then cuts every DAC unit and the reference diode and pulls the filter
node to vss, so Q1 and Q2 carry no current. The rise of en passes a
two-stage synchronizer. pd then falls and fc bypasses R_f for FAST_CHARGE
clock cycles. For all but the last CHARGE_TAIL of them charge_all turns on
all twenty DAC units, so the filter, Cs and Q1's input capacitance charge at
200 uA whatever the code. ready rises SETTLE cycles after fc falls.

With these defaults ready rises 30 to 31 clock periods after en, as en
rises early or late in a period: 0.9375 to 0.969 us at 32 MHz.
The counts were sized from wake-up runs of the extracted cells with the
sequencer's timing as ideal sources (design notes, entry 42), in which Ic
came within 2% of its final value at most 0.77 us after en over the five
corners and codes 0, 5 and 15. In the whole-circuit benches of the CI run
on 69f63e3 ready rose 0.969 us after en (31 periods) at every corner and
code, and Ic settled at most 0.795 us after en (code 0, slow_cold). The
clock may run from 16 to 34 MHz. At 34 MHz the 31 periods take 0.912 us,
of which 13% is left after that settling; above about 35 MHz less than 10%
would be left to spare, and below 16 MHz ready comes later than the 2 us
wake-up limit.

A code change while the macro is awake drops ready and re-runs the fc
phase and the settle count with charge_all low. The code pins are
registered, so the four DAC switches change on one clock edge.

The sequencer's timing parameters and their defaults at 32 MHz are listed
below.

===========  =======  ======================================================
Parameter    Default  Meaning
===========  =======  ======================================================
FAST_CHARGE  16       cycles with fc high after wake-up or a code change
CHARGE_TAIL  9        last cycles of the fast-charge with charge_all low
SETTLE       12       cycles from the fall of fc to the rise of ready
===========  =======  ======================================================

Four whole-circuit benches run the sequencer in d_cosim with a 915 MHz tone
at -40 dBm: top, top_code0 and top_code15 each wake the macro from
power-down at codes 5, 0 and 15, and top_change steps the code from 15 to
12 while the macro is awake. Each prints the ready time, the Ic settling
time (within 2%) and the gain settling time (within 1 dB) after en, and the
wake-up is the latest of the three. Their figures are listed below as the
least, the tt and the greatest value over the five corners of the CI run
of ``bash .ci/run`` on a clean clone of commit 69f63e3 (2026-12-25), each
the worst of codes 0, 5 and 15 at its corner.

==================================================  ========  ========  ========  ======
Parameter                                           Minimum   Typical   Maximum   Unit
==================================================  ========  ========  ========  ======
Wake-up, latest of the three rows below             0.969     0.969     0.969     us
Ready time, en to the rise of ready                 0.969     0.969     0.969     us
Ic settling, en to Ic within 2%                     0.516     0.516     0.795     us
Gain settling, en to gain within 1 dB               0.412     0.416     0.610     us
Ic at the fall of fc, share of its final value      0.859     0.997     1.000
Ic within 2% after the step from code 15 to 12      0.162     0.178     0.209     us
ready again after the step from code 15 to 12       0.938     0.938     0.938     us
Power-down supply current, clock stopped            0.003     0.036     0.884     uA
==================================================  ========  ========  ========  ======

In every wake-up and at the code step, ready rose only after Ic and the
gain had settled, and charge_all stayed low at the code step. The sleep
bench runs the sequencer as the flow's gate netlist at transistor level on
vddd, with the kit's cell netlists and the eight sg13g2_buf_1 output
buffers. It enters sleep from the fast-charge, just after a rising clock
edge, and stops the clock high and then low. The worst of the two is given.
At fast_hot the logic draws 0.753 uA of the 0.884 uA (0.683 uA in the
gates and the rest in the output buffers), so it misses its own 0.7 uA
budget while the macro meets the 1 uA stretch limit. Ic at the fall of fc
falls short of the plan's 10% budget only at code 0 and slow_cold (0.859);
design notes, entry 42, gives the cause and the corrected budget.

8. Input rating
===============

Q2's base and the tank both sit at vdda, so the tank swing adds directly to
Q2's collector-emitter voltage. Its peak Vce stays at or below 1.4 V, the
BVceo of the kit's process specification, up to -25 dBm at codes 5, 7 and
15 at every corner (1.30 V at codes 5 and 15 and 1.35 V at code 7, both at
fast_cold). Above that level the cascode leaves its BVceo rating. The
absolute maximum input is 0 dBm, the top of the swing bench's sweep. Up to
that level Q2's peak Vcb stays under BVcbo (3.8 V, at most 2.85 V at
fast_cold) and its mean base current stays positive at every corner. The
figures come from the swing bench of the CI run on 69f63e3, with lna_core
extracted.

The tank shunt's switch is a thick-oxide NMOS on the substrate behind a
2 pF DC block, with its gate held at vss at codes 0 to 7, so its drain
swings about vdda while it is off. Its only junction is forward biased when
the drain falls below vss, and its channel would conduct only if the drain
fell further, below vss by a threshold. The same swing bench prints the
junction's peak forward bias and the peak channel current of a replica
that follows the switch's drain and gate, at codes 5 and 7 from -40 to
0 dBm. The table below gives the worst of the two codes at each corner.

===========  ===================  =======================  ====================
Corner       Forward bias at      Forward bias, worst      Channel current,
             -25 dBm (V)          from -40 to 0 dBm (V)    worst, off (pA)
===========  ===================  =======================  ====================
tt           -0.973               +0.018                   9.6
slow_cold    -0.870               +0.043                   0.02
slow_hot     -0.883               +0.040                   56
fast_cold    -1.135               +0.010                   4.8
fast_hot     -1.143               -0.047                   3050
===========  ===================  =======================  ====================

The worst forward bias, +0.043 V at 0 dBm, is far below a junction's turn-on,
and the own row holds it at or below 0.3 V at -25 dBm. While the switch is
off, its drain's top reaches about 2.6 V at -20 dBm and 3.6 V at -10 dBm
(code 5, fast_cold; design notes, entry 47), so between -20 and
-10 dBm the drain-to-gate voltage passes the 3.3 V supply of the kit's
thick-oxide devices: a stress at inputs near the absolute maximum, with no
conducting path.

9. Layout
=========

The two drawn cells have the areas and checks below, from the same CI run.

===========  ==========================  ======  =====  ==================  ==============  ==================
Cell         Size                        DRC     LVS    Wiring capacitance  LU.b tie reach  Wide-line margin
===========  ==========================  ======  =====  ==================  ==============  ==================
lna_core     259.1 x 178.4 um            0       match  755 fF              6.18 um         0.015 um
bias_mirror  157.1 x 126.1 um            0       match  201 fF              2.50 um         0.45 um
===========  ==========================  ======  =====  ==================  ==============  ==================

In lna_core the npn13G2 array has 11 rows of five devices. Q1 fills ten
rows, Qref's three instances sit on the centre row, and every row ends in a
dummy at each side. The emitter stripes run down to the emit port with RE
below, tied at the vss pad beside Le's return. The four Ccb plates are at
the bottom right, and Q2 and the tank and tap capacitors at the top right.
The tank shunt's DC block Csh fills the space between Cs and the c1 bus,
behind a vss shield, with MNsh, Rsh, the two inverters and a substrate tie
in a row above it and Rb across the top.

.. image:: img/lna_core_layout.png
   :width: 60%

In bias_mirror four 58 um cmim plates of C_f sit at the left, and the R_iso
replica row and the R_f row at the right, with a dummy at each end of both
rows. The switches and their inverters are placed above them.

.. image:: img/bias_mirror_layout.png
   :width: 60%

10. Sequencer
=============

The sequencer (rtl/edelna_seq.sv) holds 13 flip-flops: two for the wake
synchronizer, two for the state, four for the count, four for the code and
one for the all-units flag. The state is Gray coded, so every clocked move
flips one bit and no decoded output can glitch. The states and the outputs
they drive are listed below.

==========  =====  ===  ===  ==========  =====  ===========================================
State       Code   pd   fc   charge_all  ready  Left when
==========  =====  ===  ===  ==========  =====  ===========================================
sleep       00     1    0    0           0      the synchronizer passes the rise of en
charge      01     0    1    flag        0      FAST_CHARGE cycles have passed
settle      11     0    0    0           0      SETTLE cycles have passed
ready       10     0    0    0           1      the code pins change
==========  =====  ===  ===  ==========  =====  ===========================================

The all-units flag is set only on the move out of sleep and clears
CHARGE_TAIL cycles before fc falls. A code change in ready passes through
settle for one cycle and then re-runs the charge phase with the flag low.
en low or rst_n low clears every register and forces the outputs to their
sleep values with no clock edge.

The sequencer was checked by a self-checking testbench in Icarus around a
first-order model of the bias, and by a reset test. The cases and the flow's
figures are listed below, from the CI run on 69f63e3.

==========================================  ==========================================
Check                                       Result
==========================================  ==========================================
Wake-up at codes 0, 5 and 15                ready only with the modelled Ic within 2%
en falling during fast-charge               asleep with no clock edge
Clock stopped 0 or 1 edges after en falls,  asleep, in either clock phase
high or low
Power-up with no reset and no clock         asleep
rst_n low while awake                       asleep with no clock edge
Code change while ready                     ready falls, fc re-runs, charge_all low
Code bits on two successive edges           the sequence restarts with the whole code
Failures of the testbench                   0
Unknown outputs after reset                 0
Flip-flops, cells after the flow            13, 65
Setup slack, slow and fast with 5% derate   24.08 ns
Hold slack, slow and fast with 5% derate    0.046 ns
Route violations                            0
==========================================  ==========================================

The flow (flow/run.sh) runs the stock OpenROAD flow scripts at 32 MHz with
the kit's slow_1p35V_125C and fast_1p65V_m40C Liberty and a 5% derate. The
ports are left unbuffered, only the smallest drive of each cell is used and
no hold buffer was needed, because every cell leaks in sleep.

11. Curves
==========

The curves below were drawn by doc/make_plots.py from the tt runs of
the CI run of ``bash .ci/run`` on a clean clone of commit 69f63e3
(2026-12-25), with lna_core and bias_mirror extracted, and by
measure/model_records.py from the model's tt card fitted in that run.

.. image:: img/sparams_tt.png
   :width: 60%

S-parameters at code 5 from 10 MHz to 10 GHz (stab bench, extracted).

.. image:: img/nf_tt.png
   :width: 60%

Noise figure at code 5 from 500 MHz to 1.5 GHz (noise bench, extracted).

.. image:: img/wakeup_tt.png
   :width: 60%

Wake-up at codes 0, 5 and 15, with Ic averaged over eight tone cycles,
and en, fc and ready at code 5 (top, top_code0 and top_code15 benches,
extracted).

.. image:: img/model_code.png
   :width: 60%

Gain, noise figure and two-tone IIP3 against code (model).

.. image:: img/model_compression.png
   :width: 60%

Tone gain against input level at four codes (model).

.. image:: img/model_blocker.png
   :width: 60%

Gain and noise figure with a blocker at 20 and 100 MHz offset (model, the
noise figure an estimate).

.. image:: img/swing_tt.png
   :width: 60%

Q2's peak Vce and Vcb against input level at codes 5 and 15, and the
shunt switch's peak forward junction bias at codes 5 and 7 (swing bench,
extracted).
