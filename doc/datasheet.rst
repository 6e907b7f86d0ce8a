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

The core (lna_core), the mirror (bias_mirror) and the DAC (bias_dac) are
drawn in Magic, pass DRC and LVS, and are simulated from their extraction.
The three coils are lumped models outside the drawn cells.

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
               |  Csh, Rsh, MNsh (8-15)  Q1 (30 x Nx=10), Qref (10 x Nx=3), RE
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

Hold rst_n or en low until vddd has settled, because the sequencer's
registers are cleared only while one of them is low.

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
1 nH and 0.2 ohm, and sink iref through a transistor mirror. vss is tied to
the ground with no series impedance. Inductance in the ground return adds
to Le and moves the input match.

5. Electrical characteristics
=============================

The table below gives each figure at code 5 unless stated, as the least,
the tt and the greatest value over the five corners. The figures come from
the CI run of ``bash .ci/run`` on a clean clone of commit 8daf2ff
(2026-12-26). In that run lna_core, bias_mirror and bias_dac were simulated
from their extraction (capacitance only), and the coils and the
sequencer's output buffers from their netlists, which the Source column
calls "extracted". Rows marked "model" come from the Verilog-A model fitted
in the same run. Rows 8 to 11 take the worst of codes 0, 5 and 15 at each
corner, and the wake-up of row 8 is the latest of rows 9 to 11. Rows 18 to
22 use two tones of -40 dBm at 914 and 916 MHz. Rows 19 and 20 are the
amplifier's own intercepts, read with the mixer pair replaced by its input
admittance, to which the model's cubic term is fitted. Row 21 keeps the
pair's own products and is printed at tt only (design notes, entries 39 to
41 and 53).

==  =====================================================  ========  ========  ========  ======  =========
#   Parameter                                              Minimum   Typical   Maximum   Unit    Source
==  =====================================================  ========  ========  ========  ======  =========
1   S21 at 915 MHz                                         14.69     15.55     15.55     dB      extracted
2   S11, worst from 902 to 928 MHz                         -24.12    -24.12    -13.17    dB      extracted
3   Noise figure, worst from 902 to 928 MHz                1.39      1.73      2.28      dB      extracted
4   Noise figure at code 0, worst from 902 to 928 MHz      2.00      2.49      3.27      dB      extracted
5   Least Rollett K, 10 MHz to 10 GHz, all 16 codes        16.63     18.40     19.97             extracted
6   Tone gain after ready, whole circuit                   14.19     15.66     15.82     dB      extracted
7   Supply power, awake                                    1.28      1.69      2.23      mW      extracted
8   Wake-up, latest of ready, Ic and gain settling         0.969     0.969     0.969     us      extracted
9   Ready time, en to the rise of ready                    0.969     0.969     0.969     us      extracted
10  Ic settling, en to Ic within 2%                        0.438     0.465     0.709     us      extracted
11  Gain settling, en to gain within 1 dB                  0.384     0.399     0.416     us      extracted
12  Power-down supply current, clock stopped               0.009     0.036     0.880     uA      extracted
13  Ic against the code law, codes 0, 5 and 15             -0.33     0.39      1.00      %       extracted
14  Mirror error, codes 0, 5 and 15, both fc states        -0.31     0.40      0.99      %       extracted
15  Phase margin of the DAC's base-current loop            79.8      80.3      81.0      deg     extracted
16  Q2 peak Vce at -25 dBm, codes 5 and 15                 1.07      1.22      1.26      V       extracted
17  Model S21 against the transistors, all 16 codes        0.037     0.040     0.040     dB      model
18  Input IP3                                              -12.26    -9.74     -8.82     dBm     model
19  Input IP3, linear mixer load                           -12.23    -9.74     -8.75     dBm     extracted
20  Input IP3 at code 15, linear mixer load                -9.53     -7.67     -5.92     dBm     extracted
21  Input IP3, with the mixer pair                                   -17.34              dBm     extracted
22  Model input IP3 at code 10 against the transistors               0.77                dB      model
==  =====================================================  ========  ========  ========  ======  =========

