Stage chains
============

.. generated from build/chains/CORNER/frequency.csv and the stage tables beside it

Method
------

Each ring cell is timed in a Verilog chain of 13 cells of its kind: a lead cell, 11 judged stages (s1 to s11) and a load cell. Side inputs are tied as in the cell table, with B high for nand2_1 and xor2_1 and B low for nor2_2.

OpenSTA reads the library and the chain. The lead's rising and falling input transitions are set to the slews that a stage gives under its own load, and this is repeated until neither changes by 0.1 ps, for at most 5 rounds. ``report_dcalc -digits 4`` then gives the delay of every judged stage for a rising and a falling input. Its output is parsed strictly, and a line that is not understood stops the run.

``write_path_spice`` writes one deck for a rising and one for a falling chain input. It reads a copy of the kit's cells in which the devices are M lines, because OpenSTA stops with error 1605 on the kit's X lines. Each deck is then rewritten. The corner's ``.lib`` line and the kit's netlist take the place of OpenSTA's includes and ``.temp`` is set to the corner's temperature. The 1e-4 ohm net links become 0.01 ohm, because the operating point fails with 1e-4 ohm. OpenSTA's straight input ramp is replaced with the library's driver waveform at the lead's settled transition. The two decks share one circuit in an ngspice session, and each request sets its own source. The delay of a stage runs from its input's to its output's crossing of the library's delay threshold (50%).

The closed ring is made of the same 11 stages on the kit's netlist. It starts from alternating initial levels and runs for 10 predicted periods, with the time step capped at the predicted period over 200. Its period is the mean of the last three, and it must swing from rail to rail. The predicted frequency is f = 1 / (2 D), where D is the sum over the 11 stages of the mean of the rising-input and falling-input delays.

``write_sdf -digits 4`` writes the SDF of each chain, and a fresh OpenSTA run reads it back with ``read_sdf``. No warning or error may appear, and every IOPATH must equal the stage's report_dcalc delay at 4 digits. Note that SDF gives the delay of the rising output first, which follows a falling input in these inverting stages.

Errors are signed and are positive where OpenSTA gives the longer delay or the higher frequency. Percentages are of the ngspice figure. A share is the magnitude of an error over its bound, and a share above 1 misses the bound. The bounds are:

.. list-table::
   :header-rows: 1

   * - compared
     - edges
     - bound
   * - delay of each judged stage
     - rising and falling input
     - 5% or 2 ps
   * - summed delay of each chain
     - rising and falling chain input
     - 10%
   * - predicted frequency against the closed ring
     -
     - 10%

The tables below come from the default job of ``.ci/run`` on a clean clone of commit 9a9423c held to 2 cores (``taskset -c 0,1``) on 2026-12-21.

tt_025C_1v80
------------

.. list-table::
   :header-rows: 1

   * - cell
     - worst stage and input
     - share of the 5% or 2 ps bound
     - chain error, rising input (%)
     - chain error, falling input (%)
     - predicted (GHz)
     - closed ring (GHz)
     - frequency error (%)
     - SDF
   * - inv_1
     - s11 fall
     - 0.97
     - +2.19
     - +1.25
     - 1.6903
     - 1.7153
     - -1.45
     - clean
   * - nand2_1
     - s10 fall
     - 0.33
     - -0.48
     - -0.34
     - 1.2913
     - 1.2836
     - +0.60
     - clean
   * - nor2_2
     - s1 fall
     - 0.77
     - +1.82
     - +1.34
     - 0.8024
     - 0.8253
     - -2.78
     - clean
   * - clkinv_4
     - s11 rise
     - 0.62
     - +0.85
     - +1.23
     - 1.5893
     - 1.6025
     - -0.82
     - clean
   * - xor2_1
     - s11 rise
     - 0.87
     - +1.12
     - +1.49
     - 0.4238
     - 0.4369
     - -2.98
     - clean

