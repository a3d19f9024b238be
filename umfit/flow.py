import functools
import json
import subprocess
import tempfile
import time
import tomllib
from dataclasses import replace
from contextlib import nullcontext
from pathlib import Path

from . import (cells, chain, checks, devices, extract, invert, liberty, plots, power, report, surrogate, synth,
               timing, waveform)
from .cache import Cache, cache_folder
from .kit import PROCESSES, Corner, Kit, KitError, parse_corner
from .pool import Pool, Processes
from .spice import SimulationError

CELLS = ("inv_1", "nand2_1", "nor2_2", "clkinv_4", "xor2_1")
HEADER_CORNER = "tt_025C_1v80"
SURROGATE = "build/surrogate/devices"
TIMING_SURROGATE = "build/surrogate/timing"
COMMITTED = timing.COMMITTED
CHAINS = "build/chains"


def budget(line, count, seconds):
    print(f"budget: {line}: {count}, {seconds:.0f} s", flush=True)


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"pending list {path} is missing")
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def listed_rows(open_keys, pending, prefix, scope=None):
    """An unmet figure must stand in the pending list under its key, and a met one must leave it; only keys
    with the prefix are compared and, given a scope, only those whose last part (a corner or process) this
    run built, since a row of a corner that the run did not build is neither met nor missed by it."""
    def judged(key):
        return key.startswith(prefix) and (scope is None or key.rsplit("/", 1)[-1] in scope)
    listed = {key for key in pending_keys(pending) if judged(key)}
    open_keys = {key for key in open_keys if judged(key)}
    return ([f"{key} is not met and not listed in {pending}" for key in sorted(open_keys - listed)]
            + [f"{key} is met but still listed in {pending}" for key in sorted(listed - set(open_keys))])


# timing surrogate and liberty

def timing_setup(pool, corner, cache=None):
    kit = Kit()
    return timing.Setup(kit, liberty.read_header(kit.liberty(HEADER_CORNER)), corner, cache or Cache(), pool)


def current_fit(folder, setup, name):
    """A stored surrogate whose training digest still holds; raises SurrogateError naming the file otherwise."""
    fit = timing.load_fit(folder, setup.corner.process, setup.corner.voltage, name, setup.thresholds)
    if timing.stale(setup, fit):
        path = timing.surrogate_path(folder, fit.process, fit.voltage, fit.name)
        command = timing.generator_command(folder, fit.process, fit.voltage, fit.name)
        raise timing.SurrogateError(f"{path} is stale: its training decks, the files they read, ngspice or the arc "
                                    f"code have changed since it was trained; regenerate it with {command}")
    return fit


def timing_fits(pool, processes, voltage, names, folder=TIMING_SURROGATE, refit=False, cache=None, committed=None):
    """Stored timing surrogates, the committed one first where a folder of them is given, with those missing or
    stale in both trained afresh into folder, every process side by side.

    Returns, for each process, its fits and the name and error of each cell whose training runs failed.
    """
    setups = {process: timing_setup(pool, Corner(process, 27.0, voltage), cache) for process in processes}
    sources = [item for item in (committed, folder) if item is not None]
    fits, wanted = {}, []
    for process, setup in setups.items():
        for name in names:
            if refit:
                wanted.append((setup, name))
                continue
            for source in sources:
                try:
                    fits[(process, name)] = current_fit(source, setup, name)
                    break
                except timing.SurrogateError as error:
                    print(f"{name} at {process}: {error}", flush=True)
            else:
                print(f"{name} at {process} {voltage:g} V: training afresh into {folder}", flush=True)
                wanted.append((setup, name))

    failed = []
    if wanted:
        started = time.monotonic()
        with Processes(pool.workers) as fitting:
            trained, failed = timing.train(wanted, fitting)
        seconds = time.monotonic() - started
        for process, name, error in failed:
            print(f"FAIL: timing surrogate of {name} at {process} {voltage:g} V: {error}", flush=True)
        for fit in trained:
            # read back, so that every later step uses the values at the precision of the file
            timing.save_fit(folder, fit)
            fits[(fit.process, fit.name)] = timing.load_fit(folder, fit.process, fit.voltage, fit.name,
                                                            setups[fit.process].thresholds)
            report_training(pool, fit, seconds)
        print(f"wrote {len(trained)} timing surrogates under {folder}")
        points = sum(len(fit.points) for fit in trained)
        budget(f"timing surrogates, {len(trained)} cells and processes",
               f"{points} points, {sum(pool.part(fit.part).seconds for fit in trained):.0f} ngspice CPU s", seconds)
    return {process: ([fits[(process, name)] for name in names if (process, name) in fits],
                      [(name, error) for failed_process, name, error in failed if failed_process == process])
            for process in processes}


def report_training(pool, fit, seconds):
    last = fit.rounds[-1]
    print(f"{fit.label}: {len(fit.points)} points in {len(fit.rounds)} rounds, stopped "
          f"{'within a third of the bound' if fit.stopped == 'converged' else 'at the budget'}, last round "
          f"{last.measured:.2f} of the 5% or 2 ps bound ({last.worst}); max_capacitance "
          + ", ".join(f"{capacitance * 1e15:.2f} fF at {temperature:g} C"
                      for temperature, capacitance in fit.end_capacitance), flush=True)
    check = fit.energy_check
    print(f"{fit.label}: internal energy of the last round against a fit made before it joined, worst "
          f"{check.measured:.2f} of the 5% or 0.05 fJ bound ({check.worst})", flush=True)
    budget(f"timing surrogate {fit.process} {fit.name}",
           f"{len(fit.points)} of {len(fit.box.grid())} points (limit {timing.BUDGET}), "
           f"{len(fit.rounds)} rounds of {timing.ROUND_POINTS}, {pool.part(fit.part)}", seconds)


def committed_fits(pool, processes, voltage, names, folder=COMMITTED):
    """The committed surrogates, none trained; returns, for each process, its fits, and a line for every file
    that is missing, unreadable or stale."""
    fits, problems = {process: [] for process in processes}, []
    for process in processes:
        setup = timing_setup(pool, Corner(process, 27.0, voltage))
        for name in names:
            try:
                fits[process].append(current_fit(folder, setup, name))
            except timing.SurrogateError as error:
                problems.append(str(error))
    if problems:
        command = timing.generator_command(folder, processes, voltage, names)
        problems.append(f"regenerate the committed surrogates with {command}")
    return fits, problems


def replay_cache():
    """The replay's own cache, which no training writes, so that its entries come from replay runs alone."""
    return Cache(cache_folder() / "replay")


