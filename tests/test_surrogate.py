import numpy as np
import pytest

from umfit import devices, surrogate
from umfit.extract import KELVIN
from umfit.kit import KitError
from umfit.surrogate import (BUDGET, GRID, SCALARS, START, STOP_SHARE, TABLES, VTH_BOUND, Check, Curve, DeckFit,
                             DeviceModel, Prediction, Sample, SurrogateError, Table, component_count, current_bound,
                             inverse_temperature, load, misses, pick, save, scalar_share, spread_share, table_shares,
                             worst)

BOLTZMANN = 8.617333262e-5
TRAINING = (-40.0, -10.0, 27.0, 50.0, 75.0, 100.0, 125.0)
LAST_INTERVAL = (117.0, 121.0)
NFET = devices.device("nfet_01v8")

# every gate stays below VTH at 125 C, so each table is a pure exponential and no two points are equal
LINEAR_GATE = np.linspace(0.0, 0.35, 24)
SATURATION_GATE = np.linspace(0.03, 0.34, 30)
OUTPUT_GATE = np.linspace(0.1, 0.33, 20)


# synthetic device

def threshold(celsius):
    return 0.45 - 1.1e-3 * (celsius - 27) + 2.0e-6 * (celsius - 27) ** 2


def slope(celsius):
    return 1.3 + 1e-4 * (celsius - 27)


def subthreshold(gate, celsius, scale):
    kelvin = celsius + KELVIN
    return scale * (kelvin / 300) ** 2 * np.exp((gate - threshold(celsius)) / (slope(celsius) * BOLTZMANN * kelvin))


def measured(celsius):
    kelvin = celsius + KELVIN
    scalars = {"vth": threshold(celsius), "n": slope(celsius), "i_leak": float(subthreshold(0.0, celsius, 1e-6)),
               "i_on": 3e-4 * (300 / kelvin) ** 1.2, "gm_max": 2e-4 * (300 / kelvin) ** 1.5}
    tables = {"linear": subthreshold(LINEAR_GATE, celsius, 2e-7),
              "saturation": subthreshold(SATURATION_GATE, celsius, 1e-6),
              "output": subthreshold(OUTPUT_GATE, celsius, 5e-7)}
    return Sample(celsius, scalars, tables)


class Stub:
    """Predicts the synthetic device exactly but for a VTH error, with a chosen spread share at each temperature."""

    def __init__(self, spreads=(), vth_error=0.0, in_tables=False):
        self.spreads = dict(spreads)
        self.vth_error = vth_error
        self.in_tables = in_tables

    def spread_shares(self, temperatures):
        return np.array([spread_share(self.predict(temperature)) for temperature in temperatures])

    def predict(self, temperature):
        item = measured(temperature)
        spreads = {name: 0.0 for name in SCALARS}
        table_spreads = {name: np.zeros_like(values) for name, values in item.tables.items()}
        share = self.spreads.get(temperature, 0.0)
        if self.in_tables:
            table_spreads["saturation"][7] = share
        else:
            spreads["vth"] = share
        scalars = dict(item.scalars, vth=item.scalars["vth"] + self.vth_error)
        return Prediction(scalars, spreads, item.tables, table_spreads)


def stub_fit(temperatures, models):
    fit = DeckFit("tt", "short", {name: [measured(value) for value in temperatures] for name in models})
    fit.fit(models)
    return fit


@pytest.fixture(scope="module")
def start_fit():
    decks = [(value, f"{index}" * 64) for index, value in enumerate(START)]
    fit = DeckFit("tt", "short", {NFET.name: [measured(value) for value in START]}, decks=decks)
    fit.fit()
    return fit


# curves and models

def test_curve_holds_vth_within_5_mv_between_training_temperatures():
    curve = Curve(TRAINING, threshold(np.array(TRAINING)))
    unseen = np.array((-33.0, -7.0, 18.0, 47.0, 73.0, 98.0) + LAST_INTERVAL)
    predicted, _ = curve.predict(unseen)
    assert np.abs(predicted - threshold(unseen)).max() < VTH_BOUND


def test_device_model_holds_tables_in_the_last_interval():
    model = DeviceModel([measured(value) for value in (-40.0, 10.0, 60.0, 100.0, 125.0)])
    for temperature in LAST_INTERVAL:
        prediction, truth = model.predict(temperature), measured(temperature)
        for name in TABLES:
            assert table_shares(prediction.tables[name], truth.tables[name]).max() <= 1.0


