import csv
import functools
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty
from .cells import output_rises_with_input, stage
from .measure import SHAPE_SHARES, Thresholds, edge_shape, edge_slew, measure_edge
from .session import Circuit, Request
from .spice import MeasurementError, read_wrdata, render
from .timing import connections
from .waveform import cell_edges, normalized

STAGES = 11
LEADS = 2
LOADS = 2
SETTLE_TOLERANCE = 0.1e-12
SETTLE_ROUNDS = 5
STAGE_SHARE = 0.05
STAGE_FLOOR = 2e-12
CHAIN_SHARE = 0.10
FREQUENCY_SHARE = 0.10
LINK_OHMS = 0.01
RING_PERIODS = 10
RING_STEPS = 200
# 0.5 ps moved no stage of the five cells at ss 125 C by more than 0.002 ps against 0.25 ps, at two thirds of the cost
PATH_STEP = 0.5e-12
STA_TIMEOUT = 600
SDF_DIGITS = 4
SCRIPTS = Path(__file__).parent / "sta"


class ChainError(RuntimeError):
    pass


# the chain in Verilog

def instances(count=STAGES):
    return [*(f"lead{index}" for index in range(1, LEADS + 1)), *(f"s{index}" for index in range(1, count + 1)),
            *(f"load{index}" for index in range(1, LOADS + 1))]


def judged_stages(count=STAGES):
    return instances(count)[LEADS:-LOADS]


def side_level(level):
    return "1'b1" if level else "1'b0"