inv_1 at tt_025C_1v80
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 32.600
     - 30.795
     - +1.805
     - +5.86
     - 0.902
   * - s1
     - rise
     - 21.100
     - 21.800
     - -0.700
     - -3.21
     - 0.350
   * - s2
     - fall
     - 32.600
     - 31.173
     - +1.427
     - +4.58
     - 0.714
   * - s2
     - rise
     - 21.100
     - 21.761
     - -0.661
     - -3.04
     - 0.330
   * - s3
     - fall
     - 32.700
     - 31.181
     - +1.519
     - +4.87
     - 0.760
   * - s3
     - rise
     - 21.100
     - 21.770
     - -0.670
     - -3.08
     - 0.335
   * - s4
     - fall
     - 32.700
     - 31.183
     - +1.517
     - +4.86
     - 0.758
   * - s4
     - rise
     - 21.100
     - 21.770
     - -0.670
     - -3.08
     - 0.335
   * - s5
     - fall
     - 32.700
     - 31.183
     - +1.517
     - +4.86
     - 0.758
   * - s5
     - rise
     - 21.100
     - 21.770
     - -0.670
     - -3.08
     - 0.335
   * - s6
     - fall
     - 32.700
     - 31.183
     - +1.517
     - +4.86
     - 0.758
   * - s6
     - rise
     - 21.100
     - 21.770
     - -0.670
     - -3.08
     - 0.335
   * - s7
     - fall
     - 32.700
     - 31.183
     - +1.517
     - +4.86
     - 0.758
   * - s7
     - rise
     - 21.100
     - 21.770
     - -0.670
     - -3.08
     - 0.335
   * - s8
     - fall
     - 32.700
     - 31.183
     - +1.517
     - +4.86
     - 0.758
   * - s8
     - rise
     - 21.100
     - 21.770
     - -0.670
     - -3.08
     - 0.335
   * - s9
     - fall
     - 32.700
     - 31.183
     - +1.517
     - +4.86
     - 0.758
   * - s9
     - rise
     - 21.100
     - 21.770
     - -0.670
     - -3.08
     - 0.335
   * - s10
     - fall
     - 32.700
     - 31.188
     - +1.512
     - +4.85
     - 0.756
   * - s10
     - rise
     - 21.100
     - 21.768
     - -0.668
     - -3.07
     - 0.334
   * - s11
     - fall
     - 32.700
     - 30.766
     - +1.934
     - +6.29
     - 0.967
   * - s11
     - rise
     - 21.100
     - 21.617
     - -0.517
     - -2.39
     - 0.259

nand2_1 at tt_025C_1v80
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 39.300
     - 39.839
     - -0.539
     - -1.35
     - 0.269
   * - s1
     - rise
     - 31.100
     - 30.763
     - +0.337
     - +1.10
     - 0.169
   * - s2
     - fall
     - 39.300
     - 39.942
     - -0.642
     - -1.61
     - 0.321
   * - s2
     - rise
     - 31.100
     - 30.769
     - +0.331
     - +1.08
     - 0.166
   * - s3
     - fall
     - 39.300
     - 39.955
     - -0.655
     - -1.64
     - 0.328
   * - s3
     - rise
     - 31.100
     - 30.804
     - +0.296
     - +0.96
     - 0.148
   * - s4
     - fall
     - 39.300
     - 39.958
     - -0.658
     - -1.65
     - 0.329
   * - s4
     - rise
     - 31.100
     - 30.805
     - +0.295
     - +0.96
     - 0.148
   * - s5
     - fall
     - 39.300
     - 39.958
     - -0.658
     - -1.65
     - 0.329
   * - s5
     - rise
     - 31.100
     - 30.805
     - +0.295
     - +0.96
     - 0.148
   * - s6
     - fall
     - 39.300
     - 39.958
     - -0.658
     - -1.65
     - 0.329
   * - s6
     - rise
     - 31.100
     - 30.805
     - +0.295
     - +0.96
     - 0.148
   * - s7
     - fall
     - 39.300
     - 39.958
     - -0.658
     - -1.65
     - 0.329
   * - s7
     - rise
     - 31.100
     - 30.805
     - +0.295
     - +0.96
     - 0.148
   * - s8
     - fall
     - 39.300
     - 39.958
     - -0.658
     - -1.65
     - 0.329
   * - s8
     - rise
     - 31.100
     - 30.805
     - +0.295
     - +0.96
     - 0.148
   * - s9
     - fall
     - 39.300
     - 39.959
     - -0.659
     - -1.65
     - 0.329
   * - s9
     - rise
     - 31.100
     - 30.805
     - +0.295
     - +0.96
     - 0.148
   * - s10
     - fall
     - 39.300
     - 39.967
     - -0.667
     - -1.67
     - 0.333
   * - s10
     - rise
     - 31.100
     - 30.806
     - +0.294
     - +0.95
     - 0.147
   * - s11
     - fall
     - 39.300
     - 39.525
     - -0.225
     - -0.57
     - 0.112
   * - s11
     - rise
     - 31.100
     - 30.627
     - +0.473
     - +1.54
     - 0.236

