import functools
import math
import re
from dataclasses import dataclass

from .devices import DEVICES, GEOMETRIES, TEMPERATURES
from .session import Circuit, Request
from .spice import SimulationError

# extracted VTH against BSIM4's vth at the linear drain voltage; 10 of the 12 device and geometry pairs at
# tt 27 C lie within 32 mV, and the peak-gm substitution moves VTH by 204 mV or more
VTH_BOUND = 0.050
VTH_PROCESS = "tt"
VTH_TEMPERATURE = 27.0
ION_BOUND = 0.05

PRINTED = re.compile(r"^(\S+)\s+=\s+(\S+)\s*$")
MARK = re.compile(r"^temperature\s+(\S+)\s*$")


@dataclass(frozen=True)
class Comparison:
    check: str
    device: str
    geometry: str
    label: str
    value: float
    reference: float
    bound: float

    @property
    def error(self):
        raise NotImplementedError

    @property
    def passed(self):
        return self.error <= self.bound

    @property
    def share(self):
        return self.error / self.bound


class ThresholdComparison(Comparison):
    @property
    def error(self):
        return abs(self.value - self.reference)

    def __str__(self):
        return (f"VTH of {self.label}: {self.value:.4f} V extracted against BSIM4's vth {self.reference:.4f} V, "
                f"{1e3 * (self.value - self.reference):+.1f} mV (bound {1e3 * self.bound:g} mV)")


class CurrentComparison(Comparison):
    @property
    def error(self):
        if self.reference == 0:
            return math.inf
        return abs(self.value / self.reference - 1)

    def __str__(self):
        return (f"I_on of {self.label}: {1e6 * self.value:.4g} uA in the sweep against {1e6 * self.reference:.4g} uA "
                f"in the DC deck, {100 * (self.value / self.reference - 1):+.2f}% (bound {100 * self.bound:g}%)")


def instance(entry, geometry):
    return f"x{entry.name}_{geometry}"


def model_instance(entry, geometry):
    return f"@m.{instance(entry, geometry)}.m{entry.model}"


def device_lines(kit_models, process, bias):
    """Every device and geometry with its own sources; bias(entry) gives (gate, drain) magnitudes."""
    lines = [f'.lib "{kit_models}" {process}', ""]
    for geometry in GEOMETRIES:
        for entry in DEVICES:
            width, length = entry.size(geometry)
            gate, drain = bias(entry)
            sign = entry.polarity
            name = f"{entry.name}_{geometry}"
            lines += [
                f"vg_{name} g_{name} 0 {sign * gate:g}",
                f"vd_{name} d_{name} 0 {sign * drain:g}",
                f"{instance(entry, geometry)} d_{name} g_{name} 0 0 {entry.model} w={width:g} l={length:g}",
            ]
    return lines


def pairs():
    return [(entry, geometry) for geometry in GEOMETRIES for entry in DEVICES]


def threshold_names():
    return [f"{model_instance(entry, geometry)}[vth]" for entry, geometry in pairs()]


def current_names():
    return [f"i(vd_{entry.name}_{geometry})" for entry, geometry in pairs()]


def check_circuit(title, kit, process, bias, name):
    lines = [f"* {title}, written by the check"] + device_lines(kit.models, process, bias)
    return Circuit(name, "\n".join(lines) + "\n", tuple(kit.model_files(process)))


def check_request(bias, names, temperature):
    """One operating point of every device at one temperature, printed after a temperature mark."""
    lines = ["reset", f"option temp={temperature:g}"]
    for geometry in GEOMETRIES:
        for entry in DEVICES:
            gate, drain = bias(entry)
            name = f"{entry.name}_{geometry}"
            lines += [f"alter vg_{name} = {entry.polarity * gate:g}", f"alter vd_{name} = {entry.polarity * drain:g}"]
    lines += ["op", f"echo temperature {temperature:g}"]
    lines += [f"print {name}" for name in names]
    lines += ["destroy all"]
    return Request(f"{temperature:g} C", "\n".join(lines) + "\n", (),
                   functools.partial(_measure_printed, tuple(names), float(temperature)))


def threshold_bias(entry):
    return entry.vdd / 2, entry.linear


def on_bias(entry):
    return entry.vdd, entry.vdd


def threshold_circuit(kit):
    return check_circuit("BSIM4 vth of every device at the linear drain voltage", kit, VTH_PROCESS,
                         threshold_bias, "checks/vth")


