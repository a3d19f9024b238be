# umfit

umfit sweeps the sky130_fd_pr devices in ngspice and extracts their compact parameters, and it characterises the ring-oscillator stages of sky130_fd_sc_hd and writes Liberty that OpenSTA and Yosys read. Every number comes from the project's own ngspice runs on the sky130A PDK under `$PDK_ROOT`, which must be set, with the kit's plain cell netlists and `libs.tech/combined/sky130.lib.spice`. Gaussian-process surrogates predict the device parameters and ID tables, and the delay, transition and internal energy of each ring stage's arc at every process corner (tt, ff, ss, sf, fs), at any temperature from -40 C to 125 C. Liberty is written from the timing surrogate at the requested corner and temperature, with leakage for every input state from DC runs. An arc carries internal_power only where its energy model meets 5% or 0.05 fJ on its last training round and against direct runs between the index points of its tables at eight temperatures; no arc of the committed surrogates does yet, and each stands in signoff/pending (doc/timing_surrogate.rst, Internal energy). Each cell's input is characterised with the rising and falling edges that a stage of its own kind gives in a closed ring (lib/timing/waveforms.json), which each library names for the pin as its driver waveform. The timing surrogates of the five processes at 1.8 V are committed models (lib/timing/), so a fresh clone writes a library at any corner and temperature with only the direct runs of max_capacitance, pin capacitance and leakage, and the stage chains that judge it: `umfit liberty --corner fs --temp 88 --vdd 1.8` wrote and chained all five cells in 92 s on a fresh clone of commit f7c869f with an empty cache, held to 2 cores with `taskset` (19 model loads, 530 requests, 153 ngspice CPU s, 77 of them the chains' and 40 those of inv_1's energy tables, 2026-12-22). Every library that umfit writes is a candidate until its cells' stage chains pass: each chain is timed in OpenSTA against ngspice runs of the decks that OpenSTA's `write_path_spice` writes, and the ring frequency predicted from it against a closed ring, and a cell that misses is left out of the published library with its measured error and the parts that make it up (doc/chains.rst). Yosys maps a small design with every published library, once with the whole library and once more for each cell that mapping leaves out, with the cells of its function marked `dont_use`, and every mapped netlist is proved equivalent to the design with the kit's Verilog models of the cells, so each cell of a library appears in a proved netlist (doc/synthesis.rst). The parameter map that the inversion of ring frequencies will solve is a committed model, lib/umfit_map.json: the frequencies of closed 5-stage rings of the five cells on the netlists that `signoff extract` writes from the kit's layout, at -40, 27, 70 and 125 C and 1.8, 1.5 and 1.2 V, and VTH and gm_max of nfet_01v8 and pfet_01v8_hvt, over 96 samples of seven of the kit's process switches and a wiring capacitance, with a quadratic regression of each figure (doc/parameter_map.rst). The inversion itself follows in later work. What is not built yet is listed in signoff/pending.

## Fresh machine

    make run     # creates .venv, installs umfit, sweeps and extracts the devices, replays the committed driver waveforms and timing surrogates, writes the libraries of the seven corners in signoff/umfit.toml and times their stage chains, maps a small design with each library in Yosys and proves it, replays part of the committed parameter map, trains tt inv_1 afresh and judges it off its grid, runs the device, max_capacitance, leakage and energy checks, fits and checks the device surrogate
    make test    # the same set-up, then the unit tests, the default job, signoff and the results

`make test` is what CI runs (`.ci/run`). It prints a `budget:` line with the count and time of each part, and ends with the pending list.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| OpenSTA (`sta`) | times the stage chains, writes their path decks and SDF, and reads the SDF back; reads the written Liberty (through signoff) |
| Yosys | maps a small design with every written library and proves the result equivalent to it (`umfit synth`), and reads the written Liberty (through signoff) |
| signoff | the project's sign-off, configured in signoff/umfit.toml; its `signoff extract` also writes the cells' netlists from the kit's layout for the parameter map |
| Python 3.10 or later | numpy, scipy, jinja2, liberty-parser, lark, tqdm, matplotlib, scikit-learn, threadpoolctl, pytest and pytest-xdist from PyPI, in .venv |