nor2_2 at tt_025C_1v80
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 76.100
     - 73.273
     - +2.827
     - +3.86
     - 0.772
   * - s1
     - rise
     - 37.200
     - 37.731
     - -0.531
     - -1.41
     - 0.265
   * - s2
     - fall
     - 76.100
     - 73.889
     - +2.211
     - +2.99
     - 0.599
   * - s2
     - rise
     - 37.200
     - 37.713
     - -0.513
     - -1.36
     - 0.257
   * - s3
     - fall
     - 76.100
     - 73.895
     - +2.205
     - +2.98
     - 0.597
   * - s3
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.259
   * - s4
     - fall
     - 76.100
     - 73.896
     - +2.204
     - +2.98
     - 0.596
   * - s4
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.259
   * - s5
     - fall
     - 76.100
     - 73.896
     - +2.204
     - +2.98
     - 0.596
   * - s5
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.259
   * - s6
     - fall
     - 76.100
     - 73.896
     - +2.204
     - +2.98
     - 0.596
   * - s6
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.259
   * - s7
     - fall
     - 76.100
     - 73.896
     - +2.204
     - +2.98
     - 0.596
   * - s7
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.259
   * - s8
     - fall
     - 76.100
     - 73.896
     - +2.204
     - +2.98
     - 0.596
   * - s8
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.259
   * - s9
     - fall
     - 76.100
     - 73.896
     - +2.204
     - +2.98
     - 0.596
   * - s9
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.259
   * - s10
     - fall
     - 76.100
     - 73.897
     - +2.203
     - +2.98
     - 0.596
   * - s10
     - rise
     - 37.200
     - 37.717
     - -0.517
     - -1.37
     - 0.258
   * - s11
     - fall
     - 76.100
     - 73.694
     - +2.406
     - +3.27
     - 0.653
   * - s11
     - rise
     - 37.200
     - 37.659
     - -0.459
     - -1.22
     - 0.229

clkinv_4 at tt_025C_1v80
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 29.000
     - 29.463
     - -0.463
     - -1.57
     - 0.232
   * - s1
     - rise
     - 28.200
     - 27.200
     - +1.000
     - +3.68
     - 0.500
   * - s2
     - fall
     - 29.000
     - 29.504
     - -0.504
     - -1.71
     - 0.252
   * - s2
     - rise
     - 28.200
     - 27.150
     - +1.050
     - +3.87
     - 0.525
   * - s3
     - fall
     - 29.000
     - 29.524
     - -0.524
     - -1.78
     - 0.262
   * - s3
     - rise
     - 28.200
     - 27.154
     - +1.046
     - +3.85
     - 0.523
   * - s4
     - fall
     - 29.000
     - 29.524
     - -0.524
     - -1.78
     - 0.262
   * - s4
     - rise
     - 28.200
     - 27.154
     - +1.046
     - +3.85
     - 0.523
   * - s5
     - fall
     - 29.000
     - 29.525
     - -0.525
     - -1.78
     - 0.262
   * - s5
     - rise
     - 28.200
     - 27.154
     - +1.046
     - +3.85
     - 0.523
   * - s6
     - fall
     - 29.000
     - 29.525
     - -0.525
     - -1.78
     - 0.262
   * - s6
     - rise
     - 28.200
     - 27.154
     - +1.046
     - +3.85
     - 0.523
   * - s7
     - fall
     - 29.000
     - 29.525
     - -0.525
     - -1.78
     - 0.262
   * - s7
     - rise
     - 28.200
     - 27.154
     - +1.046
     - +3.85
     - 0.523
   * - s8
     - fall
     - 29.000
     - 29.525
     - -0.525
     - -1.78
     - 0.262
   * - s8
     - rise
     - 28.200
     - 27.154
     - +1.046
     - +3.85
     - 0.523
   * - s9
     - fall
     - 29.000
     - 29.525
     - -0.525
     - -1.78
     - 0.262
   * - s9
     - rise
     - 28.200
     - 27.154
     - +1.046
     - +3.85
     - 0.523
   * - s10
     - fall
     - 29.000
     - 29.528
     - -0.528
     - -1.79
     - 0.264
   * - s10
     - rise
     - 28.200
     - 27.153
     - +1.047
     - +3.86
     - 0.524
   * - s11
     - fall
     - 29.000
     - 29.011
     - -0.011
     - -0.04
     - 0.006
   * - s11
     - rise
     - 28.200
     - 26.952
     - +1.248
     - +4.63
     - 0.624

