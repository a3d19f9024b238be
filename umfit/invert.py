import functools
import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from . import extract
from .cells import stage
from .chain import measure_ring
from .devices import device, gate_voltages, measure_curves
from .kit import PROCESSES, KitError, check_temperature
from .kit import section_lines as kit_section_lines
from .timing import REPLAY_PPM, connections
from .session import Circuit, Request
from .spice import SimulationError, render

# the kit's switches that reach nfet_01v8 and pfet_01v8_hvt, the cells' transistors
SWITCHES = (
    "sw_vth0_sky130_fd_pr__nfet_01v8",
    "sw_vth0_sky130_fd_pr__pfet_01v8_hvt",
    "sw_tox_lv_corner",
    "sw_polycd",
    "sw_activecd",
    "sw_nsd_pw_cj",
    "sw_psd_nw_cj",
)
# a capacitance at every stage output that no kit netlist holds, F
WIRING = "c_wire"
WIRING_RANGE = (0.0, 2e-15)
UNKNOWNS = (*SWITCHES, WIRING)
UNITS = {"sw_vth0_sky130_fd_pr__nfet_01v8": "V", "sw_vth0_sky130_fd_pr__pfet_01v8_hvt": "V",
         "sw_tox_lv_corner": "m", "sw_polycd": "m", "sw_activecd": "m", "sw_nsd_pw_cj": "F/m2",
         "sw_psd_nw_cj": "F/m2", WIRING: "F"}

RINGS = ("inv_1", "nand2_1", "nor2_2", "clkinv_4", "xor2_1")
STAGES = 5
TEMPERATURES = (-40.0, 27.0, 70.0, 125.0)
SUPPLIES = (1.8, 1.5, 1.2)
TRANSISTORS = ("nfet_01v8", "pfet_01v8_hvt")
# the ring that also holds the two transistors for their ID-VG sweeps
DEVICE_RING = "inv_1"

SAMPLES = 96
SEED = 24
WIDEN = 0.25

# a sample's run: the step capped at its period over STEP_SHARE and a stop after RUN_PERIODS periods, the period
# the mean of the last PERIODS, with one rise before them left to the start
STEP_SHARE = 200
RUN_PERIODS = 5
PERIODS = 2
# its period first from a coarse run in steps of the typical period over SCALE_SHARE for SCALE_PERIODS of them,
# which finds a sample up to four times slower than the typical one
SCALE_SHARE = 50
SCALE_PERIODS = 20
# the typical circuit: the tt switches and the middle of the wiring range, its coarse run on a fixed scale
TYPICAL_WIRING = 1e-15
TYPICAL_STEP = 5e-12
TYPICAL_STOP = 60e-9

# moved alone to its widest sample value, each switch must move the inv_1 ring by more than this at 27 C and 1.8 V
MOVE_PPM = 1000.0
MOVE_CONDITION = (27.0, 1.8)

FORMAT = "umfit parameter map 1"
GENERATOR = "umfit map"
COMMITTED = "lib/umfit_map.json"
PROJECT = Path(__file__).resolve().parents[1]
CONFIGURATION = "signoff/umfit.toml"
EXTRACTED = "build/extracted"


class MapError(RuntimeError):
    pass


# the kit's switches

def parameter_path(kit, process):
    return kit.root / f"libs.tech/combined/continuous/parameters_fet_{process}.spice"


def section_lines(kit, process):
    """The lines of one section of the kit's combined model library, without comments and blank lines."""
    return [line for line in kit_section_lines(kit.models, process) if line and not line.startswith("*")]


def corner_factor(kit, process):
    values = [line for line in section_lines(kit, process) if re.match(r"\.param\s+corner_factor\s*=", line, re.I)]
    if len(values) != 1:
        raise KitError(f"section {process} of {kit.models} sets corner_factor {len(values)} times, not once")
    try:
        return float(values[0].split("=", 1)[1])
    except ValueError:
        raise KitError(f"section {process} of {kit.models}: unparsed {values[0]!r}") from None