def replay_fits(pool, fits, cache=None):
    """A fixed 8 training points of each stored surrogate simulated on the replay's own cache and compared with
    its values within 200 ppm; returns the exit status."""
    started = time.monotonic()
    cache = cache or replay_cache()

    def one(fit):
        setup = timing_setup(pool, Corner(fit.process, 27.0, fit.voltage), cache)
        try:
            return timing.replay(setup, fit)
        except (SimulationError, timing.SurrogateError) as error:
            return f"{fit.label}: {error}"

    outcomes = timing.side_by_side(one, fits)
    failed = 0
    for fit, outcome in zip(fits, outcomes):
        if isinstance(outcome, str):
            failed += 1
            print(f"FAIL: replay of {outcome}")
            continue
        line = (f"replay of {outcome.label}: {outcome.points} training points, worst {outcome.worst_ppm:+.1f} ppm of "
                f"the stored value ({outcome.worst}), bound {timing.REPLAY_PPM:g} ppm")
        if not outcome.passed:
            failed += 1
        print(("PASS: " if outcome.passed else "FAIL: ") + line)
    budget("timing surrogate replay", f"{len(fits)} surrogates, {len(fits) * timing.REPLAY_POINTS} points, "
                                      f"{pool.part('timing surrogate replay')}", time.monotonic() - started)
    return 1 if failed or not fits else 0


def judge_energy_tables(pool, fits, temperatures=None):
    """The internal energy tables of every fit whose last round passed and that is not judged yet, against direct
    runs off its training points at each temperature; the fits carry the judgement, and a fit that cannot be
    judged stays unjudged, so that no library writes its arc. Returns why each such fit, by its label, was not
    judged."""
    started = time.monotonic()
    temperatures = timing.ENERGY_TEMPERATURES if temperatures is None else temperatures
    wanted = [fit for fit in fits if fit.energy_tables is None and timing.last_round_passed(fit)]
    if not wanted:
        return {}

    def one(fit):
        setup = replace(timing_setup(pool, Corner(fit.process, 27.0, fit.voltage)), label="energy tables")
        try:
            fit.energy_tables = timing.energy_tables(setup, fit, temperatures)
        except (SimulationError, timing.SurrogateError) as error:
            return f"internal energy tables of {fit.label} not judged: {error}"
        return None

    problems = {fit.label: line for fit, line in zip(wanted, timing.side_by_side(one, wanted)) if line}
    for fit in wanted:
        judged = fit.energy_tables
        if judged is not None:
            verdict = "met" if judged.measured <= 1.0 else "missed, internal_power left out of its libraries"
            print(f"internal energy tables of {fit.label} against direct runs at {judged.points} points off the "
                  f"training points ({', '.join(f'{value:g}' for value in temperatures)} C): worst "
                  f"{judged.measured:.2f} of the 5% or 0.05 fJ bound ({judged.worst}), {verdict}", flush=True)
    for line in problems.values():
        print(f"FAIL: {line}", flush=True)
    budget("energy tables off the training points", f"{len(wanted)} surrogates, {pool.part('energy tables')}",
           time.monotonic() - started)
    return problems


# driver waveforms

def ring_edges_at(pool, pairs, periods, cache, part):
    """Each (corner, cell) ring's edges, run finely from the period given for it."""
    kit = Kit()
    jobs = []
    for (corner, name), period in zip(pairs, periods):
        circuit = chain.ring_circuit(kit, corner.process, cells.stage(name), corner.voltage)
        measure = functools.partial(chain.measure_ring_edges, vdd=corner.voltage)
        jobs.append((circuit, chain.shape_request(f"{name} ring edges at {corner.name}", corner.temperature, period,
                                                  measure)))
    return pool.run(jobs, cache, part, description="ring edges")


def fit_waveforms(pool, path=None, names=CELLS):
    """The driver waveform file from each cell's closed ring at the corners of waveform.CORNERS, each ring run
    first at a guessed period and then finely at its own."""
    started = time.monotonic()
    kit, part = Kit(), "driver waveforms"
    pairs = [(parse_corner(corner), name) for corner in waveform.CORNERS for name in names]
    coarse = pool.run([(chain.ring_circuit(kit, corner.process, cells.stage(name), corner.voltage),
                        chain.ring_request(f"{name} ring at {corner.name}", corner.temperature, chain.GUESS_PERIOD,
                                           functools.partial(chain.measure_ring, vdd=corner.voltage)))
                       for corner, name in pairs], Cache(), part, description="ring periods")
    periods = [outcome["period"] for outcome in coarse]
    fine = ring_edges_at(pool, pairs, periods, Cache(), part)
    rings = {name: {} for name in names}
    for (corner, name), period, outcome in zip(pairs, periods, fine):
        # the period that timed the request, so that a replay renders the same deck
        rings[name][corner.name] = {**outcome, "period": period}
    path = waveform.committed_path(path)
    waveform.write(path, rings)
    print(f"wrote {path}")
    budget("driver waveforms", f"{len(pairs)} rings, {pool.part(part)}", time.monotonic() - started)


def replay_waveforms(pool, path=None):
    """One stored ring of each cell (waveform.replay_pairs) rerun on the replay's own cache, its edges against the
    stored ones; returns the exit status."""
    started = time.monotonic()
    part = "driver waveform replay"
    try:
        data = waveform.read(path)
    except waveform.WaveformError as error:
        print(f"FAIL: {error}")
        return 1
    pairs, stored = [], []
    for name, corner in waveform.replay_pairs(list(data["cells"])):
        pairs.append((parse_corner(corner), name))
        stored.append(data["cells"][name]["rings"][corner])
    try:
        fresh = ring_edges_at(pool, pairs, [ring["period"] for ring in stored], replay_cache(), part)
    except SimulationError as error:
        print(f"FAIL: replay of the driver waveforms: {error}")
        return 1
    failed = 0
    for (corner, name), ring, outcome in zip(pairs, stored, fresh):
        share, where = waveform.replay_share(ring, outcome)
        line = (f"replay of the {name} ring at {corner.name}: worst {share:.2f} of the bound, {waveform.REPLAY_SLEWS:g} of "
                f"an edge's 20% to 80% time ({where})")
        failed += share > 1.0
        print(("FAIL: " if share > 1.0 else "PASS: ") + line)
    budget("driver waveform replay", f"{len(pairs)} rings, {pool.part(part)}", time.monotonic() - started)
    return 1 if failed else 0


def check_replay(pool, folder=COMMITTED, voltage=1.8):
    """The replay of every committed surrogate of the five processes; a stale or missing one fails. Returns the
    exit status."""
    fits, problems = committed_fits(pool, PROCESSES, voltage, CELLS, folder)
    for line in problems:
        print(f"FAIL: {line}")
    status = replay_fits(pool, [fit for process in PROCESSES for fit in fits[process]])
    return 1 if problems else status