def on_current_circuit(kit, process):
    return check_circuit(f"I_on of every device at VGS = VDS = VDD at {process}", kit, process, on_bias,
                         f"checks/ion_{process}")


def read_printed(log, names, temperatures):
    """{temperature: {name: value}} from the print lines after each temperature mark; all must be there."""
    values, current = {}, None
    wanted = {name.lower() for name in names}
    for line in log.splitlines():
        mark = MARK.match(line.strip())
        if mark:
            current = float(mark.group(1))
            if current in values:
                raise SimulationError("log", f"temperature {current:g} C printed twice")
            values[current] = {}
            continue
        match = PRINTED.match(line.strip())
        if not match or match.group(1).lower() not in wanted:
            continue
        if current is None:
            raise SimulationError("log", f"{match.group(1)} printed before any temperature")
        try:
            number = float(match.group(2))
        except ValueError as error:
            raise SimulationError("log", f"unparsed value in {line.strip()!r}") from error
        if not math.isfinite(number):
            raise SimulationError("log", f"non-finite value in {line.strip()!r}")
        name = match.group(1).lower()
        if name in values[current]:
            raise SimulationError("log", f"{match.group(1)} printed twice at {current:g} C")
        values[current][name] = number
    for temperature in temperatures:
        if float(temperature) not in values:
            raise SimulationError("log", f"nothing printed at {temperature:g} C")
        missing = wanted - set(values[float(temperature)])
        if missing:
            raise SimulationError("log", f"{', '.join(sorted(missing))} not printed at {temperature:g} C")
    return values


def _measure_printed(names, temperature, folder, log):
    return read_printed(log, names, (temperature,))[temperature]


def reference_values(kit, pool, cache, processes=(), part="device checks"):
    """BSIM4's vth at tt 27 C and the DC on-current of every device at each process and temperature."""
    jobs = [(threshold_circuit(kit), check_request(threshold_bias, threshold_names(), VTH_TEMPERATURE))]
    for process in processes:
        circuit = on_current_circuit(kit, process)
        jobs += [(circuit, check_request(on_bias, current_names(), temperature)) for temperature in TEMPERATURES]
    results = pool.run(jobs, cache, part, description="check requests")

    printed = results[0]
    thresholds = {(entry.name, geometry): abs(printed[name.lower()])
                  for (entry, geometry), name in zip(pairs(), threshold_names())}
    currents = {}
    values = iter(results[1:])
    for process in processes:
        for temperature in TEMPERATURES:
            printed = next(values)
            for (entry, geometry), name in zip(pairs(), current_names()):
                # current leaves the drain source's positive terminal into an NMOS drain
                currents[(entry.name, geometry, process, temperature)] = -entry.polarity * printed[name.lower()]
    return thresholds, currents


def compare(extractions, thresholds, currents, failed_decks=()):
    """Every comparison that the extractions allow, and every expected value that is missing.

    Values of a deck that failed, given as (process, geometry), are left out without a line of their own,
    since the failed deck is reported.
    """
    comparisons, missing = [], []
    found = {(item.sweep.device.name, item.sweep.geometry, item.sweep.process, item.sweep.temperature): item
             for item in extractions}
    failed_decks = set(failed_decks)
    wanted = [("vth", "VTH", ThresholdComparison, VTH_BOUND, (name, geometry, VTH_PROCESS, VTH_TEMPERATURE), reference)
              for (name, geometry), reference in sorted(thresholds.items())]
    wanted += [("i_on", "I_on", CurrentComparison, ION_BOUND, key, reference)
               for key, reference in sorted(currents.items())]
    for check, text, kind, bound, key, reference in wanted:
        name, geometry, process, temperature = key
        if (process, geometry) in failed_decks:
            continue
        item = found.get(key)
        if item is None:
            missing.append(f"{text} of {name} {geometry} at {process} {temperature:g} C: no sweep")
        elif item.values[check] is None:
            missing.append(f"{text} of {item.sweep.label}: not extracted")
        else:
            comparisons.append(kind(check, name, geometry, item.sweep.label, item.values[check], reference, bound))
    return comparisons, missing


def worst(comparisons, check):
    """The comparison of one check with the largest share of its bound; the first of equal shares."""
    chosen = [item for item in comparisons if item.check == check]
    if not chosen:
        raise ValueError(f"no {check} comparison")
    return max(chosen, key=lambda item: item.share)


def pending_key(comparison):
    return f"project:vth-bsim4:{comparison.device}/{comparison.geometry}"
