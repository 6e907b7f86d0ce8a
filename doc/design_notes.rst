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
