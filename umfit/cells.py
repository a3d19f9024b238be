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


def input_pins(kit, stage_spec):
    return [port for port in kit.ports(stage_spec.cell) if port not in SUPPLY_PORTS and port != stage_spec.output]