The specification's limits on these figures are S21 at least 13 dB, S11 at
most -10 dB and NF at most 3.5 dB at every corner, NF at code 0 at most
4.5 dB at tt, K above 1, wake-up at most 2 us, power at most 3.3 mW at tt,
and the stretch limits of IIP3 at least -10 dBm and power-down current at
most 1 uA at fast_hot. The model's S21 must stay within 0.5 dB of the
transistors at every corner and code. The project's own row iip3_law holds
row 22 within 1 dB at tt. The IIP3 stretch limit is met at tt, slow_hot and
fast_hot, and missed at slow_cold and fast_cold.

Mismatch was simulated with 20 fixed-seed samples at tt. The spread of each
figure is given below. The Ic rows are printed after sign-off by
measure/mismatch_sigma.py from the bias bench's sample runs.

=====================================================  ========  ========  ========  ======
Parameter                                              Worst     Mean      Sigma     Unit
=====================================================  ========  ========  ========  ======
S21 at 915 MHz                                         15.36     15.57     0.112     dB
S11, worst from 902 to 928 MHz                         -22.56    -23.77    0.71      dB
Noise figure, worst from 902 to 928 MHz                1.76      1.73      0.017     dB
Ic against the code law at code 0                      7.57      1.23      3.02      %
Ic against the code law at code 5                      6.02      1.01      2.32      %
Ic against the code law at code 15                     4.40      0.73      1.60      %
=====================================================  ========  ========  ========  ======

The mirror and DAC budget a sigma below 1% at each code, which is not met.
Qref is drawn as ten npn13G2 Nx=3, the most that fit the centre row of the
array, and the kit's npn13G2 card draws one area factor for each instance,
so Q1's thirty instances and Qref's ten set the spread (design notes,
entries 27 and 59 to 61). It stands in signoff/pending.

6. Bias code
============

The code sets the DAC current to 10 uA x (5 + code) at 27 C, and the mirror
multiplies it by ten, so the collector current follows
Ic = (0.5 mA + 0.1 mA x code) x T/300.15 K. Codes 8 to 15 switch the tank
shunt in. The table below lists the collector current of each code at 27 C,
S21 at 915 MHz of the extracted transistors, the model's S21 and noise
figure, the two-tone input IP3 (tones of -40 dBm at 914 and 916 MHz) of
the transistors with the linear mixer load at codes 0, 5, 10 and 15 and of
the model at every code, and the model's input 1 dB compression point. All
were simulated at tt, the transistor figures in the model bench of the CI
run on e4db5cf and the model figures in ``make model-records`` with the tt
card that ``make model-card`` fitted on 0ce0745, before bias_dac was drawn
and Qref split. The model's cubic
term follows a parabola through the transistors' intercepts at codes 0, 5
and 15, and code 10 checks it.

====  ========  ========  =====  ===========  ==========  ========  ===========  ===========  ===========
Code  Ic        DAC       Shunt  S21          S21         NF        IIP3         IIP3         P1dB
      (mA)      (uA)             extracted    model       model     extracted    model        model
                                 (dB)         (dB)        (dB)      (dBm)        (dBm)        (dBm)
====  ========  ========  =====  ===========  ==========  ========  ===========  ===========  ===========
0     0.5       50        off    10.88        10.90       2.46      -14.1        -14.1        -23.0
1     0.6       60        off    12.23        12.21       2.28                   -12.9        -21.8
2     0.7       70        off    13.30        13.27       2.13                   -11.9        -20.9
3     0.8       80        off    14.18        14.15       1.99                   -11.1        -20.0
4     0.9       90        off    14.92        14.89       1.87                   -10.3        -19.3
5     1.0       100       off    15.55        15.53       1.76      -9.7         -9.7         -18.8
6     1.1       110       off    16.09        16.09       1.67                   -9.2         -18.3
7     1.2       120       off    16.57        16.58       1.58                   -8.7         -18.1
8     1.3       130       on     14.00        14.02       1.57                   -8.3         -17.4
9     1.4       140       on     14.38        14.40       1.51                   -8.0         -17.1
10    1.5       150       on     14.71        14.74       1.46      -8.6         -7.8         -17.0
11    1.6       160       on     15.02        15.05       1.42                   -7.6         -16.9
12    1.7       170       on     15.29        15.32       1.41                   -7.5         -17.0
13    1.8       180       on     15.55        15.57       1.40                   -7.5         -17.0
14    1.9       190       on     15.78        15.79       1.41                   -7.5         -17.2
15    2.0       200       on     15.99        15.99       1.43      -7.7         -7.6         -17.3
====  ========  ========  =====  ===========  ==========  ========  ===========  ===========  ===========

