import argparse
import json
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from pathlib import Path

from . import checks, devices, extract, liberty, plots, report, surrogate, timing
from .cache import Cache
from .kit import PROCESSES, Corner, Kit, KitError, check_process, check_temperature, parse_corner
from .spice import SimulationError

BUILT_CELLS = ("inv_1", "nand2_1")
DEFAULT_CORNERS = ("tt_025C_1v80",)
HEADER_CORNER = "tt_025C_1v80"


def budget(line, count, seconds):
    print(f"budget: {line}: {count}, {seconds:.0f} s", flush=True)


def build_liberty(corner, cells, out, runs, workers=0):
    kit = Kit()
    header = liberty.read_header(kit.liberty(HEADER_CORNER))
    setup = timing.Setup(kit, header, corner, Cache(), Path(runs), workers=workers)
    started = time.monotonic()

    # cells side by side, so that one cell's small decks leave no core idle
    with ThreadPoolExecutor(max_workers=len(cells)) as threads:
        futures = {name: threads.submit(timing.characterize, setup, name) for name in cells}
    results, failed = [], []
    for name, future in futures.items():
        try:
            results.append(future.result())
        except (SimulationError, timing.CharacterizationError) as error:
            failed.append(f"{name} at {corner.name}: {error}")
    if failed:
        raise timing.CharacterizationError("\n".join(failed) + "\nno library written")
    for result in results:
        grid = result.grid
        print(f"{corner.name} {result.name}: max_capacitance {result.max_capacitance * 1e15:.2f} fF, "
              f"index {len(grid.slews)} x {len(grid.loads)} after {grid.rounds} rounds, worst middle "
              f"{grid.worst:.2f} of the 1.5% or 0.7 ps bound ({grid.worst_at[2]})"
              + ("" if grid.converged else ", NOT CONVERGED"), flush=True)

    command = f"umfit liberty --corner {corner.process} --temp {corner.temperature:g} --vdd {corner.voltage:g} " \
              f"--cells {','.join(cells)}"
    path = Path(out) / f"umfit__{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(
        path, header,
        corner,
        [timing.liberty_cell(kit, result) for result in results],
        command,
    )
    summary = {
        result.name: {
            "max_capacitance": result.max_capacitance,
            "transition_at_max_capacitance": result.transition_at_limit,
            "capacitance": result.capacitance,
            "slews": result.grid.slews,
            "loads": result.grid.loads,
            "rounds": result.grid.rounds,
            "converged": result.grid.converged,
            "worst_middle": result.grid.worst,
            "worst_middle_at": result.grid.worst_at,
        }
        for result in results
    }
    path.with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"wrote {path}")
    budget(f"liberty {corner.name}, direct ngspice, {len(cells)} cells",
           f"{setup.decks} decks ({setup.misses} run, {setup.decks - setup.misses} cached), {setup.points} points",
           time.monotonic() - started)
    return results


def refinement_keys(corner, results):
    return [f"project:refinement:{result.name}/{corner.name}" for result in results if not result.grid.converged]


def command_liberty(arguments):
    corner = Corner(arguments.corner, arguments.temp, arguments.vdd)
    cells = [name.strip() for name in arguments.cells.split(",") if name.strip()]
    for name in cells:
        timing.stage(name)
    results = build_liberty(corner, cells, arguments.out, arguments.runs, arguments.workers)
    open_keys = refinement_keys(corner, results)
    verdict = "OPEN" if open_keys else "PASS"
    print(f"{verdict}: {corner.name} written for {', '.join(cells)}"
          + (f"; index refinement short of its bound: {', '.join(open_keys)}" if open_keys else ""))
    return 0


