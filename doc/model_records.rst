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
copied from the run ``signoff sim signoff/edelna.toml model --corner tt on commit 6509cdc, with local changes to bench/edelna_seq_tb.sv and signoff/pending only``.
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
0    0.5     11.73     2.31    -12.5      -21.4
1    0.6     13.04     2.15    -12.4      -21.4
2    0.7     14.10     2.01    -12.3      -21.3
3    0.8     14.98     1.89    -12.2      -21.2
4    0.9     15.72     1.79    -12.2      -21.2
5    1.0     16.36     1.69    -12.1      -21.1
6    1.1     16.92     1.61    -12.1      -21.1
7    1.2     17.40     1.54    -12.1      -21.1
8    1.3     14.96     1.52    -12.0      -21.1
9    1.4     15.34     1.47    -12.0      -21.0
10   1.5     15.67     1.43    -12.0      -21.0
11   1.6     15.97     1.40    -12.0      -21.0
12   1.7     16.24     1.38    -12.0      -21.0
13   1.8     16.48     1.38    -12.0      -21.0
14   1.9     16.69     1.39    -12.0      -21.1
15   2.0     16.88     1.41    -12.1      -21.1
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
0    -0.03   -0.09   -0.29   -0.88   -2.50   -6.11
1    -0.03   -0.09   -0.28   -0.86   -2.47   -6.04
2    -0.03   -0.09   -0.28   -0.85   -2.43   -5.98
3    -0.03   -0.09   -0.27   -0.84   -2.41   -5.94
4    -0.03   -0.09   -0.27   -0.83   -2.38   -5.94
5    -0.03   -0.09   -0.27   -0.82   -2.37   -6.04
6    -0.03   -0.09   -0.27   -0.82   -2.35   -6.29
7    -0.03   -0.08   -0.26   -0.81   -2.35   -6.69
8    -0.03   -0.08   -0.26   -0.81   -2.33   -5.79
9    -0.03   -0.08   -0.26   -0.81   -2.32   -5.79
10   -0.03   -0.08   -0.26   -0.81   -2.32   -5.81
11   -0.03   -0.08   -0.26   -0.81   -2.32   -5.84
12   -0.03   -0.08   -0.26   -0.81   -2.33   -5.89
13   -0.03   -0.08   -0.26   -0.81   -2.34   -5.97
14   -0.03   -0.08   -0.27   -0.81   -2.35   -6.06
15   -0.03   -0.09   -0.27   -0.82   -2.36   -6.17
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.31    2.31    2.32    2.35    2.44    2.81
1    2.15    2.15    2.16    2.18    2.25    2.53
2    2.02    2.02    2.02    2.04    2.09    2.32
3    1.89    1.90    1.90    1.91    1.96    2.15
4    1.79    1.79    1.79    1.80    1.84    2.01
5    1.69    1.69    1.70    1.71    1.74    1.89
6    1.61    1.61    1.61    1.62    1.65    1.80
7    1.54    1.54    1.54    1.55    1.58    1.74
8    1.52    1.52    1.53    1.54    1.58    1.77
9    1.47    1.47    1.47    1.48    1.53    1.70
10   1.43    1.43    1.43    1.44    1.48    1.65
11   1.40    1.40    1.40    1.41    1.45    1.61
12   1.38    1.38    1.39    1.40    1.43    1.59
13   1.38    1.38    1.38    1.39    1.43    1.58
14   1.39    1.39    1.39    1.40    1.43    1.58
15   1.41    1.41    1.41    1.42    1.45    1.60
==== ======= ======= ======= ======= ======= =======

3.2 Blocker 100 MHz above the wanted tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the gain drop in dB for each blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    -0.02   -0.07   -0.22   -0.67   -1.95   -5.01
1    -0.02   -0.07   -0.21   -0.66   -1.94   -4.97
2    -0.02   -0.07   -0.21   -0.66   -1.92   -4.95
3    -0.02   -0.07   -0.21   -0.65   -1.92   -4.93
4    -0.02   -0.07   -0.21   -0.65   -1.91   -4.92
5    -0.02   -0.07   -0.21   -0.65   -1.91   -4.92
6    -0.02   -0.07   -0.21   -0.65   -1.91   -4.93
7    -0.02   -0.07   -0.21   -0.65   -1.91   -4.95
8    -0.02   -0.07   -0.21   -0.65   -1.92   -4.93
9    -0.02   -0.07   -0.21   -0.66   -1.93   -4.95
10   -0.02   -0.07   -0.22   -0.66   -1.94   -4.98
11   -0.02   -0.07   -0.22   -0.67   -1.95   -5.01
12   -0.02   -0.07   -0.22   -0.67   -1.97   -5.05
13   -0.02   -0.07   -0.22   -0.68   -1.98   -5.09
14   -0.02   -0.07   -0.22   -0.69   -2.00   -5.14
15   -0.02   -0.07   -0.23   -0.70   -2.03   -5.20
==== ======= ======= ======= ======= ======= =======

The table gives the estimated noise figure in dB for each
blocker level.

==== ======= ======= ======= ======= ======= =======
Code -40 dBm -35 dBm -30 dBm -25 dBm -20 dBm -15 dBm
==== ======= ======= ======= ======= ======= =======
0    2.31    2.31    2.32    2.34    2.41    2.67
1    2.15    2.15    2.16    2.17    2.22    2.42
2    2.02    2.02    2.02    2.03    2.07    2.24
3    1.89    1.90    1.90    1.91    1.94    2.08
4    1.79    1.79    1.79    1.80    1.83    1.95
5    1.69    1.69    1.70    1.70    1.73    1.83
6    1.61    1.61    1.61    1.62    1.64    1.74
7    1.54    1.54    1.54    1.55    1.57    1.65
8    1.52    1.52    1.52    1.53    1.57    1.71
9    1.47    1.47    1.47    1.48    1.51    1.65
10   1.43    1.43    1.43    1.44    1.47    1.60
11   1.40    1.40    1.40    1.41    1.44    1.56
12   1.38    1.38    1.39    1.40    1.42    1.54
13   1.38    1.38    1.38    1.39    1.42    1.53
14   1.39    1.39    1.39    1.40    1.43    1.53
15   1.41    1.41    1.41    1.42    1.45    1.55
==== ======= ======= ======= ======= ======= =======

.. image:: img/model_blocker.png
