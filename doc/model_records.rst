.. ---------------------------------------------------------------------------
.. model_records.rst : compression and blocker records of the model
.. ---------------------------------------------------------------------------

.. Written by measure/model_records.py from model/edelna_card_tt.spice (make
.. model-records). Edit the script, not this file.

Edelna model records
====================

The figures below come from the Verilog-A model (model/edelna.va) with
the card model/edelna_card_tt.spice, which the model bench fitted from transistor
runs at tt with lna_core and bias_mirror extracted. The card was
copied from the run ``signoff sim signoff/edelna.toml model --corner tt on commit 0ce0745``.
They are model figures, not transistor or layout figures. Every run
is a 50 ohm bench with the 0.1 pF pads at 27 C.

1. Gain, noise and linearity against code
-----------------------------------------

The table gives S21 and the noise figure at 915 MHz, the two-tone
intercept from two tones of -40 dBm at 914 and 916 MHz, and
the input 1 dB compression point of one tone at 915 MHz (gain against
the -40 dBm gain, read from 60 to 100 ns).

==== ======= ========= ======= ========== ==========
Code Ic (mA) Gain (dB) NF (dB) IIP3 (dBm) P1dB (dBm)
==== ======= ========= ======= ========== ==========
0    0.5     10.90     2.46    -14.1      -23.0
1    0.6     12.21     2.28    -12.9      -21.8
2    0.7     13.27     2.13    -11.9      -20.9
3    0.8     14.15     1.99    -11.1      -20.0
4    0.9     14.89     1.87    -10.3      -19.3
5    1.0     15.53     1.76    -9.7       -18.8
6    1.1     16.09     1.67    -9.2       -18.3
7    1.2     16.58     1.58    -8.7       -18.1
8    1.3     14.02     1.57    -8.3       -17.4
9    1.4     14.40     1.51    -8.0       -17.1
10   1.5     14.74     1.46    -7.8       -17.0
11   1.6     15.05     1.42    -7.6       -16.9
12   1.7     15.32     1.41    -7.5       -17.0
13   1.8     15.57     1.40    -7.5       -17.0
14   1.9     15.79     1.41    -7.5       -17.2
15   2.0     15.99     1.43    -7.6       -17.3
==== ======= ========= ======= ========== ==========

.. image:: img/model_code.png

The model's cubic term follows a parabola in code through the
amplifier's own two-tone intercepts at codes 0, 5 and 15, read on the
transistors with a linear stand-in for the mixer pair. The model bench
holds its intercept at code 10, which the fit leaves out, within 1 dB
of the transistors' at tt (design notes, entries 39, 40 and 51). The
swing limit is one fit for every code, so the P1dB column is a rough
figure. ``make linearity`` gives the transistors' own compression
points (design notes, entry 54).

2. Compression
--------------

The plot gives the tone gain against input level at four codes. The
tank swing limit sets the knee, and the cubic term the gentle
compression below it.

.. image:: img/model_compression.png

3. Blocker desense
------------------

A wanted tone of -50 dBm at 915 MHz is fitted beside a
blocker 20 or 100 MHz above it, from 100 to 300 ns of each run. The
gain drop is the wanted tone's gain less its gain with no blocker.

ngspice has no large-signal noise analysis, so the noise figure under
a blocker is an estimate: .noise of the model at 915 MHz with its gm
scaled by the wanted tone's gain ratio under that blocker. This
charges all of the desense to the input stage and leaves out noise
that the blocker folds onto the wanted channel.

