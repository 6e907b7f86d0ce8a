.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Edelna design notes
===================

Each entry records a failure met while sizing the first cut, the run that
showed it, its cause and the fix. Runs named "dev" were one-off ngspice decks
outside the project, at tt unless a corner is named. Runs named by bench were
``signoff sim signoff/edelna.toml BENCH --corner CORNER``.

1. Q1 sized from the hand estimate
----------------------------------

The hand estimate of the budget gave about 200 emitters for Re(Zopt) = 50 ohm.
A dev run of the cascode stage at 1.0 mA with Le = 2.0 nH gave Re(Zopt) = 98
ohm at 200 emitters and 49.6 ohm at 400 emitters. The estimate underrates the
share of junction capacitance in fT at 2.5 to 5 uA an emitter. With the 0.3 pF
estimated wire load on the base and Le = 3.4 nH, 300 emitters gave 52 ohm and
400 gave 43 ohm. Q1 is 30 instances of npn13G2 with Nx = 10 (300 emitters),
and Qref is 3 instances.

2. S21 short with Lload near 10 nH
----------------------------------

With the budget's tank (Lload 10 nH, Rp about 0.55 kohm) and the resized Q1,
the dev run gave S21 = 13.4 dB at the tank peak at tt. Gm is about 29 mS
rather than the budget's 48 mS, because fT(eff) of the larger Q1 is about
2.9 GHz. Lload is 17 nH (Rp about 0.98 kohm at Q 10), with the tap
re-matched, which gave 15.8 dB at tt in the dev run.

3. Input resistance low with Le = 2.2 nH
----------------------------------------

The sp bench with the kit's capacitors and wire loads gave Re(Zin) = 33 ohm
and S11 = -13.7 dB at tt. The base wire load lowers fT(eff) below the value
that Le was set from. Le is 2.8 nH and Lb 26.2 nH, which gave Re(Zin) = 44 ohm
and S11 = -21 dB at tt with a stand-in bias.

4. Mirror short by the base currents at the reference node
----------------------------------------------------------

Q1's base current (ten times Qref's) and Qref's own base current are both
drawn from the reference node, so the DAC current reaching Qref's collector is
short by 11/beta. The first mirror missed the 2% budget with -1.4% at tt and
-3.7 to -5.1% at slow_hot (beta near 290), from dev runs of the bias cells
with a stand-in core. bias_dac now carries a base-current compensation: Qc,
fed by a unit copy, has its base current copied eleven times into the gate
line, so every unit carries I_pin (1 + 11/beta). The bias bench then gave
-0.84 to +1.13% over the five corners at codes 0, 5 and 15 in both fc
states. After the fc gates became one multi-finger device (entry 7) it gave
+0.18 to +0.43% at tt and -0.78 to +0.30% at slow_hot.

5. Mirror and DAC mismatch above the budget
-------------------------------------------

Over 40 seeds at tt and code 5, the dev runs gave a sigma of 2.53% for the
mirror, 0.31% for the DAC and 2.57% in all, against the plan's 1%. The kit's
npn13G2 mismatch model gives every instance the same area spread whatever
its Nx, so the 3 instances of Qref set the figure, and 30 instances of Q1
still add about 1.1%. The replica resistors halve the raw 5.4%. No fix is in
the first cut. The figure stands in the pending list, because no locked row
bounds it and S21 moves by about 0.2 dB for 2.6% of Ic.

6. Reference pin current above 10 uA in the benches
---------------------------------------------------

The benches' NMOS sink, 2 um long, delivered 11.5 uA at tt. The sink's
output conductance between its diode voltage and the pin voltage added
0.7 uA, and the 1 Mohm beside the pin added 0.77 uA. The sink is 10 um long
now. The 1 Mohm stays because it models the chip's bias block, so Ic at
code 5 is 1.11 mA at tt in the bias bench.

7. Top bench over its 8 minute budget
-------------------------------------

With the bias cells in place, the first top bench (8.9 us at 50 ps) had not
finished after 8 minutes at tt. Three changes brought it to 3 min 34 s at tt:
trapezoidal integration in place of gear (1.5 times faster on a 0.5 us
segment), the ten unit fc gates of the mirror and the eleven compensation
copies of the DAC drawn as multi-finger devices (the DAC's PSP devices cost
about 45% of the run), and reltol 3e-3 with 1.8 us awake spans. ngspice's
time step was set by the 915 MHz tone rather than by the maximum step, and
trtol did not change it. With the sleep spans then lengthened from 0.3 to
0.5 us, so that each wake-up starts from a discharged base, the bench took
3 min 54 s at slow_cold.

8. Floating input node in the nparams bench
-------------------------------------------

The first CI run gave no noise parameters at slow_hot and slow_cold, and
operating points that converged only by the transient fallback at the other
corners. The source reached rfb through a 10 pF capacitor, so rfb sat between
that capacitor and Cs with no DC path. The source reactance is now a series
inductor alone, which keeps rfb at 0 V through the source as Lb does.

9. Q2 peak Vce over BVceo at code 15
------------------------------------

The swing bench at fast_cold gave Q2 a peak Vce of 1.604 V at code 15 and
-25 dBm, and 1.374 V at code 5, against the 1.4 V BVceo of the kit's process
specification. Q2's base and the tank both sit at vdda, so Vce rests near
Vbe (0.82 V) and only the tank swing adds to it. Code 15 gave about 3 dB
more gain than code 5. A tank shunt (Rsh, rppd 1 um wide, and MPsh, switched
by code bit 3) was swept in length at fast_cold and -25 dBm, code 15:

.. list-table::
   :header-rows: 1

   * - Rsh length
     - Q2 peak Vce
   * - 7.7 um
     - 1.485 V
   * - 5 um
     - 1.436 V
   * - 3 um
     - 1.368 V
   * - 2 um
     - 1.310 V

Rsh is 3 um long, which leaves code 15 about 0.3 dB below code 5 at
fast_cold. These were 200 ns runs of the schematic. Codes 6 and 7 carry no
shunt and are not rated by the swing row.

10. Minimum metal area at the via stacks of bias_mirror
-------------------------------------------------------

The first DRC run of the drawn bias_mirror failed the minimum area of
Metal2 to Metal4 (M2.d to M4.d) where a via stack passes through a layer
with no wire on it. Each stack now carries a 0.4 um pad on every
intermediate layer, and DRC is clean.

11. Contact spacing where substrate ties overlap in lna_core
------------------------------------------------------------

The first lna_core layout gave four Cnt.b errors (contact space under
0.18 um) in ``signoff run signoff/lna_core.toml --only drc``, at the corners
where the array ring's sides overlapped the vss strip, for example at
(130.05, 3.92). Magic cut the ptapc contacts of the two overlapping tie areas
too close together there. The sides of every ring now keep their diffusion
0.5 um apart at the corners and meet on Metal1 only, and the ring reaches the
vss strip on Metal1. The same run then gave zero errors.

12. Wide-line spacing on Metal1 at the MPsh gate
------------------------------------------------

The rules bench of signoff/lna_core.toml gave a Metal1 margin of -0.010 um.
A 0.5 um wide drop onto the MPsh gate bar counted as a wide line, and it lay
0.21 um from the top of a source strip, where 0.22 um is needed. The drop and
the inverter's joins are now 0.28 um wide, so none is a wide line. The
margin became 0.015 um, set by the base strip of the npn13G2 PCell, 0.235 um
from its emitter fingers.

13. Rules bench without a value
-------------------------------

The first full ``signoff run signoff/lna_core.toml`` gave no value for the
latchup_tie and wide_space rows: signoff takes the figures of a command bench
that names a cell only from a run that opened ``$SIGNOFF_NETLIST``. The
command now first checks with grep that this netlist holds the lna_core
subcircuit, then measures the GDS.

14. S21 lost to coupling in the first lna_core wiring
-----------------------------------------------------

The first extraction of lna_core gave S21 = 16.67 dB at tt
(``signoff sim signoff/lna_core.toml sp --corner tt``), 0.6 dB under the
schematic. Removing groups of extracted capacitors from that netlist showed
that 148 fF between base and emitter and 58 fF between base and c1 cost 0.36
and 0.25 dB. They came from Metal3 base stripes 0.6 um from the emitter
stripes, from Q1 base and collector bars widened along whole rows under the
stripes, and from 2.2 um wide Metal4 collector straps across the stripes. The
stripes are now 1.6 um apart, each Q1 base has a pad under its own stripe
only, the collector strips are widened only in the gaps, and the straps are
1 um wide. The same run then gave 16.97 dB, with 88 fF between base and
emitter and 27 fF between base and c1.

15. Noise source at 317 K
-------------------------

The noise, noise_low and nparams benches gave their source resistor the
instance parameter temp=16.85, which ngspice 45 noise-simulates at 16.85 C
plus the nominal 27 C (317 K) whatever the circuit temperature. A lone 50 ohm
resistor (tests/cases/source_temp.cir, run by tests/test_source_temp.py) read
317 K at 27 and 85 C this way, and 290 K at -20, 27 and 85 C with dtemp set to
16.85 C less the circuit temperature. signoff's .temp card sets the option
temp, which the control section reads as $temp, so each bench now alters the
source's dtemp before its noise runs and prints source_temp_k from a lone copy
of the source with the same dtemp. With only this change, the noise bench gave
NF = 1.569 dB at tt against 1.842 dB before, and 2.102 dB against 2.344 dB at
slow_hot. In the nparams bench reset re-reads the netlist and drops every
alter, so dtemp is altered again after each reset and read back.

16. Reference pin current 2.4% high
-----------------------------------

The benches' sink delivered 10 uA and the 1 Mohm beside the pin added
0.8 uA, so code 5 ran at 1.11 mA at tt. With the 1 Mohm's current taken off
the mirror's input, the bias bench still read the pin 2.36% high at tt,
because the sink's output sits at 0.85 V and its diode at 0.55 V. The
mirror's input is now also divided by the gain of a replica pair whose output
is held at the pin voltage. The first 20-sample run of the bias bench at tt
then lost 4 samples to an overflow of the reference expression during gmin
stepping, and the bench's own transistors added their mismatch (-0.53% on the
pin in one sample). The pin voltage is clamped in that expression, and the
bench transistors carry mm_ok=0.

The bias bench then gave the pin current within 0.21% of 10 uA x T/300.15 K
and Ic within -0.63% to +1.33% of the code law over the five corners. Over 20
samples at tt, Ic at code 5 lay from -3.25% to +5.48% off the code law, with a
sigma of 1.88%. The least S21 over the corners fell from 15.53 to 15.26 dB
(sp bench, slow_hot). The tt figures on the schematic netlists moved as in
the table below, from the old reference and 317 K source to the new ones.