xor2_1 at tt_025C_1v80
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 139.300
     - 139.854
     - -0.554
     - -0.40
     - 0.079
   * - s1
     - rise
     - 75.200
     - 72.177
     - +3.023
     - +4.19
     - 0.838
   * - s2
     - fall
     - 139.300
     - 139.648
     - -0.348
     - -0.25
     - 0.050
   * - s2
     - rise
     - 75.200
     - 72.100
     - +3.100
     - +4.30
     - 0.860
   * - s3
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s3
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s4
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s4
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s5
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s5
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s6
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s6
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s7
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s7
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s8
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s8
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s9
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s9
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s10
     - fall
     - 139.300
     - 139.646
     - -0.346
     - -0.25
     - 0.050
   * - s10
     - rise
     - 75.200
     - 72.099
     - +3.101
     - +4.30
     - 0.860
   * - s11
     - fall
     - 139.300
     - 139.485
     - -0.185
     - -0.13
     - 0.027
   * - s11
     - rise
     - 75.200
     - 72.072
     - +3.128
     - +4.34
     - 0.868

ss_125C_1v80
------------

.. list-table::
   :header-rows: 1

   * - cell
     - worst stage and input
     - share of the 5% or 2 ps bound
     - chain error, rising input (%)
     - chain error, falling input (%)
     - predicted (GHz)
     - closed ring (GHz)
     - frequency error (%)
     - SDF
   * - inv_1
     - s1 fall
     - 0.82
     - +0.92
     - +0.10
     - 1.4271
     - 1.4314
     - -0.29
     - clean
   * - nand2_1
     - s10 fall
     - 0.65
     - -1.16
     - -0.74
     - 1.0354
     - 1.0237
     - +1.14
     - clean
   * - nor2_2
     - s1 rise
     - 0.68
     - +0.43
     - -0.14
     - 0.6810
     - 0.6919
     - -1.58
     - clean
   * - clkinv_4
     - s11 rise
     - 0.88
     - +0.44
     - +1.00
     - 1.2252
     - 1.2317
     - -0.53
     - clean
   * - xor2_1
     - s11 rise
     - 0.62
     - +0.53
     - +0.85
     - 0.3541
     - 0.3638
     - -2.66
     - clean

inv_1 at ss_125C_1v80
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 36.900
     - 35.269
     - +1.631
     - +4.63
     - 0.816
   * - s1
     - rise
     - 26.800
     - 27.848
     - -1.048
     - -3.76
     - 0.524
   * - s2
     - fall
     - 36.900
     - 35.648
     - +1.252
     - +3.51
     - 0.626
   * - s2
     - rise
     - 26.800
     - 27.779
     - -0.979
     - -3.52
     - 0.490
   * - s3
     - fall
     - 36.900
     - 35.656
     - +1.244
     - +3.49
     - 0.622
   * - s3
     - rise
     - 26.800
     - 27.798
     - -0.998
     - -3.59
     - 0.499
   * - s4
     - fall
     - 36.900
     - 35.659
     - +1.241
     - +3.48
     - 0.620
   * - s4
     - rise
     - 26.800
     - 27.799
     - -0.999
     - -3.59
     - 0.499
   * - s5
     - fall
     - 36.900
     - 35.659
     - +1.241
     - +3.48
     - 0.620
   * - s5
     - rise
     - 26.800
     - 27.798
     - -0.998
     - -3.59
     - 0.499
   * - s6
     - fall
     - 36.900
     - 35.659
     - +1.241
     - +3.48
     - 0.620
   * - s6
     - rise
     - 26.800
     - 27.798
     - -0.998
     - -3.59
     - 0.499
   * - s7
     - fall
     - 36.900
     - 35.659
     - +1.241
     - +3.48
     - 0.620
   * - s7
     - rise
     - 26.800
     - 27.798
     - -0.998
     - -3.59
     - 0.499
   * - s8
     - fall
     - 36.900
     - 35.659
     - +1.241
     - +3.48
     - 0.620
   * - s8
     - rise
     - 26.800
     - 27.798
     - -0.998
     - -3.59
     - 0.499
   * - s9
     - fall
     - 36.900
     - 35.659
     - +1.241
     - +3.48
     - 0.620
   * - s9
     - rise
     - 26.800
     - 27.798
     - -0.998
     - -3.59
     - 0.499
   * - s10
     - fall
     - 36.900
     - 35.666
     - +1.234
     - +3.46
     - 0.617
   * - s10
     - rise
     - 26.800
     - 27.798
     - -0.998
     - -3.59
     - 0.499
   * - s11
     - fall
     - 36.900
     - 35.300
     - +1.600
     - +4.53
     - 0.800
   * - s11
     - rise
     - 26.800
     - 27.617
     - -0.817
     - -2.96
     - 0.408

