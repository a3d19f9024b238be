Parameter map
=============

The parameter map is the model that the inversion of ring frequencies solves. It gives the frequency of a closed ring of each of the five cells, at four temperatures and three supplies, and VTH and gm_max of the cells' two transistors at each temperature, as functions of eight unknowns: seven process switches of the kit and a wiring capacitance. ``umfit map`` simulates a training table of 96 samples and fits a quadratic regression to each figure. The table and the regressions are a committed model, lib/umfit_map.json, and CI runs part of the table again in ngspice (Replay). The inversion itself, which turns measured frequencies into parameter shifts with bounds, is not built yet and stands in signoff/pending as ``project:inversion``.

Unknowns
--------

The kit's corners differ only in global switch parameters, which each process section of ``libs.tech/combined/sky130.lib.spice`` sets by including its own ``continuous/parameters_fet_PROCESS.spice``. Seven of them reach nfet_01v8 and pfet_01v8_hvt, the transistors of every ring cell:

.. list-table::
   :header-rows: 1

   * - switch
     - moves
   * - ``sw_vth0_sky130_fd_pr__nfet_01v8``
     - threshold of nfet_01v8 (V)
   * - ``sw_vth0_sky130_fd_pr__pfet_01v8_hvt``
     - threshold of pfet_01v8_hvt (V)
   * - ``sw_tox_lv_corner``
     - thin gate oxide thickness (m)
   * - ``sw_polycd``
     - poly dimension bias, the gate length (m)
   * - ``sw_activecd``
     - active dimension bias, the gate width (m)
   * - ``sw_nsd_pw_cj``
     - n+ to p-well junction capacitance (F/m2)
   * - ``sw_psd_nw_cj``
     - p+ to n-well junction capacitance (F/m2)

In the probes that steered this work every other switch left the rings unchanged when moved to its ss value, which was not run again here, and ``sw_u0`` and ``sw_vsat`` are commented out of the kit's model cards. The value of a switch at a corner is its base plus ``corner_factor`` times its move, both read from the corner's parameter file, with ``corner_factor`` read from the process section. A parameter file whose switch line has another form, or lacks a switch, is refused.

A ring on silicon also carries wiring between its stages that no kit netlist holds, so the eighth unknown is a capacitance from every stage output to ground, 0 fF to 2 fF. With 1 fF a 5-stage inv_1 ring at tt, 27 C and 1.8 V runs at a period of 466.6 ps (Typical periods below) against 376.4 ps with none (a deck run by ``ngspice -b`` on 2026-12-22).

Samples
-------

The box of the samples spans the five corners' values of each switch, widened by a quarter of that span on each side, and the wiring range. 96 points are drawn from it by a Latin hypercube (scipy.stats.qmc) seeded with 24, so every run draws the same samples. A sample that equals a named corner is refused: the corners are the inversion's test cases and are never trained on.

Each sample writes its own parameter file, the kit's tt file with the seven switch lines set to the sample's values and every other line kept, to build/map/parameters/. ``alterparam`` is not used, because it leaves the dimension and junction switches inert and survives ``reset`` (doc/design_review.rst, findings 10 and 28).

Circuits
--------

Each sample has one circuit a ring, five in all. A circuit holds the lines of the kit's tt section with the sample's parameter file in place of the tt one, and the subcircuits of nfet_01v8 and pfet_01v8_hvt copied from ``continuous/models_fet.spice`` (build/map/models/cards.spice) in place of that whole file. The bipolar, diode, resistor, capacitor and legacy model files of the section define no device of the five cells and are left out. One inv_1 ring deck run by ``ngspice -b`` took 0.13 s of user time this way against 5.03 s with the whole section, with the same period to the last digit printed (2026-12-22). With the kit's tt and ff switch values, the inv_1 ring and both transistors' ID-VG sweeps of these circuits are identical to those of the same circuit on the kit's whole library at tt and ff (tests/test_invert.py, test_corner_parameter_files_and_cards_reproduce_the_kit_corners, which allows 1 ppm and found no difference).