========================== ========= =========
Figure at tt               Before    After
========================== ========= =========
Ic, nparams bench          1.027 mA  1.005 mA
NF, noise bench            1.842 dB  1.625 dB
NF at code 0, noise_low    2.384 dB  2.276 dB
Fmin, nparams bench        1.106 dB  0.791 dB
Re(Zopt), nparams bench    52.3 ohm  52.1 ohm
S21, sp bench              17.25 dB  16.67 dB
========================== ========= =========

17. Loop bench broken at Qc's base
----------------------------------

The first loop bench broke bias_dac's beta compensation at Qc's base, with
MPb1's drain on one side of the probe and Qc's base and Cm on the other. At
tt and code 0 its loop gain was 74 at 1 kHz with a phase of -173 deg, so it
gave no phase margin. The path from Qc's base holds a second loop, from Qc's
collector through MNk, gl and MPx back to the collector. A dev run with MNb's
gate held at its operating point and the probe on MNk's gate alone found that
loop positive, with a gain of 17 at low frequency, so the loop broken at Qc's
base has a pole in the right half plane. The bench now breaks Qc's collector
node between its drivers (MPx, Qc, Cm and MNxpd) and the gates of MNb and MNk,
which opens both loops. The loop bench then gave a phase margin of 80.9 to
82.4 deg at codes 0 and 15 over the five corners, with the unity-gain
frequency between 0.28 and 1.07 MHz and 52 to 65 dB of loop gain at 1 Hz.
The compensation is unchanged.

18. Wake-up final value from a short span
-----------------------------------------

Each wake-up of the top bench was judged against the mean of the last 20% of
its 1.8 us awake span, while Ic at code 15 was still rising. The last wake-up
(code 15) now stays awake 6 us, and post_top judges it against the mean of
the last 20% of that span. At tt its short-span final value (the last 20% of
its first 1.8 us) read 0.25% below the steady state (ic_final_gap_pct), and
its Ic settling time rose from 1.077 to 1.105 us, still under the 1.338 us
to ready. The top bench then took 5 min 45 s at tt against 3 min 30 s with
the 6.9 us record. It was not run at the other corners.

19. Bias mismatch samples without an operating point
----------------------------------------------------

A 20-sample run of the bias bench (``signoff sim signoff/edelna.toml bias
--corner tt``) lost 4 to 5 samples with the message that a product was out of
range, and a bench with a plain 10 uA source in place of the reference lost
none. The pin reference read the pin voltage through a voltage-controlled
source and divided by the replica's current, so a wild Newton step of the
operating point overflowed. Every behavioural source of the reference now
clamps what it reads, and the replica correction is linear, the input being
iwant (2 - g) for a mirror gain g. All 20 samples then ran, with Ic at code 5
against the code law from -3.59 to +6.10% and a sigma of 2.50% on the
extracted cells.

20. Top bench over the 8 minute budget with the extracted core
--------------------------------------------------------------

With lna_core and bias_mirror extracted and the last wake-up 6 us long, the
top bench at slow_cold had not finished after 8 minutes, the bench's time-out
and the plan's budget. A second run took 8.5 minutes while the crossing runs
shared the machine. The time-out is 20 minutes. The record is kept, because
the 6 us span is what gives the steady-state final value, so the top bench
stays the longest bench of CI.

21. Swing bench stopped at the top input levels
-----------------------------------------------

At fast_low_supply_hot (ff, 1.35 V, 85 C) the swing bench stopped with a time
step too small in the mixer pair's input transistor at 0 dBm, and the failed
measures then wrote zeros into the table. A rerun of the stopped run with
reltol 1e-4 and 5 ps steps finished (gear at the same steps stopped earlier),
but the first run's error still voided the bench at tt and fast_hot. The
levels above -15 dBm now run with reltol 1e-4 and 5 ps steps from the
start, the deck stops with an error if a run ends early, and post_swing
refuses a peak Vce that is not positive. At 5 ps steps up to -20 dBm the
bench took 8 min 17 s for the five corners on five cores. The linearity bench
sweeps its one tone up to -14 dBm only, for the same reason.

22. Two-tone intercept against level
------------------------------------

``make linearity`` on the schematic netlists at tt gave an input P1dB of
-20.3 dBm at code 5 and -20.6 dBm at code 15. The two-tone intercept was not
a constant: -17.3 dBm from tones at -40 dBm and -12.1 dBm from tones at -34
dBm at code 5 (-15.3 and -9.4 dBm at code 15). Its third-order products rise
by about 1.3 dB for each dB of input, and fifth- and seventh-order products
stand only 6 to 10 dB below them, so a slow mechanism beside the cubic term
sets them. The same two-tone fit on a linear RLC deck found no product above
-195 dB, so the fit is not the cause. The first record fitted the 500 ns that
followed a 200 ns start, and moving the window to 0.8 to 1.3 us did not
change the figures by more than 0.3 dB.

The recorded attempt at more headroom lowered the base bias impedance at the
tones' spacing, R_iso from 20 to 5 kohm and its replica with it, on the
schematic. The intercept from -40 dBm tones moved from -17.6 to -17.2 dBm at
code 5 and tt, with the noise figure 0.05 dB higher at tt, so the change was
not kept. S21 at slow_hot is 15.54 dB on the extracted cells, 2.54 dB over
the specification's 13 dB limit. The design keeps 1 dB over that limit at
its worst corner and mismatch sample, so about 1.5 dB of gain is left to
trade for linearity. An earlier version of this entry took the plan's
15.5 dB estimate for a limit and saw no room. The stretch limit of -10 dBm
stays open for the model's figure.

23. Crossings
-------------

``make crossings`` runs sp, noise, bias, loop and swing of bench/records.toml
with lna_core and bias_mirror extracted at four crossings of the
specification's ranges. It was run again on e434e0c, with the core of
entry 53, and gave the figures below. All rows met there, as they did on
the earlier core. The swing run at fast_low_supply_hot is the one of entry
21, made again after the fix.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21
     - S11
     - NF
     - Ic law
     - Loop margin
     - Q2 Vce at -25 dBm
   * - ss, 1.65 V, -20 C, passives wcs
     - 14.92 dB
     - -14.58 dB
     - 1.64 dB
     - +0.73%
     - 81.7 deg
     - 1.241 V
   * - ff, 1.35 V, 85 C, passives bcs
     - 14.94 dB
     - -13.67 dB
     - 1.91 dB
     - -0.52%
     - 81.4 deg
     - 1.153 V
   * - MOS ff, passives and HBT wcs, 1.35 V, 85 C
     - 14.71 dB
     - -13.95 dB
     - 2.28 dB
     - +0.26%
     - 80.3 deg
     - 1.144 V
   * - MOS ss, passives and HBT bcs, 1.65 V, -20 C
     - 15.19 dB
     - -13.33 dB
     - 1.39 dB
     - +0.41%
     - 82.7 deg
     - 1.262 V

Ic law is the worst of codes 0, 5 and 15, and Q2's Vce the worse of codes 5
and 15. No crossing gave a case that needs a row of its own.

24. Model output as a parallel tank at rf_out
---------------------------------------------

The first output of the model was a parallel R, L and C at rf_out driven by
the transconductance. Fitted code by code to the transistor S-parameters
from 815 to 1015 MHz at tt (dev run, lna_core and bias_mirror extracted), it
left S21 at 915 MHz 0.65 dB under the transistors at codes 0 to 7 and
0.42 dB at codes 8 to 15, up to 1.7 dB at the band edges, and the fitted
capacitance and inductance came out negative. The port sits behind the
capacitive tap, so it sees C1 in series with the tank and C2 to vss, which a
single parallel tank cannot reproduce. The tank now sits on an inner node
behind ctap and cout. The same dev fit then left 0.03 dB at 915 MHz, and the
model bench gave a worst S21 difference of 0.056 dB over the sixteen codes
at tt.

25. Swing limit with a fixed clamp conductance
----------------------------------------------

The first swing limit clamped the tank with a fixed 0.1 S beyond vlim. Its
fit to the one-tone runs at tt left 0.30 dB at the compression points: the
transistors' output still rises by about 0.5 dB for each dB of input at
-14 dBm, so the hard clamp gave too sharp a knee, and the fit moved the
compression into the cubic term, which then compressed 0.31 dB at -26 dBm
where the transistors compress 0.12 dB. The clamp conductance glim is now
fitted with vsat and vlim. The model bench then left 0.14 dB at the eight
compression points at tt (vlim 0.62 V on the tank, glim 3.3 mS).

26. Model intercept above the transistors'
------------------------------------------

The model bench gave the model a two-tone intercept of -5.6 dBm at code 5
and tt from tones of -40 dBm, against -17.6 dBm for the transistors with
the same tones on the extracted cells (-8.7 dBm for the model at
slow_hot). The cubic term is fitted to one-tone compression from -26 to
-14 dBm, which the tank limit dominates, while the transistors' third-order
products at -40 dBm come from the slower mechanism of entry 22. The model's
figure therefore meets the stretch limit of -10 dBm where the transistors
do not. No fix is in this cut, and the model's intercept must not be
quoted as the macro's.
27. Ic mismatch against the 1% budget
-------------------------------------

The plan budgets a sigma below 1% for the mirror and the DAC. The bias
bench's 20 samples at tt gave 2.50% at code 5 on the extracted cells and
2.14% on the schematic (``signoff sim signoff/edelna.toml bias --corner tt
--samples 20 --schematic``). The kit's npn13G2 mismatch card draws one area
factor for each instance, agauss(1, 0.1, 1), whatever its Nx, so the spread
of the 1:10 ratio falls with the count of instances and not with their
emitters. Qref, with three instances, carried most of it.

Three attempts on the schematic kept Qref's thirty emitters and split them
into more instances, with everything else unchanged. The table gives the
sigma of Ic against the code law over the same 20 seeds.

.. list-table::
   :header-rows: 1

   * - Qref
     - Code 0
     - Code 5
     - Code 15
   * - 3 x Nx=10 (drawn)
     - 3.08%
     - 2.14%
     - 1.33%
   * - 6 x Nx=5
     - 2.07%
     - 1.42%
     - 0.89%
   * - 10 x Nx=3
     - 1.38%
     - 0.98%
     - 0.64%
   * - 15 x Nx=2
     - 1.40%
     - 1.02%
     - 0.74%

From ten instances on, Q1's own thirty instances and the DAC's units set
the floor, so 10 x Nx=3 is the best split. It meets the budget at codes 5
and 15 but not at code 0, where only five DAC units carry the current.

