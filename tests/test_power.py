import math
from dataclasses import replace

import pytest

from umfit import cells, devices, power, timing
from umfit.cache import Cache
from umfit.cells import Stage, leakage_states
from umfit.grid import bilinear
from umfit.kit import Corner, Kit
from umfit.liberty import read_header
from umfit.pool import Pool
from umfit.spice import SimulationError

CORNER = Corner("tt", 27, 1.8)
VDD = CORNER.voltage
SLEW, LOAD = 100e-12, 5e-15


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    kit = Kit()
    header = read_header(kit.liberty("tt_025C_1v80"))
    folder = tmp_path_factory.mktemp("power")
    with Pool(folder / "runs", workers=2, timeout=300) as pool:
        yield timing.Setup(kit, header, CORNER, Cache(folder / "cache"), pool, label="power test")


# input states

def test_leakage_states_of_inv_1_and_nand2_1():
    kit = Kit()
    assert leakage_states(kit, cells.stage("inv_1")) == [((("A", 0),), "!A"), ((("A", 1),), "A")]
    nand = leakage_states(kit, cells.stage("nand2_1"))
    assert [when for _, when in nand] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert [state for state, _ in nand] == [(("A", a), ("B", b)) for a in (0, 1) for b in (0, 1)]


def test_input_without_a_source_fails(monkeypatch, setup):
    monkeypatch.setitem(cells.STAGES, "nand2_1", Stage("sky130_fd_sc_hd__nand2_1", "A", "Y", (), "!(A&B)"))
    with pytest.raises(power.LeakageError, match="not all driven"):
        power.leakage_jobs(setup, "nand2_1")


# leakage runs

def test_inv_1_leakage_against_its_transistors(setup):
    leakage = power.cell_leakage(setup, "inv_1")
    plan = devices.SweepPlan(setup.kit, setup.pool, setup.cache, (27.0,))
    currents = power.swept_off_currents(plan, "tt", 27.0, part="power test")

    assert [when for when, _ in leakage.states] == ["!A", "A"]
    assert leakage.leakage == pytest.approx(sum(value for _, value in leakage.states) / 2, rel=1e-12)
    lines = power.hand_check(leakage.states, currents, VDD, "inv_1 tt 27 C")
    assert len(lines) == 2 and all(line.startswith("PASS") for line in lines), lines


def test_nand2_1_stack_leakage_at_ss_minus_13_c(setup):
    # at gmin 1e-17 S this state read 1.2% below 1e-19 S and left nand2_1 out of the ss -13 C library
    cold = replace(setup, corner=Corner("ss", -13, VDD))
    leakage = power.cell_leakage(cold, "nand2_1")
    states = dict(leakage.states)
    assert list(states) == ["!A&!B", "!A&B", "A&!B", "A&B"]

    # a second run of the stack at a gmin a hundred times smaller again
    spec = cells.stage("nand2_1")
    state = (("A", 0), ("B", 0))
    circuit = timing.arc_circuit(cold.kit, "ss", spec.cell, spec.input, spec.output, spec.side)
    reading, = cold.pool.run([(circuit, power.leakage_request(cold.corner, spec, state, "!A&!B", 1e-23))],
                             cold.cache, "power test")
    assert states["!A&!B"] == pytest.approx(-VDD * reading["supply"], rel=1e-3)
    assert 10e-15 < states["!A&!B"] / VDD < 13e-15


def test_inv_1_energy_against_the_meter(setup, tmp_path):
    table, = timing.simulate(setup, "inv_1", "A", [(SLEW, LOAD)], timing.SEARCH_DRIVE, label="energy")
    metered = power.meter_energy(setup, "inv_1", SLEW, LOAD, timing.SEARCH_DRIVE)

    lines = power.check_energy(table, metered, "inv_1")
    assert len(lines) == 2 and all(line.startswith("PASS") for line in lines), lines

    # a swapped edge must be caught at this point
    rise, fall = metered["rise_power"], metered["fall_power"]
    assert abs(rise - fall) > max(power.energy_bound(rise), power.energy_bound(fall))
    swapped = {"rise_power": table["fall_power"], "fall_power": table["rise_power"]}
    assert all(line.startswith("FAIL") for line in power.check_energy(swapped, metered, "inv_1"))


# internal_power of a surrogate whose energy misses