PARAM = re.compile(r"^\.param\s+(\S+)\s*=\s*(.*)$", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_VALUE = re.compile(rf"^\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}(.*)$")


def switch_lines(text, names, label):
    """{name: (index, value text)} of each named .param line; a name missing or set twice is refused."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        match = PARAM.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise KitError(f"{label} sets {match.group(1)} twice")
            found[match.group(1)] = (index, match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise KitError(f"{label} has no switch {', '.join(missing)}")
    return found


def read_switches(kit, process, names=SWITCHES):
    """The value of each switch at a process corner: its base plus corner_factor times its move."""
    path = parameter_path(kit, process)
    if not path.is_file():
        raise KitError(f"parameter file missing: {path}")
    factor = corner_factor(kit, process)
    values = {}
    for name, (_, text) in switch_lines(path.read_text(), names, str(path)).items():
        match = CORNER_VALUE.match(text.strip())
        if not match:
            raise KitError(f"{path}: {name} = {text!r} is not {{base+corner_factor*move}}")
        values[name] = float(match.group(1)) + factor * float(match.group(2))
    return values


def corner_switches(kit, processes=PROCESSES):
    return {process: read_switches(kit, process) for process in processes}


def sample_box(corners, widen=WIDEN):
    """Low and high of each unknown: the span of the corners' switch values widened by a share of it on each side,
    and the wiring range."""
    low, high = [], []
    for name in SWITCHES:
        values = [corner[name] for corner in corners.values()]
        span = max(values) - min(values)
        if span <= 0:
            raise KitError(f"{name} takes one value at every corner, so it spans no box")
        low.append(min(values) - widen * span)
        high.append(max(values) + widen * span)
    return np.array([*low, WIRING_RANGE[0]]), np.array([*high, WIRING_RANGE[1]])


def latin_hypercube(low, high, count=SAMPLES, seed=SEED):
    unit = qmc.LatinHypercube(d=len(low), seed=np.random.default_rng(seed)).random(count)
    return low + unit * (high - low)


def normalized(values, low, high):
    """The unknowns scaled to -1 to 1 over the box."""
    return 2.0 * (np.asarray(values, dtype=float) - low) / (high - low) - 1.0


def parameter_lines(text, values, label):
    """The lines of a parameter file with each named switch set to its value; the Monte Carlo terms after the braces
    stay, since the map's sections hold them at zero."""
    lines = text.splitlines()
    for name, (index, value_text) in switch_lines(text, list(values), label).items():
        match = re.match(r"^\{[^{}]*\}(.*)$", value_text.strip())
        if not match:
            raise KitError(f"{label}: {name} = {value_text!r} has no braced value")
        value = values[name]
        if not math.isfinite(value):
            raise KitError(f"{label}: {name} = {value!r} is not finite")
        lines[index] = f".param {name} = {{{value:.10e}}}{match.group(1)}"
    return lines


def parameter_text(kit, values, label):
    """A sample's parameter file: the kit's tt file with the sample's switch values."""
    source = parameter_path(kit, "tt")
    if not source.is_file():
        raise KitError(f"parameter file missing: {source}")
    return render("map_parameters.spice", label=label, source=source.name,
                  lines=parameter_lines(source.read_text(), values, str(source)))


def write_if_changed(path, text):
    """Write text unless the file already holds it, so that an unchanged file keeps its time and its cache keys."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def model_cards(kit, models=tuple(f"sky130_fd_pr__{name}" for name in TRANSISTORS)):
    """The subcircuits of the named transistors from the kit's FET models, in the order given."""
    path = kit.root / "libs.tech/combined/continuous/models_fet.spice"
    if not path.is_file():
        raise KitError(f"model file missing: {path}")
    text = path.read_text()
    blocks = []
    for model in models:
        match = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\s+{re.escape(model)}\s*$", text,
                          re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError(f"{path} holds no subcircuit {model}")
        blocks.append(match.group(0))
    return (f"* the subcircuits {', '.join(models)} of {path}, copied by umfit map\n" + "\n\n".join(blocks)
            + "\n")


@dataclass(frozen=True)
class Models:
    """The files of the map's model library: a sample's parameter file takes the place of the tt one, and the
    two transistors' cards that of the kit's FET models."""
    kit: object
    cards: Path

    def library(self, parameters):
        """The lines of the tt section with the sample's parameter file and the cards, and the files they read."""
        lines, files = [], []
        for line in section_lines(self.kit, "tt"):
            if re.match(r"\.param\s", line, re.IGNORECASE):
                lines.append(line)
                continue
            match = re.fullmatch(r"\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
            if not match:
                raise KitError(f"section tt of {self.kit.models}: unexpected line {line!r}")
            name = match.group(1)
            if name == "continuous/parameters_fet_tt.spice":
                path = Path(parameters).resolve()
            elif name == "continuous/models_fet.spice":
                path = self.cards
            elif name.startswith("continuous/parameters_") or name == "continuous/models_global.spice":
                path = self.kit.models.parent / name
            else:
                # bipolars, diodes, resistors, capacitors and the legacy discrete models define no device of the cells
                continue
            lines.append(f'.include "{path}"')
            files.append(Path(path))
        if Path(parameters).resolve() not in files or self.cards not in files:
            raise KitError(f"section tt of {self.kit.models} does not include the tt parameter file and the FET "
                           f"models")
        return lines, tuple(files)


def prepare_models(kit, folder):
    return Models(kit, write_if_changed(Path(folder) / "models" / "cards.spice", model_cards(kit)).resolve())


# the rings

def extracted_path(folder, cell):
    return Path(folder) / f"{cell}.spice"


def extract_netlists(names=RINGS, folder=EXTRACTED, configuration=CONFIGURATION, log_folder="build/map/extract"):
    """The cells' netlists extracted from the kit's layout by `signoff extract`, run from the project's root. A
    netlist is written to folder only where it changed, so that its time, and the cache keys of its circuits, stay."""
    folder, log_folder = Path(folder).resolve(), Path(log_folder).resolve()
    cell_names = [stage(name).cell for name in names]
    fresh = log_folder / "netlists"
    shutil.rmtree(fresh, ignore_errors=True)
    command = ["signoff", "extract", configuration, *cell_names, "--to", str(fresh), "--out", str(log_folder / "log")]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=PROJECT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MapError(f"{' '.join(command)}: {error}") from None
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:]
        raise MapError(f"{' '.join(command)} exited with {result.returncode}: {' '.join(last)}")
    for cell in cell_names:
        if not extracted_path(fresh, cell).is_file():
            raise MapError(f"signoff extract wrote no {extracted_path(fresh, cell)}")
        write_if_changed(extracted_path(folder, cell), extracted_path(fresh, cell).read_text())
    return {name: extracted_path(folder, stage(name).cell) for name in names}


def subckt_ports(path, cell):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise MapError(f"{path} holds no subcircuit {cell}")


def ring_instances(kit, name, netlist, count=STAGES):
    """Instance lines of a closed ring: stage i drives n(i) from n(i-1), side inputs tied to a rail. The extracted
    netlist must keep the kit's port order."""
    spec = stage(name)
    ports = subckt_ports(netlist, spec.cell)
    if ports != kit.ports(spec.cell):
        raise MapError(f"{netlist}: ports {' '.join(ports)} of {spec.cell} are not the kit's "
                       f"{' '.join(kit.ports(spec.cell))}")
    rails = {f"side_{port.lower()}": "vpwr" if level else "0" for port, level in spec.side}
    lines = []
    for index in range(count):
        nodes = [f"n{(index - 1) % count}" if node == "in" else f"n{index}" if node == "out" else rails.get(node, node)
                 for node in connections(kit, spec.cell, spec.input, spec.output, spec.side)]
        lines.append(f"x{index} {' '.join(nodes)} {spec.cell}")
    return lines


def sweep_devices():
    rows = []
    for name in TRANSISTORS:
        entry = device(name)
        width, length = entry.short
        negated = entry.polarity < 0
        rows.append({"name": name, "model": entry.model, "width": width, "length": length,
                     "gate": "gate_p" if negated else "gate", "drain": "drain_p" if negated else "drain"})
    return rows


def linear_drain():
    drains = {device(name).linear for name in TRANSISTORS}
    if len(drains) != 1:
        raise MapError(f"the transistors' linear drain voltages differ: {sorted(drains)}")
    return drains.pop()


def map_circuit(models, parameters, label, name, netlist, wiring, count=STAGES):
    """One sample's circuit of one ring: the tt models with its parameter file; the inv_1 ring's also holds the two
    transistors."""
    library, files = models.library(parameters)
    return ring_circuit(models.kit, library, files, label, name, netlist, wiring, count)


def kit_circuit(kit, process, name, netlist, wiring, count=STAGES):
    """The same circuit on the kit's whole model library at a process corner."""
    return ring_circuit(kit, [f'.lib "{kit.models}" {process}'], tuple(kit.model_files(process)), f"kit_{process}",
                        name, netlist, wiring, count)


def ring_circuit(kit, library, files, label, name, netlist, wiring, count=STAGES):
    if not (isinstance(wiring, float) and math.isfinite(wiring) and wiring >= 0):
        raise MapError(f"{label}: wiring capacitance {wiring!r} is not a finite value of at least 0 F")
    if count < 3 or count % 2 == 0:
        raise MapError(f"{label}: a ring needs an odd count of at least 3 stages, not {count}")
    netlist = Path(netlist).resolve()
    # the lowest supply as the high level, so that no node starts above any supply
    levels = [(f"n{index}", min(SUPPLIES) if index % 2 else 0.0) for index in range(count)]
    text = render("map_ring.sp", stages=count, cell=stage(name).cell, sample=label, library=library,
                  netlist=netlist, vdd=max(SUPPLIES), instances=ring_instances(kit, name, netlist, count),
                  wiring=wiring,
                  levels=levels, devices=sweep_devices() if name == DEVICE_RING else [], drain=linear_drain())
    return Circuit(f"map/{label}/{name}_{count}", text, (*files, netlist))


# requests

def condition_label(temperature, vdd):
    return f"{temperature:g} C and {vdd:g} V"


def ring_request(label, temperature, vdd, max_step, stop):
    temperature = check_temperature(temperature)
    if not (max_step > 0 and stop > max_step):
        raise MapError(f"{label}: a run to {stop!r} s in steps of {max_step!r} s")
    text = render("map_ring.control", temperature, vdd=vdd, max_step=max_step, stop=stop)
    return Request(f"{label} at {condition_label(temperature, vdd)}", text, ("ring.txt",),
                   functools.partial(measure_ring, vdd=vdd, periods=PERIODS))


def timed_request(label, temperature, vdd, period):
    """The map's run of a ring: the step capped at the period over STEP_SHARE, a stop after RUN_PERIODS periods."""
    if not (isinstance(period, float) and math.isfinite(period) and period > 0):
        raise MapError(f"{label}: no period to time the run by ({period!r})")
    return ring_request(label, temperature, vdd, period / STEP_SHARE, RUN_PERIODS * period)


def scale_request(label, temperature, vdd, typical):
    """A coarse run that finds a sample's period, from the typical period of its ring and condition."""
    return ring_request(f"{label} (time scale)", temperature, vdd, typical / SCALE_SHARE, SCALE_PERIODS * typical)


def typical_scale_request(label, temperature, vdd):
    return ring_request(f"{label} (time scale)", temperature, vdd, TYPICAL_STEP, TYPICAL_STOP)


def sweep_request(label, temperature):
    temperature = check_temperature(temperature)
    gate = gate_voltages(device(TRANSISTORS[0]))
    text = render("map_sweep.control", temperature, vdd=max(SUPPLIES), drain=linear_drain(), start=float(gate[0]),
                  stop=float(gate[-1]), step=float(gate[1] - gate[0]), devices=sweep_devices())
    measure = functools.partial(measure_curves, names=TRANSISTORS, bias=tuple(gate.tolist()))
    return Request(f"{label} ID-VG at {temperature:g} C", text, ("idvg.txt",), measure)


def device_parameters(currents, label):
    """VTH and gm_max of each transistor's linear ID-VG curve by the project's extraction; a failed fit is named."""
    gate = gate_voltages(device(TRANSISTORS[0]))
    values = {}
    for name in TRANSISTORS:
        current = np.asarray(currents[name], dtype=float)
        try:
            vth, _ = extract.threshold(gate, current, linear_drain())
            gm = extract.gm_max(gate, current)
        except extract.FitError as error:
            raise MapError(f"{label}: {name}: {error}") from None
        values[name] = {"vth": float(vth), "gm_max": float(gm)}
    return values


# runs

@dataclass
class Setup:
    kit: object
    pool: object
    cache: object
    folder: Path
    netlists: dict
    models: Models


def make_setup(kit, pool, cache, folder="build/map", netlists=None):
    folder = Path(folder)
    netlists = netlists or extract_netlists()
    return Setup(kit, pool, cache, folder, netlists, prepare_models(kit, folder))


def circuits_for(setup, label, values, rings=RINGS):
    """A parameter file of the sample's switches and one circuit of each ring with its wiring."""
    values = [float(value) for value in values]
    if len(values) != len(UNKNOWNS):
        raise MapError(f"{label}: {len(values)} values for the {len(UNKNOWNS)} unknowns")
    text = parameter_text(setup.kit, dict(zip(SWITCHES, values)), label)
    path = write_if_changed(setup.folder / "parameters" / f"{label}.spice", text)
    return {name: map_circuit(setup.models, path, label, name, setup.netlists[name], values[-1]) for name in rings}


def grid(function):
    return [[function(temperature, vdd) for vdd in SUPPLIES] for temperature in TEMPERATURES]


def run_jobs(setup, jobs, part):
    """Results of (circuit, request) jobs, each a value or the SimulationError that took its place."""
    return setup.pool.run(jobs, setup.cache, part, description=part, keep_going=True)


def ring_runs(setup, items, part, failures):
    """The period of each (key, circuit, request); a failure is named in failures and gives no value."""
    outcomes = run_jobs(setup, [(circuit, request) for _, circuit, request in items], part)
    periods = {}
    for (key, circuit, request), outcome in zip(items, outcomes):
        if isinstance(outcome, SimulationError):
            failures.append(f"{circuit.name}: {request.name}: {outcome.message}")
        else:
            periods[key] = float(outcome["period"])
    return periods


def timed_rings(setup, circuits, scales, part, failures, conditions=None):
    """Each ring of each sample found on a coarse run and then timed by its own period.

    circuits is {label: {ring: circuit}}, scales {ring: grid of the typical period}, or None for the fixed scale
    of the typical circuits. Returns {(label, ring, temperature index, supply index): (timed, period)}.
    """
    conditions = conditions or [(ti, vi) for ti in range(len(TEMPERATURES)) for vi in range(len(SUPPLIES))]
    coarse = []
    for label, rings in circuits.items():
        for name, circuit in rings.items():
            for ti, vi in conditions:
                temperature, vdd = TEMPERATURES[ti], SUPPLIES[vi]
                request = (typical_scale_request(f"{label} {name}", temperature, vdd) if scales is None else
                           scale_request(f"{label} {name}", temperature, vdd, scales[name][ti][vi]))
                coarse.append(((label, name, ti, vi), circuit, request))
    found = ring_runs(setup, coarse, part, failures)
    fine = [(key, circuit, timed_request(f"{key[0]} {key[1]}", TEMPERATURES[key[2]], SUPPLIES[key[3]], found[key]))
            for key, circuit, _ in coarse if key in found]
    periods = ring_runs(setup, fine, part, failures)
    return {key: (found[key], periods[key]) for key in periods}


def swept_devices(setup, circuits, part, failures):
    """VTH and gm_max of both transistors at each map temperature, from each sample's inv_1 circuit."""
    items = [((label, ti), rings[DEVICE_RING], sweep_request(f"{label} {DEVICE_RING}", temperature))
             for label, rings in circuits.items() if DEVICE_RING in rings
             for ti, temperature in enumerate(TEMPERATURES)]
    outcomes = run_jobs(setup, [(circuit, request) for _, circuit, request in items], part)
    values = {}
    for (key, circuit, request), outcome in zip(items, outcomes):
        if isinstance(outcome, SimulationError):
            failures.append(f"{circuit.name}: {request.name}: {outcome.message}")
            continue
        try:
            values[key] = device_parameters(outcome, f"{circuit.name}: {request.name}")
        except MapError as error:
            failures.append(str(error))
    return values


def typical_periods(setup, part, failures):
    """The period of each ring at each condition with the tt switches and the typical wiring: the time scale that
    each sample's coarse run starts from."""
    circuits = {"typical": circuits_for(setup, "typical", typical_values(setup.kit))}
    runs = timed_rings(setup, circuits, None, part, failures)
    return {name: {"timed": grid(lambda t, v: runs.get(("typical", name, TEMPERATURES.index(t), SUPPLIES.index(v)),
                                                       (None, None))[0]),
                   "period": grid(lambda t, v: runs.get(("typical", name, TEMPERATURES.index(t), SUPPLIES.index(v)),
                                                        (None, None))[1])}
            for name in RINGS}


def typical_values(kit):
    tt = read_switches(kit, "tt")
    return [tt[name] for name in SWITCHES] + [TYPICAL_WIRING]


def sample_label(index):
    return f"sample_{index:03d}"


def simulate_samples(setup, values, typical, part, failures, batch=8):
    """Every sample's rings and transistors; batches of samples keep each circuit loaded from its coarse run to its
    timed one."""
    scales = {name: typical[name]["period"] for name in RINGS}
    table = []
    for start in range(0, len(values), batch):
        labels = [sample_label(index) for index in range(start, min(start + batch, len(values)))]
        circuits = {label: circuits_for(setup, label, values[int(label[-3:])]) for label in labels}
        runs = timed_rings(setup, circuits, scales, part, failures)
        sweeps = swept_devices(setup, circuits, part, failures)
        for label in labels:
            table.append(sample_entry(label, values[int(label[-3:])], runs, sweeps))
    return table


def sample_entry(label, values, runs, sweeps):
    rings = {}
    for name in RINGS:
        keys = [[(label, name, ti, vi) for vi in range(len(SUPPLIES))] for ti in range(len(TEMPERATURES))]
        rings[name] = {"timed": [[runs[key][0] if key in runs else None for key in row] for row in keys],
                       "frequency": [[1.0 / runs[key][1] if key in runs else None for key in row] for row in keys]}
    devices = {name: {parameter: [sweeps[(label, ti)][name][parameter] if (label, ti) in sweeps else None
                                  for ti in range(len(TEMPERATURES))] for parameter in ("vth", "gm_max")}
               for name in TRANSISTORS}
    return {"values": [float(value) for value in values], "rings": rings, "devices": devices}


# each switch moved alone

def move_points(kit, values):
    """For each switch, the typical point with that switch at the sample value farthest from its tt value (the
    first of equal ones), and the index of that sample."""
    base = typical_values(kit)
    values = np.asarray(values, dtype=float)
    points = {}
    for index, name in enumerate(SWITCHES):
        distances = np.abs(values[:, index] - base[index])
        sample = int(np.flatnonzero(distances == distances.max())[0])
        point = list(base)
        point[index] = float(values[sample, index])
        points[name] = (sample, point)
    return points


def move_label(name):
    return f"move_{SWITCHES.index(name)}"


def simulate_moves(setup, values, typical, part, failures):
    """The inv_1 ring at MOVE_CONDITION with each switch moved alone, against the typical inv_1 ring there."""
    ti, vi = TEMPERATURES.index(MOVE_CONDITION[0]), SUPPLIES.index(MOVE_CONDITION[1])
    points = move_points(setup.kit, values)
    circuits = {move_label(name): circuits_for(setup, move_label(name), point, (DEVICE_RING,))
                for name, (_, point) in points.items()}
    scales = {DEVICE_RING: typical[DEVICE_RING]["period"]}
    runs = timed_rings(setup, circuits, scales, part, failures, conditions=[(ti, vi)])
    reference = typical[DEVICE_RING]
    switches = {}
    for name, (sample, point) in points.items():
        key = (move_label(name), DEVICE_RING, ti, vi)
        switches[name] = {"sample": sample, "value": point[SWITCHES.index(name)],
                          "timed": runs[key][0] if key in runs else None,
                          "frequency": 1.0 / runs[key][1] if key in runs else None}
    period = reference["period"][ti][vi]
    return {"condition": list(MOVE_CONDITION),
            "reference": {"timed": reference["timed"][ti][vi], "frequency": 1.0 / period if period else None},
            "switches": switches}


def move_ppm(frequency, reference):
    return abs(math.log(frequency / reference)) * 1e6


def least_move(moves):
    """The switch whose move changes the ring least, the first of equal ones, and its move in ppm."""
    reference = moves["reference"]["frequency"]
    least = None
    for name in SWITCHES:
        ppm = move_ppm(moves["switches"][name]["frequency"], reference)
        if least is None or ppm < least[1]:
            least = (name, ppm)
    return least


def move_misses(moves, limit=MOVE_PPM):
    """Each switch whose move alone changes the ring by no more than the limit, or has no frequency, named."""
    reference = moves["reference"]["frequency"]
    misses = []
    for name in SWITCHES:
        frequency = moves["switches"][name]["frequency"]
        if not reference or not frequency:
            misses.append(f"{name}: no frequency to compare")
            continue
        ppm = move_ppm(frequency, reference)
        if not ppm > limit:
            misses.append(f"{name} at {moves['switches'][name]['value']:.4g} moves the {DEVICE_RING} ring at "
                          f"{condition_label(*moves['condition'])} by {ppm:.0f} ppm, not more than {limit:g} ppm")
    return misses


# regressions

def quadratic_terms(u):
    """1, each unknown, and each product of two unknowns (i <= j), for rows of normalised unknowns."""
    u = np.atleast_2d(np.asarray(u, dtype=float))
    count = u.shape[1]
    columns = [np.ones(u.shape[0])] + [u[:, i] for i in range(count)]
    columns += [u[:, i] * u[:, j] for i in range(count) for j in range(i, count)]
    return np.column_stack(columns)


def term_names(names=UNKNOWNS):
    return (["1"] + list(names)
            + [f"{names[i]}*{names[j]}" for i in range(len(names)) for j in range(i, len(names))])


@dataclass(frozen=True)
class Fit:
    coefficients: np.ndarray
    # leave-one-out residuals: each sample's value less the fit of the others
    cross_validated: np.ndarray

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.cross_validated ** 2)))

    @property
    def worst(self):
        return float(np.max(np.abs(self.cross_validated)))


