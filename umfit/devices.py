import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cache import Cache
from .kit import PROCESSES, check_process, check_temperature
from .session import Circuit, Request, batch_deck
from .spice import SimulationError, read_wrdata, render

TEMPERATURES = (-40.0, 27.0, 125.0)
GEOMETRIES = ("short", "long")
GATE_STEP = 0.005
DRAIN_STEP = 0.01
OUTPUT_CURVES = 5


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    vdd: float
    linear: float
    gate_start: float
    short: tuple
    long: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    def size(self, geometry):
        if geometry not in GEOMETRIES:
            raise KeyError(f"unknown geometry {geometry!r}")
        return getattr(self, geometry)

    def size_text(self, geometry):
        return "{:g}/{:g}".format(*self.size(geometry))


# W/L in um; pfet_01v8_lvt has no model below L = 0.35 um
DEVICES = (
    Device("nfet_01v8", 1, 1.8, 0.05, -1.0, (0.65, 0.15), (5.0, 1.0)),
    Device("nfet_01v8_lvt", 1, 1.8, 0.05, -1.0, (0.65, 0.15), (5.0, 1.0)),
    Device("pfet_01v8", -1, 1.8, 0.05, -1.0, (1.0, 0.15), (5.0, 1.0)),
    Device("pfet_01v8_hvt", -1, 1.8, 0.05, -1.0, (1.0, 0.15), (5.0, 1.0)),
    Device("pfet_01v8_lvt", -1, 1.8, 0.05, -1.0, (1.0, 0.35), (5.0, 1.0)),
    Device("nfet_g5v0d10v5", 1, 5.0, 0.1, -1.0, (0.75, 0.5), (5.0, 1.0)),
)


def device(name):
    for entry in DEVICES:
        if name in (entry.name, entry.model):
            return entry
    raise KeyError(f"unknown device {name!r}; known: {', '.join(entry.name for entry in DEVICES)}")


def steps(start, stop, step):
    count = int(round((stop - start) / step))
    if not math.isclose(start + count * step, stop, abs_tol=1e-9):
        raise ValueError(f"{start} to {stop} is not a whole number of {step} steps")
    return np.round(start + step * np.arange(count + 1), 9)


def gate_voltages(entry):
    return steps(entry.gate_start, entry.vdd, GATE_STEP)


def drain_voltages(entry):
    return steps(0.0, entry.vdd, DRAIN_STEP)


def output_gates(entry):
    return np.round(np.linspace(0.3 * entry.vdd, entry.vdd, OUTPUT_CURVES), 9)


@dataclass
class Sweep:
    """Curves of one device, geometry, corner and temperature; PMOS biases and currents as magnitudes."""
    device: Device
    geometry: str
    process: str
    temperature: float
    gate: np.ndarray
    linear: np.ndarray
    saturation: np.ndarray
    drain: np.ndarray
    output_gates: np.ndarray
    output: np.ndarray

    @property
    def size(self):
        return self.device.size(self.geometry)

    @property
    def size_text(self):
        return self.device.size_text(self.geometry)

    @property
    def label(self):
        return f"{self.device.name} {self.size_text} at {self.process} {self.temperature:g} C"


# decks

def supply_classes(geometry):
    """Devices grouped by supply; each group shares one gate and one drain source."""
    classes = []
    for vdd in sorted({entry.vdd for entry in DEVICES}):
        members = [entry for entry in DEVICES if entry.vdd == vdd]
        first = members[0]
        if any((entry.linear, entry.gate_start) != (first.linear, first.gate_start) for entry in members):
            raise ValueError(f"devices at {vdd} V differ in their bias plan")
        classes.append({
            "name": f"v{vdd:g}".replace(".", "p"),
            "vdd": vdd,
            "linear": first.linear,
            "gate_start": first.gate_start,
            "gate_step": GATE_STEP,
            "drain_step": DRAIN_STEP,
            "output_gates": [float(value) for value in output_gates(first)],
            "pmos": any(entry.polarity < 0 for entry in members),
            "devices": [
                {"name": entry.name, "model": entry.model, "polarity": entry.polarity,
                 "width": entry.size(geometry)[0], "length": entry.size(geometry)[1]}
                for entry in members
            ],
        })
    return classes