nand2_1 at ss_125C_1v80
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 45.900
     - 47.362
     - -1.462
     - -3.09
     - 0.618
   * - s1
     - rise
     - 41.900
     - 41.118
     - +0.782
     - +1.90
     - 0.380
   * - s2
     - fall
     - 45.900
     - 47.395
     - -1.495
     - -3.15
     - 0.631
   * - s2
     - rise
     - 41.900
     - 41.263
     - +0.637
     - +1.54
     - 0.309
   * - s3
     - fall
     - 45.900
     - 47.421
     - -1.521
     - -3.21
     - 0.641
   * - s3
     - rise
     - 41.900
     - 41.296
     - +0.604
     - +1.46
     - 0.293
   * - s4
     - fall
     - 45.900
     - 47.424
     - -1.524
     - -3.21
     - 0.643
   * - s4
     - rise
     - 41.900
     - 41.296
     - +0.604
     - +1.46
     - 0.292
   * - s5
     - fall
     - 45.900
     - 47.424
     - -1.524
     - -3.21
     - 0.643
   * - s5
     - rise
     - 41.900
     - 41.296
     - +0.604
     - +1.46
     - 0.292
   * - s6
     - fall
     - 45.900
     - 47.424
     - -1.524
     - -3.21
     - 0.643
   * - s6
     - rise
     - 41.900
     - 41.296
     - +0.604
     - +1.46
     - 0.292
   * - s7
     - fall
     - 45.900
     - 47.424
     - -1.524
     - -3.21
     - 0.643
   * - s7
     - rise
     - 41.900
     - 41.296
     - +0.604
     - +1.46
     - 0.292
   * - s8
     - fall
     - 45.900
     - 47.424
     - -1.524
     - -3.21
     - 0.643
   * - s8
     - rise
     - 41.900
     - 41.296
     - +0.604
     - +1.46
     - 0.292
   * - s9
     - fall
     - 45.900
     - 47.425
     - -1.525
     - -3.21
     - 0.643
   * - s9
     - rise
     - 41.900
     - 41.296
     - +0.604
     - +1.46
     - 0.292
   * - s10
     - fall
     - 45.900
     - 47.433
     - -1.533
     - -3.23
     - 0.646
   * - s10
     - rise
     - 41.900
     - 41.300
     - +0.600
     - +1.45
     - 0.291
   * - s11
     - fall
     - 45.900
     - 47.073
     - -1.173
     - -2.49
     - 0.498
   * - s11
     - rise
     - 41.900
     - 41.065
     - +0.835
     - +2.03
     - 0.407

nor2_2 at ss_125C_1v80
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 85.700
     - 83.267
     - +2.433
     - +2.92
     - 0.584
   * - s1
     - rise
     - 47.800
     - 49.476
     - -1.676
     - -3.39
     - 0.677
   * - s2
     - fall
     - 85.700
     - 83.972
     - +1.728
     - +2.06
     - 0.412
   * - s2
     - rise
     - 47.800
     - 49.396
     - -1.596
     - -3.23
     - 0.646
   * - s3
     - fall
     - 85.700
     - 83.976
     - +1.724
     - +2.05
     - 0.411
   * - s3
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s4
     - fall
     - 85.700
     - 83.977
     - +1.723
     - +2.05
     - 0.410
   * - s4
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s5
     - fall
     - 85.700
     - 83.977
     - +1.723
     - +2.05
     - 0.410
   * - s5
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s6
     - fall
     - 85.700
     - 83.977
     - +1.723
     - +2.05
     - 0.410
   * - s6
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s7
     - fall
     - 85.700
     - 83.977
     - +1.723
     - +2.05
     - 0.410
   * - s7
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s8
     - fall
     - 85.700
     - 83.977
     - +1.723
     - +2.05
     - 0.410
   * - s8
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s9
     - fall
     - 85.700
     - 83.977
     - +1.723
     - +2.05
     - 0.410
   * - s9
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s10
     - fall
     - 85.700
     - 83.978
     - +1.722
     - +2.05
     - 0.410
   * - s10
     - rise
     - 47.800
     - 49.403
     - -1.603
     - -3.24
     - 0.649
   * - s11
     - fall
     - 85.700
     - 83.808
     - +1.892
     - +2.26
     - 0.451
   * - s11
     - rise
     - 47.800
     - 49.336
     - -1.536
     - -3.11
     - 0.623