def fit_quadratic(u, y):
    """Least squares of y on the quadratic terms of u, with leave-one-out residuals from the hat matrix."""
    terms = quadratic_terms(u)
    y = np.asarray(y, dtype=float)
    if terms.shape[0] <= terms.shape[1]:
        raise MapError(f"{terms.shape[0]} samples for {terms.shape[1]} terms of a quadratic")
    if not np.all(np.isfinite(y)):
        raise MapError("a value to fit is missing or not finite")
    q, r = np.linalg.qr(terms)
    if np.min(np.abs(np.diag(r))) < 1e-9 * np.max(np.abs(np.diag(r))):
        raise MapError("the samples do not determine every term of the quadratic")
    coefficients = np.linalg.solve(r, q.T @ y)
    leverage = np.sum(q * q, axis=1)
    residual = y - terms @ coefficients
    return Fit(coefficients, residual / (1.0 - leverage))


def predict(coefficients, u):
    return quadratic_terms(u) @ np.asarray(coefficients, dtype=float)


def fitted_regressions(data):
    """The regressions of a map's table: ln f of each ring at each temperature and supply, and VTH and ln gm_max
    of each transistor at each temperature, on the normalised unknowns."""
    low, high = np.asarray(data["low"]), np.asarray(data["high"])
    u = normalized([sample["values"] for sample in data["samples"]], low, high)
    rings = {}
    for name in RINGS:
        rows = []
        for ti in range(len(TEMPERATURES)):
            row = []
            for vi in range(len(SUPPLIES)):
                y = [math.log(sample["rings"][name]["frequency"][ti][vi]) for sample in data["samples"]]
                row.append(fit_quadratic(u, y))
            rows.append(row)
        rings[name] = rows
    devices = {}
    for name in TRANSISTORS:
        devices[name] = {
            "vth": [fit_quadratic(u, [sample["devices"][name]["vth"][ti] for sample in data["samples"]])
                    for ti in range(len(TEMPERATURES))],
            "ln_gm_max": [fit_quadratic(u, [math.log(sample["devices"][name]["gm_max"][ti])
                                            for sample in data["samples"]]) for ti in range(len(TEMPERATURES))],
        }
    return {"rings": rings, "devices": devices}


