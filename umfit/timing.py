import functools
import hashlib
import json
import math
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.linalg import cho_solve
from scipy.optimize import brentq
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from threadpoolctl import threadpool_limits

from .cache import Cache
from .extract import first_of_largest
from .cells import PG_TYPES, SUPPLY_PORTS, Stage, input_pins, output_rises_with_input, sensitizing_state, stage
from .kit import Corner, check_temperature, supply_name
from .grid import QUANTITIES, Grid, bilinear, geometric_index, refine_grid, round_index
from .measure import Thresholds, measure_arc
from .session import Circuit, Request, batch_deck
from .spice import SimulationError, ngspice_version, read_operating_point, read_wrdata, render
from .surrogate import SEED, STOP_SHARE, SurrogateError
from .waveform import SHARES, cell_edges, liberty_name, to_rails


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
    source: tuple = ()


def plan_point(name, slew, load, drive, thresholds, edges):
    """Timing of one input pulse; drive is a pessimistic output transition per farad.

    The pulse rises and falls along the cell's input edges (waveform.Edges), and source holds its (time, share
    of the swing) corners.
    """
    return pulse(name, slew, load, drive, thresholds, thresholds.edge(slew, True, edges.edge(True)),
                 thresholds.edge(slew, False, edges.edge(False)))


def recorded_point(name, slew, load, drive, thresholds, rising, falling):
    """A pulse whose edges are recorded ones instead of the driver waveform, timed as plan_point times a pulse of
    this slew; rising and falling each hold the times at which the edge has moved by each of its shares of the
    swing, from its first share to its last, and each edge is carried on to the rails at its end slopes."""
    edges = []
    for times, shares in (rising, falling):
        times, shares = np.asarray(times, dtype=float), np.asarray(shares, dtype=float)
        if (len(times) != len(shares) or len(times) < 3 or np.any(np.diff(times) <= 0) or np.any(np.diff(shares) <= 0)
                or shares[0] <= 0 or shares[-1] >= 1):
            raise CharacterizationError(f"{name}: a recorded edge must rise strictly inside the rails")
        edges.append(to_rails(times, shares))
    (rise_times, rise_shares), (fall_times, fall_shares) = edges
    return pulse(name, slew, load, drive, thresholds, (rise_times, rise_shares), (fall_times, 1 - fall_shares))


def pulse(name, slew, load, drive, thresholds, rising, falling):
    """The Point of a pulse whose rising and falling edges are (times from the edge's start, levels as shares of
    the supply); each level is held until the output has settled by a pessimistic transition of drive per farad."""
    rise, fall = float(rising[0][-1]), float(falling[0][-1])
    ramp = max(thresholds.ramp(slew, True), thresholds.ramp(slew, False))
    output = drive * load + 5e-12
    settle = max(rise, fall) + 6 * output + 100e-12
    start = 10e-12
    source = [(0.0, 0.0)]
    source += [(start + time, share) for time, share in zip(*rising)]
    source += [(start + rise + settle + time, share) for time, share in zip(*falling)]
    return Point(name=name, slew=slew, load=load, rise=rise, fall=fall, start=start, width=settle,
                 stop=start + rise + fall + 2 * settle, max_step=(ramp + output) / 200,
                 source=tuple((float(time), float(share)) for time, share in source))


def recorded_requests(setup, name, points, drive, label="recorded"):
    """The arc circuit and requests of (temperature, slew, load, rising, falling) points of the cell's stage arc,
    each pulse made of its recorded edges, which must hold as many corners as the driver waveform's."""
    planned = [(temperature, recorded_point(f"{label}-{index} at {temperature:g} C", slew, load, drive,
                                            setup.thresholds, rising, falling))
               for index, (temperature, slew, load, rising, falling) in enumerate(points)]
    return pulse_requests(setup, name, stage(name).input, planned)


def source_points():
    """Corners of every pulse's source, which the circuit's placeholder must match in number."""
    return 1 + 2 * len(SHARES)


@dataclass(frozen=True)
class Condition:
    """Temperature and supply of a request, which need not make a corner of whole degrees."""
    temperature: float
    voltage: float


@dataclass
class Setup:
    kit: object
    header: object
    corner: object
    cache: Cache
    pool: object
    label: str = ""

    @property
    def thresholds(self):
        return Thresholds.from_header(self.header)

    @property
    def part(self):
        return self.label or f"liberty {self.corner.name}"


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
    """The arc's circuit, its source a placeholder of as many corners as every pulse has."""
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
        placeholder=[(index * 1e-12, 0.0) for index in range(source_points())],
    )
    held = "".join(f"_{name}{level}" for name, level in side)
    return Circuit(f"arcs/{process}/{cell.split('__')[-1]}_{pin}{held}", text, tuple(kit.model_files(process)))


def arc_request(corner, side, point, measure):
    vdd = corner.voltage
    text = render("arc.control", corner.temperature, vdd=vdd, point=point,
                  side=[(name, vdd if level else 0) for name, level in side])
    return Request(point_label(point.name, point.slew, point.load), text, ("held.txt", "arc.txt"), measure)


def arc_deck(setup, cell, pin, output, side, point):
    """One point as `ngspice -b` reads it; its text is the cache key."""
    circuit = arc_circuit(setup.kit, setup.corner.process, cell, pin, output, side)
    return batch_deck(circuit.text, arc_request(setup.corner, side, point, None).text)


def point_label(name, slew, load):
    return f"{name} (slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF)"


def measure_point(vdd, thresholds, output_rises_first, folder, log=None, load=None):
    waveform = read_wrdata(Path(folder) / "arc.txt", ["v(in)", "v(out)", "i(vin)", "i(vsupply)"])
    held = read_operating_point(Path(folder) / "held.txt", "i(vsupply)")
    return measure_arc(waveform, vdd, thresholds, output_rises_first, load=load, held=held)


def simulate(setup, name, pin, points_xy, drive, side=None, label="grid"):
    """Measure every (slew, load) point of one input pin at the setup's corner, a request each."""
    temperature = setup.corner.temperature
    return simulate_at(setup, name, pin, [(temperature, slew, load) for slew, load in points_xy], drive, side, label)


def simulate_at(setup, name, pin, points, drive, side=None, label="grid", part=None):
    """Measure every (temperature, slew, load) point of one input pin, a request each."""
    circuit, requests = arc_requests(setup, name, pin, points, drive, side, label)
    return setup.pool.run([(circuit, request) for request in requests], setup.cache, part or setup.part,
                          description=f"{name} {label}")


def arc_requests(setup, name, pin, points, drive, side=None, label="grid"):
    """The arc circuit of one input pin and a request for each (temperature, slew, load) point, its pulse along
    the cell's driver waveform."""
    edges = cell_edges(name)
    planned = [(temperature, plan_point(f"{label}-{index} at {temperature:g} C", slew, load, drive, setup.thresholds,
                                        edges))
               for index, (temperature, slew, load) in enumerate(points)]
    return pulse_requests(setup, name, pin, planned, side)


def pulse_requests(setup, name, pin, planned, side=None):
    """The arc circuit of one input pin, the others held as side gives or as the pin's sensitizing state needs,
    and a request for each (temperature, Point)."""
    stage_spec = stage(name)
    side = stage_spec.side if side is None else side
    inputs = input_pins(setup.kit, stage_spec)
    if pin != stage_spec.input and side == stage_spec.side:
        side = sensitizing_state(stage_spec.function, pin, inputs)
    rises_first = output_rises_with_input(stage_spec.function, pin, side)
    circuit = arc_circuit(setup.kit, setup.corner.process, stage_spec.cell, pin, stage_spec.output, side)
    measure = functools.partial(measure_point, setup.corner.voltage, setup.thresholds, rises_first)

    requests = []
    for temperature, point in planned:
        if len(point.source) != source_points():
            raise CharacterizationError(f"{name}: {point.name} has {len(point.source)} corners, where the arc circuit "
                                        f"holds {source_points()}")
        condition = Condition(check_temperature(temperature), setup.corner.voltage)
        requests.append(arc_request(condition, side, point, functools.partial(measure, load=point.load)))
    return circuit, requests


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
    capacitance_error: float = None
    leakage: list = field(default_factory=list)
    # why the arc carries no internal_power, where its energy model misses
    energy_left_out: str = None
    # the output transition per farad that timed the arc decks, which a decomposition must time its own by
    drive: float = None