3.1 Blocker 20 MHz above the wanted tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the gain drop in dB for each blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    -0.04   -0.13   -0.41   -1.24   -3.41   -7.73
1    -0.03   -0.10   -0.32   -0.96   -2.73   -6.53
2    -0.03   -0.08   -0.25   -0.77   -2.24   -5.61
3    -0.02   -0.07   -0.21   -0.64   -1.89   -4.94
4    -0.02   -0.06   -0.18   -0.55   -1.63   -4.65
5    -0.02   -0.05   -0.15   -0.48   -1.43   -4.97
6    -0.01   -0.04   -0.14   -0.42   -1.29   -5.67
7    -0.01   -0.04   -0.12   -0.38   -1.20   -6.32
8    -0.01   -0.04   -0.11   -0.35   -1.07   -3.21
9    -0.01   -0.03   -0.11   -0.33   -1.00   -3.27
10   -0.01   -0.03   -0.10   -0.31   -0.96   -3.49
11   -0.01   -0.03   -0.10   -0.30   -0.92   -3.82
12   -0.01   -0.03   -0.09   -0.29   -0.91   -4.19
13   -0.01   -0.03   -0.09   -0.29   -0.90   -4.56
14   -0.01   -0.03   -0.09   -0.30   -0.91   -4.89
15   -0.01   -0.03   -0.10   -0.30   -0.94   -5.19
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.46    2.47    2.48    2.53    2.70    3.36
1    2.28    2.29    2.29    2.32    2.42    2.80
2    2.13    2.13    2.14    2.15    2.21    2.45
3    1.99    1.99    2.00    2.01    2.05    2.21
4    1.87    1.87    1.87    1.88    1.91    2.04
5    1.76    1.76    1.76    1.77    1.79    1.93
6    1.67    1.67    1.67    1.67    1.69    1.86
7    1.58    1.58    1.58    1.59    1.60    1.80
8    1.57    1.57    1.57    1.58    1.60    1.69
9    1.51    1.51    1.51    1.51    1.53    1.62
10   1.46    1.46    1.46    1.47    1.48    1.58
11   1.43    1.43    1.43    1.43    1.45    1.55
12   1.41    1.41    1.41    1.41    1.43    1.55
13   1.40    1.40    1.40    1.41    1.42    1.55
14   1.41    1.41    1.41    1.41    1.43    1.57
15   1.43    1.43    1.43    1.44    1.45    1.60
==== ======= ======= ======= ======= ======= =======

3.2 Blocker 100 MHz above the wanted tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the gain drop in dB for each blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    -0.03   -0.10   -0.31   -0.95   -2.69   -6.46
1    -0.03   -0.08   -0.24   -0.74   -2.15   -5.41
2    -0.02   -0.06   -0.19   -0.60   -1.77   -4.61
3    -0.02   -0.05   -0.16   -0.50   -1.49   -4.00
4    -0.01   -0.04   -0.14   -0.43   -1.29   -3.54
5    -0.01   -0.04   -0.12   -0.38   -1.14   -3.20
6    -0.01   -0.03   -0.11   -0.34   -1.02   -3.00
7    -0.01   -0.03   -0.10   -0.31   -0.94   -2.98
8    -0.01   -0.03   -0.09   -0.28   -0.87   -2.50
9    -0.01   -0.03   -0.09   -0.27   -0.82   -2.39
10   -0.01   -0.03   -0.08   -0.26   -0.78   -2.33
11   -0.01   -0.03   -0.08   -0.25   -0.76   -2.32
12   -0.01   -0.02   -0.08   -0.24   -0.75   -2.37
13   -0.01   -0.02   -0.08   -0.24   -0.75   -2.48
14   -0.01   -0.03   -0.08   -0.25   -0.76   -2.64
15   -0.01   -0.03   -0.08   -0.26   -0.78   -2.85
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.46    2.47    2.48    2.51    2.63    3.11
1    2.28    2.29    2.29    2.31    2.38    2.65
2    2.13    2.13    2.13    2.15    2.19    2.36
3    1.99    1.99    2.00    2.00    2.04    2.15
4    1.87    1.87    1.87    1.88    1.90    1.98
5    1.76    1.76    1.76    1.77    1.79    1.85
6    1.67    1.67    1.67    1.67    1.69    1.74
7    1.58    1.58    1.58    1.59    1.60    1.65
8    1.57    1.57    1.57    1.57    1.59    1.65
9    1.51    1.51    1.51    1.51    1.53    1.58
10   1.46    1.46    1.46    1.46    1.48    1.53
11   1.43    1.43    1.43    1.43    1.44    1.49
12   1.41    1.41    1.41    1.41    1.42    1.47
13   1.40    1.40    1.40    1.40    1.42    1.46
14   1.41    1.41    1.41    1.41    1.42    1.47
15   1.43    1.43    1.43    1.43    1.44    1.50
==== ======= ======= ======= ======= ======= =======

.. image:: img/model_blocker.png
