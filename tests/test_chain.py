import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from umfit import cache, chain, liberty
from umfit.cache import Cache
from umfit.cells import stage
from umfit.kit import Corner, Kit
from umfit.measure import Thresholds
from umfit.pool import Pool
from umfit.session import Circuit
from umfit.spice import MeasurementError

CASES = Path(__file__).parent / "cases" / "chains"
DCALC = (CASES / "nand2_1_tt_025C_1v80.dcalc").read_text()
DECK = (CASES / "nand2_1_path_rise.sp").read_text()
SDF = (CASES / "nand2_1_chain.sdf").read_text()

SPEC = stage("nand2_1")
NAMES = chain.judged_stages()
NS, PF, PS = 1e-9, 1e-12, 1e-12
VDD = 1.8


@pytest.fixture(scope="module")
def kit():
    return Kit()


def parse(text):
    return chain.parse_dcalc(text, SPEC, NAMES, NS, PF)


def stage_block(text, name):
    return re.search(rf"^umfit-stage {name}\n.*?(?=^umfit-)", text, re.M | re.S).group(0)


# report_dcalc

def test_real_report_holds_every_stage_in_seconds():
    report = parse(DCALC)
    assert list(report.stages) == NAMES
    assert all(set(edges) == {"rise", "fall"} for edges in report.stages.values())
    assert (report.rounds, report.rise, report.fall) == (4, 0.029813 * NS, 0.022093 * NS)

    first = report.stages["s1"]
    assert (first["rise"].delay, first["fall"].delay) == (0.0311 * NS, 0.0393 * NS)
    assert (first["rise"].slew, first["fall"].slew) == (0.0222 * NS, 0.0299 * NS)
    assert (first["rise"].input_transition, first["fall"].input_transition) == (0.0299 * NS, 0.0222 * NS)
    assert first["rise"].load == 0.0017 * PF


def cut_before_end(text):
    return text[:text.index("umfit-done")]


def cut_inside_stage(text):
    return text[:text.index("Delay = ", text.index("umfit-stage s6"))]


def unknown_line(text):
    return text.replace("PVT scale factor = 1.0000\n", "PVT scale factor = 1.0000\nDerate = 1.0000\n", 1)


def warning_line(text):
    warning = "Warning 198: chain.v line 5, module sky130_fd_sc_hd__nand2_1 not found. Creating black box for lead1.\n"
    return text.replace("umfit-stage s3\n", "umfit-stage s3\n" + warning)


def stage_missing(text):
    return text.replace(stage_block(text, "s7"), "")


def second_edge_missing(text):
    block = stage_block(text, "s7")
    return text.replace(block, block[:block.index("A v -> Y ^")])


def last_edge_missing(text):
    block = stage_block(text, "s11")
    return text.replace(block, block[:block.index("A v -> Y ^")])


def unsettled(text):
    return "umfit-unsettled 5 0.0311 0.0229\n"


@pytest.mark.parametrize("damage, message", [
    (cut_before_end, "end marker"), (cut_inside_stage, "end marker"), (unknown_line, "not understood"),
    (warning_line, "not understood"), (stage_missing, "no stage s7"), (second_edge_missing, "s7 holds 1 edges"),
    (last_edge_missing, "s11 holds 1 edges"), (unsettled, "did not settle"),
])
def test_damaged_report_raises(damage, message):
    text = damage(DCALC)
    assert text != DCALC
    with pytest.raises(chain.ChainError, match=message):
        parse(text)


# OpenSTA runs

def probe_script(tmp_path, text):
    path = tmp_path / "scripts" / "probe.tcl"
    path.parent.mkdir()
    path.write_text(text)
    return path


def test_opensta_run_returns_its_output(tmp_path):
    script = probe_script(tmp_path, 'puts "value $value"\nputs "umfit-done"\n')
    assert chain.run_sta(tmp_path, "run", {"value": 3}, script) == "value 3\numfit-done\n"


@pytest.mark.parametrize("line", ["Warning: made up", "Error: made up"])
def test_opensta_warning_or_error_line_fails(tmp_path, line):
    script = probe_script(tmp_path, f'puts "{line}"\nputs "umfit-done"\n')
    with pytest.raises(chain.ChainError, match=line):
        chain.run_sta(tmp_path, "run", {}, script)


