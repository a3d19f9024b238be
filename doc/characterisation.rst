Cell characterisation
=====================

umfit measures the inverting arc of each ring-oscillator stage in ngspice and writes it as NLDM tables. The arc decks use the kit's plain netlists (``libs.ref/sky130_fd_sc_hd/spice``) and ``libs.tech/combined/sky130.lib.spice`` at the corner's process section, which are the netlist and models that signoff simulates again. Every value in the written library comes from these runs. Nothing is taken from a shipped Liberty file except the header values listed under Library header.

Stages
------

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - side input
     - function
     - built
   * - sky130_fd_sc_hd__inv_1
     - A to Y, negative_unate
     - none
     - ``!A``
     - every corner
   * - sky130_fd_sc_hd__nand2_1
     - A to Y, negative_unate
     - B = 1
     - ``!(A&B)``
     - every corner
   * - sky130_fd_sc_hd__nor2_2
     - A to Y, negative_unate
     - B = 0
     - ``!(A|B)``
     - every corner
   * - sky130_fd_sc_hd__clkinv_4
     - A to Y, negative_unate
     - none
     - ``!A``
     - every corner
   * - sky130_fd_sc_hd__xor2_1
     - A to X when B, negative_unate
     - B = 1
     - ``(A&!B)|(!A&B)``
     - every corner

Only the ring arc is characterised, so the B arcs of nand2_1, nor2_2 and xor2_1 are absent from the library and a path through B is not timed. The timing sense is derived from the function with the side input applied. An arc whose pin is not unate in the cell's function carries its held side state as ``when``, so xor2_1's A to X arc is written with ``when : "B"``, and the other four cells' arcs carry none. The tables of every corner are written from the timing surrogate of its process (doc/timing_surrogate.rst).

Corners
-------

A library is written for one process corner (tt, ff, ss, sf or fs), one whole-degree temperature from -40 C to 125 C and one supply, with ``umfit liberty --corner ss --temp 125 --vdd 1.8``, and is named as the kit names its corners (``umfit__ss_125C_1v80.lib``, ``umfit__ff_n40C_1v80.lib``). The arc decks load the process's own section of the combined models. ``umfit run`` writes the corners of signoff/umfit.toml, which are the CI sample below, and ``umfit run --all-corners`` writes every process at -40, 27 and 125 C and tt_025C_1v80, 16 libraries. Each run compares the unmet figures of the corners and processes that it built with the rows of signoff/pending and leaves the rows of other corners alone, so the list holds the index refinement misses of both sets: those of the CI sample, judged by every CI run, and those of the other corners of ``--all-corners``, from its run at commit a1e1113 on 6 workers on 2026-12-21, which wrote all 16 libraries with no cell left out (doc/chains.rst). ``signoff run signoff/umfit-all-corners.toml`` on those libraries (2026-12-21, at commit 5b9421c, not part of CI) ended SIGNOFF PASS: lock 1 of 1, liberty 304 of 304, logic 80 of 80, arcs 1051 of 1051, with each input pin driven by the edges that its library names, and reference at tt_025C_1v80 and tt_027C_1v80 (kit medians 8.92% and 8.88%), the only corners of the 16 at which the kit ships the cells. The worst arc share of its bound was 0.90 (xor2_1 at ss_125C_1v80, between grid points), and the least of the corners' worst 0.18 (fs_n40C_1v80).

.. list-table::
   :header-rows: 1

   * - corner
     - purpose
   * - tt_025C_1v80
     - the kit's shipped tables exist here, so signoff compares the median error with them
   * - ff_n40C_1v80, ss_125C_1v80
     - the fastest and the slowest ends
   * - sf_027C_1v80, fs_027C_1v80
     - the skewed processes
   * - tt_047C_1v80, ss_n33C_1v80
     - temperatures that no surrogate trained on

A corner name with a process that the kit lacks, or a temperature past -40 C or 125 C, is refused before any run.

Arc decks
---------