def check_fresh_training(pool, reference=None, process="tt", name="inv_1", voltage=1.8):
    """One surrogate trained afresh on a fresh cache and judged against direct runs off its grid in every axis;
    its point count and largest difference from the committed surrogate are printed, not judged. Returns the
    exit status."""
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="cache-", dir=pool.runs) as folder:
        setup = timing_setup(pool, Corner(process, 27.0, voltage), Cache(folder))
        with Processes(1) as fitting:
            trained, failed = timing.train([(setup, name)], fitting)
        if failed:
            for _, _, error in failed:
                print(f"FAIL: fresh training of {name} at {process} {voltage:g} V: {error}")
            return 1
        fit, = trained
        points = timing.off_grid_points(fit.box)
        try:
            results = timing.simulate_at(replace(setup, label="fresh training check"), name, cells.stage(name).input,
                                         points, fit.drive, label="off grid")
            judged = timing.judge_off_grid(fit, points, [[result[quantity] for quantity in timing.COLUMNS]
                                                         for result in results])
        except (SimulationError, timing.SurrogateError) as error:
            print(f"FAIL: fresh training of {fit.label} against direct runs off its grid: {error}")
            return 1
    print(f"fresh training of {fit.label}: {len(fit.points)} points in {len(fit.rounds)} rounds", flush=True)
    if reference is not None:
        share, where = timing.table_difference(reference, fit)
        print(f"fresh training of {fit.label}: largest difference from the committed surrogate "
              f"({len(reference.points)} points) over its {len(reference.box.grid())} grid points {share:.2f} of the "
              f"5% or 2 ps bound ({where})", flush=True)
    line = (f"fresh training of {fit.label} against direct runs at {judged.points} points off its grid, worst "
            f"{judged.worst_share:.2f} of the 5% or 2 ps bound ({judged.worst})")
    print(("PASS: " if judged.passed else "FAIL: ") + line)
    budget(f"fresh training of {name} at {process} {voltage:g} V",
           f"{len(fit.points)} points, {judged.points} off-grid points, {pool.part(fit.part)}; check "
           f"{pool.part('fresh training check')}", time.monotonic() - started)
    return 0 if judged.passed else 1


def build_liberty(pool, corner, cells, out, direct=False, folder=TIMING_SURROGATE, trained=None, committed=COMMITTED,
                  chains=CHAINS):
    """The candidate library of every cell that can be characterised, under out/candidates, the chains of its
    cells, and the published library under out without the cells whose chains miss; returns the published cells'
    timing, each cell left out with the reason, and the failures."""
    candidates = Path(out) / "candidates"
    results, left_out = candidate_library(pool, corner, cells, candidates, direct, folder, trained, committed)
    failures, left_out, _ = chained_library(pool, corner, results, left_out, candidates, out, chains)
    return [result for result in results if result.name not in dict(left_out)], left_out, failures


def candidate_library(pool, corner, cells, out, direct=False, folder=TIMING_SURROGATE, trained=None,
                      committed=COMMITTED):
    """Writes the library of the cells that can be characterised; returns their timing and the cells left out with
    the reason.

    The committed surrogates serve where current, and the others are trained afresh into folder. trained, where
    given, holds the fits and failures of the corner's process and supply, so that a command writing several
    corners loads and checks the surrogates once.
    """
    setup = timing_setup(pool, corner)
    kit = setup.kit
    started = time.monotonic()
    left_out = []
    if direct:
        # cells side by side, so that one cell's short batches leave no worker idle
        outcomes = timing.side_by_side(lambda name: attempt(with_leakage(timing.characterize), setup, name), cells)
    else:
        fits, failed = trained if trained is not None else timing_fits(
            pool, [corner.process], corner.voltage, cells, folder, committed=committed)[corner.process]
        left_out += failed
        unjudged = judge_energy_tables(pool, fits)
        chosen = []
        for fit in fits:
            miss = timing.surrogate_miss(fit)
            if miss:
                left_out.append((fit.name, f"surrogate stopped at the budget of {timing.BUDGET} points with its last "
                                           f"round {miss.measured:.2f} of the 5% or 2 ps bound ({miss.worst})"))
            elif timing.last_round_passed(fit) and fit.energy_tables is None:
                left_out.append((fit.name, unjudged[fit.label]))
            else:
                chosen.append(fit)
        outcomes = timing.side_by_side(lambda fit: attempt(with_leakage(timing.characterize_from), setup, fit),
                                       chosen)
    results = []
    for outcome in outcomes:
        if isinstance(outcome, tuple):
            left_out.append(outcome)
        else:
            results.append(outcome)
    for name, reason in left_out:
        print(f"{name} at {corner.name} left out of the library: {reason}", flush=True)
    if not results:
        raise timing.CharacterizationError("\n".join(f"{name} at {corner.name}: {reason}" for name, reason in left_out)
                                           + "\nno library written")
    for result in results:
        if result.energy_left_out:
            print(f"{result.name} at {corner.name}: internal_power of the arc {result.stage.input} to "
                  f"{result.stage.output} left out of the library: {result.energy_left_out}", flush=True)
        grid = result.grid
        checked = ("" if result.capacitance_error is None
                   else f" ({100 * result.capacitance_error:+.2f}% against a direct run)")
        print(f"{corner.name} {result.name}: max_capacitance {result.max_capacitance * 1e15:.2f} fF{checked}, "
              f"index {len(grid.slews)} x {len(grid.loads)} after {grid.rounds} rounds, worst middle "
              f"{grid.worst:.2f} of the 1.5% or 0.7 ps bound ({grid.worst_at[2]})"
              + ("" if grid.converged else ", NOT CONVERGED"), flush=True)

    command = liberty_command(corner, cells, direct)
    path = library_path(out, corner)
    write_corner_library(path, setup, corner, results, left_out, command, direct)
    print(f"wrote {path}")
    if direct:
        points = sum(len(result.grid.values) for result in results)
        budget(f"liberty {corner.name}, direct ngspice, {len(cells)} cells",
               f"{pool.part(setup.part)}, {points} grid points", time.monotonic() - started)
    else:
        budget(f"liberty {corner.name} from the timing surrogate, {len(results)} cells",
               f"{pool.part(setup.part)} for max_capacitance and pin capacitance", time.monotonic() - started)
    return results, left_out


def liberty_command(corner, cells, direct=False):
    source = "--direct " if direct else ""
    return (f"umfit liberty --corner {corner.process} --temp {corner.temperature:g} --vdd {corner.voltage:g} "
            f"{source}--cells {','.join(cells)}")