def test_opensta_run_without_end_marker_fails(tmp_path):
    script = probe_script(tmp_path, 'puts "stopped"\n')
    with pytest.raises(chain.ChainError, match="stopped"):
        chain.run_sta(tmp_path, "run", {}, script)


def test_opensta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(chain.ChainError, match="OpenSTA"):
        chain.run_sta(tmp_path, "run", {}, "chain.tcl")


# path decks

def falling(text):
    """The falling deck as OpenSTA writes it beside the rising one."""
    return (text.replace("in ^ to out v", "in v to out ^").replace("path_rise", "path_fall")
            .replace(".tran 1e-13 5.93e-10", ".tran 1e-13 5.62e-10")
            .replace("+0.000e+00 0.000e+00\n+4.969e-11 1.800e+00\n+5.929e-10 1.800e+00\n",
                     "+0.000e+00 1.800e+00\n+3.682e-11 0.000e+00\n+5.618e-10 0.000e+00\n"))


def test_path_deck_rewritten_for_the_kit_and_process(kit):
    deck = chain.rewrite_deck(DECK, kit, "tt")
    lines = deck.circuit.splitlines()
    assert lines[0] == "* Path from in ^ to out v"
    assert [line for line in lines if line.startswith((".include", ".lib"))] == [
        f'.lib "{kit.models}" tt', f'.include "{kit.cell_netlist}"']
    assert not any(line.startswith((".tran", ".print", ".temp")) for line in lines)

    links = [line for line in lines if line.startswith("R")]
    assert len(links) == 16 and all(line.split()[3] == "0.01" for line in links)
    assert "1.000e-04" not in deck.circuit

    assert (deck.source, deck.step, deck.stop) == ("v1", 1e-13, 5.93e-10)
    assert deck.points == [(0.0, 0.0), (4.969e-11, 1.8), (5.929e-10, 1.8)]
    assert deck.nodes[0] == "in" and deck.nodes[-1] == "out" and len(deck.nodes) == 32

    # the request sets the source, so the circuit holds only as many corners
    source = deck.circuit[deck.circuit.index("v1 in 0 pwl("):]
    assert source.splitlines()[1:5] == ["+0.000000e+00 0", "+1.000000e-12 0", "+2.000000e-12 0", "+)"]


def test_corners_of_one_process_share_the_path_circuit(kit):
    shares = [0.0, 0.5, 1.0]
    longer = DECK.replace(".tran 1e-13 5.93e-10", ".tran 1e-13 9.1e-10").replace("+5.929e-10 1.800e+00",
                                                                               "+9.1e-10 1.800e+00")
    fast = chain.rewrite_deck(DECK, kit, "ss", ([0.0, 1e-11, 4e-11], shares))
    slow = chain.rewrite_deck(longer, kit, "ss", ([0.0, 2e-11, 8e-11], shares))
    assert fast.circuit == slow.circuit
    assert (fast.points, fast.stop) != (slow.points, slow.stop)
    assert chain.rewrite_deck(DECK, kit, "ff", ([0.0, 1e-11, 4e-11], shares)).circuit != fast.circuit


def without_subckt_include(text):
    return text.replace('.include "path_rise.sp_1.subckt"\n', "")


def second_source(text):
    return text.replace("+)\n", "+)\nv2 s5/B 0 pwl(\n+0.000e+00 0.000e+00\n+1.000e-10 1.800e+00\n+)\n", 1)


def parasitic_resistor(text):
    return text.replace("R1 s5/Y s6/A 1.000e-04", "R1 s5/Y s6/A 2.530e+01")


@pytest.mark.parametrize("damage, message", [
    (without_subckt_include, "1 .include lines"), (second_source, "2 piecewise-linear sources"),
    (parasitic_resistor, "unexpected resistor"),
])
def test_unexpected_path_deck_raises(kit, damage, message):
    text = damage(DECK)
    assert text != DECK
    with pytest.raises(chain.ChainError, match=message):
        chain.rewrite_deck(text, kit, "tt")