SLEW_RANGE = (5e-12, 1.5e-9)
MIN_LOAD = 0.5e-15
INDEX_POINTS = 8
DIRECT_INDEX_LIMIT = 14
SURROGATE_INDEX_LIMIT = 16
SEARCH_LOADS = (5e-15, 2e-12, 48)
SEARCH_DRIVE = 2e4
# the charge over the swing hardly moves with slew and load
SWING_POINT = (50e-12, 2e-15)
STAGE_SLEW_START = 30e-12
STAGE_SLEW_ROUNDS = 20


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


def stage_slews(transitions, rises_with_input, start=STAGE_SLEW_START, rounds=STAGE_SLEW_ROUNDS):
    """Rising and falling input slews that a stage gives the next stage of its kind.

    transitions(slew) gives the output's rise and fall transition under the stage's own load; the slews are its
    fixed point, found by repeating it until neither moves by 0.1%.
    """
    rise = fall = start
    for _ in range(rounds):
        out_rise_from_rise, out_fall_from_rise = transitions(rise)
        out_rise_from_fall, out_fall_from_fall = transitions(fall)
        if rises_with_input:
            next_rise, next_fall = out_rise_from_rise, out_fall_from_fall
        else:
            next_rise, next_fall = out_rise_from_fall, out_fall_from_rise
        if not all(math.isfinite(value) and value > 0 for value in (next_rise, next_fall)):
            raise CharacterizationError(f"stage slews {next_rise!r} and {next_fall!r} are not positive")
        settled = abs(next_rise - rise) <= 1e-3 * rise and abs(next_fall - fall) <= 1e-3 * fall
        rise, fall = next_rise, next_fall
        if settled:
            return rise, fall
    raise CharacterizationError(f"stage slews did not settle within {rounds} rounds")


def pin_capacitance(setup, name, drive, transitions, pins=None):
    """Capacitance of the input pins (every one by default), the others held as the arc or a sensitizing
    state needs: (rise, fall, charge over swing) each.

    rise and fall are the charge until the edge has moved 75% of the swing (measure.load_capacitance) at the
    input slews that a stage of the cell gives the next one, with the stage loaded as in a chain of its kind.
    That load is the cell's own input, so it starts from the charge over the swing and is measured again once,
    at the first pass's result. transitions(slew, load) gives the output transitions of the cell's arc.
    """
    spec = stage(name)
    rises_with_input = output_rises_with_input(spec.function, spec.input, spec.side)
    pins = input_pins(setup.kit, spec) if pins is None else pins
    swing = {pin: edge_capacitance(simulate(setup, name, pin, [SWING_POINT], drive, label=f"cap-{pin}"),
                                   f"{name} pin {pin}") for pin in dict.fromkeys([*pins, spec.input])}

    def at_threshold(pin, load, label):
        rise_slew, fall_slew = stage_slews(lambda slew: transitions(slew, load), rises_with_input)
        rising, falling = simulate(setup, name, pin, [(rise_slew, load), (fall_slew, load)], drive, label=label)
        rise, fall = rising["rise_load_capacitance"], falling["fall_load_capacitance"]
        if min(rise, fall) <= 0:
            raise CharacterizationError(f"{name} pin {pin} draws no charge up to the level of its load's charge")
        return rise, fall

    first = at_threshold(spec.input, sum(swing[spec.input]) / 2, f"cap-{spec.input}-stage")
    load = sum(first) / 2
    capacitance = {}
    for pin in pins:
        rise, fall = at_threshold(pin, load, f"cap-{pin}-chain")
        capacitance[pin] = (rise, fall, sum(swing[pin]) / 2)
    return capacitance


def edge_capacitance(results, label):
    rise = float(np.median([result["rise_capacitance"] for result in results]))
    fall = float(np.median([result["fall_capacitance"] for result in results]))
    if min(rise, fall) <= 0:
        raise CharacterizationError(f"{label} draws no charge")
    return rise, fall


def characterize(setup, name, max_points=DIRECT_INDEX_LIMIT):
    limit = setup.header.default_max_transition_s
    max_capacitance = find_max_capacitance(setup, name)
    drive = 1.3 * limit / max_capacitance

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
    def transitions(slew, load):
        return tuple(bilinear(grid.slews, grid.loads, grid.table(quantity), slew, load)
                     for quantity in ("rise_transition", "fall_transition"))

    capacitance = pin_capacitance(setup, name, drive, transitions)
    return CellTiming(name, stage(name), max_capacitance, at_limit, capacitance, grid, drive=drive)


# liberty view of a characterised cell

DRIVER_WAVEFORM_SLEWS = (5e-12, 100e-12, 1.5e-9)


def driver_waveforms(thresholds, names):
    """The arc decks' input edges of each cell, as Liberty's named normalized_driver_waveform groups give them."""
    from . import liberty

    waveforms = []
    for name in names:
        edges = cell_edges(name)
        for rising in (True, False):
            rows = [thresholds.edge(slew, rising, edges.edge(rising))[0] for slew in DRIVER_WAVEFORM_SLEWS]
            waveforms.append(liberty.DriverWaveform(list(DRIVER_WAVEFORM_SLEWS), list(SHARES),
                                                    [[float(time) for time in row] for row in rows],
                                                    liberty_name(stage(name).cell, rising)))
    return waveforms



def liberty_cell(kit, timing):
    from . import liberty
    from .cells import arc_when

    spec = timing.stage
    ports = kit.ports(spec.cell)
    pg_pins = [liberty.PgPin(port, PG_TYPES[port], port) for port in ports if port in PG_TYPES]
    energies = all(quantity in values for values in timing.grid.values.values() for quantity in ENERGIES)
    tables = {
        quantity: liberty.Table(list(timing.grid.slews), list(timing.grid.loads), timing.grid.table(quantity))
        for quantity in QUANTITIES + (ENERGIES if energies else ())
    }
    sense = "positive_unate" if output_rises_with_input(spec.function, spec.input, spec.side) else "negative_unate"
    inputs = input_pins(kit, spec)
    arc = liberty.Arc(spec.input, sense, "combinational", **tables,
                      when=arc_when(spec.function, spec.input, spec.side, inputs))

    pins = []
    for pin in inputs:
        rise, fall, swing = timing.capacitance[pin]
        pins.append(liberty.Pin(pin, "input", capacitance=swing, rise_capacitance=rise, fall_capacitance=fall,
                                driver_waveform_rise=liberty_name(spec.cell, True),
                                driver_waveform_fall=liberty_name(spec.cell, False)))
    pins.append(liberty.Pin(spec.output, "output", function=spec.function,
                            max_capacitance=timing.max_capacitance, arcs=[arc]))
    leakage = [liberty.Leakage(when, power) for when, power in timing.leakage]
    return liberty.Cell(spec.cell, kit.area(spec.cell), pg_pins, pins, leakage)


# timing surrogate of one cell at one process corner and supply