Each input pin of a cell at a process corner is one circuit (``umfit/decks/arc.sp``): the models, the kit's cell netlist, one cell with its input driven by a pulse source, each side input on a source of its own, and a capacitor on the output. An ngspice session in pipe mode sources the circuit once, and every point is then a request of its own (``umfit/decks/arc.control``) that resets the circuit, sets the temperature, sets the supply, the side inputs, the pulse and the load with ``alter``, runs one transient and writes it with ``wrdata``. A request sets every value it depends on, so its result is the same whichever session serves it and whatever that session ran before. The sessions and their worker threads are described under Simulation below.

Each point drives one input pulse that rises first. Its edges are those that a stage of the cell's own kind gives the next in a closed ring, rather than a straight ramp or one shape for every cell, because the shape of a stage's input moves its delay as much as its slew does. A ring of 11 stages of each cell is run at tt_025C_1v80, sf_n40C_1v80 and fs_125C_1v80 (``umfit fit --waveforms``), first at a guessed period of 3 ns and then for 6 of its own periods with the time step capped at a 1000th of the period, and its last whole rising and falling edges are recorded at 29 shares of the swing from 0.2% to 99%. Each share is taken about the edge's 50% crossing, the last crossing before it and the first after, because a neighbouring stage's switching bumps a node at its rail across the smallest shares well before its own edge. An edge is carried to both rails at its end slopes and put in units of its 20% to 80% time, and the cell's edges are the mean of the three corners. lib/timing/waveforms.json holds them with each ring's edges and the period that timed its run, and ``umfit run`` and ``umfit check`` run one ring of each cell again, inv_1 and clkinv_4 at tt_025C_1v80, nand2_1 and xor2_1 at sf_n40C_1v80 and nor2_2 at fs_125C_1v80, and compare every share within 2e-4 of an edge's 20% to 80% time (``waveform.replay_share``). The cells' edges differ: nor2_2's falling output takes 0.24 of its 20% to 80% time to move its first 5% of the swing where its rising output takes 0.07, and xor2_1's edges reach their far rail within about 3.4 units where clkinv_4's take 4 to 5.1. doc/chains.rst gives the measurements that chose these edges over one mean shape, at which corners, and how they hold at the others.

A rising edge is scaled so that it crosses 20% and 80% exactly one slew apart, by ``slew_derate_from_library`` and the header's slew thresholds, and a falling edge is given by the share of the swing that it has moved. Each library carries every cell's two edges as named ``normalized_driver_waveform`` groups at 5 ps, 100 ps and 1.5 ns, and every input pin of the cell names them as its ``driver_waveform_rise`` and ``driver_waveform_fall``. signoff/umfit.toml gives signoff no ``[models] waveform``, so signoff drives each pin with the edges that its library names, and a run with one pin given another edge changed that pin's arcs alone, with a falling edge read as the share moved. The input holds each level until the output has settled, which is judged from a pessimistic output slew per farad. The transient step is limited to 1/200 of the straight ramp of the same slew plus the expected output transition. In a run of inv_1 at tt and 25 C on 2026-12-19, a limit of 1/50 moved the output transition at 1.5 ns and 0.5 fF by 6%, and 1/200 came within 0.2% of a limit of 1/1000.

Measurement
-----------

``wrdata`` writes the input voltage, the output voltage, the input source current and the supply current of each point, and umfit measures them in Python. Delay runs from the input's crossing of its delay threshold to the output's crossing of its own, and may be negative for a slow input on a small load (inv_1 falling at 1.5 ns and 0.5 fF at tt 27 C, driven by its own rising edge, gives about -47 ps in ``tests/test_timing_surrogate.py``). Transition runs between the slew thresholds, divided by the slew derate. A point fails when the output never crosses a threshold, crosses its delay threshold more than once, or has not settled within 2% of its rail before the next edge. A failed point fails its request, and nothing of it is cached or replaced by a default.

