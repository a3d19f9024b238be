import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit
from .liberty import HeaderError, cell_areas

SCRIPTS = Path(__file__).parent / "sta"
DESIGN = SCRIPTS / "parity_compare.v"
FOLDER = "build/synth"
YOSYS_TIMEOUT = 300
PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"
# stat prints the area with 6 decimals
AREA_SHARE = 1e-6


class SynthError(RuntimeError):
    pass


@dataclass
class Mapping:
    library: Path
    design: Path
    cells: dict
    area: float
    notes: list = field(default_factory=list)

    @property
    def count(self):
        return sum(self.cells.values())

    def summary(self):
        return {"library": str(self.library), "design": self.design.name, "cells": self.cells, "area": self.area,
                "abc_notes": self.notes}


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
        completed = subprocess.run([yosys, "-q", "-l", log.name, "-s", str(script)], cwd=folder,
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


def map_library(library, folder, design=DESIGN, kit=None):
    """Maps design with library in folder and proves the result equivalent to design, with every cell's
    function taken from the kit's Verilog models."""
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
    for stale in ("stat.json", "mapped.v", "summary.json"):
        (folder / stale).unlink(missing_ok=True)
    link(folder, "design.v", design)
    link(folder, "library.lib", library)
    link(folder, "kit.v", models)

    try:
        areas = cell_areas(library)
    except HeaderError as error:
        raise SynthError(str(error)) from None
    mapped_log = run_yosys(folder, SCRIPTS / "map.ys", library.name)
    cells, area = read_stat(folder / "stat.json", areas, library.name)
    unknown = sorted(set(cells) - kit_modules(models))
    if unknown:
        raise SynthError(f"the kit's Verilog holds no model of {', '.join(unknown)}, so the design mapped with "
                         f"{library.name} cannot be proved")
    proof(run_yosys(folder, SCRIPTS / "equiv.ys", library.name), library.name)
    mapping = Mapping(library, design, cells, area, abc_notes(mapped_log))
    (folder / "summary.json").write_text(json.dumps(mapping.summary(), indent=1) + "\n")
    return mapping


def mapping_line(mapping):
    used = ", ".join(f"{count} {name.removeprefix('sky130_fd_sc_hd__')}" for name, count in mapping.cells.items())
    line = (f"mapped {mapping.design.name} with {mapping.library.name}: {mapping.count} cells ({used}), "
            f"area {mapping.area:.3f} um2, proved equivalent to its source with the kit's Verilog models")
    return line + "".join(f"; ABC warned: {note}" for note in mapping.notes)


def map_libraries(libraries, out=FOLDER, design=DESIGN):
    """Maps design with every library, each in a folder of its own; returns the mappings and the failures."""
    started = time.monotonic()
    mappings, failures = [], []
    for library in libraries:
        try:
            mapping = map_library(library, Path(out) / Path(library).stem, design)
        except SynthError as error:
            failures.append(str(error))
            print(f"FAIL: {error}", flush=True)
            continue
        mappings.append(mapping)
        print(mapping_line(mapping), flush=True)
    print(f"budget: yosys mapping and equivalence: {len(libraries)} libraries, {len(mappings)} mapped and proved, "
          f"{time.monotonic() - started:.0f} s", flush=True)
    return mappings, failures


def read_summary(path):
    try:
        data = json.loads(Path(path).read_text())
        cells = {str(name): int(count) for name, count in data["cells"].items()}
        area = float(data["area"])
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"{path}: no mapping summary ({error})") from None
    return cells, area


def page_tables(folder, libraries, run, version):
    """The generated table of doc/synthesis.rst from the summaries that umfit synth or umfit run wrote, each
    written only once its mapping was proved."""
    from .cells import STAGES
    from .report import generated, list_table, page

    rows = []
    for library in libraries:
        path = Path(folder) / Path(library).stem / "summary.json"
        cells, area = read_summary(path)
        counts = [str(cells.get(stage.cell, 0)) for stage in STAGES.values()]
        rows.append([f"``{Path(library).name}``", *counts, str(sum(cells.values())), f"{area:.3f}"])
    lines = [*generated("umfit synth --page", f"from {folder}/LIBRARY/summary.json", version),
             f"The table below comes from {run}. Every mapping was proved equivalent to the design.", ""]
    lines += list_table(["library", *STAGES, "cells", "area (um2)"], rows)
    return page(lines)