def regression_entry(fit):
    return {"coefficients": [float(value) for value in fit.coefficients], "cv_rms": fit.rms, "cv_max": fit.worst}


def regressions_data(fits):
    return {
        "terms": term_names(),
        "rings": {name: [[regression_entry(fit) for fit in row] for row in rows]
                  for name, rows in fits["rings"].items()},
        "devices": {name: {quantity: [regression_entry(fit) for fit in per_temperature]
                           for quantity, per_temperature in quantities.items()}
                    for name, quantities in fits["devices"].items()},
    }


# the map

def corner_points(corners):
    return {process: [corners[process][name] for name in SWITCHES] for process in corners}


def check_samples(values, corners):
    """No sample may be a named corner."""
    for process, point in corner_points(corners).items():
        for index, row in enumerate(values):
            if np.allclose(row[:len(SWITCHES)], point, rtol=1e-9, atol=0.0):
                raise MapError(f"{sample_label(index)} is the {process} corner, which the map must never sample")


def replay_pairs(count):
    """The fixed (sample, ring) pairs that a replay runs: eight samples spread over the table, the rings in turn, so
    that every ring and, through inv_1, both transistors' sweeps are covered."""
    if count < 8:
        raise MapError(f"a map of {count} samples is too small to replay 8 of them")
    return [(round(index * (count - 1) / 7), RINGS[index % len(RINGS)]) for index in range(8)]


