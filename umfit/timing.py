import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cache import Cache
from .cells import PG_TYPES, SUPPLY_PORTS, Stage, input_pins, output_rises_with_input, sensitizing_state, stage
from .grid import QUANTITIES, Grid, geometric_index, refine_grid, round_index
from .measure import Thresholds, measure_arc
from .session import Circuit, Request, batch_deck
from .spice import read_wrdata, render


# arc decks

@dataclass
class Point:
    name: str
    slew: float
    load: float
    rise: float
    fall: float
    start: float
    width: float
    stop: float
    max_step: float


def plan_point(name, slew, load, drive, thresholds):
    """Timing of one input pulse; drive is a pessimistic output transition per farad."""
    rise, fall = thresholds.ramp(slew, True), thresholds.ramp(slew, False)
    ramp = max(rise, fall)
    output = drive * load + 5e-12
    settle = ramp + 6 * output + 100e-12
    start = 10e-12
    return Point(
        name=name,
        slew=slew,
        load=load,
        rise=rise,
        fall=fall,
        start=start,
        width=settle,
        stop=start + rise + fall + 2 * settle,
        max_step=(ramp + output) / 200,
    )


@dataclass
class Setup:
    kit: object
    header: object
    corner: object
    cache: Cache
    pool: object

    @property
    def thresholds(self):
        return Thresholds.from_header(self.header)

    @property
    def part(self):
        return f"liberty {self.corner.name}"


def connections(kit, cell, pin, output, side):
    nodes = []
    side = dict(side)
    for port in kit.ports(cell):
        if port == pin:
            nodes.append("in")
        elif port == output:
            nodes.append("out")
        elif port in side:
            nodes.append(f"side_{port.lower()}")
        elif port in SUPPLY_PORTS:
            nodes.append(SUPPLY_PORTS[port])
        else:
            raise ValueError(f"{cell} port {port} has no connection")
    return nodes


def arc_circuit(kit, process, cell, pin, output, side):
    text = render(
        "arc.sp",
        cell=cell,
        pin=pin,
        output=output,
        process=process,
        models=kit.models,
        netlist=kit.cell_netlist,
        side=list(side),
        connections=connections(kit, cell, pin, output, side),
    )
    held = "".join(f"_{name}{level}" for name, level in side)
    return Circuit(f"arcs/{process}/{cell.split('__')[-1]}_{pin}{held}", text, tuple(kit.model_files(process)))


def arc_request(corner, side, point, measure):
    vdd = corner.voltage
    text = render("arc.control", corner.temperature, vdd=vdd, point=point,
                  side=[(name, vdd if level else 0) for name, level in side])
    return Request(point_label(point.name, point.slew, point.load), text, ("arc.txt",), measure)


def arc_deck(setup, cell, pin, output, side, point):
    """One point as `ngspice -b` reads it; its text is the cache key."""
    circuit = arc_circuit(setup.kit, setup.corner.process, cell, pin, output, side)
    return batch_deck(circuit.text, arc_request(setup.corner, side, point, None).text)


def point_label(name, slew, load):
    return f"{name} (slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF)"


def measure_point(vdd, thresholds, output_rises_first, folder, log=None):
    waveform = read_wrdata(Path(folder) / "arc.txt", ["v(in)", "v(out)", "i(vin)"])
    return measure_arc(waveform, vdd, thresholds, output_rises_first)


def simulate(setup, name, pin, points_xy, drive, side=None, label="grid"):
    """Measure every (slew, load) point of one input pin, a request each."""
    stage_spec = stage(name)
    side = stage_spec.side if side is None else side
    inputs = input_pins(setup.kit, stage_spec)
    if pin != stage_spec.input and side == stage_spec.side:
        side = sensitizing_state(stage_spec.function, pin, inputs)
    rises_first = output_rises_with_input(stage_spec.function, pin, side)
    thresholds = setup.thresholds
    circuit = arc_circuit(setup.kit, setup.corner.process, stage_spec.cell, pin, stage_spec.output, side)
    measure = functools.partial(measure_point, setup.corner.voltage, thresholds, rises_first)

    jobs = []
    for index, (slew, load) in enumerate(points_xy):
        point = plan_point(f"{label}-{index}", slew, load, drive, thresholds)
        jobs.append((circuit, arc_request(setup.corner, side, point, measure)))
    return setup.pool.run(jobs, setup.cache, setup.part, description=f"{name} {label}")


# one cell at one corner

class CharacterizationError(RuntimeError):
    pass


@dataclass
class CellTiming:
    name: str
    stage: Stage
    max_capacitance: float
    transition_at_limit: float
    capacitance: dict
    grid: Grid