The model's compression point comes from one swing limit fitted for every
code, so the transistors' own figures below are the ones to use. They come
from ``make linearity`` on a283a64 at tt, with lna_core and bias_mirror
extracted and the linear mixer load. The intercept is read from tones of
-40 dBm over 0.8 to 1.3 us, and the compression point from a one-tone sweep
from -40 to -14 dBm.

====  ========  ==========  ==========
Code  Gain      P1dB        IIP3
      (dB)      (dBm)       (dBm)
====  ========  ==========  ==========
5     15.57     -17.98      -9.75
15    16.00     -18.84      -7.46
====  ========  ==========  ==========

Above about -18 dBm the tank swing brings Q2 near saturation at every code,
so the input compression point is that output limit less the gain, and code
15 compresses where code 5 does. Codes 8 to 15 buy about 2 dB of intercept
and a lower noise figure for twice the current, and no compression point
(design notes, entry 54).

The figure of merit G IIP3 f / ((F - 1) P), with G and F as ratios, IIP3 and
P in mW and f in GHz, is given below at 915 MHz and tt, computed by
figure_of_merit in measure/linearity.py. G, the IIP3 and F
come from the model bench of the CI run on e4db5cf (extracted transistors,
linear mixer load for the IIP3, the noise figure at 915 MHz), and P from the
top and top_code15 benches of the same run (whole macro with the
sequencer).

====  ========  ==========  ========  ========  ======
Code  G         IIP3        NF        P         FOM
      (dB)      (dBm)       (dB)      (mW)
====  ========  ==========  ========  ========  ======
5     15.55     -9.74       1.71      1.69      4.26
15    15.99     -7.67       1.42      3.36      4.78
====  ========  ==========  ========  ========  ======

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
on e4db5cf ready rose 0.969 us after en (31 periods) at every corner and
code, and Ic settled at most 0.709 us after en (code 15, slow_hot). The
clock may run from 16 to 34 MHz. At 34 MHz the 31 periods take 0.912 us,
of which 19% is left after that settling; above about 37 MHz less than 10%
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
of ``bash .ci/run`` on a clean clone of commit e4db5cf (2026-12-25), each
the worst of codes 0, 5 and 15 at its corner.

==================================================  ========  ========  ========  ======
Parameter                                           Minimum   Typical   Maximum   Unit
==================================================  ========  ========  ========  ======
Wake-up, latest of the three rows below             0.969     0.969     0.969     us
Ready time, en to the rise of ready                 0.969     0.969     0.969     us
Ic settling, en to Ic within 2%                     0.438     0.465     0.709     us
Gain settling, en to gain within 1 dB               0.384     0.399     0.416     us
Ic at the fall of fc, share of its final value      1.000     1.003     1.006
Ic within 2% after the step from code 15 to 12      0.114     0.130     0.153     us
ready again after the step from code 15 to 12       0.938     0.938     0.938     us
Power-down supply current, clock stopped            0.009     0.036     0.880     uA
==================================================  ========  ========  ========  ======

In every wake-up and at the code step, ready rose only after Ic and the
gain had settled, and charge_all stayed low at the code step. The sleep
bench runs the sequencer as the flow's gate netlist at transistor level on
vddd, with the kit's cell netlists and the eight sg13g2_buf_1 output
buffers. The flow writes that netlist with OpenROAD's write_cdl from the
routed database and the kit's cell CDL, and flow/bench_gates.py wraps it
for the benches. It enters sleep from the fast-charge, just after a rising
clock edge, and stops the clock high and then low. The worst of the two is
given. At fast_hot the logic draws 0.753 uA of the 0.880 uA (0.683 uA in the
gates and the rest in the output buffers), so it misses its own 0.7 uA
budget while the macro meets the 1 uA stretch limit. Ic at the fall of fc
is within 0.6% of its final value at every corner and code (with the
20 kohm R_iso of design notes, entry 42, it was 0.859 at code 0 and
slow_cold).

8. Input rating
===============

