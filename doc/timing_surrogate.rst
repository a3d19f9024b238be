Timing surrogate
================

The timing surrogate predicts the delay and output transition of each ring stage's arc at any temperature from -40 C to 125 C, input slew from 5 ps to 1.5 ns and load from 0.5 fF to 1.1 times the cell's largest max_capacitance over that range. It also predicts the internal energy of both output edges. There is one surrogate for each cell at each process corner and supply. ``umfit fit --timing --corner tt,ff,ss,sf,fs`` trains the surrogates and writes ``build/surrogate/timing/``, and ``umfit liberty --corner P --temp T --vdd 1.8`` writes its tables from them at any whole-degree temperature in that range. Training and writing share one pool of ngspice sessions (doc/characterisation.rst, Simulation).

Model
-----

Each of the four quantities has a Gaussian process of its own (scikit-learn GaussianProcessRegressor) over temperature, ln slew and ln load, each scaled onto 0 to 1 across the box. The kernel is a constant times an anisotropic Matern kernel (nu = 2.5) plus a white-noise term. The outputs are normalised. The first search of a quantity's hyperparameters starts from the kernel's defaults with one restart from random_state 0, and every later one starts from the hyperparameters of the round before, without a restart. On 184 to 264 points of clkinv_4 at tt, the later searches reached the same log marginal likelihood as a search from the defaults with a restart, in a third of its time.

.. list-table::
   :header-rows: 1

   * - quantity
     - fitted as
   * - cell_rise, cell_fall
     - ln(delay + ramp/2)
   * - rise_transition, fall_transition
     - ln transition

ramp is the full span of the input edge (the slew divided by 0.6 for 20% to 80% thresholds), so delay + ramp/2 is the time from the start of the input ramp to the output's 50% crossing. That time is positive wherever the cell works, while the delay itself is negative for a slow input on a small load. inv_1 falling at 1.5 ns and 0.5 fF at tt 27 C is about -63 ps (design review, finding 1), and ``tests/test_timing_surrogate.py`` simulates that point and takes it through the transform and back. A training point whose shifted delay is not positive fails the training, since no logarithm exists for it.

The tolerance of every quantity is 5% or 2 ps of the delay or transition itself, whichever is larger. A change d in a fitted value moves its quantity by about d times the quantity's shifted value, so the tolerance of a fitted value is the bound divided by exp of that value.

Internal energy
---------------

Each edge's internal energy (doc/characterisation.rst, Internal power) is fitted once training has stopped, on every training point, as a linear trend in slew, load and temperature plus a Gaussian process of what the trend leaves, with the same kernel over slew, load and temperature each scaled onto 0 to 1. Short-circuit charge grows about linearly with the input ramp and the charge of internal nodes with the load, and over ln slew and ln load that is an exponential, which a process alone missed by 1.3 times the bound in the last slew interval of an analytic cell (design review, finding 39). The energies take no part in the picks or the stop.

The energy is judged on the last round before it joined. A fit on the points before that round predicts its 16 points, and each must be within 5% of the simulated energy or 0.05 fJ, whichever is larger. A cell and process whose last round misses stands in ``signoff/pending`` as ``project:energy:CELL/PROCESS`` with its measured error, and its library is still written, since the energy is a figure of the project's own. signoff compares each pin's rising plus falling energy within a factor of 1.35.

Training
--------

The full grid holds 14 temperatures (-40, -25, -10, 5, 20, 25, 27, 35, 50, 65, 80, 95, 110 and 125 C), 10 geometric slews from 5 ps to 1.5 ns and 10 geometric loads from 0.5 fF to the top of the box, 1400 points. The top of the box is 1.1 times the larger max_capacitance that a direct search finds at -40 C and at 125 C. Both ends are needed, because the largest lies at 125 C for inv_1, nand2_1, nor2_2 and xor2_1 but at -40 C for clkinv_4.

Training starts from the eight corners of the box and its centre (42.5 C, 86.6 ps and the geometric middle of the load range). Each round then adds 16 points, a size fixed in the code. The points are picked one at a time from the grid points not yet trained on, each where the predicted standard deviation over the tolerance is largest over the four quantities. After each pick the posterior covariance of every quantity is conditioned on that point as if it were known, which needs no simulated value. The picks of a round therefore spread out, and they depend on the training points alone, never on the number of workers.

