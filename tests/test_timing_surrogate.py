import json
import math
import os
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from umfit import cli, flow, timing
from umfit.cache import Cache
from umfit.kit import PROCESSES, Corner, Kit, KitError, parse_corner
from umfit.liberty import read_header
from umfit.measure import Thresholds
from umfit.pool import Counts, Pool, Processes
from umfit.timing import (BUDGET, COLUMNS, ENERGIES, GRID_TEMPERATURES, QUANTITIES, ROUND_POINTS, Box, CellFit,
                          EnergyCheck, Round, SurrogateError, TimingModel, fit_theta, fitted_values, round_fits,
                          sequential_picks, stops, table_values)

THRESHOLDS = Thresholds()
BOX = Box(150e-15)


# analytic stand-in for a cell: every quantity differs at every corner of the box

def transition(points):
    points = np.atleast_2d(points)
    temperature, slew, load = points[:, 0], points[:, 1], points[:, 2]
    return (8e-12 + 0.1 * slew + 9e3 * load) * (1 + 1.5e-3 * (temperature - 25)) * np.array([[1.0], [1.3]])


def analytic(points):
    """cell_rise, cell_fall, rise_transition, fall_transition of an inverting cell, a row a point."""
    points = np.atleast_2d(points)
    slew = points[:, 1]
    rise, fall = transition(points)
    return np.column_stack([0.55 * rise - 0.2 * slew, 0.5 * fall - 0.25 * slew, rise, fall])


def energy(points):
    """Internal energy of the rising and the falling output, a row a point."""
    points = np.atleast_2d(points)
    temperature, slew, load = points[:, 0], points[:, 1], points[:, 2]
    rise = 1e-15 * (1 + slew / 3e-10) * (1 + load / 3e-13) * (1 + 1e-3 * (temperature - 25))
    return np.column_stack([rise, 0.6 * rise - 0.1e-15])


def simulated(points):
    return np.column_stack([analytic(points), energy(points)])


def model_on(points):
    points = np.asarray(points, dtype=float)
    values = simulated(points)
    unit = BOX.unit(points)
    fitted = fitted_values(values[:, :len(QUANTITIES)], points[:, 1], False, THRESHOLDS)
    thetas = [fit_theta(unit, fitted[:, column]) for column in range(len(QUANTITIES))]
    energy_thetas = [timing.Energy(BOX, points, values[:, len(QUANTITIES) + column]).theta
                     for column in range(len(ENERGIES))]
    return TimingModel(BOX, points, values, False, THRESHOLDS, thetas, energy_thetas)


# the transform

def test_negative_delay_goes_through_the_transform_and_back():
    # inv_1 falling at 1.5 ns and 0.5 fF, tt 27 C: the output falls about 63 ps before the input crosses 50%,
    # against half a straight ramp of that slew, 1.25 ns
    values = np.array([[120e-12, -63e-12, 310e-12, 140e-12]])
    fitted = fitted_values(values, [1.5e-9], False, THRESHOLDS)
    assert fitted[0, 1] == pytest.approx(math.log(1.25e-9 - 63e-12))
    np.testing.assert_allclose(table_values(fitted, [1.5e-9], False, THRESHOLDS), values, rtol=1e-12)


@pytest.mark.parametrize("delay", [-1.2501e-9, -1.3e-9])
def test_delay_before_the_ramp_starts_fails(delay):
    # a straight ramp of a 1.5 ns slew reaches 50% 1.25 ns after it starts, the earliest the transform admits
    with pytest.raises(SurrogateError, match="not positive"):
        fitted_values(np.array([[120e-12, delay, 310e-12, 140e-12]]), [1.5e-9], False, THRESHOLDS)


def test_non_finite_value_fails():
    with pytest.raises(SurrogateError, match="not positive"):
        fitted_values(np.array([[120e-12, 20e-12, np.nan, 140e-12]]), [1e-10], False, THRESHOLDS)