Each input pin carries two kinds of capacitance. ``capacitance`` is the charge drawn from the driving source over each whole edge, divided by the supply, at 50 ps into 2 fF, and the mean of the two edges is written. ``tests/test_capacitance.py`` compares inv_1 at 100 ps and 2 fF with the mean small-signal input capacitance of its own AC run over the input swing, within 5%. In a run of those two decks on 2026-12-19 the charge gave 2.056 fF on the rising edge and 2.054 fF on the falling one, and the AC run 2.046 fF.

``rise_capacitance`` and ``fall_capacitance``, which OpenSTA uses for a load's delay and slew, are the charge drawn from the driving source until the input has moved 75% of its swing (``measure.LOAD_SHARE``), over the voltage that it has moved by then. A gate's input draws most of the charge that its switching output couples back through the gate only after its own input has passed its switching point, so the charge over the whole swing overstates the load that a driver sees while it switches. clkinv_4's input at tt 25 C, driven by its own falling edge at a stage's slew, draws 8.99 fF over the swing, 7.18 fF up to the far slew threshold (80%), 7.07 fF up to 75% and 6.35 fF up to the delay threshold (the runs of doc/chains.rst). A driver's delay sees the charge up to its delay threshold and its output slew the charge up to its far slew threshold, and one capacitance must serve both, so the level lies between the two. doc/chains.rst gives the runs that chose it, and signoff's check that a pin's capacitance lies within a factor of 1.35 of its charge over the swing, which 65% failed at ss_n40C_1v80. The pin is measured where a stage of its own kind drives it: the input slews are the fixed point of the cell's own output transitions (``timing.stage_slews``), the load is the cell's own input, measured once at the swing's capacitance and once more at the first result, and side inputs are set so that they toggle the output. The input capacitance of the direct grid (``umfit liberty --direct``) is measured the same way, with the grid's transitions in place of the surrogate's. ``tests/test_capacitance.py`` compares inv_1's charge with one that ngspice integrates with its own measures in a deck of its own, within 1%.

Stage chains
------------

The driver waveforms and the level of the pin capacitance were chosen on the stage chains, whose stages must match ngspice within 5% or 2 ps, at three named corners, and are judged at the 13 others of ``umfit run --all-corners`` and at the seven corners that CI times (doc/chains.rst). The table of candidates that chose the waveform of the previous work, one mean shape taken at tt 25 C and ss 125 C, is kept for its record: the worst stage of each cell at tt_025C_1v80 in chains with one lead and one load cell, as a share of the bound.

.. list-table::
   :header-rows: 1

   * - input edge and pin capacitance
     - inv_1
     - nand2_1
     - nor2_2
     - clkinv_4
     - xor2_1
   * - straight ramp, charge over the swing
     - 0.22
     - 1.08
     - 0.32
     - 1.11
     - 1.01
   * - straight ramp, charge to the far slew threshold
     - 1.09
     - 2.83
     - 0.82
     - 2.16
     - 1.11
   * - one mean shape, charge over the swing
     - 2.28
     - 1.99
     - 1.49
     - 2.37
     - 1.48
   * - one mean shape, charge to the delay threshold
     - 0.74
     - 0.63
     - 0.66
     - 0.61
     - 0.51
   * - one mean shape, charge to the far slew threshold
     - 0.97
     - 0.33
     - 0.77
     - 0.62
     - 0.87

Internal power
--------------

The internal energy of an edge is the energy drawn from the supply (``vsupply``, to which VPWR and VPB connect) over its half of the pulse, less what the supply spent charging the load and less leakage. The first half runs from 0 s to the input's 99.9% crossing as it starts to fall, and the second half from there to the end. The load's share is its capacitance times VDD times the output's swing in that half, which is counted only where the output rises, since a falling output discharges the load to ground. The leakage of the state before the input's 50% crossing and of the state after it is subtracted, each over its part of the half. Both states are read from operating points, the input low from the transient's own at 0 s and the input high from an ``op`` that each request runs first with the input held high. Samples between the edges are never used for leakage, since the trapezoidal method makes the supply current alternate there by up to microamperes from one sample to the next (design review, finding 38).