Before a round joins the training set, its 16 simulated points are compared with the surrogate's prediction. Training of a cell stops when the worst of them is within a third of its tolerance, or when 280 points (one fifth of the grid, rounded down) have been spent. A round runs only while it fits in that budget, so training stops at 265 points at most. Every cell of every process trains in a thread of its own on the one pool, its requests going to the session that holds its circuit. A cell's kernel searches and picks run as one task on a pool of Python processes while other cells simulate, so neither the ngspice workers nor the fitting processes wait for a whole round of every cell, and a cell's picks depend on its own points alone, whatever the order in which cells finish.

A cell whose training ends at the budget with its last round past the bound is left out of the written library at that process corner and stands in ``signoff/pending`` as ``umfit:liberty:CELL/CORNER/present`` with that error. ``umfit run`` fails when such a cell is not listed there, or when a listed cell was written.

Each cell is stored as ``build/surrogate/timing/PROCESS_SUPPLY_CELL.json``, for example ``tt_1v80_inv_1.json``. The file holds the box, the training points and their measured values, the rounds, the fitted hyperparameters and the cache key of every training request. Loading restores the processes from the stored hyperparameters without a search. A missing or unreadable file fails. ``umfit liberty`` and ``umfit run`` render every training request again and compare its key, and a surrogate whose decks have changed is trained afresh before any table is written (design review, finding 20). The planted kelvin fault changes every arc deck's temperature, so its rebuild in signoff's copy trains the tt surrogates afresh at the wrong temperatures, and signoff's arcs check must catch the tables.

Liberty from the surrogate
--------------------------

At the requested temperature, max_capacitance is the load at which the slower predicted output transition reaches default_max_transition (1.5 ns) with an input slew of 1.5 ns, found by Brent's method in ln load. One direct run at that load and slew then gives the transition, and the surrogate's slope there turns the difference into a capacitance error, which must be within 2%. ``umfit check`` and ``umfit run`` also compare each cell's max_capacitance at tt_025C_1v80 with the direct search of doc/characterisation.rst (48 loads), within 2%, and ``tests/test_timing_surrogate.py`` makes the same comparison for a surrogate of inv_1 trained on eight loads under the slowest input at tt 27 C.

The slew and load indexes start from 8 geometric points each and are refined as in doc/characterisation.rst, with every interval middle evaluated on the surrogate, so refinement costs no run, and with at most 16 points an axis. The pin capacitance of every input is measured directly at the requested temperature, at 100 ps and 1 ns with a 2 fF load, the median of the two for each edge.

``umfit liberty --direct`` keeps the direct grid of the first slice, where every grid point and interval middle is simulated at the requested corner, at most 14 points an axis.

Results
-------

The CI run of 2026-12-20 on a clean clone held to 2 cores (commit 91af55b) trained the tt surrogates as below, in 293 s of wall time and 245 ngspice CPU seconds for the five cells together, and wrote tt_025C_1v80 and tt_047C_1v80. signoff's arcs check passed all 96 items of the five cells at both corners, the worst at 0.64 of the 5% or 2 ps bound (nor2_2's rise delay between grid points at 25 C). 47 C is not on the training grid, and its worst item was 0.44 of the bound, nor2_2's rise delay between grid points again. A run of ``umfit run`` with 6 workers the same day gave the same points and the same library, byte for byte.

.. list-table::
   :header-rows: 1

   * - cell
     - training points
     - rounds
     - last round, share of bound
     - max_capacitance at 25 C (fF)
     - against the direct search
   * - inv_1
     - 201
     - 12
     - 0.32
     - 140.33
     - -0.58%
   * - nand2_1
     - 233
     - 14
     - 0.32
     - 140.32
     - -0.42%
   * - nor2_2
     - 217
     - 13
     - 0.32
     - 140.82
     - -0.03%
   * - clkinv_4
     - 265
     - 16
     - 0.27
     - 847.43
     - +0.09%
   * - xor2_1
     - 137
     - 8
     - 0.33
     - 69.68
     - -0.02%

Index refinement on the surrogate met its bound for nand2_1, nor2_2 and xor2_1 at both corners. inv_1 and clkinv_4 stopped at 16 points an axis with the worst middle at 1.19 and 1.34 times the 1.5% or 0.7 ps bound at 25 C (1.21 and 1.41 at 47 C), and stand in ``signoff/pending``. The worst middle of inv_1 lies at 41.6 ps and 7.3 fF, where 0.7 ps is about the surrogate's own stopping error (a third of 2 ps), so more index points there would follow the surrogate's error rather than the cell. clkinv_4 misses at 977 ps and 149 fF, in the curvature of the largest slews. Both pass signoff's 5% or 2 ps check between grid points.

The surrogate's cost against the direct grid is given in doc/results.rst.