def build_map(setup, samples=SAMPLES, seed=SEED, part="parameter map"):
    """Simulate and fit the whole map; any failed run or fit is named and no map is returned."""
    corners = corner_switches(setup.kit)
    low, high = sample_box(corners)
    values = latin_hypercube(low, high, samples, seed)
    check_samples(values, corners)
    failures = []
    typical = typical_periods(setup, part, failures)
    if failures:
        raise MapError("the typical rings failed:\n  " + "\n  ".join(failures))
    table = simulate_samples(setup, values, typical, part, failures)
    moves = simulate_moves(setup, values, typical, part, failures)
    if failures:
        raise MapError(f"{len(failures)} runs or fits of the map failed:\n  " + "\n  ".join(failures))
    data = {
        "format": FORMAT,
        "generator": f"{GENERATOR} --samples {samples}",
        "note": "generated by umfit map (umfit/invert.py); the training table and regressions of the parameter map, "
                "replayed in ngspice by umfit map --replay",
        "unknowns": list(UNKNOWNS),
        "units": [UNITS[name] for name in UNKNOWNS],
        "corners": {process: corner_points(corners)[process] for process in PROCESSES},
        "low": [float(value) for value in low],
        "high": [float(value) for value in high],
        "seed": seed,
        "rings": list(RINGS),
        "stages": STAGES,
        "temperatures": list(TEMPERATURES),
        "supplies": list(SUPPLIES),
        "transistors": list(TRANSISTORS),
        "typical": {"wiring": TYPICAL_WIRING, "rings": typical},
        "moves": moves,
        "replay": [list(pair) for pair in replay_pairs(samples)],
        "samples": table,
    }
    data["regressions"] = regressions_data(fitted_regressions(data))
    return data