def sweep_circuit(kit, process, geometry):
    text = render("devices.sp", geometry=geometry, process=check_process(process), models=kit.models,
                  classes=supply_classes(geometry))
    return Circuit(f"devices/{process}_{geometry}", text, tuple(kit.model_files(process)))


def sweep_request(geometry, temperature):
    temperature = check_temperature(temperature)
    text = render("devices.control", temperature=temperature, classes=supply_classes(geometry))
    return Request(f"{temperature:g} C", text, tuple(output_names()), measure_sweep)


def sweep_deck(kit, process, geometry, temperature):
    """The sweep of one temperature as `ngspice -b` reads it; its text is the cache key."""
    return batch_deck(sweep_circuit(kit, process, geometry).text, sweep_request(geometry, temperature).text)


def output_names():
    names = []
    for entry in supply_classes(GEOMETRIES[0]):
        sweeps = ["linear", "saturation"] + [f"output{index}" for index in range(OUTPUT_CURVES)]
        names += [f"{entry['name']}_{sweep}.txt" for sweep in sweeps]
    return names


def _read_curve(path, names, bias):
    data = read_wrdata(path, [f"i(vid_{name})" for name in names], scale="v-sweep")
    if data["v-sweep"].shape != bias.shape or not np.allclose(data["v-sweep"], bias, atol=1e-6):
        raise SimulationError(path, f"sweep of {data['v-sweep'].size} points does not match the plan of {bias.size}")
    return {name: data[f"i(vid_{name})"] for name in names}


def measure_sweep(folder, log=None):
    """Currents of every device at one temperature, as lists, from a finished request's folder."""
    folder = Path(folder)
    curves = {}
    for entry in supply_classes(GEOMETRIES[0]):
        names = [member["name"] for member in entry["devices"]]
        first = device(names[0])
        prefix = folder / entry["name"]
        linear = _read_curve(f"{prefix}_linear.txt", names, gate_voltages(first))
        saturation = _read_curve(f"{prefix}_saturation.txt", names, gate_voltages(first))
        outputs = [_read_curve(f"{prefix}_output{index}.txt", names, drain_voltages(first))
                   for index in range(OUTPUT_CURVES)]
        for name in names:
            sign = device(name).polarity
            curves[name] = {
                "linear": (sign * linear[name]).tolist(),
                "saturation": (sign * saturation[name]).tolist(),
                "output": [(sign * curve[name]).tolist() for curve in outputs],
            }
    return curves


def measure_curves(folder, log, names, bias):
    """Currents of named devices over one sweep written to idvg.txt, as magnitudes, in lists."""
    curves = _read_curve(Path(folder) / "idvg.txt", names, np.asarray(bias, dtype=float))
    return {name: (device(name).polarity * curves[name]).tolist() for name in names}


def sweeps_from_result(result, process, geometry, temperature):
    """Sweep objects from one temperature's result, failing on any missing or malformed curve."""
    sweeps = []
    for entry in DEVICES:
        curves = result.get(entry.name)
        if curves is None:
            raise SimulationError(f"{process} {geometry}", f"no curves of {entry.name} at {temperature:g} C")
        sweeps.append(make_sweep(entry, geometry, process, temperature, curves["linear"],
                                 curves["saturation"], curves["output"]))
    return sweeps


def make_sweep(entry, geometry, process, temperature, linear, saturation, output):
    gate, drain, gates = gate_voltages(entry), drain_voltages(entry), output_gates(entry)
    linear, saturation, output = (np.asarray(values, dtype=float) for values in (linear, saturation, output))
    label = f"{entry.name} {geometry} at {process} {temperature:g} C"
    if linear.shape != gate.shape or saturation.shape != gate.shape:
        raise SimulationError(label, f"transfer curves of {linear.shape} and {saturation.shape} points "
                                     f"where {gate.size} were planned")
    if output.shape != (gates.size, drain.size):
        raise SimulationError(label, f"output curves of shape {output.shape} where {(gates.size, drain.size)} "
                                     f"was planned")
    for values in (linear, saturation, output):
        if not np.all(np.isfinite(values)):
            raise SimulationError(label, "non-finite current")
    return Sweep(entry, geometry, process, float(temperature), gate, linear, saturation, drain, gates, output)