GRID_TEMPERATURES = (-40.0, -25.0, -10.0, 5.0, 20.0, 25.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 110.0, 125.0)
AXIS_POINTS = 10
ROUND_POINTS = 16
BUDGET = len(GRID_TEMPERATURES) * AXIS_POINTS ** 2 // 5
DELAY_SHARE = 0.05
DELAY_FLOOR = 2e-12
LOAD_MARGIN = 1.1
BOX_TEMPERATURES = (-40.0, 27.0, 125.0)
MAX_CAPACITANCE_SHARE = 0.02
RESTARTS = 1
DELAYS = ("cell_rise", "cell_fall")

# internal energy of the edge where the output rises, and where it falls
ENERGIES = ("rise_power", "fall_power")
COLUMNS = QUANTITIES + ENERGIES
ENERGY_SHARE = 0.05
ENERGY_FLOOR = 0.05e-15


def bound(value):
    """5% or 2 ps of a delay or transition, whichever is larger."""
    return np.maximum(DELAY_SHARE * np.abs(value), DELAY_FLOOR)


def energy_bound(value):
    """5% or 0.05 fJ of an internal energy, whichever is larger."""
    return np.maximum(ENERGY_SHARE * np.abs(value), ENERGY_FLOOR)


def energy_shares(predicted, simulated):
    """Each predicted internal energy's error as a share of the bound of the simulated one."""
    predicted, simulated = np.asarray(predicted, dtype=float), np.asarray(simulated, dtype=float)
    with np.errstate(invalid="ignore"):
        shares = np.abs(predicted - simulated) / energy_bound(simulated)
    if not np.all(np.isfinite(shares)):
        raise SurrogateError("an internal energy that is not a finite number")
    return shares


def trend_basis(box, points):
    """Constant, slew, load and temperature, each scaled to the box, of a linear trend."""
    points = np.atleast_2d(np.asarray(points, dtype=float))
    return np.column_stack([np.ones(len(points)), points[:, 1] / SLEW_RANGE[1], points[:, 2] / box.top_load,
                            (points[:, 0] - GRID_TEMPERATURES[0]) / (GRID_TEMPERATURES[-1] - GRID_TEMPERATURES[0])])


class Energy:
    """Internal energy of one edge: a linear trend in slew, load and temperature, and a Gaussian process of what
    the trend leaves over the same unit cube as the delays.

    Short-circuit charge grows about linearly with the input ramp and the charge of internal nodes with the
    load, which in ln slew and ln load is an exponential that a process alone follows poorly near the top of
    the box, so the trend takes it out first.
    """

    def __init__(self, box, points, values, theta=None):
        self.box = box
        basis = trend_basis(box, points)
        self.trend = np.linalg.lstsq(basis, values, rcond=None)[0]
        self.residual = values - basis @ self.trend
        self.unit = box.unit(points)
        self.theta = fit_theta(self.unit, self.residual) if theta is None else theta
        with threadpool_limits(1):
            self.process = fixed_process(self.unit, self.residual, self.theta)

    def search(self, start=None):
        """Its kernel found afresh by a seeded search."""
        return fit_theta(self.unit, self.residual, start)

    def predict(self, points):
        with threadpool_limits(1):
            return trend_basis(self.box, points) @ self.trend + self.process.predict(self.box.unit(points))


def input_rises(quantity, rises_with_input):
    output_rising = quantity in ("cell_rise", "rise_transition")
    return output_rising == rises_with_input


def ramp_offset(thresholds, slew, input_rising):
    """Half the span of a straight ramp of this slew, which a delay clears wherever the cell works."""
    return thresholds.ramp(slew, input_rising) / 2


def ramp_offsets(slews, rises_with_input, thresholds):
    """What takes each of QUANTITIES from its threshold to the start of the input ramp, a row a slew: the
    input's delay threshold for delays, nothing for transitions."""
    slews = np.atleast_1d(np.asarray(slews, dtype=float))
    offsets = np.zeros((slews.size, len(QUANTITIES)))
    for column, quantity in enumerate(QUANTITIES):
        if quantity in DELAYS:
            offsets[:, column] = ramp_offset(thresholds, slews, input_rises(quantity, rises_with_input))
    return offsets


def fitted_values(values, slews, rises_with_input, thresholds):
    """ln(delay + ramp/2) of both delays and ln of both transitions, a column a quantity.

    A slow input on a small load gives a negative delay, whose output still crosses after the ramp starts,
    so the shifted delay is positive wherever the cell works.
    """
    values, slews = np.atleast_2d(np.asarray(values, dtype=float)), np.atleast_1d(np.asarray(slews, dtype=float))
    shifted = values + ramp_offsets(slews, rises_with_input, thresholds)
    bad = np.argwhere(~(shifted > 0))
    if bad.size:
        index, column = bad[0]
        raise SurrogateError(
            f"{QUANTITIES[column]} of {values[index, column]:.4g} s at slew {slews[index]:.4g} s gives "
            f"{shifted[index, column]:.4g} s from the start of the input ramp, which is not positive")
    return np.log(shifted)


def table_values(fitted, slews, rises_with_input, thresholds):
    """The inverse of fitted_values."""
    return np.exp(np.atleast_2d(fitted)) - ramp_offsets(slews, rises_with_input, thresholds)


@dataclass(frozen=True)
class Box:
    """Temperature, input slew and load of the training grid."""
    top_load: float

    @property
    def slews(self):
        return geometric_index(*SLEW_RANGE, AXIS_POINTS)

    @property
    def loads(self):
        return geometric_index(MIN_LOAD, self.top_load, AXIS_POINTS)

    def grid(self):
        return [(temperature, slew, load) for temperature in GRID_TEMPERATURES for slew in self.slews
                for load in self.loads]

    def start(self):
        """The corners of the box and its centre, in ln slew and ln load."""
        low, high = (GRID_TEMPERATURES[0], SLEW_RANGE[0], MIN_LOAD), (GRID_TEMPERATURES[-1], SLEW_RANGE[1],
                                                                       self.top_load)
        corners = [(temperature, round_index(slew), round_index(load))
                   for temperature in (low[0], high[0]) for slew in (low[1], high[1]) for load in (low[2], high[2])]
        centre = ((low[0] + high[0]) / 2, round_index(math.sqrt(low[1] * high[1])),
                  round_index(math.sqrt(low[2] * high[2])))
        return corners + [centre]

    def unit(self, points):
        """Points scaled into the unit cube: temperature, ln slew, ln load."""
        points = np.atleast_2d(np.asarray(points, dtype=float))
        low = np.array([GRID_TEMPERATURES[0], math.log(SLEW_RANGE[0]), math.log(MIN_LOAD)])
        high = np.array([GRID_TEMPERATURES[-1], math.log(SLEW_RANGE[1]), math.log(self.top_load)])
        scaled = np.column_stack([points[:, 0], np.log(points[:, 1]), np.log(points[:, 2])])
        return (scaled - low) / (high - low)


def round_fits(spent, budget=BUDGET, size=ROUND_POINTS):
    """Whether another round stays within the budget of points."""
    return spent + size <= budget


def stops(share):
    return share <= STOP_SHARE


# Training and its fresh rounds see grid points only, and a search that ended at a length scale of 0.01 in
# slew (inv_1 and nand2_1 at ss) or load (xor2_1 at fs) fitted every grid point while reverting to the mean
# between them, up to 140 times the refinement bound, at a log marginal likelihood 200 below the smooth fit.
# A length scale is kept above a quarter of the box, about two grid intervals, where the smooth fits of every
# cell and process lay between 0.9 and 42.
SHORTEST_LENGTH = 0.25


def kernel():
    return (ConstantKernel(1.0, (1e-3, 1e3)) * Matern([0.5, 0.5, 0.5], (SHORTEST_LENGTH, 1e2), nu=2.5)
            + WhiteKernel(1e-6, (1e-10, 1e-3)))


