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
copied from the run ``signoff sim signoff/edelna.toml model --corner tt on commit 452295e, with local changes to doc/ only``.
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
0    0.5     11.73     2.31    -5.2       -16.0
1    0.6     13.04     2.15    -5.2       -17.2
2    0.7     14.10     2.01    -5.3       -18.0
3    0.8     14.98     1.89    -5.3       -18.8
4    0.9     15.72     1.79    -5.4       -19.4
5    1.0     16.36     1.69    -5.6       -20.0
6    1.1     16.92     1.61    -5.7       -20.6
7    1.2     17.40     1.54    -5.8       -21.0
8    1.3     14.96     1.52    -6.0       -18.6
9    1.4     15.34     1.47    -6.2       -18.9
10   1.5     15.67     1.43    -6.4       -19.2
11   1.6     15.97     1.40    -6.6       -19.5
12   1.7     16.24     1.38    -6.9       -19.8
13   1.8     16.48     1.38    -7.2       -20.0
14   1.9     16.69     1.39    -7.5       -20.2
15   2.0     16.88     1.41    -7.9       -20.5
==== ======= ========= ======= ========== ==========

.. image:: img/model_code.png

The model's intercept follows from its cubic term, which the model
bench fits to one-tone compression. The transistor two-tone intercept
at code 5 and tt from the same tones is -17.6 dBm in the model bench,
and it depends on the tone level (design notes, entries 22 and 26),
so the intercepts above are not figures of the macro.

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
0    -0.01   -0.02   -0.05   -0.16   -0.52   -3.67
1    -0.01   -0.02   -0.05   -0.17   -0.61   -4.35
2    -0.01   -0.02   -0.05   -0.17   -1.04   -4.80
3    -0.01   -0.02   -0.06   -0.18   -1.84   -5.13
4    -0.01   -0.02   -0.06   -0.18   -2.48   -5.41
5    -0.01   -0.02   -0.06   -0.19   -2.91   -5.64
6    -0.01   -0.02   -0.06   -0.21   -3.22   -5.85
7    -0.01   -0.02   -0.06   -0.24   -3.47   -6.03
8    -0.01   -0.02   -0.07   -0.21   -1.60   -4.69
9    -0.01   -0.02   -0.07   -0.22   -1.91   -4.86
10   -0.01   -0.02   -0.07   -0.23   -2.16   -5.02
11   -0.01   -0.02   -0.08   -0.24   -2.37   -5.18
12   -0.01   -0.03   -0.08   -0.26   -2.55   -5.34
13   -0.01   -0.03   -0.09   -0.28   -2.71   -5.51
14   -0.01   -0.03   -0.09   -0.30   -2.85   -5.68
15   -0.01   -0.03   -0.10   -0.33   -2.99   -5.87
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.31    2.31    2.31    2.32    2.33    2.53
1    2.15    2.15    2.15    2.16    2.17    2.37
2    2.01    2.01    2.02    2.02    2.04    2.22
3    1.89    1.89    1.90    1.90    1.94    2.09
4    1.79    1.79    1.79    1.79    1.85    1.97
5    1.69    1.69    1.69    1.70    1.76    1.87
6    1.61    1.61    1.61    1.61    1.68    1.78
7    1.54    1.54    1.54    1.54    1.60    1.70
8    1.52    1.52    1.52    1.52    1.56    1.70
9    1.47    1.47    1.47    1.47    1.51    1.64
10   1.43    1.43    1.43    1.43    1.48    1.60
11   1.40    1.40    1.40    1.40    1.45    1.57
12   1.38    1.38    1.38    1.39    1.44    1.55
13   1.38    1.38    1.38    1.38    1.44    1.55
14   1.39    1.39    1.39    1.39    1.45    1.56
15   1.41    1.41    1.41    1.41    1.47    1.58
==== ======= ======= ======= ======= ======= =======

3.2 Blocker 100 MHz above the wanted tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the gain drop in dB for each blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    -0.01   -0.01   -0.04   -0.13   -0.39   -1.35
1    -0.01   -0.01   -0.04   -0.13   -0.40   -2.40
2    -0.01   -0.01   -0.04   -0.13   -0.41   -3.54
3    -0.01   -0.01   -0.04   -0.14   -0.44   -4.17
4    -0.01   -0.01   -0.04   -0.14   -0.52   -4.59
5    -0.01   -0.01   -0.05   -0.15   -0.72   -4.91
6    -0.01   -0.02   -0.05   -0.15   -1.14   -5.17
7    -0.01   -0.02   -0.05   -0.16   -1.70   -5.39
8    -0.01   -0.02   -0.05   -0.17   -0.58   -4.03
9    -0.01   -0.02   -0.06   -0.18   -0.67   -4.23
10   -0.01   -0.02   -0.06   -0.19   -0.81   -4.42
11   -0.01   -0.02   -0.06   -0.20   -1.00   -4.60
12   -0.01   -0.02   -0.07   -0.21   -1.22   -4.78
13   -0.01   -0.02   -0.07   -0.23   -1.47   -4.96
14   -0.01   -0.03   -0.08   -0.25   -1.71   -5.14
15   -0.01   -0.03   -0.09   -0.27   -1.94   -5.34
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.31    2.31    2.31    2.31    2.33    2.37
1    2.15    2.15    2.15    2.15    2.16    2.25
2    2.01    2.01    2.02    2.02    2.03    2.15
3    1.89    1.89    1.90    1.90    1.90    2.04
4    1.79    1.79    1.79    1.79    1.80    1.93
5    1.69    1.69    1.69    1.69    1.70    1.83
6    1.61    1.61    1.61    1.61    1.63    1.75
7    1.54    1.54    1.54    1.54    1.56    1.67
8    1.52    1.52    1.52    1.52    1.53    1.66
9    1.47    1.47    1.47    1.47    1.48    1.61
10   1.43    1.43    1.43    1.43    1.44    1.57
11   1.40    1.40    1.40    1.40    1.42    1.54
12   1.38    1.38    1.38    1.39    1.41    1.52
13   1.38    1.38    1.38    1.38    1.41    1.52
14   1.39    1.39    1.39    1.39    1.42    1.53
15   1.41    1.41    1.41    1.41    1.44    1.55
==== ======= ======= ======= ======= ======= =======

.. image:: img/model_blocker.png