def write_corner_library(path, setup, corner, results, left_out, command, direct=False):
    """The library of the results and its .json summary, which names the cells left out with their reasons."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, setup.header, corner, [timing.liberty_cell(setup.kit, result) for result in results],
                          command, timing.driver_waveforms(setup.thresholds, [result.name for result in results]))
    summary = {
        result.name: {
            "source": "direct" if direct else "surrogate",
            "index_limit": timing.DIRECT_INDEX_LIMIT if direct else timing.SURROGATE_INDEX_LIMIT,
            "max_capacitance": result.max_capacitance,
            "transition_at_max_capacitance": result.transition_at_limit,
            "max_capacitance_error": result.capacitance_error,
            "capacitance": result.capacitance,
            "slews": result.grid.slews,
            "loads": result.grid.loads,
            "rounds": result.grid.rounds,
            "converged": result.grid.converged,
            "worst_middle": result.grid.worst,
            "worst_middle_at": result.grid.worst_at,
            "leakage": result.leakage,
            "internal_power_left_out": result.energy_left_out,
        }
        for result in results
    }
    summary["left out"] = dict(left_out)
    path.with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")


def library_path(out, corner):
    return Path(out) / f"umfit__{corner.name}.lib"


def attempt(function, setup, item):
    """function(setup, item), or the cell's name and the reason where it cannot be characterised."""
    name = item if isinstance(item, str) else item.name
    try:
        return function(setup, item)
    except (SimulationError, timing.CharacterizationError, timing.SurrogateError, power.LeakageError) as error:
        return name, str(error)


def with_leakage(characterize):
    """characterize, followed by the DC runs of every input state of the cell."""
    def run(setup, item):
        result = characterize(setup, item)
        result.leakage = power.cell_leakage(setup, result.name).states
        return result
    return run


def energy_key(name, process):
    return f"project:energy:{name}/{process}"


def energy_keys(fits):
    return [energy_key(fit.name, fit.process) for fit in fits if timing.energy_miss(fit)]


def energy_rows(libraries, pending):
    """Every arc of the written libraries against the energy rows of the pending list: an arc without
    internal_power must stand there under its cell and process, and an arc with it must not."""
    names = {cells.stage(name).cell: name for name in CELLS}
    listed = {key for key in pending_keys(pending) if key.startswith("project:energy:")}
    problems = []
    for corner, path in libraries:
        try:
            arcs = liberty.power_arcs(path)
        except liberty.HeaderError as error:
            problems.append(str(error))
            continue
        if not arcs:
            problems.append(f"{path} holds no timing arc")
        for arc in arcs:
            if arc.cell not in names:
                problems.append(f"{path}: cell {arc.cell} is none of {', '.join(CELLS)}")
                continue
            key = energy_key(names[arc.cell], corner.process)
            label = f"{path}: {arc.cell} arc {arc.related_pin} to {arc.pin}"
            if not arc.power and key not in listed:
                problems.append(f"{label} carries no internal_power, and {key} is not listed in {pending}")
            elif arc.power and key in listed:
                problems.append(f"{label} carries internal_power, though {key} stands in {pending} as a miss")
    return problems


# stage chains

def time_chains(pool, corner, names, library, out=CHAINS, drives=None):
    """The chains of the cells against library, each with a line of its figures, and every missed stage
    decomposed with the drive of its cell's timing surrogate (the stored one where drives names none);
    CellChain results."""
    started = time.monotonic()
    part = f"chains {corner.name}"
    results = chain.time_chains(pool, Cache(), Kit(), corner, names, library, out, part)
    for result in results:
        for line in result.failures:
            print(f"FAIL: {corner.name} {line}", flush=True)
        if result.frequency is None:
            continue
        worst = result.worst_stage
        edges = {row["input"]: row for row in result.chains}
        print(f"{corner.name} {result.name}: worst stage {worst['stage']} ({worst['input']} input) "
              f"{worst['share']:.2f} of the 5% or 2 ps bound, chain "
              + " / ".join(f"{edges[edge]['error_pct']:+.2f}%" for edge in ("rise", "fall"))
              + f" (rise / fall input), predicted {result.frequency['predicted'] / 1e9:.4f} GHz against the closed "
              f"ring's {result.frequency['ring'] / 1e9:.4f} GHz "
              f"({result.frequency['error_pct']:+.2f}%), SDF "
              + ("read back clean" if result.sdf == [] else "NOT CLEAN"), flush=True)
        for line in result.misses:
            print(f"{corner.name} {line}", flush=True)
    decompose_misses(pool, corner, results, drives or {}, out)
    budget(f"chains {corner.name}, {len(names)} cells",
           f"{sum(result.sta_runs for result in results)} STA runs, {pool.part(part)}"
           + (f"; decomposition {pool.part(f'decomposition {corner.name}')}"
              if any(result.decomposition for result in results) else ""), time.monotonic() - started)
    return results


def stored_drive(pool, corner, name):
    """The drive of the cell's current timing surrogate at the corner's process, committed or trained afresh."""
    setup = timing_setup(pool, corner)
    problems = []
    for folder in (COMMITTED, TIMING_SURROGATE):
        try:
            return current_fit(folder, setup, name).drive
        except timing.SurrogateError as error:
            problems.append(str(error))
    raise timing.SurrogateError("; ".join(problems))


def decompose_misses(pool, corner, results, drives, out=CHAINS):
    """Each missed stage's error in the parts of chain.Decomposition, printed and written beside its stage table;
    a decomposition that cannot be made is a failure of the cell's chain."""
    setup = replace(timing_setup(pool, corner), label=f"decomposition {corner.name}")

    def one(result):
        rows = result.missed_stages if not result.failures and result.stages else []
        path = chain.chain_folder(out, corner, result.name) / "decomposition.csv"
        path.unlink(missing_ok=True)
        if not rows:
            return []
        try:
            drive = drives[result.name] if result.name in drives else stored_drive(pool, corner, result.name)
            found = chain.decompose(setup, drive, result, rows)
        except (SimulationError, timing.CharacterizationError, timing.SurrogateError, chain.ChainError) as error:
            return f"{result.name} decomposition of its missed stages: {error}"
        chain.write_decomposition(found, path)
        return found

    for result, outcome in zip(results, timing.side_by_side(one, results)):
        if isinstance(outcome, str):
            result.failures.append(outcome)
            print(f"FAIL: {corner.name} {outcome}", flush=True)
            continue
        result.decomposition = outcome
        for item in outcome:
            print(f"{corner.name} {result.name} {item.stage} ({item.input} input) decomposed: report_dcalc "
                  f"{item.report_dcalc * 1e12:.2f} ps against ngspice {item.ngspice * 1e12:.2f} ps, "
                  + ", ".join(f"{part} {value * 1e12:+.2f} ps" for part, value in item.parts.items()), flush=True)


def chain_miss(result):
    """The reason a cell's chain leaves it out of the published library, or None where it passes."""
    if not result.misses:
        return None
    worst = result.worst_stage
    return (f"its chain misses: worst stage {worst['stage']} ({worst['input']} input) {worst['share']:.2f} of the "
            f"5% or 2 ps bound; " + "; ".join(line.removeprefix(f"{result.name} ") for line in result.misses[:3])
            + (f"; and {len(result.misses) - 3} more" if len(result.misses) > 3 else ""))