@pytest.fixture(scope="module")
def tt_setup(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("negative")
    with Pool(folder / "runs", workers=1) as pool:
        yield timing.Setup(kit, read_header(kit.liberty("tt_025C_1v80")), Corner("tt", 27, 1.8),
                           Cache(folder / "cache"), pool)


def test_inv_1_negative_delay_against_ngspice(tt_setup):
    # driven by inv_1's own rising edge the output falls about 47 ps before the input crosses 50%
    result, = timing.simulate(tt_setup, "inv_1", "A", [(1.5e-9, 0.5e-15)], timing.SEARCH_DRIVE)
    assert -60e-12 < result["cell_fall"] < -35e-12
    values = np.array([[result[quantity] for quantity in QUANTITIES]])
    fitted = fitted_values(values, [1.5e-9], False, tt_setup.thresholds)
    np.testing.assert_allclose(table_values(fitted, [1.5e-9], False, tt_setup.thresholds), values, rtol=1e-12)


# the Gaussian processes on an analytic cell

@pytest.fixture(scope="module")
def analytic_model():
    temperatures = np.linspace(-40, 125, 5)
    slews = np.geomspace(5e-12, 1.5e-9, 5)
    loads = np.geomspace(0.5e-15, BOX.top_load, 5)
    points = [(t, s, c) for t in temperatures for s in slews for c in loads]
    return model_on(points)


def halfway(low, high, geometric):
    return math.sqrt(low * high) if geometric else (low + high) / 2


@pytest.mark.parametrize("point", [
    (halfway(83.75, 125, False), 1e-10, 1e-14),                                    # last temperature interval
    (30.0, halfway(np.geomspace(5e-12, 1.5e-9, 5)[-2], 1.5e-9, True), 1e-14),    # last slew interval
    (30.0, 1e-10, halfway(np.geomspace(0.5e-15, 150e-15, 5)[-2], 150e-15, True)),  # last load interval
    (-20.0, 2e-11, 2e-15),                                                          # off the points in every axis
    (110.0, 1.2e-9, 120e-15),
])
def test_surrogate_off_its_training_points(analytic_model, point):
    predicted = analytic_model.predict([point])[0]
    expected = analytic([point])[0]
    assert np.all(timing.error_shares(predicted, expected) < 1.0), (predicted, expected)


def test_box_starts_from_its_corners_and_centre():
    start = BOX.start()
    assert len(start) == 9 and len(set(start)) == 9
    grid = set(BOX.grid())
    assert all(point in grid for point in start[:8])
    assert start[8][0] == 42.5 and start[8] not in grid
    assert len(grid) == len(GRID_TEMPERATURES) * 100 == 5 * BUDGET


# adaptive picks

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pick_takes_the_largest_spread_over_tolerance_in_either_order(order):
    variances = np.array([4.0, 1.0])[list(order)]
    covariance = np.diag(variances)
    tolerances = np.ones((2, 1))
    picked, shares = sequential_picks([covariance], tolerances, 1)
    assert picked == [order.index(0)] and shares == [2.0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tolerance_decides_between_equal_spreads(order):
    tolerances = np.array([[0.5], [1.0]])[list(order)]
    picked, _ = sequential_picks([np.eye(2)], tolerances, 1)
    assert picked == [order.index(0)]


def test_a_pick_takes_the_points_it_explains_out_of_the_next():
    # candidates 0 and 1 move together; 2 is independent with a smaller spread
    covariance = np.array([[1.0, 0.99, 0.0], [0.99, 1.0, 0.0], [0.0, 0.0, 0.64]])
    picked, shares = sequential_picks([covariance], np.ones((3, 1)), 2)
    assert picked == [0, 2]
    assert shares == pytest.approx([1.0, 0.8])


def test_posterior_columns_match_the_whole_covariance(analytic_model):
    process = analytic_model.processes[1]
    candidates = BOX.unit(BOX.grid()[::7])
    mean, whole = process.predict(candidates, return_cov=True)
    posterior = timing.Posterior(process, candidates)
    scale = np.abs(whole).max()
    np.testing.assert_allclose(posterior.diagonal, np.diag(whole), rtol=0, atol=1e-6 * scale)
    for index in (0, 57, len(candidates) - 1):
        np.testing.assert_allclose(posterior.column(index), whole[:, index], rtol=0, atol=1e-6 * scale)
    tolerances = np.ones((len(candidates), 1))
    assert sequential_picks([posterior], tolerances, 8)[0] == sequential_picks([whole], tolerances, 8)[0]


def test_picks_fail_on_mismatched_tolerances():
    with pytest.raises(SurrogateError, match="tolerances"):
        sequential_picks([np.eye(3)], np.ones((2, 1)), 1)


def test_budget_rule_just_past_its_limit():
    assert BUDGET == 280
    assert round_fits(BUDGET - ROUND_POINTS)
    assert not round_fits(BUDGET - ROUND_POINTS + 1)


def test_stop_just_inside_and_just_past_a_third():
    assert stops(1 / 3)
    assert not stops(1 / 3 + 1e-6)


def fit_on(points):
    fit = CellFit("inv_1", "tt", 1.8, BOX, 2e4, ((-40.0, 1e-13), (125.0, 1.2e-13)), list(points),
                  simulated(points).tolist(), "0" * 64, energy_check=EnergyCheck(16, 0.1, "rise_power"))
    model = model_on(points)
    fit.model, fit.thetas, fit.fitted = model, [process.kernel_.theta.tolist() for process in model.processes], len(points)
    fit.energy_thetas = [list(item.theta) for item in model.energies]
    return fit


@pytest.mark.parametrize("offset, stopped", [(0.33, "converged"), (0.34, "")])
def test_a_fresh_round_stops_training_only_within_a_third(analytic_model, offset, stopped):
    fit = fit_on(BOX.start())
    fresh = BOX.grid()[::80][:ROUND_POINTS]
    predicted = fit.model.predict(fresh)

    # simulated values placed so that the worst prediction misses by exactly the given share of its bound
    simulated = predicted.copy()
    simulated[3, 2] = predicted[3, 2] / (1 - offset * 0.05) if predicted[3, 2] > 40e-12 else predicted[3, 2] + offset * 2e-12
    share = fit.add(fresh, np.column_stack([simulated, energy(fresh)]), [1.0] * ROUND_POINTS)
    assert share == pytest.approx(offset, rel=1e-6)
    assert fit.stopped == stopped
    assert len(fit.points) == 9 + ROUND_POINTS and fit.needs_fit


def test_a_round_past_the_budget_is_refused():
    fit = fit_on(BOX.start())
    fit.points = fit.points + [(0.0, 1e-11, 1e-15)] * (BUDGET - ROUND_POINTS - 8)
    with pytest.raises(SurrogateError, match="budget"):
        fit.add(BOX.grid()[:ROUND_POINTS], simulated(BOX.grid()[:ROUND_POINTS]), [1.0] * ROUND_POINTS)


def test_budget_spent_stops_without_picking():
    fit = fit_on(BOX.start())
    fit.points = fit.points + [(0.0, 1e-11, 1e-15)] * (BUDGET - ROUND_POINTS - 8)
    fit.fitted = len(fit.points)
    assert fit.choose() is None and fit.stopped == "budget"


@pytest.mark.parametrize("stopped, measured, miss", [("budget", 1.01, True), ("budget", 1.0, False),
                                                      ("converged", 0.3, False)])
def test_a_cell_is_left_out_only_when_training_ends_past_the_bound(stopped, measured, miss):
    fit = CellFit("inv_1", "tt", 1.8, BOX, 2e4, (), rounds=[Round(265, 2.0, measured, "cell_fall")], stopped=stopped)
    assert (timing.surrogate_miss(fit) is not None) == miss


# training on any number of workers

def stand_in(monkeypatch):
    """Training with the analytic cell in place of ngspice."""
    def start_fit(setup, name):
        # two rounds are enough to show the picks and fits do not depend on the workers
        return CellFit(name, setup.corner.process, 1.8, BOX, 2e4, ((-40.0, 1e-13), (125.0, 1.2e-13)), budget=41)

    def simulate_at(setup, name, pin, points, drive, side=None, label="grid", part=None):
        return [dict(zip(COLUMNS, row)) for row in simulated(points)]

    monkeypatch.setattr(timing, "start_fit", start_fit)
    monkeypatch.setattr(timing, "simulate_at", simulate_at)
    monkeypatch.setattr(timing, "training_digest", lambda setup, name, points, drive: f"{len(points):064x}")


def test_picks_and_tables_equal_on_1_2_and_8_workers(monkeypatch, tmp_path):
    stand_in(monkeypatch)

    monkeypatch.setattr(timing.Setup, "thresholds", property(lambda self: THRESHOLDS))
    cells = [(timing.Setup(None, None, Corner(process, 27, 1.8), None, None), name)
             for process in ("tt", "ss") for name in ("inv_1", "nand2_1")]
    texts, tables = [], []
    for workers in (1, 2, 8):
        with Processes(workers) as fitting:
            fits, failed = timing.train(cells, fitting)
        assert failed == []
        folder = tmp_path / str(workers)
        texts.append([timing.save_fit(folder, fit).read_text().replace(str(folder), "FOLDER") for fit in fits])
        tables.append([fit.model.predict([(47.0, 3e-10, 2e-14), (47.0, 1.5e-9, 1.4e-13)]) for fit in fits])
        assert all(fit.stopped for fit in fits)
    assert texts[0] == texts[1] == texts[2]
    for other in tables[1:]:
        for first, second in zip(tables[0], other):
            np.testing.assert_array_equal(first, second)


def test_a_search_from_a_collapsed_length_scale_leaves_it():
    # a slew length scale of 0.01 fits the grid slews alone and reverts to the mean between them
    points = np.asarray(BOX.grid()[::7], dtype=float)
    fitted = fitted_values(analytic(points), points[:, 1], False, THRESHOLDS)
    start = np.log([1.0, 1.0, 0.01, 1.0, 1e-6])
    theta = fit_theta(BOX.unit(points), fitted[:, 2], start)
    assert np.exp(theta[1:4]).min() >= timing.SHORTEST_LENGTH * (1 - 1e-9)


def test_stored_length_scale_below_the_bound_is_refused(tmp_path):
    _, path = stored(tmp_path)
    data = json.loads(path.read_text())
    data["thetas"][2][2] = math.log(0.01)
    path.write_text(json.dumps(data))
    with pytest.raises(SurrogateError, match="outside the kernel's bounds"):
        timing.load_fit(tmp_path, "tt", 1.8, "inv_1", THRESHOLDS)


# internal energy

@pytest.mark.parametrize("point", [
    (halfway(83.75, 125, False), 1e-10, 1e-14),
    (30.0, halfway(np.geomspace(5e-12, 1.5e-9, 5)[-2], 1.5e-9, True), 1e-14),
    (30.0, 1e-10, halfway(np.geomspace(0.5e-15, 150e-15, 5)[-2], 150e-15, True)),
    (-20.0, 2e-11, 2e-15),
])
def test_energy_off_its_training_points(analytic_model, point):
    predicted = analytic_model.predict_energy([point])[0]
    expected = energy([point])[0]
    assert np.all(np.abs(predicted - expected) < timing.energy_bound(expected)), (predicted, expected)


def last_round_fit(scale=1.0):
    points = [point for point in BOX.grid()[::13]][:9 + 2 * ROUND_POINTS]
    fit = fit_on(points)
    fit.values = simulated(points).tolist()
    for row in fit.values[-ROUND_POINTS:]:
        row[-2] *= scale
    fit.rounds = [Round(9 + ROUND_POINTS, 1.0, 0.5, ""), Round(len(points), 1.0, 0.3, "")]
    return fit


@pytest.mark.xfail(strict=True, reason="listed miss project:test:energy-analytic-last-round: on 25 points of "
                                        "the analytic cell the last round misses by 4.2 times the bound")
def test_energy_judged_on_the_last_round_before_it_joined():
    thetas, check = timing.search_energy(last_round_fit())
    assert len(thetas) == len(ENERGIES) and check.points == ROUND_POINTS
    assert check.measured < 1.0


def test_energy_of_a_doubled_last_round_is_a_miss():
    # the last round with its rising energy doubled lies far outside what the points before it predict
    _, check = timing.search_energy(last_round_fit(2.0))
    assert check.measured > 1.0 and check.worst.startswith("rise_power")


def missed_by(predicted, share, above):
    """A simulated energy whose bound the prediction misses by share, the simulation above or below it."""
    away = (predicted > 0) == above
    relative = predicted / (1 - share * timing.ENERGY_SHARE) if away else predicted / (1 + share * timing.ENERGY_SHARE)
    if timing.ENERGY_SHARE * abs(relative) >= timing.ENERGY_FLOOR:
        return relative
    return predicted + share * timing.ENERGY_FLOOR * (1 if above else -1)


@pytest.mark.parametrize("predicted", [2e-15, -1.5e-15, 0.3e-15, -0.02e-15])
@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("share", [1.001, 0.999])
def test_energy_share_just_either_side_of_its_bound(predicted, above, share):
    simulated = missed_by(predicted, share, above)
    assert (simulated > predicted) == above
    assert timing.energy_shares([predicted], [simulated])[0] == pytest.approx(share, rel=1e-9)


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1e-15), (1e-15, math.inf)])
def test_garbled_energy_share_fails(predicted, simulated):
    with pytest.raises(SurrogateError, match="not a finite number"):
        timing.energy_shares([predicted], [simulated])