signoff is installed on the machine and is a tool the project needs. `make test` runs `signoff run signoff/umfit.toml` whole on what it has just built and fails when signoff fails. Its last line is the verdict, and only SIGNOFF PASS is signed off. After `umfit run --all-corners`, `signoff run signoff/umfit-all-corners.toml` judges all 16 libraries; CI does not run it. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists every figure not yet met and every part of the requirements not built yet.

## Commands

| command | result |
|---|---|
| `umfit sweep [--corners tt,ff] [--temps=-40,27,125]` | build/sweeps/CORNER.npz, ID-VG and ID-VD of the six devices at both geometries |
| `umfit extract [--tables doc/extraction_tables.rst]` | build/params.csv and build/plots/; prints every fit not accepted and exits 1 when there is one |
| `umfit check [--tables doc/device_checks_tables.rst]` | extracted VTH against BSIM4's vth and I_on against a DC operating point, both in circuits of its own, the device surrogate against direct sweeps at seven temperatures it never saw, one closed ring of each cell of the committed driver waveforms replayed in ngspice within 2e-4 of an edge's 20% to 80% time, 8 training points of every committed timing surrogate replayed in ngspice within 200 ppm, each cell's max_capacitance from the timing surrogate against a direct search at tt_025C_1v80, inv_1's leakage against VDD times its off transistor's swept current at sf and fs 27 C, and each cell's internal energy at tt_025C_1v80 against a supply energy meter in a deck of its own |
| `umfit fit --devices [--tables doc/surrogate_tables.rst] [--full-grid]` | build/surrogate/devices/ (one surrogate a corner and geometry, with validation.csv) and build/plots/surrogate_DEVICE.png; `--full-grid` runs the surrogate on a fresh cache, then sweeps all 35 grid temperatures on a fresh cache and pool of their own, and compares the ngspice CPU time and the error |
| `umfit fit --waveforms [--waveform-file lib/timing/waveforms.json]` | the committed driver waveforms: each cell's closed ring of 11 stages at tt_025C_1v80, sf_n40C_1v80 and fs_125C_1v80, its rising and falling edges and their mean; the timing surrogates trained on other waveforms are then stale |
| `umfit fit --timing [--corner tt,ff,ss,sf,fs] [--vdd 1.8] [--cells inv_1,nand2_1] [--refit] [--timing-surrogate lib/timing]` | lib/timing/PROCESS_SUPPLY_CELL.json, the committed timing surrogates, trained where missing or stale (or every one with `--refit`), every cell and process side by side |
| `umfit fit --timing --cells inv_1,nand2_1 --against-direct [--tables doc/timing_cost_tables.rst]` | the timing surrogate trained on a fresh cache against the direct grid of tt_025C_1v80 on a fresh cache and pool of its own, in points, requests and ngspice CPU seconds |
| `umfit liberty --corner ss --temp 125 --vdd 1.8 [--cells inv_1,nand2_1] [--direct] [--chains build/chains]` | build/lib/candidates/umfit__ss_125C_1v80.lib from the committed timing surrogate (where one is stale, from one trained afresh under build/surrogate/timing), or from direct runs on the index grid with `--direct`, with leakage and internal power (from the surrogate, only for an arc whose energy tables meet their bound against direct runs between their index points at eight temperatures, which the command runs first), the stage chains of its cells, and build/lib/umfit__ss_125C_1v80.lib without the cells whose chains miss, each printed with its measured error; a JSON summary beside each; exits 1 where a cell is left out, and writes no published library where every cell is |
| `umfit chain --corner tt --temp 25 --vdd 1.8 [--cells inv_1,nand2_1] [--library FILE]` | build/chains/CORNER/CELL/ (chain.v, the OpenSTA scripts and logs, dcalc.txt, the rewritten path decks path_rise.sp and path_fall.sp, chain.sdf, stages.csv and, for a cell with a missed stage, decomposition.csv) and build/chains/CORNER/frequency.csv, from build/lib/umfit__CORNER.lib by default; exits 1 where a stage misses 5% or 2 ps, a chain 10% or a frequency 10% of its closed ring, or where anything fails |
| `umfit chain --page doc/chains_tables.rst --run TEXT [--all-corners]` | the tables of the chains page from the files under build/chains of the corners of signoff/umfit.toml (or, with `--all-corners`, of `umfit run --all-corners`, without the stage tables), naming the run that made them |
| `umfit synth LIB [LIB ...] [--design FILE] [--out build/synth]` | build/synth/LIB/ for each library: parity_compare (umfit/sta/parity_compare.v, or `--design`) mapped by Yosys and ABC with the library's cells (map.ys, mapped.v, stat.json, the logs), mapped again in build/synth/LIB/cells/CELL/ for each cell that the first mapping leaves out, with the other cells of its function marked `dont_use`, every mapping proved equivalent to the design with the kit's Verilog models of the cells, and summary.json with the cells excluded and the cell counts of each mapping; exits 1 where a library fails to map, leaves a cell unmapped, draws a Yosys warning, is not proved, or holds a cell that no mapping uses (doc/synthesis.rst) |
| `umfit synth --page doc/synthesis_tables.rst --run TEXT` | the table of the synthesis page from the summaries of the libraries of signoff/umfit.toml's corners, naming the run that made them |
| `umfit map [--samples 96] [--map lib/umfit_map.json]` | the parameter map: the cells' netlists extracted by `signoff extract` into build/extracted/, a parameter file of each sample's switch values under build/map/parameters/, each ring of each sample run at 12 conditions and the transistors swept at 4 temperatures, each switch moved alone in the inv_1 ring, the regressions fitted, and the map written (doc/parameter_map.rst); exits 1 naming any run or fit that failed, and writes no map then |
| `umfit map --replay [--map lib/umfit_map.json]` | the map's 8 fixed (sample, ring) pairs and the 8 rings of its switch moves run again on the replay's own cache, every frequency, VTH and gm_max within 200 ppm of the stored value and every switch moving the inv_1 ring by more than 1000 ppm; exits 1 on a miss, a failed run or a missing or garbled map |
| `umfit map --page doc/parameter_map_tables.rst --run TEXT` | the tables of the parameter map page from the map, naming the run that made it |
| `umfit run [--corners tt_025C_1v80,ss_n33C_1v80] [--all-corners]` | the default job: sweep, extract, the committed timing surrogates (failing on a stale or missing one, with the command that regenerates it) and their replay, the energy tables of each committed surrogate whose last round passed against direct runs between their index points, the replay of the committed driver waveforms, liberty at each corner of signoff/umfit.toml (with `--all-corners`, every process at -40, 27 and 125 C and tt_025C_1v80) with the stage chains of every corner against its candidate library under build/lib/candidates/, whose cells that miss are left out of the published library, `umfit synth` with every published library, the replay of the committed parameter map, a fresh training of tt inv_1 judged against direct runs off its grid, the device, max_capacitance, leakage and energy checks, the device surrogate and its check, and a check that every unmet figure, every cell left out and every arc written without internal_power at the corners and processes it built is listed in signoff/pending, and that no row of theirs is met |
| `umfit results [--write doc/results.rst] [--plots build/plots]` | the kit median, the worst re-simulated arc of each corner of signoff/umfit.toml and of each cell, from signoff's report.json, and each cell's error against the kit's tables from the same run's models/reference.tt_025C_1v80.csv, drawn as build/plots/kit_error_CELL.png |

