import functools
import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cache import Cache
from .session import Circuit, Request, batch_deck
from .spice import MeasurementError, read_wrdata, render

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUPPLY_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


@dataclass(frozen=True)
class Stage:
    cell: str
    input: str
    output: str
    side: tuple
    function: str


STAGES = {
    "inv_1": Stage("sky130_fd_sc_hd__inv_1", "A", "Y", (), "!A"),
    "nand2_1": Stage("sky130_fd_sc_hd__nand2_1", "A", "Y", (("B", 1),), "!(A&B)"),
    "nor2_2": Stage("sky130_fd_sc_hd__nor2_2", "A", "Y", (("B", 0),), "!(A|B)"),
    "clkinv_4": Stage("sky130_fd_sc_hd__clkinv_4", "A", "Y", (), "!A"),
    "xor2_1": Stage("sky130_fd_sc_hd__xor2_1", "A", "X", (("B", 1),), "(A&!B)|(!A&B)"),
}


def stage(name):
    if name not in STAGES:
        raise KeyError(f"unknown stage cell {name!r}; known: {', '.join(STAGES)}")
    return STAGES[name]


# boolean functions in Liberty syntax

def evaluate(function, values):
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    return bool(eval(expression, {"__builtins__": {}}, {name: bool(level) for name, level in values.items()}))