def chain_verilog(spec, count=STAGES):
    """Lead cells, count judged stages and load cells of one kind, side inputs tied as in the cell table.

    Two cells on either side drive and load every judged stage as in the ring: with one, the first stage was
    driven by a cell fed from the synthetic edge and the last loaded by a cell with an open output.
    """
    names = instances(count)
    nets = ["in", *[f"n{index}" for index in range(len(names) - 1)], "out"]
    lines = ["module chain (in, out);", "  input in;", "  output out;",
             f"  wire {', '.join(nets[1:-1])};"]
    for index, name in enumerate(names):
        pins = [f".{spec.input}({nets[index]})"]
        pins += [f".{pin}({side_level(level)})" for pin, level in spec.side]
        pins.append(f".{spec.output}({nets[index + 1]})")
        lines.append(f"  {spec.cell} {name} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def mos_netlist(kit, cells):
    """The kit's subcircuits of the cells with M device lines, which OpenSTA's path writer can read.

    The kit's X lines end in parameters, and OpenSTA then stops with error 1605.
    """
    text = Path(kit.cell_netlist).read_text()
    blocks = []
    for cell in cells:
        match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise ChainError(f"{cell} is not in {kit.cell_netlist}")
        blocks.append(re.sub(r"^X", "M", match.group(0), flags=re.M))
    return "\n\n".join(blocks) + "\n"


# OpenSTA

def tcl_word(value):
    text = str(value)
    if re.search(r"[\s{}\\$\[\]\"]", text):
        raise ChainError(f"{text!r} cannot be passed to OpenSTA as a plain word")
    return text


def run_sta(folder, name, variables, script):
    """Output of one OpenSTA run of script with the variables set; a warning, an error or no end marker fails."""
    sta = shutil.which("sta")
    if sta is None:
        raise ChainError("OpenSTA (sta) is not on the PATH")
    folder = Path(folder)
    lines = [f"set {key} {tcl_word(value)}" if not isinstance(value, list)
             else f"set {key} [list {' '.join(tcl_word(item) for item in value)}]"
             for key, value in variables.items()]
    lines.append(f"source {tcl_word(SCRIPTS / script)}")
    run_script = folder / f"{name}.tcl"
    run_script.write_text("\n".join(lines) + "\n")
    try:
        completed = subprocess.run([sta, "-no_init", "-no_splash", "-exit", run_script.name], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ChainError(f"OpenSTA gave no end to {run_script} within {STA_TIMEOUT} s") from None
    output = completed.stdout
    (folder / f"{name}.log").write_text(output)
    for line in output.splitlines():
        if re.match(r"\s*(Warning|Error)\b", line):
            raise ChainError(f"OpenSTA, {run_script}: {line.strip()}")
    if completed.returncode != 0 or "umfit-done" not in output.splitlines():
        last = output.strip().splitlines()[-1] if output.strip() else "no output"
        raise ChainError(f"OpenSTA, {run_script}: exit {completed.returncode} ({last})")
    return output


# report_dcalc

@dataclass
class Dcalc:
    delay: float
    slew: float
    input_transition: float
    load: float


EDGE = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
IGNORED = [
    re.compile(r"^$"),
    re.compile(r"^Library: \S+$"),
    re.compile(r"^Arc sense: \w+$"),
    re.compile(r"^Arc type: \w+$"),
    re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$"),
    re.compile(rf"^\|(\s+{NUMBER})+$"),
    re.compile(r"^v\s+-+$"),
    re.compile(rf"^{NUMBER} \|(\s+{NUMBER})+$"),
    re.compile(rf"^Table value = {NUMBER}$"),
    re.compile(rf"^PVT scale factor = {NUMBER}$"),
    re.compile(rf"^Driver waveform slew = {NUMBER}$"),
    re.compile(r"^\.+$"),
]
VALUES = {
    "input_transition": re.compile(rf"^-+ input_net_transition = ({NUMBER})$"),
    "load": re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$"),
    "delay": re.compile(rf"^Delay = ({NUMBER})$"),
    "slew": re.compile(rf"^Slew = ({NUMBER})$"),
}


@dataclass
class Report:
    rounds: int
    rise: float
    fall: float
    stages: dict = field(default_factory=dict)

    def frequency(self, names):
        """The ring frequency that the stages' report_dcalc delays predict."""
        return predicted_frequency({name: {edge: self.stages[name][edge].delay for edge in ("rise", "fall")}
                                    for name in names})


def parse_dcalc(text, spec, names, time_unit, capacitance_unit):
    """Stage delays of the chain script's output: {stage: {"rise" or "fall" input: Dcalc}}, in seconds and farads.

    Every line must be understood, and every stage must carry both edges with their delay, slew, input
    transition and load once.
    """
    report = None
    current = None
    edge = None
    values = {}
    cell_seen = False

    def close_edge():
        if edge is None:
            return
        missing = [name for name in VALUES if name not in values]
        if missing:
            raise ChainError(f"report_dcalc of {current} {edge} input has no {', '.join(missing)}")
        report.stages[current][edge] = Dcalc(values["delay"] * time_unit, values["slew"] * time_unit,
                                             values["input_transition"] * time_unit, values["load"] * capacitance_unit)

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"line {number} of the report ({line!r})"
        settled = re.fullmatch(rf"umfit-settled (\d+) ({NUMBER}) ({NUMBER})", line)
        if settled:
            if report is not None:
                raise ChainError(f"second settling at {where}")
            report = Report(int(settled.group(1)), float(settled.group(2)) * time_unit,
                            float(settled.group(3)) * time_unit)
            continue
        if report is None:
            if line.startswith("umfit-unsettled"):
                raise ChainError(f"the lead's input transitions did not settle within {SETTLE_ROUNDS} rounds "
                                 f"of {SETTLE_TOLERANCE * 1e12:g} ps")
            if line == "":
                continue
            raise ChainError(f"{where} comes before the settled transitions")
        marker = re.fullmatch(r"umfit-stage (\w+)", line)
        if marker or line == "umfit-done":
            close_edge()
            edge = None
            values = {}
            if current is not None and len(report.stages[current]) != 2:
                raise ChainError(f"report_dcalc of {current} holds {len(report.stages[current])} edges, not 2")
            if line == "umfit-done":
                break
            current = marker.group(1)
            if current in report.stages or current not in names:
                raise ChainError(f"unexpected stage {current} at {where}")
            report.stages[current] = {}
            cell_seen = False
            continue
        if current is None:
            raise ChainError(f"{where} lies outside a stage's report")
        if line.startswith("Cell: "):
            if line != f"Cell: {spec.cell}" or cell_seen:
                raise ChainError(f"{where}: expected one Cell: {spec.cell}")
            cell_seen = True
            continue
        found = EDGE.match(line)
        if found:
            close_edge()
            pin, sense, output, output_sense = found.groups()
            if pin != spec.input or output != spec.output or sense == output_sense:
                raise ChainError(f"{where}: not the inverting arc {spec.input} to {spec.output}")
            edge = "rise" if sense == "^" else "fall"
            if edge in report.stages[current]:
                raise ChainError(f"{where}: {current} {edge} input reported twice")
            values = {}
            continue
        matched = False
        for name, pattern in VALUES.items():
            found = pattern.match(line)
            if found:
                if edge is None:
                    raise ChainError(f"{where} precedes the arc's edge line")
                if name in values and name in ("delay", "slew"):
                    raise ChainError(f"{where}: {name} given twice")
                value = float(found.group(1))
                if name == "input_transition" and "slew" in values:
                    pass
                elif name in values and values[name] != value:
                    raise ChainError(f"{where}: {name} differs between the delay and the slew table")
                values[name] = value
                matched = True
                break
        if matched:
            continue
        if any(pattern.match(line) for pattern in IGNORED):
            continue
        raise ChainError(f"{where} is not understood")
    else:
        raise ChainError("report_dcalc output ends without its end marker")

    if report is None:
        raise ChainError("report_dcalc output holds no settled transitions")
    missing = [name for name in names if name not in report.stages]
    if missing:
        raise ChainError(f"report_dcalc has no stage {', '.join(missing)}")
    return report


# path decks

@dataclass
class PathDeck:
    circuit: str
    step: float
    stop: float
    nodes: list
    source: str
    points: list


SOURCE = re.compile(r"^(v\S*)\s+(\S+)\s+0\s+pwl\($", re.I)


def rewrite_deck(text, kit, process, edge=None):
    """An OpenSTA path deck on the kit's netlist and the process's models, its analysis taken out for a request.

    The model include and the subcircuit include give way to the process's .lib line and the kit's netlist,
    and the 1e-4 ohm net links become 0.01 ohm, since with 1e-4 ohm the operating point fails gmin and source
    stepping. edge, where given, holds the times and shares moved of the cell's driver waveform at the lead's input
    transition, and replaces OpenSTA's straight ramp from the same levels. The circuit holds neither the
    temperature nor the source's points, which each request sets, so corners of one process share it.
    """
    lines = text.splitlines()
    if not lines:
        raise ChainError("path deck is empty")
    includes = [index for index, line in enumerate(lines) if line.lower().startswith(".include")]
    if len(includes) != 2:
        raise ChainError(f"path deck holds {len(includes)} .include lines, not the model file and the subcircuits")
    tran = [line for line in lines if line.lower().startswith(".tran")]
    prints = [line for line in lines if line.lower().startswith(".print")]
    if len(tran) != 1 or len(prints) != 1:
        raise ChainError("path deck must hold one .tran line and one .print line")
    analysis = tran[0].split()
    if len(analysis) != 3:
        raise ChainError(f"unexpected analysis line {tran[0]!r}")
    try:
        step, stop = float(analysis[1]), float(analysis[2])
    except ValueError:
        raise ChainError(f"unexpected analysis line {tran[0]!r}") from None
    nodes = re.findall(r"v\(([^)]+)\)", prints[0])
    if not nodes:
        raise ChainError("the .print line names no node")

    # the input source, a piecewise-linear ramp over continuation lines
    starts = [index for index, line in enumerate(lines) if SOURCE.match(line.strip())]
    if len(starts) != 1:
        raise ChainError(f"path deck holds {len(starts)} piecewise-linear sources, not 1")
    source = SOURCE.match(lines[starts[0]].strip()).group(1)
    points = []
    index = starts[0] + 1
    while index < len(lines) and lines[index].strip() != "+)":
        fields = lines[index].strip().lstrip("+").split()
        try:
            if len(fields) != 2:
                raise ValueError
            points.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise ChainError(f"unexpected source line {lines[index]!r}") from None
        index += 1
    if index == len(lines) or len(points) < 2:
        raise ChainError("the input source has no end or fewer than two points")
    if edge is not None:
        low, high = points[0][1], points[-1][1]
        if abs(low - high) < 1e-6 or points[0][0] != 0.0:
            raise ChainError("the input source is no edge from 0 s")
        shaped = [(time, low + share * (high - low)) for time, share in zip(*edge)]
        if shaped[-1][0] >= points[-1][0]:
            raise ChainError("the driver waveform outlasts the path deck's source")
        points = shaped + [(points[-1][0], high)]
    lines[starts[0] + 1:index] = [f"+{number * 1e-12:.6e} 0" for number in range(len(points))]

    out = [lines[0], f'.lib "{kit.models}" {process}', f'.include "{kit.cell_netlist}"', ".options reltol=1e-4"]
    links = 0
    for index, line in enumerate(lines[1:], 1):
        lowered = line.lower()
        if index in includes or lowered.startswith((".tran", ".print")) or lowered.strip() == ".end":
            continue
        if re.match(r"^r\S*\s", lowered):
            parts = line.split()
            if len(parts) != 4 or not re.fullmatch(r"1(\.0*)?e-0*4", parts[3].lower()):
                raise ChainError(f"unexpected resistor in the path deck, not a 1e-4 ohm net link: {line!r}")
            parts[3] = f"{LINK_OHMS:g}"
            line = " ".join(parts)
            links += 1
        out.append(line)
    if not links:
        raise ChainError("path deck holds no net link")
    return PathDeck("\n".join(out) + "\n", step, stop, nodes, source, points)


def shared_circuit(decks):
    """The one circuit of the rising and falling path decks, which may differ only in title."""
    first, *others = decks.values()
    for deck in others:
        if deck.circuit.splitlines()[1:] != first.circuit.splitlines()[1:] or deck.nodes != first.nodes:
            raise ChainError("the rising and falling path decks differ in more than their source")
    return first.circuit


def path_step(stop, target=PATH_STEP):
    """A step near target that leaves half a step at the end.

    Where the stop time is a whole number of steps, ngspice's last step can come out at 1e-25 s and the run
    stops with 'timestep too small'.
    """
    return stop / (math.ceil(stop / target) + 0.5)


def chain_request(name, deck, temperature, measure):
    text = render("chain.control", temperature, step=path_step(deck.stop), stop=deck.stop,
                  nodes=[f"v({node})" for node in deck.nodes], source=deck.source.lower(), points=deck.points)
    return Request(name, text, ("chain.txt",), measure)


def input_rises(stage_index, chain_rising):
    """Whether the judged stage s{stage_index} sees a rising input when the chain's input rises or falls."""
    inversions = LEADS + stage_index - 1
    return chain_rising if inversions % 2 == 0 else not chain_rising


def measure_stages(folder, log, nodes, names, spec, vdd, thresholds, chain_rising):
    """Delay of each judged stage from its input's to its output's crossing at the delay threshold, with its
    output slew, its input's slew and the shape of its input edge."""
    waveform = read_wrdata(Path(folder) / "chain.txt", [f"v({node})" for node in nodes])
    time_points = waveform["time"]
    delays = {}
    for index, name in enumerate(names, 1):
        rising = input_rises(index, chain_rising)
        vin = waveform[f"v({name}/{spec.input})"]
        vout = waveform[f"v({name}/{spec.output})"]
        delay, slew = measure_edge(time_points, vin, vout, vdd, thresholds, rising, not rising)
        delays[name] = {"edge": "rise" if rising else "fall", "delay": delay, "slew": slew,
                        "input_slew": edge_slew(time_points, vin, vdd, thresholds, rising),
                        "input_shape": edge_shape(time_points, vin, vdd, rising)}
    return delays


# closed ring

def ring_circuit(kit, process, spec, vdd, count=STAGES):
    if count < 3 or count % 2 == 0:
        raise ChainError(f"a ring of {spec.cell} needs an odd count of at least 3 stages, not {count}")
    lines = []
    for index in range(count):
        nodes = connections(kit, spec.cell, spec.input, spec.output, spec.side)
        nodes = [f"n{(index - 1) % count}" if node == "in" else f"n{index}" if node == "out" else node
                 for node in nodes]
        lines.append(f"x{index} {' '.join(nodes)} {spec.cell}")
    # n0 starts where its own stage would not drive it, which starts the ring
    levels = [(f"n{index}", vdd if index % 2 else 0.0) for index in range(count)]
    text = render("ring.sp", cell=spec.cell, count=count, process=process, models=kit.models,
                  netlist=kit.cell_netlist, vdd=vdd, side=[(name.lower(), vdd if level else 0.0)
                                                         for name, level in spec.side],
                  instances=lines, levels=levels)
    return Circuit(f"rings/{process}/{spec.cell.split('__')[-1]}_{count}", text, tuple(kit.model_files(process)))


def ring_request(name, temperature, period, measure):
    stop = RING_PERIODS * period
    text = render("ring.control", temperature, stop=stop, max_step=period / RING_STEPS)
    return Request(name, text, ("ring.txt",), measure)


def ring_period(time_points, voltage, vdd, periods=3):
    """Mean of the last periods between rising crossings of half the supply, with at least one crossing before
    them, which the start may shape."""
    level = vdd / 2
    above = voltage >= level
    indexes = np.nonzero(~above[:-1] & above[1:])[0]
    times = [time_points[i] + (level - voltage[i]) * (time_points[i + 1] - time_points[i])
             / (voltage[i + 1] - voltage[i]) for i in indexes]
    if len(times) < periods + 2:
        raise MeasurementError(f"the ring does not oscillate: {len(times)} rising crossings of {level:.3g} V, "
                               f"at least {periods + 2} needed")
    last = time_points >= times[-periods - 1]
    swing = voltage[last]
    if swing.max() < 0.9 * vdd or swing.min() > 0.1 * vdd:
        raise MeasurementError(f"the ring does not oscillate rail to rail: {swing.min():.3g} V to "
                               f"{swing.max():.3g} V over its last periods")
    return float(np.mean(np.diff(times[-periods - 1:])))


def measure_ring(folder, log, vdd, periods=3):
    waveform = read_wrdata(Path(folder) / "ring.txt", ["v(n0)"])
    return {"period": ring_period(waveform["time"], waveform["v(n0)"], vdd, periods)}


# edges of a closed ring, which a stage of its kind drives into the next

SHAPE_PERIODS = 6
# a 1000th of the period moved no edge of three rings at sf -40 C by more than 0.003 of its 20% to 80% time
# against a 2000th, at half the cost
SHAPE_STEPS = 1000
GUESS_PERIOD = 3e-9


def ring_edges(time_points, voltage, vdd):
    """The last whole rising and falling edges of a ring node, each from its rail to the other, at SHAPE_SHARES."""
    level = vdd / 2
    above = voltage >= level
    ups = np.nonzero(~above[:-1] & above[1:])[0]
    downs = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = {}
    for name, crossings, others, rising in (("rise", ups, downs, True), ("fall", downs, ups, False)):
        # the window runs from the opposite crossing before the edge to the one after it
        for index in reversed(crossings):
            before, after = others[others < index], others[others > index]
            if before.size and after.size:
                window = slice(before[-1], after[0] + 2)
                edges[name] = edge_shape(time_points[window], voltage[window], vdd, rising)
                break
        else:
            raise MeasurementError(f"the ring node has no whole {name} edge")
    return edges


def measure_ring_edges(folder, log, vdd):
    waveform = read_wrdata(Path(folder) / "ring.txt", ["v(n0)"])
    time_points, voltage = waveform["time"], waveform["v(n0)"]
    period = ring_period(time_points, voltage, vdd)
    return {"period": period, **{edge: normalized(times) for edge, times in ring_edges(time_points, voltage,
                                                                                        vdd).items()}}


def shape_request(name, temperature, period, measure):
    """A request for the ring's edges, timed from its period finely enough to resolve the tail of an edge."""
    text = render("ring.control", temperature, stop=SHAPE_PERIODS * period, max_step=period / SHAPE_STEPS)
    return Request(name, text, ("ring.txt",), measure)


# judgement

def stage_bound(delay):
    return max(STAGE_SHARE * abs(delay), STAGE_FLOOR)


def stage_share(predicted, simulated):
    """The stage error as a share of its 5% or 2 ps bound, taken on the simulated delay."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise ChainError(f"non-finite stage delay {predicted!r} against {simulated!r}")
    return abs(predicted - simulated) / stage_bound(simulated)


def chain_share(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise ChainError(f"chain delay {predicted!r} against {simulated!r} cannot be judged")
    return abs(predicted - simulated) / (CHAIN_SHARE * simulated)


def predicted_frequency(stages):
    """f = 1 / (2 D), D the sum over the stages of the mean of their rising-input and falling-input delays."""
    if not stages:
        raise ChainError("no stage to predict a frequency from")
    total = 0.0
    for name, edges in stages.items():
        if set(edges) != {"rise", "fall"}:
            raise ChainError(f"stage {name} needs both a rising-input and a falling-input delay")
        total += (edges["rise"] + edges["fall"]) / 2
    if not (math.isfinite(total) and total > 0):
        raise ChainError(f"summed stage delay {total!r} is not positive")
    return 1.0 / (2.0 * total)


def error_pct(predicted, simulated):
    """Signed error of a prediction in percent of the simulated figure."""
    return 100 * (predicted / simulated - 1)


def frequency_share(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise ChainError(f"frequency {predicted!r} against {simulated!r} cannot be judged")
    return abs(predicted - simulated) / (FREQUENCY_SHARE * simulated)


def worst(items):
    """The item of the largest share; the first of equal ones."""
    chosen = None
    for item in items:
        if chosen is None or item["share"] > chosen["share"]:
            chosen = item
    if chosen is None:
        raise ChainError("nothing to judge")
    return chosen


# sdf

IOPATH = re.compile(rf"\(IOPATH (\w+) (\w+) \(({NUMBER})::({NUMBER})\) \(({NUMBER})::({NUMBER})\)\)")


def sdf_iopaths(text):
    """{instance: (output rise, output fall)} of each IOPATH in the SDF's own time unit."""
    found = {}
    for block in re.split(r"\(CELL\b", text)[1:]:
        instance = re.search(r"\(INSTANCE\s*([^)\s]*)\)", block)
        if instance is None:
            raise ChainError("SDF cell without an INSTANCE")
        paths = IOPATH.findall(block)
        if not instance.group(1):
            continue
        if len(paths) != 1:
            raise ChainError(f"SDF instance {instance.group(1)} holds {len(paths)} IOPATH entries, not 1")
        _, _, rise_min, rise_max, fall_min, fall_max = paths[0]
        if rise_min != rise_max or fall_min != fall_max:
            raise ChainError(f"SDF instance {instance.group(1)} has unequal min and max delays")
        found[instance.group(1)] = (rise_min, fall_min)
    return found


def sdf_mismatches(iopaths, report, names, time_unit, digits=SDF_DIGITS):
    """Stages whose IOPATH differs from report_dcalc's delay rounded to the SDF's digits.

    SDF gives the output's rise first, which a falling input makes in an inverting stage.
    """
    mismatches = []
    for name in names:
        if name not in iopaths:
            mismatches.append(f"{name} has no IOPATH")
            continue
        for written, edge in zip(iopaths[name], ("fall", "rise")):
            expected = f"{report.stages[name][edge].delay / time_unit:.{digits}f}"
            if written != expected:
                mismatches.append(f"{name} {edge} input: SDF {written} against report_dcalc {expected}")
    return mismatches


# one corner

@dataclass
class CellChain:
    name: str
    report: Report = None
    simulated: dict = None
    ring_period: float = None
    stages: list = field(default_factory=list)
    chains: list = field(default_factory=list)
    frequency: dict = None
    sdf: list = None
    misses: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    sta_runs: int = 0
    decomposition: list = field(default_factory=list)

    @property
    def missed_stages(self):
        return [(row["stage"], row["input"]) for row in self.stages if row["share"] > 1.0]

    @property
    def worst_stage(self):
        return worst(self.stages) if self.stages else None


def chain_folder(out, corner, name):
    return Path(out) / corner.name / name


def prepare(kit, library, corner, name, folder, units, thresholds):
    """Writes the chain and runs OpenSTA on it; the parsed report and the two rewritten path decks."""
    spec = stage(name)
    edges = cell_edges(name)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("path_*"):
        old.unlink()
    (folder / "chain.v").write_text(chain_verilog(spec))
    (folder / "cells.sp").write_text(mos_netlist(kit, [spec.cell]))
    (folder / "models.sp").write_text("* stands in for the corner's .lib line, which the rewritten deck holds\n")
    judged = judged_stages()
    output = run_sta(folder, "chain", {
        "library": Path(library).resolve(), "verilog": "chain.v", "subckts": "cells.sp", "folder": ".",
        "lead": instances()[0], "stages": judged, "input": spec.input, "output": spec.output,
        "rounds": SETTLE_ROUNDS, "tolerance": SETTLE_TOLERANCE / units.time}, "chain.tcl")
    (folder / "dcalc.txt").write_text(output)
    report = parse_dcalc(output, spec, judged, units.time, units.capacitance)
    decks = {}
    for edge in ("rise", "fall"):
        written = folder / f"path_{edge}.sp_1.sp"
        if not written.is_file():
            raise ChainError(f"OpenSTA wrote no {written.name}")
        rising = edge == "rise"
        times, _ = thresholds.edge(report.rise if rising else report.fall, rising, edges.edge(rising))
        deck = rewrite_deck(written.read_text(), kit, corner.process,
                            (times, [share for _, share in edges.edge(rising)]))
        (folder / f"path_{edge}.sp").write_text(deck.circuit + ".end\n")
        decks[edge] = deck
    return report, decks


def read_back_sdf(library, folder):
    run_sta(folder, "sdf", {"library": Path(library).resolve(), "verilog": "chain.v", "sdf": "chain.sdf"}, "sdf.tcl")


def judge(result, names):
    """Stage, chain and frequency rows of one cell, and the misses of their bounds among them."""
    for edge in ("rise", "fall"):
        predicted_total = simulated_total = 0.0
        for index, name in enumerate(names, 1):
            seen = "rise" if input_rises(index, edge == "rise") else "fall"
            predicted = result.report.stages[name][seen].delay
            simulated = result.simulated[edge][name]
            if simulated["edge"] != seen:
                raise ChainError(f"{result.name} {name}: the deck's edge {simulated['edge']} is not {seen}")
            share = stage_share(predicted, simulated["delay"])
            result.stages.append({"stage": name, "input": seen, "report_dcalc": predicted,
                                  "ngspice": simulated["delay"], "share": share})
            predicted_total += predicted
            simulated_total += simulated["delay"]
        result.chains.append({"input": edge, "report_dcalc": predicted_total, "ngspice": simulated_total,
                              "share": chain_share(predicted_total, simulated_total),
                              "error_pct": error_pct(predicted_total, simulated_total)})
    result.stages.sort(key=lambda row: (names.index(row["stage"]), row["input"]))

    predicted = result.report.frequency(names)
    ring = 1.0 / result.ring_period
    result.frequency = {"predicted": predicted, "ring": ring, "share": frequency_share(predicted, ring),
                        "error_pct": error_pct(predicted, ring)}

    for row in result.stages:
        if row["share"] > 1.0:
            result.misses.append(f"{result.name} stage {row['stage']} ({row['input']} input): report_dcalc "
                                   f"{row['report_dcalc'] * 1e12:.2f} ps against ngspice {row['ngspice'] * 1e12:.2f} "
                                   f"ps, {row['share']:.2f} of the 5% or 2 ps bound")
    for row in result.chains:
        if row["share"] > 1.0:
            result.misses.append(f"{result.name} chain ({row['input']} input): report_dcalc "
                                   f"{row['report_dcalc'] * 1e12:.1f} ps against ngspice "
                                   f"{row['ngspice'] * 1e12:.1f} ps, {row['share']:.2f} of the 10% bound")
    if result.frequency["share"] > 1.0:
        result.misses.append(f"{result.name} frequency: predicted {predicted / 1e9:.4f} GHz against the "
                               f"closed ring's {ring / 1e9:.4f} GHz, {result.frequency['share']:.2f} of the 10% bound")


# the error of a missed stage, part by part

@dataclass
class Decomposition:
    stage: str
    input: str
    report_dcalc: float
    ngspice: float
    table_slew: float
    chain_slew: float
    load: float
    arc_at_table_slew: float
    arc_at_chain_slew: float
    arc_with_chain_edges: float

    PARTS = ("table", "input slew", "input shape", "receiver")

    @property
    def parts(self):
        """report_dcalc less ngspice in four parts: the table against the characterisation's own arc deck at
        OpenSTA's input slew and load, the deck at OpenSTA's slew against the deck at the slew of the stage's
        input in the path deck, that deck against one driven by the recorded input edges of the stage, and the
        rest, that deck against the stage in the path deck, which sees its real receiver instead of a capacitor."""
        values = (self.report_dcalc - self.arc_at_table_slew, self.arc_at_table_slew - self.arc_at_chain_slew,
                  self.arc_at_chain_slew - self.arc_with_chain_edges, self.arc_with_chain_edges - self.ngspice)
        return dict(zip(self.PARTS, values))


# the columns of decomposition.csv, which doc/chains.rst reads
DECOMPOSITION_COLUMNS = ["stage", "input", "report_dcalc_ps", "ngspice_ps", "table_slew_ps", "chain_slew_ps", "load_ff",
                         "arc_at_table_slew_ps", "arc_at_chain_slew_ps", "arc_with_chain_edges_ps",
                         *(f"{part.replace(' ', '_')}_ps" for part in Decomposition.PARTS)]


def decompose(setup, drive, result, rows):
    """The Decomposition of each (stage, input) row of a timed chain, by the characterisation's own arc deck at
    the setup's corner with the cell's drive."""
    from . import timing

    if not rows:
        return []
    spec = stage(result.name)
    output_rises = output_rises_with_input(spec.function, spec.input, spec.side)
    temperature = setup.corner.temperature
    points, recorded, found = [], [], []
    for name, edge in rows:
        runs = {record[name]["edge"]: record[name] for record in result.simulated.values()}
        if set(runs) != {"rise", "fall"}:
            raise ChainError(f"{result.name} {name}: the path decks do not give both input edges")
        dcalc = result.report.stages[name][edge]
        chain_slew = runs[edge]["input_slew"]
        points += [(temperature, dcalc.input_transition, dcalc.load), (temperature, chain_slew, dcalc.load)]
        recorded.append((temperature, chain_slew, dcalc.load, (runs["rise"]["input_shape"], SHAPE_SHARES),
                         (runs["fall"]["input_shape"], SHAPE_SHARES)))
        found.append((name, edge, dcalc, runs[edge], chain_slew))

    circuit, requests = timing.arc_requests(setup, result.name, spec.input, points, drive, label="decomposition")
    jobs = [(circuit, request) for request in requests]
    circuit, requests = timing.recorded_requests(setup, result.name, recorded, drive, label="decomposition")
    jobs += [(circuit, request) for request in requests]
    outcomes = setup.pool.run(jobs, setup.cache, setup.part, description=f"{result.name} decomposition")

    decompositions = []
    for index, (name, edge, dcalc, simulated, chain_slew) in enumerate(found):
        key = "cell_rise" if (edge == "rise") == output_rises else "cell_fall"
        at_table, at_chain = outcomes[2 * index][key], outcomes[2 * index + 1][key]
        with_edges = outcomes[len(points) + index][key]
        decompositions.append(Decomposition(name, edge, dcalc.delay, simulated["delay"], dcalc.input_transition,
                                            chain_slew, dcalc.load, at_table, at_chain, with_edges))
    return decompositions


def write_decomposition(decompositions, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(DECOMPOSITION_COLUMNS)
        for item in decompositions:
            writer.writerow([item.stage, item.input, *(f"{value * 1e12:.3f}" for value in (
                item.report_dcalc, item.ngspice, item.table_slew, item.chain_slew)), f"{item.load * 1e15:.4f}",
                *(f"{value * 1e12:.3f}" for value in (item.arc_at_table_slew, item.arc_at_chain_slew,
                                                      item.arc_with_chain_edges, *item.parts.values()))])


def write_stage_table(result, folder):
    with open(folder / "stages.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["stage", "input", "report_dcalc_ps", "ngspice_ps", "error_ps", "error_pct", "share"])
        for row in result.stages:
            error = row["report_dcalc"] - row["ngspice"]
            writer.writerow([row["stage"], row["input"], f"{row['report_dcalc'] * 1e12:.3f}",
                             f"{row['ngspice'] * 1e12:.3f}", f"{error * 1e12:+.3f}",
                             f"{100 * error / row['ngspice']:+.2f}", f"{row['share']:.3f}"])


def write_frequency_table(results, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "worst_stage", "worst_input", "worst_share", "chain_rise_error_pct",
                         "chain_fall_error_pct", "predicted_ghz", "ring_ghz", "frequency_error_pct", "sdf"])
        for result in results:
            if result.frequency is None:
                writer.writerow([result.name, "", "", "", "", "", "", "", "", "; ".join(result.failures)])
                continue
            chains = {row["input"]: row for row in result.chains}
            worst_row = result.worst_stage
            writer.writerow([
                result.name, worst_row["stage"], worst_row["input"], f"{worst_row['share']:.3f}",
                *[f"{chains[edge]['error_pct']:+.2f}" for edge in ("rise", "fall")],
                f"{result.frequency['predicted'] / 1e9:.4f}", f"{result.frequency['ring'] / 1e9:.4f}",
                f"{result.frequency['error_pct']:+.2f}",
                "clean" if result.sdf == [] else "; ".join(result.sdf or ["not read"])])


def time_chains(pool, cache, kit, corner, names, library, out, part=None):
    """Times the chain of each cell against library at the corner; a CellChain each, in the order of names."""
    library = Path(library)
    if not library.is_file():
        raise ChainError(f"no library {library}; `umfit liberty --corner {corner.process} --temp "
                         f"{corner.temperature:g} --vdd {corner.voltage:g}` writes it")
    header = liberty.read_header(library)
    units = liberty._unit_scales(header)
    thresholds = Thresholds.from_header(header)
    judged = judged_stages()
    part = part or f"chains {corner.name}"

    results = [CellChain(name) for name in names]
    jobs = []
    for result in results:
        folder = chain_folder(out, corner, result.name)
        try:
            result.sta_runs += 1
            result.report, decks = prepare(kit, library, corner, result.name, folder, units, thresholds)
        except ChainError as error:
            result.failures.append(f"{result.name}: {error}")
            continue
        spec = stage(result.name)
        period = 1.0 / result.report.frequency(judged)
        try:
            text = shared_circuit(decks)
        except ChainError as error:
            result.failures.append(f"{result.name}: {error}")
            continue
        circuit = Circuit(f"chains/{corner.process}/{result.name}_path", text, tuple(kit.model_files(corner.process)))
        for edge, deck in decks.items():
            measure = functools.partial(_measure_chain, nodes=deck.nodes, names=judged, name=result.name,
                                        vdd=corner.voltage, thresholds=thresholds, chain_rising=edge == "rise")
            jobs.append((result, edge, circuit, chain_request(f"{result.name} {edge} path", deck,
                                                              corner.temperature, measure)))
        circuit = ring_circuit(kit, corner.process, spec, corner.voltage)
        measure = functools.partial(measure_ring, vdd=corner.voltage)
        jobs.append((result, "ring", circuit, ring_request(f"{result.name} ring", corner.temperature, period,
                                                           measure)))

    outcomes = pool.run([(circuit, request) for _, _, circuit, request in jobs], cache, part,
                        description=f"chains {corner.name}", keep_going=True)
    for (result, what, _, _), outcome in zip(jobs, outcomes):
        if isinstance(outcome, Exception):
            result.failures.append(f"{result.name} {what}: {outcome}")
        elif what == "ring":
            result.ring_period = outcome["period"]
        else:
            result.simulated = result.simulated or {}
            result.simulated[what] = outcome

    for result in results:
        if result.failures or result.report is None:
            continue
        folder = chain_folder(out, corner, result.name)
        judge(result, judged)
        write_stage_table(result, folder)
        try:
            result.sta_runs += 1
            read_back_sdf(library, folder)
            result.sdf = sdf_mismatches(sdf_iopaths((folder / "chain.sdf").read_text()), result.report, judged,
                                        units.time)
        except ChainError as error:
            result.sdf = [str(error)]
        result.failures += [f"{result.name} SDF: {problem}" for problem in result.sdf]
    Path(out, corner.name).mkdir(parents=True, exist_ok=True)
    write_frequency_table(results, Path(out) / corner.name / "frequency.csv")
    return results


def _measure_chain(folder, log, nodes, names, name, vdd, thresholds, chain_rising):
    return measure_stages(folder, log, nodes, names, stage(name), vdd, thresholds, chain_rising)