@pytest.mark.parametrize("judged", ["last round", "tables"])
@pytest.mark.parametrize("share, written", [(1.0001, False), (0.9999, True)])
def test_arc_energy_just_past_its_bound_is_left_out_of_the_library(setup, share, written, judged):
    fit = timing.load_fit(timing.COMMITTED, "tt", VDD, "inv_1", setup.thresholds)
    other = 0.5
    fit.energy_check = timing.EnergyCheck(16, share if judged == "last round" else other, "fall_power at 35 C")
    fit.energy_tables = timing.EnergyTables(55, share if judged == "tables" else other, "fall_power at 88 C")
    result = timing.characterize_from(setup, fit)
    arc, = next(pin for pin in timing.liberty_cell(setup.kit, result).pins if pin.name == "Y").arcs
    assert (arc.rise_power is not None, arc.fall_power is not None) == (written, written)
    assert (result.energy_left_out is None) == written
    assert arc.cell_rise is not None and arc.fall_transition is not None


def test_arc_with_its_energy_tables_unjudged_is_not_written(setup):
    fit = timing.load_fit(timing.COMMITTED, "tt", VDD, "inv_1", setup.thresholds)
    fit.energy_check = timing.EnergyCheck(16, 0.5, "fall_power at 35 C")
    with pytest.raises(timing.SurrogateError, match="never judged against direct runs"):
        timing.characterize_from(setup, fit)


# inv_1 at fs between its training points: at 88 C, in the last slew interval of the written table, its fall_power
# missed the 5% or 0.05 fJ bound by 1.74 times against a direct run, and the fs libraries carried it

FS_88 = Corner("fs", 88.0, VDD)


@pytest.fixture(scope="module")
def fs_88(setup):
    fs = replace(setup, corner=FS_88)
    fit = timing.load_fit(timing.COMMITTED, "fs", VDD, "inv_1", setup.thresholds)
    limit = setup.header.default_max_transition_s
    grid = timing.surrogate_grid(fit, 88.0, timing.surrogate_max_capacitance(fit, 88.0, limit))
    slews, loads = grid.slews, grid.loads
    low = min(range(len(loads)), key=lambda index: abs(loads[index] - 5.814e-15))
    slew, load = math.sqrt(slews[-2] * slews[-1]), math.sqrt(loads[low] * loads[low + 1])
    return fs, fit, grid, slew, load


def test_inv_1_fall_power_table_at_fs_88_c_misses_a_direct_run_between_training_points(fs_88):
    fs, fit, grid, slew, load = fs_88
    assert grid.slews[-2:] == pytest.approx([1082e-12, 1500e-12], rel=1e-3)
    assert (slew, load) == pytest.approx((1274e-12, 7.43e-15), rel=1e-3)
    table = bilinear(grid.slews, grid.loads, grid.table("fall_power"), slew, load)
    metered = power.meter_energy(fs, "inv_1", slew, load, fit.drive)["fall_power"]
    share = abs(table - metered) / power.energy_bound(metered)
    assert share == pytest.approx(1.74, abs=0.02), (table, metered)


def test_fs_88_c_library_carries_no_internal_power_of_inv_1_that_misses_a_direct_run(fs_88):
    fs, fit, grid, slew, load = fs_88
    judged = replace(fs, corner=Corner("fs", 27.0, VDD), label="power test")
    fit.energy_tables = timing.energy_tables(judged, fit, (88.0,))
    result = timing.characterize_from(fs, fit)
    assert (result.grid.slews, result.grid.loads) == (grid.slews, grid.loads)
    arc, = next(pin for pin in timing.liberty_cell(fs.kit, result).pins if pin.name == "Y").arcs
    assert arc.cell_fall is not None and arc.fall_transition is not None
    metered = power.meter_energy(fs, "inv_1", slew, load, fit.drive)
    for name in timing.ENERGIES:
        table = getattr(arc, name)
        if table is not None:
            value = bilinear(table.index_1, table.index_2, table.values, slew, load)
            assert abs(value - metered[name]) <= power.energy_bound(metered[name]), name
    assert fit.energy_tables.measured > 1.0 and "off the training points" in result.energy_left_out


def test_energy_tables_direct_run_against_the_meter(fs_88):
    # the judgement's own arc run at the point of the miss, against the meter's circuit of its own
    fs, fit, _, slew, load = fs_88
    direct, = timing.simulate(fs, "inv_1", "A", [(slew, load)], fit.drive, label="energy")
    metered = power.meter_energy(fs, "inv_1", slew, load, fit.drive)
    for name in timing.ENERGIES:
        assert direct[name] == pytest.approx(metered[name], abs=0.005e-15), name
    assert abs(direct["fall_power"] - direct["rise_power"]) > 1e-15