def test_resistor_with_a_scale_suffix_raises_chain_error(kit):
    with pytest.raises(chain.ChainError):
        chain.rewrite_deck(DECK.replace("R1 s5/Y s6/A 1.000e-04", "R1 s5/Y s6/A 1k"), kit, "tt")


def test_rising_and_falling_decks_share_one_circuit(kit):
    decks = {"rise": chain.rewrite_deck(DECK, kit, "tt"), "fall": chain.rewrite_deck(falling(DECK), kit, "tt")}
    assert decks["fall"].points == [(0.0, 1.8), (3.682e-11, 0.0), (5.618e-10, 0.0)]
    assert chain.shared_circuit(decks) == decks["rise"].circuit


def test_decks_differing_in_a_device_line_raise(kit):
    changed = falling(DECK).replace("v1 s5/B 0 1.800", "v1 s5/B 0 0.000")
    decks = {"rise": chain.rewrite_deck(DECK, kit, "tt"), "fall": chain.rewrite_deck(changed, kit, "tt")}
    with pytest.raises(chain.ChainError, match="differ"):
        chain.shared_circuit(decks)


# bounds

@pytest.mark.parametrize("predicted, simulated, past", [
    (105.01, 100, True), (104.99, 100, False), (94.99, 100, True), (95.01, 100, False),
])
def test_stage_delay_against_the_five_percent_bound(predicted, simulated, past):
    assert (chain.stage_share(predicted * PS, simulated * PS) > 1) == past


@pytest.mark.parametrize("predicted, simulated, past", [
    (22.01, 20, True), (21.99, 20, False), (17.99, 20, True), (18.01, 20, False),
])
def test_small_stage_delay_against_the_two_ps_bound(predicted, simulated, past):
    assert (chain.stage_share(predicted * PS, simulated * PS) > 1) == past


@pytest.mark.parametrize("share, scale", [(chain.chain_share, PS), (chain.frequency_share, 1e7)])
@pytest.mark.parametrize("predicted, past", [(110.01, True), (109.99, False), (89.99, True), (90.01, False)])
def test_chain_and_frequency_against_the_ten_percent_bound(share, scale, predicted, past):
    assert (share(predicted * scale, 100 * scale) > 1) == past


@pytest.mark.parametrize("shares", [(0.4, 1.3), (1.3, 0.4)])
def test_worst_takes_the_larger_share_in_either_order(shares):
    assert chain.worst([{"share": share} for share in shares])["share"] == 1.3


def test_worst_of_nothing_raises():
    with pytest.raises(chain.ChainError):
        chain.worst([])


@pytest.mark.parametrize("share", [chain.stage_share, chain.chain_share, chain.frequency_share])
@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, -math.inf)])
def test_non_finite_values_raise(share, predicted, simulated):
    with pytest.raises(chain.ChainError):
        share(predicted, simulated)


# frequency

TABLE = {"s1": {"rise": 10 * PS, "fall": 20 * PS}, "s2": {"rise": 30 * PS, "fall": 50 * PS},
         "s3": {"rise": 40 * PS, "fall": 30 * PS}}


def test_predicted_frequency_by_hand():
    frequency = chain.predicted_frequency(TABLE)
    assert frequency == 1 / (2 * 90 * PS)
    assert frequency == pytest.approx(5.5556e9, rel=1e-5)

    once_per_sum = 1 / (90 * PS)
    rises_only = 1 / (2 * 80 * PS)
    assert chain.frequency_share(once_per_sum, frequency) > 1
    assert chain.frequency_share(rises_only, frequency) > 1


def test_stage_missing_an_edge_raises():
    with pytest.raises(chain.ChainError, match="s2"):
        chain.predicted_frequency({**TABLE, "s2": {"rise": 30 * PS}})


# judgement

def test_stage_inputs_alternate_along_the_chain():
    # two lead cells invert the chain's input twice before s1
    assert [chain.input_rises(index, True) for index in (1, 2, 3)] == [True, False, True]
    assert [chain.input_rises(index, False) for index in (1, 2, 3)] == [False, True, False]