28. Sequencer leakage with a loaded down count
----------------------------------------------

The repaired sequencer first counted down from a loaded value, as the first
cut did, with 14 flip-flops (2 synchronizer, 2 state, 5 count, 4 code and the
all-units flag). Yosys (``synth -nofsm``, abc on the kit's typ_1p50V_25C
Liberty) mapped it to 70 cells, 56 of them combinational. A dev run of that
gate netlist at ff, 1.65 V and 85 C, with en low, code 5 and the clock
stopped, gave 0.81 uA on vddd with the clock low and 0.78 uA with it high,
against the 0.7 uA logic budget. The first cut gave 17 flip-flops, 80 cells
and 0.93 and 0.90 uA in the same run. The count now runs up from zero and is
held at zero in sleep and ready, so the two load values and their
multiplexers are gone, and it gave 60 cells (46 combinational) and 0.65 and
0.63 uA. A 5-bit LFSR count gave 59 cells but 0.72 and 0.69 uA, and was not
kept.

In the same dev run a flip-flop held in reset leaks 26 to 29 nA, a buf_2
15.5 nA with its input low (9.1 nA high), a buf_1 8.3 nA (6.6 nA), an inv_1
1.8 nA with its input low (6.0 nA high), a nand2_1 1.8 nA, and an xnor2_1 or
a mux2_1 12.6 to 14.6 nA. The figures leave out the eight output
buffers and every cell that the flow adds (tie, clock and hold buffers),
which the sleep bench counts on the flow's gate netlist.

29. Top bench time with a code change while awake
-------------------------------------------------

The code change from 15 to 12 while awake adds 1.8 us to the top bench,
because the span must hold ready, which returns 1.31 us after the change,
and a final window after it. ``signoff sim signoff/edelna.toml top --corner
tt --samples 0 -j 1``, with lna_core and bias_mirror extracted and bias_dac
and the output buffers on their schematics, took 771 s of CPU time (13 min 5
s on a shared machine). A dev copy of the same deck without the change and
its last 1.8 us took 638 s, so the change costs about 21% at tt, and the
bench stays over the 8 minute plan of entry 20. It is kept, since no other
bench changes the code of the whole circuit while awake, and the bench keeps
its 20 minute time-out. In that run Ic came within 2% of its new steady state 0.175 us
after the change and the gain stayed within 1 dB throughout (0.004 us), and
charge_all stayed low.

30. Sleep bench time on the gate netlist
----------------------------------------

The first sleep deck on the flow's gates ran the wake-up twice, once for each
clock level, over 8 us each with gear, reltol 1e-4 and a 2 ns step limit. At
fast_hot it had not finished its first run after 25 min and was stopped. A
dev run of its first 0.3 us took 345 s for 10,425 time points, about 330 at
every clock edge. The 1 nH vddd feed rang with the gates' capacitance at
about 4 GHz and up to 4 mA for 2 ns after each edge, and each time point
costs about 35 ms with some 1,800 MOS devices in the gates. The gate wrapper
(bench/edelna_gates.spice) now decouples vddd with two 58 um cap_cmim through
a 10 ohm rppd, which carries no leakage and damps the ring, and the deck
wakes the macro once and holds the clock high and then low in one run. The
step limit is 50 ns, so the sleep tail costs few points. The tt run of
``signoff sim signoff/edelna.toml sleep`` then took 4 min 38 s (entry 31
gives the settings that followed).

31. Time step too small at a clock edge
---------------------------------------

At fast_hot the deck of entry 30 stopped with "Timestep too small" in the
mixer pair's npn13G2 (xmix.xqp) at a rising clock edge between 0.66 and 1.44
us, with gear at reltol 1e-4 and 1e-3, with trap at reltol 1e-3 and 3e-3,
and with itl4 raised to 100. Before each stop the step between edges had
grown to about 5 ns, several periods of the 915 MHz tank. The top bench,
which limits its step to 100 ps throughout, does not stop there.
The guide source in bench/sleep.spice now puts a time point every 100 ps
while awake, as the top bench's step limit does, with trap at reltol 3e-3.
A dev run with these settings and gear stopped at 1.44 us. With trap the
fast_hot run of ``signoff sim signoff/edelna.toml sleep`` finished in 2 min
48 s, but the tt run of the same call stopped at 1.47 us in the same device.
A 2 ns step limit let tt finish and stopped fast_hot at 0.66 us, and chgtol
raised to 1e-12 stopped both. The bench keeps the settings that finish at
fast_hot, the corner of the sleep_current row, and stops at other corners
until the cause is found.

32. Sleep current of the first-cut sequencer, stock flow
--------------------------------------------------------

The stock flow settings mapped the first-cut sequencer to 118 cells with 17
flip-flops: 15 port buffers, a clock tree of five buf_4 and three dummy-load
inverters, and no hold buffers. The sleep transient at fast_hot stopped as
entry 31 says. Its operating point (rst_n low, every register cleared, clock
low) drew 1.52 uA from vddd for the gates and the eight output buffers, twice
the logic budget. The ports are now left unbuffered, the clock tree is built
from buf_2 and ABC maps for area.

33. Area mapping of the first-cut sequencer
-------------------------------------------

With those settings the first-cut sequencer gave 116 cells with 17
flip-flops. The port buffers were gone, but the area script of ABC mapped the
logic to more and smaller gates (18 logic inverters and 20 nand2_1). A dev
run of the two-run deck of entry 30 (gear, reltol 1e-3) at fast_hot gave the
figures in the table of entry 34. The sequencer with 14 flip-flops was taken
next.

34. Sequencer with 14 flip-flops, area mapping
----------------------------------------------

The same flow mapped the sequencer with 14 flip-flops to 95 cells. A dev run
of the single-wake deck (gear, reltol 1e-3, a time point every 250 ps while
awake) at fast_hot gave the figures in the table below, still 0.3 uA over
the logic budget. The flow then used only the smallest drive of each cell
and a buf_1 clock tree, which gave 90 cells, and went back to ABC's default script,
which gave 67 cells (14 flip-flops, 3 clock buffers, 2 fanout buffers on the
clear and a tie cell). The area script had mapped the same logic to 87 cells
before placement.

The table below gives the mean currents of the sleep bench windows at
fast_hot (macro on both supplies, logic share on vddd with the eight output
buffers, and the gates alone), each with the clock stopped low and high.

.. list-table::
   :header-rows: 1

   * - Sequencer and flow
     - Cells
     - Flip-flops
     - Macro (low, high)
     - Logic share (low, high)
     - Gates (low, high)
   * - first cut, area mapping (entry 33)
     - 116
     - 17
     - 1.395, 1.364 uA
     - 1.249, 1.218 uA
     - 1.125, 1.094 uA
   * - 14 flip-flops, area mapping (entry 34)
     - 95
     - 14
     - 1.180, 1.153 uA
     - 1.038, 1.006 uA
     - 0.914, 0.882 uA
   * - 14 flip-flops, smallest drives, default mapping
     - 67
     - 14
     - 0.973, 0.960 uA
     - 0.830, 0.812 uA
     - 0.707, 0.688 uA

The last row comes from ``signoff sim signoff/edelna.toml sleep --corner
fast_hot``, the others from dev runs. The macro meets the 1 uA stretch limit
at fast_hot by 27 nA, but the logic share misses its 0.7 uA budget by
0.13 uA, and 14 flip-flops account for about half of the gates' current.

35. Sleep bench stopped at clock edges of the settle phase
----------------------------------------------------------

With the settings of entry 31, ``signoff sim signoff/edelna.toml sleep`` on
the merged tree stopped with a time step too small at every corner, in the
mixer pair's xqp or in a Q1 instance of the extracted core (xamp.xcore.x72),
at clock edges between 0.1 and 1.47 us. A truncation tolerance of 1
(trtol=1) let tt and fast_hot finish and still stopped slow_cold, slow_hot
and fast_cold at edges between 1.06 and 1.13 us, after fc had fallen. Runs
of the first 1.6 us at those three corners with 500 ps clock edges, with
gear at reltol 1e-3, with trap at reltol 1e-3 and with a time point every
50 ps each stopped at one corner or more, at edges of the settle phase. The
registers are cleared by en whatever state they held, so the sleep state
does not depend on how long the macro was awake. en now falls at 0.3751 us,
in the middle of the fast-charge and just after a rising edge, with trtol=1.
All five corners then finished in 2 min 51 s on five cores, with 0.972 uA at
fast_hot against 0.973 uA from the run that woke to ready, and post_sleep
requires pd to have fallen before en fell in place of ready to have risen.

36. Output buffers against the logic's sleep budget
---------------------------------------------------

The eight sg13g2_buf_2 between the sequencer and the analog cells leaked
about 0.12 uA of the logic's share at fast_hot. They drive only the long-L
input inverters of bias_dac, bias_mirror and lna_core, so they are now
sg13g2_buf_1. ``signoff sim signoff/edelna.toml sleep --corner fast_hot``
then gave 0.919 uA for the macro (from 0.972 uA) and 0.777 uA for the logic
share (from 0.831 uA), against the 0.7 uA logic budget. The gates alone draw
0.707 uA, about half of it in the 14 flip-flops, so the budget stays unmet
after the attempts of entries 28, 33, 34 and this one.

37. Model bench stopped at fast_hot
-----------------------------------

The first CI run of the model bench stopped at fast_hot: the transistor tone
at -14 dBm and code 5 ended at 6.4 ns with a time step too small in the
mixer pair's xqp, and the bench failed on the short record, so model_s21 had
no value there. The same overdrive of the mixer pair's input had stopped the
swing bench (entry 21). The tone levels above -20 dBm now run with reltol
1e-4 and 5 ps steps, and the bench also fails on a "Timestep too small" line
of any ngspice log. ``signoff sim signoff/edelna.toml model --corner
fast_hot`` then finished in 6 min 0 s with an S21 error of 0.067 dB.

38. Q1 sizing at the fast corners
---------------------------------

The q1_sizing stretch row missed at fast_cold and fast_hot on the extracted
core (64.2 and 65.3 ohm against 60 ohm). On the schematic netlists
``signoff sim signoff/edelna.toml nparams --schematic --samples 0`` gave
68.1 ohm at tt, 76.9 and 78.4 ohm at fast_cold and fast_hot, and 60.6 to
61.8 ohm at the slow corners. The sp bench on the same netlists gave S11 of
-9.36 dB at fast_hot, because Lb was tuned with the extracted base
capacitance. At 33 uA an instance the junction capacitances set Q1's fT,
so Re(Zopt) follows fT over the corners. fT rose 16% from tt to the fast
corners and Re(Zopt) 15%.