def test_spreads_in_one_pass_match_the_prediction_at_each_temperature(start_fit):
    model = start_fit.models[NFET.name]
    temperatures = [-40.0, -12.5, 33.0, 124.0]

    shares = model.spread_shares(temperatures)

    assert shares.tolist() == pytest.approx([spread_share(model.predict(value)) for value in temperatures], rel=1e-9)


def test_plotted_curves_match_the_prediction_at_each_temperature(start_fit):
    model = start_fit.models[NFET.name]
    temperatures = np.array((-40.0, -12.5, 33.0, 124.0))

    curves = model.scalar_curves(temperatures)

    for index, temperature in enumerate(temperatures):
        single = model.predict(temperature, tables=False).scalars
        for name in SCALARS:
            assert curves[name][index] == pytest.approx(single[name], rel=1e-9)


@pytest.mark.parametrize("temperature", [-40.5, 125.5])
def test_model_refuses_temperatures_outside_the_models(start_fit, temperature):
    model = next(iter(start_fit.models.values()))
    with pytest.raises(KitError):
        model.predict(temperature)
    assert model.predict(temperature + (0.5 if temperature < 0 else -0.5)).scalars["vth"] > 0


# bounds

def test_current_bound_is_five_percent_above_100_pa():
    inside, past = 1e-9 * 1.0499, 1e-9 * 1.0501
    assert scalar_share("i_leak", inside, 1e-9) < 1.0 < scalar_share("i_leak", past, 1e-9)
    assert table_shares([inside], [1e-9])[0] < 1.0 < table_shares([past], [1e-9])[0]


def test_current_bound_is_5_pa_below_100_pa():
    inside, past = 1e-12 + 4.99e-12, 1e-12 + 5.01e-12
    assert current_bound(1e-12) == 5e-12
    assert scalar_share("i_leak", inside, 1e-12) < 1.0 < scalar_share("i_leak", past, 1e-12)
    assert table_shares([inside], [1e-12])[0] < 1.0 < table_shares([past], [1e-12])[0]


def test_vth_and_n_bounds():
    assert scalar_share("vth", 0.45499, 0.45) < 1.0 < scalar_share("vth", 0.45501, 0.45)
    assert scalar_share("n", 1.3199, 1.3) < 1.0 < scalar_share("n", 1.3201, 1.3)


def test_i_on_has_no_5_pa_floor():
    assert scalar_share("i_on", 2e-12, 1e-12) == pytest.approx(20.0)


# picks and budget

@pytest.mark.parametrize("shares", [{50.0: 0.3, 100.0: 0.8}, {50.0: 0.8, 100.0: 0.3}])
@pytest.mark.parametrize("candidates", [[50.0, 100.0], [100.0, 50.0]])
def test_pick_takes_the_larger_spread(shares, candidates):
    expected = max(shares, key=shares.get)
    assert pick([Stub(shares)], candidates) == (expected, 0.8)


def test_pick_follows_the_worst_device_in_either_order():
    calm, wide = Stub({50.0: 0.2, 100.0: 0.3}), Stub({50.0: 0.9, 100.0: 0.1}, in_tables=True)
    assert pick([calm, wide], [50.0, 100.0]) == (50.0, 0.9)
    assert pick([wide, calm], [100.0, 50.0]) == (50.0, 0.9)


def test_pick_takes_the_lowest_of_equal_spreads():
    assert pick([Stub({50.0: 0.4, 100.0: 0.4})], [100.0, 50.0]) == (50.0, 0.4)


def test_budget_spent_at_seven_temperatures():
    fit = stub_fit(TRAINING, {NFET.name: Stub()})
    assert len(fit.temperatures) == BUDGET
    assert fit.choose() is None
    assert fit.stopped == "budget"
    with pytest.raises(SurrogateError, match="budget"):
        fit.add(60.0, 0.5, {NFET.name: measured(60.0)})


def test_six_temperatures_still_choose():
    fit = stub_fit(TRAINING[:6], {NFET.name: Stub({60.0: 0.7})})
    assert 60.0 in GRID
    assert fit.choose() == (60.0, 0.7)
    assert fit.stopped == ""


# stopping

@pytest.mark.parametrize("error, stopped", [(VTH_BOUND / 3 + 1e-6, ""), (VTH_BOUND / 3 - 1e-6, "converged")])
def test_stopping_at_a_third_of_the_bound(error, stopped):
    fit = stub_fit(START, {NFET.name: Stub(vth_error=error)})
    share = fit.add(60.0, 0.5, {NFET.name: measured(60.0)})
    assert (share > STOP_SHARE) == (stopped == "")
    assert fit.stopped == stopped
    assert fit.temperatures == (-40.0, 27.0, 60.0, 125.0)


