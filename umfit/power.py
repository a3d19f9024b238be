import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import input_pins, leakage_states, output_rises_with_input, stage
from .devices import run_decks
from .kit import check_temperature
from .session import Circuit, Request
from .spice import SimulationError, read_operating_point, render
from .timing import arc_circuit, connections, energy_bound, plan_point
from .waveform import cell_edges

# at 1e-17 S, where the device sweeps run, the conductance across the junctions of nand2_1's off stack at ss
# -13 C took 1.2% of its leakage (11.31 fA against 11.44 fA at 1e-19, 1e-21 and 1e-23 S, design review
# finding 51); 1e-21 S shows what gmin still adds at 1e-19 S
LEAKAGE_GMIN = 1e-19
CHECK_GMIN = 1e-21
GMIN_AGREEMENT = 0.01

# at gmin 1e-19 S inv_1 drew at most 0.02% more than its off transistor swept at 1e-17 S (fs 27 C, where the
# nfet carries 26 fA; 0.15% with the cell at 1e-17 S too), and the off currents of the two transistors differ
# by 29% or more at tt, sf and fs 27 C (sf: 1.08 pA and 1.51 pA), so a swapped state cannot pass
HAND_SHARE = 0.01
HAND_DEVICES = {"!A": "nfet_01v8", "A": "pfet_01v8_hvt"}

FEMTO = 1e-15


class LeakageError(RuntimeError):
    pass


# leakage

@dataclass
class CellLeakage:
    """Power drawn in each input state at gmin 1e-19 S, and at 1e-21 S for comparison, in watts."""
    name: str
    corner: str
    readings: list

    @property
    def states(self):
        return [(when, power) for when, power, _ in self.readings]

    @property
    def leakage(self):
        return float(np.mean([power for _, power, _ in self.readings]))


def leakage_request(condition, spec, state, when, gmin):
    vdd = condition.voltage
    levels = dict(state)
    side = [(name, vdd if levels[name] else 0) for name, _ in spec.side]
    text = render("leakage.control", check_temperature(condition.temperature), vdd=vdd, gmin=gmin,
                  level=vdd if levels[spec.input] else 0, side=side)
    return Request(f"leakage {when} at gmin {gmin:g} S", text, ("leakage.txt",), measure_leakage)


def measure_leakage(folder, log=None):
    """ngspice's i(vsupply) at the operating point, negative while the supply delivers."""
    return {"supply": read_operating_point(Path(folder) / "leakage.txt", "i(vsupply)")}


def leakage_jobs(setup, name):
    """The arc circuit of the cell's stage and two requests a state, each state's gmins in turn."""
    spec = stage(name)
    pins = input_pins(setup.kit, spec)
    driven = [spec.input] + [pin for pin, _ in spec.side]
    if sorted(driven) != sorted(pins):
        raise LeakageError(f"{name}: inputs {', '.join(pins)} are not all driven by the arc circuit "
                           f"({', '.join(driven)})")
    circuit = arc_circuit(setup.kit, setup.corner.process, spec.cell, spec.input, spec.output, spec.side)
    states = leakage_states(setup.kit, spec)
    jobs = [(circuit, leakage_request(setup.corner, spec, state, when, gmin))
            for state, when in states for gmin in (LEAKAGE_GMIN, CHECK_GMIN)]
    return [when for _, when in states], jobs


def cell_leakage(setup, name, part=None):
    """Leakage power of every input state of one cell at the setup's corner; a failed run fails the cell."""
    states, jobs = leakage_jobs(setup, name)
    results = setup.pool.run(jobs, setup.cache, part or setup.part, description=f"{name} leakage")
    currents = [(when, results[2 * index]["supply"], results[2 * index + 1]["supply"])
                for index, when in enumerate(states)]
    return judge_leakage(name, setup.corner, currents)


