import functools
import math
import os
import re
import subprocess
from pathlib import Path

import jinja2
import numpy as np

DECKS = Path(__file__).parent / "decks"
TIMEOUT = 600

# lines that void a run, whatever the exit status
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"gmin stepping failed|source stepping failed|no such vector|unknown (model|subckt|parameter)|"
    r"could not find|cannot open|can't find|not a valid .* line|\bignored\b|no such command|"
    r"vector \S+ is not available",
    re.IGNORECASE,
)


class MeasurementError(ValueError):
    """A waveform that ngspice wrote whole but that gives no figure, such as an output that never switches."""


class SimulationError(RuntimeError):
    def __init__(self, deck, message, point=None, failures=()):
        self.deck = Path(deck)
        self.message = message
        self.point = point
        self.failures = tuple(failures)

        # every field goes into args, which is what a pool worker pickles back to its caller
        super().__init__(self.deck, message, point, self.failures)

    def __str__(self):
        where = f"{self.deck}: {self.point}" if self.point else str(self.deck)
        lines = [f"{where}: {self.message}"]
        lines += [f"  {failure}" for failure in self.failures]
        return "\n".join(lines)


_templates = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def spice_temperature(celsius):
    return float(celsius)


def number(value):
    if not math.isfinite(value):
        raise SimulationError("deck", f"non-finite value {value!r} refused")
    return f"{value:.6e}"


_templates.filters["num"] = number


def render(template, temperature=None, temperatures=None, **values):
    """Render a deck; every temperature passes through spice_temperature on its way in."""
    if temperature is not None:
        values["temperature"] = spice_temperature(temperature)
    if temperatures is not None:
        values["temperatures"] = [spice_temperature(value) for value in temperatures]
    return _templates.get_template(template).render(**values)


@functools.lru_cache(maxsize=1)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError("ngspice", f"ngspice cannot be started: {error}") from error
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SimulationError("ngspice", "ngspice -v printed no version line")


def first_error(log):
    """The first error line; where it only points at a deck line, the message that follows it too."""
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if not ERROR_LINE.search(line):
            continue
        if line.rstrip().endswith(":"):
            for following in lines[index + 1:index + 6]:
                if ERROR_LINE.search(following):
                    return f"{following.strip()} ({line.strip().rstrip(':')})"
        return line.strip()
    return None


def deck_path(folder):
    return Path(folder) / "deck.sp"


def run_deck(text, folder, outputs=(), timeout=TIMEOUT):
    """Run one deck with `ngspice -b` in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = deck_path(folder)
    deck.write_text(text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout,
            env=environment,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(deck, f"no result after the {timeout} s time-out") from error
    except OSError as error:
        raise SimulationError(deck, f"ngspice cannot be started: {error}") from error

    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    error = first_error(log)
    if error:
        raise SimulationError(deck, error)
    if result.returncode != 0:
        raise SimulationError(deck, f"ngspice exited with status {result.returncode}")
    for name in outputs:
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(deck, f"output {name} missing")
    return log


def read_operating_point(path, column):
    """One value that wrdata wrote of an operating point, its header and a single row."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(path, "output missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise SimulationError(path, f"{len(lines)} lines where a header and one row were expected")
    header = [name.lower() for name in lines[0]]
    if header.count(column) != 1:
        raise SimulationError(path, f"columns {lines[0]} hold no single {column}")
    try:
        value = float(lines[1][header.index(column)])
    except ValueError as error:
        raise SimulationError(path, f"unparsed value: {error}") from error
    if not math.isfinite(value):
        raise SimulationError(path, f"non-finite {column}")
    return value


def read_wrdata(path, columns, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; scale names its first column."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(path, "output missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(path, "output empty")
    header = lines[0].split()
    expected = [scale, *columns]
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise SimulationError(path, f"columns {header} where {expected} were expected")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(path, f"unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(expected):
        raise SimulationError(path, "too few rows or ragged rows")
    if not np.all(np.isfinite(data)):
        raise SimulationError(path, "non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(path, f"{scale} is not increasing")
    return {name: data[:, index] for index, name in enumerate(expected)}
