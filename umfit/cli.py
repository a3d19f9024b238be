import argparse
import json
import sys
import time
from pathlib import Path

from . import cells, chain, devices, flow, invert, liberty, plots, report, surrogate, synth, timing, waveform
from .flow import CELLS, COMMITTED, HEADER_CORNER, SURROGATE, TIMING_SURROGATE
from .kit import PROCESSES, Corner, KitError, check_process, check_temperature, parse_corner
from .pool import Pool
from .spice import SimulationError

CONFIGURATION = "signoff/umfit.toml"


def pool_of(arguments):
    return Pool(Path(arguments.runs) / "sessions", arguments.workers)


def cell_list(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    for name in names:
        cells.stage(name)
    if not names:
        raise KitError("no cell given")
    return names


def command_liberty(arguments):
    corner = Corner(arguments.corner, arguments.temp, arguments.vdd)
    names = cell_list(arguments.cells)
    started = time.monotonic()
    with pool_of(arguments) as pool:
        results, left_out, failures = flow.build_liberty(pool, corner, names, arguments.out, arguments.direct,
                                                         arguments.surrogate, committed=arguments.committed,
                                                         chains=arguments.chains)
        status = flow.total_line(pool, started)
    for line in failures:
        print(f"FAIL: {line}")
    if status or failures:
        return 1
    open_keys = flow.refinement_keys(corner, results) + [flow.energy_key(result.name, corner.process)
                                                         for result in results if result.energy_left_out]
    written = ", ".join(result.name for result in results)
    if left_out:
        print(f"FAIL: {corner.name} written for {written} only; left out: "
              + "; ".join(f"{name} ({reason})" for name, reason in left_out))
        return 1
    verdict = "OPEN" if open_keys else "PASS"
    print(f"{verdict}: {corner.name} written for {written}" + (f"; open: {', '.join(open_keys)}" if open_keys else ""))
    return 0


def command_chain(arguments):
    if arguments.page:
        if not arguments.run_name:
            raise KitError("--page needs --run, the run that made the tables")
        if arguments.all_corners:
            corners = [corner.name for corner in flow.all_corners()]
        else:
            corners = [corner.name for corner in flow.signoff_corners(CONFIGURATION)]
        Path(arguments.page).write_text(report.chains_tables(arguments.chains, corners, arguments.run_name,
                                                             stages=not arguments.all_corners))
        print(f"wrote {arguments.page}")
        return 0
    if arguments.corner is None or arguments.temp is None or arguments.vdd is None:
        raise KitError("give --corner, --temp and --vdd, or --page")
    corner = Corner(arguments.corner, arguments.temp, arguments.vdd)
    names = cell_list(arguments.cells)
    library = arguments.library or flow.library_path(arguments.out, corner)
    started = time.monotonic()
    with pool_of(arguments) as pool:
        results = flow.time_chains(pool, corner, names, library, arguments.chains)
        status = flow.total_line(pool, started)
    print(f"wrote {Path(arguments.chains) / corner.name / 'frequency.csv'}")
    failed = [line for result in results for line in result.failures]
    missed = [result.name for result in results if result.misses]
    if status or failed or missed:
        print(f"FAIL: chains at {corner.name}: " + "; ".join(
            [f"{len(failed)} failures"] * bool(failed) + [f"misses in {', '.join(missed)}"] * bool(missed)))
        return 1
    print(f"PASS: chains at {corner.name} for {', '.join(names)}")
    return 0


def command_run(arguments):
    if arguments.corners and arguments.all_corners:
        raise KitError("give --corners or --all-corners, not both")
    if arguments.all_corners:
        corners = flow.all_corners()
    elif arguments.corners:
        corners = [parse_corner(name.strip()) for name in arguments.corners.split(",") if name.strip()]
    else:
        corners = flow.signoff_corners(CONFIGURATION)
    started = time.monotonic()
    with pool_of(arguments) as pool:
        problems, open_keys = flow.default_job(pool, corners, arguments.sweeps, arguments.params, arguments.plots,
                                               arguments.out, arguments.pending, arguments.surrogate,
                                               arguments.timing_surrogate)
        if flow.total_line(pool, started):
            problems.append("model loads past their limit")
    for problem in problems:
        print(f"FAIL: {problem}")
    if problems:
        print("FAIL: default job done with failures above")
        return 1
    print(("OPEN: default job done; pending: " + ", ".join(open_keys)) if open_keys else "PASS: default job done")
    return 0


def command_synth(arguments):
    if arguments.page:
        if not arguments.run_name:
            raise KitError("--page needs --run, the run that made the mappings")
        libraries = arguments.libraries or [flow.library_path(arguments.lib_folder, corner)
                                            for corner in flow.signoff_corners(CONFIGURATION)]
        Path(arguments.page).write_text(synth.page_tables(arguments.out, libraries, arguments.run_name,
                                                          synth.yosys_version()))
        print(f"wrote {arguments.page}")
        return 0
    if not arguments.libraries:
        raise KitError("name the libraries to map, or give --page")
    syntheses, failures = synth.map_libraries(arguments.libraries, arguments.out, arguments.design)
    if failures:
        print(f"FAIL: {len(failures)} of {len(arguments.libraries)} libraries not mapped and proved with every cell")
        return 1
    print(f"PASS: {len(syntheses)} libraries mapped and proved equivalent, every cell in a proved mapping")
    return 0


def command_map(arguments):
    if arguments.page:
        if not arguments.run_name:
            raise KitError("--page needs --run, the run that made the map")
        Path(arguments.page).write_text(report.map_tables(invert.read_map(arguments.map),
                                                          arguments.map or invert.COMMITTED, arguments.run_name))
        print(f"wrote {arguments.page}")
        return 0
    if arguments.samples < 1:
        raise KitError(f"--samples {arguments.samples} is not a positive count")
    started = time.monotonic()
    with pool_of(arguments) as pool:
        if arguments.replay:
            status = flow.replay_parameter_map(pool, arguments.map)
        else:
            status = flow.build_parameter_map(pool, arguments.samples, arguments.map)
        status = flow.total_line(pool, started) or status
    what = "parameter map replay" if arguments.replay else "parameter map"
    print(f"{'FAIL' if status else 'PASS'}: {what}")
    return status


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


def command_fit(arguments):
    if not (arguments.devices or arguments.timing or arguments.waveforms):
        raise KitError("name what to fit: --devices, --waveforms, --timing or several")
    started = time.monotonic()
    with pool_of(arguments) as pool:
        status = 0
        if arguments.waveforms:
            flow.fit_waveforms(pool, arguments.waveform_file)
        if arguments.devices:
            flow.fit_surrogate(pool, arguments.surrogate, arguments.full_grid)

            # a miss is printed here but gates only umfit check, so that a planted fault's rebuild still completes
            flow.check_surrogate(pool, arguments.surrogate, arguments.plots, arguments.tables)
        if arguments.timing:
            names = cell_list(arguments.cells)
            processes = process_list(arguments.corner)
            for process in processes:
                Corner(process, 27.0, arguments.vdd)
            if arguments.against_direct:
                if len(processes) != 1:
                    raise KitError("--against-direct takes one process corner")
                flow.compare_direct(pool, names, Corner(processes[0], 25.0, arguments.vdd), arguments.tables)
            else:
                trained = flow.timing_fits(pool, processes, arguments.vdd, names, arguments.timing_surrogate,
                                           refit=arguments.refit)
                status = 1 if any(failed for _, failed in trained.values()) else status
        return flow.total_line(pool, started) or status


def command_sweep(arguments):
    started = time.monotonic()
    with pool_of(arguments) as pool:
        flow.sweep(pool, process_list(arguments.corners), temperature_list(arguments.temps), arguments.sweeps)
        return flow.total_line(pool, started)


def command_extract(arguments):
    temperatures = temperature_list(arguments.temps)
    sweeps = []
    for process in process_list(arguments.corners):
        sweeps += devices.load_sweeps(Path(arguments.sweeps) / f"{process}.npz", temperatures)
    status, _ = flow.extract_parameters(sweeps, arguments.params, arguments.plots, arguments.tables)
    return status


def command_check(arguments):
    started = time.monotonic()
    with pool_of(arguments) as pool:
        status, open_keys = flow.check_devices(pool, arguments.pending, arguments.tables)
        status = flow.check_surrogate(pool, arguments.surrogate) or status
        status = flow.replay_waveforms(pool) or status
        status = flow.check_replay(pool, arguments.timing_surrogate) or status
        status = flow.check_max_capacitance(pool, arguments.timing_surrogate) or status
        status = flow.check_leakage(pool) or status
        status = flow.check_energy(pool, arguments.timing_surrogate) or status
        status = flow.total_line(pool, started) or status
    if status:
        print("FAIL: device checks")
    else:
        print("OPEN: device checks pass but for " + ", ".join(open_keys) if open_keys else "PASS: device checks")
    return status


def command_results(arguments):
    report_data = report.load_report(arguments.report)
    corner = HEADER_CORNER
    figure, median = report.kit_median(report_data, corner)
    summary_path = Path(arguments.out) / f"umfit__{corner}.json"
    if not summary_path.is_file():
        raise report.ReportError(f"{summary_path} is missing; build the library first")
    summary = json.loads(summary_path.read_text())
    library = [cells.stage(name).cell for name in report.built_cells(summary)]
    if not library:
        raise report.ReportError(f"{summary_path} names no cell")
    errors = report.arc_errors(report_data)
    worst = report.worst_by_cell(errors, library)
    corners = report.worst_by_corner(errors, [item.name for item in flow.signoff_corners(arguments.config)])
    reference = report.reference_csv(arguments.report, corner)
    kit = report.kit_errors(reference, library)

    print(f"{figure} = {median:.2f} (limit {report.REFERENCE_PLAIN_PCT:g})")
    for cell, arc in worst.items():
        print(f"worst arc of {cell}: {arc.item}, table {arc.table_ps:.2f} ps, ngspice {arc.ngspice_ps:.2f} ps, "
              f"{arc.error_pct:.2f}% ({arc.error_ps:.2f} ps), {arc.share_of_bound:.2f} of the 5% or 2 ps bound")
    for name, (arc, count) in corners.items():
        print(f"worst arc at {name}: {arc.item}, {arc.share_of_bound:.2f} of the 5% or 2 ps bound over {count} items")
    for cell, item in kit.items():
        print(f"kit error of {cell}: median absolute {item.median_abs:.2f}% over {item.count} delay and slew "
              f"entries of {reference}")
    if arguments.plots:
        for path in plots.write_kit_error_plots(arguments.plots, kit, corner):
            print(f"wrote {path}")
    if arguments.write:
        Path(arguments.write).write_text(report.results_page(report_data, arguments.report, figure, median, worst,
                                                             summary, kit, reference, arguments.plots, corners))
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
    lib.add_argument("--cells", default=",".join(CELLS), help="comma-separated, e.g. inv_1,nand2_1")
    lib.add_argument("--direct", action="store_true",
                     help="simulate every table point and interval middle instead of reading the timing surrogate")
    lib.add_argument("--committed", default=COMMITTED, help="folder of the committed timing surrogates")
    lib.add_argument("--surrogate", default=TIMING_SURROGATE,
                     help="folder of timing surrogates trained afresh where a committed one is stale")
    lib.add_argument("--chains", default=flow.CHAINS, help="folder for the chains that judge the written cells")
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
    check_command.add_argument("--timing-surrogate", default=COMMITTED, help="folder of the timing surrogates")
    check_command.set_defaults(function=command_check)

    fit_command = commands.add_parser("fit", parents=[common], help="train a surrogate adaptively")
    fit_command.add_argument("--devices", action="store_true", help="the device surrogate over temperature")
    fit_command.add_argument("--surrogate", default=SURROGATE, help="folder for the device surrogate")
    fit_command.add_argument("--plots", default="build/plots", help="folder for PNG plots ('' for none)")
    fit_command.add_argument("--tables", help="write the generated tables of doc/surrogate.rst, e.g. "
                                              "doc/surrogate_tables.rst, or with --against-direct those of "
                                              "doc/results.rst, e.g. doc/timing_cost_tables.rst")
    fit_command.add_argument("--full-grid", action="store_true",
                             help="also sweep all 35 grid temperatures, both sides without the cache, and compare")
    fit_command.add_argument("--waveforms", action="store_true",
                             help="each cell's input edges from its closed ring, which the arc decks are driven by")
    fit_command.add_argument("--waveform-file", help=f"file of the driver waveforms (default: the project's "
                                                      f"{waveform.COMMITTED})")
    fit_command.add_argument("--timing", action="store_true",
                             help="the timing surrogates over temperature, input slew and load")
    fit_command.add_argument("--corner", default="tt",
                             help="process corners of the timing surrogates, comma-separated, e.g. tt,ff")
    fit_command.add_argument("--vdd", type=float, default=1.8, help="volts")
    fit_command.add_argument("--cells", default=",".join(CELLS), help="comma-separated, e.g. inv_1,nand2_1")
    fit_command.add_argument("--timing-surrogate", default=COMMITTED, help="folder of the timing surrogates")
    fit_command.add_argument("--refit", action="store_true", help="train the timing surrogates even where current")
    fit_command.add_argument("--against-direct", action="store_true",
                             help="train afresh and characterise the direct grid at 25 C, each on a cache of its "
                                  "own, and compare their ngspice work")
    fit_command.set_defaults(function=command_fit)

    chain_command = commands.add_parser("chain", parents=[common], help="time the stage chains of one corner's "
                                        "library in OpenSTA against ngspice, and the closed rings")
    chain_command.add_argument("--corner", choices=PROCESSES)
    chain_command.add_argument("--temp", type=float, help="degrees Celsius")
    chain_command.add_argument("--vdd", type=float, help="volts")
    chain_command.add_argument("--cells", default=",".join(CELLS), help="comma-separated, e.g. inv_1,nand2_1")
    chain_command.add_argument("--library", help="Liberty to time (default: OUT/umfit__CORNER.lib)")
    chain_command.add_argument("--chains", default=flow.CHAINS, help="folder for the chains' files")
    chain_command.add_argument("--page", help="write the tables of the chains page from the files of the corners of "
                                              f"{CONFIGURATION}, e.g. doc/chains_tables.rst, and time nothing")
    chain_command.add_argument("--run", dest="run_name", help="with --page: the run that made the files")
    chain_command.add_argument("--all-corners", action="store_true",
                               help="with --page: the corners of umfit run --all-corners, without the stage tables")
    chain_command.set_defaults(function=command_chain)

    synth_command = commands.add_parser("synth", help="map a small design with each library in Yosys, again for "
                                        "each cell left out with the cells of its function marked dont_use, and "
                                        "prove every result equivalent to it with the kit's Verilog models")
    synth_command.add_argument("libraries", nargs="*", metavar="LIB", help="Liberty files")
    synth_command.add_argument("--out", default=synth.FOLDER, help="folder for a folder of each library's files")
    synth_command.add_argument("--design", default=str(synth.DESIGN), help="combinational Verilog to map")
    synth_command.add_argument("--page", help="write the table of the synthesis page from the summaries of the "
                                              f"libraries named, or else of the corners of {CONFIGURATION}, e.g. "
                                              "doc/synthesis_tables.rst, and map nothing")
    synth_command.add_argument("--run", dest="run_name", help="with --page: the run that made the summaries")
    synth_command.add_argument("--lib-folder", default="build/lib", help="with --page: folder of the libraries")
    synth_command.set_defaults(function=command_synth)

    map_command = commands.add_parser("map", parents=[common], help="the parameter map: the kit's switches and a "
                                      "wiring capacitance to ring frequencies and device parameters")
    map_command.add_argument("--samples", type=int, default=invert.SAMPLES, help="Latin-hypercube samples")
    map_command.add_argument("--map", help=f"the map file (default: the project's {invert.COMMITTED})")
    map_command.add_argument("--replay", action="store_true",
                             help="run the map's fixed (sample, ring) pairs and switch moves again and compare them "
                                  "with it")
    map_command.add_argument("--page", help="write the tables of the parameter map page from the map, e.g. "
                                            "doc/parameter_map_tables.rst, and simulate nothing")
    map_command.add_argument("--run", dest="run_name", help="with --page: the run that made the map")
    map_command.set_defaults(function=command_map)

    run = commands.add_parser("run", parents=[common, devices_common], help="default job")
    run.add_argument("--corners", default="", help=f"corner names (default: the corners of {CONFIGURATION})")
    run.add_argument("--all-corners", action="store_true",
                     help="every process at -40, 27 and 125 C, and tt_025C_1v80, at 1.8 V")
    run.add_argument("--pending", default="signoff/pending")
    run.add_argument("--surrogate", default=SURROGATE, help="folder for the device surrogate")
    run.add_argument("--timing-surrogate", default=COMMITTED, help="folder of the committed timing surrogates")
    run.set_defaults(function=command_run)

    results = commands.add_parser("results", help="kit median and worst arcs from signoff's report.json, and "
                                                  "each cell's error against the kit's tables")
    results.add_argument("--report", default=str(report.REPORT))
    results.add_argument("--config", default=CONFIGURATION, help="signoff configuration whose corners are reported")
    results.add_argument("--out", default="build/lib", help="folder of the built Liberty")
    results.add_argument("--plots", default="build/plots",
                         help="folder for the kit error histograms, kit_error_CELL.png ('' for none)")
    results.add_argument("--write", help="write the results page, e.g. doc/results.rst")
    results.set_defaults(function=command_results)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (SimulationError, KitError, liberty.HeaderError, timing.CharacterizationError, report.ReportError,
            surrogate.SurrogateError, chain.ChainError, waveform.WaveformError, synth.SynthError, invert.MapError,
            KeyError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