Three attempts were run on the schematic at all five corners (nparams, sp,
noise, noise_low, stab and bias), each with Lb re-centred on the sp bench.
Nx = 12 lies outside the kit's model and PCell (Nx 1 to 10), so the first
attempt added instances. The table gives Re(Zopt) at tt, fast_cold and
fast_hot, S21 at slow_hot and the worst S11 over the corners.

.. list-table::
   :header-rows: 1

   * - Change
     - Re(Zopt)
     - S21 slow_hot
     - S11
   * - None
     - 68.1, 76.9, 78.4 ohm
     - 16.12 dB
     - -9.36 dB
   * - Q1 40 x Nx=10, Qref 4 x Nx=10, Lb 24.0 nH
     - 51.7, 58.1, 59.2 ohm
     - 14.60 dB
     - -12.82 dB
   * - 0.35 pF cmim base to emitter, Lb 25.5 nH
     - 50.6, 56.7, 57.6 ohm
     - 15.16 dB
     - -13.04 dB
   * - Le 1.8 nH, 0.30 pF cmim, Lb 25.3 nH, RE 19.3 um
     - 48.8, 55.0, 56.0 ohm
     - 16.22 dB
     - -11.07 dB

More emitters also add base-collector and collector-substrate capacitance on
the cascode node, which cost 1.5 dB of S21 and raised NF at tt from 1.59 to
1.75 dB. A cmim across base and emitter lowers fT alone, and as a fixed
capacitance it takes a larger share at the fast corners. Le at 1.8 nH alone
moved Re(Zopt) only 5% but added 1 dB of S21, which pays for the cmim in
the last row. The last row gave NF of 1.58 dB at tt and 2.08 dB at
slow_hot, K above 30, Ic within 1.31% of the code law, a loop margin of
81.5 deg, wake-up in 1.344 us at slow_cold and Q2's peak Vce of 1.396 V at
fast_cold against 1.4 V. The top bench ran at slow_cold only, and the
model, sleep and mismatch rows were not run.

The last row was not drawn, so the schematic and the layout are unchanged.
From the ratio of the extracted to the schematic Re(Zopt), the extraction
adds the equivalent of about 0.17 pF on the base, so a drawn cmim near
0.15 pF is estimated to hold 44 to 55 ohm over the corners. That estimate
needs an extracted run, and the change needs a new cmim and a wider RE in
lna_core with its DRC, LVS and every row again.

39. Two-tone products of the mixer pair
---------------------------------------

The two-tone intercept of entry 22 rose with level, and its third-order
products grew by 1.3 to 2.3 dB for each dB of input. The two-tone deck of the
model bench was run again at tt on the extracted cells, code 5 and tones of
-40 dBm. With reltol 1e-4 and 10 ps steps, and with reltol 1e-5, vntol 1e-8
and 5 ps steps, the intercept stayed at -17.6 dBm, so the simulator is not
the cause. With the mixer pair taken off rf_mix, the products grew by 3 dB
for each dB from -46 to -40 dBm, and the intercept was -11.6 to -12.1 dBm
with S21 0.25 dB higher. With the pair in place it was -23.8, -21.8, -17.6,
-12.9 and -10.9 dBm from tones of -52, -46, -40, -34 and -28 dBm. The tank
swings about 60 mV a tone at -40 dBm, which drives the pair's input far past
its linear range, and the pair's nonlinear input loads the tank.

The amplifier's own intercept is therefore read with the pair replaced by
its input admittance at 915 MHz (bench/mixer_linear.spice, 107 uS and 34 fF
at tt), and the pair's products are kept as a separate figure at tt. The
pair belongs to the mixer, which is outside this macro.

40. Model cubic from the amplifier's own intercept
--------------------------------------------------

The cubic term of entry 26 was fitted to one-tone compression, which the
tank limit dominates, and gave the model -5.6 dBm where the amplifier alone
gives -12.2 dBm. vsat at code 5 is now set from the amplifier's two-tone
intercept with the linear mixer load (bench/model_two_tone_core.spice, run
at every corner), as the gate amplitude 2 vsat. The compression fit holds
vsat and fits the swing limit and the slope of vsat against code.
``signoff sim signoff/edelna.toml model --corner tt`` then gave the model
-12.15 dBm against -12.16 dBm for the amplifier, and the S21 error stayed
at 0.056 dB. The transistors compress less than their intercept implies, so
the model's one-tone gain falls 0.2 to 0.5 dB more than theirs from -26 to
-22 dBm and agrees within 0.15 dB at -18 and -14 dBm. The model is the
pessimistic one there. In the CI run on 6b97075 the largest compression fit
residual was 1.97 dB at fast_cold and 1.46 dB at slow_cold, against 0.30 to
0.47 dB at the other corners, so the model's compression at the cold
corners is a rough figure.

41. Intercept against the -10 dBm stretch row
---------------------------------------------

The amplifier's own intercept at code 5 and tt is -12.2 dBm, 2 dB short of
the stretch row. For an inductively degenerated stage the intercept at a
given current rises about as much as the gain falls, because a lower input
Q or more degeneration lowers the base swing for each volt of source. S21
at slow_hot is 15.54 dB against the specification's 13 dB, and the design
keeps 1 dB over it, so the gain has about 1.5 dB to give. The current at
code 5 is held to 1 mA by the bias
code law. Two attempts were run at tt on the extracted cells, with the
linear mixer load, beside the R_iso attempt of entry 22:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Intercept at tt
     - S21 at tt
     - S21 at slow_hot
   * - Unchanged
     - -12.2 dBm
     - 16.40 dB
     - 15.54 dB
   * - Le 3.4 nH, Lb 25.6 nH
     - -11.5 dBm
     - 15.83 dB
     - 15.12 dB
   * - About 0.34 pF base to emitter, Lb 21 nH
     - -10.7 dBm
     - 15.13 dB
     - 14.24 dB

Neither was kept, because this entry first took 15 dB at slow_hot for a
limit, where 15.5 dB was only the plan's estimate. Against the
specification's 13 dB with 1 dB to spare, the second attempt (14.24 dB at
slow_hot) stays inside the margin, so it is a candidate for the linearity
work rather than a miss. Reaching -10 dBm at 1 mA costs about 2 dB of gain,
so the stretch row stays open with the model's figure.

42. Fast-charge short of its budget, and wake-up at the ready count
-------------------------------------------------------------------