def fit_theta(unit_points, values, start=None):
    """Hyperparameters of one quantity's Gaussian process, found by a seeded search.

    Given the previous round's hyperparameters as start, one search runs from them and no restart is drawn.
    On 184 to 264 points of clkinv_4 this reached the same likelihood as a cold search with a restart in a
    third of its time.
    """
    if start is None:
        initial, restarts = kernel(), RESTARTS
    else:
        initial, restarts = kernel().clone_with_theta(np.asarray(start, dtype=float)), 0

    # one thread a process, as for ngspice; BLAS threads only slow the small matrices down
    with threadpool_limits(1), warnings.catch_warnings():
        # a length scale at its bound is no fault here, since every round is judged on simulated points
        warnings.simplefilter("ignore", ConvergenceWarning)
        process = GaussianProcessRegressor(initial, normalize_y=True, n_restarts_optimizer=restarts,
                                           random_state=SEED)
        process.fit(unit_points, values)
    return process.kernel_.theta.tolist()


def fixed_process(unit_points, values, theta):
    process = GaussianProcessRegressor(kernel().clone_with_theta(np.asarray(theta, dtype=float)),
                                       normalize_y=True, optimizer=None)
    return process.fit(unit_points, values)


class Matrix:
    """A covariance held whole."""

    def __init__(self, matrix):
        self.matrix = np.asarray(matrix, dtype=float)
        self.diagonal = np.diag(self.matrix).copy()

    def column(self, index):
        return self.matrix[:, index].copy()


class Posterior:
    """Posterior covariance of a fitted process over candidate points, formed one column at a time.

    The picks need only the diagonal and the picked columns, which saves forming the whole matrix.
    """

    def __init__(self, process, unit_points):
        self.process, self.points = process, unit_points
        _, deviation = process.predict(unit_points, return_std=True)
        self.diagonal = deviation ** 2
        self.cross = process.kernel_(unit_points, process.X_train_)
        self.solved = cho_solve((process.L_, True), self.cross.T, check_finite=False)
        self.scale = float(np.asarray(process._y_train_std).ravel()[0]) ** 2

    def column(self, index):
        prior = self.process.kernel_(self.points, self.points[index:index + 1])[:, 0]

        # the white-noise term only reaches a point's covariance with itself
        prior[index] = self.process.kernel_.diag(self.points[index:index + 1])[0]
        return (prior - self.cross @ self.solved[:, index]) * self.scale


def sequential_picks(covariances, tolerances, count):
    """Candidates picked one at a time, each where the predicted standard deviation over its tolerance is
    largest once the candidates picked before it are taken as known.

    covariances holds the posterior covariance of the candidates for each quantity, tolerances a column a
    quantity. A Gaussian process's variance needs no simulated value, so the picks follow from the training
    points alone. Returns the indices and the share of each pick; the first of equal candidates wins.
    """
    covariances = [item if isinstance(item, (Matrix, Posterior)) else Matrix(item) for item in covariances]
    tolerances = np.asarray(tolerances, dtype=float)
    if tolerances.shape != (covariances[0].diagonal.size, len(covariances)):
        raise SurrogateError(f"tolerances of shape {tolerances.shape} for {len(covariances)} covariances of "
                             f"{covariances[0].diagonal.size} candidates")
    if count > tolerances.shape[0]:
        raise SurrogateError(f"{count} picks from {tolerances.shape[0]} candidates")

    # the covariance conditioned on the picks is the prior one less a sum of outer products, so only its
    # diagonal and the picked columns are ever formed
    variance = np.column_stack([matrix.diagonal for matrix in covariances])
    vectors = [[] for _ in covariances]
    picked, shares = [], []
    for _ in range(count):
        share = (np.sqrt(np.clip(variance, 0.0, None)) / tolerances).max(axis=1)
        share[picked] = -np.inf
        index = first_of_largest(share)
        picked.append(index)
        shares.append(float(share[index]))
        for quantity, matrix in enumerate(covariances):
            column = matrix.column(index)
            for vector in vectors[quantity]:
                column -= vector * vector[index]
            if column[index] > 0:
                vector = column / math.sqrt(column[index])
                vectors[quantity].append(vector)
                variance[:, quantity] -= vector ** 2
    return picked, shares


class TimingModel:
    """Gaussian processes of ln(delay + ramp/2) and ln transition over temperature, ln slew and ln load, and of
    the internal energies where their kernels are given.

    values holds a column for each of QUANTITIES, followed by one for each of ENERGIES where energy_thetas is
    given.
    """

    def __init__(self, box, points, values, rises_with_input, thresholds, thetas, energy_thetas=None):
        self.box = box
        self.rises_with_input = rises_with_input
        self.thresholds = thresholds
        points = np.asarray(points, dtype=float)
        values = np.asarray(values, dtype=float)
        columns = len(COLUMNS) if energy_thetas is not None else len(QUANTITIES)
        if points.ndim != 2 or points.shape[1] != 3 or values.ndim != 2 or values.shape[0] != points.shape[0] \
                or values.shape[1] < columns:
            raise SurrogateError(f"{values.shape} values for points of shape {points.shape}")
        if len(thetas) != len(QUANTITIES):
            raise SurrogateError(f"{len(thetas)} kernels for {len(QUANTITIES)} quantities")
        if energy_thetas is not None and len(energy_thetas) != len(ENERGIES):
            raise SurrogateError(f"{len(energy_thetas)} kernels for {len(ENERGIES)} energies")
        unit = box.unit(points)
        fitted = fitted_values(values[:, :len(QUANTITIES)], points[:, 1], rises_with_input, thresholds)
        with threadpool_limits(1):
            self.processes = [fixed_process(unit, fitted[:, column], theta) for column, theta in enumerate(thetas)]
        self.energies = [Energy(box, points, values[:, len(QUANTITIES) + column], theta)
                         for column, theta in enumerate(energy_thetas)] if energy_thetas is not None else None

    def predict_energy(self, points):
        """Internal energies, a column for each of ENERGIES."""
        if self.energies is None:
            raise SurrogateError("the surrogate holds no internal energy")
        points = np.atleast_2d(np.asarray(points, dtype=float))
        return np.column_stack([item.predict(points) for item in self.energies])

    def fitted(self, points):
        unit = self.box.unit(np.atleast_2d(np.asarray(points, dtype=float)))
        with threadpool_limits(1):
            return np.column_stack([process.predict(unit) for process in self.processes])

    def predict(self, points):
        """Delays and transitions, a column a quantity as in QUANTITIES."""
        points = np.atleast_2d(np.asarray(points, dtype=float))
        return table_values(self.fitted(points), points[:, 1], self.rises_with_input, self.thresholds)

    def picks(self, candidates, count):
        candidates = np.atleast_2d(np.asarray(candidates, dtype=float))
        mean = self.fitted(candidates)
        values = table_values(mean, candidates[:, 1], self.rises_with_input, self.thresholds)

        # a change d in a fitted value moves its delay or transition by exp(fitted) d
        tolerances = bound(values) / np.exp(mean)
        unit = self.box.unit(candidates)
        with threadpool_limits(1):
            covariances = [Posterior(process, unit) for process in self.processes]
            return sequential_picks(covariances, tolerances, count)


def error_shares(predicted, simulated):
    """Error of each predicted delay and transition as a share of 5% or 2 ps of the simulated one."""
    predicted, simulated = np.asarray(predicted, dtype=float), np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape:
        raise SurrogateError(f"{predicted.shape} predictions against {simulated.shape} simulated values")
    return np.abs(predicted - simulated) / bound(simulated)


def worst_share(shares):
    """Row, column and value of the largest share; the first of equal shares wins."""
    shares = np.asarray(shares, dtype=float)
    row, column = divmod(first_of_largest(shares.ravel()), shares.shape[1])
    return row, column, float(shares[row, column])


