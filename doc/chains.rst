Stage chains
============

Each ring cell is timed in a Verilog chain of 15 cells of its kind: two lead cells, 11 judged stages (s1 to s11) and two load cells. Side inputs are tied as in the cell table, with B high for nand2_1 and xor2_1 and B low for nor2_2. Every judged stage is thus driven by a stage that is itself driven by one, and loads a stage that itself drives one, as in the ring. With one lead and one load cell, s1 was driven by a cell fed from OpenSTA's synthetic edge and s11 loaded a cell whose output was open, and those two stages read 0.1 to 0.5 of the bound worse than the others (design review, finding 59).

Every library that umfit writes is a candidate until its chains pass. ``umfit liberty``, ``umfit run`` and ``umfit run --all-corners`` write each corner's library with every cell that could be characterised to build/lib/candidates/, time the chains of its cells there, and write the published library to build/lib/ without the cells whose stage, chain or frequency misses. Each cell left out is printed with its measured error, and ``umfit run`` fails unless it stands in signoff/pending as ``umfit:liberty:CELL/CORNER/present``. A cell is left out only at the corners where it misses. A library whose chains all pass is the candidate itself, so signoff's rebuilt check compares it equal.

Method
------

OpenSTA reads the library and the chain (``umfit/sta/chain.tcl``). The rising and falling input transitions of the first lead are set to the slews that it gives the second under that load, and this is repeated until neither changes by 0.1 ps, for at most 5 rounds. ``report_dcalc -digits 4`` then gives the delay, slew, input transition and load of every judged stage for a rising and a falling input, and its output is parsed strictly. ``write_path_spice`` writes one deck for a rising and one for a falling chain input from a copy of the cells with M device lines, since OpenSTA stops with error 1605 on the kit's X lines. Each deck is rewritten to load the process's section of the combined models and the kit's netlist, with the 1e-4 ohm net links raised to 0.01 ohm, because the operating point fails with 1e-4 ohm. The first lead is driven by the cell's own driver waveform at its settled transition. The rewritten circuit holds neither the source's points nor the temperature, which each request sets, so the two decks of a cell and every corner of one process share one circuit and its model load. A stage's delay runs from its input's to its output's crossing of the library's delay threshold (50%).

The closed ring is made of the same 11 stages on the kit's netlist. It starts from alternating initial levels, runs for 10 predicted periods with the time step capped at the predicted period over 200, and its period is the mean of the last three, which must swing from rail to rail. The predicted frequency is f = 1 / (2 D), D being the sum over the 11 stages of the mean of the rising-input and falling-input delays. ``write_sdf -digits 4`` writes each chain's SDF, which a fresh OpenSTA run reads back with no warning or error, and every IOPATH must equal report_dcalc's delay at 4 digits.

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

Errors are signed, positive where OpenSTA gives the longer delay or the higher frequency, and percentages are of the ngspice figure. A share is the magnitude of an error over its bound.

A missed stage in parts
-----------------------

Every stage that misses its bound is taken apart with the characterisation's own arc deck at the corner, timed by the drive of the cell's timing surrogate, and written beside its stage table as ``decomposition.csv``:

.. list-table::
   :header-rows: 1

   * - part
     - difference
   * - table
     - report_dcalc against the arc deck at the input transition and load that OpenSTA computed, which is the error of the surrogate and of the interpolation
   * - input slew
     - the arc deck at OpenSTA's input transition against the same deck at the slew that the stage's input has in the path deck
   * - input shape
     - that deck against one driven by the stage's own recorded input edges, rising and falling, at the same load
   * - receiver
     - that deck against the stage in the path deck, which drives the next stage instead of a capacitor

The four parts add up to report_dcalc less ngspice. ``tests/test_chain.py`` sets the decomposition of an inv_1 stage to a committed training point at tt, where each part must come out within 200 ppm of nothing for either input edge.

