import csv
import json
import math
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import checks, devices, extract, spice
from .kit import PROCESSES
from .surrogate import BOUNDS, BUDGET, FIGURES, GRID

REPORT = Path("build/signoff/umfit/report.json")
ARC_PERCENT = 5.0
ARC_PICOSECONDS = 2.0
REFERENCE_PLAIN_PCT = 25.0


class ReportError(ValueError):
    pass


def list_table(header, rows, intro=()):
    """reStructuredText list-table lines."""
    lines = [*intro, ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {value}" for value in row[1:])]
    return lines + [""]


@dataclass
class ArcError:
    cell: str
    item: str
    table_ps: float
    ngspice_ps: float

    @property
    def corner(self):
        return self.item.split("/")[1]

    @property
    def error_ps(self):
        return abs(self.table_ps - self.ngspice_ps)

    @property
    def error_pct(self):
        return 100 * self.error_ps / abs(self.ngspice_ps) if self.ngspice_ps else float("inf")

    @property
    def share_of_bound(self):
        """Error over the larger of 5% and 2 ps, so 1.0 sits exactly on the bound."""
        return self.error_ps / max(ARC_PERCENT / 100 * abs(self.ngspice_ps), ARC_PICOSECONDS)


def load_report(path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no signoff report; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise ReportError(f"{path}: no checks section")
    return report


def kit_median(report, corner):
    name = f"kit_median_error_{corner}_plain_pct"
    value = report.get("figures", {}).get(name)
    if not isinstance(value, (int, float)):
        raise ReportError(f"report has no figure {name}")
    return name, float(value)


def arc_errors(report):
    """Every delay and slew item that signoff re-simulated, with its worst ngspice value."""
    arcs = report["checks"].get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise ReportError("report has no arcs check")
    errors = []
    for item in arcs["items"]:
        if "table_ps" not in item:
            continue
        name = item.get("name", "")
        simulated = item.get("ngspice_ps")
        if isinstance(simulated, (int, float)):
            simulated = [simulated]
        if name.count("/") < 2 or not isinstance(simulated, list) or not simulated:
            raise ReportError(f"arcs item {name!r} cannot be read")
        try:
            candidates = [ArcError(name.split("/")[0], name, float(item["table_ps"]), float(value))
                          for value in simulated]
        except (TypeError, ValueError) as error:
            raise ReportError(f"arcs item {name!r} holds a value that is not a number") from error
        errors.append(max(candidates, key=lambda arc: arc.share_of_bound))
    return errors


def worst_by_cell(errors, cells):
    worst = {}
    for arc in errors:
        if arc.cell not in worst or arc.share_of_bound > worst[arc.cell].share_of_bound:
            worst[arc.cell] = arc
    missing = [cell for cell in cells if cell not in worst]
    if missing:
        raise ReportError(f"report has no re-simulated arc of {', '.join(missing)}")
    return {cell: worst[cell] for cell in cells}


def worst_by_corner(errors, corners):
    """The worst re-simulated item of each corner and the number of items judged there."""
    worst, counts = {}, {}
    for arc in errors:
        counts[arc.corner] = counts.get(arc.corner, 0) + 1
        if arc.corner not in worst or arc.share_of_bound > worst[arc.corner].share_of_bound:
            worst[arc.corner] = arc
    missing = [corner for corner in corners if corner not in worst]
    if missing:
        raise ReportError(f"report has no re-simulated arc at {', '.join(missing)}")
    return {corner: (worst[corner], counts[corner]) for corner in corners}


# errors against the kit's own tables, from the rows that signoff's reference check wrote

KINDS = {"cell_rise": "delay rise", "cell_fall": "delay fall", "rise_transition": "slew rise",
         "fall_transition": "slew fall"}
REFERENCE_COLUMNS = ("cell", "arc", "table", "index", "own_ps", "kit_ps")


def reference_csv(report_path, corner):
    """models/reference.CORNER.csv of the same signoff run as report_path."""
    return Path(report_path).parent / "models" / f"reference.{corner}.csv"


@dataclass
class KitErrors:
    cell: str
    errors: dict = field(default_factory=lambda: {kind: [] for kind in KINDS.values()})

    @property
    def count(self):
        return sum(len(values) for values in self.errors.values())

    @property
    def median_abs(self):
        """Median over every delay and slew entry of the cell of |own - kit| / kit, in percent."""
        return statistics.median(abs(value) for values in self.errors.values() for value in values)

    def median_signed(self, kind):
        values = self.errors[kind]
        return statistics.median(values) if values else None

    @property
    def short(self):
        return self.cell.split("__", 1)[-1]


def kit_errors(path, cells):
    """Signed error of every delay and slew entry against the kit's table, in percent of the kit's value, by
    cell (in the order of cells) and kind. Each row of the file is one index point of one table of one arc:
    cell, arc, timing_type, table (cell_rise, cell_fall, rise_transition, fall_transition), index (the
    point's position in the library's table) and the two values in ps."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no kit comparison; run signoff's reference check first")
    found = {cell: KitErrors(cell) for cell in cells}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in REFERENCE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ReportError(f"{path}:1: no column {', '.join(missing)}")
        for row in reader:
            where = f"{path}:{reader.line_num}"
            if None in row or None in row.values():
                raise ReportError(f"{where}: {len(reader.fieldnames)} fields expected")
            cell, table = row["cell"], row["table"]
            if cell not in found:
                raise ReportError(f"{where}: cell {cell!r} is not in the library ({', '.join(cells)})")
            if table not in KINDS:
                raise ReportError(f"{where}: table {table!r} is none of {', '.join(KINDS)}")
            try:
                index = [int(word) for word in row["index"].split()]
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except ValueError as error:
                raise ReportError(f"{where}: does not parse ({error})") from None
            if not index:
                raise ReportError(f"{where}: no index")
            if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                raise ReportError(f"{where}: own_ps {row['own_ps']} and kit_ps {row['kit_ps']} give no finite error")
            found[cell].errors[KINDS[table]].append(100 * (own - kit) / abs(kit))
    empty = [cell for cell, item in found.items() if not item.count]
    if empty:
        raise ReportError(f"{path}: no rows of {', '.join(empty)}")
    return found


def generated(command, note, version=None):
    """The first line of a generated page, naming the tool version that made it (default: ngspice's)."""
    made = time.strftime("%Y-%m-%d", time.gmtime())
    return [f".. generated by {command} on {made} ({version or spice.ngspice_version().split()[0]}); {note}", ""]


def page(lines):
    return "\n".join(lines).rstrip("\n") + "\n"


def heading(text, underline="~"):
    return [text, underline * len(text), ""]


# generated tables of doc/extraction.rst

def extraction_tables(extractions, fitted, process="tt", temperature=27.0):
    """Generated part of doc/extraction.rst: parameters at one corner and the 78 K extrapolation."""
    chosen = [item for item in extractions if item.sweep.process == process and item.sweep.temperature == temperature]
    if not chosen:
        raise ReportError(f"no extraction at {process} {temperature:g} C for the tables")
    lines = generated("umfit extract --tables", "rerun umfit sweep and it to renew it")

    def number(value, scale=1.0, digits=4):
        return "rejected" if value is None else f"{value * scale:.{digits}g}"

    rows = []
    for item in sorted(chosen, key=lambda entry: (entry.sweep.geometry != "short", entry.sweep.device.name)):
        values = item.values
        coefficient = fitted[(item.sweep.device.name, item.sweep.geometry, process)]
        rows.append([item.sweep.device.name, item.sweep.size_text, number(values["vth"], 1e3),
                     number(values["gm_max"], 1e6), number(values["n"], digits=3), number(values["i_leak"], 1e12),
                     number(values["i_zero"], 1e12), number(values["i_on"], 1e6),
                     number(coefficient["dvth_dt"], 1e3, 3), number(coefficient["dn_dt"], 1e3, 2),
                     number(coefficient["e_a"], digits=3)])
    lines += list_table(
        ["device", "W/L (um)", "VTH (mV)", "gm_max (uS)", "n", "I_leak (pA)", "ID at VGS = 0 (pA)", "I_on (uA)",
         "dVTH/dT (mV/K)", "dn/dT (1e-3/K)", "E_a (eV)"], rows,
        intro=heading(f"Parameters at {process} {temperature:g} C"))

    rows = []
    for key, items in sorted(extract.group(extractions).items()):
        if key[2] != process:
            continue
        try:
            warm, cold, rise = extract.extrapolated_rise(items)
        except extract.FitError:
            rows.append([key[0], items[0].sweep.size_text, "rejected", "rejected", "rejected"])
            continue
        rows.append([key[0], items[0].sweep.size_text, f"{warm * 1e3:.1f}", f"{cold * 1e3:.1f}",
                     f"{100 * rise:+.1f}%"])
    lines += list_table(["device", "W/L (um)", "VTH at 300 K (mV)", "VTH at 78 K, extrapolated (mV)", "rise"],
                        rows, intro=heading("Extrapolation to 78 K"))
    return page(lines)


def check_tables(comparisons):
    """Generated part of doc/extraction.rst: VTH against BSIM4 and the worst I_on of each device."""
    lines = generated("umfit check --tables", "rerun it to renew it")
    rows = [[item.device, devices.device(item.device).size_text(item.geometry), f"{1e3 * item.value:.1f}",
             f"{1e3 * item.reference:.1f}", f"{1e3 * (item.value - item.reference):+.1f}", f"{item.share:.2f}"]
            for item in sorted((item for item in comparisons if item.check == "vth"),
                               key=lambda entry: (entry.geometry != "short", entry.device))]
    lines += list_table(["device", "W/L (um)", "VTH extracted (mV)", "BSIM4 vth (mV)", "difference (mV)",
                         "share of bound"], rows, intro=heading("VTH against BSIM4"))
    rows = []
    for name in sorted({item.device for item in comparisons if item.check == "i_on"}):
        worst = checks.worst([item for item in comparisons if item.check == "i_on" and item.device == name], "i_on")
        rows.append([name, worst.label, f"{1e6 * worst.value:.4g}", f"{1e6 * worst.reference:.4g}",
                     f"{100 * (worst.value / worst.reference - 1):+.3f}%", f"{worst.share:.3f}"])
    lines += list_table(["device", "worst point", "sweep (uA)", "DC deck (uA)", "difference", "share of bound"],
                        rows, intro=heading("I_on against the DC deck"))
    return page(lines)


# generated tables of doc/surrogate.rst

def surrogate_tables(fits, checks):
    """Generated part of doc/surrogate.rst: training temperatures of each deck and the worst validation errors."""
    lines = generated("umfit fit --devices --tables", "rerun it to renew it")
    rows = []
    for fit in fits:
        last = fit.rounds[-1] if fit.rounds else None
        rows.append([f"{fit.process} {fit.geometry}", ", ".join(f"{value:g}" for value in fit.temperatures),
                     f"{len(fit.temperatures)} of {len(GRID)}",
                     "within a third" if fit.stopped == "converged" else f"budget of {BUDGET}",
                     "" if last is None else f"{last.measured:.2f} ({last.worst} at {last.temperature:g} C)"])
    lines += list_table(["corner and geometry", "training temperatures (C)", "spent", "stopped at",
                         "last new temperature, share of bound"], rows, intro=heading("Training"))

    figures = list(FIGURES)
    rows = []
    for entry in devices.DEVICES:
        row = [entry.name]
        for figure in figures:
            chosen = [item for item in checks if item.device == entry.name and item.figure == figure]
            if not chosen:
                raise ReportError(f"no validation of {FIGURES[figure]} for {entry.name}")
            row.append(f"{max(item.share for item in chosen):.2f}")
        rows.append(row)
    header = ["device"] + [f"{FIGURES[figure]} ({BOUNDS[figure]})" for figure in figures]
    lines += list_table(header, rows, intro=heading("Worst validation error, as a share of its bound"))
    return page(lines)


def timing_cost_tables(fits, trained, corner, results, direct):
    """Generated part of doc/results.rst: the timing surrogate's training against the direct grid, from one run."""
    lines = generated("umfit fit --timing --against-direct --tables", "rerun it to renew it")
    rows = []
    for fit, counts in zip(fits, trained):
        last = fit.rounds[-1]
        rows.append([fit.name, f"{len(fit.points)}", f"{len(fit.rounds)}", f"{last.measured:.2f}",
                     f"{counts.requests}", f"{counts.loads}", f"{counts.seconds:.0f}"])
    lines += list_table(["cell", "training points", "rounds", "last round, share of bound", "requests", "model loads",
                         "ngspice CPU s"], rows, intro=heading("Training of the timing surrogate"))
    points = sum(len(result.grid.values) for result in results)
    requests = sum(counts.requests for counts in trained)
    seconds = sum(counts.seconds for counts in trained)
    rows = [["timing surrogate, -40 C to 125 C", f"{sum(len(fit.points) for fit in fits)}", f"{requests}",
             f"{seconds:.0f}"],
            [f"direct grid, {corner.name} alone", f"{points}", f"{direct.requests}", f"{direct.seconds:.0f}"],
            ["ratio", "", f"{requests / direct.requests:.2f}", f"{seconds / direct.seconds:.2f}"]]
    lines += list_table(["", "simulated points", "requests", "ngspice CPU s"], rows,
                        intro=heading(f"Surrogate against the direct grid ({', '.join(fit.name for fit in fits)})"))
    return page(lines)


def results_page(report_data, report_path, figure, median, worst, summary, kit, reference, plots="", corners=None):
    made = time.strftime("%Y-%m-%d", time.gmtime(Path(report_path).stat().st_mtime))
    lines = [
        "Results",
        "=======",
        "",
        f".. generated by umfit results --write from {report_path} and build/lib; rerun it after make test",
        "",
        f"The figures below come from the signoff run of {made} that wrote {report_path} (signoff"
        f" {report_data.get('version', '?')}, verdict {report_data.get('verdict', '?')}), on the libraries that"
        f" ``umfit run`` wrote before it. {source_text(summary)}",
        "",
        "Kit comparison",
        "--------------",
        "",
    ]
    lines += list_table(["figure", "value (%)", "limit (%)"],
                               [[figure, f"{median:.2f}", f"{REFERENCE_PLAIN_PCT:g}"]])
    histograms = f" The histograms are {Path(plots) / 'kit_error_CELL.png'}." if plots else ""
    lines += [f"Each cell's median absolute error of its delay and slew entries against the kit's tables, in percent"
              f" of the kit's value, comes from {reference} of the same signoff run. The last column gives the median"
              f" signed error of each kind, (umfit - kit) / kit.{histograms}", ""]

    def signed(item, kind):
        value = item.median_signed(kind)
        return "none" if value is None else f"{value:+.2f}"

    lines += list_table(
        ["cell", "entries", "median absolute error (%)", "delay rise / fall, slew rise / fall (%)"],
        [[cell, item.count, f"{item.median_abs:.2f}", " / ".join(signed(item, kind) for kind in KINDS.values())]
         for cell, item in kit.items()])
    lines += ["Arcs re-simulated by signoff", "----------------------------", "",
              "Signoff's arcs check re-simulates delay and slew entries of every corner of signoff/umfit.toml, on and"
              " between grid points. The tables give the worst item of each corner and of each cell over all"
              " corners, as a share of the larger of 5% and 2 ps.", ""]
    if corners:
        lines += list_table(
            ["corner", "items", "worst item", "table (ps)", "ngspice (ps)", "error", "share of bound"],
            [[corner, count, arc.item.split("/", 2)[0].removeprefix("sky130_fd_sc_hd__") + " " + arc.item.split("/", 2)[2],
              f"{arc.table_ps:.2f}", f"{arc.ngspice_ps:.2f}", f"{arc.error_pct:.2f}% ({arc.error_ps:.2f} ps)",
              f"{arc.share_of_bound:.2f}"] for corner, (arc, count) in corners.items()])
    lines += list_table(
        ["cell", "item", "table (ps)", "ngspice (ps)", "error", "share of bound"],
        [[cell, arc.item.split("/", 1)[1], f"{arc.table_ps:.2f}", f"{arc.ngspice_ps:.2f}",
          f"{arc.error_pct:.2f}% ({arc.error_ps:.2f} ps)", f"{arc.share_of_bound:.2f}"] for cell, arc in worst.items()])
    lines += ["Index grids of tt_025C_1v80", "---------------------------", "",
              f"Each index starts from 8 geometric points and gains points, at most {refinement_cap(summary)} an axis,"
              " until every interval middle is within 1.5% or 0.7 ps of bilinear interpolation. The last column gives"
              " the worst middle as a share of that bound.", ""]
    rows = []
    for name, cell in built_cells(summary).items():
        capacitance = ", ".join(f"{pin} {rise * 1e15:.3f} / {fall * 1e15:.3f} / {swing * 1e15:.3f}"
                                for pin, (rise, fall, swing) in cell["capacitance"].items())
        slew, load, quantity = cell["worst_middle_at"]
        rows.append([name, f"{cell['max_capacitance'] * 1e15:.2f}", capacitance,
                     f"{len(cell['slews'])} x {len(cell['loads'])}", cell["rounds"],
                     f"{cell['worst_middle']:.2f} ({quantity} at {slew * 1e12:.0f} ps, {load * 1e15:.2f} fF)"])
    lines += list_table(["cell", "max_capacitance (fF)",
                         "input capacitance, rise / fall to 75% of the swing / over the swing (fF)",
                         "index (slew x load)", "rounds", "worst middle"], rows)
    left_out = summary.get("left out", {})
    if left_out:
        lines += ["Cells left out of tt_025C_1v80:", ""] + [f"* {name}: {reason}" for name, reason in left_out.items()]
        lines += [""]
    unpowered = {name: cell["internal_power_left_out"] for name, cell in built_cells(summary).items()
                 if cell.get("internal_power_left_out")}
    if unpowered:
        lines += ["Arcs written without internal_power in tt_025C_1v80:", ""]
        lines += [f"* {name}: {reason}" for name, reason in unpowered.items()] + [""]
    lines += ["Timing surrogate against the direct grid", "----------------------------------------", "",
              "The timing surrogate's training, from -40 C to 125 C, is compared with the direct grid of"
              " tt_025C_1v80 alone, each from a cache of its own in one run of ``umfit fit --timing --against-direct``"
              " on the date that the tables name. This run is not part of CI.", "",
              ".. include:: timing_cost_tables.rst"]
    return page(lines)


def built_cells(summary):
    return {name: cell for name, cell in summary.items() if name != "left out"}


def source_text(summary):
    sources = {cell["source"] for cell in built_cells(summary).values()}
    if sources == {"surrogate"}:
        return ("The tables of tt_025C_1v80 are written from the timing surrogate, trained on direct ngspice runs of"
                " the kit's plain netlists.")
    if sources == {"direct"}:
        return "The tables of tt_025C_1v80 hold direct ngspice runs on the index grid of the kit's plain netlists."
    raise ReportError(f"library summary mixes table sources: {sorted(sources)}")


def refinement_cap(summary):
    limits = {cell["index_limit"] for cell in built_cells(summary).values()}
    if len(limits) != 1:
        raise ReportError(f"library summary mixes index limits: {sorted(limits)}")
    return limits.pop()


# doc/chains.rst, from the tables that umfit chain writes

FREQUENCY_COLUMNS = ["cell", "worst_stage", "worst_input", "worst_share", "chain_rise_error_pct",
                     "chain_fall_error_pct", "predicted_ghz", "ring_ghz", "frequency_error_pct", "sdf"]
FREQUENCY_FIGURES = FREQUENCY_COLUMNS[3:-1]
STAGE_COLUMNS = ["stage", "input", "report_dcalc_ps", "ngspice_ps", "error_ps", "error_pct", "share"]
EDGES = ("fall", "rise")


def chain_rows(path, columns):
    """The rows of one of umfit chain's tables as dicts, each with its place in the file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such table; run umfit chain first")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise ReportError(f"{path}: empty")
        if header != columns:
            raise ReportError(f"{path}:1: header {','.join(header)} is not {','.join(columns)}")
        rows = []
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(columns):
                raise ReportError(f"{where}: {len(fields)} fields, not {len(columns)}")
            rows.append((where, dict(zip(columns, fields))))
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows


def number_text(row, name, where):
    """The field as written, once it reads as a finite number."""
    text = row[name]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{where}: {name} {text!r} is not a number")
    return text


def failed_chain(row):
    return not any(row[name] for name in FREQUENCY_COLUMNS[1:-1])


def frequency_rows(path, stages):
    """Rows of CORNER/frequency.csv by cell; a failed chain has every figure empty and its problems in sdf."""
    cells = {}
    for where, row in chain_rows(path, FREQUENCY_COLUMNS):
        cell = row["cell"]
        if not cell or cell in cells:
            raise ReportError(f"{where}: cell {cell!r} is empty or given twice")
        if not row["sdf"]:
            raise ReportError(f"{where}: {cell} has no SDF outcome or problem")
        if not failed_chain(row):
            if row["worst_stage"] not in stages or row["worst_input"] not in EDGES:
                raise ReportError(f"{where}: worst stage {row['worst_stage']!r} with input {row['worst_input']!r}"
                                  f" is not one of {stages[0]} to {stages[-1]} with a rise or fall input")
            for name in FREQUENCY_FIGURES:
                number_text(row, name, where)
        cells[cell] = row
    return cells


def stage_rows(path, stages):
    """Rows of CORNER/CELL/stages.csv, one for each judged stage and input edge, their figures as written."""
    rows = chain_rows(path, STAGE_COLUMNS)
    if len(rows) != len(EDGES) * len(stages):
        raise ReportError(f"{path}: {len(rows)} rows, not {len(EDGES) * len(stages)}")
    if {(row["stage"], row["input"]) for _, row in rows} != {(name, edge) for name in stages for edge in EDGES}:
        raise ReportError(f"{path}: rows do not give {stages[0]} to {stages[-1]} once for each input edge")
    return [[row["stage"], row["input"], *(number_text(row, name, where) for name in STAGE_COLUMNS[2:])]
            for where, row in rows]


def rst_text(text):
    """Free text for a table cell, with the characters that would start inline markup escaped."""
    escaped = []
    for index, character in enumerate(text):
        after = text[index + 1:index + 2]
        if character in "\\*`|" or (character == "_" and not after.isalnum()):
            escaped.append("\\")
        escaped.append(character)
    return "".join(escaped)


def two_decimals(text):
    """A number as written, rounded half up from its decimal text rather than from its binary value."""
    from decimal import ROUND_HALF_UP, Decimal

    return str(Decimal(text).quantize(Decimal("0.01"), rounding=ROUND_HALF_UP))


def decomposition_rows(path, stages):
    """Rows of CORNER/CELL/decomposition.csv, their figures as written."""
    from .chain import DECOMPOSITION_COLUMNS

    rows = []
    for where, row in chain_rows(path, DECOMPOSITION_COLUMNS):
        if row["stage"] not in stages or row["input"] not in EDGES:
            raise ReportError(f"{where}: stage {row['stage']!r} with input {row['input']!r} is not judged")
        rows.append([row["stage"], row["input"], *(number_text(row, name, where) for name in DECOMPOSITION_COLUMNS[2:])])
    return rows


def stage_share_table(place, cells, judged):
    """Each judged stage's share of its bound, a column for each cell and input edge."""
    shares = {}
    for cell, row in cells.items():
        if failed_chain(row):
            continue
        for name, edge, *figures in stage_rows(place / cell / "stages.csv", judged):
            shares[(name, cell, edge)] = two_decimals(figures[-1])
    columns = [(cell, edge) for cell, row in cells.items() if not failed_chain(row) for edge in ("rise", "fall")]
    if not columns:
        return []
    return list_table(["stage", *(f"{cell} {edge}" for cell, edge in columns)],
                      [[name, *(shares[(name, cell, edge)] for cell, edge in columns)] for name in judged])


def chains_tables(folder, corners, run, stages=True):
    """The generated tables of doc/chains.rst from what umfit chain and umfit run wrote under folder: every
    corner's worst stages, chains and frequencies, with each judged stage's share of its bound where stages is
    set, and the decomposition of every missed stage."""
    from . import chain

    folder = Path(folder)
    judged = chain.judged_stages()
    lines = [*generated("umfit chain --page", f"from {folder}/CORNER/frequency.csv and the tables beside it"),
             f"The tables below come from {run}.", ""]
    tables = {}
    for corner in corners:
        place = folder / corner
        if not place.is_dir():
            raise ReportError(f"{place}: no chain tables of {corner}; run umfit chain first")
        tables[corner] = frequency_rows(place / "frequency.csv", judged)

    # every corner at a glance
    names = list(dict.fromkeys(cell for cells in tables.values() for cell in cells))
    lines += heading("Worst stage of each cell")
    lines += list_table(["corner", *names], [
        [corner, *("" if cell not in cells else "failed" if failed_chain(cells[cell])
                   else two_decimals(cells[cell]["worst_share"]) for cell in names)]
        for corner, cells in tables.items()], intro=["Shares of the 5% or 2 ps bound, a share above 1 a miss.", ""])

    decomposed = []
    for corner, cells in tables.items():
        place = folder / corner
        lines += heading(corner)
        rows = []
        for cell, row in cells.items():
            if failed_chain(row):
                rows.append([cell, "failed", *[""] * len(FREQUENCY_FIGURES), rst_text(row["sdf"])])
                continue
            rows.append([cell, f"{row['worst_stage']} {row['worst_input']}", two_decimals(row["worst_share"]),
                         *(row[name] for name in FREQUENCY_FIGURES[1:]), rst_text(row["sdf"])])
            path = place / cell / "decomposition.csv"
            if path.is_file():
                decomposed += [[corner, cell, *item] for item in decomposition_rows(path, judged)]
            elif float(row["worst_share"]) > 1.0:
                raise ReportError(f"{path}: {cell} misses at {corner} and has no decomposition")
        lines += list_table(
            ["cell", "worst stage and input", "share of the 5% or 2 ps bound", "chain error, rising input (%)",
             "chain error, falling input (%)", "predicted (GHz)", "closed ring (GHz)", "frequency error (%)", "SDF"],
            rows)
        if stages:
            lines += stage_share_table(place, cells, judged)

    lines += heading("Missed stages decomposed")
    if decomposed:
        lines += list_table(["corner", "cell", "stage", "input", "report_dcalc (ps)", "ngspice (ps)",
                             "table (ps)", "input slew (ps)", "input shape (ps)", "receiver (ps)"],
                            [[corner, cell, stage, edge, dcalc, ngspice, *parts[-4:]]
                             for corner, cell, stage, edge, dcalc, ngspice, *parts in decomposed])
    else:
        lines += ["No stage missed its bound, so none was decomposed.", ""]
    return page([line.rstrip() for line in lines])


# generated tables of doc/parameter_map.rst

def significant(value, digits=4):
    return f"{value:.{digits}g}"


def map_tables(data, path, run):
    """The tables of doc/parameter_map.rst from a map file that invert.read_map has checked."""
    from . import invert

    lines = [*generated("umfit map --page", f"from {path}"), f"The tables below come from {run}.", ""]
    lines += heading("Unknowns and their box")
    corners = data["corners"]
    rows = []
    for index, name in enumerate(data["unknowns"]):
        values = [corners[process][index] if index < len(invert.SWITCHES) else None for process in PROCESSES]
        rows.append([name, data["units"][index], *("" if value is None else significant(value) for value in values),
                     significant(data["low"][index]), significant(data["high"][index])])
    lines += list_table(["unknown", "unit", *PROCESSES, "low", "high"], rows,
                        intro=[f"{len(data['samples'])} Latin-hypercube samples of seed {data['seed']} over this box; "
                               f"the wiring capacitance has no corner value.", ""])

    lines += heading("Typical periods")
    supplies, temperatures = data["supplies"], data["temperatures"]
    columns = [f"{temperature:g} C, {vdd:g} V" for temperature in temperatures for vdd in supplies]
    lines += list_table(["ring", *columns], [
        [name, *(f"{data['typical']['rings'][name]['period'][ti][vi] * 1e12:.1f}"
                 for ti in range(len(temperatures)) for vi in range(len(supplies)))]
        for name in data["rings"]],
        intro=[f"Periods in ps of the {data['stages']}-stage rings with the tt switches and "
               f"{data['typical']['wiring'] * 1e15:g} fF of wiring at every stage output.", ""])

    lines += heading("Cross-validated residuals of ln f")
    rings = data["regressions"]["rings"]
    rows = []
    for name in data["rings"]:
        for ti, temperature in enumerate(temperatures):
            rows.append([name, f"{temperature:g}", *(f"{rings[name][ti][vi]['cv_rms'] * 1e6:.0f} / "
                                                     f"{rings[name][ti][vi]['cv_max'] * 1e6:.0f}"
                                                     for vi in range(len(supplies)))])
    lines += list_table(["ring", "temperature (C)", *(f"{vdd:g} V" for vdd in supplies)], rows,
                        intro=["Root mean square and largest leave-one-out residual in ppm of the frequency, each "
                               "sample's value against the quadratic fitted to the others.", ""])

    lines += heading("Cross-validated residuals of the transistors")
    rows = []
    for name in data["transistors"]:
        fits = data["regressions"]["devices"][name]
        for ti, temperature in enumerate(temperatures):
            rows.append([name, f"{temperature:g}",
                         f"{fits['vth'][ti]['cv_rms'] * 1e3:.2f} / {fits['vth'][ti]['cv_max'] * 1e3:.2f}",
                         f"{fits['ln_gm_max'][ti]['cv_rms'] * 1e6:.0f} / {fits['ln_gm_max'][ti]['cv_max'] * 1e6:.0f}"])
    lines += list_table(["transistor", "temperature (C)", "VTH (mV)", "gm_max (ppm)"], rows,
                        intro=["Root mean square and largest leave-one-out residual of VTH and of ln gm_max.", ""])

    lines += heading("Each switch moved alone")
    moves = data["moves"]
    reference = moves["reference"]["frequency"]
    lines += list_table(["switch", "sample", "value", "frequency (GHz)", "move (ppm)"], [
        [name, invert.sample_label(entry["sample"]), significant(entry["value"]), f"{entry['frequency'] / 1e9:.4f}",
         f"{invert.move_ppm(entry['frequency'], reference):.0f}"]
        for name, entry in moves["switches"].items()],
        intro=[f"The inv_1 ring at {invert.condition_label(*moves['condition'])} with the tt switches and the typical "
               f"wiring runs at {reference / 1e9:.4f} GHz; each switch is moved alone to the sample value farthest "
               f"from its tt value.", ""])

    lines += heading("Replay and cost")
    record = data["run"]
    pairs = ", ".join(f"({invert.sample_label(sample)}, {name})" for sample, name in data["replay"])
    lines += [f"CI replays the (sample, ring) pairs {pairs} and the eight rings of the switch moves.", "",
              f"The map was made at revision {record['revision']} on {record['date']} on {record['workers']:g} "
              f"workers: {record['loads']:g} model loads, {record['requests']:g} requests run and {record['cached']:g} "
              f"cached, {record['ngspice_cpu_seconds']:.0f} ngspice CPU s, {record['seconds']:.0f} s.", ""]
    return page([line.rstrip() for line in lines])
