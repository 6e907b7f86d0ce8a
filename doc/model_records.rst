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
copied from the run ``signoff sim signoff/edelna.toml model --corner tt on commit 69f63e3``.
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
0    0.5     11.69     2.31    -12.3      -21.3
1    0.6     13.00     2.15    -12.2      -21.2
2    0.7     14.07     2.02    -12.1      -21.1
3    0.8     14.95     1.89    -12.1      -21.1
4    0.9     15.70     1.79    -12.1      -21.1
5    1.0     16.34     1.69    -12.0      -21.0
6    1.1     16.89     1.61    -12.0      -21.0
7    1.2     17.38     1.53    -12.0      -21.0
8    1.3     14.82     1.52    -12.0      -21.0
9    1.4     15.20     1.47    -12.0      -21.0
10   1.5     15.54     1.43    -12.0      -21.0
11   1.6     15.84     1.40    -12.0      -21.0
12   1.7     16.11     1.38    -12.0      -21.1
13   1.8     16.35     1.38    -12.1      -21.1
14   1.9     16.56     1.39    -12.1      -21.1
15   2.0     16.75     1.41    -12.2      -21.2
==== ======= ========= ======= ========== ==========

.. image:: img/model_code.png

The model's cubic term is set at code 5 from the amplifier's own
two-tone intercept, read on the transistors with a linear stand-in for
the mixer pair. At the other codes the intercept follows the slope
that the compression fit gives the cubic term, so it shows the trend
against code and not a transistor figure (design notes, entries 39
and 40).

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
0    -0.03   -0.09   -0.27   -0.84   -2.40   -5.92
1    -0.03   -0.09   -0.27   -0.83   -2.38   -5.86
2    -0.03   -0.09   -0.27   -0.82   -2.35   -5.82
3    -0.03   -0.08   -0.26   -0.81   -2.33   -5.78
4    -0.03   -0.08   -0.26   -0.80   -2.32   -5.75
5    -0.03   -0.08   -0.26   -0.80   -2.31   -5.73
6    -0.03   -0.08   -0.26   -0.80   -2.30   -5.72
7    -0.03   -0.08   -0.26   -0.80   -2.30   -5.71
8    -0.03   -0.08   -0.26   -0.80   -2.30   -5.71
9    -0.03   -0.08   -0.26   -0.80   -2.30   -5.72
10   -0.03   -0.08   -0.26   -0.80   -2.31   -5.73
11   -0.03   -0.08   -0.26   -0.81   -2.32   -5.76
12   -0.03   -0.08   -0.26   -0.81   -2.33   -5.78
13   -0.03   -0.08   -0.27   -0.82   -2.35   -5.82
14   -0.03   -0.09   -0.27   -0.83   -2.37   -5.86
15   -0.03   -0.09   -0.27   -0.84   -2.40   -5.91
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.31    2.32    2.32    2.35    2.44    2.79
1    2.15    2.16    2.16    2.18    2.25    2.52
2    2.02    2.02    2.02    2.04    2.09    2.31
3    1.90    1.90    1.90    1.91    1.96    2.14
4    1.79    1.79    1.79    1.80    1.84    2.00
5    1.69    1.69    1.70    1.71    1.74    1.88
6    1.61    1.61    1.61    1.62    1.65    1.77
7    1.54    1.54    1.54    1.55    1.57    1.69
8    1.52    1.52    1.52    1.54    1.59    1.77
9    1.47    1.47    1.47    1.48    1.53    1.70
10   1.43    1.43    1.43    1.44    1.48    1.65
11   1.40    1.40    1.40    1.41    1.45    1.61
12   1.38    1.38    1.39    1.40    1.43    1.58
13   1.38    1.38    1.38    1.39    1.43    1.57
14   1.39    1.39    1.39    1.40    1.43    1.57
15   1.41    1.41    1.41    1.42    1.45    1.59
==== ======= ======= ======= ======= ======= =======

3.2 Blocker 100 MHz above the wanted tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the gain drop in dB for each blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    -0.02   -0.07   -0.21   -0.64   -1.87   -4.83
1    -0.02   -0.07   -0.21   -0.63   -1.86   -4.81
2    -0.02   -0.07   -0.20   -0.63   -1.86   -4.80
3    -0.02   -0.07   -0.20   -0.63   -1.85   -4.79
4    -0.02   -0.07   -0.20   -0.63   -1.85   -4.80
5    -0.02   -0.07   -0.21   -0.63   -1.86   -4.81
6    -0.02   -0.07   -0.21   -0.64   -1.87   -4.82
7    -0.02   -0.07   -0.21   -0.64   -1.88   -4.84
8    -0.02   -0.07   -0.21   -0.64   -1.89   -4.87
9    -0.02   -0.07   -0.21   -0.65   -1.91   -4.91
10   -0.02   -0.07   -0.21   -0.66   -1.92   -4.95
11   -0.02   -0.07   -0.22   -0.67   -1.95   -4.99
12   -0.02   -0.07   -0.22   -0.68   -1.97   -5.05
13   -0.02   -0.07   -0.22   -0.69   -2.00   -5.10
14   -0.02   -0.07   -0.23   -0.70   -2.03   -5.17
15   -0.02   -0.07   -0.23   -0.71   -2.06   -5.24
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.31    2.32    2.32    2.34    2.41    2.66
1    2.15    2.16    2.16    2.17    2.22    2.42
2    2.02    2.02    2.02    2.03    2.07    2.23
3    1.90    1.90    1.90    1.91    1.94    2.07
4    1.79    1.79    1.79    1.80    1.83    1.94
5    1.69    1.69    1.69    1.70    1.73    1.83
6    1.61    1.61    1.61    1.62    1.64    1.73
7    1.54    1.54    1.54    1.54    1.57    1.65
8    1.52    1.52    1.52    1.53    1.57    1.71
9    1.47    1.47    1.47    1.48    1.51    1.65
10   1.43    1.43    1.43    1.44    1.47    1.60
11   1.40    1.40    1.40    1.41    1.44    1.56
12   1.38    1.38    1.38    1.39    1.42    1.54
13   1.38    1.38    1.38    1.39    1.42    1.53
14   1.39    1.39    1.39    1.40    1.43    1.53
15   1.41    1.41    1.41    1.42    1.44    1.55
==== ======= ======= ======= ======= ======= =======

.. image:: img/model_blocker.png