@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("share, missed", [(1.01, True), (0.99, False)])
def test_last_round_energy_just_either_side_of_its_bound(above, share, missed):
    # the last round holds what the points before it predict, but for one fall energy moved by share of its bound
    fit = last_round_fit()
    seen = len(fit.points) - ROUND_POINTS
    points, values = np.asarray(fit.points), np.asarray(fit.values)
    for column in range(len(ENERGIES)):
        before = timing.Energy(BOX, points[:seen], values[:seen, len(QUANTITIES) + column])
        values[seen:, len(QUANTITIES) + column] = before.predict(points[seen:])
    values[seen + 5, -1] = missed_by(values[seen + 5, -1], share, above)
    fit.values = values.tolist()

    _, check = timing.search_energy(fit)
    assert check.measured == pytest.approx(share, rel=1e-6)
    assert check.worst.startswith("fall_power")
    fit.energy_check = check
    fit.energy_tables = timing.EnergyTables(55, 0.5, "fall_power at 88 C")
    assert (timing.energy_miss(fit) is not None) == missed
    assert (timing.energy_left_out(fit) is not None) == missed


@pytest.mark.parametrize("check", [None, EnergyCheck(16, math.nan, "rise_power")])
def test_unjudged_energy_is_refused(check):
    fit = fit_on(BOX.start())
    fit.energy_check = check
    with pytest.raises(SurrogateError, match="never judged"):
        timing.energy_miss(fit)


# the energy tables judged off the training points