SLEW_RANGE = (5e-12, 1.5e-9)
MIN_LOAD = 0.5e-15
INDEX_POINTS = 8
SEARCH_LOADS = (5e-15, 2e-12, 48)
SEARCH_DRIVE = 2e4
CAPACITANCE_POINTS = ((100e-12, 2e-15), (1e-9, 2e-15))


def worst_transition(result):
    return max(result["rise_transition"], result["fall_transition"])


def crossing_load(loads, transitions, limit):
    """Load at which the worst output transition reaches limit, linear between the bracketing loads."""
    for k in range(1, len(loads)):
        if transitions[k - 1] < limit <= transitions[k]:
            share = (limit - transitions[k - 1]) / (transitions[k] - transitions[k - 1])
            return loads[k - 1], loads[k], loads[k - 1] + share * (loads[k] - loads[k - 1])
    raise CharacterizationError(
        f"output transition {min(transitions):.4g} s to {max(transitions):.4g} s never crosses {limit:.4g} s "
        f"between {loads[0]:.4g} F and {loads[-1]:.4g} F"
    )


def find_max_capacitance(setup, name):
    """Load at which the slower output edge reaches default_max_transition under the slowest input."""
    limit = setup.header.default_max_transition_s
    loads = geometric_index(*SEARCH_LOADS)
    results = simulate(setup, name, stage(name).input, [(limit, load) for load in loads], SEARCH_DRIVE,
                       label="maxcap")
    return round_index(crossing_load(loads, [worst_transition(result) for result in results], limit)[2])


def side_pin_capacitance(setup, name, drive):
    """Charge over swing of each input pin other than the arc's, with the others sensitizing it."""
    capacitance = {}
    for pin in input_pins(setup.kit, stage(name)):
        if pin == stage(name).input:
            continue
        results = simulate(setup, name, pin, CAPACITANCE_POINTS, drive, label=f"cap-{pin}")
        capacitance[pin] = edge_capacitance(results, f"{name} pin {pin}")
    return capacitance


def edge_capacitance(results, label):
    rise = float(np.median([result["rise_capacitance"] for result in results]))
    fall = float(np.median([result["fall_capacitance"] for result in results]))
    if min(rise, fall) <= 0:
        raise CharacterizationError(f"{label} draws no charge")
    return rise, fall


def characterize(setup, name, max_points=14):
    limit = setup.header.default_max_transition_s
    max_capacitance = find_max_capacitance(setup, name)
    drive = 1.3 * limit / max_capacitance
    capacitance = side_pin_capacitance(setup, name, drive)

    slews = geometric_index(*SLEW_RANGE, INDEX_POINTS)
    loads = geometric_index(MIN_LOAD, max_capacitance, INDEX_POINTS)
    loads[-1] = max_capacitance
    grid = refine_grid(
        slews, loads,
        lambda points: simulate(setup, name, stage(name).input, points, drive, label="grid"),
        max_points=max_points,
    )

    # the corner the limit was set for must give the limit back
    at_limit = worst_transition(grid.values[(grid.slews[-1], grid.loads[-1])])
    if abs(at_limit - limit) > 0.01 * limit:
        raise CharacterizationError(
            f"{name}: worst output transition at max_capacitance is {at_limit:.4g} s, not {limit:.4g} s"
        )
    capacitance[stage(name).input] = edge_capacitance(
        [grid.values[(slew, load)] for slew in grid.slews for load in grid.loads], f"{name} pin {stage(name).input}"
    )
    return CellTiming(name, stage(name), max_capacitance, at_limit, capacitance, grid)


# liberty view of a characterised cell


def liberty_cell(kit, timing):
    from . import liberty
    from .cells import arc_when

    spec = timing.stage
    ports = kit.ports(spec.cell)
    pg_pins = [liberty.PgPin(port, PG_TYPES[port], port) for port in ports if port in PG_TYPES]
    tables = {
        quantity: liberty.Table(list(timing.grid.slews), list(timing.grid.loads), timing.grid.table(quantity))
        for quantity in QUANTITIES
    }
    sense = "positive_unate" if output_rises_with_input(spec.function, spec.input, spec.side) else "negative_unate"
    inputs = input_pins(kit, spec)
    arc = liberty.Arc(spec.input, sense, "combinational", **tables,
                      when=arc_when(spec.function, spec.input, spec.side, inputs))

    pins = []
    for pin in inputs:
        rise, fall = timing.capacitance[pin]
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                                fall_capacitance=fall))
    pins.append(liberty.Pin(spec.output, "output", function=spec.function,
                            max_capacitance=timing.max_capacitance, arcs=[arc]))
    return liberty.Cell(spec.cell, kit.area(spec.cell), pg_pins, pins)