Q2's base and the tank both sit at vdda, so the tank swing adds directly to
Q2's collector-emitter voltage. Its peak Vce stays at or below 1.4 V, the
BVceo of the kit's process specification, up to -25 dBm at codes 5, 7 and
15 at every corner (1.26 V at codes 5 and 15 and 1.30 V at code 7, both at
fast_cold). Above that level the cascode leaves its BVceo rating. The
absolute maximum input is 0 dBm, the top of the swing bench's sweep. Up to
that level Q2's peak Vcb stays under BVcbo (3.8 V, at most 2.85 V at
fast_cold) and its mean base current stays positive at every corner. The
figures come from the swing bench of the CI run on e4db5cf, with the three
drawn cells extracted.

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
tt           -1.010               +0.029                   10
slow_cold    -0.899               +0.040                   0.02
slow_hot     -0.914               +0.053                   58
fast_cold    -1.174               +0.007                   4.8
fast_hot     -1.182               -0.027                   3450
===========  ===================  =======================  ====================

The worst forward bias, +0.053 V at 0 dBm, is far below a junction's turn-on,
and the own row holds it at or below 0.3 V at -25 dBm. While the switch is
off, its drain's top reaches about 2.6 V at -20 dBm and 3.6 V at -10 dBm
(code 5, fast_cold; design notes, entry 47), so between -20 and
-10 dBm the drain-to-gate voltage passes the 3.3 V supply of the kit's
thick-oxide devices: a stress at inputs near the absolute maximum, with no
conducting path.

9. Layout
=========

The three drawn cells have the areas and checks below, from the CI run on
e4db5cf. Each passed the kit's DRC deck, LVS against its sheet and the lef
check of its LEF abstract, and ended in SIGNOFF PASS in its own
configuration (signoff/CELL.toml), with S21 of at least 14.69 dB over the
corners with that cell alone extracted.

===========  ==========================  ======  =====  ==================  ==============  ==================
Cell         Size                        DRC     LVS    Wiring capacitance  LU.b tie reach  Wide-line margin
===========  ==========================  ======  =====  ==================  ==============  ==================
lna_core     259.1 x 178.4 um            0       match  769 fF              6.18 um         0.015 um
bias_mirror  157.1 x 126.1 um            0       match  170 fF              2.50 um         0.64 um
bias_dac     98.1 x 63.1 um              0       match  330 fF              3.00 um         0.015 um
===========  ==========================  ======  =====  ==================  ==============  ==================