The top bench gave a wake-up of 1.344 us at every corner, which is the
ready count (43 cycles at 32 MHz), with Ic settling 0.9 to 1.15 us after
en. The plan budgets the fast-charge as (C_f + Cs + Cin) Vbe / 200 uA, about
0.15 us. Dev runs of the wake-up alone (the extracted cells of a bias bench
run, bias_dac on its schematic, pd, fc and charge_all as PWL sources with
the sequencer's timing, no tone, 2% band on the instantaneous Ic) gave Ic at
the fall of fc from 0.73 to 1.38 of its final value over the five corners
and codes 0, 5 and 15, and 2% settling up to 1.31 us after en (slow_cold,
code 15). The slowest node was bias_dac's gate line. Its 22 devices of
12 x 4 um carry about 15 pF of gate, which the reference diode alone drives
back after the kick and the all-units phase, with a time constant of 0.15
to 0.3 us. The budget left that node out.

Each attempt below was run in the same dev deck at the five corners and
codes 0, 5 and 15, as the worst 2% settling time after en:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst settling
     - Kept
   * - R_iso 10 kohm with its replica (base time constant halved)
     - 1.15 us
     - no
   * - Cm 3 x 3 um, or MNb and MNk 2 um long (faster compensation loop)
     - 1.13 us (slow_hot, code 15 only)
     - no
   * - A fc bypass six times wider
     - 1.16 us (slow_hot, code 15 only)
     - no
   * - Ckick 42 or 48 um with charge_all 6 to 10 cycles and fc 10 to 16
     - 1.20 to 1.41 us
     - no
   * - Units 8 x 4 um, fc 20 to 24 cycles
     - 1.06 us
     - no
   * - Units 4 x 4 um, fc 20 to 24 cycles
     - 0.75 to 0.84 us
     - no, Ic 4.3% low at slow_hot, code 15
   * - Units 6 x 3 um, charge_all 7 cycles, fc 16 cycles
     - 0.77 us
     - yes

The units, Mref and MPx are now 6 x 3 um (W/L 2, 18 um2 of gate). The bias
bench (``signoff sim signoff/edelna.toml bias``) then gave Ic within -1.35%
of the code law and a mirror error of -1.32 to +0.13% at slow_hot, the
worst corner, where the 4 x 4 um units had left the code-15 units near
triode. The loop bench gave a margin of 81.5 deg or more at tt, slow_cold
and fast_hot. The current mismatch of a unit scales as the gate area's
Vth spread over the overdrive, so it rises by about 1.3 times, to about
0.4% of the DAC's share.

The sequencer now holds fc for 16 cycles, charge_all for the first 7 of
them, and raises ready 12 cycles after fc falls, 30 cycles (0.9375 us)
after en at 32 MHz. In the dev deck Ic at the fall of fc lay from 0.97 to
1.06 of its final value. The same deck at other clock rates gave these
margins of the ready time over the worst settling: 38% at 24 MHz, 18% at
32 MHz, 13% at 34 MHz, 9% at 36 MHz and -9% at 40 MHz. The counts fit a
4-bit counter, so the sequencer has 13 flip-flops.

``signoff sim signoff/edelna.toml top top_code0 top_code15 top_change
--samples 0 -j 4`` on the extracted cells, with the sequencer in d_cosim,
then gave ready 0.969 us after en at every corner and code, and Ic within
2% 0.38 to 0.80 us after en (the latest at code 0 and slow_cold), so ready
leads nothing and keeps 17% of its time to spare. The gain settled within
1 dB 0.34 to 0.61 us after en. Ic at the fall of fc lay from 0.93 to 1.01 of
its final value, except at code 0 and slow_cold, where it was 0.85. There
the DAC gives only five units' current once charge_all falls, and the cold
gate line starts late. The plan's fast-charge budget is therefore corrected
to Ic within 15% at the fall of fc (within 7% at every other corner and
code), with ready following the settling by at least 0.16 us. After the
code step from 15 to 12, Ic was within 2% after 0.16 to 0.21 us and ready
returned 0.938 us after the step.

43. Sequencer leakage with 13 flip-flops
----------------------------------------

With the counts of entry 42 the flow mapped the sequencer to 65 cells with
13 flip-flops. ``signoff sim signoff/edelna.toml sleep --corner fast_hot``
gave 0.882 uA for the macro (from 0.919 uA), 0.753 uA for the logic share
with the output buffers (from 0.777 uA) and 0.683 uA for the gates alone.
The logic share still misses its 0.7 uA budget, now by 0.053 uA. An
intermediate count (fc 20 cycles, 5-bit counter, 14 flip-flops) gave
0.808 uA and was not kept.

44. Whole-circuit transient near its time-out on a shared machine
-----------------------------------------------------------------

The top bench ran the wake-ups at codes 0, 5 and 15 (the last held 6 us) and
the code change from 15 to 12 in one 12.9 us transient, with the 915 MHz tone
on throughout and a 100 ps step limit. In CI it took 14 to 18.5 minutes of
CPU time at each corner against its 20 minute time-out. A clean-clone run on
an idle 8-core machine passed with the fast_cold run 1.5 minutes inside the
limit, and a second run with two other simulations on the cores timed out at
all five corners.

The transient is now four decks with their own rows, which share the
circuit, sources, options and record of bench/top_body.spice and set only
their schedule. The tone is gated, and the step limit is 1 ns, so a span
without the tone costs few points. The table below lists the decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - Schedule
     - Length
   * - top
     - 0.5 us asleep, wake-up at code 5 held 1.8 us, tone from 0.4 us
     - 2.3 us
   * - top_code0
     - as top, at code 0
     - 2.3 us
   * - top_code15
     - 0.5 us asleep, wake-up at code 15 held 6 us, tone from 0.4 to 2.35 us
       and from 6 us to the end
     - 6.5 us
   * - top_change
     - wake-up at code 15 at 0.1 us without the tone, code 12 at 2 us held
       1.8 us, tone from 1.9 us
     - 3.8 us

Each deck was run by ``signoff sim signoff/edelna.toml BENCH --corner CORNER
--samples 0 -j 1`` on the extracted cells, three runs at a time on a machine
shared with other work. The table below gives the CPU time of each call in
seconds, extraction and post_top included, and every row was met.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - top
     - 82
     - 81
     - 88
     - 88
     - 73
   * - top_code0
     - 86
     - 77
     - 74
     - 82
     - 78
   * - top_code15
     - 117
     - 121
     - 103
     - 131
     - 117
   * - top_change
     - 97
     - 106
     - 83
     - 107
     - 93

Every bench has a 10 minute time-out, more than four times its slowest run.
A dev run of the top_code15 deck with the tone on throughout took 310 s at tt
and 336 s at slow_cold. A dev run at tt with a 100 ps step limit took 167 s
against 107 s with 1 ns (both with a 0.3 us closing burst), and moved the Ic
settling time by 2.4 ns, Ic at the fall of fc by 0.15% and the gain by
0.003 dB. With the tone on, the truncation error held the steps near 88 ps
and never above 151 ps.

Two dev runs at tt with the sequencer built with other counts checked that
the schedules hold for a ready time from 0.6 to 1.4 us after en. With
FAST_CHARGE 8, CHARGE_TAIL 2 and SETTLE 9, ready rose 0.625 us after en, fc
fell at 0.344 us before Ic had started to rise, and ready_early was 1 in each
wake-up. With SETTLE 26, ready rose 1.406 us after en and 1.375 us after the
code change. post_top read every deck in both runs.

45. Steady-state final value with a gated tone
----------------------------------------------

The tone itself raises Ic. In dev runs of the top_code15 deck at tt, Ic at
code 15 from 3.5 us awake on was 1.98311 mA with the tone on and 1.98066 mA
with it off (means over 91 tone periods), 0.12% apart. A steady state read
in the span without the tone would have moved ic_final_gap_pct by that much,
so the closing burst gives the final values, read over its second half. When
the tone returns, Ic overshoots and comes back slowly. After a 0.3 us burst
it was still 0.013% above the value with the tone on throughout, so the
burst is 0.5 us.

The means of Ic and power are now taken over whole tone periods. The
coil current carries the tank's RF current (0.87 mA at code 15), and the
0.36 us short-span window holds 329.4 periods, which moved
ic_final_gap_pct of the dev run at tt from -0.187% to -0.224%.

The table below compares the top_code15 bench with dev runs of the same
deck with the tone on throughout, as the single top bench ran it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Gated, tt
     - Tone throughout, tt
     - Gated, slow_cold
     - Tone throughout, slow_cold
   * - ic_final_gap_pct
     - -0.195
     - -0.188
     - -0.407
     - -0.398
   * - gain_final_gap_db
     - -0.0074
     - -0.0072
     - -0.0192
     - -0.0185
   * - t_ic_us
     - 1.097
     - 1.096
     - 1.229
     - 1.228
   * - ic_at_fc_ratio
     - 0.886
     - 0.886
     - 0.570
     - 0.570
   * - gain_code15_db
     - 16.976
     - 16.976
     - 16.467
     - 16.466

The earlier post_top, with its windows not in whole periods, read
ic_final_gap_pct of the runs with the tone throughout as -0.226% at tt and
-0.441% at slow_cold.

46. Time-step guide with a zero pulse width
-------------------------------------------

A pulse source with zero width (pulse(0 1 0 0.1n 0.1n 0 0.2n 50) into
1 kohm, dev deck) placed a time point at 0.1 ns and none at its later
corners in ngspice 45, with the same result for a 5 ns delay. The guide of
bench/sleep.spice has that form, so it does not put a point every 100 ps
while awake, and the step there is set by the step limit and the truncation
error. With a 10 ps width the corners were placed, but each was followed by
four to five steps of 1 to 40 ps, so the top decks use no guide. The guide
was then taken out of bench/sleep.spice, and ``signoff sim
signoff/edelna.toml sleep --samples 0`` finished at all five corners
without it, with 0.882 uA at fast_hot.

47. Tank shunt switch turned on by the tank swing
-------------------------------------------------

The shunt's switch was an sg13_lv PMOS (MPsh) whose drain sat on the tank
through Rsh, with its gate at vdda to hold it off at codes 0 to 7. The tank
swings about vdda, so above about -25 dBm the drain rose 0.3 to 0.6 V over
the gate and the n-well: the channel conducted in reverse and the drain to
well junction was forward biased at the top of each cycle. The swing bench
swept codes 5 and 15 only and printed nothing of the switch.

The switch is now an sg13_hv_nmos (MNsh, 40 um / 0.45 um, 8 fingers, about
80 ohm on) behind a 2 pF cmim (Csh, 87 ohm at 915 MHz) that blocks DC, with
Rsh between Csh and the switch. Rb (rhigh, about 150 kohm) from vdda holds
both ends of Rsh at the tank's mean, so the switch's drain swings about
vdda while off and reaches vss only at the 0 dBm absolute maximum. The
switch's gate is held at vss by an inverter from code bit 3 (MNinvsh
1 um / 0.13 um, so the gate stays within 0.1 V of vss against the drain's
overlap charge). The substrate is its body, so its only junction is forward
biased when the drain falls below vss, and its channel would conduct only
if the drain fell below vss by more than its threshold. The thick oxide
carries the drain's top: a dev print added to a copy of the swing deck
(fast_cold, code 5, extracted core) gave shx from 1.18 to 2.16 V at
-25 dBm, a top of 2.57 V at -20 dBm and 0.21 to 3.61 V at -10 dBm, with
the switch's gate within 0.07 V of vss. Between -20 and -10 dBm the
drain-to-gate voltage therefore passes the 3.3 V supply of the kit's thick-oxide devices; it is a stress
at the input's absolute maximum, not a conducting path. Csh's bottom plate is on
the tank side, where its substrate capacitance only retunes the tank, and
Ctrim went from 15.5 to 14.8 um (0.33 pF) to recentre it. Rsh went
from 3 to 3.5 um, sized with MNsh's on resistance for Q2's peak Vce at
code 15.

The swing bench now runs one code a run and prints the switch's peak
forward junction bias (the depth of its drain below vss) and the peak
channel current of a replica that follows the switch's drain and gate. A
new row holds the forward bias at or below 0.3 V at -25 dBm at codes 5 and
7. ``signoff sim signoff/edelna.toml swing --corner slow_hot --at
code=5,7,15`` on the extracted core gave:

.. list-table::
   :header-rows: 1

   * - Code
     - Forward bias at -25 dBm
     - Forward bias, worst from -40 to 0 dBm
     - Channel current, worst, switch off
     - Q2 peak Vce at -25 dBm
   * - 5
     - -0.936 V
     - +0.040 V (0 dBm)
     - 56 pA
     - 1.094 V
   * - 7
     - -0.883 V
     - +0.040 V (0 dBm)
     - 56 pA
     -
   * - 15 (switch on)
     - on
     - on
     - 79 uA to 1.1 mA
     - 1.176 V

``signoff sim signoff/edelna.toml stab --corner tt`` gave a least K of
19.31 against 17.50 with the PMOS switch, and S21 at the grid point
nearest 915 MHz within 0.01 dB of the PMOS switch's at codes 0 to 7 and
0.09 to 0.10 dB below it at codes 8 to 15, from the switch's on resistance.
``signoff run signoff/lna_core.toml`` on the redrawn core ended in SIGNOFF
PASS with its LU.b and wide-line rows met, at 46237 um2.

48. Fault patch behind the resized DAC units
--------------------------------------------

The CI run on a clean clone of 851ad78 ended in SIGNOFF FAIL for edelna:
the spec group met all 33 rows, but the planted fault
tests/faults/bias_dac_fixed_units.patch no longer applied, so the faults
group caught three of four. Entry 42 resized bias_dac's units from
12 x 4 um to 6 x 3 um, and the patch's context lines still named the old
sizes. The patch was written again against the drawn sheet, with the same
change (four fixed units in place of five) and its header kept.
``signoff run signoff/edelna.toml --only faults`` then showed each of the
four patches applied and caught (ic_law, s11, mirror_error and logic_bench
rows failing on the patched copies; the run was stopped before its
unpatched pass), and the CI run on 69f63e3 ended in
SIGNOFF PASS on every configuration with the four faults caught, in
24 min 52 s.

49. Model bench time-out under three times its run
--------------------------------------------------

The model bench had a 20 minute time-out. ``make model-card`` on 69f63e3
(the model bench alone at tt, one core, idle machine) took 8 min 40 s, so
the time-out was only 2.3 times the run, and its one-tone deck ran eight
transients at codes 5 and 15 in a single ngspice call of about 6 minutes
(370 s in the CI run on 69f63e3, with the machine loaded). The deck now
runs once for each code, its foreach line narrowed by
measure/model_bench.py, and the time-out is 40 minutes.
``signoff sim signoff/edelna.toml model --corner tt --samples 0 -j 1`` then
took 9 min 57 s with the calls at 189 s (code 5), 171 s (code 15), 125 s
(two tones with the mixer pair), 90 s (two tones, linear load) and 16 s
for the rest, and printed the same figures as the CI run to the last digit
shown (s21_error_db 0.052133, iip3_dbm -12.027, iip3_core_dbm -12.043).

