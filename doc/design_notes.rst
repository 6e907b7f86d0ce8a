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