def chained_library(pool, corner, results, left_out, candidates, out, chains_out=CHAINS):
    """Times the chains against the candidate library of every cell, then writes the published library without
    the cells whose chains miss; returns the failures, the cells left out and the chain results."""
    setup = timing_setup(pool, corner)
    candidate = library_path(candidates, corner)
    names = [result.name for result in results]
    chains = time_chains(pool, corner, names, candidate, chains_out,
                         {result.name: result.drive for result in results if result.drive is not None})
    failures = [f"{corner.name} {line}" for result in chains for line in result.failures]
    missed = [(result.name, reason) for result in chains if (reason := chain_miss(result))]
    for name, reason in missed:
        print(f"{name} at {corner.name} left out of the library: {reason}", flush=True)
    kept = [result for result in results if result.name not in dict(missed)]
    # a library whose chains all pass is the candidate itself, so its rebuild compares equal to either
    command = liberty_command(corner, names) + (
        f", without {', '.join(name for name, _ in missed)} whose chains miss" if missed else "")
    if kept:
        write_corner_library(library_path(out, corner), setup, corner, kept, left_out + missed, command)
        print(f"wrote {library_path(out, corner)}")
    else:
        # a library of an earlier run must not stand for this one
        for path in (library_path(out, corner), library_path(out, corner).with_suffix(".json")):
            path.unlink(missing_ok=True)
        failures.append(f"{corner.name}: every cell's chain misses, and no library is written")
    return failures, left_out + missed, chains


def refinement_keys(corner, results):
    return [f"project:refinement:{result.name}/{corner.name}" for result in results if not result.grid.converged]


def left_out_keys(corner, left_out):
    return [f"umfit:liberty:{cells.stage(name).cell}/{corner.name}/present" for name, _ in left_out]


def corner_rows(open_keys, pending, corners):
    """listed_rows for the cells left out of the libraries of these corners."""
    names = {corner.name for corner in corners}
    listed = set()
    for key in pending_keys(pending):
        parts = key.removeprefix("umfit:liberty:").split("/")
        if key.startswith("umfit:liberty:") and len(parts) == 3 and parts[1] in names and parts[2] == "present":
            listed.add(key)
    return ([f"{key} is left out but not listed in {pending}" for key in sorted(set(open_keys) - listed)]
            + [f"{key} is built but still listed in {pending}" for key in sorted(listed - set(open_keys))])


def compare_direct(pool, names, corner, tables=None):
    """The surrogate's training against the direct grid of one corner, each on a pool and cache of its own."""
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="cache-", dir=pool.runs) as folder:
        fits, failed = timing_fits(pool, [corner.process], corner.voltage, names, Path(folder) / "surrogate",
                                   refit=True, cache=Cache(Path(folder) / "cache"))[corner.process]
        if failed:
            raise timing.CharacterizationError(f"training failed for {', '.join(name for name, _ in failed)}")
        trained = [pool.part(fit.part) for fit in fits]
    with tempfile.TemporaryDirectory(prefix="cache-", dir=pool.runs) as folder, \
            Pool(pool.runs / "direct_grid", pool.workers) as grid_pool:
        setup = timing_setup(grid_pool, corner, Cache(folder))
        results = timing.side_by_side(lambda name: timing.characterize(setup, name), names)
        direct = grid_pool.part(setup.part)
    points = sum(len(fit.points) for fit in fits)
    grid_points = sum(len(result.grid.values) for result in results)
    seconds = sum(item.seconds for item in trained)
    requests = sum(item.requests for item in trained)
    budget(f"timing surrogate against the direct grid of {corner.name}, {', '.join(names)}",
           f"surrogate {points} training points, {requests} requests, {seconds:.0f} ngspice CPU s; direct grid "
           f"{grid_points} points, {direct.requests} requests, {direct.seconds:.0f} ngspice CPU s; ratio "
           f"{requests / direct.requests:.2f} in requests and {seconds / direct.seconds:.2f} in CPU s",
           time.monotonic() - started)
    if tables:
        Path(tables).write_text(report.timing_cost_tables(fits, trained, corner, results, direct))
        print(f"wrote {tables}")


# device sweeps, extraction and their checks

def sweep(pool, processes, temperatures, out):
    plan = devices.SweepPlan(Kit(), pool, Cache(), temperatures)
    started = time.monotonic()
    sweeps, _ = devices.run_sweeps(plan, processes)
    for process in processes:
        path = Path(out) / f"{process}.npz"
        devices.save_sweeps(path, process, [item for item in sweeps if item.process == process], temperatures)
        print(f"wrote {path}")
    budget(f"device sweeps, {len(processes)} corners by {len(temperatures)} temperatures",
           f"{pool.part('device sweeps')}, {len(sweeps)} curve sets", time.monotonic() - started)
    return sweeps


def extract_parameters(sweeps, params, plot_folder, tables=None):
    """Writes the parameters, plots and tables; returns the exit status and the extractions."""
    started = time.monotonic()
    extractions, fitted, rejections = extract.extract_all(sweeps)
    extract.write_parameters(params, extractions, fitted)
    print(f"wrote {params}")
    if plot_folder:
        written = plots.write_plots(plot_folder, extractions)
        print(f"wrote {len(written)} plots under {plot_folder}")
    if tables:
        Path(tables).write_text(report.extraction_tables(extractions, fitted))
        print(f"wrote {tables}")
    budget("device extraction and plots", f"{len(sweeps)} curve sets", time.monotonic() - started)
    if rejections:
        print(f"\nfits not accepted ({len(rejections)}):")
        print(extract.rejection_table(rejections))
        print(f"FAIL: {len(rejections)} fits not accepted over {len(sweeps)} curve sets")
        return 1, extractions
    print(f"PASS: every fit of {len(sweeps)} curve sets accepted")
    return 0, extractions


def check_devices(pool, pending, tables=None, extractions=None):
    """The device checks; returns the exit status and the keys of listed misses.

    Without extractions the sweeps are taken through the cache, so that a changed deck is run again, and a
    failed circuit is reported while the others are still judged.
    """
    kit, cache = Kit(), Cache()
    started = time.monotonic()
    failures = []
    if extractions is None:
        plan = devices.SweepPlan(kit, pool, cache, devices.TEMPERATURES)
        sweeps, failures = devices.run_sweeps(plan, PROCESSES, part="device checks", keep_going=True)
        extractions, _, _ = extract.extract_all(sweeps)
    thresholds, currents = checks.reference_values(kit, pool, cache, PROCESSES)
    comparisons, missing = checks.compare(extractions, thresholds, currents,
                                          [(process, geometry) for process, geometry, _ in failures])

    failed = [f"sweep of the {geometry} devices at {process} failed, so none of its values were compared: "
              f"{error}" for process, geometry, error in failures]
    failed += missing
    failed += [str(item) for item in comparisons if item.check == "i_on" and not item.passed]
    threshold_misses = [item for item in comparisons if item.check == "vth" and not item.passed]
    open_keys = [checks.pending_key(item) for item in threshold_misses]
    listed = set(pending_keys(pending))
    for item in threshold_misses:
        print(f"{'OPEN' if checks.pending_key(item) in listed else 'FAIL'}: {item}")
    failed += listed_rows(open_keys, pending, "project:vth-bsim4:")
    for line in failed:
        print(f"FAIL: {line}")

    for check, text in (("vth", "VTH against BSIM4's vth"), ("i_on", "I_on against the DC deck")):
        chosen = [item for item in comparisons if item.check == check]
        if chosen:
            passed = sum(item.passed for item in chosen)
            print(f"{text}: {passed} of {len(chosen)} within bound, worst {checks.worst(chosen, check)}")
    if tables:
        Path(tables).write_text(report.check_tables(comparisons))
        print(f"wrote {tables}")
    budget("device checks", f"{pool.part('device checks')}", time.monotonic() - started)
    return (1 if failed else 0), open_keys