# leakage verdicts

def currents(power_17, power_19, when="!A"):
    return [(when, -power_17 / VDD, -power_19 / VDD)]


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_gmin_disagreement_just_past_one_percent_fails(ratio):
    with pytest.raises(power.LeakageError) as caught:
        power.judge_leakage("inv_1", CORNER, currents(1e-12 * ratio, 1e-12, when="A"))
    message = str(caught.value)
    assert "state A" in message and "tt_027C_1v80" in message
    assert f"{1e-12 * ratio:.4g} W" in message and "1e-12 W" in message


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_gmin_agreement_just_within_one_percent_passes(ratio):
    leakage = power.judge_leakage("inv_1", CORNER, currents(1e-12 * ratio, 1e-12))
    assert leakage.states == [("!A", pytest.approx(1e-12 * ratio, rel=1e-9))]


@pytest.mark.parametrize("reading", [(-1e-12, 1e-12), (1e-12, -1e-12), (0.0, 0.0)])
def test_power_that_is_not_drawn_fails(reading):
    with pytest.raises(power.LeakageError, match="not positive"):
        power.judge_leakage("inv_1", CORNER, currents(*reading))


def test_leakage_mean_of_unequal_states():
    leakage = power.judge_leakage("nand2_1", CORNER, currents(1e-12, 1e-12) + currents(3e-12, 3e-12, "A"))
    assert leakage.leakage == pytest.approx(2e-12, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    (None, "output missing"),
    ("vpwr i(vsupply)\n1.8 -1e-12\n1.8 -1e-12\n", "one row"),
    ("vpwr v(out)\n1.8 1.8\n", "no single i"),
    ("vpwr i(vsupply)\n1.8 -1e-1x2\n", "unparsed"),
    ("vpwr i(vsupply)\n1.8 nan\n", "non-finite"),
])
def test_garbled_supply_reading_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "leakage.txt").write_text(text)
    with pytest.raises(SimulationError, match=message):
        power.measure_leakage(tmp_path)


# inv_1 against its transistors

SWEPT = {"nfet_01v8": 1.4e-13, "pfet_01v8_hvt": 1.5e-12}


def inverter(low=1.0, high=1.0):
    return [("!A", low * VDD * SWEPT["nfet_01v8"]), ("A", high * VDD * SWEPT["pfet_01v8_hvt"])]


def verdicts(lines):
    return [line.split()[0] for line in lines]


@pytest.mark.parametrize("share", [1.0099, 0.9901])
def test_hand_check_just_within_its_bound_passes(share):
    assert verdicts(power.hand_check(inverter(share, share), SWEPT, VDD, "inv_1")) == ["PASS", "PASS"]


@pytest.mark.parametrize("share", [1.0101, 0.9899])
def test_hand_check_just_past_its_bound_fails(share):
    assert verdicts(power.hand_check(inverter(share, 1.0), SWEPT, VDD, "inv_1")) == ["FAIL", "PASS"]
    assert verdicts(power.hand_check(inverter(1.0, share), SWEPT, VDD, "inv_1")) == ["PASS", "FAIL"]


def test_hand_check_of_swapped_states_fails():
    swapped = [("!A", value) if when == "A" else ("A", value) for when, value in inverter()]
    assert verdicts(power.hand_check(swapped, SWEPT, VDD, "inv_1")) == ["FAIL", "FAIL"]


def test_hand_check_of_a_missing_state_fails():
    lines = power.hand_check(inverter()[1:], SWEPT, VDD, "inv_1")
    assert verdicts(lines) == ["FAIL", "PASS"] and "0 leakage values" in lines[0]


@pytest.mark.parametrize("value", [None, math.nan, 0.0])
def test_hand_check_without_a_sweep_value_fails(value):
    swept = {"nfet_01v8": SWEPT["nfet_01v8"]}
    if value is not None:
        swept["pfet_01v8_hvt"] = value
    lines = power.hand_check(inverter(), swept, VDD, "inv_1")
    assert verdicts(lines) == ["PASS", "FAIL"] and "pfet_01v8_hvt" in lines[1]


def test_hand_check_of_a_state_not_of_inv_1_fails():
    lines = power.hand_check(inverter() + [("A&B", 1e-12)], SWEPT, VDD, "inv_1")
    assert verdicts(lines) == ["PASS", "PASS", "FAIL"]


# energy verdicts