JUDGED = ["s1", "s2", "s3"]


def synthetic_chain(offsets):
    """Stages of 100 ps in ngspice, report_dcalc off by the share in offsets[(stage, input edge)]."""
    stages = {name: {edge: chain.Dcalc(100 * PS * (1 + offsets.get((name, edge), 0.0)), 20 * PS, 20 * PS, 2e-15)
                     for edge in ("rise", "fall")} for name in JUDGED}
    simulated = {edge: {name: {"edge": "rise" if chain.input_rises(index, edge == "rise") else "fall",
                               "delay": 100 * PS, "slew": 20 * PS}
                        for index, name in enumerate(JUDGED, 1)} for edge in ("rise", "fall")}
    frequency = chain.predicted_frequency({name: {edge: value.delay for edge, value in edges.items()}
                                           for name, edges in stages.items()})
    return chain.CellChain("nand2_1", report=chain.Report(3, 20 * PS, 20 * PS, stages), simulated=simulated,
                           ring_period=1 / frequency)


def test_judge_misses_six_percent_and_passes_four_percent():
    result = synthetic_chain({("s2", "rise"): 0.06, ("s3", "fall"): 0.04})
    chain.judge(result, JUDGED)
    assert len(result.misses) == 1
    assert result.misses[0].startswith("nand2_1 stage s2 (rise input)")
    rows = {(row["stage"], row["input"]): row["share"] for row in result.stages}
    assert rows[("s3", "fall")] == pytest.approx(0.8)
    assert result.frequency["share"] == pytest.approx(0.0)


def test_judge_of_a_swapped_edge_raises():
    result = synthetic_chain({})
    result.simulated["rise"]["s1"]["edge"] = "fall"
    with pytest.raises(chain.ChainError, match="s1: the deck's edge fall is not rise"):
        chain.judge(result, JUDGED)


# closed ring

PERIOD = 100 * PS
TIME = np.linspace(0.0, 10 * PERIOD, 100001)


def sine(time_points, low=0.0, high=VDD):
    return (high + low) / 2 + (high - low) / 2 * np.sin(2 * np.pi * time_points / PERIOD - 0.3)


def test_ring_period_of_a_sine():
    assert abs(chain.ring_period(TIME, sine(TIME), VDD) - PERIOD) < 1e-15


def test_ring_that_stops_after_two_periods_fails():
    with pytest.raises(MeasurementError, match="does not oscillate"):
        chain.ring_period(TIME, sine(np.minimum(TIME, 2 * PERIOD)), VDD)


def test_ring_short_of_the_rails_fails():
    with pytest.raises(MeasurementError, match="rail to rail"):
        chain.ring_period(TIME, sine(TIME, 0.8, 1.0), VDD)


@pytest.mark.parametrize("count", [10, 1])
def test_ring_of_even_or_single_count_raises(kit, count):
    with pytest.raises(chain.ChainError, match=SPEC.cell):
        chain.ring_circuit(kit, "tt", SPEC, VDD, count)


def test_ring_of_eleven_sets_every_node(kit):
    circuit = chain.ring_circuit(kit, "tt", SPEC, VDD, 11)
    starts = [line for line in circuit.text.splitlines() if line.startswith(".ic")]
    assert len(starts) == 1 and len(re.findall(r"v\(n\d+\)=", starts[0])) == 11


# sdf

def with_iopath(text, instance, rise, fall, extra=""):
    found = rf"(\(INSTANCE {instance}\)\s*\(DELAY\s*\(ABSOLUTE\s*)\(IOPATH A Y \([^)]*\) \([^)]*\)\)"
    return re.sub(found, rf"\1(IOPATH A Y ({rise}::{rise}) ({fall}::{fall})){extra}", text)


def mismatches(text):
    return chain.sdf_mismatches(chain.sdf_iopaths(text), parse(DCALC), NAMES, NS)


def test_real_sdf_iopaths():
    iopaths = chain.sdf_iopaths(SDF)
    assert sorted(iopaths) == sorted(["lead1", "lead2", "load1", "load2", *NAMES])
    assert iopaths["s1"] == ("0.0393", "0.0311")