50. Whole CI over 25 minutes by a slow tail
-------------------------------------------

``.ci/run`` on a clean clone of 6b36b5e (idle 8-core machine, first run
after a restart) passed with SIGNOFF PASS on every configuration but took
26 min 12 s, where the runs on 69f63e3 and 9944e0c, with the same
circuits, took 24 min 52 s and 24 min 4 s. The build and tests took
2 min 15 s, the edelna spec group 23 min 23 s, the faults and the two cell
configurations 34 s. The spec group's 142 runs took 10,580 s of CPU
together (times read from each run folder's files), 22 min 3 s on eight
cores, so the group ran 84 s over its floor: the four sleep corners started
last, after the short bias, loop and nparams runs, and ran for the last
three minutes on half of the cores. A list-scheduling replay of those times
gives 1,401 s in the old order of the rows (signoff printed 1,407 s) and
1,343 s with the own rows ordered longest bench first. signoff starts the
runs in the order in which rows first name their benches, so the own rows
of signoff/edelna.toml now run swing, sleep and the three whole-circuit
decks first and the short benches last. No row, limit, deck or time-out
changed. At the speed of this run the floor leaves the whole of CI within
a minute of 25 minutes; a larger cut would have to come from the swing
deck's two top levels, about 70% of its time, whose 5 ps steps are what
keeps the mixer pair's time step from collapsing (entries 21 and 37).

51. Cubic term flat against bias code
-------------------------------------

vsat was set at code 5 alone, and its slope against code came from the
one-tone compression, which the tank swing limit dominates. A dev run of
bench/model_card_tones.spice with the card of 69f63e3 gave the model
-12.26, -12.03, -11.99 and -12.16 dBm at codes 0, 5, 10 and 15, where the
transistors climb by 5 dB from code 0 to code 15. The model bench now runs
bench/model_two_tone_core.spice once for each code (0, 5 and 15 at every
corner, and 10 as well at tt) and sets vsat at codes 0, 5 and 15 from those
intercepts, with the parabola through them as its law. The compression fit
holds that law and fits vlim and glim alone. The row iip3_law holds the
model's intercept at code 10, which the fit leaves out, within 1 dB of the
transistors' at tt.

``signoff sim signoff/edelna.toml model --corner tt`` then gave the
intercepts below, from tones of -40 dBm with the linear mixer load.

.. list-table::
   :header-rows: 1

   * - Code
     - Transistors
     - Model
     - vsat
   * - 0
     - -15.04 dBm
     - -14.99 dBm
     - 94.4 mV
   * - 5
     - -12.04 dBm
     - -12.03 dBm
     - 118.5 mV
   * - 10
     - -11.18 dBm
     - -10.49 dBm
     - 127.7 mV
   * - 15
     - -10.11 dBm
     - -10.10 dBm
     - 122.0 mV

The error at code 10 is 0.68 dB. The transistors' intercept climbs 3.0,
0.87 and 1.06 dB over the three steps of five codes, while the parabola in
vsat peaks between codes 10 and 11, so the model is high at code 10 but
within the row. S21 error (0.052 dB) and the model's figure at code 5
(-12.03 dBm) did not change.

The compression fit residual rose from 0.57 to 0.68 dB, both fits taken on
the transistor records of this run. The worst point moved from code 5 at
-22 dBm, where the model compresses more than the transistors, to code 15 at
-18 dBm, where it compresses 0.68 dB less. The intercept holds vsat at
122 mV at code 15, where the old slope gave 96 mV, and the swing limit that
codes 5 and 15 share (now vlim 1.18 V and glim 92 mS, where the old fit left
vlim at its 10 V bound) cannot make up both codes. A grid over vlim and glim
found no pair below 0.66 dB at the worst point, so the rise comes from the
held law and not from the fit's starting values.

The bench took 15 min 25 s of wall time and 925 s of CPU, with a load
average of about 2 from other work on the 8 cores. The one-tone calls took
185 and 186 s, the two-tone calls with the linear load 90, 93, 95 and 119 s
at codes 0, 5, 15 and 10, the mixer pair's two-tone call 130 s, and the
rest 27 s. The time-out was raised from 40 to 50 minutes, 3.2 times this
run. The other corners leave out the two tt calls, about 4 minutes. The CI
spec group gains about 17 minutes of CPU, about 2 minutes on eight cores.

52. Via row corners at Cbe's bottom plate
-----------------------------------------

The first ``signoff run signoff/lna_core.toml`` with Cbe drawn gave four
M4.c1 and four V4.c1 errors (Metal4 endcap enclosure of Via3 and Via4) at
the corner cuts of the via row that joins Cbe's bottom plate to the emitter
bus, for example at (52.005, 21.61). No other Metal4 lay there, and Magic
cut the row with only 0.025 um (x) and 0.015 um (y) of Metal4 beyond its
outer cuts, where a cut at a Metal4 corner needs 0.05 um on one side. The
row's Metal4 is now drawn as large as its Metal5 strip, 0.3 um or more
beyond the cuts, and the same run gave zero errors.

53. Intercept at the nominal code
---------------------------------

The amplifier's own intercept at code 5 and tt was -12.04 dBm, against the
-10 dBm stretch row. Dev runs of bench/model_two_tone_core.spice, sp.spice
and noise.spice at tt and code 5 were made on the extracted cells of the CI
run on 0c9d4d0, with the netlist edited by hand: R_iso and its ten replica
units in bias_mirror shortened together, and a cap_cmim from Q1's base to
its emitter added as a bare device, with no wiring of its own. The table
gives the intercept from -40 dBm tones with the linear mixer load, S21 and
the noise figure at 915 MHz.

.. list-table::
   :header-rows: 1

   * - Change
     - Intercept
     - S21
     - NF
   * - None (R_iso 38.5 um, about 20 kohm, Lb 26.2 nH)
     - -12.04 dBm
     - 16.37 dB
     - 1.65 dB
   * - R_iso 19.25 um
     - -10.80 dBm
     - 16.33 dB
     - 1.69 dB
   * - R_iso 13.5 um
     - -10.47 dBm
     - 16.30 dB
     - 1.72 dB
   * - R_iso 9.6 um
     - -10.41 dBm
     - 16.25 dB
     - 1.76 dB
   * - R_iso 6.7 um
     - -10.49 dBm
     - 16.19 dB
     - 1.82 dB
   * - R_iso 2.4 um
     - -10.45 dBm
     - 15.85 dB
     - 2.14 dB
   * - R_iso 19.25 um, Cbe 11 x 11 um, Lb 25.8 nH
     - -10.31 dBm
     - 15.89 dB
     - 1.71 dB
   * - R_iso 19.25 um, Cbe 15 x 15 um, Lb 24 nH
     - -9.93 dBm
     - 15.59 dB
     - 1.69 dB
   * - R_iso 19.25 um, Cbe 17 x 17 um, Lb 23.3 nH
     - -9.73 dBm
     - 15.40 dB
     - 1.69 dB
   * - R_iso 13.5 um, Cbe 15 x 15 um, Lb 24 nH
     - -9.71 dBm
     - 15.57 dB
     - 1.71 dB

The base current at the 2 MHz tone spacing flows in R_iso, and the
base-emitter voltage that it leaves mixes with the tones into the
third-order bins. A lower base impedance at the spacing cut the products
until about 7 kohm, below which the intercept stayed near -10.45 dBm and
only the noise of R_iso grew. Cbe lowers the input network's Q, so the base
swing for each volt of source falls, and the intercept rose about as much
as S21 fell, as entry 41 found. The last row was kept. On the same edited
netlist it gave S21 of 14.71 dB at slow_hot, S11 of -13.10 dB at worst
(fast_hot), NF of 2.23 dB at slow_hot and an intercept of -10.84 dBm at
slow_cold. The nparams bench gave Re(Zopt) of 41.8 ohm (slow_cold) to
51.9 ohm (fast_hot), inside the 40 to 60 ohm sizing rule at every corner,
because Cbe lowers Q1's fT as entry 38 found.

R_iso is 13.5 um (about 7 kohm), its replica ten units of 13.5 um, Cbe
15 x 15 um (about 0.34 pF) and Lb 24 nH, drawn as entry 52 describes. The
``signoff run signoff/lna_core.toml`` that followed gave S21 of 15.56 dB at
tt and 14.70 dB at slow_hot with the core extracted, and Cbe's wiring added
6.5 fF on the base and 7.7 fF on the emitter.

In the CI run on 8e0c27f the model and the amplifier gave -9.71 dBm at tt,
so the stretch row is met there, and the noise figure at tt was 1.73 dB
worst in band. The row is missed at slow_cold (-10.78 dBm) and fast_cold
(-12.22 dBm). Dev runs at fast_cold on the edited netlist, with Cbe in
place, gave -12.3, -12.1 and -12.3 dBm for R_iso of 6.7, 19.25 and
38.5 um, so the base impedance at the tone spacing does not set the
intercept at the cold corners, and no change for them was tried. The
lower R_iso also lets the base follow the filter node, and Ic at the fall
of fc is now 0.995 to 1.005 of its final value at every corner and code
(0.859 at code 0 and slow_cold in entry 42).

54. High codes and linearity
----------------------------

Codes 8 to 15 double the current at most, and the plan's budget expected
them to buy linearity. Dev runs at tt with the linear mixer load, on the
extracted cells of the CI run on 0c9d4d0 edited as in the last row of entry
53, gave the intercept from -40 dBm tones and the input 1 dB compression
point of a one-tone sweep from -40 to -10 dBm.

.. list-table::
   :header-rows: 1

   * - Code
     - S21
     - Intercept
     - P1dB
   * - 0
     - 10.90 dB
     - -14.11 dBm
     - above -10 dBm
   * - 5
     - 15.57 dB
     - -9.71 dBm
     - -18.00 dBm
   * - 10
     - 14.73 dB
     - -8.59 dBm
     - -17.46 dBm
   * - 15
     - 16.00 dB
     - -7.67 dBm
     - -18.85 dBm

Above -18 dBm the tone gain of every code falls toward the same output
level (11.4 to 11.7 dB of gain at -10 dBm for codes 5 and 15), because the
tank swing brings Q2 near saturation. The compression point is therefore
the output limit less the gain, and a code that gains as much as code 5
compresses where code 5 does. A compression point 3 dB above code 5's needs
code 15's gain about 3 dB below it, 12.6 dB or less at tt, against the
13 dB that code 15 must keep. The intercept is set at Q1's input, where
twice the current raised it by 2.0 dB.

Three attempts, two of them in two variants, were run at tt on code 15,
with code 5 as above unless the change acts on both:

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21, code 15
     - Intercept, code 15
     - P1dB, code 15
   * - Stronger tank shunt, Rsh 1.8 um
     - 14.41 dB
     - -7.59 dBm
     - -17.37 dBm
   * - Stronger tank shunt, Rsh 1.0 um
     - 12.85 dB
     - -7.51 dBm
     - -16.04 dBm
   * - 6 kohm from Q2's base to vss, about 0.2 V more swing
     - 15.94 dB
     - -7.62 dBm
     - -16.86 dBm
   * - The same with Rsh 1.8 um
     - 14.35 dB
     - not run
     - -15.42 dBm
   * - R_iso 6.7 um, as a leg switched in at codes 8 to 15 would give
     - 15.91 dB
     - -7.20 dBm
     - not run

The divider raised code 5's compression point as well, to -15.54 dBm
(intercept -9.60 dBm), so code 15 stayed level with it. It draws about
0.2 mA, in sleep too unless it is switched, and was not kept. R_iso at
6.7 um lowered code 5's intercept to -9.93 dBm. No attempt gave code 15
both figures 3 dB above code 5's, and the shunt that comes closest on the
compression point takes S21 under 13 dB. With the output limit shared by
every code and the intercept set by Q1's input, this topology cannot make
the high codes buy 3 dB of both. The high codes buy about 2 dB of
intercept and a lower noise figure, at the same compression point, and the
datasheet states only that.

55. Ideal wiring loads in bias_dac
----------------------------------

bias_dac's sheet held four ideal capacitors for its wiring (Cw_gl 0.2 pF,
Cw_idac 0.15 pF and 0.05 pF on each of g0 to g3). LVS refuses ideal
elements, so they were removed from design/bias_dac.sch when the cell was
drawn (layout/bias_dac.tcl), and every bench now takes the DAC's wiring
from its extraction. The extracted wiring capacitance of the first cut,
summed over each net's capacitors to every other net, is listed below
against the removed estimates.

