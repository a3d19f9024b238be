Timing surrogate
================

The timing surrogate predicts the delay and output transition of each ring stage's arc at any temperature from -40 C to 125 C, input slew from 5 ps to 1.5 ns and load from 0.5 fF to 1.1 times the cell's largest max_capacitance over that range. It also predicts the internal energy of both output edges. There is one surrogate for each cell at each process corner and supply. The surrogates of the five processes at 1.8 V are models of the project, committed under ``lib/timing/`` with their generator, ``umfit fit --timing --refit --corner tt,ff,ss,sf,fs``, and ``umfit liberty --corner P --temp T --vdd 1.8`` writes its tables from them at any whole-degree temperature in that range. Training and writing share one pool of ngspice sessions (doc/characterisation.rst, Simulation).

Model
-----

Each of the four quantities has a Gaussian process of its own (scikit-learn GaussianProcessRegressor) over temperature, ln slew and ln load, each scaled onto 0 to 1 across the box. The kernel is a constant times an anisotropic Matern kernel (nu = 2.5) plus a white-noise term. The outputs are normalised. The first search of a quantity's hyperparameters starts from the kernel's defaults with one restart from random_state 0, and every later one starts from the hyperparameters of the round before, without a restart. On 184 to 264 points of clkinv_4 at tt, the later searches reached the same log marginal likelihood as a search from the defaults with a restart, in a third of its time.

.. list-table::
   :header-rows: 1

   * - quantity
     - fitted as
   * - cell_rise, cell_fall
     - ln(delay + offset)
   * - rise_transition, fall_transition
     - ln transition

offset is half the span of a straight ramp of the input slew, the slew over the header's 20% to 80% span (0.833 slews for the kit's thresholds), which stands for the time from the start of the input edge to its 50% crossing whatever the cell's own edges (doc/characterisation.rst, Arc decks). delay + offset is positive wherever the cell works, since a cell's output crosses 50% at most a small part of a slew before its input does, while the delay itself is negative for a slow input on a small load. inv_1 falling at 1.5 ns and 0.5 fF at tt 27 C is about -47 ps with inv_1's own rising edge (-63 ps with the straight ramp of design review, finding 1), and ``tests/test_timing_surrogate.py`` simulates that point and takes it through the transform and back. A training point whose shifted delay is not positive fails the training, since no logarithm exists for it.

The tolerance of every quantity is 5% or 2 ps of the delay or transition itself, whichever is larger. A change d in a fitted value moves its quantity by about d times the quantity's shifted value, so the tolerance of a fitted value is the bound divided by exp of that value.

Internal energy
---------------

Each edge's internal energy (doc/characterisation.rst, Internal power) is fitted once training has stopped, on every training point, as a linear trend in slew, load and temperature plus a Gaussian process of what the trend leaves, with the same kernel over slew, load and temperature each scaled onto 0 to 1. Short-circuit charge grows about linearly with the input ramp and the charge of internal nodes with the load, and over ln slew and ln load that is an exponential, which a process alone missed by 1.3 times the bound in the last slew interval of an analytic cell (design review, finding 39). The energies take no part in the picks or the stop.

The energy is judged twice, each time against the same bound: 5% of the simulated energy or 0.05 fJ, whichever is larger.

1. On the last round before it joined. A fit on the points before that round predicts its 16 points.
2. Where the last round passes, on the written tables between their index points. At each of eight temperatures, the tables are computed on the surrogate as a library at that temperature writes them, index included: every temperature at which CI writes a library (-40, -33, 25, 27, 47 and 125 C), and four between training temperatures, -33 C in the first interval, 47 and 88 C in two middle ones and 117 C in the last. The tables are read by bilinear interpolation, as OpenSTA reads them, at the geometric middle of the last slew interval, at every load of the index and every load middle, and at the middle of the last load interval, at every slew of the index and every slew middle: 43 to 61 points a temperature. Each point is run directly with the training's own arc deck, and each edge's table energy must be within the bound of the direct one. A judgement that cannot run leaves the cell out of the library, and stops ``umfit run``.

The second judgement is made by each command that writes a library, for every temperature at once, so every library of a process carries the same arcs. Before it writes any library, ``umfit run`` makes it for every committed surrogate whose last round passed. Its runs are cached like the training's. A cell and process whose energy misses either judgement stands in ``signoff/pending`` as ``project:energy:CELL/PROCESS`` with its measured error, and its arc carries no ``internal_power`` group in any library of that process, while its timing tables are written. Temperatures other than the eight are not judged. signoff compares each pin's rising plus falling energy within a factor of 1.35 where a library carries one, and passes a library with an arc's ``internal_power`` removed, so ``umfit run`` reads each library that it writes back and judges every arc against these rows: an arc without ``internal_power`` must stand in the list, and one with it must not (design review, finding 52).