def test_judged_points_of_a_small_index():
    slews, loads = [5e-12, 20e-12, 80e-12], [1e-15, 4e-15, 16e-15]
    last_slew, last_load = 40e-12, 8e-15
    expected = [(last_slew, load) for load in (1e-15, 2e-15, 4e-15, 8e-15, 16e-15)]
    expected += [(slew, last_load) for slew in (5e-12, 10e-12, 20e-12, 80e-12)]
    for index in (slice(None), slice(None, None, -1)):
        points = timing.last_interval_points(slews[index], loads[index])
        assert np.asarray(points) == pytest.approx(np.asarray(expected), rel=1e-12)


def hand_bilinear(slews, loads, table, slew, load):
    i = max(index for index, value in enumerate(slews[:-1]) if value <= slew)
    j = max(index for index, value in enumerate(loads[:-1]) if value <= load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return (table[i][j] * (1 - u) * (1 - v) + table[i + 1][j] * u * (1 - v) + table[i][j + 1] * (1 - u) * v
            + table[i + 1][j + 1] * u * v)


def test_judged_table_energies_are_the_written_tables_interpolated():
    fit = fit_on(BOX.start())
    temperature, limit = 47.0, 1.5e-9
    points, values = timing.energy_table_points(fit, temperature, limit)
    grid = timing.surrogate_grid(fit, temperature, timing.surrogate_max_capacitance(fit, temperature, limit))
    slews, loads = grid.slews, grid.loads
    tables = [grid.table(name) for name in ENERGIES]
    for table in tables:
        corners = [table[0][0], table[0][-1], table[-1][0], table[-1][-1]]
        assert len(set(corners)) == 4

    # the middle of the last slew interval, by the middle of the last load interval: off the index in both axes
    corner = points.index(next(point for point in points if point[1] > slews[-2] and point[2] > loads[-2]))
    _, slew, load = points[corner]
    assert slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1]
    assert slew not in slews and load not in loads
    for column, table in enumerate(tables):
        assert values[corner][column] == pytest.approx(hand_bilinear(slews, loads, table, slew, load), rel=1e-12)
    assert all(point[0] == temperature for point in points)
    assert len(points) == len(set(points)) == 2 * (len(slews) + len(loads)) - 3


def judged(shares, floor=False):
    """Table and simulated energies whose errors are the given shares of the bound, one point a share."""
    simulated = np.full((len(shares), len(ENERGIES)), 0.2e-15 if floor else 3e-15)
    table = simulated + np.asarray(shares)[:, None] * timing.energy_bound(simulated) * [[1.0, -1.0]]
    points = [(88.0, 1e-9, load) for load in np.linspace(1e-15, 9e-15, len(shares))]
    return timing.judge_energy_tables(points, table, simulated)


@pytest.mark.parametrize("floor", [False, True])
@pytest.mark.parametrize("share", [1.0001, 0.9999])
def test_table_energy_just_either_side_of_its_bound(share, floor):
    result = judged([share], floor)
    assert result.measured == pytest.approx(share, rel=1e-9)
    fit = fit_on(BOX.start())
    fit.energy_tables = result
    assert (timing.energy_miss(fit) is not None) == (share > 1.0)
    left_out = timing.energy_left_out(fit)
    assert (left_out is not None) == (share > 1.0)
    assert left_out is None or "off the training points" in left_out


@pytest.mark.parametrize("shares, worst", [([0.4, 1.7], 1), ([1.7, 0.4], 0)])
def test_worst_table_energy_in_either_order(shares, worst):
    result = judged(shares)
    assert result.measured == pytest.approx(1.7, rel=1e-9)
    load = np.linspace(1e-15, 9e-15, 2)[worst]
    assert f"load {load * 1e15:.4g} fF" in result.worst


@pytest.mark.parametrize("garble", ["nan", "shape", "short"])
def test_garbled_table_energies_fail(garble):
    points = [(88.0, 1e-9, 2e-15), (88.0, 1e-9, 4e-15)]
    table, simulated = np.full((2, 2), 1e-15), np.full((2, 2), 1.1e-15)
    if garble == "nan":
        simulated[1, 0] = math.nan
    elif garble == "shape":
        simulated = simulated[:, :1]
    else:
        points = points[:1]
    with pytest.raises(SurrogateError):
        timing.judge_energy_tables(points, table, simulated)


def test_last_round_miss_needs_no_table_judgement():
    fit = fit_on(BOX.start())
    fit.energy_check = EnergyCheck(16, 1.2, "fall_power at 35 C")
    assert timing.energy_miss(fit) is fit.energy_check
    assert "last training round" in timing.energy_left_out(fit)


@pytest.mark.parametrize("tables", [None, timing.EnergyTables(55, math.nan, "fall_power")])
def test_unjudged_energy_tables_are_refused(tables):
    fit = fit_on(BOX.start())
    fit.energy_tables = tables
    with pytest.raises(SurrogateError, match="never judged against direct runs"):
        timing.energy_miss(fit)


def test_energy_temperatures_hold_every_ci_corner_and_lie_between_training_temperatures():
    corners = flow.signoff_corners(cli.CONFIGURATION)
    rebuilt = parse_corner(flow.HEADER_CORNER)
    assert {corner.temperature for corner in corners + [rebuilt]} <= set(timing.ENERGY_TEMPERATURES)
    between = [value for value in timing.ENERGY_TEMPERATURES if value not in GRID_TEMPERATURES]
    assert between == [-33.0, 47.0, 88.0, 117.0]
    assert between[0] < GRID_TEMPERATURES[1] and between[-1] > GRID_TEMPERATURES[-2]


def test_energy_tables_judged_once_and_only_after_a_passed_last_round(monkeypatch, capsys):
    passed, missed, judged = fit_on(BOX.start()), fit_on(BOX.start()), fit_on(BOX.start())
    missed.energy_check = EnergyCheck(16, 1.5, "fall_power")
    judged.energy_tables = timing.EnergyTables(55, 0.2, "fall_power")
    calls = []

    def tables(setup, fit, temperatures):
        calls.append((fit, temperatures))
        return timing.EnergyTables(55, 1.3, "fall_power at 88 C")

    monkeypatch.setattr(timing, "energy_tables", tables)
    assert flow.judge_energy_tables(fake_pool(), [passed, missed, judged], (88.0,)) == {}
    assert calls == [(passed, (88.0,))]
    assert passed.energy_tables.measured == 1.3 and missed.energy_tables is None
    assert "1.30 of the 5% or 0.05 fJ bound" in capsys.readouterr().out