The characterisation and the corners that chose it
--------------------------------------------------

The libraries written from the committed surrogates of commit fbbae31, which drove every arc with one mean driver waveform and took ``rise_capacitance`` and ``fall_capacitance`` as the charge to the far slew threshold, were timed at all 16 corners of ``umfit run --all-corners`` in chains with two lead and two load cells (8 workers, 2026-12-21, before this work was committed). Stages missed at six corners, and every miss lay mostly in the input's shape:

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - stage and input
     - share
     - report_dcalc (ps)
     - ngspice (ps)
     - table (ps)
     - input slew (ps)
     - input shape (ps)
     - receiver (ps)
   * - ff_n40C_1v80
     - xor2_1
     - s2 rise
     - 1.06
     - 59.40
     - 56.42
     - -0.16
     - +0.16
     - +1.98
     - +1.01
   * - ss_n40C_1v80
     - inv_1
     - s1 fall
     - 1.16
     - 41.60
     - 39.27
     - +0.43
     - -0.51
     - +2.26
     - +0.15
   * - ss_n40C_1v80
     - xor2_1
     - s2 rise
     - 1.08
     - 86.20
     - 81.80
     - -0.20
     - +0.50
     - +3.22
     - +0.89
   * - ss_027C_1v80
     - xor2_1
     - s2 rise
     - 1.06
     - 91.20
     - 86.59
     - +0.61
     - +0.28
     - +2.52
     - +1.20
   * - sf_n40C_1v80
     - inv_1
     - s1 fall
     - 1.39
     - 41.90
     - 39.12
     - +0.34
     - -0.47
     - +2.52
     - +0.39
   * - sf_n40C_1v80
     - nor2_2
     - s1 fall
     - 1.00
     - 101.10
     - 96.29
     - +0.39
     - -0.16
     - +4.95
     - -0.36
   * - sf_n40C_1v80
     - xor2_1
     - s2 rise
     - 1.12
     - 62.50
     - 59.18
     - -0.74
     - +0.12
     - +2.81
     - +1.14
   * - sf_027C_1v80
     - xor2_1
     - s1 rise
     - 1.14
     - 64.70
     - 61.22
     - -0.43
     - +0.07
     - +2.39
     - +1.46
   * - fs_125C_1v80
     - nor2_2
     - s2 rise
     - 1.21
     - 45.30
     - 48.21
     - -0.20
     - -0.50
     - -2.50
     - +0.29

The recorded edges of s6 at all 16 corners showed why. A stage's output edge differs far more from cell to cell and from rising to falling than from corner to corner. nor2_2's falling output leaves its rail slowly, with 2% of the swing 1.1 to 1.2 of its 20% to 80% time before its 50% point against 0.77 for the mean shape, and xor2_1's and inv_1's outputs reach their far rail sooner than the mean shape at the cold corners. Driving the arc decks with each cell's own edges was measured against the one mean shape and against a mean shape taken at each corner, as the share of the stage bound that the input's shape left in s6 of every cell and edge at the 16 corners:

.. list-table::
   :header-rows: 1

   * - input edges of the arc decks
     - worst input shape part (share of the bound)
   * - one mean shape of every cell and edge (before)
     - 1.26 (inv_1, falling input, sf_n40C_1v80)
   * - one mean shape a corner
     - 1.05 (nor2_2, rising input, fs_125C_1v80)
   * - each cell's own rising and falling edges, the mean of three corners (kept)
     - 0.59 (nor2_2, rising input, ss_n40C_1v80)