def sensitizing_state(function, pin, inputs):
    """First assignment of the other inputs, in binary order, under which pin toggles the output."""
    others = [name for name in inputs if name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if evaluate(function, {**state, pin: 0}) != evaluate(function, {**state, pin: 1}):
            return tuple(state.items())
    raise ValueError(f"{pin} never changes {function}")


def output_rises_with_input(function, pin, side):
    state = dict(side)
    low, high = evaluate(function, {**state, pin: 0}), evaluate(function, {**state, pin: 1})
    if low == high:
        raise ValueError(f"{pin} does not toggle {function} with {state}")
    return high


# edge measurement

def crossing(time_points, voltage, level, rising):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    above = voltage >= level
    if rising:
        candidates = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        candidates = np.nonzero(above[:-1] & ~above[1:])[0]
    if candidates.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    index = candidates[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time_points[index], time_points[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    lower_rise: float = 0.2
    lower_fall: float = 0.2
    upper_rise: float = 0.8
    upper_fall: float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        value = header.thresholds
        return cls(
            value["input_threshold_pct_rise"], value["input_threshold_pct_fall"],
            value["output_threshold_pct_rise"], value["output_threshold_pct_fall"],
            value["slew_lower_threshold_pct_rise"], value["slew_lower_threshold_pct_fall"],
            value["slew_upper_threshold_pct_rise"], value["slew_upper_threshold_pct_fall"],
            float(header.attributes["slew_derate_from_library"]),
        )

    def ramp(self, slew, rising):
        """Full span of a straight ramp whose threshold-to-threshold time gives this table slew."""
        span = (self.upper_rise - self.lower_rise) if rising else (self.upper_fall - self.lower_fall)
        return slew * self.derate / span


def measure_edge(time_points, vin, vout, vdd, thresholds, input_rising, output_rising):
    """Delay and transition of one output edge, input threshold to output threshold."""
    input_level = (thresholds.input_rise if input_rising else thresholds.input_fall) * vdd
    output_level = (thresholds.output_rise if output_rising else thresholds.output_fall) * vdd
    t_in = crossing(time_points, vin, input_level, input_rising)
    t_out = crossing(time_points, vout, output_level, output_rising)
    if output_rising:
        t_lower = crossing(time_points, vout, thresholds.lower_rise * vdd, True)
        t_upper = crossing(time_points, vout, thresholds.upper_rise * vdd, True)
        transition = t_upper - t_lower
    else:
        t_upper = crossing(time_points, vout, thresholds.upper_fall * vdd, False)
        t_lower = crossing(time_points, vout, thresholds.lower_fall * vdd, False)
        transition = t_lower - t_upper
    if transition <= 0:
        raise MeasurementError("output thresholds crossed out of order")

    # a second pass through the delay threshold means a glitch, and no delay is defined
    after = time_points > t_out
    beyond = vout[after] >= output_level if output_rising else vout[after] <= output_level
    if beyond.size and not np.all(beyond):
        raise MeasurementError("output crosses its delay threshold more than once")
    return t_out - t_in, transition / thresholds.derate


def measure_arc(waveform, vdd, thresholds, output_rises_first, settle_fraction=0.02):
    """Both output edges of an input pulse that rises first, and the input charge of each edge."""
    time_points, vin, vout, current = waveform["time"], waveform["v(in)"], waveform["v(out)"], waveform["i(vin)"]

    # split where the input starts to fall
    t_high = crossing(time_points, vin, (1 - 1e-3) * vdd, True)
    t_fall = crossing(time_points, vin, (1 - 1e-3) * vdd, False)
    if not t_high < t_fall:
        raise MeasurementError("input pulse is out of order")
    first = time_points <= t_fall
    second = time_points >= t_fall

    halves = ((first, True, "first"), (second, False, "second"))
    for mask, input_rising, label in halves:
        output_rising = output_rises_first == input_rising
        values = vout[mask]

        # an output that never reaches its delay threshold did not switch, whatever the settling says
        level = (thresholds.output_rise if output_rising else thresholds.output_fall) * vdd
        if (values.max() < level) if output_rising else (values.min() > level):
            window = time_points[mask]
            raise MeasurementError(
                f"output never crosses its {'rising' if output_rising else 'falling'} threshold ({level:.4g} V) "
                f"after the input {'rises' if input_rising else 'falls'} ({window[0] * 1e9:.4g} ns to "
                f"{window[-1] * 1e9:.4g} ns); it stays between {values.min():.4g} V and {values.max():.4g} V"
            )

        rail = vdd if output_rising else 0.0
        if abs(values[-1] - rail) > settle_fraction * vdd:
            raise MeasurementError(f"output not settled to {rail:.3g} V at the end of the {label} edge")

    result = {}
    for mask, input_rising, _ in halves:
        output_rising = output_rises_first == input_rising
        delay, transition = measure_edge(
            time_points[mask], vin[mask], vout[mask], vdd, thresholds, input_rising, output_rising
        )
        edge = "rise" if output_rising else "fall"
        result[f"cell_{edge}"] = delay
        result[f"{edge}_transition"] = transition

        # charge leaves the source's positive terminal while the input rises
        charge = np.trapezoid(current[mask], time_points[mask])
        capacitance = (-charge if input_rising else charge) / vdd
        result["rise_capacitance" if input_rising else "fall_capacitance"] = capacitance
    return result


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


def input_pins(kit, stage_spec):
    return [port for port in kit.ports(stage_spec.cell) if port not in SUPPLY_PORTS and port != stage_spec.output]


# index grids

def round_index(value):
    return float(f"{value:.5g}")


def geometric_index(low, high, count):
    return [round_index(value) for value in np.geomspace(low, high, count)]


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation as a table look-up does it, inside the table only."""
    index_1, index_2, values = np.asarray(index_1), np.asarray(index_2), np.asarray(values)
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"({x:.4g}, {y:.4g}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def interpolation_error(estimate, simulated, relative, absolute):
    """Error as a share of its bound: 1.0 is exactly on the larger of relative and absolute."""
    return abs(estimate - simulated) / max(relative * abs(simulated), absolute)


@dataclass
class Grid:
    slews: list
    loads: list
    values: dict
    rounds: int
    worst: float
    worst_at: tuple
    converged: bool

    def table(self, quantity):
        return [[self.values[(slew, load)][quantity] for load in self.loads] for slew in self.slews]


def split_points(index, errors, budget):
    """New index points that share each failing interval out evenly, worst interval first.

    Interpolation error falls with the square of the interval, so an interval that misses by e is
    given pieces one at a time while e / pieces**2 is the largest that is still above its bound.
    """
    pieces = [1] * len(errors)
    for _ in range(budget):
        remaining = [error / count ** 2 for error, count in zip(errors, pieces)]
        worst = int(np.argmax(remaining))
        if remaining[worst] <= 1.0:
            break
        pieces[worst] += 1
    points = []
    for (low, high), count in zip(zip(index, index[1:]), pieces):
        points += [round_index(low + (high - low) * step / count) for step in range(1, count)]
    return points


def refine_grid(slews, loads, simulate_points, relative=0.015, absolute=0.7e-12, max_points=14,
                quantities=QUANTITIES, max_rounds=8):
    """Add index points until every interval middle lies within the bound of bilinear interpolation.

    Middles of slew intervals, of load intervals and of the cells between them are simulated, and
    an interval is judged by the worst of them. Every point of the final grid has been simulated.
    """
    slews, loads = sorted(slews), sorted(loads)
    values = {}
    for rounds in range(1, max_rounds + 1):
        slew_middles = [round_index((a + b) / 2) for a, b in zip(slews, slews[1:])]
        load_middles = [round_index((a + b) / 2) for a, b in zip(loads, loads[1:])]
        wanted = [(s, c) for s in slews + slew_middles for c in loads + load_middles]
        missing = [point for point in wanted if point not in values]
        if missing:
            values.update(zip(missing, simulate_points(missing)))

        tables = {quantity: np.array([[values[(s, c)][quantity] for c in loads] for s in slews])
                  for quantity in quantities}
        errors = {}
        worst, worst_at = 0.0, None
        for x in slews + slew_middles:
            for y in loads + load_middles:
                if x not in slew_middles and y not in load_middles:
                    continue
                for quantity in quantities:
                    estimate = bilinear(slews, loads, tables[quantity], x, y)
                    error = interpolation_error(estimate, values[(x, y)][quantity], relative, absolute)
                    errors[(x, y)] = max(errors.get((x, y), 0.0), error)
                    if error > worst:
                        worst, worst_at = error, (x, y, quantity)

        # a middle between four grid points is charged to the axis whose edge middles miss more
        slew_errors = [max(errors[(x, y)] for y in loads) for x in slew_middles]
        load_errors = [max(errors[(x, y)] for x in slews) for y in load_middles]
        for i, x in enumerate(slew_middles):
            for j, y in enumerate(load_middles):
                along_slew = max(errors[(x, loads[j])], errors[(x, loads[j + 1])])
                along_load = max(errors[(slews[i], y)], errors[(slews[i + 1], y)])
                if along_slew >= along_load:
                    slew_errors[i] = max(slew_errors[i], errors[(x, y)])
                if along_load >= along_slew:
                    load_errors[j] = max(load_errors[j], errors[(x, y)])
        if worst <= 1.0:
            return Grid(slews, loads, values, rounds, worst, worst_at, True)

        # half of the points left an axis per round, so later rounds can still reach a stubborn interval
        new_slews = split_points(slews, slew_errors, -(-(max_points - len(slews)) // 2))
        new_loads = split_points(loads, load_errors, -(-(max_points - len(loads)) // 2))
        if not new_slews and not new_loads:
            break
        slews = sorted(slews + new_slews)
        loads = sorted(loads + new_loads)
    return Grid(slews, loads, values, rounds, worst, worst_at, False)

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

PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def liberty_cell(kit, timing):
    from . import liberty

    spec = timing.stage
    ports = kit.ports(spec.cell)
    pg_pins = [liberty.PgPin(port, PG_TYPES[port], port) for port in ports if port in PG_TYPES]
    tables = {
        quantity: liberty.Table(list(timing.grid.slews), list(timing.grid.loads), timing.grid.table(quantity))
        for quantity in QUANTITIES
    }
    sense = "positive_unate" if output_rises_with_input(spec.function, spec.input, spec.side) else "negative_unate"
    arc = liberty.Arc(spec.input, sense, "combinational", **tables)

    pins = []
    for pin in input_pins(kit, spec):
        rise, fall = timing.capacitance[pin]
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise,
                                fall_capacitance=fall))
    pins.append(liberty.Pin(spec.output, "output", function=spec.function,
                            max_capacitance=timing.max_capacitance, arcs=[arc]))
    return liberty.Cell(spec.cell, kit.area(spec.cell), pg_pins, pins)