def test_real_sdf_agrees_with_the_real_report():
    assert mismatches(SDF) == []


def test_sdf_one_digit_off_is_caught():
    text = with_iopath(SDF, "s5", "0.0394", "0.0311")
    assert mismatches(text) == ["s5 fall input: SDF 0.0394 against report_dcalc 0.0393"]


def test_sdf_with_rise_and_fall_swapped_is_caught():
    text = with_iopath(SDF, "s5", "0.0311", "0.0393")
    assert [line.split(":")[0] for line in mismatches(text)] == ["s5 fall input", "s5 rise input"]


def test_sdf_instance_with_two_iopaths_raises():
    text = with_iopath(SDF, "s5", "0.0393", "0.0311", extra="\n    (IOPATH B Y (0.0300::0.0300) (0.0250::0.0250))")
    assert text != SDF
    with pytest.raises(chain.ChainError, match="s5"):
        chain.sdf_iopaths(text)


# ngspice

def test_ss_125_c_path_converges_with_the_wider_links(kit, tmp_path):
    deck = chain.rewrite_deck(DECK, kit, "ss")

    # the deck was timed at tt 25 C, so the slower ss chain gets three times its stop time
    deck = dataclasses.replace(deck, stop=3 * deck.stop)
    circuit = Circuit("chains/ss/nand2_1_path", deck.circuit, tuple(kit.model_files("ss")))
    measure = functools.partial(chain.measure_stages, nodes=deck.nodes, names=NAMES, spec=SPEC, vdd=VDD,
                                thresholds=Thresholds(), chain_rising=True)
    request = chain.chain_request("nand2_1 rise path", deck, 125, measure)
    with Pool(tmp_path / "runs", workers=1) as pool:
        delays, = pool.run([(circuit, request)], Cache(tmp_path / "cache"), "chain test")

    assert list(delays) == NAMES
    assert all(math.isfinite(delays[name]["delay"]) and delays[name]["delay"] > 0 for name in NAMES)


def test_chain_measurements_are_part_of_the_cache_key():
    assert "chain.py" in cache.MEASUREMENT


# time_chains and prepare

def test_time_chains_without_a_library_names_the_liberty_command(tmp_path):
    with pytest.raises(chain.ChainError, match="`umfit liberty --corner tt --temp 25 --vdd 1.8`"):
        chain.time_chains(None, None, None, Corner("tt", 25, VDD), ["nand2_1"], tmp_path / "missing.lib",
                          tmp_path / "chains")


def test_library_without_the_cell_fails_to_link(kit, tmp_path):
    header = []
    for line in kit.liberty("tt_025C_1v80").read_text().splitlines():
        if re.match(r"\s*cell\s*\(", line):
            break
        header.append(line)
    library = tmp_path / "empty.lib"
    library.write_text("\n".join(header) + "\n}\n")
    units = liberty._unit_scales(liberty.read_header(library))
    with pytest.raises(chain.ChainError, match=f"{SPEC.cell} not found"):
        chain.prepare(kit, library, Corner("tt", 25, VDD), "nand2_1", tmp_path / "chain", units, Thresholds())


def test_chain_has_two_leads_and_two_loads_around_eleven_judged_stages():
    text = chain.chain_verilog(stage("nor2_2"))
    cells = re.findall(r"^  sky130_fd_sc_hd__nor2_2 (\w+) \(\.A\((\w+)\), \.B\(1'b0\), \.Y\((\w+)\)\);$", text, re.M)
    assert [name for name, _, _ in cells] == ["lead1", "lead2", *[f"s{index}" for index in range(1, 12)], "load1",
                                               "load2"]
    assert cells[0][1] == "in" and cells[-1][2] == "out"
    assert all(driven == cells[index + 1][1] for index, (_, _, driven) in enumerate(cells[:-1]))


# decomposition of a missed stage