# training

# the committed surrogates, models of the project with `umfit fit --timing --refit` as their generator
COMMITTED = "lib/timing"


@dataclass(frozen=True)
class Round:
    points: int
    predicted: float
    measured: float
    worst: str


@dataclass(frozen=True)
class EnergyCheck:
    """Internal energy of the last round against a fit made before that round joined."""
    points: int
    measured: float
    worst: str


@dataclass
class CellFit:
    """Training points, values and kernels of one cell's surrogate at one process corner and supply."""
    name: str
    process: str
    voltage: float
    box: Box
    drive: float
    end_capacitance: tuple
    points: list = field(default_factory=list)
    values: list = field(default_factory=list)
    digest: str = ""
    thetas: list = None
    rounds: list = field(default_factory=list)
    stopped: str = ""
    model: TimingModel = None
    fitted: int = 0
    budget: int = BUDGET
    energy_thetas: list = None
    energy_check: EnergyCheck = None
    # judged by each command that writes a library, never stored
    energy_tables: "EnergyTables" = None

    @property
    def label(self):
        return f"{self.name} at {self.process} {self.voltage:g} V"

    @property
    def part(self):
        return f"timing surrogate {self.process} {self.name}"

    @property
    def needs_fit(self):
        return self.model is None or self.fitted != len(self.points)

    @property
    def rises_with_input(self):
        spec = stage(self.name)
        return output_rises_with_input(spec.function, spec.input, spec.side)

    def fit(self, thetas, thresholds, energy_thetas=None):
        self.model = TimingModel(self.box, self.points, self.values, self.rises_with_input, thresholds, thetas,
                                 energy_thetas)
        self.thetas = [list(theta) for theta in thetas]
        self.energy_thetas = [list(theta) for theta in energy_thetas] if energy_thetas is not None else None
        self.fitted = len(self.points)

    def choose(self):
        """The next round's points and the share of each pick, or None once stopped."""
        if self.stopped:
            return None
        if not round_fits(len(self.points), self.budget):
            self.stopped = "budget"
            return None
        if self.needs_fit:
            raise SurrogateError(f"{self.label}: kernels not fitted on the current points")
        trained = set(self.points)
        candidates = [point for point in self.box.grid() if point not in trained]
        picked, shares = self.model.picks(candidates, ROUND_POINTS)
        return [candidates[index] for index in picked], shares

    def add(self, points, values, shares):
        """Judge a fresh round against the current kernels, then train on it."""
        if not round_fits(len(self.points), self.budget, len(points)):
            raise SurrogateError(f"{self.label}: {len(points)} more points would pass the budget of {self.budget} "
                                 f"with {len(self.points)} spent")
        if self.needs_fit:
            raise SurrogateError(f"{self.label}: kernels not fitted on the current points")
        values = np.asarray(values, dtype=float)
        if values.shape != (len(points), len(COLUMNS)):
            raise SurrogateError(f"{self.label}: {values.shape} values for {len(points)} points")
        errors = error_shares(self.model.predict(points), values[:, :len(QUANTITIES)])
        row, column, worst = worst_share(errors)
        temperature, slew, load = points[row]
        self.rounds.append(Round(len(self.points) + len(points), max(shares), worst,
                                 f"{QUANTITIES[column]} at {temperature:g} C, {point_label('', slew, load).strip()}"))
        self.points += [tuple(point) for point in points]
        self.values += values.tolist()
        if stops(worst):
            self.stopped = "converged"
        return worst


# what a surrogate's training values depend on

# code that turns an arc request into its values; the rendered decks carry the rest of the rendering
ARC_CODE = ("spice.py", "measure.py")


@functools.lru_cache(maxsize=1024)
def _file_digest(path, size, mtime):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path):
    """SHA-256 of a file's contents, read once for each path, size and modification time."""
    path = Path(path).resolve()
    status = path.stat()
    return _file_digest(str(path), status.st_size, status.st_mtime_ns)


def training_digest(setup, name, points, drive):
    """SHA-256 of every training deck with the PDK root written as $PDK_ROOT, the contents of the files that
    the decks read, ngspice's version, the thresholds and sense of the measurement, and the arc code.

    Paths and modification times stay out, so the same kit under another root, or installed at another time,
    gives the same digest.
    """
    circuit, requests = arc_requests(setup, name, stage(name).input, points, drive)
    root = str(setup.kit.root.parent)
    spec = stage(name)
    digest = hashlib.sha256()

    def add(text):
        digest.update(text.encode() + b"\0")

    add(ngspice_version())
    add(repr(setup.thresholds))
    add(repr(output_rises_with_input(spec.function, spec.input, spec.side)))
    for code in ARC_CODE:
        add(file_digest(Path(__file__).parent / code))
    for path in (*circuit.model_files, setup.kit.cell_netlist):
        add(file_digest(path))
    add(circuit.text.replace(root, "$PDK_ROOT"))
    for request in requests:
        add(request.text.replace(root, "$PDK_ROOT"))
    return digest.hexdigest()


def start_fit(setup, name):
    """The box from max_capacitance at both ends of the temperature range and at 27 C, measured directly.

    A cell's drive can peak inside the range, where the temperature's effects on threshold and mobility
    cancel: clkinv_4 at tt reaches 708 fF at 25 C against 648 fF at -40 C and 649 fF at 125 C, past the box
    that the two ends alone gave it.
    """
    ends = []
    for temperature in BOX_TEMPERATURES:
        corner = Corner(setup.corner.process, temperature, setup.corner.voltage)
        ends.append((temperature, find_max_capacitance(replace(setup, corner=corner), name)))
    capacitances = [capacitance for _, capacitance in ends]
    box = Box(round_index(LOAD_MARGIN * max(capacitances)))
    drive = 1.3 * setup.header.default_max_transition_s / min(capacitances)
    return CellFit(name, setup.corner.process, setup.corner.voltage, box, drive, tuple(ends))


def side_by_side(function, items):
    """function(item) for each item in threads of their own, so that every cell's requests share the pool."""
    items = list(items)
    if not items:
        return []
    with ThreadPoolExecutor(max_workers=len(items)) as threads:
        futures = [threads.submit(function, item) for item in items]
    return [future.result() for future in futures]


def search_and_pick(fit, thresholds):
    """Kernels of a fit on its current points, each search starting from the previous round's, and the next
    round's picks; runs in a fitting process, so the fit comes back with its kernels and state."""
    unit = fit.box.unit(fit.points)
    fitted = fitted_values(np.asarray(fit.values)[:, :len(QUANTITIES)], np.asarray(fit.points)[:, 1],
                           fit.rises_with_input, thresholds)
    thetas = [fit_theta(unit, fitted[:, column], fit.thetas[column] if fit.thetas else None)
              for column in range(len(QUANTITIES))]
    fit.fit(thetas, thresholds)
    return fit.thetas, fit.choose(), fit.stopped


def search_energy(fit):
    """Kernels of the internal energies on every point, and their error on the last round as predicted from the
    points before it; runs once training has stopped."""
    points = np.asarray(fit.points, dtype=float)
    energies = np.asarray(fit.values, dtype=float)[:, len(QUANTITIES):]
    seen = len(fit.points) - ROUND_POINTS
    if not fit.rounds or seen < 1 or energies.shape[1] != len(ENERGIES):
        raise SurrogateError(f"{fit.label}: no fresh round to judge the internal energy on")
    thetas, worst = [], (-1.0, 0, 0)
    for column in range(len(ENERGIES)):
        before = Energy(fit.box, points[:seen], energies[:seen, column])
        predicted = before.predict(points[seen:])
        shares = energy_shares(predicted, energies[seen:, column])
        row = first_of_largest(shares)
        if shares[row] > worst[0]:
            worst = (float(shares[row]), seen + row, column)
        thetas.append(Energy(fit.box, points, energies[:, column], before.theta).search(before.theta))
    share, row, column = worst
    temperature, slew, load = fit.points[row]
    label = (f"{ENERGIES[column]} at {temperature:g} C, {point_label('', slew, load).strip()}, "
             f"{energies[row, column] * 1e15:.4g} fJ")
    return thetas, EnergyCheck(len(fit.points) - seen, share, label)