The energy model was not changed for this, since no other form met the bound on all 25 surrogates. Refitting each committed file's points before its last round in six forms and predicting that round (a script run once on 2026-12-21 at commit 4320bab, not kept in the project) gave, as the worst share of the bound and the number of cells and processes past it: the form above 3.66 and 11; the process alone, without a trend, 3.96 and 11; squares and cross terms of slew, load and temperature added to the trend 3.65 and 13; a Matern kernel of order 1.5 6.93 and 10; the two output transitions added as inputs of the process, at their simulated values, which favour it, 3.66 and 11; the process over slew and load themselves 16.69 and 18; and a white-noise level allowed up to 0.1 gave the same as the form above. Letting the energies take part in the picks, which would change every committed file's points, was not tried.

Training
--------

The full grid holds 14 temperatures (-40, -25, -10, 5, 20, 25, 27, 35, 50, 65, 80, 95, 110 and 125 C), 10 geometric slews from 5 ps to 1.5 ns and 10 geometric loads from 0.5 fF to the top of the box, 1400 points. The top of the box is 1.1 times the largest max_capacitance that a direct search finds at -40 C, 27 C and 125 C. Both ends are needed, because the largest of the ends lies at 125 C for some cells and processes and at -40 C for others. 27 C is needed because a cell's drive can peak inside the range: clkinv_4 at tt reaches 709 fF at 27 C against 648 fF at -40 C and 649 fF at 125 C, and with the ends alone the box stopped at 714 fF, below the 47 C corner's max_capacitance, which left the cell out of tt_047C_1v80 in a run on 2026-12-21.

Training starts from the eight corners of the box and its centre (42.5 C, 86.6 ps and the geometric middle of the load range). Each round then adds 16 points, a size fixed in the code. The points are picked one at a time from the grid points not yet trained on, each where the predicted standard deviation over the tolerance is largest over the four quantities. After each pick the posterior covariance of every quantity is conditioned on that point as if it were known, which needs no simulated value. The picks of a round therefore spread out, and they depend on the training points alone, never on the number of workers.

Before a round joins the training set, its 16 simulated points are compared with the surrogate's prediction. Training of a cell stops when the worst of them is within a third of its tolerance, or when 280 points (one fifth of the grid, rounded down) have been spent. A round runs only while it fits in that budget, so training stops at 265 points at most. Every cell of every process trains in a thread of its own on the one pool, its requests going to the session that holds its circuit. A cell's kernel searches and picks run as one task on a pool of Python processes while other cells simulate, so neither the ngspice workers nor the fitting processes wait for a whole round of every cell, and a cell's picks depend on its own points alone, whatever the order in which cells finish.

A cell whose training ends at the budget with its last round past the bound is left out of the written library at that process corner and stands in ``signoff/pending`` as ``umfit:liberty:CELL/CORNER/present`` with that error. ``umfit run`` fails when such a cell is not listed there, or when a listed cell was written.

Committed surrogates
--------------------

Training does not give the same points on every CPU. A clean clone on a machine whose OpenBLAS ran the Haswell kernel trained ff inv_1 to 233 points where the machines of this project's own runs stopped at 217, and the energy row that followed from it failed CI. Replaying the training decisions on two BLAS kernels put the hyperparameters up to 9e-4 apart in every round, and rounding them to 0.01 in log still left 4 of 5 cells on different sides of a rounding step (design review, finding 47). The machine's own BLAS setting is not changed. The trained surrogates are therefore committed, and every library, pending row and check of ``umfit run`` follows from the committed files.

Each surrogate is a file ``lib/timing/PROCESS_SUPPLY_CELL.json``, for example ``tt_1v80_inv_1.json``, which names its generator and says that it is generated. It holds the box, the rounds, the energy check, the fitted hyperparameters, a content digest, and a row for each training point with its temperature, slew, load and the six measured values. Values are written with 7 significant digits, within 0.5 ppm of the run. Loading restores the processes from the stored hyperparameters and values without a search, and a file whose form, columns, point count, digest or hyperparameters are not as expected, or whose row is not nine finite numbers, fails. The 25 files of the five processes take 677 kB.