def test_energy_tables_that_cannot_be_judged_leave_the_cell_out(monkeypatch, tmp_path, capsys):
    fit = fit_on(BOX.start())

    def tables(setup, fit, temperatures):
        raise SurrogateError("a judged point failed")

    monkeypatch.setattr(timing, "energy_tables", tables)
    with pytest.raises(timing.CharacterizationError, match="not judged: a judged point failed"):
        flow.candidate_library(fake_pool(), Corner("tt", 27.0, 1.8), ["inv_1"], tmp_path, trained=([fit], []))
    assert fit.energy_tables is None
    assert "FAIL: internal energy tables of inv_1 at tt 1.8 V not judged" in capsys.readouterr().out


@pytest.mark.parametrize("corner", [Corner("ff", 27.0, 1.8), Corner("tt", 27.0, 1.6)])
def test_energy_tables_run_at_another_process_or_supply_are_refused(corner):
    fit = fit_on(BOX.start())
    setup = timing.Setup(Kit(), None, corner, None, fake_pool())
    with pytest.raises(SurrogateError, match="judged at"):
        timing.energy_tables(setup, fit, (88.0,))


def test_energy_without_its_kernels_is_refused():
    fit = fit_on(BOX.start())
    fit.fit(fit.thetas, THRESHOLDS)
    with pytest.raises(SurrogateError, match="no internal energy"):
        fit.model.predict_energy([(25.0, 1e-10, 1e-14)])


# surrogate files and changed decks

def stored(tmp_path):
    fit = fit_on(BOX.start())
    fit.stopped = "converged"
    return fit, timing.save_fit(tmp_path, fit)


def test_surrogate_file_round_trip(tmp_path):
    fit, path = stored(tmp_path)
    loaded = timing.load_fit(tmp_path, "tt", 1.8, "inv_1", THRESHOLDS)
    assert loaded.points == fit.points and loaded.digest == fit.digest
    np.testing.assert_allclose(loaded.values, fit.values, rtol=5e-7, atol=0)
    np.testing.assert_allclose(loaded.model.predict([(47.0, 1e-10, 1e-14)]), fit.model.predict([(47.0, 1e-10, 1e-14)]),
                               rtol=1e-5)
    text = path.read_text()
    assert '"generator": "umfit fit --timing --refit --corner tt --vdd 1.8 --cells inv_1 --timing-surrogate' in text


def test_a_stored_file_reads_back_to_itself(tmp_path):
    # values written at 7 significant digits come back exactly, so a committed file rewrites unchanged
    _, path = stored(tmp_path)
    loaded = timing.load_fit(tmp_path, "tt", 1.8, "inv_1", THRESHOLDS)
    first = path.read_text()
    timing.save_fit(tmp_path, loaded)
    assert path.read_text() == first


def test_missing_surrogate_file_fails(tmp_path):
    with pytest.raises(SurrogateError, match="missing"):
        timing.load_fit(tmp_path, "tt", 1.8, "inv_1", THRESHOLDS)


@pytest.mark.parametrize("garble", ["truncated", "no_digest", "short_digest", "other_cell", "short_row", "missing_row",
                                    "text_value", "null_value", "no_energy", "old_form", "other_columns"])