def train(cells, fitting):
    """Adaptive training of each (setup, cell name) pair, every cell and process in a thread of its own.

    A cell's kernel search and picks run in the fitting processes while other cells simulate, so neither the
    ngspice workers nor the fitting processes wait for a whole round of every cell. Each cell's picks depend
    on its own points alone, whatever the order in which cells finish. Returns the trained fits, and the
    process, name and error of each cell whose runs failed, which trains no further.
    """
    setups = {(setup.corner.process, name): replace(setup, label=f"timing surrogate {setup.corner.process} {name}")
              for setup, name in cells}
    if not setups:
        return [], []
    thresholds = next(iter(setups.values())).thresholds

    def simulate_round(setup, fit, points):
        results = simulate_at(setup, fit.name, stage(fit.name).input, points, fit.drive, label="surrogate")
        return [[result[quantity] for quantity in COLUMNS] for result in results]

    def one(key):
        setup = setups[key]
        try:
            fit = start_fit(setup, key[1])
            points = fit.box.start()
            fit.points, fit.values = list(points), simulate_round(setup, fit, points)
            while True:
                # the model itself stays here, since only its kernels cross between processes
                model, fit.model = fit.model, None
                thetas, chosen, fit.stopped = fitting.run(search_and_pick, [(fit, thresholds)], None,
                                                          [fit.label])[0]
                fit.model = model
                fit.fit(thetas, thresholds)
                if chosen is None:
                    fit.model = None
                    energy_thetas, fit.energy_check = fitting.run(search_energy, [(fit,)], None,
                                                                  [f"{fit.label} energy"])[0]
                    fit.fit(thetas, thresholds, energy_thetas)
                    fit.digest = training_digest(setup, fit.name, fit.points, fit.drive)
                    return fit
                points, shares = chosen
                fit.add(points, simulate_round(setup, fit, points), shares)
        except (SimulationError, CharacterizationError, SurrogateError) as error:
            return error

    fits, failed = [], []
    for key, outcome in zip(setups, side_by_side(one, setups)):
        if isinstance(outcome, Exception):
            failed.append((*key, str(outcome)))
        else:
            fits.append(outcome)
    return fits, failed


def stale(setup, fit):
    """Whether any training deck, a file that the decks read, ngspice or the arc code changed since the fit."""
    return training_digest(setup, fit.name, fit.points, fit.drive) != fit.digest


# surrogate files

# the form of the models that a file's kernels belong to; a file of another form is trained afresh
FORMAT = "umfit timing surrogate 3"
ROW_COLUMNS = ("temperature", "slew", "load") + COLUMNS

# 7 significant digits lie 0.5 ppm from the run at most, far inside the 200 ppm of the replay
VALUE_DIGITS = 7


def surrogate_path(folder, process, voltage, name):
    return Path(folder) / f"{process}_{supply_name(voltage)}_{name}.json"


def generator_command(folder, processes, voltage, names):
    """The command that trains the surrogate files of these processes and cells afresh."""
    processes = ",".join([processes] if isinstance(processes, str) else processes)
    names = ",".join([names] if isinstance(names, str) else names)
    command = f"umfit fit --timing --refit --corner {processes} --vdd {voltage:g} --cells {names}"
    return command if Path(folder) == Path(COMMITTED) else f"{command} --timing-surrogate {folder}"


def stored_value(value):
    return float(f"{value:.{VALUE_DIGITS}g}")


def save_fit(folder, fit):
    """Writes one surrogate: its box, kernels, rounds and digest, then a row a training point."""
    path = surrogate_path(folder, fit.process, fit.voltage, fit.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    summary = {
        "format": FORMAT,
        "generator": generator_command(folder, fit.process, fit.voltage, fit.name),
        "note": "generated by umfit; umfit run and umfit check replay 8 of its training points in ngspice",
        "cell": fit.name,
        "process": fit.process,
        "voltage": fit.voltage,
        "digest": fit.digest,
        "top_load": fit.box.top_load,
        "drive": fit.drive,
        "end_capacitance": [list(item) for item in fit.end_capacitance],
        "stopped": fit.stopped,
        "rounds": [vars(item) for item in fit.rounds],
        "energy_check": vars(fit.energy_check) if fit.energy_check else None,
        "thetas": fit.thetas,
        "energy_thetas": fit.energy_thetas,
        "columns": list(ROW_COLUMNS),
        "points": len(fit.points),
    }
    rows = []
    for point, values in zip(fit.points, fit.values, strict=True):
        numbers = [repr(float(item)) for item in point] + [repr(stored_value(item)) for item in values]
        rows.append("[" + ", ".join(numbers) + "]")

    # a list an item a line, so that a regenerated file differs from the last by the lines that changed
    fields = []
    for key, value in summary.items():
        if isinstance(value, list) and key != "columns":
            items = ",\n  ".join(json.dumps(item) for item in value)
            fields.append(f' "{key}": [\n  {items}\n ]' if value else f' "{key}": []')
        else:
            fields.append(f' "{key}": {json.dumps(value)}')
    fields.append(' "rows": [\n  ' + ",\n  ".join(rows) + "\n ]")
    text = "{\n" + ",\n".join(fields) + "\n}\n"
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path


def finite_row(row, width):
    return (isinstance(row, list) and len(row) == width
            and all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                    for item in row))


def load_fit(folder, process, voltage, name, thresholds):
    """A stored surrogate, its kernels restored without a search."""
    path = surrogate_path(folder, process, voltage, name)
    if not path.is_file():
        raise SurrogateError(f"{path} is missing; run {generator_command(folder, process, voltage, name)}")
    try:
        summary = json.loads(path.read_text())
        if summary.get("format") != FORMAT:
            raise SurrogateError(f"{path} is of the form {summary.get('format')!r}, not {FORMAT!r}")
        if (summary["cell"], summary["process"], summary["voltage"]) != (name, process, voltage):
            raise SurrogateError(f"{path} holds {summary['cell']} at {summary['process']} {summary['voltage']} V")
        if summary["columns"] != list(ROW_COLUMNS):
            raise SurrogateError(f"{path} holds the columns {summary['columns']}")
        rows = summary["rows"]
        if not isinstance(rows, list) or len(rows) != summary["points"]:
            raise SurrogateError(f"{path}: {len(rows)} rows for {summary['points']} points")
        for index, row in enumerate(rows):
            if not finite_row(row, len(ROW_COLUMNS)):
                raise SurrogateError(f"{path}: row {index} is not {len(ROW_COLUMNS)} finite numbers")
        digest = summary["digest"]
        if not (isinstance(digest, str) and len(digest) == 64 and all(item in "0123456789abcdef" for item in digest)):
            raise SurrogateError(f"{path}: digest {digest!r} is not a SHA-256")
        points = [tuple(float(item) for item in row[:3]) for row in rows]
        values = [[float(item) for item in row[3:]] for row in rows]
        fit = CellFit(name, process, voltage, Box(float(summary["top_load"])), float(summary["drive"]),
                      tuple(tuple(item) for item in summary["end_capacitance"]), points, values, digest,
                      rounds=[Round(**item) for item in summary["rounds"]], stopped=summary["stopped"],
                      energy_check=EnergyCheck(**summary["energy_check"]))
        if summary["energy_thetas"] is None:
            raise SurrogateError(f"{path} holds no internal energy kernels")
        bounds = kernel().bounds
        for theta in summary["thetas"] + summary["energy_thetas"]:
            if len(theta) != len(bounds) or np.any(np.asarray(theta) < bounds[:, 0] - 1e-9) \
                    or np.any(np.asarray(theta) > bounds[:, 1] + 1e-9):
                raise SurrogateError(f"{path} holds hyperparameters outside the kernel's bounds")
        fit.fit(summary["thetas"], thresholds, summary["energy_thetas"])
    except SurrogateError:
        raise
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SurrogateError(f"{path}: unreadable ({type(error).__name__}: {error})") from error
    return fit


