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
     - tt_025C_1v80, tt_047C_1v80
   * - sky130_fd_sc_hd__nand2_1
     - A to Y, negative_unate
     - B = 1
     - ``!(A&B)``
     - tt_025C_1v80, tt_047C_1v80
   * - sky130_fd_sc_hd__nor2_2
     - A to Y, negative_unate
     - B = 0
     - ``!(A|B)``
     - tt_025C_1v80, tt_047C_1v80
   * - sky130_fd_sc_hd__clkinv_4
     - A to Y, negative_unate
     - none
     - ``!A``
     - tt_025C_1v80, tt_047C_1v80
   * - sky130_fd_sc_hd__xor2_1
     - A to X when B, negative_unate
     - B = 1
     - ``(A&!B)|(!A&B)``
     - tt_025C_1v80, tt_047C_1v80

Only the ring arc is characterised, so the B arcs of nand2_1, nor2_2 and xor2_1 are absent from the library and a path through B is not timed. The timing sense is derived from the function with the side input applied. An arc whose pin is not unate in the cell's function carries its held side state as ``when``, so xor2_1's A to X arc is written with ``when : "B"``, and the other four cells' arcs carry none. The tables of both corners are written from the timing surrogate (doc/timing_surrogate.rst).

Arc decks
---------

Each input pin of a cell at a process corner is one circuit (``umfit/decks/arc.sp``): the models, the kit's cell netlist, one cell with its input driven by a pulse source, each side input on a source of its own, and a capacitor on the output. An ngspice session in pipe mode sources the circuit once, and every point is then a request of its own (``umfit/decks/arc.control``) that resets the circuit, sets the temperature, sets the supply, the side inputs, the pulse and the load with ``alter``, runs one transient and writes it with ``wrdata``. A request sets every value it depends on, so its result is the same whichever session serves it and whatever that session ran before. The sessions and their worker threads are described under Simulation below.

Each point drives one input pulse that rises first. The edges are straight ramps whose full span is the table slew times ``slew_derate_from_library``, divided by the share of the swing between the slew thresholds (0.6 for 20% to 80%). The input holds each level until the output has settled, which is judged from a pessimistic output slew per farad. The transient step is limited to 1/200 of the input ramp plus the expected output transition. In a run of inv_1 at tt and 25 C on 2026-12-19, a limit of 1/50 moved the output transition at 1.5 ns and 0.5 fF by 6%, and 1/200 came within 0.2% of a limit of 1/1000.

Measurement
-----------

``wrdata`` writes the input voltage, the output voltage and the input source current of each point, and umfit measures them in Python. Delay runs from the input's crossing of its delay threshold to the output's crossing of its own, and may be negative for a slow input on a small load (inv_1 falling at 1.5 ns and 0.5 fF gave -62.9 ps at tt and 25 C in the same run). Transition runs between the slew thresholds, divided by the slew derate. A point fails when the output never crosses a threshold, crosses its delay threshold more than once, or has not settled within 2% of its rail before the next edge. A failed point fails its request, and nothing of it is cached or replaced by a default.

Input capacitance is the charge drawn from the driving source over each whole edge, divided by the supply. Every input is driven at 100 ps and at 1 ns into 2 fF at the corner being written, side inputs in circuits of their own with the other inputs set so that they toggle the output, and the median of the two is written for each edge. On the direct grid (``umfit liberty --direct``) the arc's own input takes the median over every grid point instead. ``tests/test_capacitance.py`` compares inv_1 at 100 ps and 2 fF with the mean small-signal input capacitance of its own AC run over the input swing, within 5%. In a run of those two decks on 2026-12-19 the charge gave 2.056 fF on the rising edge and 2.054 fF on the falling one, and the AC run 2.046 fF.

Conditions and failed runs
--------------------------

A corner is refused before any run when its temperature lies outside -40 C to 125 C, the range over which the kit's models are qualified, or when its supply is not positive or lies above 1.95 V, the highest supply among the kit's sky130_fd_sc_hd corners (ff_100C_1v95 and ff_n40C_1v95). Every failed request is reported with its deck (``failed.sp`` in its session folder), the point (name, slew and load) where the measurement stopped, and the first error line or the reason. A batch in which several requests fail reports each of them. A cell that does not switch at the requested supply fails in this way. In a run of inv_1 at 0.3 V and tt 25 C on 2026-12-19, the output stayed between 0.298 V and 0.311 V through the first edge of the max_capacitance search and never crossed its 0.15 V threshold. The command then names each failed cell, leaves it out of the library and exits with status 1, and where no cell is left it writes no library. ``tests/test_cli.py`` runs inv_1 at 0.3 V, where the timing surrogate's first max_capacitance search (at -40 C) fails.

Library header
--------------

The header of the shipped ``sky130_fd_sc_hd__tt_025C_1v80.lib`` is read with the liberty-parser package, up to its first cell. Its units, delay and slew thresholds, slew derate, default_max_transition and voltage map are written back with their read values. The operating conditions and nominal values are those of the corner being written.

Index grids
-----------

The slew index runs from 5 ps to 1.5 ns and the load index from 0.5 fF to the cell's max_capacitance, each from 8 geometric points. Every interval middle, and every middle between four grid points, is evaluated and compared with bilinear interpolation of the grid, as a table look-up would make it. An interval whose middle misses the larger of 1.5% and 0.7 ps is split evenly, the worst interval first. A round spends at most half of the points that an axis has left before its limit, so that later rounds can still reach an interval that stays out. The values come from the timing surrogate, with at most 16 points an axis. ``umfit liberty --direct`` simulates every grid point and middle instead, at most 14 points an axis.

max_capacitance is the load at which the slower output transition reaches default_max_transition (1.5 ns) with an input slew of 1.5 ns. The direct search reads it off 48 geometric loads from 5 fF to 2 pF by linear interpolation between the two loads that bracket it, and on the direct grid the corner at 1.5 ns and max_capacitance must give back 1.5 ns within 1%. The timing surrogate finds it on its own prediction and checks it against one direct run (doc/timing_surrogate.rst).

Simulation
----------

Reading ``libs.tech/combined/sky130.lib.spice`` costs 7 to 12 CPU seconds, against about 0.1 s for an arc transient and 0.02 s for a reset, so no run loads the models for a single point. One pool of worker threads (``UMFIT_WORKERS``, by default one a core) serves a whole command, and each worker drives its own ngspice processes in pipe mode (``ngspice -p``), one a circuit, each with one thread. A circuit is loaded by its home worker and kept there for the whole command. A worker with nothing of its own to do loads another worker's circuit only when that circuit's queue holds more than a load's worth of work, measured from the loads and requests so far, and only while the loads of the command stay within its circuits plus its workers. A pool keeps at most 64 sessions (about 80 MB each) and closes the least recently used above that.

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

Cache
-----

Measured results are cached under ``build/cache`` (or ``$UMFIT_CACHE``), one entry a request, by the SHA-256 of the deck text as ``ngspice -b`` would read it (the circuit followed by the request as its control block), the ngspice version line, and the path, size and modification time of every model file that the circuit's ``.lib`` line reads. An entry holds the result and the CPU seconds of the request that made it. It is written to a temporary name in the cache folder and renamed when complete, so an interrupted write leaves no entry. A request that fails is never cached. Since a device sweep is one request a temperature, the sweeps, the device surrogate, its validation and ``--full-grid`` share their entries.
