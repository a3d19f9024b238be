import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"


class KitError(ValueError):
    pass


PROCESSES = ("tt", "ff", "ss", "sf", "fs")

# the range over which the kit's device models are qualified
TEMPERATURE_RANGE = (-40.0, 125.0)

# the highest supply among the kit's sky130_fd_sc_hd corners (ff_100C_1v95)
MAX_SUPPLY = 1.95


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: float
    voltage: float

    def __post_init__(self):
        corner_name(self.process, self.temperature, self.voltage)

    @property
    def name(self):
        return corner_name(self.process, self.temperature, self.voltage)


def check_process(process):
    if process not in PROCESSES:
        raise KitError(f"unknown process corner {process!r}")
    return process


def check_temperature(temperature):
    low, high = TEMPERATURE_RANGE
    if not (math.isfinite(temperature) and low <= temperature <= high):
        raise KitError(f"temperature {temperature:g} C lies outside the models' {low:g} C to {high:g} C")
    return temperature


def corner_name(process, temperature, voltage):
    check_process(process)
    check_temperature(temperature)
    if not (math.isfinite(voltage) and voltage > 0):
        raise KitError(f"supply {voltage:g} V is not positive")
    if voltage > MAX_SUPPLY + 1e-9:
        raise KitError(f"supply {voltage:g} V lies above {MAX_SUPPLY:g} V, the highest of the kit's corners")
    degrees = int(round(temperature))
    if abs(degrees - temperature) > 1e-9:
        raise KitError(f"corner temperature must be a whole degree, got {temperature}")
    degrees_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{process}_{degrees_text}C_{supply_name(voltage)}"


def supply_name(voltage):
    """A supply as the kit names it in a corner, 1v80 for 1.8 V."""
    hundredths = int(round(voltage * 100))
    return f"{hundredths // 100}v{hundredths % 100:02d}"


def parse_corner(name):
    match = re.fullmatch(rf"({'|'.join(PROCESSES)})_(n\d{{2}}|\d{{3}})C_(\d)v(\d{{2}})", name)
    if not match:
        raise KitError(f"not a corner name: {name!r}")
    process, degrees, volts, hundredths = match.groups()
    temperature = -int(degrees[1:]) if degrees.startswith("n") else int(degrees)
    return Corner(process, temperature, int(volts) + int(hundredths) / 100)


class Kit:
    def __init__(self, root=None, pdk=None):
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.root = Path(root) / (pdk or os.environ.get("PDK", "sky130A"))
        if not self.root.is_dir():
            raise KitError(f"PDK not found at {self.root}")

    @property
    def models(self):
        return self.root / "libs.tech/combined/sky130.lib.spice"

    @property
    def cell_netlist(self):
        return self.root / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"

    @property
    def verilog(self):
        return self.root / f"libs.ref/{LIBRARY}/verilog/{LIBRARY}.v"

    @property
    def lef(self):
        return self.root / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef"

    def liberty(self, corner_name):
        return self.root / f"libs.ref/{LIBRARY}/lib/{LIBRARY}__{corner_name}.lib"

    def ports(self, cell):
        pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
        with open(self.cell_netlist) as netlist:
            for line in netlist:
                match = pattern.match(line.strip())
                if match:
                    return match.group(1).split()
        raise KitError(f"{cell} is not in {self.cell_netlist}")

    def area(self, cell):
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"{cell} is not in {self.lef}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{cell} has no SIZE in {self.lef}")
        return float(size.group(1)) * float(size.group(2))

    def model_files(self, section):
        return library_files(self.models, section)


def library_files(path, section=None):
    """Every file that `.lib path section` reads, in order, including the library itself."""
    path = Path(path).resolve()
    if not path.is_file():
        raise KitError(f"model file missing: {path}")
    status = path.stat()
    return list(_library_files(path, section, status.st_size, status.st_mtime_ns))


def section_lines(path, section=None):
    """The stripped lines of one section of a model library, between .lib and .endl, or of the whole file."""
    path = Path(path)
    lines = [raw.strip() for raw in path.read_text().splitlines()]
    if not section:
        return lines
    section = section.lower()
    inside, kept = False, []
    for line in lines:
        lower = line.lower()
        if not inside:
            inside = re.match(rf"^\.lib\s+{re.escape(section)}\s*$", lower) is not None
            continue
        if re.match(rf"^\.endl(\s+{re.escape(section)})?\s*$", lower):
            return kept
        kept.append(line)
    if not inside:
        raise KitError(f"section {section} not found in {path}")
    # a section that runs to the end of the file
    return kept


# the combined library takes most of a second to walk, and every circuit asks for it
@functools.lru_cache(maxsize=256)
def _library_files(path, section, size, mtime):
    files = [path]
    for line in section_lines(path, section):
        match = re.match(r"^\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            files += [file for file in library_files(path.parent / match.group(1)) if file not in files]
            continue
        match = re.match(r"^\.lib\s+\"?([^\"\s]+)\"?\s+(\S+)", line, re.IGNORECASE)
        if match:
            files += [file for file in library_files(path.parent / match.group(1), match.group(2)) if file not in files]
    return tuple(files)