# device surrogate

def fit_surrogate(pool, folder, full_grid=False):
    """Trains and stores the device surrogate; check_surrogate validates what was stored."""
    kit = Kit()
    started = time.monotonic()

    # the full-grid comparison runs both sides afresh, so that their CPU seconds come from this run
    fresh = tempfile.TemporaryDirectory(prefix="cache-", dir=pool.runs) if full_grid else nullcontext()
    with fresh as fresh_folder:
        cache = Cache(fresh_folder) if full_grid else Cache()
        plan = devices.SweepPlan(kit, pool, cache)
        fits = surrogate.fit_devices(plan, workers=pool.workers)
        fit_seconds = time.monotonic() - started
        for fit in fits:
            surrogate.save(folder, fit)
            last = fit.rounds[-1] if fit.rounds else None
            print(f"{fit.label}: {len(fit.temperatures)} temperatures ({', '.join(f'{value:g}' for value in fit.temperatures)}"
                  f" C), stopped {'within a third of every bound' if fit.stopped == 'converged' else 'at the budget'}"
                  + (f", last new temperature {last.measured:.2f} of the bound ({last.worst} at {last.temperature:g} C)"
                     if last else ""), flush=True)
        print(f"wrote {len(fits)} corner and geometry surrogates under {folder}")
        spent = sorted({len(fit.temperatures) for fit in fits})
        spent = f"{spent[0]}" if len(spent) == 1 else f"{spent[0]} to {spent[-1]}"
        counts = pool.part("device surrogate")
        budget("device surrogate",
               f"{len(fits)} circuits, {spent} of {len(surrogate.GRID)} temperatures a corner and geometry (limit "
               f"{surrogate.BUDGET}), {counts}", fit_seconds)
        if full_grid:
            compare_full_grid(kit, pool, fits, counts)
    return fits


def compare_full_grid(kit, pool, fits, counts):
    """Sweeps of every grid temperature on a pool and cache of their own, against what the surrogate spent."""
    started = time.monotonic()
    fresh = tempfile.TemporaryDirectory(prefix="cache-", dir=pool.runs)
    with fresh as fresh_folder, Pool(pool.runs / "full_grid", pool.workers) as grid_pool:
        plan = devices.SweepPlan(kit, grid_pool, Cache(fresh_folder))
        decks = [(fit.process, fit.geometry, surrogate.GRID) for fit in fits]
        sweeps, _ = devices.run_decks(plan, decks, "full grid")
        grid = grid_pool.part("full grid")
    results = []
    for fit in fits:
        unseen = [sweep for sweep in sweeps if (sweep.process, sweep.geometry) == (fit.process, fit.geometry)
                  and sweep.temperature not in fit.temperatures]
        results += surrogate.judge(fit, unseen)
    print(f"surrogate against the {len(surrogate.GRID)}-temperature grid at the temperatures it never saw: worst "
          f"{max(item.share for item in results):.2f} of the bound over {len(results)} figures and tables")
    summarize_validation(results)
    spent = sum(len(fit.temperatures) for fit in fits)
    budget("device surrogate against the full grid",
           f"surrogate {spent} temperature sweeps, {counts.seconds:.0f} ngspice CPU s ({counts}); full grid "
           f"{len(surrogate.GRID) * len(fits)} temperature sweeps, {grid.seconds:.0f} ngspice CPU s ({grid}); ratio "
           f"{counts.seconds / grid.seconds:.2f}", time.monotonic() - started)


def summarize_validation(results):
    for figure, text in surrogate.FIGURES.items():
        chosen = [item for item in results if item.figure == figure]
        if not chosen:
            raise surrogate.SurrogateError(f"no {text} judged")
        worst = surrogate.worst(chosen)
        print(f"surrogate {text}: {sum(item.passed for item in chosen)} of {len(chosen)} within "
              f"{surrogate.BOUNDS[figure]}, worst {worst.share:.2f} of the bound ({worst.label} {worst.temperature:g} C)")


def check_surrogate(pool, folder, plot_folder=None, tables=None):
    """The stored device surrogate against direct sweeps at the validation temperatures; returns the exit status.

    Writes validation.csv beside the surrogate, and the plots and doc tables where asked.
    """
    kit = Kit()
    started = time.monotonic()
    names = [entry.name for entry in devices.DEVICES]
    fits = [surrogate.load(folder, process, geometry, names) for process in PROCESSES for geometry in devices.GEOMETRIES]
    stale = [(fit, surrogate.stale_decks(kit, fit)) for fit in fits]
    stale = [(fit, temperatures) for fit, temperatures in stale if temperatures]
    for fit, temperatures in stale:
        print(f"FAIL: device surrogate of {fit.label} was trained on decks that have changed since (at "
              f"{', '.join(f'{value:g}' for value in temperatures)} C); rerun umfit fit --devices")
    if stale:
        return 1

    plan = devices.SweepPlan(kit, pool, Cache())
    results, _ = surrogate.validate(plan, fits, workers=pool.workers)
    surrogate.write_validation(Path(folder) / "validation.csv", results)
    print(f"wrote {Path(folder) / 'validation.csv'}")
    if plot_folder:
        written = plots.write_surrogate_plots(plot_folder, fits, results, names)
        print(f"wrote {len(written)} plots under {plot_folder}")
    if tables:
        Path(tables).write_text(report.surrogate_tables(fits, results))
        print(f"wrote {tables}")
    misses = surrogate.misses(results)
    for line in misses:
        print(f"FAIL: {line}")
    summarize_validation(results)
    budget("device surrogate validation",
           f"{len(surrogate.VALIDATION)} temperatures, {pool.part('device surrogate validation')}, {len(results)} "
           f"figures and tables", time.monotonic() - started)
    return 1 if misses else 0


# the default job