def command_run(arguments):
    corners = [parse_corner(name) for name in arguments.corners.split(",")]
    sweeps = sweep(devices.PROCESSES, devices.TEMPERATURES, arguments.sweeps, arguments.runs, arguments.workers)
    status, extractions = extract_parameters(sweeps, arguments.params, arguments.plots)
    if status:
        print("FAIL: default job stopped at the device parameters")
        return status

    open_keys = []
    for corner in corners:
        results = build_liberty(corner, list(BUILT_CELLS), arguments.out, arguments.runs, arguments.workers)
        open_keys += refinement_keys(corner, results)
    problems = listed_rows(open_keys, arguments.pending, "project:refinement:")
    for problem in problems:
        print(f"FAIL: {problem}")

    check_status, check_keys = check_devices(arguments.runs, arguments.workers, arguments.pending,
                                             extractions=extractions)
    # the check reads the stored surrogate back, so it judges what later commands will load
    fit_surrogate(arguments.runs, arguments.workers, arguments.surrogate)
    check_status = check_surrogate(arguments.runs, arguments.workers, arguments.surrogate,
                                   arguments.plots) or check_status
    if problems or check_status:
        print("FAIL: default job done with failures above")
        return 1
    open_keys += check_keys
    print(("OPEN: default job done; pending: " + ", ".join(open_keys)) if open_keys else "PASS: default job done")
    return 0


def listed_rows(open_keys, pending, prefix):
    """An unmet figure must stand in the pending list under its key, and a met one must leave it."""
    listed = {key for key in pending_keys(pending) if key.startswith(prefix)}
    return ([f"{key} is not met and not listed in {pending}" for key in sorted(set(open_keys) - listed)]
            + [f"{key} is met but still listed in {pending}" for key in sorted(listed - set(open_keys))])


# device sweeps, extraction and their checks

def temperature_list(text):
    values = tuple(check_temperature(float(item)) for item in text.split(",") if item.strip())
    if not values:
        raise KitError("no temperature given")
    return values


def process_list(text):
    names = tuple(check_process(item.strip()) for item in text.split(",") if item.strip())
    if not names:
        raise KitError("no process corner given")
    return names


def sweep(processes, temperatures, out, runs, workers):
    plan = devices.SweepPlan(Kit(), Path(runs), Cache(), temperatures, workers)
    started = time.monotonic()
    sweeps, _ = devices.run_sweeps(plan, processes)
    for process in processes:
        path = Path(out) / f"{process}.npz"
        devices.save_sweeps(path, process, [item for item in sweeps if item.process == process], temperatures)
        print(f"wrote {path}")
    budget(f"device sweeps, {len(processes)} corners by {len(temperatures)} temperatures",
           f"{plan.decks} decks ({plan.runs_made} run, {plan.decks - plan.runs_made} cached), {len(sweeps)} curve sets",
           time.monotonic() - started)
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


