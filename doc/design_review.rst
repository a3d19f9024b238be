Design review
=============

Findings 1 to 11 come from the review of the plan that preceded design work, and each was shown there by a run or a calculation. Findings 12 to 16 come from a second reading of the plan and the specification, in which nothing was simulated. Findings 17 to 21 come from the review of the surrogate and corner work, shown by experiments except finding 20, which was shown by reading the plan and the Makefile and one run. Finding 22 was found by running the command on a clean clone with conditions outside its range. Findings 23 and 24 were found while building the device sweeps and their checks, by the runs and the calculation that they state, and findings 25 to 27 while building the device surrogate, by sweeps of the 35 grid temperatures at every corner, run once. Findings 28 to 32 come from the review of the move to ngspice sessions, shown by runs of ngspice 45 with the tt models, findings 33 and 34 from building that move, and findings 35 to 37 from building the timing surrogate, findings 38 to 44 from building the process corners and power, each shown by the run it names, finding 45 from the project's CI run of that work on 8 workers, finding 46 from the first run of ``umfit run --all-corners``, and findings 47, 49 and 53 from the review of committed models, chains and the parameter map, shown by a clean clone's CI run on another machine, a replay of the training decisions on two BLAS kernels and a reading of the cache keys, and finding 54 from building the committed surrogates, shown by a signoff run. Findings 51 and 52 of that review were added with the repair of leakage and internal energy, shown by the runs that they name. Finding 50 was added with the stage chains, and findings 55 and 56 were found while building them, each shown by the runs that it names. Findings 57, 59 and 61 come from the review of chain judging at every corner, shown by chains of the committed library timed at ten corners that CI had not timed, and by the budget lines of the CI runs on two machines; they were added with the repair of the stages. Finding 72 was found after the synthesis check had landed, by mapping copies of the committed sample with a wrong function, and was added with its repair. Finding 48 was added with the parameter map, and findings 73 and 74 were found while building it, by probes of the map's own circuits and of its table on 2026-12-22. Finding 75 came from a report of the fs 88 C library and was added with its repair, shown by the runs of ``tests/test_power.py``. A finding whose part is not built yet carries the rule that the part must follow, and the part stands in signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A timing surrogate that fits ln delay fails on negative delays, which a slow input on a small load gives (inv_1 falling at 1.5 ns and 0.5 fF is about -63 ps at tt 27 C).
     - high
     - The surrogate fits ln(delay + ramp/2), ramp being the span of a straight ramp of the input slew, which stands for the time from the start of the input edge to the output's 50% crossing, with its tolerance set from 5% or 2 ps of the delay.
     - tests/test_timing_surrogate.py, test_inv_1_negative_delay_against_ngspice (inv_1 at 1.5 ns and 0.5 fF simulated, negative, and taken through the transform and back) and test_delay_before_the_ramp_starts_fails; signoff arcs on the written tables
   * - 2
     - Adaptive rounds of one point a deck pay a 4 s to 6 s model load per point, about 2.4 h on 2 cores.
     - high
     - Every circuit is loaded once by an ngspice session in pipe mode, which then answers one request a point, and one pool serves the whole command. A circuit stays on its home worker, so a round of any size costs no load.
     - the ``budget:`` lines of the CI log, which give the model loads of each part
   * - 3
     - A cap of 180 of 896 points exceeds one fifth of the grid.
     - low
     - The surrogate budget is one fifth of the full grid rounded down.
     - tests/test_surrogate.py refuses an eighth device temperature of 35; tests/test_timing_surrogate.py, test_budget_rule_just_past_its_limit (a round to 280 timing points runs, one to 281 does not) and test_a_round_past_the_budget_is_refused
   * - 4
     - With an 8-point geometric slew index, bilinear interpolation misses the simulated delay between grid points by up to 10% in the top two slew intervals.
     - high
     - The index gains points where an interval middle misses 1.5% or 0.7 ps of the interpolation, each failing interval split evenly, worst first, with half of the remaining points of an axis spent in a round. The middles are evaluated on the timing surrogate, at most 16 points an axis (the direct grid of ``umfit liberty --direct`` simulates them, at most 14). On the surrogate nand2_1, nor2_2 and xor2_1 meet the bound, and inv_1 and clkinv_4 stop at 1.19 and 1.34 times it at 25 C (finding 36). Those figures stand in signoff/pending, and signoff's own 5% or 2 ps check between points passes.
     - tests/test_grid.py; signoff arcs between points at tt_025C_1v80 and tt_047C_1v80; pending rows project:refinement
   * - 5
     - A W and L swap gives devices without a model, so every sweep deck crashes and nothing is out of tolerance.
     - high
     - Short and long devices sweep in separate decks, and the swap is caught on I_on of the long devices against a DC deck that the check writes itself.
     - the wl_swap fault entry (nfet_01v8 5/1 at tt 27 C reads 27.75 uA against 685.4 uA, and the five short decks fail for lack of a model and are listed)
   * - 6
     - pfet_01v8_lvt at ff 125 C has less than a decade of subthreshold current above VGS = 0, so no slope window exists.
     - high
     - The gate sweep starts in reverse bias, now at -1.0 V for every device (finding 25), and I_leak is the fit evaluated at VGS = 0.
     - ``umfit extract`` in CI accepts every fit at all five corners and -40, 27 and 125 C; tests/test_extract.py
   * - 7
     - A device surrogate miss listed as pending ends in SIGNOFF OPEN, so the nfet_01v8 for nfet_01v8_lvt fault is never caught.
     - high
     - A device surrogate miss fails CI. Only cells, arcs and corners of the written library are left out and listed.
     - the lvt_substitution fault entry, caught by VTH out of 5 mV at the seven validation temperatures
   * - 8
     - write_path_spice stops on the kit's netlist (error 1605), and its deck has no corner and fails at 125 C on 1e-4 ohm links.
     - high
     - A copy of the cells with M device lines serves OpenSTA, and each path deck is rewritten with the kit's netlist, the corner's library section, .temp and 0.01 ohm links.
     - tests/test_chain.py, test_path_deck_rewritten_for_the_kit_and_process and test_ss_125_c_path_converges_with_the_wider_links; the chains at ss_125C_1v80 in ``umfit run``
   * - 9
     - The path deck leaves the last stage unloaded, so stage 11 of nor2_2 is 33% fast.
     - high
     - A twelfth cell of the same kind loads the eleventh and is not judged.
     - the stage check of every chain in ``umfit run`` (stage 11 of each cell is judged, loaded by the load cell); umfit/chain.py, chain_verilog
   * - 10
     - alterparam and reset leave the kit's process switches inert, and sw_u0 and sw_vsat are commented out of the model cards.
     - high
     - Each sample of the parameter map writes its switch values to a parameter file of its own, the kit's tt file with seven switch lines set, which its circuits load in place of the tt one, and sw_u0 and sw_vsat are dropped.
     - tests/test_invert.py, test_parameter_file_against_a_hand_written_one and test_corner_parameter_files_and_cards_reproduce_the_kit_corners (the kit's tt and ff values through the parameter file against the kit's whole library at tt and ff); the switch moves of ``umfit map --replay`` in CI, where each switch moved alone moves the inv_1 ring by more than 1000 ppm; the inversion check on the eight named cases is not built yet (pending row project:inversion)
   * - 11
     - Rings of 11 stages for 64 samples take 32 to 53 min on 2 cores.
     - medium
     - Training uses rings of 5 stages, and the map is a committed model run outside CI, with the plan's 96 samples, one circuit a ring and sample. CI replays 8 (sample, ring) pairs of it. The named cases of the inversion use rings of 11 stages and frequencies per stage.
     - the parameter map's budget lines (doc/parameter_map.rst, Replay and cost, and the CI log); the named cases are not built yet (pending row project:inversion)
   * - 12
     - The inversion tried on 96 samples missed 10 mV (ff nfet 13.9 mV, fs pfet 10.7 mV), and the plan's 48 samples at two temperatures need about 24 min on 2 cores against 10 budgeted. The gate cannot be pending, so CI would fail once the inversion lands.
     - high
     - Before the inversion is built, a map must be shown to meet 10 mV at 27 C and -40 C within its measured CI time, and its inputs, supplies, sample count and transient lengths recorded.
     - not built yet (inversion); pending row project:inversion
   * - 13
     - The map's unknowns are VTH and gm_max only, so a die whose junction capacitance slows every ring by 3% is reported as a gm_max loss of the transistors, and no check looks at gm shifts.
     - high
     - A load-capacitance shift is an unknown, reported as unresolved with gm where the data cannot separate them, and the checks cover gm shifts and intervals, including a case that changes only junction capacitance.
     - not built yet (inversion); pending row project:inversion
   * - 14
     - The input of ``umfit invert`` has no stage count, so a 31-stage ring read as 11 stages gives stage delays 2.8 times too long.
     - high
     - The input table has a required stages column, and a missing or even count is rejected. Rings of two lengths at one corner must return the same shifts within the bound.
     - not built yet (inversion); pending row project:inversion
   * - 15
     - Frequencies measured at 125 C have no parameter map, because maps are built only at 27 C and -40 C.
     - medium
     - Maps are built at 125 C as well and interpolated between temperatures, and values outside -40 C to 125 C are rejected. Validation adds cases at 125 C and at one intermediate temperature.
     - not built yet (inversion); pending row project:inversion
   * - 16
     - The predicted ID tables are never compared with ngspice, so a table wrong in order or scale passes every check.
     - medium
     - At the seven unseen temperatures the predicted ID-VG and ID-VD tables are compared point by point with ngspice, 5% above threshold and 5% or 5 pA below.
     - ``umfit check``: every point with VD > 0 of the three ID tables at -33, -7, 18, 47, 73, 98 and 117 C for every device, geometry and corner (doc/surrogate.rst)
   * - 17
     - A device surrogate fitted over Celsius on principal components of log10 ID missed the 5% or 5 pA bound on every unseen ID table of four short devices at tt (pfet_01v8_hvt by 5.6 times at 73 C). Subthreshold current is exponential in 1/T, the default gmin adds a 1.8 pA floor at VD = 1.8 V, and a reconstruction test of k tables with k components cannot fail.
     - high
     - Sweeps run at gmin 1e-17 S, the surrogate fits log10 ID against 1000/T, and its stopping rule judges each new temperature by its measured error before it joins the training set.
     - the ID-table validation of ``umfit check`` at the seven unseen temperatures; tests/test_surrogate.py (the stopping rule just inside and just past a third, the component count)
   * - 18
     - Rounds sized by the number of workers make the picks, and so the tables, depend on the machine, and picks go stale within a large round (1.14 times the bound with 16-point rounds, 2.24 times with 32). A stop on the predicted spread stopped with a real 1.63 times miss.
     - high
     - The round size is fixed in the code, points are picked one at a time with the variance updated after each, and fitting stops on the measured error of each fresh round.
     - tests/test_timing_surrogate.py, test_pick_takes_the_largest_spread_over_tolerance_in_either_order, test_a_pick_takes_the_points_it_explains_out_of_the_next, test_a_fresh_round_stops_training_only_within_a_third (0.33 and 0.34 of the bound) and test_picks_and_tables_equal_on_1_2_and_8_workers (two-round trainings on an analytic cell give identical files and tables); signoff rebuilt
   * - 19
     - Without a working stop, 25 cell and process pairs spend about 7000 points, 44 to 50 min on 2 cores against 11 budgeted.
     - high
     - The fresh-round stop of finding 18. Every cell of every process trains in a thread of its own on the one pool, its kernel searches and picks in the fitting processes while other cells simulate, and each search starts from the previous round's hyperparameters (finding 41). The budget line is 14 min and the 60-minute CI limit stands.
     - the ``budget:`` lines of the CI log, one a cell with its points, rounds, model loads and ngspice CPU seconds
   * - 20
     - Once Liberty is written from a stored surrogate, the kelvin fault's rebuild reuses it, no deck sees the patch, and the arcs check passes.
     - high
     - A surrogate records the keys of its training decks and is refitted when any deck text changes.
     - the device surrogate stores its training decks' keys and ``umfit check`` refuses a stale one (tests/test_cli.py); tests/test_timing_surrogate.py, test_changed_deck_text_refits_and_unchanged_reuses (a temperature rendered in kelvin trains afresh); the kelvin fault entry, whose ``make lib`` trains the tt surrogates afresh and whose tables signoff's arcs check fails
   * - 21
     - A leakage run at the default gmin reports gmin current (inv_1 with A = 0 draws 1.92 pA at 25 C against 0.125 pA at gmin 1e-15 S), and signoff's factor of 1.35 accepts either.
     - high
     - Leakage runs at gmin 1e-17 S, and a second run at 1e-19 S must agree within 1%. Both runs are requests on the cell's arc circuit, and every arc request sets the default gmin again. Since finding 51 the two runs are at 1e-19 S and 1e-21 S.
     - tests/test_power.py, test_gmin_disagreement_just_past_one_percent_fails and test_gmin_agreement_just_within_one_percent_passes; test_inv_1_leakage_against_its_transistors and the leakage hand check of ``umfit run`` (inv_1 at sf and fs 27 C within 1% of VDD times the off transistor's current swept at gmin 1e-17 S); tests/test_session.py, test_arc_request_after_a_leakage_request_matches_a_fresh_session
   * - 22
     - ``umfit liberty --corner tt --temp 25 --vdd 0.3 --cells inv_1`` ended in ``BrokenProcessPool`` with no deck or point named. SimulationError could not be unpickled in the parent, because its constructor took two arguments and passed one to the base class, so any failed deck in a worker broke the pool. ``--temp 500`` ran for 85 s and wrote a library far outside the models' range.
     - high
     - Every error passes all of its fields to the base class, so it crosses the process boundary. The pool collects every failed deck and raises one error that lists each, and names the deck of a worker that ends without returning. A corner refuses a temperature outside -40 C to 125 C and a supply that is not positive before any run. An output that never crosses its delay threshold fails its point with the threshold and the voltages it stayed between, and the command names each failed cell and writes no library.
     - tests/test_pool.py (pickling, three real decks of which two fail, a worker that exits); tests/test_cli.py (-41 C, 126 C, 0 V and -1 V refused with no run, -40 C and 125 C accepted, inv_1 at 0.3 V); tests/test_kit.py; tests/test_measure.py
   * - 23
     - The check of extracted VTH against BSIM4's operating-point vth was to take its bound from the measured spread and still catch a 100 mV substitution. At tt 27 C ten of the twelve device and geometry pairs lie within 32 mV, but pfet_01v8_lvt lies 185 mV (1/0.35) and 174 mV (5/1) above, because its gm stays within 90% of its peak over 0.56 V and the fitted line crosses the axis well above BSIM4's threshold. A bound that admits it cannot catch a shift below about 200 mV.
     - medium
     - The bound is 50 mV, from the 32 mV of the ten pairs. The two pfet_01v8_lvt pairs stand in signoff/pending by name with their measured difference, and the check fails when a miss is not listed or a listed pair passes. The peak-gm substitution moves VTH by 204 mV to 702 mV, and the kelvin fault moved the short devices at tt by 110 mV to 470 mV in its trial run (its long deck stops at 398 C on a negative Vsat), so both are caught on the other devices.
     - ``umfit check``; tests/test_checks.py; pending rows project:vth-bsim4
   * - 24
     - The plan drives the 5 V device from scaled VCVS copies of the shared 1.8 V sources. One gain cannot serve it: its gate range of -1.0 V to 5.0 V needs a gain of 2.61 on the -0.5 V to 1.8 V sweep, its linear drain of 0.1 V a gain of 2 on 0.05 V, and VDD a gain of 2.78, and the scaled gate steps would be 13 mV instead of 5 mV.
     - low
     - The 5 V device has a gate and a drain source of its own in the same deck and sweeps after the 1.8 V devices, with its own 5 mV and 10 mV steps. The PMOS still take inverting VCVS copies of the shared 1.8 V sources.
     - tests/test_devices.py
   * - 25
     - The gate sweep of the 1.8 V devices started at -0.5 V. At hot temperatures the steepest subthreshold window of the leaky PMOS began at the first sweep point, so n and I_leak were fitted on a clipped window and bent with temperature: pfet_01v8_lvt 1/0.35 from 40 C at fs and from 60 C at ff, pfet_01v8 1/0.15 from 110 C at ff, whose n rose from 1.833 at 110 C to 1.858 at 125 C. The device surrogate missed that I_leak by 1.21 times the bound at 117 C.
     - medium
     - Every device sweeps its gate from -1.0 V. The deepest window then starts at -0.78 V (pfet_01v8_lvt 1/0.35 at fs 125 C), and a window that starts at the first sweep point is rejected.
     - tests/test_extract.py (a window at the sweep start and one a step in); ``umfit extract`` accepts every fit of the three sweep temperatures
   * - 26
     - Short PMOS at VD = VDD show two nearly equal peaks of subthreshold slope, one just above the off-state floor and one below strong inversion. Taking the steeper alone moved the window of pfet_01v8 1/0.15 at ff from -0.085 V at -35 C to 0.41 V at -40 C, where the two slopes differ by 2%, and I_leak fell 2.7 times (5.7e-11 A to 2.1e-11 A). No fit over temperature follows such a step, and the device surrogate missed I_leak at -33 C by 2.7 times the bound.
     - high
     - Each local peak of the window slope along VG is a candidate, and of those within 5% of the steepest the one nearest VGS = 0 is taken, since I_leak is the line at VGS = 0. Over the 35 grid temperatures no window then moves by more than 0.1 V between neighbouring temperatures at any corner.
     - tests/test_extract.py (the nearer window in both orders, just inside and just past 5%); the device surrogate's validation
   * - 27
     - The device surrogate spends 7 of 35 temperatures for each corner and geometry, 70 temperature sweeps in 50 decks and 355 ngspice CPU s, while all 35 temperatures take 350 sweeps in 10 decks and 165 CPU s (``umfit fit --devices --full-grid`` on 2026-12-20). Each round deck loads the models, about 5 s, for one temperature that sweeps in about 0.3 s. In CI on 2 cores training and validation took 347 s and 95 s against 3 min budgeted.
     - low
     - Each corner and geometry is one circuit, loaded once by a session, and every temperature is a request of its own (finding 31). The figures are printed by ``--full-grid`` and stated in doc/surrogate.rst.
     - ``umfit fit --devices --full-grid`` (not in CI)
   * - 28
     - ``alterparam`` survives ``reset``. After one request set sw_vth0_sky130_fd_pr__nfet_01v8 = 0.05, a later request that set no switch read 1.806e-07 A instead of 2.355e-06 A (nfet_01v8 0.65/0.15 at VG 0.8 V, VD 0.05 V, tt 27 C), and that value would have been cached under the plain deck's key.
     - high
     - No request sends ``alterparam``. Switch values belong to the circuit text, so a circuit with other values is another circuit with its own session and cache keys.
     - tests/test_session.py, test_switched_copy_leaves_the_plain_circuit_alone (a plain request after one on a copy with another switch value, bit for bit against a fresh session) and test_request_output_does_not_depend_on_its_predecessors
   * - 29
     - A switch written as ``nan`` makes ngspice ask "Run Spice anyway? y/n ?" in pipe mode and read every later line, the marker's echo included, as its answer. With count limits alone CI would hang until its own limit with no point named.
     - high
     - A "y/n ?" line, even one without its newline, fails the request and kills the session, a load or request without its marker in 600 s fails, and a non-finite number is refused before a request is written.
     - tests/test_session.py, test_nan_switch_refused_before_any_process and test_numparam_question_fails_at_once (an undefined switch, failed within 10 s under a 60 s limit)
   * - 30
     - ``getrusage(RUSAGE_CHILDREN)``, which the cache used, read 0.0 s over a 10 s load and 20 requests and all 10.67 s once the session had exited, so every entry's CPU seconds and the budget lines would be wrong and would vary with the number of workers.
     - medium
     - The CPU time of each load and request is read from the session's own threads in ``/proc`` before and after.
     - tests/test_session.py, test_request_seconds_lie_below_the_load; test_load_seconds_match_a_batch_run_of_the_same_circuit (the smaller of two session loads within 20% of the smaller of two ``ngspice -b`` runs of the same circuit) failed once on 8 cores (21% below) and test_load_seconds_match_a_batch_run_of_the_library (one reading of each, against the library and a resistor) twice in five CI runs, and both stand in signoff/pending as listed misses
   * - 31
     - A fixed number of sessions a worker thrashes: with eight a worker, 25 timing circuits on 2 workers and rounds side by side, a least-recently-used cache never hits, about 250 loads for 10 rounds instead of 25. On 8 workers the same rule gives 25 loads, so the development machine would not show it.
     - high
     - Each circuit has a home worker for the whole command, a pool holds at most 64 sessions, and another worker loads a circuit only for more than a load's worth of its queue while the loads stay within the circuits plus the workers.
     - tests/test_session.py, test_spreading_keeps_loads_within_circuits_plus_workers (2 workers, results equal with 1, 2 and 8) and test_sixty_fifth_session_closes_the_least_recently_used; the ``budget:`` lines of the CI log
   * - 32
     - With stderr on a pipe of its own, an error line arrived after the stdout marker in 2 of 300 requests, and the failed request's ``op`` printed a normal result that would have been cached. Pipe mode also echoes each command, so a marker searched for inside a line ends the request at the echo of its own ``echo``.
     - medium
     - stderr is merged into stdout, and the marker is matched as a whole line.
     - tests/test_session.py, test_failed_request_kills_its_session (an error line just before the marker, a killed session, a missing output, an unknown command, a missing vector), test_output_ending_without_the_marker_fails and test_marker_inside_an_echoed_line_does_not_end_the_request
   * - 33
     - Every failed request killed its session, a waveform whose output never crossed its threshold among them. ``umfit liberty --corner tt --temp 25 --vdd 0.3 --cells inv_1`` then loaded the models again for each of the 48 points of the max_capacitance search and took 280 s on 8 workers, past the test's 300 s limit on 2.
     - medium
     - A waveform that ngspice wrote whole but that gives no figure (``MeasurementError``) fails its point and leaves the session as it is. Every other failure still kills the session. The command now fails in 11 s.
     - tests/test_session.py, test_waveform_without_a_figure_keeps_its_session; tests/test_cli.py (inv_1 at 0.3 V)
   * - 34
     - The number of workers followed ``os.cpu_count()``, which counts every core of the machine. A CI run held to 2 cores with ``taskset`` started 8 workers, loaded 11 sessions for the 3 arc circuits of tt_025C_1v80, and spawned 8 processes for the surrogate fits.
     - low
     - The default is the number of cores that the process may run on (``os.sched_getaffinity``), and ``UMFIT_WORKERS`` still overrides it.
     - tests/test_pool.py, test_workers_follow_the_cores_this_process_may_use
   * - 35
     - The timing surrogate's load axis must reach every temperature's max_capacitance, but the temperature that gives the largest one differs by cell. Direct searches at tt on 2026-12-20 gave 130.4 fF at -40 C and 152.2 fF at 125 C for inv_1, but 782.2 fF at -40 C and 749.7 fF at 125 C for clkinv_4, so a box set at one end would leave the other cell's tables outside it.
     - medium
     - The box is set from direct searches at both ends of the temperature range and, since the stage chains, at 27 C, with 10% above the largest. A max_capacitance found on the surrogate above the box is refused.
     - the ``max_capacitance`` lines that ``umfit fit --timing`` prints for each cell; tests/test_timing_surrogate.py
   * - 36
     - Index refinement on the surrogate cannot meet 0.7 ps where the surrogate's own error is of that size. Training stops at a third of 2 ps, about 0.67 ps, and inv_1's worst middle at 25 C (41.6 ps, 7.3 fF, fall_transition) stayed at 1.19 times the 1.5% or 0.7 ps bound with 16 points an axis, while clkinv_4 stopped at 1.34 times in the curvature of its largest slews.
     - low
     - None yet. Both rows stand in signoff/pending, and signoff's 5% or 2 ps check between grid points passes at both tt corners.
     - pending rows project:refinement:inv_1 and clkinv_4
   * - 37
     - The plan's budget gives signoff 10 minutes with 4 faults, including the kelvin fault's rebuild. With 6 faults and the rebuild now training the five tt timing surrogates afresh (about 300 s on 2 cores), signoff took 632 s and 746 s in the two CI runs of 2026-12-20 (commits 91af55b and ca74374), which ended in 1549 s and 1773 s in all.
     - low
     - None needed yet, since the whole of CI stays within the plan's 48 minutes. The process corners of the next work add four more surrogates to train in CI but none to the kelvin fault's rebuild, which writes tt_025C_1v80 alone.
     - the ``budget:`` lines of the CI log
   * - 38
     - Internal energy read from the arc decks' supply current took the leakage of each state from single samples. Between the edges the trapezoidal method leaves the supply current alternating by up to 7 uA from sample to sample (xor2_1 at sf -40 C, 5 ps and 73 fF), and a large load may still draw a charging current at the last sample. The first timing surrogates at sf then missed their own energy on the last round by 14 times (inv_1) and 229 times (xor2_1) the 5% or 0.05 fJ bound.
     - high
     - Each arc request runs an operating point with the input held high before its transient, and the state after the second edge is the transient's own operating point at 0 s. The load's share is its capacitance times VDD times the output's swing in the window. The meter deck of the energy check reads the held state from a second cell held high. The same sf surrogates then missed by 1.03, 2.22 and 1.46 times (inv_1, xor2_1, clkinv_4), before the energy took the form of finding 39.
     - tests/test_measure.py, test_ringing_between_the_edges_is_not_taken_for_leakage and test_charging_current_at_the_end_is_not_taken_for_leakage; the energy check of ``umfit run`` against the meter
   * - 39
     - A Gaussian process of internal energy over ln slew and ln load missed an analytic energy that is linear in slew and load by 1.3 times the 5% bound in the last slew interval of a 5 by 5 by 5 training grid, because a straight line in slew is an exponential in ln slew.
     - medium
     - Energy is fitted as a linear trend in slew, load and temperature plus a Gaussian process of the remainder over the delays' unit cube. On the 25 surrogates of the CI sample the last rounds then missed by at most 3.66 times the bound (nand2_1 at ff), against 16.7 times with the process over slew and load themselves and 3.99 times with cross terms of slew, load and temperature added to the trend. The analytic cell's last round, fitted on 25 points, misses by 4.18 times.
     - tests/test_timing_surrogate.py, test_energy_off_its_training_points (off the grid in every axis and in each last interval); the listed miss project:test:energy-analytic-last-round
   * - 40
     - The cache keyed a result by the deck text alone, so a change in the code that measures a waveform returned results measured by the old code. Entries written while the first energy definition stood would have outlived its fix.
     - medium
     - The key includes a digest of the measuring code (spice.py, measure.py, power.py and devices.py, and since the stage chains chain.py and checks.py).
     - tests/test_cache.py, test_key_follows_the_measurement_code
   * - 41
     - Training the surrogates of five processes round by round, with every cell waiting for the slowest and each search started afresh with a restart, would take about 30 minutes of CI on 2 cores (368 s for tt alone on 2026-12-20).
     - high
     - Cells train in threads of their own, and each kernel search starts from the previous round's hyperparameters without a restart, which reached the same likelihood as a cold search in a third of the time on 184 to 264 points of clkinv_4. tt and ff together trained in 390 s.
     - the ``budget:`` lines of the CI log; tests/test_timing_surrogate.py, test_picks_and_tables_equal_on_1_2_and_8_workers (two processes and two cells)
   * - 42
     - sf and fs ship no Liberty file, and the ss files below 1.5 V set default_max_transition to 5 ns or 10 ns, so reading each process's own header would give no header for two processes and another limit for ss.
     - low
     - tt_025C_1v80's header serves every process at 1.8 V. Every shipped ff and ss header agrees with it on thresholds, units and derate, and those at 1.5 V and above on default_max_transition.
     - tests/test_header.py, test_every_shipped_process_header_measures_as_tt_does
   * - 43
     - With each search started from the previous round's hyperparameters, the rise_transition fits of inv_1 and nand2_1 at ss and of xor2_1 at fs ended at the lower bound of 0.01 of the box in slew or in load. Training and its fresh rounds see grid points only, so the fits stopped as usual, but between grid slews they reverted to the mean, and index refinement at ss_125C_1v80 found interval middles 140 times its bound. A search from the kernel's defaults on the same points reached a log marginal likelihood of 977 against 772 (inv_1).
     - high
     - Every length scale is kept above a quarter of the box, about two grid intervals. The smooth fits of every cell and process lay between 0.9 and 42. A stored surrogate whose hyperparameters lie outside the bounds is refused and trained afresh.
     - tests/test_timing_surrogate.py, test_a_search_from_a_collapsed_length_scale_leaves_it and test_stored_length_scale_below_the_bound_is_refused; signoff arcs between grid points at every corner
   * - 44
     - The plan budgets 14 minutes on 2 cores for the timing surrogates of 25 cells and processes. The CI run of 2026-12-20 at commit f7b0bb0 trained them in 1133 s (18.9 min), 5073 training points and 2400 requests of the direct max_capacitance searches at -40 C and 125 C, with 1498 ngspice CPU seconds (0.2 s a request) and the kernel searches of every round besides.
     - low
     - None yet. That run of CI took 3085 s (51.4 min), past the plan's 48 minutes and within the 60-minute limit, with signoff at 958 s, of which the energy meter's five model loads in each ``make check`` of the planted faults took about 100 s a fault. The meter now runs as a cached session circuit, so those faults find it in the cache. A search of 48 loads at tt -40 C took 3 ngspice CPU s for inv_1 and 7 s for clkinv_4 on 2026-12-20, so the searches at both ends of 25 cells take some 250 of the 1498 s, and reading max_capacitance off 16 loads in two passes would save about two thirds of that.
     - the ``budget:`` lines of the CI log
   * - 45
     - A pool holds at most 64 sessions and closed the least recently used above that. The default job keeps 61 circuits, so on 8 workers a second worker's session pushed the pool past 64 and closed idle home sessions, whose circuits then loaded again: the project's CI run of the issue 9 submission on 8 workers loaded models 74 times for 61 circuits, 5 past the circuits plus the workers, and failed. On 2 workers the 61 homes and two second sessions fit within 64, so the runs on 2 cores passed.
     - high
     - A second worker loads a circuit only where its session fits within the limit or can take the place of another second worker's idle session. Above the limit a second worker's session closes first; a home session closes only for a new circuit's own load, and only while its circuit's next load stays within the circuits plus the workers, after which it owes that load; otherwise the pool stays above its limit until a session can close.
     - tests/test_session.py, test_second_worker_loads_only_into_a_free_place and test_limit_closes_a_second_workers_session_before_a_home_session (in both orders); the ``budget:`` line of the whole command in CI on 8 workers
   * - 46
     - The default job compared every refinement and energy row of signoff/pending with the figures of the corners it built. The first run of ``umfit run --all-corners`` (commit 49a3744, 6 workers, 2026-12-20) wrote all 16 libraries with every cell and then failed: 28 refinement misses at corners outside the CI sample stood on no row, and the rows of tt_047C_1v80 and ss_n33C_1v80, which it did not build, counted as met.
     - medium
     - A run judges only the rows of the corners and processes that it built; the list holds the misses of the CI sample and those of the other corners of ``--all-corners``, whose second run ended OPEN on listed rows only.
     - tests/test_pending.py, test_rows_of_corners_the_run_did_not_build_are_left_alone (in both orders)
   * - 47
     - Training differs between CPUs. A clean clone of commit 299685a, on a machine whose OpenBLAS ran the Haswell kernel and held to 2 cores, trained ff inv_1 to 233 points (217 on this project's machines), so its energy row was met there and ``umfit run`` failed CI on a row still listed. A replay of the training decisions on two BLAS kernels put the hyperparameters up to 9e-4 apart in every round, and rounding them to 0.01 in log still left 4 of 5 cells on different sides of a step.
     - high
     - The trained timing surrogates are committed models (lib/timing/, generator ``umfit fit --timing --refit``), and every library, pending row and check of ``umfit run`` follows from them. CI replays 8 training points of each in ngspice within 200 ppm, and trains tt inv_1 afresh on a fresh cache, judged against direct runs at 27 points off its grid in every axis and never on identity. The machine's BLAS setting is not changed.
     - tests/test_timing_surrogate.py, test_replay_just_inside_and_past_200_ppm (every column, both signs), test_replay_of_real_runs, test_replay_of_missing_or_garbled_values_fails, test_fresh_training_check_just_past_its_bound (both signs) and test_a_check_point_on_the_grid_or_outside_the_box_is_refused; the replay and fresh training lines of the CI run at commit 49f11ee on 2 cores (worst 0.4 ppm, worst off-grid point 0.28 of the bound)
   * - 49
     - A surrogate file's keys were cache keys, which hash the absolute $PDK_ROOT, each model file's path, size and modification time (1970-01-01 on this machine) and the whole of spice.py, measure.py, power.py and devices.py, so a committed file would be stale on any other installation and after any edit of the device sweeps.
     - medium
     - A surrogate file carries one digest of content alone: its training decks with the PDK root written as $PDK_ROOT, the contents of the model files and the cell netlist, ngspice's version, the thresholds and sense of the measurement, and spice.py and measure.py. ``umfit run`` and ``umfit check`` fail on a stale or missing committed file and name the command that regenerates it, and ``umfit liberty`` trains afresh into build/surrogate/timing.
     - tests/test_timing_surrogate.py, test_the_same_kit_under_another_root_is_not_stale (a copy of every file that the tt arc decks read, under another root with new modification times), test_file_digest_follows_contents_not_time, test_run_fails_on_a_stale_committed_file_and_names_it and test_stale_committed_file_is_trained_afresh_into_build; the kelvin [[fault]] entry, whose rebuild trains the tt surrogates afresh
   * - 50
     - A cell left out of a library for a stage miss cannot be timed again, since OpenSTA reads the chain with that library, so its row could never be measured or removed.
     - medium
     - Every library that umfit writes goes to build/lib/candidates/ with every cell, its chains are timed against it, and the published library is written without the cells whose stage, chain or frequency misses, each standing in signoff/pending as ``umfit:liberty:CELL/CORNER/present`` with its measured error (finding 57). A library whose chains all pass is written with the candidate's own generator line, so its rebuild compares equal.
     - tests/test_pending.py, test_chain_miss_leaves_the_cell_out_of_the_published_library; the chain check on the candidate libraries in ``umfit run``
   * - 51
     - Leakage at gmin 1e-17 S left nand2_1 out of ``umfit liberty --corner ss --temp -13 --vdd 1.8``: with both inputs low it read 2.036e-14 W at 1e-17 S against 2.06e-14 W at 1e-19 S, -1.15%, past the 1% agreement. A deck of the cell alone read 11.31 fA at 1e-17 S and 11.44 fA at 1e-19, 1e-21 and 1e-23 S, with abstol 1e-12 or 1e-18 alike; the conductance across the junctions of the two-transistor stack takes about 0.13 fA at 1e-17 S.
     - medium
     - Leakage runs at 1e-19 S and is checked at 1e-21 S within 1%. In a run of all five cells at eight corners (commit a62c808, 2026-12-21) the two readings lay at most 0.21% apart (nand2_1, A low and B high, ss -40 C), and inv_1 against its swept transistors at most 0.02%. The device sweeps stay at 1e-17 S, where no stacked node is biased.
     - tests/test_power.py, test_nand2_1_stack_leakage_at_ss_minus_13_c (which fails at 1e-17 S, -1.15%, and at 1e-19 S agrees with a run at 1e-23 S within 0.1%); the leakage hand check of ``umfit run``
   * - 52
     - 11 of the 25 cells and processes of the CI sample carried internal energy tables whose model misses its own bound on the last round before it joined (5% or 0.05 fJ, up to 3.66 times for nand2_1 at ff), and the libraries were written with them. With xor2_1's ``internal_power`` groups removed from a library, ``signoff run --only arcs`` passed and reported no energy item for that cell, so a library that leaves an arc's energy out is judged by nothing of signoff's.
     - medium
     - An arc whose energy model misses carries no ``internal_power`` group in any library of that process, and stands in signoff/pending as ``project:energy:CELL/PROCESS`` with its measured error; the timing tables stay. ``umfit run`` reads each library that it writes back and fails where an arc without ``internal_power`` has no row, or an arc with one has. The energy model was kept: refits of the 25 committed files' points in six other forms (no trend, squares and cross terms in the trend, a Matern kernel of order 1.5, output transitions as inputs, the process over slew and load themselves, a larger noise level) left 10 to 18 of them past the bound, at worst 3.65 to 16.7 times it (doc/timing_surrogate.rst, Internal energy). The committed surrogates were not regenerated, since neither their points nor their energy changed.
     - tests/test_timing_surrogate.py, test_energy_share_just_either_side_of_its_bound (both signs, the 5% and the 0.05 fJ part) and test_last_round_energy_just_either_side_of_its_bound (both signs); tests/test_power.py, test_arc_energy_just_past_its_bound_is_left_out_of_the_library; tests/test_pending.py, test_left_out_energy_that_is_not_listed_fails, test_energy_listed_as_a_miss_but_written_fails and test_missing_or_garbled_library_fails; ``umfit run`` on the listed rows
   * - 53
     - Smaller cases of the same review. Replaying 25 committed surrogates costs 25 model loads before any point, about 112 s to 150 s on 2 cores, so the timing line is about 230 s and not 150 s. The 25 surrogate files of the previous form took 1.53 MB. OpenSTA's write_sdf writes 3 digits by default (nand2_1's 0.0378 ns becomes 0.038), so an IOPATH never equals report_dcalc's 4 digits.
     - low
     - Budget line of 230 s for the replay and the fresh training, which took 108 s and 48 s in the CI run at commit 49f11ee. The files hold one digest and values at 7 significant digits, 677 kB for the 25. Each chain's SDF is written with ``write_sdf -digits 4`` and its IOPATHs compared with report_dcalc's delays at four digits.
     - the budget lines of the CI log; tests/test_timing_surrogate.py, test_a_stored_file_reads_back_to_itself; tests/test_chain.py, test_real_sdf_agrees_with_the_real_report and test_sdf_one_digit_off_is_caught; the SDF read-back of every chain in ``umfit run``
   * - 54
     - With the replay on a temporary cache, every ``umfit check`` paid its 25 model loads and 200 requests again. signoff runs ``make check`` in a clean copy and in four fault copies, and each paid 291 s to 347 s of ngspice CPU time for the replay alone in a signoff run on 8 workers, about 1620 CPU s in all, some 13 minutes of CI on 2 cores.
     - medium
     - The replay keeps a cache of its own (build/cache/replay), which no training writes, so a replayed value is never the training's own entry read back. A fresh clone runs the replay afresh in ``umfit run``, and signoff's copies, which carry build/, read it from that cache.
     - the replay lines of the clean and fault copies in the CI run at commit 49f11ee (200 of 200 points cached, no model load)
   * - 55
     - A steering probe of the chains on the committed tt_025C_1v80 library found stage 1 without a lead cell 8.3% (inv_1) and 10.5% (nand2_1) slow, and nand2_1's falling-input stages 1.08 of the bound fast with a lead cell. Built, the chains of that library missed at tt_025C_1v80 for nand2_1 (1.08) and clkinv_4 (1.11) and at ss_125C_1v80 for nand2_1 (1.40), clkinv_4 (1.28) and xor2_1 (1.02), every miss a falling-input stage. Driving one stage by the recorded output of the stage before it, into the same capacitor, made it 0% to 12% slower than a straight ramp of the same slew, and the load that matched the chain's delay was 6% to 29% below the pin's charge over the swing, which matched the charge drawn up to the 50% point within 1%.
     - high
     - The arc decks drive the mean shape of the chains' stage outputs (``normalized_driver_waveform``, and ``[models] waveform`` for signoff), and ``rise_capacitance`` and ``fall_capacitance`` are the charge to the far slew threshold at a stage's own slews and load (doc/characterisation.rst, Stage chains). The 25 committed surrogates were trained again with the new decks. A lead cell drives stage 1, and the rewritten deck gives the lead the library's driver waveform in place of OpenSTA's ramp. With the kept libraries every stage of the five cells is within 0.97 of its bound at tt_025C_1v80 and 0.88 at ss_125C_1v80 (CI run at commit 9a9423c). Both choices were made at those two corners alone and did not hold at others; finding 59 replaced them.
     - stage 1 of every chain is judged with a lead cell before it (tests/test_chain.py, test_chain_has_two_leads_and_two_loads_around_eleven_judged_stages); nand2_1's and clkinv_4's falling-input stages by the stage check of every chain in ``umfit run`` at both corners, which fails CI on a miss that is not left out and listed; the table of candidates in doc/characterisation.rst
   * - 56
     - A path deck of nand2_1 stopped at its stop time with 'timestep too small; timestep = 1.25e-25' when the step limit equalled the deck's 0.1 ps step, since 5160 steps of exactly that size end 1e-25 s short of the stop; a source corner at a whole number of steps failed the same way.
     - medium
     - The step limit is the stop time over a whole number of steps plus one half, near 0.5 ps. Near 0.25 ps it moved no stage of clkinv_4 by more than 0.001 ps against 0.1 ps, and 0.5 ps no stage of the five cells at ss_125C_1v80 by more than 0.002 ps against 0.25 ps.
     - tests/test_chain.py, test_ss_125_c_path_converges_with_the_wider_links; every chain in ``umfit run``
   * - 57
     - ``umfit liberty`` wrote a library at a new corner with only the pin capacitance and max_capacitance checks, while the chains left out any cell whose stages missed, so the two rules disagreed: at ff_n40C_1v80 inv_1 (1.13 of the bound) and xor2_1 (1.07) would have been published by ``umfit liberty`` and left out by the chains.
     - high
     - One rule. ``umfit liberty``, ``umfit run`` and ``umfit run --all-corners`` write each corner's library as a candidate, time the chains of its cells, and publish only the cells that pass, each cell left out printed with its measured error and the parts of every missed stage (doc/chains.rst, A missed stage in parts). ``umfit run`` fails unless a cell left out stands in signoff/pending, and a cell is left out only at the corners where it misses. With every cell missing nothing is published and the command fails. CI times the chains of all seven corners of its sample, two of them at temperatures where no surrogate was trained. The wish that CI fail outright on a cell left out was not taken, since the rules list a cell left out and fail only on what is published.
     - tests/test_pending.py, test_cell_that_misses_at_one_corner_is_left_out_there_only; tests/test_cli.py, test_liberty_leaves_out_a_cell_whose_chain_misses (the published library read by OpenSTA with no warning) and test_liberty_with_every_cell_missing_writes_nothing_and_fails; the chains of the seven corners in every CI run
   * - 59
     - The end stages of a chain with one lead and one load cell read 0.1 to 0.5 of the bound worse than the interior ones (inv_1 at tt_025C_1v80, s11 0.967 against 0.758), since s1 was driven by a lead fed from the synthetic edge and s11 drove a cell with an open output. Interior stages missed on their own at four of ten corners that CI had not timed (inv_1 +7.1% at sf_n40C_1v80, xor2_1 +5.3% to +5.6% at three cold corners, nor2_2 -6.0% at fs_125C_1v80), because the driver waveform and the pin capacitance had been chosen at tt_025C_1v80 and ss_125C_1v80 alone.
     - medium
     - Chains of two lead and two load cells. Every missed stage is taken apart into table, input slew, input shape and receiver with the characterisation's own arc deck, and at the 16 corners of ``umfit run --all-corners`` the misses of the committed library lay mostly in the input's shape, which made 2.0 ps to 5.0 ps of their 2.3 ps to 4.8 ps. The arc decks are now driven by each cell's own rising and falling edges from its closed ring, the mean of tt_025C_1v80, sf_n40C_1v80 and fs_125C_1v80, which each library names for every input pin and signoff reads from it; with them clkinv_4 still missed at ss_027C_1v80 (1.02, 1.46 ps of receiver), and ``rise_capacitance`` and ``fall_capacitance`` became the charge to 75% of the swing, chosen at the same three corners among 60% to 80% in steps of 5% once 65%, the first choice among 50%, 65% and 80%, had left clkinv_4's ``fall_capacitance`` past signoff's factor of 1.35 at ss_n40C_1v80. The 25 committed surrogates were trained again. The other 13 corners judged the choice (doc/chains.rst, All corners).
     - tests/test_chain.py, test_chain_has_two_leads_and_two_loads_around_eleven_judged_stages, test_decomposition_parts_add_up_to_the_stage_error and test_decomposition_deck_reproduces_a_committed_training_point; tests/test_waveform.py, test_seven_stage_ring_gives_the_stored_edges_of_eleven (a second simulation of the stored edges), test_replay_just_either_side_of_its_bound (both edges and signs) and test_garbled_file_fails; tests/test_capacitance.py, test_inv_1_load_capacitance_against_ngspice_measures; tests/test_measure.py, test_load_capacitance_counts_the_charge_up_to_three_quarters_of_the_swing and test_input_that_starts_too_near_its_level_fails; the chains of ``umfit run --all-corners`` at commit 11c68a9 and of the seven CI corners
   * - 61
     - The budget's targets lay below what the slower machine had measured (unit tests 363 s, chains 190 s at two corners, signoff 767 s to 971 s); scaled by that machine, the plan came to 3587 s to 3844 s with the map and inversion at this machine's estimates, past 3600 s. Model loads were about 100 of a chain corner's 105 ngspice CPU s.
     - high
     - Loads cut first. Path decks take their temperature and source per request, so corners of one process share circuits, and ``umfit run`` builds them one after the other; the kelvin fault's rebuild trains inv_1 alone and names the arc item that it must fail; the driver waveforms replay one ring of each cell, whose circuits the chains then use; path decks run at a 0.5 ps step limit. The CI run of commit 5b9421c on 2 cores took 2388 s with the chains at all seven corners (431 s, 45 loads for 70) and signoff at 682 s. Only this machine measured it; a cell's path decks and ring were not put in one circuit, and that was not measured.
     - the budget lines of the CI log (doc/characterisation.rst, CI budget)
   * - 48
     - The map's sample as one circuit of five rings, four of them held at 0 V while one runs: ngspice evaluates all 170 transistors at every step, 20.0 s for the five rings of a sample against 2.97 s in circuits of their own, about 250 CPU s a sample, and a replay of 16 samples about 2000 s on 2 cores, which would take CI to about 70 minutes.
     - high
     - One circuit a ring and sample. CI replays 8 fixed (sample, ring) pairs that cover every ring and, through inv_1, both transistors, so 8 circuits and not 40, and the 8 rings of the switch moves. A circuit loads only the two transistors' model cards beside the parameter files, about 0.1 CPU s against 5 CPU s for the whole tt section, which a test shows to give the same ring and sweeps as the whole library at tt and ff.
     - the budget line ``parameter map replay`` of ``umfit run`` in the CI log; tests/test_invert.py, test_corner_parameter_files_and_cards_reproduce_the_kit_corners
   * - 72
     - A copy of the committed tt_025C_1v80 sample whose nor2_2 carries ``function : "!(A&B)"`` while nand2_1 is present was mapped with 38 inv_1, 43 nand2_1 and 15 xor2_1, proved equivalent, and ``umfit synth`` printed PASS, because amap needs no nor2_2 where nand2_1 gives the same function at a smaller area. clkinv_4 appears in no mapping of any library, so any function of it passed. doc/synthesis.rst said that a wrong function in a written library is caught.
     - medium
     - After the mapping with the whole library, each cell that no mapping has used is brought into a mapping of its own, with the other cells of its function marked ``dont_use``, and that netlist is proved in the same way. A cell that no such mapping uses fails and is named. The written libraries take one more mapping, clkinv_4 with inv_1 marked ``dont_use``. doc/synthesis.rst says what the proof covers and what it does not.
     - tests/test_synth.py, test_nor2_with_the_function_of_a_nand_beside_nand2_1_is_refused (the counterexample evaluated on the source), test_a_cell_that_no_mapping_uses_is_refused_by_name (clkinv_4 with the function of a buffer, and an extra nand2_4 that no mapping uses) and test_every_cell_of_the_committed_library_appears_in_a_proved_netlist; the mappings of every published library in ``umfit run``
   * - 73
     - The plan ran every sample's ring with the step capped at the ring's typical period over 200 and a stop after five typical periods. On the extracted netlists, eight samples of the box ran at 0.76 to 2.65 times the typical period of their ring at -40 C and 1.2 V, and the box's slow corner at 7.9 times, so a slow sample gave two or three rises in five typical periods and failed, and a fast one ran at the period over 150 or coarser. A step of the period over 200 moved the period by 21 ppm to 296 ppm against one over 1600, and over 100 by up to 1342 ppm.
     - medium
     - Each ring and condition of a sample is first run coarsely, in steps of the typical period over 50 for 20 typical periods, and its timed run then takes the step and the stop from the sample's own period. The map stores the period that timed each run, so the replay renders the same decks. Five periods settle the ring: 20 periods moved no period by more than 10 ppm.
     - every sample and condition of lib/umfit_map.json timed by its own period (doc/parameter_map.rst, Requests); tests/test_invert.py, test_period_taken_from_the_last_rises_after_a_slow_start and test_ring_that_does_not_start_fails
   * - 74
     - The parameter map's quadratic regressions of ln f miss their own table by 6,900 ppm to 58,600 ppm of the frequency as root mean square cross-validated residuals (largest 168,700 ppm, clkinv_4 at -40 C and 1.2 V), against about 1,220 ppm for a mV of nfet VTH at 1.2 V, so no inversion within 10 mV can stand on them. The cause is pfet_01v8_hvt's on-current, which falls steeply as sw_polycd shortens the gate beyond its ff value (at 125 C with the other switches at tt, 149 uA at 0 nm, 127 uA at -5.5 nm and 70 uA at -8.25 nm, the box's edge, while the off-current rises 50 times): along that line the inv_1 ring at 125 C and 1.8 V runs at 2.168 GHz at 0 nm, 2.190 GHz at -2.5 nm and 1.469 GHz at -8.25 nm, and a quadratic in sw_polycd alone misses that line by up to 15%. The other seven unknowns left a quadratic along their own lines within 913 ppm. VTH and ln gm_max are fitted within 0.27 mV to 1.28 mV and 577 ppm to 5,935 ppm as root mean square.
     - medium
     - Kept as the plan states it, and reported: every fit's residual is in doc/parameter_map.rst, and the pending row ``project:map-regression`` stands until the inversion's named cases show a form of the map that meets them. In a probe on the committed table a Gaussian process with one length scale per unknown had leave-one-out residuals of 2,100 ppm to 6,000 ppm on five fits where the quadratic had 9,600 ppm to 58,600 ppm; neither form was chosen here, since the inversion's named cases are the cases that must choose it, and the table needs no new runs for either.
     - the residual tables of doc/parameter_map.rst; pending row project:map-regression
   * - 75
     - inv_1's fs 88 C fall_power table missed direct runs 1.74 times between training points; only the last round was judged.
     - high
     - Carried energy tables are also judged in their last intervals at eight temperatures.
     - tests/test_power.py