def default_job(pool, corners, sweeps_folder, params, plots_folder, out, pending, surrogate_folder,
                timing_folder=COMMITTED):
    """Every stage on one pool; returns the failures and the keys of listed misses."""
    sweeps = sweep(pool, devices.PROCESSES, devices.TEMPERATURES, sweeps_folder)
    status, extractions = extract_parameters(sweeps, params, plots_folder)
    if status:
        return ["default job stopped at the device parameters"], []

    # the waveforms first, since the surrogates' arc decks are driven by them
    problems = []
    if replay_waveforms(pool):
        problems.append("replay of the committed driver waveforms")

    # the committed surrogates alone, so that no CPU can turn a row
    trained, stale = {}, []
    for voltage in sorted({corner.voltage for corner in corners}):
        processes = [process for process in PROCESSES if any(corner.process == process and corner.voltage == voltage
                                                             for corner in corners)]
        fits, problems = committed_fits(pool, processes, voltage, CELLS, timing_folder)
        stale += problems
        trained.update({(process, voltage): (fits[process], []) for process in processes})
    if stale:
        for line in stale:
            print(f"FAIL: {line}")
        return problems + ["default job stopped at the committed timing surrogates"], []
    committed = [fit for fits, _ in trained.values() for fit in fits]
    if replay_fits(pool, committed):
        problems.append("replay of the committed timing surrogates")
    if judge_energy_tables(pool, committed):
        return problems + ["default job stopped at the energy tables of the committed timing surrogates"], []

    # corners of one process one after the other, so that their chains find its circuits still loaded
    open_keys, left_keys, libraries = energy_keys(committed), [], []
    for corner in sorted(corners, key=lambda corner: PROCESSES.index(corner.process)):
        results, left_out, failures = build_liberty(pool, corner, list(CELLS), out,
                                                    trained=trained[(corner.process, corner.voltage)])
        problems += failures
        open_keys += refinement_keys(corner, results)
        left_keys += left_out_keys(corner, left_out)
        libraries.append((corner, library_path(out, corner)))
    # the design mapped with every library published, each proved against the kit's models
    _, failures = synth.map_libraries([path for _, path in libraries if path.is_file()])
    problems += failures

    problems += (listed_rows(open_keys, pending, "project:refinement:", {corner.name for corner in corners})
                 + listed_rows(open_keys, pending, "project:energy:", {process for process, _ in trained})
                 + corner_rows(left_keys, pending, corners)
                 + energy_rows(libraries, pending))
    open_keys += left_keys

    if replay_parameter_map(pool):
        problems.append("replay of the committed parameter map")

    reference = next((fit for fit in committed if (fit.process, fit.name, fit.voltage) == ("tt", "inv_1", 1.8)), None)
    if check_fresh_training(pool, reference):
        problems.append("fresh training of the timing surrogate")

    check_status, check_keys = check_devices(pool, pending, extractions=extractions)
    check_status = check_max_capacitance(pool, timing_folder) or check_status
    check_status = check_leakage(pool) or check_status
    check_status = check_energy(pool, timing_folder) or check_status
    # the check reads the stored surrogate back, so it judges what later commands will load
    fit_surrogate(pool, surrogate_folder)
    check_status = check_surrogate(pool, surrogate_folder, plots_folder) or check_status
    if check_status:
        problems.append("device, max_capacitance, leakage and energy checks")
    return problems, open_keys + check_keys


def load_excess(loads, circuits, workers, failed):
    """Loads past the circuits plus the workers, a failed request or load allowing one reload each."""
    return max(0, loads - (circuits + workers + failed))


def total_line(pool, started):
    """The budget line of the whole command; returns 1 where the loads went past their limit."""
    counts = list(pool.counts.values())
    loads = sum(item.loads for item in counts)
    failed = sum(item.failed for item in counts)
    budget("ngspice, whole command",
           f"{loads} model loads for {pool.circuits} circuits on {pool.workers} workers, "
           f"{sum(item.requests for item in counts)} requests run and {sum(item.cached for item in counts)} cached, "
           f"{failed} failed, {sum(item.seconds for item in counts):.0f} ngspice CPU s", time.monotonic() - started)
    excess = load_excess(loads, pool.circuits, pool.workers, failed)
    if excess:
        print(f"FAIL: {loads} model loads for {pool.circuits} circuits on {pool.workers} workers, {excess} past the "
              f"circuits plus the workers")
        return 1
    return 0


def capacitance_share(predicted, measured):
    """Share by which a predicted max_capacitance misses the measured one."""
    if not (measured > 0 and predicted > 0):
        raise timing.SurrogateError(f"max_capacitance {predicted:.4g} F against {measured:.4g} F")
    return predicted / measured - 1


def check_max_capacitance(pool, folder=COMMITTED, corner=Corner("tt", 25.0, 1.8), names=CELLS):
    """max_capacitance from each stored surrogate against a direct search at one corner; returns the exit status."""
    started = time.monotonic()
    setup = replace(timing_setup(pool, corner), label="max_capacitance check")
    limit = setup.header.default_max_transition_s
    failed = []
    fits = []
    for name in names:
        try:
            fits.append(current_fit(folder, setup, name))
        except timing.SurrogateError as error:
            failed.append(str(error))
    if failed:
        for line in failed:
            print(f"FAIL: {line}")
        return 1
    measured = timing.side_by_side(lambda name: timing.find_max_capacitance(setup, name), names)
    for fit, direct in zip(fits, measured):
        predicted = timing.surrogate_max_capacitance(fit, corner.temperature, limit)
        share = capacitance_share(predicted, direct)
        line = (f"max_capacitance of {fit.name} at {corner.name}: surrogate {predicted * 1e15:.2f} fF, direct search "
                f"{direct * 1e15:.2f} fF, {100 * share:+.2f}% (bound {100 * timing.MAX_CAPACITANCE_SHARE:g}%)")
        if abs(share) > timing.MAX_CAPACITANCE_SHARE:
            failed.append(line)
            print(f"FAIL: {line}")
        else:
            print(line)
    budget("max_capacitance check", f"{len(names)} cells, {pool.part(setup.part)}", time.monotonic() - started)
    return 1 if failed else 0


# sf and fs at a sweep temperature, where the off currents of inv_1's two transistors lie furthest apart
HAND_CHECK_CORNERS = (Corner("sf", 27.0, 1.8), Corner("fs", 27.0, 1.8))
ENERGY_CHECK_CORNER = Corner("tt", 25.0, 1.8)