# liberty tables from the surrogate

def worst_predicted_transition(fit, temperature, slew, loads):
    values = fit.model.predict([(temperature, slew, load) for load in np.atleast_1d(loads)])
    return np.maximum(values[:, QUANTITIES.index("rise_transition")], values[:, QUANTITIES.index("fall_transition")])


def surrogate_max_capacitance(fit, temperature, limit):
    """Load at which the slower predicted output edge reaches limit under an input of that slew."""
    if not SLEW_RANGE[0] <= limit <= SLEW_RANGE[1] * (1 + 1e-9):
        raise SurrogateError(f"default_max_transition {limit:.4g} s lies outside the slews the surrogate knows")

    def excess(log_load):
        return float(worst_predicted_transition(fit, temperature, limit, [math.exp(log_load)])[0]) - limit

    low, high = math.log(MIN_LOAD), math.log(fit.box.top_load)
    if not excess(low) < 0 < excess(high):
        raise SurrogateError(f"{fit.label}: predicted transition at {temperature:g} C never reaches {limit:.4g} s "
                             f"between {MIN_LOAD:.4g} F and {fit.box.top_load:.4g} F")
    return round_index(math.exp(brentq(excess, low, high, xtol=1e-9)))


def capacitance_error(fit, temperature, limit, capacitance, simulated):
    """Share by which max_capacitance misses, from a direct transition at it and the surrogate's slope."""
    step = 0.01 * capacitance
    low, high = worst_predicted_transition(fit, temperature, limit, [capacitance - step, capacitance + step])
    slope = (high - low) / (2 * step)
    if not slope > 0:
        raise SurrogateError(f"{fit.label}: predicted transition does not rise with load at {capacitance:.4g} F")
    return float((limit - simulated) / slope / capacitance)


def surrogate_grid(fit, temperature, max_capacitance, energies=True, max_points=SURROGATE_INDEX_LIMIT):
    """The index of the written tables at a temperature, refined on the surrogate alone, with the predicted
    delays, transitions and, where asked, internal energies at every point that the refinement evaluated."""
    def predicted(points):
        conditions = [(temperature, slew, load) for slew, load in points]
        values = fit.model.predict(conditions)
        if energies:
            values = np.column_stack([values, fit.model.predict_energy(conditions)])
        return [dict(zip(COLUMNS, row)) for row in values]

    slews = geometric_index(*SLEW_RANGE, INDEX_POINTS)
    loads = geometric_index(MIN_LOAD, max_capacitance, INDEX_POINTS)
    loads[-1] = max_capacitance
    return refine_grid(slews, loads, predicted, max_points=max_points)


def characterize_from(setup, fit, max_points=SURROGATE_INDEX_LIMIT):
    """Tables at the setup's corner from the surrogate; max_capacitance and pin capacitance from direct runs."""
    name, temperature = fit.name, setup.corner.temperature
    limit = setup.header.default_max_transition_s
    max_capacitance = surrogate_max_capacitance(fit, temperature, limit)
    checked, = simulate(setup, name, stage(name).input, [(limit, max_capacitance)], fit.drive, label="maxcap check")
    at_limit = worst_transition(checked)
    error = capacitance_error(fit, temperature, limit, max_capacitance, at_limit)
    if abs(error) > MAX_CAPACITANCE_SHARE:
        raise CharacterizationError(
            f"{name}: max_capacitance {max_capacitance * 1e15:.2f} fF from the surrogate misses the direct run by "
            f"{100 * error:+.2f}% (transition {at_limit:.4g} s against {limit:.4g} s), past "
            f"{100 * MAX_CAPACITANCE_SHARE:g}%")
    def transitions(slew, load):
        values = fit.model.predict([(temperature, slew, load)])[0]
        return values[QUANTITIES.index("rise_transition")], values[QUANTITIES.index("fall_transition")]

    capacitance = pin_capacitance(setup, name, fit.drive, transitions)
    left_out = energy_left_out(fit)
    grid = surrogate_grid(fit, temperature, max_capacitance, left_out is None, max_points)
    return CellTiming(name, stage(name), max_capacitance, at_limit, capacitance, grid, error, energy_left_out=left_out,
                      drive=fit.drive)


def last_round_passed(fit):
    """Whether a surrogate's internal energy met its bound on the last training round."""
    check = fit.energy_check
    if check is None or not math.isfinite(check.measured):
        raise SurrogateError(f"{fit.label}: its internal energy was never judged")
    return check.measured <= 1.0


def energy_miss(fit):
    """The judgement of a surrogate's internal energy where it misses its bound, else None; a library writes
    no internal_power for the arc of such a surrogate. The tables off the training points are judged only
    where the last round passed."""
    if not last_round_passed(fit):
        return fit.energy_check
    tables = fit.energy_tables
    if tables is None or not math.isfinite(tables.measured):
        raise SurrogateError(f"{fit.label}: its internal energy tables were never judged against direct runs off "
                             f"the training points")
    return tables if tables.measured > 1.0 else None


def energy_left_out(fit):
    """Why the arc of this surrogate carries no internal_power, or None where it does."""
    miss = energy_miss(fit)
    if miss is None:
        return None
    if isinstance(miss, EnergyTables):
        return (f"its internal_power tables miss direct runs off the training points by {miss.measured:.2f} times "
                f"the 5% or 0.05 fJ bound ({miss.worst})")
    return (f"its internal energy misses the last training round, predicted from the points before it, by "
            f"{miss.measured:.2f} times the 5% or 0.05 fJ bound ({miss.worst})")


# internal energy of the written tables against direct runs off the training points

# every temperature at which CI writes a library, and four between training temperatures: in the first
# interval, two middle ones (88 C that of the README's example) and the last
ENERGY_TEMPERATURES = (-40.0, -33.0, 25.0, 27.0, 47.0, 88.0, 117.0, 125.0)


@dataclass(frozen=True)
class EnergyTables:
    """Internal energy of the written tables, interpolated as a reader does, against direct runs off the
    training points."""
    points: int
    measured: float
    worst: str


def geometric_middles(index):
    return [interval_middle(index, interval) for interval in range(len(index) - 1)]


def last_interval_points(slews, loads):
    """The geometric middle of the last slew interval at every load of the index and every load middle, and the
    middle of the last load interval at every slew of the index and every slew middle."""
    slews, loads = sorted(slews), sorted(loads)
    last_slew, last_load = geometric_middles(slews)[-1], geometric_middles(loads)[-1]
    points = [(last_slew, load) for load in sorted(loads + geometric_middles(loads))]
    return points + [(slew, last_load) for slew in sorted(slews + geometric_middles(slews)) if slew != last_slew]


def energy_table_points(fit, temperature, limit):
    """The judged points of one temperature's tables, and the tables' internal energies there, a column each of
    ENERGIES."""
    grid = surrogate_grid(fit, temperature, surrogate_max_capacitance(fit, temperature, limit))
    tables = [grid.table(energy) for energy in ENERGIES]
    points = last_interval_points(grid.slews, grid.loads)
    values = [[bilinear(grid.slews, grid.loads, table, slew, load) for table in tables] for slew, load in points]
    return [(temperature, slew, load) for slew, load in points], values