def test_decomposition_parts_add_up_to_the_stage_error():
    item = chain.Decomposition("s4", "rise", 41.0 * PS, 38.0 * PS, 20 * PS, 22 * PS, 2e-15, 40.5 * PS, 40.0 * PS,
                               39.2 * PS)
    parts = item.parts
    assert list(parts) == ["table", "input slew", "input shape", "receiver"]
    assert [value / PS for value in parts.values()] == pytest.approx([0.5, 0.5, 0.8, 1.2])
    assert sum(parts.values()) == pytest.approx(item.report_dcalc - item.ngspice)


def test_recorded_pulses_run_on_the_arc_circuit_and_a_short_edge_fails(kit):
    """The decomposition's recorded pulses share the arc decks' circuit, so they load no model of their own; an edge
    recorded at fewer shares than the driver waveform's has fewer corners than that circuit holds, and fails."""
    from umfit import flow, timing

    setup = flow.timing_setup(None, Corner("tt", 27, VDD))
    edge = (list(np.linspace(0.0, 30 * PS, len(chain.SHAPE_SHARES))), chain.SHAPE_SHARES)
    circuit, _ = timing.arc_requests(setup, "inv_1", "A", [(27.0, 30 * PS, 2e-15)], 1e4)
    recorded, requests = timing.recorded_requests(setup, "inv_1", [(27.0, 30 * PS, 2e-15, edge, edge)], 1e4)
    assert recorded == circuit and len(requests) == 1
    short = (edge[0][:-1], chain.SHAPE_SHARES[:-1])
    with pytest.raises(timing.CharacterizationError, match="61 corners, where the arc circuit holds 63"):
        timing.recorded_requests(setup, "inv_1", [(27.0, 30 * PS, 2e-15, short, short)], 1e4)


def test_decomposition_deck_reproduces_a_committed_training_point(kit, tmp_path):
    """The decomposition of an inv_1 stage set to one committed training point at tt, with report_dcalc and the
    path deck both given the stored delay and the stage's input edges the cell's own driver waveform: its arc deck
    is the characterisation's own, so each part comes out at nothing, for either input edge."""
    from umfit import flow, timing
    from umfit.waveform import cell_edges

    name = "inv_1"
    setup = flow.timing_setup(None, Corner("tt", 27, VDD))
    fit = timing.load_fit(timing.COMMITTED, "tt", VDD, name, setup.thresholds)
    index = min(range(len(fit.points)), key=lambda row: abs(fit.points[row][1] - 30 * PS) + 1e12 * fit.points[row][2])
    temperature, slew, load = fit.points[index]
    stored = dict(zip(timing.COLUMNS, fit.values[index]))
    edges = cell_edges(name)

    # inv_1's rising input gives its falling output
    delays = {"rise": stored["cell_fall"], "fall": stored["cell_rise"]}
    shapes = {}
    for edge in ("rise", "fall"):
        times, levels = setup.thresholds.edge(slew, edge == "rise", edges.edge(edge == "rise"))
        shares = [level if edge == "rise" else 1 - level for level in levels]
        shapes[edge] = list(np.interp(chain.SHAPE_SHARES, shares, times))
    stages = {"s6": {edge: chain.Dcalc(delays[edge], 20 * PS, slew, load) for edge in ("rise", "fall")}}
    simulated = {edge: {"s6": {"edge": edge, "delay": delays[edge], "slew": 20 * PS, "input_slew": slew,
                               "input_shape": shapes[edge]}} for edge in ("rise", "fall")}
    result = chain.CellChain(name, report=chain.Report(1, slew, slew, stages), simulated=simulated)

    with Pool(tmp_path / "runs", workers=1) as pool:
        setup = dataclasses.replace(flow.timing_setup(pool, Corner("tt", temperature, VDD), Cache(tmp_path / "cache")),
                                    label="decomposition test")
        found = chain.decompose(setup, fit.drive, result, [("s6", "rise"), ("s6", "fall")])

    assert [(item.stage, item.input) for item in found] == [("s6", "rise"), ("s6", "fall")]
    for item in found:
        assert abs(item.arc_at_table_slew / item.report_dcalc - 1) < 200e-6, item
        assert item.arc_at_chain_slew == item.arc_at_table_slew
        for part, value in item.parts.items():
            assert abs(value) < 200e-6 * abs(item.ngspice), (part, item)