The energies are measured in the same requests as the delays, so the timing surrogate fits them from its training points without a run of their own, and they are written as ``rise_power`` and ``fall_power`` tables of an ``internal_power`` group on the output pin, with the arc's ``related_pin`` and ``when``, in the library's energy unit (capacitive_load_unit times voltage_unit squared, pJ for the kit's header). A falling output's internal energy is negative for every cell at 100 ps and 5 fF, because the supply takes charge back through the pull-up's gate coupling while the input rises (inv_1 at tt 27 C: -1.89 fJ falling, 4.74 fJ rising). An arc whose energy model misses its own bound (doc/timing_surrogate.rst, Internal energy) carries no ``internal_power`` group in any library of that process, and stands in ``signoff/pending`` as ``project:energy:CELL/PROCESS`` with its measured error; its timing tables are still written. ``umfit run`` reads every library that it writes back and fails where an arc without ``internal_power`` has no such row, or an arc with one has (design review, finding 52).

``umfit run`` and ``umfit check`` compare each cell's stored surrogate at tt_025C_1v80 with a second simulation at one point of the table grid (the middle entries of the first 8-point slew and load indexes). Every cell is compared, whether or not its arc carries ``internal_power`` at tt, since the check judges the energies that the training points measured. That simulation is a circuit of its own (``umfit/decks/energy.sp``, with the request ``umfit/decks/meter.control``), run in a session and cached by its text like the arc decks. It integrates the supply's power with a behavioural source into a 1 fF capacitor, reads the windows with ``meas``, and reads the state with the input held high from a second copy of the cell on a supply of its own. Each edge must agree within 5% of the meter's value or 0.05 fJ, whichever is larger. In runs at tt 27 C, 100 ps and 5 fF, the measurement and the meter agreed within 0.1% for every cell, while inv_1's rising and falling energies differed by 6.6 fJ, so a swapped edge fails (``tests/test_power.py``).

Leakage
-------

Leakage is the power drawn from the supply at the operating point of each input state of the cell, every input of the cell driven (inv_1 and clkinv_4 two states, the others four). Each state is a request on the cell's arc circuit with the input and side sources set to its levels and ``option gmin=1e-19``, and a second request at 1e-21 S must give the same power within 1% (design review, findings 21 and 51), or the cell fails and is left out. At ngspice's default of 1e-12 S the conductance across the off junctions adds about 1.8 pA at 1.8 V, more than the channel's leakage at -40 C. At 1e-17 S, where the device sweeps run, the conductance across the junctions of nand2_1's off stack still took 1.2% of its 11.44 fA with both inputs low at ss -13 C, and left the cell out of that library. The device sweeps stay at 1e-17 S, which carries 0.018 fA across a junction at 1.8 V; a single transistor has no stacked node for it to bias, and the hand check below compares the cell at 1e-19 S with the swept transistors within 0.02%. Every arc request sets 1e-12 S again, although a run on ngspice 45 showed that ``reset`` drops the option. The library holds a ``leakage_power`` group with its ``when`` (``!A&B`` and so on) for every state and ``cell_leakage_power`` as their mean, in the header's leakage_power_unit.

In a run of every cell at ss -13 C, ss -40 C, tt 25 C, ff -40 C, sf 27 C, fs 27 C, ss 125 C and ff 125 C (commit a62c808, 2026-12-21), the pair of gmin readings furthest apart was nand2_1 with A low and B high at ss -40 C, at -0.21%, and nand2_1 with both inputs low at ss -13 C read 11.44 fA at both gmins and at 1e-23 S. ``umfit run`` and ``umfit check`` compare inv_1 with a hand calculation at sf and fs 27 C. With A low the nfet is off across the whole supply and the pfet is on with no drain bias, so the cell leaks VDD times the nfet's drain current at VGS = 0 and VDS = VDD, and with A high it leaks what the pfet_01v8_hvt does. Those transistors are nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1/0.15, the short geometries of the device sweeps, and each state must agree with VDD times the swept current within 1%. At sf the two off currents are 1.08 pA and 1.51 pA, 29% apart, so a swapped state fails, and in the runs that set the bound the largest difference was +0.15% (fs, state A low) with the cell at gmin 1e-17 S, and +0.02% with the cell at 1e-19 S in the run above. The swept currents stay those of the device sweeps at 1e-17 S.

Conditions and failed runs
--------------------------

A corner is refused before any run when its temperature lies outside -40 C to 125 C, the range over which the kit's models are qualified, or when its supply is not positive or lies above 1.95 V, the highest supply among the kit's sky130_fd_sc_hd corners (ff_100C_1v95 and ff_n40C_1v95). Every failed request is reported with its deck (``failed.sp`` in its session folder), the point (name, slew and load) where the measurement stopped, and the first error line or the reason. A batch in which several requests fail reports each of them. A cell that does not switch at the requested supply fails in this way. In a run of inv_1 at 0.3 V and tt 25 C on 2026-12-19, the output stayed between 0.298 V and 0.311 V through the first edge of the max_capacitance search and never crossed its 0.15 V threshold. The command then names each failed cell, leaves it out of the library and exits with status 1, and where no cell is left it writes no library. ``tests/test_cli.py`` runs inv_1 at 0.3 V, where the timing surrogate's first max_capacitance search (at -40 C) fails.

Library header
--------------

The header of the shipped ``sky130_fd_sc_hd__tt_025C_1v80.lib`` is read with the liberty-parser package, up to its first cell. Its units, delay and slew thresholds, slew derate, default_max_transition and voltage map are written back with their read values. The operating conditions and nominal values are those of the corner being written. The same header serves every process, because the kit ships no Liberty for sf and fs and ships ff and ss only at other supplies. Every shipped ff and ss header agrees with it on thresholds, units and derate, and those at 1.5 V and above on default_max_transition, while the ss headers below 1.5 V relax it to 5 ns or 10 ns (``tests/test_header.py``).

The library is built as liberty-parser's ``Group`` and ``Attribute`` objects, and the package writes the text. Table rows are passed as strings of 7 significant digits, because the package would write numbers with six decimals.

Index grids
-----------

The slew index runs from 5 ps to 1.5 ns and the load index from 0.5 fF to the cell's max_capacitance, each from 8 geometric points. Every interval middle, and every middle between four grid points, is evaluated and compared with bilinear interpolation of the grid, as a table look-up would make it. An interval whose middle misses the larger of 1.5% and 0.7 ps is split evenly, the worst interval first. A round spends at most half of the points that an axis has left before its limit, so that later rounds can still reach an interval that stays out. The values come from the timing surrogate, with at most 16 points an axis. ``umfit liberty --direct`` simulates every grid point and middle instead, at most 14 points an axis.

max_capacitance is the load at which the slower output transition reaches default_max_transition (1.5 ns) with an input slew of 1.5 ns. The direct search reads it off 48 geometric loads from 5 fF to 2 pF by linear interpolation between the two loads that bracket it, and on the direct grid the corner at 1.5 ns and max_capacitance must give back 1.5 ns within 1%. The timing surrogate finds it on its own prediction and checks it against one direct run (doc/timing_surrogate.rst).

Simulation
----------

Reading ``libs.tech/combined/sky130.lib.spice`` costs 7 to 12 CPU seconds, against about 0.1 s for an arc transient and 0.02 s for a reset, so no run loads the models for a single point. One pool of worker threads (``UMFIT_WORKERS``, by default one a core) serves a whole command, and each worker drives its own ngspice processes in pipe mode (``ngspice -p``), one a circuit, each with one thread. A circuit is loaded by its home worker and kept there for the whole command. A worker with nothing of its own to do loads another worker's circuit only when that circuit's queue holds more than a load's worth of work, measured from the loads and requests so far, and only while the loads of the command stay within its circuits plus its workers. A pool keeps at most 64 sessions (about 80 MB each). Above that it closes the least recently used session that a second worker holds, and a circuit's home session only for a new circuit's own load while that circuit's next load stays within the circuits plus the workers; a second worker loads a circuit only where its session fits (finding 45).

Each request ends at an echoed marker, matched as a whole line, because pipe mode echoes every command line and the marker's own ``echo`` would otherwise end it early. stderr is merged into stdout, so an error line always arrives before the marker. A line asking "y/n ?" (ngspice's question after a parameter error), an error line, a session that exits, a missing or unreadable output, or no marker within 600 s fails the request. Its session is then killed, ``failed.sp`` (the circuit and the request as ``ngspice -b`` would read them) is written beside it, and the error names that deck and the point. The worker's next request on that circuit starts a new session. A non-finite number is refused before a request is written. Switch values are never changed with ``alterparam`` in a session, because ``reset`` keeps them (design review, finding 28), so a circuit with other switch values is a circuit of its own.