@pytest.mark.parametrize("names", [("nfet_01v8", "pfet_01v8"), ("pfet_01v8", "nfet_01v8")])
def test_stopping_follows_the_worst_device(names):
    vth_errors = {"nfet_01v8": 1e-3, "pfet_01v8": 2e-3}
    fit = stub_fit(START, {name: Stub(vth_error=vth_errors[name]) for name in names})
    fit.add(60.0, 0.5, {name: measured(60.0) for name in names})
    assert fit.stopped == ""
    assert fit.rounds[-1].worst == "pfet_01v8 VTH"
    assert fit.rounds[-1].measured == pytest.approx(0.4)


# component count

COMPONENT_TEMPERATURES = (-40.0, -19.0, 6.0, 37.0, 76.0, 125.0)
UNIT = np.linspace(-1.0, 1.0, 30)
SHAPES = (UNIT, 1.5 * UNIT ** 2 - 0.5, 2.5 * UNIT ** 3 - 1.5 * UNIT)


def three_components(celsius):
    # the temperatures are evenly spaced in 1000/T, and z runs from -1 at 125 C to 1 at -40 C
    cold, hot = inverse_temperature(-40.0), inverse_temperature(125.0)
    z = (2 * inverse_temperature(celsius) - cold - hot) / (cold - hot)
    return 10 ** (-7.0 + z * SHAPES[0] + 0.04 * z ** 2 * SHAPES[1] + 0.04 * np.sin(np.pi * z) * SHAPES[2])


def test_component_count_keeps_the_third_component():
    tables = [three_components(value) for value in COMPONENT_TEMPERATURES]
    count, tried = component_count(COMPONENT_TEMPERATURES, tables)
    assert tried[2] > 1.0
    assert count >= 3
    assert tried[count] <= 1.0


@pytest.mark.parametrize("margin, expected", [(1.001, 2), (0.999, 3)])
def test_count_that_cannot_rebuild_its_tables_is_not_taken(monkeypatch, margin, expected):
    tables = np.array([three_components(value) for value in COMPONENT_TEMPERATURES])
    rebuilt = surrogate.reconstruction(tables, 2)
    assert surrogate.reconstruction(tables, len(tables) - 1) < 1e-6
    assert rebuilt < surrogate.reconstruction(tables, 1)

    # leave-one-out errors that favour two components, then three
    errors = {2: 0.5, 3: 0.6}
    monkeypatch.setattr(surrogate, "leave_one_out",
                        lambda temperatures, currents, dropped, theta=None: errors.get(len(tables) - 1 - dropped, 0.9))
    monkeypatch.setattr(surrogate, "REBUILT_SHARE", margin * rebuilt)
    count, _ = component_count(COMPONENT_TEMPERATURES, tables)
    assert count == expected


def test_model_refuses_tables_of_unequal_length():
    samples = [measured(value) for value in START]
    samples[1].tables["linear"] = samples[1].tables["linear"][:-1]
    with pytest.raises(SurrogateError, match="linear"):
        DeviceModel(samples)


def test_model_refuses_a_missing_table():
    samples = [measured(value) for value in START]
    del samples[1].tables["linear"]
    with pytest.raises(SurrogateError):
        DeviceModel(samples)


def test_fewer_tables_than_temperatures_are_refused():
    tables = [three_components(value) for value in START[:2]]
    with pytest.raises(SurrogateError):
        component_count(START, tables)
    with pytest.raises(SurrogateError):
        Table(START, tables, 1)


def test_component_count_refuses_tables_of_unequal_length():
    tables = [three_components(value) for value in START]
    tables[1] = tables[1][:-1]
    with pytest.raises(SurrogateError):
        component_count(START, tables)


def test_table_refuses_tables_of_unequal_length():
    tables = [three_components(value) for value in START]
    tables[1] = tables[1][:-1]
    with pytest.raises(SurrogateError):
        Table(START, tables, 1)


# validation figures

def check(figure, predicted, simulated, temperature=117.0, device=NFET, process="tt"):
    return Check(figure, device.name, "short", process, f"{device.name} {device.size_text('short')} at {process}",
                 temperature, predicted, simulated, scalar_share(figure, predicted, simulated))


def test_vth_check_by_hand():
    item = check("vth", 0.4521, 0.4490)
    assert item.share == pytest.approx(0.62)
    assert item.passed
    text = str(item)
    for part in ("nfet_01v8", "at tt", "117 C", "+3.10 mV"):
        assert part in text