def check_devices(runs, workers, pending, tables=None, extractions=None):
    """The device checks; returns the exit status and the keys of listed misses.

    Without extractions the sweeps are taken through the cache, so that a changed deck is run again, and a
    failed deck is reported while the others are still judged.
    """
    kit, cache = Kit(), Cache()
    started = time.monotonic()
    plan = devices.SweepPlan(kit, Path(runs), cache, devices.TEMPERATURES, workers)
    failures = []
    if extractions is None:
        sweeps, failures = devices.run_sweeps(plan, PROCESSES, keep_going=True)
        extractions, _, _ = extract.extract_all(sweeps)
    thresholds, currents = checks.reference_values(kit, cache, runs, workers, PROCESSES)
    comparisons, missing = checks.compare(extractions, thresholds, currents,
                                          [(process, geometry) for process, geometry, _ in failures])

    failed = [f"sweep deck of the {geometry} devices at {process} failed, so none of its values were compared: "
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
    taken = f"{plan.decks} sweep decks ({plan.runs_made} run) and " if plan.decks else ""
    budget("device checks", f"{taken}{1 + len(PROCESSES)} check decks", time.monotonic() - started)
    return (1 if failed else 0), open_keys


# device surrogate

SURROGATE = "build/surrogate/devices"


def fit_surrogate(runs, workers, folder, full_grid=False):
    """Trains and stores the device surrogate; check_surrogate validates what was stored."""
    kit = Kit()
    started = time.monotonic()
    # the full-grid comparison runs both sides afresh, so that their CPU seconds come from this run
    fresh = tempfile.TemporaryDirectory(prefix="cache-", dir=Path(runs).parent) if full_grid else nullcontext()
    with fresh as fresh_folder:
        cache = Cache(fresh_folder) if full_grid else Cache()
        plan = devices.SweepPlan(kit, Path(runs), cache, workers=workers)
        fits = surrogate.fit_devices(plan)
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
        round_decks = sum(len(fit.decks) - 1 for fit in fits)
        budget("device surrogate",
               f"{len(fits)} start decks ({len(surrogate.START)} temperatures) and {round_decks} round decks, "
               f"{spent} of {len(surrogate.GRID)} temperatures a corner and geometry (limit {surrogate.BUDGET}), "
               f"{plan.runs_made} decks run, {plan.cpu_seconds:.0f} ngspice CPU s over its decks (a cached deck as "
               f"first run)", fit_seconds)
        if full_grid:
            compare_full_grid(kit, runs, workers, cache, fits, plan)
    return fits


def compare_full_grid(kit, runs, workers, cache, fits, plan):
    """Sweeps of every grid temperature in one deck per corner and geometry, against what the surrogate spent."""
    started = time.monotonic()
    grid_plan = devices.SweepPlan(kit, Path(runs), cache, workers=workers)
    decks = [(fit.process, fit.geometry, surrogate.GRID) for fit in fits]
    sweeps, _ = devices.run_decks(grid_plan, decks, label="full_grid")
    results = []
    for fit in fits:
        unseen = [sweep for sweep in sweeps if (sweep.process, sweep.geometry) == (fit.process, fit.geometry)
                  and sweep.temperature not in fit.temperatures]
        results += surrogate.judge(fit, unseen)
    spent = sum(len(fit.temperatures) for fit in fits)
    print(f"surrogate against the {len(surrogate.GRID)}-temperature grid at the temperatures it never saw: worst "
          f"{max(item.share for item in results):.2f} of the bound over {len(results)} figures and tables")
    summarize_validation(results)
    budget("device surrogate against the full grid",
           f"surrogate {spent} temperature sweeps in {plan.decks} decks, {plan.cpu_seconds:.0f} ngspice CPU s; "
           f"full grid {len(surrogate.GRID) * len(fits)} temperature sweeps in {grid_plan.decks} decks, "
           f"{grid_plan.cpu_seconds:.0f} ngspice CPU s", time.monotonic() - started)


def summarize_validation(results):
    for figure, text in surrogate.FIGURES.items():
        chosen = [item for item in results if item.figure == figure]
        if not chosen:
            raise surrogate.SurrogateError(f"no {text} judged")
        worst = surrogate.worst(chosen)
        print(f"surrogate {text}: {sum(item.passed for item in chosen)} of {len(chosen)} within "
              f"{surrogate.BOUNDS[figure]}, worst {worst.share:.2f} of the bound ({worst.label} {worst.temperature:g} C)")


def check_surrogate(runs, workers, folder, plot_folder=None, tables=None):
    """The stored device surrogate against direct sweeps at the validation temperatures; returns the exit status.

    Writes validation.csv beside the surrogate, and the plots and doc tables where asked.
    """
    kit = Kit()
    started = time.monotonic()
    names = [entry.name for entry in devices.DEVICES]
    fits = [surrogate.load(folder, process, geometry, names) for process in PROCESSES for geometry in devices.GEOMETRIES]
    stale = [(fit, surrogate.stale_decks(kit, fit)) for fit in fits]
    stale = [(fit, decks) for fit, decks in stale if decks]
    for fit, decks in stale:
        print(f"FAIL: device surrogate of {fit.label} was trained on decks that have changed since (at "
              f"{'; '.join(', '.join(f'{value:g}' for value in temperatures) for temperatures in decks)} C); "
              f"rerun umfit fit --devices")
    if stale:
        return 1

    plan = devices.SweepPlan(kit, Path(runs), Cache(), workers=workers)
    results, _ = surrogate.validate(plan, fits)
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
           f"{plan.decks} decks at {len(surrogate.VALIDATION)} temperatures ({plan.runs_made} run, "
           f"{plan.cpu_seconds:.0f} ngspice CPU s), {len(results)} figures and tables", time.monotonic() - started)
    return 1 if misses else 0


def command_fit(arguments):
    if not arguments.devices:
        raise KitError("name what to fit: --devices")
    fit_surrogate(arguments.runs, arguments.workers, arguments.surrogate, arguments.full_grid)

    # a miss is printed here but gates only umfit check, so that a planted fault's rebuild still completes
    check_surrogate(arguments.runs, arguments.workers, arguments.surrogate, arguments.plots, arguments.tables)
    return 0


def command_sweep(arguments):
    sweep(process_list(arguments.corners), temperature_list(arguments.temps), arguments.sweeps, arguments.runs,
          arguments.workers)
    return 0