def judge_leakage(name, corner, currents):
    """Powers from the supply currents of each (when, LEAKAGE_GMIN, CHECK_GMIN); either gmin may fail it."""
    vdd = corner.voltage
    readings = []
    for when, main, check in currents:
        power, checked = -vdd * main, -vdd * check
        for value, gmin in ((power, LEAKAGE_GMIN), (checked, CHECK_GMIN)):
            if not value > 0:
                raise LeakageError(f"{name} at {corner.name}: state {when} draws {value:.4g} W from the supply "
                                   f"at gmin {gmin:g} S, which is not positive")
        if abs(power - checked) > GMIN_AGREEMENT * checked:
            raise LeakageError(
                f"{name} at {corner.name}: state {when} leaks {power:.4g} W at gmin {LEAKAGE_GMIN:g} S and "
                f"{checked:.4g} W at {CHECK_GMIN:g} S, {100 * (power / checked - 1):+.2f}%, past "
                f"{100 * GMIN_AGREEMENT:g}%")
        readings.append((when, power, checked))
    return CellLeakage(name, corner.name, readings)


# inv_1 against its own transistors

def off_currents(sweeps, process, temperature):
    """Drain current magnitude at VGS = 0 and VDS = VDD of each short device swept at that corner."""
    currents = {}
    for sweep in sweeps:
        if (sweep.geometry, sweep.process) != ("short", process) or not math.isclose(sweep.temperature,
                                                                                      temperature):
            continue
        at_zero = np.flatnonzero(np.isclose(sweep.gate, 0.0, atol=1e-9))
        if at_zero.size != 1:
            raise SimulationError(sweep.label, "sweep has no gate point at 0 V")
        currents[sweep.device.name] = float(abs(sweep.saturation[at_zero[0]]))
    return currents


def swept_off_currents(plan, process, temperature, part="leakage hand check"):
    sweeps, _ = run_decks(plan, [(process, "short", (temperature,))], part)
    return off_currents(sweeps, process, temperature)


def hand_check(states, currents, vdd, label):
    """PASS or FAIL lines of inv_1's leakage against VDD times the off transistor's drain current.

    With A low the nfet is off across the whole supply and the pfet on with no drain bias, and with A high
    the other way round, so each state leaks what one device leaks at VGS = 0 and VDS = VDD.
    """
    powers = {}
    for when, power in states:
        powers.setdefault(when, []).append(power)
    lines = []
    for when, name in HAND_DEVICES.items():
        found = powers.get(when, [])
        current = currents.get(name)
        where = f"{label} state {when}"
        if len(found) != 1:
            lines.append(f"FAIL {where}: {len(found)} leakage values where one was expected")
            continue
        if current is None or not (math.isfinite(current) and current > 0):
            lines.append(f"FAIL {where}: no usable {name} current at VGS = 0 ({current!r})")
            continue
        power = found[0]
        if not (math.isfinite(power) and power > 0):
            lines.append(f"FAIL {where}: leakage {power!r} W is not a positive power")
            continue
        expected = vdd * current
        error = power / expected - 1
        verdict = "PASS" if abs(error) <= HAND_SHARE else "FAIL"
        lines.append(f"{verdict} {where}: {power:.4g} W against {vdd:g} V x {name} {current:.4g} A = "
                     f"{expected:.4g} W, {100 * error:+.2f}% (bound {100 * HAND_SHARE:g}%)")
    unknown = sorted(set(powers) - set(HAND_DEVICES))
    if unknown:
        lines.append(f"FAIL {label}: states {', '.join(unknown)} are not states of inv_1")
    return lines


# internal energy from a meter of its own