The arc decks now drive each cell's input with the rising and falling edges that a stage of its own kind gives the next in a closed ring of 11 stages (lib/timing/waveforms.json, written by ``umfit fit --waveforms``). They are the mean of the rings at tt_025C_1v80, sf_n40C_1v80 and fs_125C_1v80, the corners that chose them (doc/characterisation.rst, Arc decks). Each library names them for every input pin as ``driver_waveform_rise`` and ``driver_waveform_fall``, and signoff, given no ``[models] waveform``, drives each pin with them. With the 25 surrogates trained again on these decks, the chains of the 16 corners (8 workers, 2026-12-21, before this work was committed) missed at one, clkinv_4 at ss_027C_1v80 by 1.02, whose stages were 2.05 ps slow: +0.11 ps of table, +0.10 ps of input slew, +0.38 ps of input shape and +1.46 ps of receiver. ``fall_capacitance``, the charge to the far slew threshold, overstated the load of the next clkinv_4, whose own output couples charge back through its gate late in its input's edge.

OpenSTA takes one capacitance for a load's delay and for its slew, while a driver's delay sees the charge up to the delay threshold and its output slew the charge up to the far slew threshold. The level at which the charge is taken was chosen on the same three corners, with the tables unchanged and only the pin capacitances measured again. A first search of three levels, on surrogates trained on ring edges run at 2000 steps a period (whose worst stages at the 16 corners lay within 0.05 of the bound of those of the committed surrogates at 65%), gave the worst stage of the three corners as 1.08 at the delay threshold (50%), 0.83 half way (65%) and 0.89 at the far slew threshold (80%), and took 65%. The libraries of every corner at 65% kept every stage within 0.73 of its bound at the other 13, but left clkinv_4's ``fall_capacitance`` at ss_n40C_1v80 1.352 times below its charge over the swing and at ss_n33C_1v80 1.350 times, past the factor of 1.35 within which signoff's arcs check compares a pin's capacitance, and ``signoff run signoff/umfit-all-corners.toml`` failed that item. The level was then searched again on the three corners in steps of 5%:

.. list-table::
   :header-rows: 1

   * - charge up to
     - tt_025C_1v80
     - sf_n40C_1v80
     - fs_125C_1v80
     - a pin's rise or fall capacitance against its charge over the swing, the larger ratio, at most
   * - 60% of the swing
     - 0.46
     - 0.58
     - 0.92
     - 1.374
   * - 65%
     - 0.46
     - 0.62
     - 0.83
     - 1.346
   * - 70%
     - 0.52
     - 0.62
     - 0.75
     - 1.318
   * - 75% (kept)
     - 0.58
     - 0.65
     - 0.71
     - 1.297
   * - 80%, the far slew threshold (before)
     - 0.62
     - 0.89
     - 0.67
     - 1.305

75% has the least worst stage at the three corners, and is kept: ``rise_capacitance`` and ``fall_capacitance`` are now the charge drawn until the input has moved 75% of its swing (``measure.LOAD_SHARE``). ss_n40C_1v80 and ss_n33C_1v80 took part in the choice by the capacitance factor that they showed, and by nothing else. The run that wrote the libraries of every corner with both changes, and judged them at the other 13 corners, is given under All corners below.

CI corners
----------

CI times the chains of all seven corners of its sample, two of them (tt_047C_1v80 and ss_n33C_1v80) at temperatures where no surrogate was trained, and one of them, tt_025C_1v80, among the three that chose the characterisation. In the CI run of commit 5b9421c every stage was within 0.83 of its bound (clkinv_4, rising input, ss_n33C_1v80), every chain within -2.13% to +2.14% and every predicted frequency within -1.75% to +0.37% of its closed ring, and every SDF read back clean.

.. include:: chains_tables.rst

All corners
-----------

With the cells' own edges and the charge to 75% of the swing, ``umfit run --all-corners`` wrote every cell at all 16 corners. At the 13 corners that took no part in choosing the characterisation, the worst stage was 0.87 of its bound (clkinv_4, rising input, ss_027C_1v80), and at the three that chose it 0.71 (nor2_2, fs_125C_1v80). Every chain was within -2.32% to +3.20% and every predicted frequency within -2.92% to +0.60% of its closed ring.

.. include:: chains_all_corners.rst