A temperature outside -40 C to 125 C, the range of the kit's models, or a supply that is not positive or lies above 1.95 V (the highest of the kit's sky130_fd_sc_hd corners) is refused before any run. A request that fails is named with its deck and point. A cell that cannot be characterised, or whose timing surrogate ends at its budget past the 5% or 2 ps bound, is left out of the library with its reason, and `umfit run` fails unless it stands in signoff/pending.

Every command runs ngspice in long-lived sessions (`ngspice -p`), one a circuit, which load the models once and then answer one request a point or temperature. One pool of worker threads serves the whole command, and its budget lines give the model loads, the requests and the ngspice CPU seconds of each part. doc/characterisation.rst describes the sessions and the cache.

Inside the Makefile umfit runs as `PYTHONPATH=. .venv/bin/python -m umfit`, so a copy of the project (as signoff makes for a planted fault) runs its own code. `UMFIT_WORKERS` (or `--workers`) sets the number of worker threads, each with its own ngspice sessions (default: the number of cores), `UMFIT_CACHE` moves the result cache from build/cache, and `UMFIT_QUIET` hides progress bars.

## Layout

| path | contents |
|---|---|
| umfit/kit.py | PDK paths, corner names, cell ports, LEF areas, model files that a deck loads |
| umfit/spice.py | deck rendering, output parsing, error lines, `SimulationError`, and `ngspice -b` runs for the tests |
| umfit/session.py | ngspice sessions in pipe mode: a circuit sourced once, requests answered in turn |
| umfit/cache.py | results keyed by deck text, measuring code, ngspice version and model files |
| umfit/pool.py | the worker threads and their sessions, with each circuit on a home worker, and Python processes for the surrogate fits |
| umfit/decks/ | circuit templates (devices.sp, arc.sp, ring.sp) and their requests (devices.control, arc.control, leakage.control, chain.control, ring.control), the energy meter (energy.sp, meter.control), and the parameter map's ring circuit (map_ring.sp), its requests (map_ring.control, map_sweep.control) and a sample's parameter file (map_parameters.spice) |
| umfit/sta/ | Tcl for OpenSTA: the chain (chain.tcl) and the SDF read-back (sdf.tcl); the Yosys scripts that map a design (map.ys, a template of the cells marked `dont_use`) and prove it (equiv.ys), and the design (parity_compare.v) |
| umfit/devices.py | device table, bias plans, sweep circuits and requests, sweep files, and the transistor curves of the parameter map's sweeps |
| umfit/extract.py | VTH, gm_max, slope factor, leakage, I_on, temperature coefficients and the acceptance rules |
| umfit/checks.py | the device checks and their own decks |
| umfit/surrogate.py | device surrogate: Gaussian processes over 1000/T, principal components of the ID tables, adaptive training, validation |
| umfit/plots.py | ID-VG, Arrhenius, surrogate and kit error plots |
| umfit/cells.py | the stage table: cells, functions, side inputs, sensitizing states and `when` |
| umfit/measure.py | edge delay, transition, recorded edge shapes, input charge and internal energy on waveforms |
| umfit/waveform.py | each cell's driver waveform: the committed file, its ring edges, their mean and their replay |
| umfit/power.py | leakage of every input state, inv_1's leakage against its transistors, and the energy meter |
| umfit/grid.py | index grids, the bilinear look-up and index refinement |
| umfit/timing.py | arc circuits and requests, the direct grid, max_capacitance, the timing surrogate and the tables written from it |
| umfit/liberty.py | header reader and Liberty writer, on liberty-parser's groups and attributes |
| umfit/chain.py | stage chains: Verilog, OpenSTA runs and their report, path deck rewriting, stage delays, closed rings and their edges, SDF, the decomposition of a missed stage |
| umfit/synth.py | Yosys runs of map.ys and equiv.ys, their checks, each cell's stand-ins from the functions of its library, and the table of doc/synthesis.rst |
| umfit/invert.py | the parameter map: the kit's switches, the sample box and parameter files, the ring and transistor circuits, the regressions, the map file and its replay |
| umfit/report.py | figures read from signoff's report.json, and the generated tables and results page of doc/ |
| umfit/flow.py | the stages of `umfit run`, sharing one pool |
| umfit/cli.py | the umfit command: arguments and verdicts |
| lib/ | the committed tt_025C_1v80 sample of the five cells, written from the timing surrogate by `umfit run` and compared with each rebuild by signoff, lib/timing/, the committed timing surrogates of the five processes at 1.8 V, generated by `umfit fit --timing --refit --corner tt,ff,ss,sf,fs`, and lib/timing/waveforms.json, the driver waveforms, generated by `umfit fit --waveforms`, both replayed in ngspice by `umfit run` and `umfit check`, and lib/umfit_map.json, the parameter map, generated by `umfit map --samples 96` and partly replayed by `umfit run` |
| doc/ | reference manual: device parameters, device surrogate, characterisation, timing surrogate, stage chains, synthesis, parameter map, design review, results |
| tests/ | pytest; tests/cases holds inputs written for the tests, tests/faults the planted bugs |