The digest is a SHA-256 of what the training values depend on: every training deck, circuit and request, with the PDK root written as ``$PDK_ROOT``, the contents of each model file that the decks read and of the cell netlist, ngspice's version line, the thresholds and sense of the measurement, and ``umfit/spice.py`` and ``umfit/measure.py``, which render the decks and measure the waveforms. Paths and modification times stay out, because the kit on this machine carries 1970-01-01 as every file's time and a file keyed by them would be stale on any other installation (finding 49). Each model file is hashed once for each path, size and modification time in a command. The same kit under another root, with new modification times, gives the same digest (``tests/test_timing_surrogate.py``, test_the_same_kit_under_another_root_is_not_stale).

A committed file is stale when its digest differs from the one computed now. ``umfit run`` and ``umfit check`` then fail, naming each stale or missing file and the command that regenerates it. ``umfit liberty`` uses a surrogate trained afresh under ``build/surrogate/timing/`` instead, trained there when it is missing or stale too. The planted kelvin fault changes every arc deck's temperature, so its rebuild in signoff's copy trains the tt surrogates afresh at the wrong temperatures, and signoff's arcs check must catch the tables (design review, finding 20).

Replay and fresh training
-------------------------

``umfit run`` and ``umfit check`` replay 8 training points of every committed surrogate in ngspice and compare each value with the stored one, within 200 ppm. The replay keeps its results in a cache of its own (``build/cache/replay``), which no training writes, so a replayed value is never the training's own entry read back. A fresh clone, as in CI, runs every replayed point afresh in ``umfit run``, and a later ``umfit check`` on the same build, such as those of signoff's planted faults, reads those runs from that cache. The points are spread evenly over the training order (indexes 0, 30, 61, 92, 123, 154, 185 and 216 of 217), so every run takes the same ones. Delays are compared as the time from the start of the input ramp, which a delay near zero would otherwise make meaningless, transitions as themselves, and energies against their size or 0.05 fJ, whichever is larger. The replay is the playback in ngspice of a model that neither OpenSTA nor Yosys reads. In the CI run of commit 49f11ee on a clean clone held to 2 cores, the worst of the 200 points lay 0.4 ppm from its stored value, which is the rounding to 7 digits, and the replay took 108 s with its 25 model loads. The fresh training in that run trained 217 points in 13 rounds in 48 s, 0.00 of the bound from the committed file over its grid, and its worst off-grid point was 0.28 of the 5% or 2 ps bound (fall_transition at 47 C, 1093 ps and 121.2 fF).

``umfit run`` also trains tt inv_1 at 1.8 V afresh, on a fresh cache, and judges it on accuracy, never on identity with the committed file. It is compared with direct runs at 27 points off its grid in every axis: -33, 47 and 117 C, by the geometric middles of the first, the fifth and the last slew interval, by the same intervals of its loads. Each delay and transition must be within 5% or 2 ps. A check point that shares a temperature, slew or load with the training grid, or lies outside the box, is refused. The run prints the fresh surrogate's point count and its largest difference from the committed file over the 1400 grid points, which are not judged, since another CPU may train other points.

Liberty from the surrogate
--------------------------

At the requested temperature, max_capacitance is the load at which the slower predicted output transition reaches default_max_transition (1.5 ns) with an input slew of 1.5 ns, found by Brent's method in ln load. One direct run at that load and slew then gives the transition, and the surrogate's slope there turns the difference into a capacitance error, which must be within 2%. ``umfit check`` and ``umfit run`` also compare each cell's max_capacitance at tt_025C_1v80 with the direct search of doc/characterisation.rst (48 loads), within 2%, and ``tests/test_timing_surrogate.py`` makes the same comparison for a surrogate of inv_1 trained on eight loads under the slowest input at tt 27 C.

The slew and load indexes start from 8 geometric points each and are refined as in doc/characterisation.rst, with every interval middle evaluated on the surrogate, so refinement costs no run, and with at most 16 points an axis. The pin capacitance of every input is measured directly at the requested temperature, at 100 ps and 1 ns with a 2 fF load, the median of the two for each edge.

``umfit liberty --direct`` keeps the direct grid of the first slice, where every grid point and interval middle is simulated at the requested corner, at most 14 points an axis.

Results
-------

The committed surrogates were generated by ``umfit fit --waveforms --timing --refit --corner tt,ff,ss,sf,fs`` on 8 workers on 2026-12-21, with the code of commit 11c68a9, which drove the arc decks with each cell's own edges, and trained again at commit a1e1113 on 6 workers with the same points and values, since the level of the pin capacitance is no training value; only their digests changed. They hold 3217 points. The picks and fits do not depend on the number of workers (design review, finding 18).

