.. ---------------------------------------------------------------------------
.. design_review.rst : review findings of the plan and their cover
.. ---------------------------------------------------------------------------

Edelna design review
====================

1. Findings
-----------

The findings below come from working concrete cases through the plan against
the specification and the locked limits (DR-1 to DR-7), from a second
reading of the plan (SR-1 to SR-3), from a review of the first cut on
transistors (RV-1 to RV-9), from a reading of the plan as changed after
it (CR-1 to CR-4), from a review of the drawn core (RV-10 to RV-14) and
from a reading of the datasheet (RV-15). The table lists each finding that
held, its failing case, its severity, the fix and the test or run that
covers it. A cover marked pending is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Q1 sized for 1/(w Cin) near 50 ohm (700 emitters) sets the optimum
       reactance, not Re(Zopt), which falls to 5 to 20 ohm, so Gm falls and
       S21 misses 13 dB at slow_hot.
     - serious
     - Q1 sized so that Re(Zopt) = 50 ohm at 1 mA for the cascode stage with
       Le in place. Simulation moved the estimate of 200 emitters to 300
       (design notes, entry 1).
     - nparams bench, then the s21 and nf rows
   * - DR-2
     - Q1's base current crosses R_iso and R_f and Le's DC resistance, which
       Qref does not see, so Ic is 17 to 36% low.
     - serious
     - Qref's base is fed through 10 x (R_iso + R_f) of the same rppd, with an
       fc switch across the 10 x R_f part, and Qref's emitter carries 10 x the
       DC resistance of Le.
     - bias bench (codes 0, 5, 15, both fc states, every corner) and the
       wakeup row
   * - DR-3
     - If the clock stops within two edges of en falling, pd stays low and
       the core draws 1.1 mA through the whole sleep. Power-up with no reset
       and no clock can wake the core.
     - serious
     - en low and rst_n low force pd high and fc and ready low with no clock
       edge. Only the rise of en is synchronized.
     - sleep bench (clock stopped right after en falls), logic bench (clock
       stopped high or low with no edge and one edge after en falls,
       power-up with en low and without reset or clock, en falling in
       fast-charge, rst_n low while awake) and the logic_bench and logic_reset rows
   * - DR-4
     - At code 0 and slow_cold, 16 fast-charge cycles at 50 uA end 54 mV
       short because Cs was left out of the charge budget, and ready rises
       with Ic 10 to 17% low.
     - serious
     - charge_all turns on all twenty DAC units for the first part of
       fast-charge. The fc switches are transmission gates.
     - top bench, wake-up at codes 0, 5 and 15 at every corner
   * - DR-5
     - The plan's derates took S21 from 16 dB at tt to 12.9 dB at slow_hot
       before coil loss, the mixer pair and extraction.
     - serious
     - PTAT bias current and a re-matched tank with the resized Q1.
     - s21 and function rows at every corner
   * - DR-6
     - NF at slow_hot reached 3.3 to 3.8 dB when only the excess noise was
       scaled with temperature.
     - moderate
     - The budget carries the 1/fT(eff)^2 term, cascode noise, the output
       port, Lb loss and R_iso's share, which first set R_iso near 20 kohm
       (7 kohm since design notes, entry 53).
     - nf row at slow_hot and the nf_mismatch row
   * - DR-7
     - Q2's base and the tank sit at vdda, so only Q2's saturation clamps the
       swing, which reaches BVceo at fast_cold and code 15.
     - moderate
     - Q2's base is held at RF by Rcb and Ccb (20 pF, 9 ohm at 915 MHz), and
       a code-switched tank shunt holds the code-15 gain near code 5 (RV-2).
     - swing bench and the q2_rating row
   * - SR-1
     - Rows binding on the extracted layout can pass on schematic netlists,
       because the benches never load an extracted core. Wiring of the Q1
       array adds capacitance at the input that can move S11 above -10 dB.
     - serious
     - Until the core is drawn, the schematic carries an estimated 0.3 pF on
       Q1's base. The sp, noise, stab and model benches must load the
       extracted lna_core and bias_mirror and fail if either is missing, and
       both blocks get configurations of kind analog.
     - done: both blocks are drawn and extracted in every edelna bench,
       with signoff/lna_core.toml and signoff/bias_mirror.toml, and the
       model bench fits from the cells of $SIGNOFF_NETLIST
   * - SR-2
     - t_wake_us timed only current and gain, so ready rising before the bias
       settled, or long after it, passed the wakeup row.
     - serious
     - t_wake_us is the later of Ic settling to 2%, gain settling to 1 dB and
       the rise of ready. The top bench counts the wake-ups in which Ic or
       gain leaves its band after ready rises.
     - wakeup row and the ready_settled row
   * - SR-3
     - The state of iref in sleep was undefined. A bench source of 10 uA with
       1 Mohm pulls the pin far below vss in sleep, and the DAC gates on it
       start the wake-up overdriven.
     - moderate
     - iref is settled before en rises and may stay on in sleep. In pd the
       DAC gate line is cut from the pin and pulled to vdda. Benches sink
       iref with an NMOS mirror that stops near vss.
     - top and sleep benches
   * - RV-1
     - The sleep bench runs the sequencer as ideal logic, and its 19
       flip-flops as kit cells leak about 1.05 uA at fast_hot, so the macro
       draws about 1.3 uA asleep against the 1 uA stretch limit.
     - serious
     - The sleep bench runs the flow's gate netlist at transistor level, with
       fewer flip-flops and cells.
     - sleep bench on the gates, 13 flip-flops and 65 cells: 0.884 uA at
       fast_hot in the CI run on 69f63e3 (design notes, entries 35, 36
       and 43)
   * - RV-2
     - Q2's peak Vce reaches 1.97 V at fast_cold, code 15 and -20 dBm, beyond
       the 1.4 V BVceo of the kit's process specification.
     - serious
     - Rsh and a switch load the tank at codes 8 to 15 (design notes, entry
       9; the switch is MNsh since entry 47).
       The absolute maximum input is stated from Q2's Vcb and base current.
     - swing bench, q2_rating row at every corner
   * - RV-3
     - A code change while awake re-runs charge_all, so Ic stays near 2.2 mA
       for 0.45 us after a change from code 15 to code 0.
     - moderate
     - charge_all only on a wake-up from sleep. A code change while ready
       passes one edge in the settle state, then re-runs fc and the settle
       count with charge_all low.
     - logic bench code-change cases, and the top bench's change from code
       15 to 12 while awake at every corner (ready_settled and
       code_change_all_units rows)
   * - RV-4
     - A source resistor with temp=16.85 is noise-simulated at 317 K, so NF
       reads about 0.27 dB high.
     - moderate
     - dtemp = 16.85 C less the circuit temperature, and each noise bench
       prints the source temperature that it measures.
     - noise_source_temp and noise_low_source_temp rows,
       tests/test_source_temp.py
   * - RV-5
     - Two tones give IIP3 of -11 to -17 dBm at tt and code 5, under the
       -10 dBm stretch limit.
     - moderate
     - The products below -10 dBm come mostly from the mixer pair's input,
       so the model's cubic term is set from the amplifier's own intercept
       with a linear stand-in for the pair. A 7 kohm R_iso and a 0.34 pF
       Cbe raised the amplifier's own intercept to -9.7 dBm at tt (design
       notes, entries 22, 39 to 41 and 53). The stretch row is met at tt
       and stays open at the two cold corners (-12.2 dBm at fast_cold).
     - ``make linearity`` (outside CI), and the model bench, which prints
       the amplifier's intercept at every corner and the transistor
       intercept with the pair at tt beside the model's (doc/model.rst)
   * - RV-6
     - The DAC's beta-compensation loop has no shown loop gain or margin.
     - moderate
     - A Tian probe breaks the loop at Qc's collector in a copy of bias_dac.
     - loop bench, dac_loop_margin row at every corner
   * - RV-7
     - The bench reference delivers 10.8 uA at the pin, so code 5 runs at
       1.11 mA at tt.
     - minor
     - The reference delivers 10 uA PTAT at the pin, the 1 Mohm included.
     - bias bench, ic_law and ic_law_mismatch rows
   * - RV-8
     - Q1 and Qref in separate cells see different temperatures and
       gradients, which the mismatch model cannot show.
     - moderate
     - Qref's ten instances sit on the centre row of the Q1 array, with a
       dummy at each row end.
     - layout/lna_core.tcl, LVS in signoff/lna_core.toml, bias bench
   * - RV-9
     - The wake-up final value is taken from a 1.8 us awake span, 0.25 %
       under the steady state at the slow corners.
     - minor
     - The code-15 wake-up stays awake 6 us and the bench prints the gap.
     - top_code15 bench (ic_final_gap_pct, design notes, entry 45)
   * - CR-1
     - Power-gated registers released by awake are never cleared while
       powered, so ready can rise at once with fc never asserted.
     - serious
     - Fewer flip-flops first; if gated, the synchronizer stays powered and
       releases the gated registers' clear.
     - no power gating: the 13 flip-flops stay on vddd and are cleared by en
       and rst_n (logic bench, reset test)
   * - CR-2
     - Fewer flip-flops alone leave the logic near 0.85 uA at fast_hot.
     - moderate
     - The logic's budget is 0.7 uA, with fewer and smaller cells.
     - sleep bench: 0.753 uA at fast_hot after five attempts, listed in
       signoff/pending (entries 28, 33, 34, 36 and 43)
   * - CR-3
     - RE left in bias_mirror puts the route between the cells (about 7.7
       ohm) on the Qref side only, 5 % at code 15.
     - moderate
     - RE sits in lna_core beside Qref, tied at Le's ground point.
     - bias bench on the extracted cells (capacitance only, so the wiring
       resistance inside lna_core is not simulated)
   * - CR-4
     - A Q2 rating stated after the fact passes at any input.
     - serious
     - An own row holds Q2's peak Vce at -25 dBm at codes 5 and 15, and the
       code-switched shunt keeps the high codes' gain near code 5.
     - swing bench, q2_rating row
   * - RV-10
     - MPsh, held off by its gate at vdda, conducts in reverse and
       forward-biases its drain junction once the tank swings 0.3 to 0.6 V
       above vdda, from about -25 dBm at codes 0 to 7.
     - serious
     - The switch is a thick-oxide NMOS (MNsh) on the substrate behind a
       2 pF DC block, with Rb holding its drain at the tank's mean, so the
       drain swings about vdda while off (design notes, entry 47).
     - swing bench at codes 5 and 7 from -40 to 0 dBm (shunt_fwd_v,
       shunt_channel_ua), the shunt_junction row at every corner, and
       lna_core's sign-off
   * - RV-11
     - The high codes are said to buy linearity, but code 15 gives the same
       intercept and compression point as code 5.
     - serious
     - The model bench runs the amplifier's own intercept at codes 0, 5 and
       15 at every corner and fits the cubic term's law from them (design
       notes, entry 51). Code 15 gives about 2 dB more intercept than code 5
       at the same compression point, and three attempts found no shunt or
       bias change that buys 3 dB of both with S21 of 13 dB kept (entry 54).
       The README and the datasheet claim only what was measured.
     - iip3_law row at tt (model bench, code 10)
   * - RV-12
     - The wake-up figure is the ready count (1.344 us), while Ic settles 0.9
       to 1.15 us after en and is about half its final value when fc falls.
     - moderate
     - bias_dac's units are 6 x 3 um, so its gate line settles within the
       fast-charge, and ready rises 30 cycles after en (design notes, entry
       42). The datasheet states the clock range.
     - top, top_code0 and top_code15 benches (t_ic_us, t_gain_us, t_ready_us,
       ic_at_fc_ratio), the wakeup rows and the ready_settled rows
   * - RV-13
     - The tank peaks at 888 MHz at slow_hot and 972 MHz at fast_cold, so S21
       tilts up to 0.92 dB across the band and S22 is -5.3 dB at fast_cold.
     - moderate
     - None. S21 at 915 MHz keeps 2 dB or more over its limit at every
       corner. A tank trim is the cure if flatness or selectivity becomes a
       row.
     - sp bench (s21 and s11 rows at every corner)
   * - RV-14
     - The one whole-circuit transient took 14 to 18.5 minutes of CPU a
       corner against a 20 minute time-out, and timed out at every corner
       with two other simulations on the machine.
     - serious
     - Four decks on one shared body, each under 2.5 minutes of CPU, with
       10 minute time-outs (design notes, entry 44). The model bench's
       one-tone and two-tone decks run once for each code, under a 50
       minute time-out (entries 49 and 51).
     - top, top_code0, top_code15, top_change and model benches in CI
   * - RV-15
     - Powered up with en and rst_n high, ready can rise with Ic unsettled;
       0.5 nH in vss takes S11 to -9.1 dB at fast_cold.
     - moderate
     - Datasheet sections 3 and 4 state both conditions.
     - none (documents only)