====  =========  ==========
Net   Estimate   Extracted
====  =========  ==========
gl    200 fF     84.0 fF
idac  150 fF     28.7 fF
g0    50 fF      15.5 fF
g1    50 fF      21.3 fF
g2    50 fF      30.6 fF
g3    50 fF      47.0 fF
bx               63.2 fF
====  =========  ==========

The cell's wiring totals 330 fF. bx had no estimate, and most of its load
is MNk's 92 um gate bar and the riser up to Qc and Cm. With the DAC
extracted, ``signoff sim signoff/edelna.toml loop`` gave a phase margin
of 79.8 deg at slow_hot (code 0), the least of the five corners (80.3 deg
at tt, 80.8 at slow_cold, 81.0 at fast_cold, 80.1 at fast_hot), against
80.7 to 82.4 deg in the CI run on 8e0c27f. S21 at slow_hot was 14.69 dB
(14.70 dB in that run), the top bench at tt gave a wake-up of 0.969 us with
ready_early 0, and the bias bench at tt a mirror error of at most 0.39%.
The top bench at the other four corners, top_code0, top_code15 and
top_change at tt, and the sleep bench at fast_hot were run as well. Every
wake-up took 0.969 us with ready_early 0. Ic settled within 0.41 to
0.44 us at code 5 over the corners, and in 0.47 us at code 0 and 0.31 us
at code 15 at tt (the CI run gave 0.44 to 0.74 us, worst of the three
codes). The power-down current at fast_hot was 0.880 uA (0.884 uA). The
lower load on gl settles the gate line sooner. No figure moved across a
limit or its margin, so the layout was not changed for them.

56. TopMetal1 straps to the capacitor plates
--------------------------------------------

The first ``signoff run signoff/bias_dac.toml --only drc,lvs`` matched but
gave six TV1.d errors (TopMetal1 enclosure of TopVia1 under 0.42 um) and
two TM1.a errors (TopMetal1 under 1.64 um wide), at (44.795, 40) and
(86.95, 39). The straps from the Ckick and Cm top plates to their TopVia1
stacks were drawn 1 um wide, as wide as the via area. Both straps are now
2 um wide, and the same run gave zero errors.

57. Loop bench on renumbered devices
------------------------------------

measure/loop_bench.py split Qc's collector node by moving the gates of the
instances xmnb and xmnk to bx_gate. Magic's extraction renumbers devices
(X0, X1 and so on) and draws MNk as eleven fingers, so with bias_dac
extracted the bench would have found neither name. The bench now moves
every MOS gate on bx, which on the schematic is MNb and MNk, and in the
extraction is MNb and MNk's eleven fingers, and it fails when there is
none. Capacitors on bx stay on the collector side of the probe.

58. Fault patch behind the drawn DAC
------------------------------------

With bias_dac drawn, ``signoff run signoff/edelna.toml --only faults``
applied tests/faults/bias_dac_fixed_units.patch and its ic_law row passed
on the patched copy, so the fault was not caught. The patch took a fixed
unit out of the sheet only, while every bench simulates the extraction of
the unchanged layout. The patch now takes the unit out of the sheet and
turns the fixed unit at the end of array row 0 into a dummy, and the fault
builds with ``make netlists layout``. On a patched copy the extraction
still matched the sheet (``signoff run signoff/bias_dac.toml --only lvs``),
and the bias bench at tt gave ic_law_error_pct -19.7%, against 3%. The
faults group was stopped during its clean spec pass, which runs every row
on one core, so the other three faults were not rerun.

59. Ic mismatch by device group
-------------------------------

The bias bench's 20 samples at tt on the extracted cells gave a sigma of
3.47% at code 0, 2.62% at code 5 and 1.77% at code 15 for Ic against the
code law, against the 1% budget of mirror and DAC. Dev runs took the bias
bench's tt deck with the extracted cells of the CI run and added
``mm_ok=0`` to every instance outside the group under study, then ran
``ngspice -b run.sp`` once a seed (``.option seed=1`` to 20). The table
gives the sigma with only the named group mismatched.

.. list-table::
   :header-rows: 1

   * - Group
     - Code 0
     - Code 5
     - Code 15
   * - Qref (3 x Nx=10)
     - 3.27%
     - 2.48%
     - 1.66%
   * - Q1 (30 x Nx=10)
     - 0.83%
     - 0.63%
     - 0.42%
   * - DAC units and reference
     - 0.34%
     - 0.32%
     - 0.30%
   * - Other DAC devices
     - 0.18%
     - 0.18%
     - 0.18%
   * - Resistors and MOS of bias_mirror and lna_core
     - 0.19%
     - 0.28%
     - 0.39%

Qref was then split on the netlist, with its thirty emitters kept and only
Qref mismatched, over seeds 1 to 60.

.. list-table::
   :header-rows: 1

   * - Qref
     - Code 0
     - Code 5
     - Code 15
   * - 3 x Nx=10
     - 3.92%
     - 2.95%
     - 1.97%
   * - 10 x Nx=3
     - 2.05%
     - 1.55%
     - 1.03%
   * - 30 x Nx=1
     - 1.19%
     - 0.90%
     - 0.60%

Qref's share falls as the square root of its instance count. Taken as
independent, the other groups leave about 0.94%, 0.78% and 0.68%, so even
30 x Nx=1 would give about 1.5%, 1.2% and 0.9% and miss the budget at codes
0 and 5. Entry 72 revises that floor.

60. Qref drawn as ten instances
-------------------------------

Qref was redrawn in lna_core as ten npn13G2 Nx=3 on the centre row, with an
Nx=3 dummy at each end and qc, qb and qe wired as before. Thirty Nx=1
instances need 175 um of row and fifteen Nx=2 with their dummies 127 um,
against 122 um inside the tie ring, so ten is the most that fit. Even ten
fit only because neighbours share their substrate ring, at a 9.5 um pitch
placed symmetrically about the array's centre line. The RF devices and
their wiring did not move. ``signoff run signoff/lna_core.toml -j 2``
ended in SIGNOFF PASS, with the size unchanged at 259.1 x 178.4 um, 771 fF
of wiring capacitance (765 fF before), an LU.b reach of 6.18 um and a
wide-line margin of 0.015 um.

The table gives the single runs of ``signoff sim signoff/edelna.toml BENCH
--corner CORNER --samples 0 -j 1`` on the new layout.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Result
   * - bias, tt
     - mirror_error 0.40% at worst, ic_law 0.39%
   * - sp, slow_hot
     - S21 14.70 dB, S11 -13.94 dB
   * - noise, slow_hot
     - NF 2.28 dB

``signoff sim signoff/edelna.toml bias --corner tt --samples 20 -j 2``
followed by ``python3 -m measure.mismatch_sigma`` on its spec/bias folder
gave a sigma of 2.49% at code 0, 1.93% at code 5 and 1.34% at code 15. The
split cut the spread by about a quarter at every code, and the budget is
still missed.

61. Limits of a DAC change and of a finer Qref split
----------------------------------------------------

Dev runs as in entry 59 were made on the extracted cells of entry 60
(ten Qref instances), with ngspice held to one thread. They show how far
a DAC change or a finer Qref split could go.

.. list-table::
   :header-rows: 1

   * - Mismatched devices
     - Seeds
     - Code 0
     - Code 5
     - Code 15
   * - All
     - 20
     - 2.49%
     - 1.93%
     - 1.34%
   * - All but the DAC
     - 20
     - 2.44%
     - 1.86%
     - 1.27%
   * - All
     - 60
     - 2.75%
     - 2.08%
     - 1.39%
   * - All but Qref
     - 60
     - 1.38%
     - 1.11%
     - 0.89%
   * - Q1, DAC, bias_mirror and lna_core's passives and MOS
     - 60
     - 1.13%
     - 0.92%
     - 0.76%
   * - Q1 alone
     - 60
     - 1.19%
     - 0.90%
     - 0.60%

The two rows without Qref differ only by Q2 and the shorted dummies, which
cannot move Ic, so their gap shows the sampling error of 60 seeds. A DAC
without any mismatch moves the sigma by less than 0.1 point, so no DAC
change is worth drawing for this budget. With Qref perfect, Q1's thirty
instances and the rest still give 1.1 to 1.4% at code 0 and 0.9 to 1.1%
at code 5. Note that ngspice draws the area factors in netlist order for
the instances that keep their mismatch, so Q1 alone gives exactly the
figures of Qref alone at 30 x Nx=1 over the same seeds. The single-group
figures of entry 59 therefore share their draws and are not independent,
and their root sum of squares understates the floor.