clkinv_4 at ss_125C_1v80
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 34.300
     - 35.255
     - -0.955
     - -2.71
     - 0.478
   * - s1
     - rise
     - 39.900
     - 38.388
     - +1.512
     - +3.94
     - 0.756
   * - s2
     - fall
     - 34.300
     - 35.308
     - -1.008
     - -2.86
     - 0.504
   * - s2
     - rise
     - 39.900
     - 38.386
     - +1.514
     - +3.94
     - 0.757
   * - s3
     - fall
     - 34.300
     - 35.356
     - -1.056
     - -2.99
     - 0.528
   * - s3
     - rise
     - 39.900
     - 38.389
     - +1.511
     - +3.94
     - 0.756
   * - s4
     - fall
     - 34.300
     - 35.356
     - -1.056
     - -2.99
     - 0.528
   * - s4
     - rise
     - 39.900
     - 38.389
     - +1.511
     - +3.93
     - 0.755
   * - s5
     - fall
     - 34.300
     - 35.356
     - -1.056
     - -2.99
     - 0.528
   * - s5
     - rise
     - 39.900
     - 38.389
     - +1.511
     - +3.93
     - 0.755
   * - s6
     - fall
     - 34.300
     - 35.356
     - -1.056
     - -2.99
     - 0.528
   * - s6
     - rise
     - 39.900
     - 38.389
     - +1.511
     - +3.93
     - 0.755
   * - s7
     - fall
     - 34.300
     - 35.356
     - -1.056
     - -2.99
     - 0.528
   * - s7
     - rise
     - 39.900
     - 38.389
     - +1.511
     - +3.93
     - 0.755
   * - s8
     - fall
     - 34.300
     - 35.356
     - -1.056
     - -2.99
     - 0.528
   * - s8
     - rise
     - 39.900
     - 38.389
     - +1.511
     - +3.93
     - 0.755
   * - s9
     - fall
     - 34.300
     - 35.356
     - -1.056
     - -2.99
     - 0.528
   * - s9
     - rise
     - 39.900
     - 38.390
     - +1.510
     - +3.93
     - 0.755
   * - s10
     - fall
     - 34.300
     - 35.359
     - -1.059
     - -3.00
     - 0.530
   * - s10
     - rise
     - 39.900
     - 38.391
     - +1.509
     - +3.93
     - 0.755
   * - s11
     - fall
     - 34.300
     - 34.897
     - -0.597
     - -1.71
     - 0.298
   * - s11
     - rise
     - 39.900
     - 38.143
     - +1.757
     - +4.61
     - 0.878

xor2_1 at ss_125C_1v80
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - stage
     - input
     - report_dcalc (ps)
     - ngspice (ps)
     - error (ps)
     - error (%)
     - share of bound
   * - s1
     - fall
     - 158.400
     - 159.706
     - -1.306
     - -0.82
     - 0.164
   * - s1
     - rise
     - 98.300
     - 95.568
     - +2.732
     - +2.86
     - 0.572
   * - s2
     - fall
     - 158.400
     - 159.577
     - -1.177
     - -0.74
     - 0.148
   * - s2
     - rise
     - 98.300
     - 95.371
     - +2.929
     - +3.07
     - 0.614
   * - s3
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s3
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s4
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s4
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s5
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s5
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s6
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s6
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s7
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s7
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s8
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s8
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s9
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s9
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s10
     - fall
     - 158.400
     - 159.565
     - -1.165
     - -0.73
     - 0.146
   * - s10
     - rise
     - 98.300
     - 95.369
     - +2.931
     - +3.07
     - 0.615
   * - s11
     - fall
     - 158.400
     - 159.442
     - -1.042
     - -0.65
     - 0.131
   * - s11
     - rise
     - 98.300
     - 95.338
     - +2.962
     - +3.11
     - 0.621