The ring is closed from 5 stages of the cell's netlist extracted from the kit's layout by ``signoff extract`` (build/extracted/CELL.spice, rewritten only where its text changed), with side inputs tied as in the cell table (nand2_1's and xor2_1's B to the supply, nor2_2's to ground). The extracted netlist carries the drain areas that make the junction switches count, and its own capacitance: a 5-stage inv_1 ring at tt and 27 C had a period of 264 ps on the plain netlist in the probes that steered this work, and has 376 ps on the extracted one. Odd nodes start at 1.2 V and even ones at 0 V, within every supply. The inv_1 circuit also holds one nfet_01v8 of 0.65/0.15 and one pfet_01v8_hvt of 1/0.15, the sizes of inv_1's own transistors and of the short devices of ``umfit sweep``.

The five rings are never put in one circuit. ngspice then evaluates every transistor of all five rings at every step, and one ring with the other four held at 0 V took 3.4 s to 4.5 s a request against 0.17 s to 1.05 s alone (doc/design_review.rst, finding 48).

Requests
--------

Each request sets the temperature (``option temp``) and the supply (``alter vsupply``), so one session serves all twelve conditions of its ring, and the inv_1 session also the four ID-VG sweeps.

A ring is run twice at each condition. A coarse run in steps of a fiftieth of the ring's typical period, for 20 typical periods, finds the sample's own period, and the timed run then caps the step at that period over 200 and stops after 5 periods. The period is the mean of the last two periods between rises of the first stage's output through half the supply, and one rise before them is left to the start. A ring with fewer rises, or whose output swings short of 10% of either rail over its last periods, fails by name and gets no value. The typical period is that of the ring with the tt switches and 1 fF of wiring (Typical periods below), itself found by a coarse run in 5 ps steps to 60 ns.

The coarse run replaces a timed run on the typical period alone. In probes of the map's circuits on 2026-12-22, whose scripts were not kept, periods at -40 C and 1.2 V lay between 0.76 and 2.65 times the typical one in eight samples of the box, and at the box's slow corner 7.9 times, so five typical periods left slow samples with too few rises. A step fixed by the typical period would also put fast samples at a third of the resolution of slow ones. In probes of the typical rings against a step of the period over 1600, a step of the period over 200 moved the period by 21 ppm to 296 ppm, and over 100 by up to 1342 ppm. Five periods were enough: a run of 20 periods moved no period by more than 10 ppm, and a timed period 10% off the ring's own moved it by at most 70 ppm.

The ID-VG sweep holds the drain at 0.05 V and steps the gate from -1 V to 1.8 V by 5 mV, the linear sweep of ``umfit sweep``, with the pfet's biases negated. VTH and gm_max come from the project's extraction (doc/extraction.rst), and a fit that fails is named and gets no value. Against ``umfit sweep``'s own circuit of the two short devices at tt and 27 C, the map's sweep gave VTH 7.5 uV and gm_max 195 ppm apart, the difference of that circuit's default reltol of 1e-3 and gmin of 1e-17 S from the map's 1e-4 and 1e-12 S (tests/test_invert.py, test_map_transistors_give_the_device_sweep_parameters).

Regressions
-----------

The unknowns are scaled to -1 to 1 over the box, and each figure is fitted by least squares on the 45 terms of a full quadratic in them: a constant, the eight unknowns and their 36 products and squares. The figures are ln f of each ring at each temperature and supply (60 fits), and VTH and ln gm_max of each transistor at each temperature (16 fits). The model error of each fit is its leave-one-out residual, each sample's value less the fit of the other 95, taken from the hat matrix and checked against explicit refits in the tests.

The quadratic fits the transistors well and the rings poorly. VTH is fitted within 0.27 mV to 1.28 mV and ln gm_max within 577 ppm to 5,935 ppm as root mean square residuals, but ln f only within 6,900 ppm to 58,600 ppm, where a mV of nfet VTH moves a ring at 1.2 V by about 1,220 ppm. The rings follow pfet_01v8_hvt's on-current, which falls steeply as ``sw_polycd`` shortens the gate towards the box's edge (149 uA at 0 nm, 127 uA at the ff value of -5.5 nm and 70 uA at -8.25 nm, at 125 C with the other switches at tt), and no quadratic follows that. The training table itself needs no new runs for another form of fit, and the inversion's named cases will choose one. Until then the regressions stand in signoff/pending as ``project:map-regression`` (doc/design_review.rst, finding 74).

The map file
------------

lib/umfit_map.json is written by ``umfit map --samples 96`` and says so in its ``generator`` line. It holds the box and the corners' switch values, the typical periods, each sample's values and, for every ring and condition, the period that timed its run and the frequency measured, VTH and gm_max of both transistors, the switch moves, the replay pairs, the regressions with their residuals and a record of the run that made it. One line holds one sample. Reading the file fails on a wrong format line, a missing sample or figure, a number that is not finite or not positive where it must be, a sample outside the box, or regressions that differ from a refit of the file's own table.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - cases
     - bound
   * - replay of stored frequencies and transistor parameters
     - 8 fixed (sample, ring) pairs spread over the table, every ring, both transistors at 4 temperatures through the two inv_1 pairs; the 8 rings of the switch moves
     - 200 ppm of the stored value
   * - each switch moved alone moves the inv_1 ring
     - each switch at the sample value farthest from its tt value, the others at tt, 1 fF of wiring, 27 C and 1.8 V
     - more than 1000 ppm, five times the replay bound

``umfit map --replay`` reads the committed map, extracts the cells' netlists, runs the pairs on the replay's own cache with the periods stored for their runs, so that each deck is the one that made the stored value, and fails naming the sample and condition of any value past the bound, a run that fails or a switch that does not move the ring. ``umfit run`` runs it, and it prints a budget line with its loads, requests and ngspice CPU seconds. A changed deck that the committed map no longer reflects fails the replay (tests/test_invert.py, test_replay_of_one_pair_of_the_committed_map_and_a_changed_one, with one sample's wiring moved by 2% of its range). A changed netlist, model file or extraction fails the same comparison of values, which no test plants.

Results
-------

.. include:: parameter_map_tables.rst