def check_leakage(pool, corners=HAND_CHECK_CORNERS):
    """inv_1's leakage in each state against VDD times the off transistor's swept drain current; returns the
    exit status."""
    started = time.monotonic()
    kit, cache = Kit(), Cache()
    lines = []
    for corner in corners:
        setup = replace(timing_setup(pool, corner, cache), label="leakage hand check")
        try:
            leakage = power.cell_leakage(setup, "inv_1")
            plan = devices.SweepPlan(kit, pool, cache, (corner.temperature,))
            currents = power.swept_off_currents(plan, corner.process, corner.temperature)
        except (SimulationError, power.LeakageError) as error:
            lines.append(f"FAIL inv_1 at {corner.name}: {error}")
            continue
        lines += power.hand_check(leakage.states, currents, corner.voltage, f"inv_1 at {corner.name}")
    for line in lines:
        print(line.replace(" ", ": ", 1) if line.startswith(("PASS", "FAIL")) else line)
    budget("leakage hand check", f"{len(corners)} corners, {pool.part('leakage hand check')}",
           time.monotonic() - started)
    return 1 if any(line.startswith("FAIL") for line in lines) else 0


def energy_point(fit, corner, limit):
    """A point of the written table: the middle entries of the first slew and load indices."""
    slews = timing.geometric_index(*timing.SLEW_RANGE, timing.INDEX_POINTS)
    loads = timing.geometric_index(timing.MIN_LOAD, timing.surrogate_max_capacitance(fit, corner.temperature, limit),
                                   timing.INDEX_POINTS)
    middle = timing.INDEX_POINTS // 2
    return slews[middle], loads[middle]


def check_energy(pool, folder=COMMITTED, corner=ENERGY_CHECK_CORNER, names=CELLS):
    """Each cell's internal energy from the stored surrogate at one table point against a supply energy meter in a
    circuit of its own; returns the exit status."""
    started = time.monotonic()
    setup = replace(timing_setup(pool, corner), label="energy check")
    limit = setup.header.default_max_transition_s

    def one(name):
        try:
            fit = current_fit(folder, setup, name)
            slew, load = energy_point(fit, corner, limit)
            predicted = dict(zip(timing.ENERGIES, fit.model.predict_energy([(corner.temperature, slew, load)])[0]))
            metered = power.meter_energy(setup, name, slew, load, fit.drive)
        except (SimulationError, timing.SurrogateError) as error:
            return [f"FAIL {name}: {error}"]
        return power.check_energy(predicted, metered, f"{name} at {corner.name}, {slew * 1e12:.4g} ps and "
                                                      f"{load * 1e15:.4g} fF,")

    lines = [line for outcome in timing.side_by_side(one, names) for line in outcome]
    for line in lines:
        print(line.replace(" ", ": ", 1))
    budget("energy check", f"{len(names)} cells, {pool.part(setup.part)}", time.monotonic() - started)
    return 1 if any(line.startswith("FAIL") for line in lines) else 0


ALL_TEMPERATURES = (-40.0, 27.0, 125.0)


def all_corners(voltage=1.8):
    """Every process at the sweep temperatures, and the corner of the kit's shipped tables."""
    corners = [Corner(process, temperature, voltage) for process in PROCESSES for temperature in ALL_TEMPERATURES]
    return corners + [parse_corner(HEADER_CORNER)]


def signoff_corners(path):
    """Corners of a signoff configuration and the files that it includes, in their order."""
    path = Path(path)
    names, seen = [], set()

    def read(file):
        if file in seen:
            return
        seen.add(file)
        if not file.is_file():
            raise KitError(f"signoff configuration {file} is missing")
        try:
            data = tomllib.loads(file.read_text())
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"{file}: {error}") from error
        include = data.get("include", [])
        for item in [include] if isinstance(include, str) else include:
            read(Path(item))
        names.extend(entry["name"] for entry in data.get("corner", []))

    read(path)
    if not names:
        raise KitError(f"{path} names no corner")
    return [parse_corner(name) for name in names]


# the parameter map

def git_revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], capture_output=True,
                                text=True, timeout=60, cwd=invert.PROJECT)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown"


def build_parameter_map(pool, samples=invert.SAMPLES, path=None, folder="build/map"):
    """The whole map simulated, fitted and written, with the cost of its run; returns the exit status."""
    started = time.monotonic()
    part = "parameter map"
    # the revision that the run starts from, since the tree may change while it runs
    revision = git_revision()
    setup = invert.make_setup(Kit(), pool, Cache(), folder)
    data = invert.build_map(setup, samples, part=part)
    counts = pool.part(part)
    data["run"] = {"revision": revision, "date": time.strftime("%Y-%m-%d"), "workers": pool.workers,
                   "loads": counts.loads, "requests": counts.requests, "cached": counts.cached,
                   "ngspice_cpu_seconds": round(counts.seconds, 1), "seconds": round(time.monotonic() - started, 1)}
    path = invert.write_map(invert.committed_path(path), data)
    print(f"wrote {path}")
    misses = invert.move_misses(data["moves"])
    for line in misses:
        print(f"FAIL: switch move: {line}")
    budget(part, f"{samples} samples, {len(invert.RINGS)} rings, {counts}", time.monotonic() - started)
    return 1 if misses else 0


def replay_parameter_map(pool, path=None, folder="build/map/replay"):
    """The committed map's fixed (sample, ring) pairs and switch moves run again on the replay's own cache, each
    frequency and extracted parameter within 200 ppm of the stored one, and every switch moving the inv_1 ring;
    returns the exit status."""
    started = time.monotonic()
    part = "parameter map replay"
    try:
        data = invert.read_map(path)
        setup = invert.make_setup(Kit(), pool, replay_cache(), folder)
        comparisons, moves, failures = invert.replay_map(setup, data, part)
    except (invert.MapError, KitError, SimulationError) as error:
        print(f"FAIL: parameter map: {error}")
        return 1
    for line in failures:
        print(f"FAIL: parameter map replay: {line}")
    misses = invert.replay_misses(comparisons)
    for line in misses:
        print(f"FAIL: parameter map replay: {line}")
    moved = invert.move_misses(data["moves"]) + invert.move_misses(moves)
    for line in moved:
        print(f"FAIL: switch move: {line}")
    if comparisons:
        worst = invert.worst_comparison(comparisons)
        verdict = "FAIL" if misses else "PASS"
        print(f"{verdict}: parameter map replay of {len(data['replay'])} (sample, ring) pairs and "
              f"{len(invert.SWITCHES)} switch moves: {len(comparisons)} values, worst {worst.ppm:+.1f} ppm "
              f"({worst.what}), bound {invert.REPLAY_PPM:g} ppm")
    if not moved and not failures:
        name, ppm = invert.least_move(moves)
        print(f"PASS: each of the {len(invert.SWITCHES)} switches moved alone moves the inv_1 ring at "
              f"{invert.condition_label(*invert.MOVE_CONDITION)} by more than {invert.MOVE_PPM:g} ppm; least "
              f"{name}, {ppm:.0f} ppm")
    budget(part, f"{len(data['replay'])} (sample, ring) pairs and {len(invert.SWITCHES) + 1} rings of the switch "
                 f"moves, {pool.part(part)}", time.monotonic() - started)
    return 1 if failures or misses or moved or not comparisons else 0