def test_garbled_surrogate_file_fails(tmp_path, garble):
    _, path = stored(tmp_path)
    text = path.read_text()
    if garble == "truncated":
        path.write_text(text[:len(text) // 2])
    else:
        data = json.loads(text)
        if garble == "no_digest":
            del data["digest"]
        elif garble == "short_digest":
            data["digest"] = data["digest"][:63]
        elif garble == "other_cell":
            data["cell"] = "nand2_1"
        elif garble == "no_energy":
            data["energy_thetas"] = None
        elif garble == "old_form":
            data["format"] = "umfit timing surrogate 2"
        elif garble == "other_columns":
            data["columns"][3], data["columns"][4] = data["columns"][4], data["columns"][3]
        elif garble == "missing_row":
            del data["rows"][4]
        elif garble == "text_value":
            data["rows"][4][5] = "1.2e-11"
        elif garble == "null_value":
            data["rows"][4][8] = None
        else:
            data["rows"][3] = data["rows"][3][:8]
        path.write_text(json.dumps(data))
    with pytest.raises(SurrogateError):
        timing.load_fit(tmp_path, "tt", 1.8, "inv_1", THRESHOLDS)


@pytest.fixture
def recorded_training(monkeypatch):
    trained = []

    def train(cells, fitting):
        trained.append([name for _, name in cells])
        fits = [fit_on(BOX.start()) for _ in cells]
        for fit in fits:
            fit.rounds, fit.stopped = [Round(25, 1.0, 0.3, "cell_fall")], "converged"
        return fits, []

    monkeypatch.setattr(timing, "train", train)
    monkeypatch.setattr(flow, "Processes", lambda workers: Processes(1))
    return trained


def fake_pool():
    return type("FakePool", (), {"workers": 1, "part": lambda self, name: Counts()})()


def kit_setup(kit=None, cache=None):
    kit = kit or Kit()
    return timing.Setup(kit, read_header(Kit().liberty("tt_025C_1v80")), Corner("tt", 27, 1.8), cache, None)


def kelvin_decks(monkeypatch):
    """A temperature written in kelvin, as the planted fault does, which changes every deck's text."""
    original = timing.arc_request
    monkeypatch.setattr(timing, "arc_request", lambda condition, side, point, measure: original(
        timing.Condition(condition.temperature + 273.15, condition.voltage), side, point, measure))


def current_file(folder, setup, name="inv_1"):
    fit = fit_on(BOX.start())
    fit.name = name
    fit.digest = timing.training_digest(setup, name, fit.points, fit.drive)
    return timing.save_fit(folder, fit)


def test_changed_deck_text_refits_and_unchanged_reuses(monkeypatch, tmp_path, recorded_training):
    setup = kit_setup()
    current_file(tmp_path, setup)

    flow.timing_fits(fake_pool(), ["tt"], 1.8, ["inv_1"], tmp_path)
    assert recorded_training == []

    kelvin_decks(monkeypatch)
    assert timing.stale(setup, timing.load_fit(tmp_path, "tt", 1.8, "inv_1", setup.thresholds))
    flow.timing_fits(fake_pool(), ["tt"], 1.8, ["inv_1"], tmp_path)
    assert recorded_training == [["inv_1"]]


def test_stale_committed_file_is_trained_afresh_into_build(monkeypatch, tmp_path, recorded_training):
    committed, trained = tmp_path / "lib", tmp_path / "build"
    path = current_file(committed, kit_setup())
    kelvin_decks(monkeypatch)
    fits = flow.timing_fits(fake_pool(), ["tt"], 1.8, ["inv_1"], trained, committed=committed)
    assert recorded_training == [["inv_1"]]
    assert fits["tt"][1] == [] and timing.surrogate_path(trained, "tt", 1.8, "inv_1").is_file()
    assert path.read_text() == timing.surrogate_path(committed, "tt", 1.8, "inv_1").read_text()

    # the surrogate trained afresh is current for the changed decks, so a second command reuses it
    monkeypatch.setattr(timing, "training_digest", lambda setup, name, points, drive: "0" * 64)
    flow.timing_fits(fake_pool(), ["tt"], 1.8, ["inv_1"], trained, committed=committed)
    assert recorded_training == [["inv_1"]]


def test_current_committed_file_serves_without_training(tmp_path, recorded_training):
    committed = tmp_path / "lib"
    current_file(committed, kit_setup())
    fits = flow.timing_fits(fake_pool(), ["tt"], 1.8, ["inv_1"], tmp_path / "build", committed=committed)
    assert recorded_training == [] and [fit.name for fit in fits["tt"][0]] == ["inv_1"]
    assert not (tmp_path / "build").exists()


def test_run_fails_on_a_stale_committed_file_and_names_it(monkeypatch, tmp_path, capsys, recorded_training):
    committed = tmp_path / "lib"
    for name in flow.CELLS:
        current_file(committed, kit_setup(), name)
    kelvin_decks(monkeypatch)
    monkeypatch.setattr(flow, "sweep", lambda *arguments: [])
    monkeypatch.setattr(flow, "extract_parameters", lambda *arguments: (0, []))
    monkeypatch.setattr(flow, "replay_waveforms", lambda *arguments: 0)
    monkeypatch.setattr(flow, "build_liberty", lambda *arguments, **options: pytest.fail("a library was written"))
    status = cli.main(["run", "--corners", "tt_025C_1v80", "--timing-surrogate", str(committed),
                       "--runs", str(tmp_path / "runs"), "--workers", "1"])
    output = capsys.readouterr().out
    assert status == 1 and recorded_training == []
    assert f"FAIL: {committed / 'tt_1v80_inv_1.json'} is stale" in output
    assert "regenerate the committed surrogates with umfit fit --timing --refit --corner tt --vdd 1.8" in output
    assert "FAIL: default job stopped at the committed timing surrogates" in output


def test_missing_committed_file_fails_the_run_check(tmp_path):
    fits, problems = flow.committed_fits(None, ["tt"], 1.8, ["inv_1"], tmp_path)
    assert fits == {"tt": []} and "tt_1v80_inv_1.json is missing" in problems[0]


def test_check_fails_on_a_stale_committed_file_and_names_it(monkeypatch, tmp_path, capsys):
    current_file(tmp_path, kit_setup())
    kelvin_decks(monkeypatch)
    monkeypatch.setattr(flow, "replay_fits", lambda pool, fits: 0)
    assert flow.check_replay(fake_pool(), tmp_path) == 1
    output = capsys.readouterr().out
    assert f"FAIL: {tmp_path / 'tt_1v80_inv_1.json'} is stale" in output
    assert f"FAIL: {tmp_path / 'ff_1v80_inv_1.json'} is missing" in output


def copied_kit(folder):
    """Every file that the tt arc decks read, copied under another root with new modification times."""
    kit = Kit()
    for path in (*kit.model_files("tt"), kit.cell_netlist):
        copy = folder / kit.root.name / Path(path).relative_to(kit.root)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, copy)
    return Kit(folder, kit.root.name)


def test_the_same_kit_under_another_root_is_not_stale(tmp_path):
    fit = fit_on(BOX.start())
    here = timing.training_digest(kit_setup(), "inv_1", fit.points, fit.drive)
    moved = copied_kit(tmp_path / "elsewhere")
    assert timing.training_digest(kit_setup(moved), "inv_1", fit.points, fit.drive) == here

    # a model file whose contents change makes it stale, wherever the kit lies
    parameters = moved.root / "libs.tech/combined/continuous/parameters_fet_tt.spice"
    parameters.write_text(parameters.read_text() + "* changed\n")
    assert timing.training_digest(kit_setup(moved), "inv_1", fit.points, fit.drive) != here


def test_file_digest_follows_contents_not_time(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text("* a\n")
    second.write_text("* a\n")
    os.utime(second, (1e9, 1e9))
    assert timing.file_digest(first) == timing.file_digest(second)
    first.write_text("* b\n")
    os.utime(first, (2e9, 2e9))
    assert timing.file_digest(first) != timing.file_digest(second)


# replay of stored training points

def test_replay_takes_the_same_spread_points_every_time():
    assert timing.replay_indexes(9) == [0, 1, 2, 3, 4, 5, 6, 8]
    assert timing.replay_indexes(217) == [0, 30, 61, 92, 123, 154, 185, 216]
    with pytest.raises(SurrogateError, match="fewer than"):
        timing.replay_indexes(7)


def replayed(column, moves):
    """A fit on the analytic cell judged on its replayed values, each replayed point of moves shifted in one
    column by the given ppm of its replay scale."""
    fit = fit_on(BOX.start())
    indexes = timing.replay_indexes(len(fit.points))
    simulated = np.array([fit.values[index] for index in indexes])
    points = [fit.points[index] for index in indexes]
    scales = timing.replay_scales(points, simulated, fit.rises_with_input, THRESHOLDS)
    for point, ppm in moves.items():
        simulated[point, column] += ppm * 1e-6 * scales[point, column]
    return timing.judge_replay(fit, indexes, simulated, THRESHOLDS)


@pytest.mark.parametrize("column", range(len(COLUMNS)))
@pytest.mark.parametrize("ppm, passed", [(199.0, True), (-199.0, True), (201.0, False), (-201.0, False)])
def test_replay_just_inside_and_past_200_ppm(column, ppm, passed):
    result = replayed(column, {3: ppm})
    assert result.passed == passed
    assert result.worst_ppm == pytest.approx(ppm, rel=1e-3) and result.worst.startswith(COLUMNS[column])


def test_replay_scale_of_a_delay_is_the_time_from_the_ramp_start():
    # a fall delay of -63 ps at 1.5 ns is 1187 ps from the start of a straight ramp, which reaches 50% after
    # 1250 ps
    scales = timing.replay_scales([(27.0, 1.5e-9, 0.5e-15)], [[40e-12, -63e-12, 300e-12, 100e-12, 2e-15, 1e-17]],
                                  False, THRESHOLDS)
    np.testing.assert_allclose(scales[0], [1290e-12, 1187e-12, 300e-12, 100e-12, 2e-15, 0.05e-15], rtol=1e-12)


@pytest.mark.parametrize("order", [(150.0, -180.0), (-180.0, 150.0)])
def test_replay_reports_the_larger_deviation_in_either_order(order):
    result = replayed(2, {1: order[0], 5: order[1]})
    indexes = timing.replay_indexes(len(BOX.start()))
    assert result.worst_ppm == pytest.approx(-180.0, rel=1e-3)
    assert f"training point {indexes[1 if order[0] < 0 else 5]} " in result.worst


@pytest.mark.parametrize("garble", ["short", "non_finite"])
def test_replay_of_missing_or_garbled_values_fails(garble):
    fit = fit_on(BOX.start())
    indexes = timing.replay_indexes(len(fit.points))
    simulated = np.array([fit.values[index] for index in indexes])
    if garble == "short":
        simulated = simulated[:-1]
    else:
        simulated[1, 3] = np.nan
    with pytest.raises(SurrogateError):
        timing.judge_replay(fit, indexes, simulated, THRESHOLDS)


def test_replay_of_real_runs(tt_setup, tmp_path):
    # eight points run once into the module's cache, then replayed afresh on a cache of their own
    points = [(27.0, slew, load) for slew in (2e-11, 3e-10) for load in (1e-15, 4e-15, 1.5e-14, 5e-14)]
    fit = CellFit("inv_1", "tt", 1.8, BOX, timing.SEARCH_DRIVE, (), points)
    results = timing.simulate_at(tt_setup, "inv_1", "A", points, fit.drive)
    fit.values = [[timing.stored_value(result[quantity]) for quantity in COLUMNS] for result in results]
    fresh = replace(tt_setup, cache=Cache(tmp_path / "fresh"))
    result = timing.replay(fresh, fit)
    assert result.passed and abs(result.worst_ppm) < 1.0, result

    fit.values[6][2] *= 1 + 250e-6
    assert not timing.replay(fresh, fit).passed


# a fresh training judged off its grid

def test_off_grid_points_lie_in_the_first_middle_and_last_intervals():
    points = timing.off_grid_points(BOX)
    assert len(points) == 27 and timing.check_off_grid(BOX, points) == points
    temperatures = sorted({point[0] for point in points})
    slews, loads = sorted({point[1] for point in points}), sorted({point[2] for point in points})
    assert GRID_TEMPERATURES[0] < temperatures[0] < GRID_TEMPERATURES[1]
    assert GRID_TEMPERATURES[-2] < temperatures[-1] < GRID_TEMPERATURES[-1]
    for index, values in ((BOX.slews, slews), (BOX.loads, loads)):
        assert index[0] < values[0] < index[1] and index[-2] < values[-1] < index[-1]


@pytest.mark.parametrize("axis", [0, 1, 2])
@pytest.mark.parametrize("where", ["grid", "outside"])
def test_a_check_point_on_the_grid_or_outside_the_box_is_refused(axis, where):
    point = list(timing.off_grid_points(BOX)[13])
    grid = (GRID_TEMPERATURES, BOX.slews, BOX.loads)[axis]
    point[axis] = grid[3] if where == "grid" else grid[-1] * 1.01
    with pytest.raises(SurrogateError, match="on the training grid" if where == "grid" else "outside"):
        timing.check_off_grid(BOX, [timing.off_grid_points(BOX)[0], tuple(point)])


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fresh_training_check_just_past_its_bound(analytic_model, share, passed, sign):
    fit = CellFit("inv_1", "tt", 1.8, BOX, 2e4, ())
    fit.model = analytic_model
    points = timing.off_grid_points(BOX)
    predicted = analytic_model.predict(points)

    # every simulated value 0.5 of its bound from the prediction, and one at the given share
    simulated = predicted.copy()
    simulated[:, 2] = predicted[:, 2] / (1 + sign * 0.025)
    simulated[9, 1] = predicted[9, 1] - sign * share * timing.DELAY_FLOOR
    assert timing.bound(simulated[9, 1]) == timing.DELAY_FLOOR
    result = timing.judge_off_grid(fit, points, np.column_stack([simulated, np.zeros((len(points), 2))]))
    assert result.passed == passed
    assert result.worst_share == pytest.approx(share, rel=1e-6) and result.worst.startswith("cell_fall at 47 C")


def test_table_difference_of_a_surrogate_from_itself_is_zero(analytic_model):
    fit = CellFit("inv_1", "tt", 1.8, BOX, 2e4, ())
    fit.model = analytic_model
    assert timing.table_difference(fit, fit)[0] == 0.0


# max_capacitance on the surrogate

def test_max_capacitance_on_the_surrogate_meets_the_limit(analytic_model):
    fit = CellFit("inv_1", "tt", 1.8, BOX, 2e4, ())
    fit.model = analytic_model
    capacitance = timing.surrogate_max_capacitance(fit, 25.0, 1.5e-9)

    # the slower (fall) transition of the analytic cell reaches 1.5 ns at this load, solved from its formula
    expected = (1.5e-9 / 1.3 - 8e-12 - 0.1 * 1.5e-9) / 9e3
    assert capacitance == pytest.approx(expected, rel=0.01)


def test_max_capacitance_from_a_surrogate_against_a_direct_search(tt_setup):
    # a surrogate trained on the slowest input alone, at the search's temperature
    limit = tt_setup.header.default_max_transition_s
    box = Box(300e-15)
    points = [(27.0, limit, load) for load in np.geomspace(60e-15, 280e-15, 8)]
    results = timing.simulate(tt_setup, "inv_1", "A", [(slew, load) for _, slew, load in points], 2e4)
    values = np.array([[result[quantity] for quantity in QUANTITIES] for result in results])
    unit = box.unit(points)
    fitted = fitted_values(values, [limit] * len(points), False, tt_setup.thresholds)
    thetas = [fit_theta(unit, fitted[:, column]) for column in range(len(QUANTITIES))]
    fit = CellFit("inv_1", "tt", 1.8, box, 2e4, ())
    fit.model = TimingModel(box, points, values, False, tt_setup.thresholds, thetas)

    predicted = timing.surrogate_max_capacitance(fit, 27.0, limit)
    direct = timing.find_max_capacitance(tt_setup, "inv_1")
    assert abs(flow.capacitance_share(predicted, direct)) <= timing.MAX_CAPACITANCE_SHARE


@pytest.mark.parametrize("predicted, measured, passes", [(102.0, 100.0, True), (102.1, 100.0, False),
                                                         (98.0, 100.0, True), (97.9, 100.0, False)])
def test_max_capacitance_share_just_past_its_bound(predicted, measured, passes):
    share = flow.capacitance_share(predicted * 1e-15, measured * 1e-15)
    assert (abs(share) <= timing.MAX_CAPACITANCE_SHARE + 1e-12) == passes


def test_max_capacitance_share_refuses_a_missing_value():
    with pytest.raises(SurrogateError):
        flow.capacitance_share(0.0, 100e-15)


# corners and pending rows

def test_signoff_corners_follow_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt_025C_1v80"\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[corner]]\nname = "tt_047C_1v80"\n')
    assert [corner.name for corner in flow.signoff_corners("own.toml")] == ["tt_025C_1v80", "tt_047C_1v80"]


def test_configuration_of_every_corner_names_what_all_corners_writes(monkeypatch):
    monkeypatch.chdir(Path(__file__).parent.parent)
    assert ({corner.name for corner in flow.signoff_corners("signoff/umfit-all-corners.toml")}
            == {corner.name for corner in flow.all_corners()})


@pytest.mark.parametrize("text", ['include = "absent.toml"\n', "[[corner]\n", "kind = 'models'\n",
                                  '[[corner]]\nname = "nokit_025C_1v80"\n'])
def test_signoff_corners_fail_on_a_bad_configuration(tmp_path, monkeypatch, text):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "own.toml").write_text(text)
    with pytest.raises(KitError):
        flow.signoff_corners("own.toml")


def test_left_out_cells_must_stand_in_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("umfit:liberty:sky130_fd_sc_hd__xor2_1/tt_025C_1v80/present  its reason\n"
                       "umfit:liberty:sky130_fd_sc_hd__nor2_2/ss_125C_1v80/present  another corner\n")
    corners = [Corner("tt", 25, 1.8), Corner("tt", 47, 1.8)]
    keys = flow.left_out_keys(corners[0], [("xor2_1", "reason")])
    assert flow.corner_rows(keys, pending, corners) == []
    assert flow.corner_rows([], pending, corners) == [
        f"umfit:liberty:sky130_fd_sc_hd__xor2_1/tt_025C_1v80/present is built but still listed in {pending}"]
    missing = flow.left_out_keys(corners[1], [("inv_1", "reason")])
    assert flow.corner_rows(keys + missing, pending, corners) == [
        f"umfit:liberty:sky130_fd_sc_hd__inv_1/tt_047C_1v80/present is left out but not listed in {pending}"]


def test_max_capacitance_beyond_the_box_fails(analytic_model):
    # the box's top load bounds the search: the analytic cell reaches 1.5 ns only near 111 fF
    fit = CellFit("inv_1", "tt", 1.8, Box(50e-15), 2e4, ())
    fit.model = analytic_model
    with pytest.raises(SurrogateError, match="never reaches"):
        timing.surrogate_max_capacitance(fit, 25.0, 1.5e-9)


# stage slews of the pin capacitance

def test_stage_slews_reach_the_fixed_point_of_an_inverting_stage():
    # output rise = 10 ps + 0.5 of the input slew, output fall = 4 ps + 0.25 of it; an inverting stage feeds its
    # rising output to the next stage's rising input, which it made from a falling one
    def transitions(slew):
        return 10e-12 + 0.5 * slew, 4e-12 + 0.25 * slew

    rise, fall = timing.stage_slews(transitions, rises_with_input=False)
    # rise = 10 + 0.5 fall and fall = 4 + 0.25 rise: rise = 12 / 0.875 ps, fall = 4 + 3 / 0.875 ps
    assert rise == pytest.approx(12e-12 / 0.875, rel=2e-3)
    assert fall == pytest.approx(4e-12 + 3e-12 / 0.875, rel=2e-3)

    # a non-inverting stage pairs the edges the other way, which lands elsewhere
    same_rise, same_fall = timing.stage_slews(transitions, rises_with_input=True)
    assert same_rise == pytest.approx(20e-12, rel=2e-3) and same_fall == pytest.approx(4e-12 / 0.75, rel=2e-3)


def test_stage_slews_that_never_settle_fail():
    with pytest.raises(timing.CharacterizationError, match="did not settle"):
        timing.stage_slews(lambda slew: (2.5 * slew, 2.5 * slew), rises_with_input=False)


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan])
def test_stage_slews_refuse_a_transition_that_is_not_positive(bad):
    with pytest.raises(timing.CharacterizationError, match="not positive"):
        timing.stage_slews(lambda slew: (bad, 10e-12), rises_with_input=False)


@pytest.mark.parametrize("step, rounds", [(0.0009, 2), (0.0011, 3)])
def test_stage_slews_settle_within_their_share(step, rounds):
    # 30 ps gives 0.11% more, which is not settled; the next step is just inside or just past 0.1%
    outputs = {30e-12: 30e-12 * 1.0011}
    outputs[outputs[30e-12]] = outputs[30e-12] * (1 + step)
    seen = set()

    def transitions(slew):
        seen.add(slew)
        value = outputs.get(slew, slew)
        return value, value

    rise, _ = timing.stage_slews(transitions, rises_with_input=True)
    assert len(seen) == rounds
    assert rise == pytest.approx(30e-12 * 1.0011 * (1 + step), rel=1e-12)


def test_every_committed_surrogate_is_current(tmp_path):
    """An edit of the arc code or the decks leaves the committed surrogates stale, which umfit run refuses; this
    names it before a CI run does."""
    with Pool(tmp_path / "runs", workers=1) as pool:
        fits, problems = flow.committed_fits(pool, PROCESSES, 1.8, flow.CELLS)
    assert problems == []
    assert sum(len(items) for items in fits.values()) == len(PROCESSES) * len(flow.CELLS)
