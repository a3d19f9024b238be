import itertools
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function

from .kit import Kit
from .liberty import HeaderError, cell_areas, cell_functions

SCRIPTS = Path(__file__).parent / "sta"
DESIGN = SCRIPTS / "parity_compare.v"
FOLDER = "build/synth"
YOSYS_TIMEOUT = 300
PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"
# stat prints the area with 6 decimals
AREA_SHARE = 1e-6
# a folder of each cell's own mapping, inside its library's
OWN = "cells"

_scripts = jinja2.Environment(loader=jinja2.FileSystemLoader(str(SCRIPTS)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


class SynthError(RuntimeError):
    pass


@dataclass
class Mapping:
    cells: dict
    area: float
    excluded: tuple = ()
    brought_in: str | None = None
    notes: list = field(default_factory=list)

    @property
    def count(self):
        return sum(self.cells.values())

    def summary(self):
        return {"brought_in": self.brought_in, "excluded": list(self.excluded), "cells": self.cells, "area": self.area,
                "abc_notes": self.notes}


@dataclass
class Synthesis:
    """The mappings of one library: the first with the whole library, then one for each cell that it left out."""
    library: Path
    design: Path
    mappings: list

    def summary(self):
        return {"library": str(self.library), "design": self.design.name,
                "mappings": [mapping.summary() for mapping in self.mappings]}


def yosys_version():
    yosys = yosys_path()
    text = subprocess.run([yosys, "-V"], stdout=subprocess.PIPE, text=True, check=True).stdout.strip()
    return text.split(" (")[0]


def yosys_path():
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthError("Yosys (yosys) is not on the PATH")
    return yosys


def kit_modules(path):
    return set(re.findall(r"^\s*module\s+(\S+)\s*\(", Path(path).read_text(), re.M))


def run_yosys(folder, script, library):
    """Log of one Yosys run of script in folder; an error, a Yosys warning or a time-out fails, naming library."""
    yosys = yosys_path()
    name = Path(script).stem

    # a fresh TMPDIR for every run, because Yosys caches each library's ABC form there by path alone and
    # reuses it while it is no older than the library to the second
    scratch = (folder / "tmp").resolve()
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    try:
        completed = subprocess.run([yosys, "-q", "-l", log.name, "-s", str(Path(script).resolve())], cwd=folder,
                                   env={**os.environ, "TMPDIR": str(scratch)}, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SynthError(f"Yosys gave no end to {name} with {library} within {YOSYS_TIMEOUT} s") from None
    text = log.read_text() if log.is_file() else completed.stdout
    lines = text.splitlines()
    warnings = list(dict.fromkeys(line for line in lines if line.startswith("Warning:")))

    # a disproof ends Yosys with an error, and proof() names its counterexample
    if completed.returncode != 0 and DISPROVED not in text:
        errors = [index for index, line in enumerate(lines) if line.startswith("ERROR:")]
        if not errors:
            last = lines[-1] if lines else "no output"
            raise SynthError(f"Yosys failed in {name} with {library}: exit {completed.returncode} ({last})")
        cause = abc_cause(lines[:errors[0]])
        raise SynthError(f"Yosys failed in {name} with {library}: {lines[errors[0]]}"
                         + (f" ({'; '.join(cause)})" if cause else "")
                         + "".join(f"; {line}" for line in warnings))
    if warnings:
        raise SynthError(f"Yosys warned in {name} with {library}: " + "; ".join(warnings))
    return text


def abc_cause(lines, count=3):
    """The last lines that ABC printed before an error, its commands and banner left out."""
    printed = [line for line in lines if line.startswith("ABC: ") and not re.match(
        r"^ABC: (\+ |abc \d+>|UC Berkeley|YOSYS_ABC_DONE|Memory =|Parsing finished|"
        r"Warning: The network is combinational|\s*$)", line)]
    return printed[-count:]


def abc_notes(text):
    """Warnings that ABC printed in the mapping pass of map.ys, the top-level ABC pass of its log."""
    notes, inside = [], False
    for line in text.splitlines():
        if re.match(r"^\d+\. Executing ", line):
            inside = bool(re.match(r"^\d+\. Executing ABC pass", line))
        elif inside and re.match(r"^ABC: Warnings?:", line):
            note = re.sub(r"^ABC: Warnings?:\s*", "", line).strip()
            if note not in notes:
                notes.append(note)
    return notes


def read_stat(path, areas, library):
    """Cell counts and area of the mapped top from stat -json; a cell that is not the library's, or an area
    other than the sum of the cells' areas in the library, fails."""
    try:
        data = json.loads(Path(path).read_text())
        modules = data["modules"]
        if len(modules) != 1:
            raise SynthError(f"{path}: {len(modules)} modules where the mapped design is one")
        (top,) = modules.values()
        cells = {str(name): int(count) for name, count in top["num_cells_by_type"].items()}
        area = float(top["area"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"{path}: no cell counts and area of the mapped design ({error})") from None
    left = {name: count for name, count in cells.items() if name not in areas}
    if left:
        raise SynthError(f"with {library}, Yosys left cells unmapped: "
                         + ", ".join(f"{name} ({count})" for name, count in sorted(left.items())))
    if not cells or any(count <= 0 for count in cells.values()):
        raise SynthError(f"{path}: the mapped design holds no cells")
    summed = sum(count * areas[name] for name, count in cells.items())
    if not math.isclose(area, summed, rel_tol=AREA_SHARE):
        raise SynthError(f"{path}: Yosys gives the mapped design an area of {area:g} um2 where its cells' areas in "
                         f"{library} sum to {summed:g} um2")
    return cells, area


def counterexample(text):
    """The input and output values that the SAT proof printed for its model, as name to decimal text."""
    values, inside = {}, False
    for line in text.splitlines():
        if line.strip().startswith("Signal Name"):
            inside, values = True, {}
            continue
        if inside:
            match = re.match(r"^\s+\\(\S+)\s+(\S+)\s+\S+\s+\S+\s*$", line)
            if match:
                values[match.group(1)] = match.group(2)
            elif line.strip() and not line.strip().startswith("---"):
                inside = False
    return values


def proof(text, library):
    """Passes where the SAT proof succeeded; a disproof names its counterexample, anything else is undecided."""
    if DISPROVED in text:
        values = counterexample(text)
        inputs = ", ".join(f"{name[3:]} = {value}" for name, value in sorted(values.items())
                           if name.startswith("in_"))
        outputs = ", ".join(f"{name[5:]} reads {value} where the source gives {values.get('gold_' + name[5:], '?')}"
                            for name, value in sorted(values.items())
                            if name.startswith("gate_") and values.get("gold_" + name[5:]) != value)
        raise SynthError(f"the design mapped with {library} is not equivalent to its source: at {inputs or '?'}, "
                         f"{outputs or 'the outputs differ'}")
    if PROVED not in text:
        raise SynthError(f"the equivalence of the design mapped with {library} was not decided")


def link(folder, name, target):
    path = folder / name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(Path(target).resolve())


def function_tables(function, library):
    """Output tables of a cell for every order of its inputs, each output's values over the input states with the
    first input the most significant; empty for a cell without an output function."""
    formulas = []
    for pin, expression in function.outputs.items():
        try:
            formula = parse_boolean_function(expression)
        except LarkError as error:
            raise SynthError(f"{library}: the function {expression!r} of pin {pin} cannot be read "
                             f"({type(error).__name__})") from None
        unknown = sorted(str(symbol) for symbol in formula.free_symbols if str(symbol) not in function.inputs)
        if unknown:
            raise SynthError(f"{library}: the function {expression!r} of pin {pin} names {', '.join(unknown)}, "
                             f"which is no input pin")
        formulas.append(formula)
    if not formulas:
        return set()
    tables = set()
    for order in itertools.permutations(function.inputs):
        outputs = []
        for formula in formulas:
            values = [bool(formula.subs({symbol: state[order.index(str(symbol))] for symbol in formula.free_symbols}))
                      for state in itertools.product((False, True), repeat=len(order))]
            outputs.append(tuple(values))
        tables.add(tuple(sorted(outputs)))
    return tables


def library_tables(functions, library):
    return {cell: function_tables(function, f"{library}, {cell}") for cell, function in functions.items()}


def stand_ins(name, tables, library):
    """The other cells that carry the function of cell name, their inputs named or ordered in any way; a cell
    without an output function fails, since no mapping can use it."""
    if not tables[name]:
        raise SynthError(f"{name} of {library} has no output function, so no mapping can use it")
    return tuple(cell for cell in tables if cell != name and tables[cell] & tables[name])


def yosys_word(name):
    # -dont_use takes glob patterns, so a name with other characters could mark other cells
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        raise SynthError(f"cell name {name!r} cannot be passed to Yosys as a plain word")
    return name


def used_excluded(cells, excluded, library):
    marked = sorted(set(cells) & set(excluded))
    if marked:
        raise SynthError(f"with {library}, ABC used {', '.join(marked)} though marked dont_use")


def label(library, excluded=(), brought_in=None):
    """The library of a mapping, and the cells marked dont_use to bring one in."""
    if not brought_in:
        return library
    return f"{library} ({', '.join(short(name) for name in excluded)} marked dont_use for {short(brought_in)})"


def map_once(library, folder, design, models, areas, excluded=(), brought_in=None):
    """One mapping of design with library in folder, the cells excluded marked dont_use, proved equivalent to
    design with every cell's function taken from the kit's Verilog models."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("stat.json", "mapped.v", "map.ys"):
        (folder / stale).unlink(missing_ok=True)
    link(folder, "design.v", design)
    link(folder, "library.lib", library)
    link(folder, "kit.v", models)
    script = folder / "map.ys"
    script.write_text(_scripts.get_template("map.ys").render(dont_use=[yosys_word(name) for name in excluded]))
    what = label(library.name, excluded, brought_in)

    mapped_log = run_yosys(folder, script, what)
    cells, area = read_stat(folder / "stat.json", areas, what)
    used_excluded(cells, excluded, what)
    unknown = sorted(set(cells) - kit_modules(models))
    if unknown:
        raise SynthError(f"the kit's Verilog holds no model of {', '.join(unknown)}, so the design mapped with "
                         f"{what} cannot be proved")
    proof(run_yosys(folder, SCRIPTS / "equiv.ys", what), what)
    return Mapping(cells, area, tuple(excluded), brought_in, abc_notes(mapped_log))


def map_library(library, folder, design=DESIGN, kit=None):
    """Maps design with library in folder, then maps it again for each cell that no mapping has used yet with the
    cells of its function marked dont_use, and proves every mapping; a cell that no mapping uses fails."""
    library = Path(library)
    if not library.is_file():
        raise SynthError(f"library {library} is missing")
    design = Path(design)
    if not design.is_file():
        raise SynthError(f"design {design} is missing")
    kit = kit or Kit()
    models = kit.verilog
    if not models.is_file():
        raise SynthError(f"the kit's Verilog models are missing: {models}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").unlink(missing_ok=True)
    shutil.rmtree(folder / OWN, ignore_errors=True)

    try:
        areas = cell_areas(library)
    except HeaderError as error:
        raise SynthError(str(error)) from None
    mappings = [map_once(library, folder, design, models, areas)]

    tables = None
    for name in areas:
        if any(name in mapping.cells for mapping in mappings):
            continue
        if tables is None:
            try:
                tables = library_tables(cell_functions(library), library.name)
            except HeaderError as error:
                raise SynthError(str(error)) from None
        excluded = stand_ins(name, tables, library.name)
        unproved = f"no mapping of {design.name} with {library.name} uses {name}, so its function would go unproved"
        if not excluded:
            raise SynthError(f"{unproved}: the mapping with the whole library leaves it out, and no other cell has "
                             f"its function")
        mapping = map_once(library, folder / OWN / name, design, models, areas, excluded, name)
        if name not in mapping.cells:
            raise SynthError(f"{unproved}: with {', '.join(excluded)} marked dont_use it maps to "
                             f"{used_cells(mapping)}")
        mappings.append(mapping)

    synthesis = Synthesis(library, design, mappings)
    (folder / "summary.json").write_text(json.dumps(synthesis.summary(), indent=1) + "\n")
    return synthesis


def short(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def used_cells(mapping):
    return ", ".join(f"{count} {short(name)}" for name, count in mapping.cells.items())


def mapping_lines(synthesis):
    lines = []
    for mapping in synthesis.mappings:
        what = label(synthesis.library.name, mapping.excluded, mapping.brought_in)
        line = (f"mapped {synthesis.design.name} with {what}: {mapping.count} cells "
                f"({used_cells(mapping)}), area {mapping.area:.3f} um2, proved equivalent to its source with the "
                f"kit's Verilog models")
        lines.append(line + "".join(f"; ABC warned: {note}" for note in mapping.notes))
    return lines


def map_libraries(libraries, out=FOLDER, design=DESIGN):
    """Maps design with every library, each in a folder of its own; returns the syntheses and the failures."""
    started = time.monotonic()
    syntheses, failures = [], []
    for library in libraries:
        try:
            synthesis = map_library(library, Path(out) / Path(library).stem, design)
        except SynthError as error:
            failures.append(str(error))
            print(f"FAIL: {error}", flush=True)
            continue
        syntheses.append(synthesis)
        for line in mapping_lines(synthesis):
            print(line, flush=True)
    count = sum(len(synthesis.mappings) for synthesis in syntheses)
    print(f"budget: yosys mapping and equivalence: {len(libraries)} libraries, {count} mappings proved, "
          f"{len(syntheses)} libraries with every cell in a proved mapping, {time.monotonic() - started:.0f} s",
          flush=True)
    return syntheses, failures


def read_summary(path):
    """The mappings that a summary holds."""
    try:
        data = json.loads(Path(path).read_text())
        mappings = [Mapping({str(name): int(count) for name, count in mapping["cells"].items()},
                            float(mapping["area"]), tuple(str(name) for name in mapping["excluded"]),
                            mapping["brought_in"], list(mapping["abc_notes"]))
                    for mapping in data["mappings"]]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"{path}: no mapping summary ({error})") from None
    if not mappings:
        raise SynthError(f"{path}: no mapping summary (no mapping)")
    return mappings


def page_tables(folder, libraries, run, version):
    """The generated table of doc/synthesis.rst from the summaries that umfit synth or umfit run wrote, each
    written only once every mapping was proved and every cell of its library used."""
    from .cells import STAGES
    from .report import generated, list_table, page

    rows = []
    for library in libraries:
        path = Path(folder) / Path(library).stem / "summary.json"
        for mapping in read_summary(path):
            counts = [str(mapping.cells.get(stage.cell, 0)) for stage in STAGES.values()]
            rows.append([f"``{Path(library).name}``", ", ".join(short(name) for name in mapping.excluded) or "none",
                         *counts, str(mapping.count), f"{mapping.area:.3f}"])
    lines = [*generated("umfit synth --page", f"from {folder}/LIBRARY/summary.json", version),
             f"The table below comes from {run}. Every mapping was proved equivalent to the design, and every cell "
             f"of each library appears in at least one of its mappings.", ""]
    lines += list_table(["library", "dont_use", *STAGES, "cells", "area (um2)"], rows)
    return page(lines)
