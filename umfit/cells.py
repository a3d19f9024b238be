import itertools
from dataclasses import dataclass

SUPPLY_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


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


def toggle_senses(function, pin, inputs, held=()):
    """Whether the output rises with pin, for each state of the other inputs that agrees with held and
    under which pin toggles the output."""
    held = dict(held)
    unknown = sorted(set(held) - set(inputs))
    if unknown or pin in held:
        raise ValueError(f"held state {held} names {', '.join(unknown) or pin}, not a side input of {pin}")
    free = [name for name in inputs if name != pin and name not in held]
    senses = set()
    for levels in itertools.product((0, 1), repeat=len(free)):
        state = {**held, **dict(zip(free, levels))}
        low, high = evaluate(function, {**state, pin: 0}), evaluate(function, {**state, pin: 1})
        if low != high:
            senses.add(high)
    if not senses:
        raise ValueError(f"{pin} never changes {function}" + (f" with {held}" if held else ""))
    return senses


def held_expression(side):
    """A held side state in Liberty syntax: B for B = 1, !B for B = 0, joined by &."""
    return "&".join(name if level else f"!{name}" for name, level in side)


def arc_when(function, pin, side, inputs):
    """The when of an arc from pin: None where pin is unate in function, else the held side state,
    which must toggle the output and leave one sense."""
    if len(toggle_senses(function, pin, inputs)) == 1:
        return None
    if len(toggle_senses(function, pin, inputs, side)) > 1:
        raise ValueError(f"{pin} is not unate in {function} with {dict(side)} held")
    return held_expression(side)


def input_pins(kit, stage_spec):
    return [port for port in kit.ports(stage_spec.cell) if port not in SUPPLY_PORTS and port != stage_spec.output]


def leakage_states(kit, stage_spec):
    """Every state of the cell's inputs in binary order, each with its when in Liberty syntax."""
    pins = input_pins(kit, stage_spec)
    states = [tuple(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]
    return [(state, held_expression(state)) for state in states]