def command_extract(arguments):
    temperatures = temperature_list(arguments.temps)
    sweeps = []
    for process in process_list(arguments.corners):
        sweeps += devices.load_sweeps(Path(arguments.sweeps) / f"{process}.npz", temperatures)
    status, _ = extract_parameters(sweeps, arguments.params, arguments.plots, arguments.tables)
    return status


def command_check(arguments):
    status, open_keys = check_devices(arguments.runs, arguments.workers, arguments.pending, arguments.tables)
    status = check_surrogate(arguments.runs, arguments.workers, arguments.surrogate) or status
    if status:
        print("FAIL: device checks")
    else:
        print("OPEN: device checks pass but for " + ", ".join(open_keys) if open_keys else "PASS: device checks")
    return status


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"pending list {path} is missing")
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def command_results(arguments):
    report_data = report.load_report(arguments.report)
    corner = HEADER_CORNER
    figure, median = report.kit_median(report_data, corner)
    cells = [timing.stage(name).cell for name in BUILT_CELLS]
    worst = report.worst_by_cell(report.arc_errors(report_data), cells)
    summary_path = Path(arguments.out) / f"umfit__{corner}.json"
    if not summary_path.is_file():
        raise report.ReportError(f"{summary_path} is missing; build the library first")
    summary = json.loads(summary_path.read_text())

    print(f"{figure} = {median:.2f} (limit {report.REFERENCE_PLAIN_PCT:g})")
    for cell, arc in worst.items():
        print(f"worst arc of {cell}: {arc.item}, table {arc.table_ps:.2f} ps, ngspice {arc.ngspice_ps:.2f} ps, "
              f"{arc.error_pct:.2f}% ({arc.error_ps:.2f} ps), {arc.share_of_bound:.2f} of the 5% or 2 ps bound")
    if arguments.write:
        Path(arguments.write).write_text(results_page(report_data, arguments.report, figure, median, worst, summary))
        print(f"wrote {arguments.write}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="umfit")
    commands = parser.add_subparsers(dest="command", required=True)

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--out", default="build/lib", help="folder for Liberty files")
    common.add_argument("--runs", default="build/runs", help="folder for ngspice run folders")
    common.add_argument("--workers", type=int, default=0, help="ngspice processes at once (default: cores)")

    lib = commands.add_parser("liberty", parents=[common], help="write Liberty for one corner")
    lib.add_argument("--corner", required=True, choices=PROCESSES)
    lib.add_argument("--temp", type=float, required=True, help="degrees Celsius")
    lib.add_argument("--vdd", type=float, required=True, help="volts")
    lib.add_argument("--cells", default=",".join(BUILT_CELLS), help="comma-separated, e.g. inv_1,nand2_1")
    lib.set_defaults(function=command_liberty)

    devices_common = argparse.ArgumentParser(add_help=False)
    devices_common.add_argument("--sweeps", default="build/sweeps", help="folder of CORNER.npz sweep files")
    devices_common.add_argument("--params", default="build/params.csv")
    devices_common.add_argument("--plots", default="build/plots", help="folder for PNG plots ('' for none)")
    device_set = argparse.ArgumentParser(add_help=False)
    device_set.add_argument("--corners", default=",".join(PROCESSES), help="process corners, e.g. tt,ff")
    device_set.add_argument("--temps", default=",".join(f"{value:g}" for value in devices.TEMPERATURES),
                            help="degrees Celsius, e.g. -40,27,125")

    sweep_command = commands.add_parser("sweep", parents=[common, devices_common, device_set],
                                        help="ID-VG and ID-VD sweeps of the six devices")
    sweep_command.set_defaults(function=command_sweep)
    extract_command = commands.add_parser("extract", parents=[common, devices_common, device_set],
                                          help="device parameters from the sweeps")
    extract_command.add_argument("--tables", help="write the generated tables of doc/extraction.rst, e.g. "
                                                  "doc/extraction_tables.rst")
    extract_command.set_defaults(function=command_extract)
    check_command = commands.add_parser("check", parents=[common], help="the project's own device checks")
    check_command.add_argument("--pending", default="signoff/pending")
    check_command.add_argument("--tables", help="write the generated tables of the checks, e.g. "
                                                "doc/device_checks_tables.rst")
    check_command.add_argument("--surrogate", default=SURROGATE, help="folder of the device surrogate")
    check_command.set_defaults(function=command_check)

    fit_command = commands.add_parser("fit", parents=[common], help="train a surrogate adaptively")
    fit_command.add_argument("--devices", action="store_true", help="the device surrogate over temperature")
    fit_command.add_argument("--surrogate", default=SURROGATE, help="folder for the device surrogate")
    fit_command.add_argument("--plots", default="build/plots", help="folder for PNG plots ('' for none)")
    fit_command.add_argument("--tables", help="write the generated tables of doc/surrogate.rst, e.g. "
                                              "doc/surrogate_tables.rst")
    fit_command.add_argument("--full-grid", action="store_true",
                             help="also sweep all 35 grid temperatures, both sides without the cache, and compare")
    fit_command.set_defaults(function=command_fit)

    run = commands.add_parser("run", parents=[common, devices_common], help="default job")
    run.add_argument("--corners", default=",".join(DEFAULT_CORNERS))
    run.add_argument("--pending", default="signoff/pending")
    run.add_argument("--surrogate", default=SURROGATE, help="folder for the device surrogate")
    run.set_defaults(function=command_run)

    results = commands.add_parser("results", help="kit median and worst arcs from signoff's report.json")
    results.add_argument("--report", default=str(report.REPORT))
    results.add_argument("--out", default="build/lib", help="folder of the built Liberty")
    results.add_argument("--write", help="write the results page, e.g. doc/results.rst")
    results.set_defaults(function=command_results)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (SimulationError, KitError, liberty.HeaderError, timing.CharacterizationError, report.ReportError,
            surrogate.SurrogateError, KeyError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1


def results_page(report_data, report_path, figure, median, worst, summary):
    made = time.strftime("%Y-%m-%d", time.gmtime(Path(report_path).stat().st_mtime))
    lines = [
        "Results",
        "=======",
        "",
        f".. generated by umfit results --write from {report_path} and build/lib; rerun it after make test",
        "",
        f"The figures below come from the run of ``make test`` on {made} (signoff {report_data.get('version', '?')},"
        f" verdict {report_data.get('verdict', '?')}). The tables of tt_025C_1v80 hold direct ngspice runs on the"
        " index grid of the kit's plain netlists.",
        "",
        "Kit comparison",
        "--------------",
        "",
    ]
    lines += report.list_table(["figure", "value (%)", "limit (%)"],
                               [[figure, f"{median:.2f}", f"{report.REFERENCE_PLAIN_PCT:g}"]])
    lines += ["Arcs re-simulated by signoff", "----------------------------", "",
              "The worst item of each cell, as a share of the larger of 5% and 2 ps.", ""]
    lines += report.list_table(
        ["cell", "item", "table (ps)", "ngspice (ps)", "error", "share of bound"],
        [[cell, arc.item.split("/", 1)[1], f"{arc.table_ps:.2f}", f"{arc.ngspice_ps:.2f}",
          f"{arc.error_pct:.2f}% ({arc.error_ps:.2f} ps)", f"{arc.share_of_bound:.2f}"] for cell, arc in worst.items()])
    lines += ["Index grids", "-----------", "",
              "Each index starts from 8 geometric points and gains points, at most 14 an axis, until every interval"
              " middle is within 1.5% or 0.7 ps of bilinear interpolation. The last column gives the worst middle as a"
              " share of that bound.", ""]
    rows = []
    for name, cell in summary.items():
        capacitance = ", ".join(f"{pin} {rise * 1e15:.3f} / {fall * 1e15:.3f}"
                                for pin, (rise, fall) in cell["capacitance"].items())
        slew, load, quantity = cell["worst_middle_at"]
        rows.append([name, f"{cell['max_capacitance'] * 1e15:.2f}", capacitance,
                     f"{len(cell['slews'])} x {len(cell['loads'])}", cell["rounds"],
                     f"{cell['worst_middle']:.2f} ({quantity} at {slew * 1e12:.0f} ps, {load * 1e15:.2f} fF)"])
    lines += report.list_table(["cell", "max_capacitance (fF)", "input capacitance, rise / fall (fF)",
                                "index (slew x load)", "rounds", "worst middle"], rows)
    return report.page(lines)


if __name__ == "__main__":
    sys.exit(main())