In lna_core the npn13G2 array has 11 rows. Q1 fills ten rows of three Nx=10
devices, Qref's ten Nx=3 instances share their substrate rings on the
centre row, and every row ends in a dummy at each side (Nx=1 on the Q1
rows, on the place of a full dummy's inner emitter). The emitter stripes
run down to the emit port with RE below, tied at the vss pad beside Le's
return. The four Ccb plates are at the bottom right, and Q2 and the tank
and tap capacitors at the top right. Cbe lies under the emitter bus below
the first Q1 column, its bottom plate on the bus through a Via3 and Via4
row and its top plate on the base through a short TopMetal1 lead. The tank
shunt's DC block Csh fills the space between Cs and the c1 bus, behind a
vss shield, with MNsh, Rsh, the two inverters and a substrate tie in a row
above it and Rb across the top.

.. image:: img/lna_core_layout.png
   :width: 60%

In bias_mirror four 58 um cmim plates of C_f sit at the left, and the R_iso
replica row and the R_f row at the right, with a dummy at each end of both
rows. The switches and their inverters are placed above them.

.. image:: img/bias_mirror_layout.png
   :width: 60%

In bias_dac the reference and the twenty units form one array of three rows
of seven 6 x 3 um PMOS, with a dummy at each end of every row and the
reference at the centre. The units of each code bit are spread over the
three rows about the centre. The transmission gates and inverters of each
bit sit in a channel under the array, below the units they drive, with the
power-down, pin and all-units devices further along. MNk runs along the
bottom as one device of eleven fingers, Ckick lies to the right of the
array on the gate line, and Qc with Cm at the far right.

.. image:: img/bias_dac_layout.png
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
figures are listed below, from the CI run on e4db5cf.

======================================================  =========================================
Check                                                   Result
======================================================  =========================================
Wake-up at codes 0, 5 and 15                            ready only with the modelled Ic within 2%
en falling during fast-charge                           asleep with no clock edge
Clock stopped 0 or 1 edges after en falls, high or low  asleep, in either clock phase
Power-up with en low, no reset and no clock             asleep
rst_n low while awake                                   asleep with no clock edge
Code change while ready                                 ready falls, fc re-runs, charge_all low
Code bits on two successive edges                       the sequence restarts with the whole code
Failures of the testbench                               0
Unknown outputs after reset                             0
Flip-flops, cells after the flow                        13, 65
Setup slack, slow and fast with 5% derate               24.08 ns
Hold slack, slow and fast with 5% derate                0.046 ns
Route violations                                        0
======================================================  =========================================

The flow (flow/run.sh) runs the stock OpenROAD flow scripts at 32 MHz with
the kit's slow_1p35V_125C and fast_1p65V_m40C Liberty and a 5% derate. The
ports are left unbuffered, only the smallest drive of each cell is used and
no hold buffer was needed, because every cell leaks in sleep.

11. Curves
==========

The curves below were drawn by doc/make_plots.py from the tt runs of
the CI run of ``bash .ci/run`` on a clean clone of commit e4db5cf
(2026-12-25), with lna_core, bias_mirror and bias_dac extracted, and by
measure/model_records.py from the model's tt card, which ``make model-card``
fitted on 0ce0745 with bias_dac on its schematic and Qref in three
instances. The CI run on e4db5cf gave S21 at tt within 0.01 dB and the
intercepts at tt within 0.03 dB of the CI run on 8e0c27f, before those
changes.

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

12. Views
=========

The views of the macro are built from the sources by the commands below.
None of them is committed.

==========================================================  ======================  =====================================================
File                                                        Command                 Contents
==========================================================  ======================  =====================================================
build/layout/lna_core.gds, bias_mirror.gds, bias_dac.gds    ``make layout``         layouts of the three drawn cells (Magic)
build/lef/lna_core.lef, bias_mirror.lef, bias_dac.lef       ``make lef``            LEF abstracts, the schematic's ports as pins (Magic)
build/views/edelna_CORNER_codeNN.s2p                        ``make views``          S-parameters and noise parameters, 80 files
build/model/edelna.osdi, model/edelna_card_tt.spice         ``make model``          Verilog-A model compiled by OpenVAF, and its tt card
build/flow/results/ihp-sg13g2/edelna_seq/base/6_final.*     ``make flow``           routed sequencer: odb, gds, Verilog, CDL, SPEF, SDC
build/netlist/edelna_seq_gates.spice                        ``make flow``           the CDL wrapped for the transistor-level benches
==========================================================  ======================  =====================================================

``make all`` builds all but the Touchstone files. Each LEF abstract is
judged by signoff's lef check in its cell's configuration (signoff/CELL.toml),
and a pin lies on its own net's metal with every other shape under an
obstruction.

``make views`` writes the Touchstone files from the netlist with the three
drawn cells extracted, one for each corner and bias code. CORNER is tt,
slow_cold, slow_hot, fast_cold or fast_hot, and NN runs from 00 to 15. Each
file holds the two-port S-parameters from rf_in to rf_out in a 50 ohm
reference, with 40 points a decade from 10 MHz to 10 GHz and 1 MHz steps
from 902 to 928 MHz. Its noise block gives Fmin in dB, the magnitude and
angle of Gamma_opt and Rn normalised to 50 ohm, from 0.5 to 1.5 GHz in
50 MHz steps and at 902, 915 and 928 MHz. The noise parameters are fitted
to noise runs at seven source impedances, with the source at 290 K. The 80
files took about 8 minutes on two cores.

The views bench of CI runs the same decks at tt for codes 0, 5 and 15,
writes their files, reads them back with scikit-rf and compares the noise
figure that each file's noise parameters give at 50 ohm and 915 MHz with
the noise bench's. The project's row views_nf holds the largest difference
within 0.1 dB. In the CI run on e4db5cf it was 2e-8 dB, because a linear
two-port's noise figure follows the four noise parameters exactly and the
50 ohm source is one of the seven. The row checks the writer, the fit and
the read-back, and not the noise model itself.