# the committed file

def committed_path(path=None):
    return PROJECT / COMMITTED if path is None else Path(path)


def map_text(data):
    """The map as JSON, one line a sample, so that a change shows sample by sample."""
    head = {key: value for key, value in data.items() if key not in ("samples", "regressions")}
    lines = ["{"]
    lines += [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    lines.append(' "samples": [')
    lines += [f"  {json.dumps(sample)}{',' if index < len(data['samples']) - 1 else ''}"
              for index, sample in enumerate(data["samples"])]
    lines.append(" ],")
    lines.append(f' "regressions": {json.dumps(data["regressions"])}')
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_map(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(map_text(data))
    read_map(temporary)
    temporary.replace(path)
    return path


def _refuse_constant(name):
    raise ValueError(f"{name} is not a number")


def _number(value, label, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MapError(f"{label}: {value!r} is not a finite number")
    if positive and not value > 0:
        raise MapError(f"{label}: {value!r} is not positive")
    return float(value)


def _numbers(values, shape, label, positive=False):
    """A nested list of finite numbers of the given shape, as an array."""
    if len(shape) == 0:
        return _number(values, label, positive)
    if not isinstance(values, list) or len(values) != shape[0]:
        raise MapError(f"{label}: {len(values) if isinstance(values, list) else type(values).__name__} entries where "
                       f"{shape[0]} were expected")
    return np.array([_numbers(value, shape[1:], f"{label}[{index}]", positive) for index, value in enumerate(values)])


def _same(value, expected, label):
    if value != expected:
        raise MapError(f"{label} is {value!r}, not {expected!r}")


def read_map(path=None):
    """The map file, checked whole: its format, lists, every number and the regressions refitted from its table."""
    path = committed_path(path)
    if not path.is_file():
        raise MapError(f"{path} is missing; `{GENERATOR}` writes it")
    try:
        data = json.loads(path.read_text(), parse_constant=_refuse_constant)
    except (OSError, ValueError) as error:
        raise MapError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise MapError(f"{path} is not a file of the format {FORMAT!r}")
    label = str(path)
    for key, expected in (("unknowns", list(UNKNOWNS)), ("units", [UNITS[name] for name in UNKNOWNS]),
                          ("rings", list(RINGS)), ("stages", STAGES), ("temperatures", list(TEMPERATURES)),
                          ("supplies", list(SUPPLIES)), ("transistors", list(TRANSISTORS))):
        _same(data.get(key), expected, f"{label}: {key}")
    match = re.fullmatch(rf"{re.escape(GENERATOR)} --samples (\d+)", str(data.get("generator")))
    if not match:
        raise MapError(f"{label}: generator {data.get('generator')!r} is not `{GENERATOR} --samples N`")
    count = int(match.group(1))
    samples = data.get("samples")
    if not isinstance(samples, list) or len(samples) != count:
        raise MapError(f"{label}: {len(samples) if isinstance(samples, list) else 'no'} samples where the generator "
                       f"made {count}")
    low = _numbers(data.get("low"), (len(UNKNOWNS),), f"{label}: low")
    high = _numbers(data.get("high"), (len(UNKNOWNS),), f"{label}: high")
    if not np.all(high > low):
        raise MapError(f"{label}: the box is empty in some unknown")
    corners = data.get("corners")
    if not isinstance(corners, dict) or sorted(corners) != sorted(PROCESSES):
        raise MapError(f"{label}: corners {sorted(corners) if isinstance(corners, dict) else corners} are not "
                       f"{sorted(PROCESSES)}")
    for process, point in corners.items():
        _numbers(point, (len(SWITCHES),), f"{label}: corner {process}")
    grid_shape = (len(TEMPERATURES), len(SUPPLIES))
    typical = data.get("typical")
    if not isinstance(typical, dict) or sorted(typical.get("rings", {})) != sorted(RINGS):
        raise MapError(f"{label}: no typical periods of every ring")
    _number(typical.get("wiring"), f"{label}: typical wiring")
    for name in RINGS:
        for key in ("timed", "period"):
            _numbers(typical["rings"][name].get(key), grid_shape, f"{label}: typical {name} {key}", positive=True)
    for index, sample in enumerate(samples):
        where = f"{label}: {sample_label(index)}"
        if not isinstance(sample, dict) or sorted(sample) != ["devices", "rings", "values"]:
            raise MapError(f"{where} is not an entry of values, rings and devices")
        values = _numbers(sample["values"], (len(UNKNOWNS),), f"{where} values")
        if np.any(values < low) or np.any(values > high):
            raise MapError(f"{where} lies outside the box")
        if not isinstance(sample["rings"], dict) or sorted(sample["rings"]) != sorted(RINGS):
            raise MapError(f"{where} does not hold every ring")
        for name in RINGS:
            for key in ("timed", "frequency"):
                _numbers(sample["rings"][name].get(key), grid_shape, f"{where} {name} {key}", positive=True)
        if not isinstance(sample["devices"], dict) or sorted(sample["devices"]) != sorted(TRANSISTORS):
            raise MapError(f"{where} does not hold both transistors")
        for name in TRANSISTORS:
            for key in ("vth", "gm_max"):
                _numbers(sample["devices"][name].get(key), (len(TEMPERATURES),), f"{where} {name} {key}",
                         positive=True)
    _same(data.get("replay"), [list(pair) for pair in replay_pairs(count)], f"{label}: replay")
    moves = data.get("moves")
    if not isinstance(moves, dict) or sorted(moves.get("switches", {})) != sorted(SWITCHES):
        raise MapError(f"{label}: no move of every switch")
    _same(moves.get("condition"), list(MOVE_CONDITION), f"{label}: moves condition")
    for key in ("timed", "frequency"):
        _number(moves.get("reference", {}).get(key), f"{label}: moves reference {key}", positive=True)
    for name in SWITCHES:
        for key in ("timed", "frequency"):
            _number(moves["switches"][name].get(key), f"{label}: move of {name} {key}", positive=True)
    run = data.get("run")
    if not isinstance(run, dict) or not all(isinstance(run.get(key), str) for key in ("revision", "date")):
        raise MapError(f"{label}: no record of the run that made it")
    for key in ("workers", "loads", "requests", "cached", "ngspice_cpu_seconds", "seconds"):
        _number(run.get(key), f"{label}: run {key}")
    check_regressions(data, label)
    return data


def check_regressions(data, label, tolerance=1e-9):
    """The stored regressions against those refitted from the stored table, compared by their values at the samples."""
    stored = data.get("regressions")
    if not isinstance(stored, dict) or stored.get("terms") != term_names():
        raise MapError(f"{label}: regressions missing or of other terms")
    fits = fitted_regressions(data)
    u = normalized([sample["values"] for sample in data["samples"]], np.asarray(data["low"]), np.asarray(data["high"]))
    count = len(term_names())

    def compare(entry, fit, where):
        if not isinstance(entry, dict):
            raise MapError(f"{where}: no regression")
        coefficients = _numbers(entry.get("coefficients"), (count,), where)
        for key, value in (("cv_rms", fit.rms), ("cv_max", fit.worst)):
            if abs(_number(entry.get(key), f"{where} {key}") - value) > tolerance + 1e-6 * abs(value):
                raise MapError(f"{where}: {key} {entry.get(key)!r} is not that of the table's refit, {value!r}")
        if np.max(np.abs(predict(coefficients, u) - predict(fit.coefficients, u))) > tolerance:
            raise MapError(f"{where}: the stored coefficients are not the table's refit")

    for name in RINGS:
        rows = stored.get("rings", {}).get(name)
        if not isinstance(rows, list) or len(rows) != len(TEMPERATURES):
            raise MapError(f"{label}: regressions of {name} missing")
        for ti, row in enumerate(rows):
            if not isinstance(row, list) or len(row) != len(SUPPLIES):
                raise MapError(f"{label}: regressions of {name} at {TEMPERATURES[ti]:g} C missing")
            for vi, entry in enumerate(row):
                compare(entry, fits["rings"][name][ti][vi],
                        f"{label}: ln f of {name} at {condition_label(TEMPERATURES[ti], SUPPLIES[vi])}")
    for name in TRANSISTORS:
        for quantity in ("vth", "ln_gm_max"):
            entries = stored.get("devices", {}).get(name, {}).get(quantity)
            if not isinstance(entries, list) or len(entries) != len(TEMPERATURES):
                raise MapError(f"{label}: regressions of {quantity} of {name} missing")
            for ti, entry in enumerate(entries):
                compare(entry, fits["devices"][name][quantity][ti],
                        f"{label}: {quantity} of {name} at {TEMPERATURES[ti]:g} C")


# the replay

@dataclass(frozen=True)
class Comparison:
    what: str
    stored: float
    fresh: float

    @property
    def ppm(self):
        return (self.fresh / self.stored - 1.0) * 1e6


def replay_misses(comparisons, bound=REPLAY_PPM):
    """Each comparison further than the bound from its stored value, named; a value that is not a finite positive
    number is a miss too."""
    misses = []
    for item in comparisons:
        if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (item.stored,
                                                                                               item.fresh)):
            misses.append(f"{item.what}: {item.fresh!r} against the stored {item.stored!r}")
        elif not abs(item.ppm) <= bound:
            misses.append(f"{item.what}: {item.ppm:+.1f} ppm of the stored value, past {bound:g} ppm")
    return misses


def worst_comparison(comparisons):
    """The comparison furthest from its stored value, the first of equal ones."""
    if not comparisons:
        raise MapError("nothing was replayed")
    worst = comparisons[0]
    for item in comparisons[1:]:
        if abs(item.ppm) > abs(worst.ppm):
            worst = item
    return worst


def stored_point(data, switch=None, value=None):
    point = list(data["corners"]["tt"]) + [data["typical"]["wiring"]]
    if switch is not None:
        point[SWITCHES.index(switch)] = value
    return point


def replay_map(setup, data, part="parameter map replay", pairs=None, moves=True):
    """The fixed (sample, ring) pairs (or those given) and the switch moves of a map run again, each value against
    the stored one. Returns the comparisons, the fresh moves and the runs that failed, named."""
    failures, rings, sweeps = [], [], []
    for sample, name in (data["replay"] if pairs is None else pairs):
        entry, label = data["samples"][sample], sample_label(sample)
        circuit = circuits_for(setup, label, entry["values"], (name,))[name]
        for ti, temperature in enumerate(TEMPERATURES):
            for vi, vdd in enumerate(SUPPLIES):
                request = timed_request(f"{label} {name}", temperature, vdd, entry["rings"][name]["timed"][ti][vi])
                rings.append((f"{label} {name} at {condition_label(temperature, vdd)}",
                              entry["rings"][name]["frequency"][ti][vi], circuit, request))
            if name == DEVICE_RING:
                sweeps.append((label, ti, entry, circuit, sweep_request(f"{label} {name}", temperature)))
    stored_moves = data["moves"]
    ti, vi = TEMPERATURES.index(MOVE_CONDITION[0]), SUPPLIES.index(MOVE_CONDITION[1])
    points = [("typical", None, stored_moves["reference"])] + [
        (move_label(switch), switch, stored_moves["switches"][switch]) for switch in SWITCHES]
    for label, switch, entry in points if moves else []:
        circuit = circuits_for(setup, label, stored_point(data, switch, entry.get("value")), (DEVICE_RING,))[
            DEVICE_RING]
        rings.append((f"{label} {DEVICE_RING} at {condition_label(*MOVE_CONDITION)}", entry["frequency"], circuit,
                      timed_request(f"{label} {DEVICE_RING}", TEMPERATURES[ti], SUPPLIES[vi], entry["timed"])))

    jobs = [(circuit, request) for _, _, circuit, request in rings]
    jobs += [(circuit, request) for *_, circuit, request in sweeps]
    outcomes = run_jobs(setup, jobs, part)
    comparisons, fresh = [], {}
    for (what, stored, circuit, request), outcome in zip(rings, outcomes[:len(rings)]):
        if isinstance(outcome, SimulationError):
            failures.append(f"{circuit.name}: {request.name}: {outcome.message}")
            continue
        frequency = 1.0 / float(outcome["period"])
        comparisons.append(Comparison(f"{what}, frequency", float(stored), frequency))
        fresh[what] = frequency
    for (label, ti, entry, circuit, request), outcome in zip(sweeps, outcomes[len(rings):]):
        if isinstance(outcome, SimulationError):
            failures.append(f"{circuit.name}: {request.name}: {outcome.message}")
            continue
        try:
            values = device_parameters(outcome, f"{circuit.name}: {request.name}")
        except MapError as error:
            failures.append(str(error))
            continue
        for name in TRANSISTORS:
            for quantity in ("vth", "gm_max"):
                comparisons.append(Comparison(f"{label} {name} {quantity} at {TEMPERATURES[ti]:g} C",
                                              float(entry["devices"][name][quantity][ti]), values[name][quantity]))
    at = condition_label(*MOVE_CONDITION)
    fresh_moves = {"condition": stored_moves["condition"],
                   "reference": {"frequency": fresh.get(f"typical {DEVICE_RING} at {at}")},
                   "switches": {switch: {"value": stored_moves["switches"][switch]["value"],
                                         "frequency": fresh.get(f"{move_label(switch)} {DEVICE_RING} at {at}")}
                                for switch in SWITCHES}}
    return comparisons, fresh_moves, failures