@dataclass
class SweepPlan:
    kit: object
    pool: object
    cache: Cache
    temperatures: tuple = TEMPERATURES


def run_sweeps(plan, processes=PROCESSES, geometries=GEOMETRIES, part="device sweeps", keep_going=False):
    """Sweeps of every device at the plan's temperatures, one circuit per corner and geometry."""
    decks = [(process, geometry, plan.temperatures) for process in processes for geometry in geometries]
    return run_decks(plan, decks, part, keep_going=keep_going)


def run_decks(plan, decks, part, keep_going=False):
    """Sweeps of every device for each (process, geometry, temperatures), and the circuits that failed.

    Each temperature is a request of its own, so a sweep is shared through the cache by every command
    that asks for that corner, geometry and temperature. Without keep_going any failure raises.
    """
    jobs, labels = [], []
    for process, geometry, temperatures in decks:
        circuit = sweep_circuit(plan.kit, process, geometry)
        for temperature in temperatures:
            jobs.append((circuit, sweep_request(geometry, temperature)))
            labels.append((process, geometry, float(temperature)))
    results = plan.pool.run(jobs, plan.cache, part, description=part, keep_going=keep_going)

    sweeps, failures = [], []
    failed = set()
    for (process, geometry, temperature), outcome in zip(labels, results):
        if isinstance(outcome, SimulationError):
            if (process, geometry) not in failed:
                failures.append((process, geometry, outcome))
                failed.add((process, geometry))
            continue
        sweeps += sweeps_from_result(outcome, process, geometry, temperature)
    sweeps = [sweep for sweep in sweeps if (sweep.process, sweep.geometry) not in failed]
    return sweeps, failures


# files

def sweep_key(sweep, part):
    return f"{sweep.device.name}/{sweep.geometry}/{sweep.temperature:g}/{part}"


def save_sweeps(path, process, sweeps, temperatures):
    arrays = {"temperatures": np.asarray(temperatures, dtype=float), "process": np.asarray(process)}
    for sweep in sweeps:
        if sweep.process != process:
            raise ValueError(f"{sweep.label} does not belong in {path}")
        arrays[sweep_key(sweep, "linear")] = sweep.linear
        arrays[sweep_key(sweep, "saturation")] = sweep.saturation
        arrays[sweep_key(sweep, "output")] = sweep.output
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part.npz")
    np.savez_compressed(temporary, **arrays)
    temporary.replace(path)


def load_sweeps(path, temperatures=TEMPERATURES, geometries=GEOMETRIES):
    """Every device's curves from build/sweeps/CORNER.npz; anything missing or malformed fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(path, "sweep file missing")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise SimulationError(path, f"sweep file unreadable: {error}") from error
    for name in ("temperatures", "process"):
        if name not in arrays:
            raise SimulationError(path, f"sweep file has no {name}")
    process = str(arrays["process"])
    stored = [float(value) for value in arrays["temperatures"]]
    for temperature in temperatures:
        if not any(math.isclose(temperature, value) for value in stored):
            raise SimulationError(path, f"no sweep at {temperature:g} C (file holds {', '.join(map('{:g}'.format, stored))})")

    sweeps = []
    for geometry in geometries:
        for entry in DEVICES:
            for temperature in temperatures:
                prefix = f"{entry.name}/{geometry}/{temperature:g}"
                parts = {}
                for part in ("linear", "saturation", "output"):
                    if f"{prefix}/{part}" not in arrays:
                        raise SimulationError(path, f"{prefix}/{part} missing")
                    parts[part] = arrays[f"{prefix}/{part}"]
                try:
                    sweeps.append(make_sweep(entry, geometry, process, temperature,
                                             parts["linear"], parts["saturation"], parts["output"]))
                except SimulationError as error:
                    raise SimulationError(path, error.message, point=str(error.deck)) from error
    return sweeps