@pytest.mark.parametrize("metered, offset, verdict", [
    (4e-15, 1.01 * 0.05 * 4e-15, "FAIL"),
    (4e-15, 0.99 * 0.05 * 4e-15, "PASS"),
    (-4e-15, -1.01 * 0.05 * 4e-15, "FAIL"),
    (0.5e-15, 1.01 * 0.05e-15, "FAIL"),
    (0.5e-15, -1.01 * 0.05e-15, "FAIL"),
    (0.5e-15, 0.99 * 0.05e-15, "PASS"),
])
def test_energy_bound(metered, offset, verdict):
    table = {"rise_power": metered + offset, "fall_power": metered + offset}
    reference = {"rise_power": metered, "fall_power": metered}
    assert verdicts(power.check_energy(table, reference, "inv_1")) == [verdict, verdict]


@pytest.mark.parametrize("table", [{"fall_power": 1e-15}, {"rise_power": math.nan, "fall_power": 1e-15},
                                   {"rise_power": "1e-15", "fall_power": 1e-15}])
def test_missing_or_garbled_energy_fails(table):
    reference = {"rise_power": 1e-15, "fall_power": 1e-15}
    assert verdicts(power.check_energy(table, reference, "inv_1")) == ["FAIL", "PASS"]
    assert verdicts(power.check_energy(reference, table, "inv_1")) == ["FAIL", "PASS"]


# a failed run, last since it kills the session of inv_1

class Garbling:
    """The test's pool, with the named request garbled so that ngspice rejects it."""

    def __init__(self, pool, name):
        self.pool = pool
        self.name = name

    def run(self, jobs, cache, part, description=None, keep_going=False):
        jobs = [(circuit, replace(request, text=request.text.replace("\nop\n", "\nalter vnosuch = 1\nop\n")))
                if request.name == self.name else (circuit, request) for circuit, request in jobs]
        return self.pool.run(jobs, cache, part, description, keep_going)


def test_failed_dc_run_fails_the_cell(setup):
    name = f"leakage A at gmin {power.CHECK_GMIN:g} S"
    with pytest.raises(SimulationError, match="vnosuch") as caught:
        power.cell_leakage(replace(setup, pool=Garbling(setup.pool, name)), "inv_1")
    assert [failure.point for failure in caught.value.failures] == [name]


# the checks of the default job

def test_energy_check_without_a_stored_surrogate_fails(setup, tmp_path, capsys):
    from umfit import flow
    assert flow.check_energy(setup.pool, tmp_path / "absent", names=["inv_1"]) == 1
    assert "FAIL: inv_1" in capsys.readouterr().out


def test_max_capacitance_check_without_a_stored_surrogate_fails(setup, tmp_path, capsys):
    from umfit import flow
    assert flow.check_max_capacitance(setup.pool, tmp_path / "absent", names=["inv_1"]) == 1
    assert "FAIL: " in capsys.readouterr().out


def test_energy_point_is_a_point_of_the_first_index(monkeypatch):
    from umfit import flow
    monkeypatch.setattr(timing, "surrogate_max_capacitance", lambda fit, temperature, limit: 140e-15)
    slew, load = flow.energy_point(None, CORNER, 1.5e-9)
    assert slew in timing.geometric_index(*timing.SLEW_RANGE, timing.INDEX_POINTS)
    assert load in timing.geometric_index(timing.MIN_LOAD, 140e-15, timing.INDEX_POINTS)


def meter_log(**changes):
    values = {name: 1e-9 for name in power.MEASURES} | changes
    return "\n".join(f"{name:20s}=  {value}" for name, value in values.items()) + "\n"


def test_meter_reads_every_measure(tmp_path):
    assert power.measure_meter(tmp_path, meter_log(meter_end="2.5e-15"))["meter_end"] == 2.5e-15


@pytest.mark.parametrize("log, message", [
    (meter_log().replace("input_fall", "input_rest"), "no value of input_fall"),
    (meter_log(meter_split="failed"), "meter_split reads 'failed'"),
    (meter_log(output_end="nan"), "non-finite output_end"),
    ("", "no value"),
])
def test_missing_or_garbled_meter_reading_fails(tmp_path, log, message):
    with pytest.raises(SimulationError, match=message):
        power.measure_meter(tmp_path, log)


def test_meter_reading_is_cached_by_its_deck(setup, monkeypatch):
    first = power.meter_energy(setup, "inv_1", SLEW, LOAD, timing.SEARCH_DRIVE)
    before = setup.pool.part(setup.part).cached
    assert power.meter_energy(setup, "inv_1", SLEW, LOAD, timing.SEARCH_DRIVE) == first
    assert setup.pool.part(setup.part).cached == before + 1