The training points of each cell and process, with the last round's worst error as a share of the 5% or 2 ps bound in parentheses, as the committed files give them. Every surrogate stopped within a third of the bound, none at the budget (265 points).

.. list-table::
   :header-rows: 1

   * - cell
     - tt
     - ff
     - ss
     - sf
     - fs
   * - inv_1
     - 121 (0.24)
     - 137 (0.22)
     - 121 (0.30)
     - 121 (0.17)
     - 137 (0.28)
   * - nand2_1
     - 121 (0.19)
     - 121 (0.33)
     - 105 (0.26)
     - 121 (0.24)
     - 89 (0.33)
   * - nor2_2
     - 137 (0.18)
     - 169 (0.23)
     - 121 (0.19)
     - 153 (0.18)
     - 169 (0.29)
   * - clkinv_4
     - 137 (0.22)
     - 153 (0.23)
     - 121 (0.24)
     - 153 (0.28)
     - 169 (0.25)
   * - xor2_1
     - 121 (0.13)
     - 105 (0.30)
     - 89 (0.25)
     - 137 (0.09)
     - 89 (0.32)

The internal energy's error on the last round before it joined, as a share of the 5% or 0.05 fJ bound, as the committed files give it. 20 of the 25 miss, against 17 with the mean driver waveform of the previous files, every miss in fall_power, and each stands in ``signoff/pending`` with its arc left out of the ``internal_power`` of that process's libraries.

.. list-table::
   :header-rows: 1

   * - cell
     - tt
     - ff
     - ss
     - sf
     - fs
   * - inv_1
     - 1.63
     - 1.28
     - 2.18
     - 3.74
     - 0.99
   * - nand2_1
     - 2.16
     - 3.00
     - 3.03
     - 5.51
     - 3.09
   * - nor2_2
     - 3.35
     - 2.89
     - 2.11
     - 0.63
     - 1.34
   * - clkinv_4
     - 2.87
     - 1.16
     - 1.21
     - 0.98
     - 2.99
   * - xor2_1
     - 0.14
     - 1.14
     - 1.24
     - 0.24
     - 1.41

The five that pass their last round, judged on their tables between the index points in the run of ``umfit run`` at commit f7c869f on 6 workers (2026-12-22): the worst share of the bound over the eight temperatures, and where it lies. Every one misses, so no arc of the committed surrogates carries ``internal_power`` in any library, and all 25 stand in ``signoff/pending``. Every worst lies in fall_power, in the last slew interval or at its ends; the other temperatures' worst shares are printed by the run. inv_1 at fs met the bound at -40, -33, 25 and 27 C (0.59 to 0.66) and missed from 47 C up.

.. list-table::
   :header-rows: 1

   * - cell and process
     - points
     - worst share
     - where (fall_power)
   * - inv_1, fs
     - 444
     - 2.92
     - 88 C, 1082 ps, 130 fF: table -1.347 fJ, direct -1.175 fJ
   * - clkinv_4, sf
     - 482
     - 3.85
     - 117 C, 1392 ps, 244.2 fF: table -1.559 fJ, direct -1.307 fJ
   * - nor2_2, sf
     - 464
     - 1.68
     - 47 C, 1221 ps, 100.8 fF: table -0.2101 fJ, direct -0.1262 fJ
   * - xor2_1, sf
     - 466
     - 1.73
     - 125 C, 1354 ps, 9.741 fF: table -0.08533 fJ, direct -0.1717 fJ
   * - xor2_1, tt
     - 366
     - 2.28
     - 125 C, 1274 ps, 2.957 fF: table 0.3198 fJ, direct 0.2059 fJ

At fs 88 C, 1274 ps (the middle of the last slew interval, 1082 ps to 1500 ps) and 7.43 fF (the geometric middle of 5.814 fF and 9.493 fF), inv_1's fall_power table reads 1.529 fJ against 1.407 fJ from the supply energy meter of doc/characterisation.rst, 1.74 times the bound, and the training's arc deck agrees with the meter there within 0.005 fJ (``tests/test_power.py``).

Index refinement on the surrogate met its bound for 27 of the 35 cells and corners of the CI sample in the run of ``umfit run`` at commit a1e1113. The others stopped at the index limit with the worst middle between 1.02 and 1.60 times the 1.5% or 0.7 ps bound, clkinv_4 at six corners and inv_1 and nand2_1 at sf_027C_1v80, and stand in ``signoff/pending``. clkinv_4 misses in the curvature of the largest slews. signoff's 5% or 2 ps check between grid points judges every one of them.

The surrogate's cost against the direct grid of tt_025C_1v80 is given in doc/results.rst, from the run of issue 8's code.