The spread of the 1:10 ratio follows about k (1/N1 + 1/Nref)^0.5, where N1
and Nref count the instances and k is about 6.6% at code 0, 4.9% at code 5
and 3.3% at code 15. With Q1 held at 30 instances by the RF path, no Qref
split meets 1% at codes 0 and 5. Meeting it at code 0 would need about
100 instances on each side, far more than the array holds. The budget stays
unmet with the figures of entry 60.

62. Bench times with the DAC drawn
----------------------------------

The CI run on db2cf43, the first with bias_dac drawn and every bench on the
three extracted cells, took 35 min 30 s, where the run on bb77f06 took
20 min 27 s. Its spec group took 1,985 s. The runs of the spec group took
about 15,400 s of wall time together (times read from each run folder's
files, the model bench counted whole), so the eight cores were busy to the
end. The longest runs were the swing decks (326 to 372 s each), the model
bench (915 to 1,243 s a corner) and top_code15 (up to 286 s).

Two pairs of dev runs of the CI's own decks, two at a time on the same
machine after CI, split the rise. The swing deck at tt and code 5 took
427 s with bias_dac extracted and 359 s with it on its schematic, and
top_code15 at tt took 301 s and 275 s. The drawn DAC adds 16 MOS devices
(its six array dummies and MNk's eleven fingers extracted one by one) and
274 wiring capacitors, which cost 10 to 19% in the transients. The rest of
the rise is the machine, which ran the same decks slower alone after CI
than in CI with every core busy, and ran top_code15 on the schematic DAC in
275 s where entry 44 recorded 117 s.

The time-outs were raised so that each stays at least three times the
longest run seen: swing from 15 to 25 minutes, the four whole-circuit decks
from 10 to 20 minutes, and the model bench from 50 to 75 minutes. The swing
deck's single ngspice run, 5.5 to 7 minutes here, is over the 5 minute
aim for one simulation. Its two top levels take most of it, and their
figures feed the input rating's limit search across all six levels, so
they were left in one run.

A second CI run, on a0de077 (time-outs, documents and the layout scripts'
shared helpers changed, the GDS files unchanged), printed the same figures
in every bench log and took 41 min 9 s, its spec group 2,311 s, on the same
machine later in the day. The whole CI stays over its 30 minute aim, and
the item is listed in signoff/pending.

63. Shorted dummies in the extracted core
-----------------------------------------

The extracted netlist that every bench simulates held 249 npn13G2 instances,
206 of them Nx=1 with collector, base, emitter and substrate on vss. Magic
splits each of the twenty shorted Nx=10 dummies at the ends of the Q1 rows
into ten one-emitter devices (and each Nx=3 dummy of the Qref row into
three). They carry no current, but each is a VBIC instance with its own
internal and thermal nodes at every time step. A copy of the swing deck's
run at tt, code 15 and -25 dBm ran in 23.7 s, and in 14.4 s with those 206
lines deleted from its netlist, with the same six figures to the last
printed digit.

The Q1 rows now end in an Nx=1 dummy placed on the emitter of the old
dummy next to the row, so that the outer devices see the same neighbour
at the same spacing, and the rest of each old dummy's place is left
open inside the tie ring. The dummies' straps to the ring are longer on
Metal1. The extracted core then has 26 shorted instances, and signoff
run signoff/lna_core.toml passed its DRC, LVS and rows, with S21 at
14.695 dB at slow_hot and 15.55 dB at tt as before. The swing deck at tt
and code 15 took 210 s in place of 312 s, with its figures within 0.05%.

The two top levels of the swing deck (-10 and 0 dBm) and of the model's
one-tone deck (-18 and -14 dBm) ran with reltol 1e-4 and 5 ps steps,
after the mixer pair's time step had collapsed at 20 ps (entries 21 and
37); at tt they took about 70 s each of the swing run's 210 s. Tries of
one level at tt, code 15 and -10 dBm: reltol 1e-4 with 20 ps steps 46 s,
with 10 ps steps 47 s, gear at reltol 1e-4 and 20 ps 61 s, gear at reltol
1e-3 stopped at 0.9 ns. At 0 dBm, reltol 3e-4 with 20 ps steps took 41 s
against 78 s, with the peak Vce 0.8% lower and the mean base current
0.5% lower.

- Attempt 1, reltol 3e-4 and 20 ps steps in both decks: the swing deck at
  all five corners and codes 5, 7 and 15 stopped with a time step too
  small in the mixer pair's xqp at -10 or 0 dBm at fast_hot (all three
  codes) and slow_hot (code 5). The model bench finished at all five
  corners with the same setting, with the S21 error 0.037 to 0.040 dB,
  the model's IIP3 within 0.01 dB of the earlier runs and the compression
  fit residual within 0.01 dB (1.11 dB at slow_cold, 2.78 dB at fast_cold).
- Attempt 2, reltol 1e-3 with 5 ps steps in the swing deck, at the four
  stopped conditions: fast_hot code 15 stopped at 0 dBm, and the other
  three took longer than with reltol 1e-4 and 10 ps steps.
- Attempt 3, reltol 1e-4 with 10 ps steps in the swing deck: the two top
  levels finished at all five corners and the three codes. At tt, code 15
  and -10 dBm the peak Vce was within 0.1% and the mean base current within
  0.4% of the 5 ps run. With it and the model's one-tone deck at reltol
  3e-4 and 20 ps, the CI run on b16550c took 26 min 32 s (spec group
  1,453 s), with about 11,400 s of runs in the spec group: swing 3,373 s
  (15 runs), model 2,767 s, the four whole-circuit decks 3,726 s and sleep
  1,158 s.
- Attempt 4, at the device that stopped: every stop named the VBIC
  instance of the mixer pair's xqp. With the bench's four mixer
  transistors at selft=0 (no self-heating, so no thermal node), the top
  levels ran at the deck's default reltol 1e-3 and 20 ps at the conditions
  that had stopped with those settings (fast_hot codes 5 and 15, where
  they stopped within 13 ns with self-heating on, and slow_hot code 5), in
  40 to 47 s for both levels. An operating point at 1.65 V gave 81 uW in
  each device of the pair and 102 uW in the tail, under 0.3 K with the
  card's thermal resistance (3.3 kK/W at Nx=4, 1.8 kK/W at Nx=8), so the
  load is the same with or without it.

The mixer pair of the benches now runs without self-heating, and the swing
and one-tone decks run every level at reltol 1e-3 and 20 ps steps, as their
lower levels did. ``signoff sim signoff/edelna.toml swing --at
code=5,7,15`` finished at all five corners, five runs at a time, in 352 s
(about 100 to 120 s a run). At -40 to -20 dBm the peak voltages are within
0.01% of the CI run on b16550c and the mean base currents within 0.2%, and
q2_rating is at worst 1.303 V (fast_cold, code 7) as before. At -10 and
0 dBm Q2's peak voltages moved by up to 2%, its mean base currents by up
to 3% and the shunt's forward bias by up to 15 mV, and Q2's peak Vcb
stayed at or below 2.85 V against BVcbo. The model bench finished
at all five corners in 343 to 550 s a corner, three at a time beside the
swing runs, with the S21 error at most 0.040 dB, the IIP3 at fast_cold
-12.25 dBm and the compression fit residual within 0.01 dB of attempt 1.
sp, noise, stab and top at tt gave S21 15.55 dB, NF 1.73 dB, S11
-24.12 dB, K 18.40, wake-up 0.969 us, power 1.69 mW and tone gain
15.66 dB, as in the CI run on b16550c.

The CI run on e4db5cf, with both changes, took 18 min 50 s on a clean
clone (spec group 1,005 s), and its spec runs about 7,800 s together:
model 2,321 s (at most 613 s a corner), swing 1,823 s (at most 139 s a
run), sleep 849 s and the four whole-circuit decks 2,549 s. Every row held
at every corner. The spread of Ic against the code law over the bias
bench's 20 samples moved from 2.57, 1.97 and 1.40% at codes 0, 5 and 15
(CI run on db2cf43) to 3.02, 2.32 and 1.60%, with the same seeds and the
same devices in the current path. The removed dummy instances had each
drawn their own mismatch numbers, so the draws of the instances after them
changed; twenty samples fix a sigma to about 16% of itself. The worst
S21 over the samples moved from 15.42 to 15.37 dB and the worst S11 from
-21.81 to -22.56 dB.

64. Whole CI over 30 minutes on a slower machine
------------------------------------------------

``.ci/run`` on a clean clone of ffb087c, which after 0f93757 changes only
documents and one comment, ended in SIGNOFF PASS on every configuration,
with 364 tests passed and the four faults caught. It took 43 min 3 s
(spec group 2,331 s) on an 8-core machine (Intel Xeon at 2.0 GHz),
against 19 min 3 s (spec group 1,010 s) for 0f93757 on the machine of the
earlier runs. The run on 8daf2ff, which adds this note, took 44 min 37 s
(spec group 2,365 s) on the same machine. In the run on ffb087c each bench
took 1.7 to 2.5 times as long, read from the run folders' files: swing 4,440 s
against 1,823 s (at most 325 s a run against 139 s), sleep 1,474 s against
849 s, the four whole-circuit decks 5,907 s against 2,549 s (at most 389 s,
top_code15 at slow_cold) and the model 5,681 s against 2,321 s (tt
1,524 s).

The same commands on the 2.0 GHz machine, idle but for the run:

- ``signoff sim signoff/edelna.toml swing --at code=5,7,15 -j 5`` took
  756 s against the 352 s of entry 63, with q2_rating at worst 1.303 V
  (fast_cold, code 7) as there.
- ``signoff sim signoff/edelna.toml top_code15 --corner fast_cold
  --samples 0 -j 1`` took 5 min 41 s: within the top bench's 8 minute
  aim, 3.5 times inside its 20 minute time-out, and just over the 5 minute
  aim for one simulation.
- ``signoff sim signoff/edelna.toml model --corner tt --samples 0 -j 1``
  took 20 min 38 s against its 75 minute time-out (3.6 times), with its
  longest ngspice call (two tones with the mixer pair) 234 s against the
  900 s limit of measure/tools.py, and the same model_s21, iip3 and
  iip3_law figures as the CI run.

Cause: the machine. No deck, netlist, layout or model changed. Fix: none
yet. Every time-out stays at least three times its idle run there, and
the CI time item is back in ``signoff/pending``. Holding 30 minutes on a
machine as slow needs about half the simulated work in the swing, model
and whole-circuit benches.