def test_current_checks_by_hand():
    assert check("i_on", 1.05e-4, 1.0e-4).share == pytest.approx(1.0)
    assert check("i_leak", 2e-12, 6e-12).share == pytest.approx(0.8)


def test_worst_takes_the_larger_share_in_either_order():
    low, high = check("vth", 0.4510, 0.4490), check("vth", 0.4560, 0.4490)
    assert worst([low, high]) is high
    assert worst([high, low]) is high


def test_misses_give_one_line_for_a_figure_out_at_two_of_three_temperatures():
    pfet = devices.device("pfet_01v8")
    out = [check("vth", 0.4490 + error, 0.4490, temperature)
           for temperature, error in ((-33.0, 7e-3), (47.0, 2e-3), (117.0, 9e-3))]
    passing = [check("n", 1.31, 1.30, temperature) for temperature in (-33.0, 47.0, 117.0)]
    passing += [check("vth", 0.4510, 0.4490, temperature, pfet) for temperature in (-33.0, 47.0, 117.0)]
    lines = misses(out + passing)
    assert len(lines) == 1
    assert lines[0].startswith(str(out[2]))
    assert lines[0].endswith("2 of 3 temperatures out")
    assert misses(passing) == []


# files

def test_save_and_load_give_the_same_predictions(tmp_path, start_fit):
    save(tmp_path, start_fit)
    loaded = load(tmp_path, "tt", "short", [NFET.name])
    assert loaded.temperatures == start_fit.temperatures
    assert loaded.decks == start_fit.decks
    assert not loaded.needs_fit
    for temperature in (-7.0, 73.0, 117.0):
        before, after = start_fit.models[NFET.name].predict(temperature), loaded.models[NFET.name].predict(temperature)
        for name in SCALARS:
            assert np.allclose(after.scalars[name], before.scalars[name], rtol=1e-9, atol=0)
            assert np.allclose(after.spreads[name], before.spreads[name], rtol=1e-9, atol=1e-12)
        for name in TABLES:
            assert np.allclose(after.tables[name], before.tables[name], rtol=1e-9, atol=0)
            assert np.allclose(after.table_spreads[name], before.table_spreads[name], rtol=1e-9, atol=1e-12)


def test_load_of_a_missing_file(tmp_path):
    with pytest.raises(SurrogateError, match="missing"):
        load(tmp_path, "tt", "short", [NFET.name])


def test_load_of_garbled_json(tmp_path, start_fit):
    save(tmp_path, start_fit)
    (tmp_path / "tt_short.json").write_text('{"process": "tt", "geometry": ')
    with pytest.raises(SurrogateError, match="unreadable"):
        load(tmp_path, "tt", "short", [NFET.name])


def test_load_of_an_npz_without_a_table(tmp_path, start_fit):
    save(tmp_path, start_fit)
    path = tmp_path / "tt_short.npz"
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files if name != f"{NFET.name}/27/output"}
    np.savez(path, **arrays)
    with pytest.raises(SurrogateError, match="27/output"):
        load(tmp_path, "tt", "short", [NFET.name])


# training samples

def sweep_extraction(values, scale=1.0):
    gate = devices.gate_voltages(NFET)
    drain, gates = devices.drain_voltages(NFET), devices.output_gates(NFET)
    linear = scale * subthreshold(gate, 27.0, 1.0)
    output = np.tile(1e-6 * (drain + 0.01), (gates.size, 1))
    sweep = devices.make_sweep(NFET, "short", "tt", 27.0, linear, linear, output)
    return type("Extraction", (), {"sweep": sweep, "values": values})()


FIGURES_AT_27C = {"vth": 0.45, "n": 1.4, "i_leak": 3e-12, "i_on": 5e-4, "gm_max": 2e-4}


def test_sample_of_a_full_extraction():
    item = surrogate.sample(sweep_extraction(dict(FIGURES_AT_27C)))
    assert item.scalars == FIGURES_AT_27C
    assert item.tables["output"].size == devices.OUTPUT_CURVES * (devices.drain_voltages(NFET).size - 1)


def test_sample_with_a_rejected_fit_fails():
    with pytest.raises(SurrogateError, match="n not accepted"):
        surrogate.sample(sweep_extraction(dict(FIGURES_AT_27C, n=None)))


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_sample_with_a_current_that_is_not_positive_fails(scale):
    with pytest.raises(SurrogateError, match="not positive"):
        surrogate.sample(sweep_extraction(dict(FIGURES_AT_27C), scale))