def meter_jobs(setup, name, slew, load, drive):
    """The meter's circuit, one cell at one point with a second copy held high, and its request."""
    spec = stage(name)
    nodes = connections(setup.kit, spec.cell, spec.input, spec.output, spec.side)
    vdd = setup.corner.voltage
    point = plan_point("meter", slew, load, drive, setup.thresholds, cell_edges(name))
    text = render(
        "energy.sp",
        cell=spec.cell,
        pin=spec.input,
        output=spec.output,
        process=setup.corner.process,
        models=setup.kit.models,
        netlist=setup.kit.cell_netlist,
        side=[(pin, vdd if level else 0) for pin, level in spec.side],
        connections=nodes,
        held=[{"in": "held_in", "out": "held_out", "vpwr": "held_vpwr"}.get(node, node) for node in nodes],
        vdd=vdd,
        point=point,
    )
    circuit = Circuit(f"meter/{setup.corner.process}/{name}_{slew:.4g}_{load:.4g}", text,
                      tuple(setup.kit.model_files(setup.corner.process)))
    control = render("meter.control", check_temperature(setup.corner.temperature), vdd=vdd, point=point,
                     split=point.start + point.rise + point.width)
    request = Request(f"energy meter at {setup.corner.name} (slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF)",
                      control, (), measure_meter)
    return circuit, request, point


MEASURES = ("meter_start", "meter_split", "meter_end", "supply_start", "supply_held", "output_start",
            "output_split", "output_end", "input_rise", "input_fall")


def read_measures(log, deck):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in MEASURES:
            name = match.group(1).lower()
            try:
                values[name] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(deck, f"measure {name} reads {match.group(2)!r}") from error
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise SimulationError(deck, f"no value of {', '.join(missing)}")
    bad = [name for name in MEASURES if not math.isfinite(values[name])]
    if bad:
        raise SimulationError(deck, f"non-finite {', '.join(bad)}")
    return values


def measure_meter(folder, log=None):
    return read_measures(log or "", Path(folder) / "failed.sp")


def meter_energy(setup, name, slew, load, drive):
    """Internal energy of both output edges at one point, from a supply energy meter in a circuit of its own."""
    circuit, request, point = meter_jobs(setup, name, slew, load, drive)
    values, = setup.pool.run([(circuit, request)], setup.cache, setup.part, description=f"{name} energy meter")

    vdd = setup.corner.voltage
    split = point.start + point.rise + point.width

    # the state after the second edge is the one at 0 s, the state between the edges is the held cell's, and
    # the load takes what the output rose by
    windows = (
        (values["meter_split"] - values["meter_start"], 0.0, split, values["input_rise"],
         values["supply_start"], values["supply_held"], values["output_split"] - values["output_start"]),
        (values["meter_end"] - values["meter_split"], split, point.stop, values["input_fall"],
         values["supply_held"], values["supply_start"], values["output_end"] - values["output_split"]),
    )
    spec = stage(name)
    rises_first = output_rises_with_input(spec.function, spec.input, spec.side)
    energies = {}
    for index, (metered, start, end, crossing, before, after, swing) in enumerate(windows):
        output_rising = rises_first == (index == 0)
        leakage = -vdd * (before * (crossing - start) + after * (end - crossing))
        load_energy = load * vdd * swing if output_rising else 0.0
        energies["rise_power" if output_rising else "fall_power"] = metered * FEMTO - leakage - load_energy
    return energies


def check_energy(table, metered, label):
    """PASS or FAIL lines of each edge's internal energy (J) against the meter's."""
    lines = []
    for quantity in ("rise_power", "fall_power"):
        value, reference = table.get(quantity), metered.get(quantity)
        where = f"{label} {quantity}"
        usable = [isinstance(item, (int, float)) and math.isfinite(item) for item in (value, reference)]
        if not all(usable):
            lines.append(f"FAIL {where}: table {value!r}, meter {reference!r}")
            continue
        bound = energy_bound(reference)
        verdict = "PASS" if abs(value - reference) <= bound else "FAIL"
        lines.append(f"{verdict} {where}: {value / FEMTO:.4f} fJ against the meter's {reference / FEMTO:.4f} fJ "
                     f"(bound {bound / FEMTO:.4f} fJ)")
    return lines