def judge_energy_tables(points, table, simulated):
    """The worst error of the tables' internal energies against direct runs, as a share of 5% or 0.05 fJ of the
    direct one; the first of equal shares wins."""
    table, simulated = np.asarray(table, dtype=float), np.asarray(simulated, dtype=float)
    if table.shape != (len(points), len(ENERGIES)) or simulated.shape != table.shape:
        raise SurrogateError(f"{table.shape} table energies and {simulated.shape} simulated ones for "
                             f"{len(points)} points")
    row, column, worst = worst_share(energy_shares(table, simulated))
    temperature, slew, load = points[row]
    return EnergyTables(len(points), worst,
                        f"{ENERGIES[column]} at {temperature:g} C, {point_label('', slew, load).strip()}, table "
                        f"{table[row, column] * 1e15:.4g} fJ against {simulated[row, column] * 1e15:.4g} fJ")


def energy_tables(setup, fit, temperatures=ENERGY_TEMPERATURES):
    """A surrogate's energy tables at each temperature simulated directly at their judged points and judged."""
    if (setup.corner.process, setup.corner.voltage) != (fit.process, fit.voltage):
        raise SurrogateError(f"{fit.label} judged at {setup.corner.name}")
    limit = setup.header.default_max_transition_s
    points, table = [], []
    for temperature in temperatures:
        judged, values = energy_table_points(fit, check_temperature(temperature), limit)
        points += judged
        table += values
    results = simulate_at(setup, fit.name, stage(fit.name).input, points, fit.drive, label="energy")
    return judge_energy_tables(points, table, [[result[energy] for energy in ENERGIES] for result in results])


def surrogate_miss(fit):
    """The last fresh round's worst error, where training stopped at the budget still past the bound."""
    if fit.stopped == "budget" and fit.rounds and fit.rounds[-1].measured > 1.0:
        return fit.rounds[-1]
    return None


# replay of stored training points

REPLAY_POINTS = 8
REPLAY_PPM = 200.0


def replay_indexes(count, wanted=REPLAY_POINTS):
    """Training points spread evenly over the order in which they were trained, the first and last included;
    the same for a file every time."""
    if count < wanted:
        raise SurrogateError(f"{count} training points, fewer than the {wanted} of a replay")
    return [index * (count - 1) // (wanted - 1) for index in range(wanted)]


def replay_scales(points, values, rises_with_input, thresholds):
    """What each stored value is compared in: delays as the time from the start of the input ramp, transitions
    as themselves, energies as their size or 0.05 fJ, whichever is larger."""
    points, values = np.atleast_2d(np.asarray(points, dtype=float)), np.atleast_2d(np.asarray(values, dtype=float))
    scales = np.abs(values).copy()
    timings = slice(0, len(QUANTITIES))
    scales[:, timings] = np.abs(values[:, timings] + ramp_offsets(points[:, 1], rises_with_input, thresholds))
    energies = slice(len(QUANTITIES), len(COLUMNS))
    scales[:, energies] = np.maximum(scales[:, energies], ENERGY_FLOOR)
    return scales


def replay_deviation(points, stored, simulated, rises_with_input, thresholds):
    """Signed deviation of each simulated value from its stored one in ppm, a row a point and a column each of
    COLUMNS."""
    stored = np.atleast_2d(np.asarray(stored, dtype=float))
    simulated = np.atleast_2d(np.asarray(simulated, dtype=float))
    if stored.shape != simulated.shape or stored.shape[1] != len(COLUMNS):
        raise SurrogateError(f"{simulated.shape} replayed values against {stored.shape} stored ones")
    if not np.all(np.isfinite(simulated)):
        raise SurrogateError("a replayed value is not finite")
    return 1e6 * (simulated - stored) / replay_scales(points, stored, rises_with_input, thresholds)


@dataclass(frozen=True)
class Replay:
    label: str
    points: int
    worst_ppm: float
    worst: str

    @property
    def passed(self):
        return abs(self.worst_ppm) <= REPLAY_PPM


def judge_replay(fit, indexes, simulated, thresholds):
    """The worst deviation of the replayed points; the first of equal deviations wins."""
    points = [fit.points[index] for index in indexes]
    stored = [fit.values[index] for index in indexes]
    deviation = replay_deviation(points, stored, simulated, fit.rises_with_input, thresholds)
    row, column, _ = worst_share(np.abs(deviation))
    temperature, slew, load = points[row]
    return Replay(fit.label, len(indexes), float(deviation[row, column]),
                  f"{COLUMNS[column]} of training point {indexes[row]} at {temperature:g} C, "
                  f"{point_label('', slew, load).strip()}")


def replay(setup, fit):
    """A fixed 8 training points of a stored surrogate simulated again on the setup's cache and judged."""
    indexes = replay_indexes(len(fit.points))
    points = [fit.points[index] for index in indexes]
    results = simulate_at(replace(setup, label="timing surrogate replay"), fit.name, stage(fit.name).input, points,
                          fit.drive, label="replay")
    simulated = [[result[quantity] for quantity in COLUMNS] for result in results]
    return judge_replay(fit, indexes, simulated, setup.thresholds)


# a fresh training judged off its grid

# a temperature in the first, a middle and the last interval of the grid's, and the same intervals of the
# slew and load indexes, each point at an interval's middle (geometric for slew and load)
FRESH_TEMPERATURES = (-33.0, 47.0, 117.0)
FRESH_INTERVALS = (0, AXIS_POINTS // 2 - 1, AXIS_POINTS - 2)


def interval_middle(index, interval):
    return math.sqrt(index[interval] * index[interval + 1])


def off_grid_points(box):
    slews, loads = box.slews, box.loads
    return [(temperature, interval_middle(slews, slew), interval_middle(loads, load))
            for temperature in FRESH_TEMPERATURES for slew in FRESH_INTERVALS for load in FRESH_INTERVALS]


def check_off_grid(box, points):
    """Refuses a point that shares a temperature, slew or load with the training grid, or lies outside its box."""
    axes = (("temperature", GRID_TEMPERATURES), ("slew", box.slews), ("load", box.loads))
    for point in points:
        for (axis, index), value in zip(axes, point):
            if np.any(np.isclose(value, index, rtol=1e-9, atol=0.0)):
                raise SurrogateError(f"{axis} {value:.4g} of the check point {point} lies on the training grid")
            if not index[0] < value < index[-1]:
                raise SurrogateError(f"{axis} {value:.4g} of the check point {point} lies outside the training box")
    return points


@dataclass(frozen=True)
class OffGrid:
    label: str
    points: int
    worst_share: float
    worst: str

    @property
    def passed(self):
        return self.worst_share <= 1.0


def judge_off_grid(fit, points, simulated):
    """The worst error of the surrogate's delays and transitions against direct runs at points off its grid."""
    check_off_grid(fit.box, points)
    shares = error_shares(fit.model.predict(points), np.asarray(simulated, dtype=float)[:, :len(QUANTITIES)])
    row, column, worst = worst_share(shares)
    temperature, slew, load = points[row]
    return OffGrid(fit.label, len(points), worst,
                   f"{QUANTITIES[column]} at {temperature:g} C, {point_label('', slew, load).strip()}")


def table_difference(fit, other):
    """The largest difference between two surrogates over the first one's grid, as a share of 5% or 2 ps of
    the first one's value, and where it lies."""
    grid = fit.box.grid()
    reference = fit.model.predict(grid)
    row, column, worst = worst_share(error_shares(other.model.predict(grid), reference))
    temperature, slew, load = grid[row]
    return worst, f"{QUANTITIES[column]} at {temperature:g} C, {point_label('', slew, load).strip()}"