A request's result does not depend on the worker or session that serves it, so the written files do not depend on the number of workers. ``umfit fit --devices`` followed by ``umfit liberty --corner tt --temp 25 --vdd 1.8`` was run on 2026-12-20 with 1, 2 and 8 workers, each on a fresh cache. The stored device surrogates, ``validation.csv`` and ``umfit__tt_025C_1v80.lib`` of the three runs were identical byte for byte, and the library was identical to the committed sample. These runs are not part of CI, where ``tests/test_session.py`` compares the results of 1, 2 and 8 workers on small circuits whose queues make the workers share a circuit.

The CPU time of each load and each request is read from the kernel's accounting of the session's own threads (``/proc/PID/task/*/schedstat``) before and after, since the resource usage of a child is only counted once it has exited. ``umfit`` prints a ``budget:`` line for each part with its model loads, the requests run and cached, and the ngspice CPU seconds, and a last line for the whole command.

The same slice, inv_1 and nand2_1 at tt_025C_1v80 from a fresh cache on 2 workers (cores pinned with ``taskset``), was run at the parent commit (one ``ngspice -b`` process a deck) and with sessions, one after the other in one run on 2026-12-20. A wrapper on ``PATH`` counted the ngspice processes and their CPU time.

.. list-table::
   :header-rows: 1

   * - run
     - ngspice processes (model loads)
     - requests or decks
     - ngspice CPU time (s)
     - wall time (s)
   * - parent commit, one ``ngspice -b`` a deck
     - 19
     - 19 decks of 1556 points
     - 295
     - 170
   * - sessions
     - 3
     - 1556 requests
     - 213
     - 148

Both runs wrote the same library, byte for byte. The loads fell from 19 to one a circuit, but a request costs more than a point inside a deck, about 0.02 s of reset and the exchange with the session, so the CPU time fell by 28% and the wall time by 13%. The rest of the wall time is the measurement and the index refinement in Python between rounds.

The whole of ``.ci/run`` was run on 2026-12-20 on clean clones held to 2 cores with ``taskset``, first at the parent commit of the sessions (931c7b4) and an hour later at commit c6c5738, with nothing else running. The same parent commit had taken 1256 s on this machine in the run that closed the device surrogate work, so the machine ran at about half that speed on this day.

.. list-table::
   :header-rows: 1

   * - part
     - parent, ``ngspice -b`` a deck (s)
     - sessions (s)
   * - install
     - 71
     - 70
   * - unit tests
     - 162 (324 tests)
     - 199 (364 tests)
   * - device sweeps
     - 64
     - 48
   * - extraction and plots
     - 63
     - 41
   * - tt_025C_1v80 of inv_1 and nand2_1
     - 196
     - 122
   * - device checks
     - 37
     - 25
   * - device surrogate
     - 585
     - 228
   * - device surrogate validation
     - 193
     - 35
   * - signoff with 6 planted faults
     - 1071
     - 667
   * - total
     - 2451
     - 1446

The surrogate's time is now almost all Gaussian-process fitting, and the faults' time is mostly the rebuilds of the kelvin fault (Liberty at 398 C) and of the lvt fault (the whole device surrogate). Part of the gain in extraction, the surrogate and its validation comes from a faster subthreshold window search and from predicting every candidate temperature in one pass, neither of which changed a result.

CI budget
---------

The whole of ``.ci/run`` was run on a clean clone of commit 5b9421c in a sibling folder of the project, with an empty HOME on 2026-12-21, held to 2 cores with ``taskset``, while ``signoff run signoff/umfit-all-corners.toml`` ran on the other six cores. It ended SIGNOFF PASS with lock 2 of 2, rebuilt 1 of 1, arcs 458 of 458 and the six planted faults caught, in 2388 s, within the 45 minutes that the chains at seven corners were given so that the parameter map and the inversion still fit in 60.

.. list-table::
   :header-rows: 1

   * - part
     - count
     - time (s)
   * - install
     - venv and packages
     - 68
   * - unit tests
     - 813 tests on 2 pytest workers
     - 333
   * - device sweeps and extraction
     - 10 circuits, 30 requests, 180 curve sets
     - 96
   * - replay of the driver waveforms
     - 5 rings, 5 model loads
     - 41
   * - replay of the committed timing surrogates
     - 25 surrogates, 25 model loads, 200 requests
     - 153
   * - seven libraries
     - 71 requests each, 3 model loads at each of the five processes
     - 149
   * - stage chains at the seven corners
     - 5 cells each, 70 STA runs, 45 model loads, 105 requests, 709 ngspice CPU s (366 loading)
     - 431
   * - fresh training of tt inv_1 and its check
     - 121 points, 27 points off its grid
     - 57
   * - device, max_capacitance, leakage and energy checks
     - 11 model loads, 261 requests
     - 92
   * - device surrogate and its validation
     - 10 circuits, 110 requests
     - 256
   * - signoff with 6 planted faults
     - 7 checks
     - 682
   * - total
     -
     - 2388

The default job loaded the models 113 times for its 111 circuits on 2 workers and spent 1602 ngspice CPU seconds. Three changes keep the chains within this budget. A path deck's circuit holds neither the temperature nor the source, so the corners of one process share their circuits, and ``umfit run`` builds the corners of one process one after the other so that their sessions are still loaded: tt_047C_1v80 and ss_n33C_1v80 loaded nothing, and five ring circuits came loaded from the replay of the driver waveforms, 45 loads for the 70 that seven corners of circuits of their own would take. The path decks' step limit is 0.5 ps, which cost two thirds of the CPU time of 0.25 ps. The kelvin fault's rebuild trains inv_1 alone, whose arc is the item that it must fail, in 95 s of the 641 s of the faults, against 454 s to 519 s for the five tt surrogates before; the kelvin fault's ``make check`` took 320 s, most of it the device checks at the wrong temperature. The earlier run of commit 31176a7 on the same day, which failed one arcs item, took 2889 s, with the chains at 636 s and a unit test that ran the replay of all 15 rings.

Cache
-----

Measured results are cached under ``build/cache`` (or ``$UMFIT_CACHE``), one entry a request, by the SHA-256 of the deck text as ``ngspice -b`` would read it (the circuit followed by the request as its control block), the ngspice version line, the path, size and modification time of every model file that the circuit's ``.lib`` line reads, and a digest of the code that turns a run's outputs into its result (``spice.py``, ``measure.py``, ``power.py``, ``devices.py``, ``chain.py`` and ``checks.py``), so that a change there never returns a result of the old code (design review, finding 40). A change in any of those files therefore runs every deck afresh. The cache is local to a machine, since its keys hold paths and modification times, while the committed timing surrogates are judged by a digest of content alone (doc/timing_surrogate.rst, Committed surrogates). An entry holds the result and the CPU seconds of the request that made it. It is written to a temporary name in the cache folder and renamed when complete, so an interrupted write leaves no entry. A request that fails is never cached. Since a device sweep is one request a temperature, the sweeps, the device surrogate, its validation and ``--full-grid`` share their entries.
