import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from umfit import chain, devices, extract, invert
from umfit.cache import Cache
from umfit.kit import Kit, KitError
from umfit.pool import Pool
from umfit.session import batch_deck
from umfit.spice import MeasurementError, run_deck

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests/cases/map"
COMMITTED = ROOT / invert.COMMITTED


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    return invert.extract_netlists(folder=folder / "netlists", log_folder=folder / "log")


@pytest.fixture
def setup(tmp_path, netlists):
    with Pool(tmp_path / "runs", workers=2) as pool:
        yield invert.Setup(Kit(), pool, Cache(tmp_path / "cache"), tmp_path / "map", netlists,
                           invert.prepare_models(Kit(), tmp_path / "map"))


# the kit's switches and a sample's parameter file

def test_parameter_file_against_a_hand_written_one():
    text = (CASES / "parameters_fet.spice").read_text()
    lines = invert.parameter_lines(text, {"sw_vth0_sky130_fd_pr__nfet_01v8": 0.0125, "sw_polycd": -4.25e-9}, "case")
    assert "\n".join(lines) + "\n" == (CASES / "parameters_fet_set.spice").read_text()


def test_switch_the_parameter_file_lacks_is_refused():
    text = (CASES / "parameters_fet.spice").read_text()
    with pytest.raises(KitError, match="has no switch sw_vth0_nokit"):
        invert.parameter_lines(text, {"sw_vth0_nokit": 0.01}, "case")


def test_switch_set_twice_is_refused():
    text = (CASES / "parameters_fet.spice").read_text()
    text += ".param sw_polycd = {0.0+corner_factor*1e-9}\n"
    with pytest.raises(KitError, match="sets sw_polycd twice"):
        invert.switch_lines(text, ["sw_polycd"], "case")


def test_non_finite_switch_value_is_refused():
    text = (CASES / "parameters_fet.spice").read_text()
    with pytest.raises(KitError, match="not finite"):
        invert.parameter_lines(text, {"sw_polycd": math.nan}, "case")


def test_corner_switches_read_from_the_kit():
    # the moves that parameters_fet_ff.spice and parameters_fet_sf.spice write after corner_factor
    kit = Kit()
    ff, sf = invert.read_switches(kit, "ff"), invert.read_switches(kit, "sf")
    assert ff["sw_vth0_sky130_fd_pr__nfet_01v8"] == pytest.approx(-0.015)
    assert ff["sw_vth0_sky130_fd_pr__pfet_01v8_hvt"] == pytest.approx(0.02)
    assert ff["sw_tox_lv_corner"] == pytest.approx(4.148e-9 - 1.48e-10)
    assert ff["sw_polycd"] == pytest.approx(-5.5e-9)
    assert sf["sw_nsd_pw_cj"] == pytest.approx(0.00135 - 0.00031)
    assert sf["sw_psd_nw_cj"] == pytest.approx(0.0007408 + 6.73e-5)


def test_garbled_corner_value_is_refused(tmp_path):
    kit = Kit()
    root = tmp_path / "kit"
    (root / "sky130A/libs.tech/combined/continuous").mkdir(parents=True)
    (root / "sky130A/libs.tech/combined/sky130.lib.spice").write_text(
        ".lib ff\n.param corner_factor=1\n.endl ff\n")
    text = invert.parameter_path(kit, "ff").read_text().replace("{0.0+corner_factor*-5.5e-09}", "{-5.5e-09}")
    (root / "sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice").write_text(text)
    with pytest.raises(KitError, match="sw_polycd.*is not"):
        invert.read_switches(Kit(root, "sky130A"), "ff")


def test_corner_factor_missing_is_refused(tmp_path):
    root = tmp_path / "kit"
    (root / "sky130A/libs.tech/combined").mkdir(parents=True)
    (root / "sky130A/libs.tech/combined/sky130.lib.spice").write_text(".lib ff\n.endl ff\n")
    with pytest.raises(KitError, match="corner_factor 0 times"):
        invert.corner_factor(Kit(root, "sky130A"), "ff")


def test_box_is_the_corner_span_widened_by_a_quarter_on_each_side():
    corners = {process: {name: 0.0 for name in invert.SWITCHES} for process in ("tt", "ff", "ss")}
    corners["ff"]["sw_polycd"], corners["ss"]["sw_polycd"] = -4e-9, 8e-9
    for index, name in enumerate(invert.SWITCHES):
        if name != "sw_polycd":
            corners["ff"][name], corners["ss"][name] = -1.0 - index, 1.0
    low, high = invert.sample_box(corners)
    position = invert.SWITCHES.index("sw_polycd")
    assert (low[position], high[position]) == pytest.approx((-7e-9, 11e-9))
    assert (low[-1], high[-1]) == invert.WIRING_RANGE


def test_switch_without_a_span_is_refused():
    corners = {process: {name: 1.0 for name in invert.SWITCHES} for process in ("tt", "ff")}
    with pytest.raises(KitError, match="spans no box"):
        invert.sample_box(corners)


def test_samples_are_fixed_by_the_seed_and_fill_every_stratum():
    low, high = np.zeros(8), np.ones(8)
    first, second = invert.latin_hypercube(low, high), invert.latin_hypercube(low, high)
    np.testing.assert_array_equal(first, second)
    for column in first.T:
        assert sorted(np.floor(column * invert.SAMPLES).astype(int)) == list(range(invert.SAMPLES))


def test_a_sample_on_a_named_corner_is_refused():
    corners = invert.corner_switches(Kit())
    low, high = invert.sample_box(corners)
    values = invert.latin_hypercube(low, high, 10)
    values[4, :len(invert.SWITCHES)] = [corners["ss"][name] for name in invert.SWITCHES]
    with pytest.raises(invert.MapError, match="sample_004 is the ss corner"):
        invert.check_samples(values, corners)


def test_model_cards_hold_the_two_transistors_alone():
    cards = invert.model_cards(Kit())
    assert re.findall(r"^\.subckt\s+(\S+)", cards, re.M) == ["sky130_fd_pr__nfet_01v8",
                                                              "sky130_fd_pr__pfet_01v8_hvt"]
    with pytest.raises(KitError, match="no subcircuit sky130_fd_pr__nokit"):
        invert.model_cards(Kit(), ("sky130_fd_pr__nokit",))


# circuits

def test_ring_side_inputs_tied_to_their_rails(netlists):
    nand, = [line for line in invert.ring_instances(Kit(), "nand2_1", netlists["nand2_1"]) if line.startswith("x0 ")]
    nor, = [line for line in invert.ring_instances(Kit(), "nor2_2", netlists["nor2_2"]) if line.startswith("x2 ")]
    # ports A B VGND VNB VPB VPWR Y
    assert nand.split() == ["x0", "n4", "vpwr", "0", "0", "vpwr", "vpwr", "n0", "sky130_fd_sc_hd__nand2_1"]
    assert nor.split() == ["x2", "n1", "0", "0", "0", "vpwr", "vpwr", "n2", "sky130_fd_sc_hd__nor2_2"]


def test_netlist_in_another_port_order_is_refused(netlists, tmp_path):
    text = netlists["inv_1"].read_text().replace(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
                                                 ".subckt sky130_fd_sc_hd__inv_1 Y VGND VNB VPB VPWR A")
    path = tmp_path / "inv_1.spice"
    path.write_text(text)
    with pytest.raises(invert.MapError, match="are not the kit's"):
        invert.ring_instances(Kit(), "inv_1", path)


def test_even_ring_and_negative_wiring_are_refused(netlists):
    models = invert.Models(Kit(), Path("cards.spice").resolve())
    with pytest.raises(invert.MapError, match="odd count"):
        invert.map_circuit(models, "sample.spice", "case", "inv_1", netlists["inv_1"], 1e-15, count=4)
    with pytest.raises(invert.MapError, match="wiring capacitance"):
        invert.map_circuit(models, "sample.spice", "case", "inv_1", netlists["inv_1"], -1e-15)


def test_sample_circuit_loads_its_own_parameter_file_and_the_cards(setup):
    values = invert.typical_values(setup.kit)
    circuit = invert.circuits_for(setup, "case", values, ("inv_1",))["inv_1"]
    parameters = (setup.folder / "parameters/case.spice").resolve()
    assert f'.include "{parameters}"' in circuit.text
    assert f'.include "{setup.models.cards}"' in circuit.text
    assert "models_fet.spice" not in circuit.text and "parameters_fet_tt" not in circuit.text
    assert parameters in circuit.model_files
    assert circuit.text.count("cwire") == invert.STAGES


# the map's models against the kit's whole library

def test_corner_parameter_files_and_cards_reproduce_the_kit_corners(setup):
    """tt and ff switch values in the tt parameter file, with the two transistors' cards, against the kit's whole
    library at tt and ff: the ring and both transistors' ID-VG within 1 ppm."""
    jobs, labels = [], []
    for process in ("tt", "ff"):
        switches = invert.read_switches(setup.kit, process)
        ours = invert.circuits_for(setup, f"corner_{process}", [switches[name] for name in invert.SWITCHES] + [1e-15],
                                   ("inv_1",))["inv_1"]
        kit = invert.kit_circuit(setup.kit, process, "inv_1", setup.netlists["inv_1"], 1e-15)
        for which, circuit in (("map", ours), ("kit", kit)):
            jobs += [(circuit, invert.timed_request("inv_1", 27.0, 1.8, 4.7e-10)),
                     (circuit, invert.sweep_request("inv_1", 27.0))]
            labels += [(process, which, "ring"), (process, which, "sweep")]
    results = dict(zip(labels, setup.pool.run(jobs, setup.cache, "test")))
    for process in ("tt", "ff"):
        ring = results[(process, "map", "ring")]["period"], results[(process, "kit", "ring")]["period"]
        assert ring[0] == pytest.approx(ring[1], rel=1e-6)
        for name in invert.TRANSISTORS:
            ours, kit = (np.asarray(results[(process, which, "sweep")][name]) for which in ("map", "kit"))
            assert np.max(np.abs(ours - kit)) <= 1e-6 * np.max(np.abs(kit))
    # and ff is not tt
    assert results[("ff", "map", "ring")]["period"] < 0.95 * results[("tt", "map", "ring")]["period"]


def test_map_transistors_give_the_device_sweep_parameters(setup):
    """VTH and gm_max of both transistors from the map's inv_1 circuit against umfit sweep's own circuit of the short
    devices at tt 27 C, a second simulation in another circuit. That circuit solves at ngspice's default reltol
    (1e-3) and gmin 1e-17 S against the map's 1e-4 and 1e-12 S, which moved VTH by 7.5 uV and gm_max by 195 ppm
    in the first run, so VTH is compared within 0.1 mV, a hundredth of the inversion's bound, and gm_max within
    that reltol."""
    circuit = invert.circuits_for(setup, "typical", invert.typical_values(setup.kit), ("inv_1",))["inv_1"]
    ours = invert.device_parameters(setup.pool.run([(circuit, invert.sweep_request("inv_1", 27.0))], setup.cache,
                                                   "test")[0], "test")
    plan = devices.SweepPlan(setup.kit, setup.pool, setup.cache, (27.0,))
    sweeps, failures = devices.run_sweeps(plan, ("tt",), ("short",))
    assert not failures
    for name in invert.TRANSISTORS:
        sweep, = [item for item in sweeps if item.device.name == name]
        theirs = extract.extract(sweep).values
        assert ours[name]["vth"] == pytest.approx(theirs["vth"], abs=1e-4)
        assert ours[name]["gm_max"] == pytest.approx(theirs["gm_max"], rel=1e-3)


# the period of a ring

def test_period_of_a_synthetic_ring_waveform():
    period = 1.234e-9
    time_points = np.linspace(0.0, 5 * period, 5001)
    # a clipped sine that starts low, so its rises lie at a quarter period less than each whole period
    voltage = np.clip(0.9 + 1.2 * np.sin(2 * np.pi * time_points / period - np.pi / 2), 0.0, 1.8)
    assert chain.ring_period(time_points, voltage, 1.8, invert.PERIODS) == pytest.approx(period, rel=1e-6)


def test_period_taken_from_the_last_rises_after_a_slow_start():
    time_points = np.linspace(0.0, 10e-9, 20001)
    # the first period lasts 3 ns, the settled ones 1.75 ns
    edges = [0.0, 3e-9, 4.75e-9, 6.5e-9, 8.25e-9, 10e-9]
    phase = np.interp(time_points, edges, np.arange(len(edges)))
    voltage = np.clip(0.9 - 1.2 * np.cos(2 * np.pi * phase), 0.0, 1.8)
    assert chain.ring_period(time_points, voltage, 1.8, invert.PERIODS) == pytest.approx(1.75e-9, rel=1e-4)


def test_ring_that_does_not_start_fails():
    time_points = np.linspace(0.0, 5e-9, 1001)
    with pytest.raises(MeasurementError, match="does not oscillate"):
        chain.ring_period(time_points, 0.9 + 0.0 * time_points, 1.8, invert.PERIODS)
    # one rise and a decay: too few rises
    voltage = 0.9 + 0.9 * np.exp(-time_points / 1e-9) * np.sin(2 * np.pi * time_points / 2e-9)
    with pytest.raises(MeasurementError, match="does not oscillate"):
        chain.ring_period(time_points, voltage, 1.8, invert.PERIODS)


def test_ring_that_swings_short_of_the_rails_fails():
    time_points = np.linspace(0.0, 5e-9, 5001)
    voltage = 0.9 + 0.5 * np.sin(2 * np.pi * time_points / 1e-9)
    with pytest.raises(MeasurementError, match="rail to rail"):
        chain.ring_period(time_points, voltage, 1.8, invert.PERIODS)


def test_map_period_against_ngspice_measure(setup, tmp_path):
    """The period of a map request against ngspice's own `meas` of the same deck, a second measurement: a factor
    of two, a falling edge taken for a rising one or an early period would differ by far more than 100 ppm."""
    circuit = invert.circuits_for(setup, "typical", invert.typical_values(setup.kit), ("nand2_1",))["nand2_1"]
    request = invert.timed_request("nand2_1", 70.0, 1.5, 9.1e-10)
    ours = setup.pool.run([(circuit, request)], setup.cache, "test")[0]["period"]
    control = request.text.replace("wrdata ring.txt v(n0)", "meas tran early when v(n0)=0.75 rise=2\n"
                                   "meas tran late when v(n0)=0.75 rise=4\nprint (late-early)/2")
    log = run_deck(batch_deck(circuit.text, control), tmp_path / "meas")
    measured = float(re.search(r"\(late-early\)/2\s*=\s*(\S+)", log).group(1))
    assert ours == pytest.approx(measured, rel=1e-4)


def test_sweep_of_other_points_than_planned_fails(tmp_path):
    from umfit.spice import SimulationError
    gate = np.round(np.arange(-1.0, 1.8001, 0.005), 9)
    rows = ["v-sweep i(vid_nfet_01v8) i(vid_pfet_01v8_hvt)"]
    rows += [f"{value:.6e} {1e-6 * value:.6e} {-1e-6 * value:.6e}" for value in gate[:-1]]
    (tmp_path / "idvg.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(SimulationError, match="does not match the plan"):
        devices.measure_curves(tmp_path, "", invert.TRANSISTORS, gate)
    (tmp_path / "idvg.txt").write_text("\n".join(rows[:5] + ["0.1 1e-6 x"]) + "\n")
    with pytest.raises(SimulationError, match="unparsed"):
        devices.measure_curves(tmp_path, "", invert.TRANSISTORS, gate)


def test_extraction_that_cannot_run_fails(tmp_path):
    with pytest.raises(invert.MapError, match="exited with"):
        invert.extract_netlists(("inv_1",), tmp_path / "netlists", "signoff/nokit.toml", tmp_path / "log")


# regressions

def test_regression_recovers_the_coefficients_of_a_quadratic():
    rng = np.random.default_rng(5)
    u = rng.uniform(-1, 1, (60, 8))
    truth = np.round(rng.normal(0, 1, len(invert.term_names())), 3)
    fit = invert.fit_quadratic(u, invert.quadratic_terms(u) @ truth)
    np.testing.assert_allclose(fit.coefficients, truth, atol=5e-4)
    assert fit.worst < 1e-9


def test_cross_validated_residuals_match_refits_without_each_sample():
    rng = np.random.default_rng(6)
    u = rng.uniform(-1, 1, (50, 8))
    y = np.sin(u[:, 0]) + u[:, 1] ** 3 + 0.1 * u[:, 2] * u[:, 3] * u[:, 4]
    fit = invert.fit_quadratic(u, y)
    for index in (0, 17, 49):
        keep = np.arange(50) != index
        others = invert.fit_quadratic(u[keep], y[keep])
        expected = y[index] - invert.predict(others.coefficients, u[index:index + 1])[0]
        assert fit.cross_validated[index] == pytest.approx(expected, rel=1e-8)


def test_regression_with_too_few_samples_or_a_missing_value_fails():
    u = np.random.default_rng(7).uniform(-1, 1, (45, 8))
    with pytest.raises(invert.MapError, match="45 samples for 45 terms"):
        invert.fit_quadratic(u, np.zeros(45))
    u = np.random.default_rng(7).uniform(-1, 1, (50, 8))
    y = np.zeros(50)
    y[3] = math.nan
    with pytest.raises(invert.MapError, match="missing or not finite"):
        invert.fit_quadratic(u, y)


# switch moves

def moves_of(ppms):
    reference = 2e9
    return {"condition": list(invert.MOVE_CONDITION), "reference": {"frequency": reference},
            "switches": {name: {"value": 1.0, "frequency": reference * math.exp(ppm * 1e-6)}
                         for name, ppm in zip(invert.SWITCHES, ppms)}}


def test_a_switch_that_moves_the_ring_just_past_the_limit_passes_and_just_short_fails():
    assert invert.move_misses(moves_of([1001.0, -1001.0] + [5000.0] * 5)) == []
    misses = invert.move_misses(moves_of([999.0, -999.0] + [5000.0] * 5))
    assert len(misses) == 2
    assert misses[0].startswith(invert.SWITCHES[0]) and misses[1].startswith(invert.SWITCHES[1])


def test_least_move_in_both_orders():
    moves = moves_of([3000.0, -2000.0, 5000.0, 5000.0, 5000.0, 5000.0, 2500.0])
    assert invert.least_move(moves) == (invert.SWITCHES[1], pytest.approx(2000.0))
    moves = moves_of([3000.0, 2500.0, 5000.0, 5000.0, 5000.0, 5000.0, -2000.0])
    assert invert.least_move(moves) == (invert.SWITCHES[6], pytest.approx(2000.0))


def test_a_switch_without_a_frequency_fails():
    moves = moves_of([5000.0] * 7)
    moves["switches"]["sw_polycd"]["frequency"] = None
    assert invert.move_misses(moves) == ["sw_polycd: no frequency to compare"]


def test_widest_sample_value_of_each_switch():
    kit = Kit()
    base = invert.typical_values(kit)
    values = np.array([base, base, base], dtype=float)
    position = invert.SWITCHES.index("sw_polycd")
    values[0, position], values[1, position], values[2, position] = 3e-9, -7e-9, 7e-9
    sample, point = invert.move_points(kit, values)["sw_polycd"]
    # equal distances on either side: the first
    assert (sample, point[position]) == (1, -7e-9)
    assert point[:position] == base[:position] and point[position + 1:] == base[position + 1:]
    values[2, position] = 7.5e-9
    assert invert.move_points(kit, values)["sw_polycd"][0] == 2


# the replay

def test_replay_just_past_the_bound_fails_and_within_it_passes():
    within = [invert.Comparison("a", 1.0, 1.0 + 199.9e-6), invert.Comparison("b", 1.0, 1.0 - 199.9e-6)]
    past = [invert.Comparison("c", 1.0, 1.0 + 200.1e-6), invert.Comparison("d", 1.0, 1.0 - 200.1e-6)]
    assert invert.replay_misses(within) == []
    assert [line.split(":")[0] for line in invert.replay_misses(within + past)] == ["c", "d"]


def test_replay_of_a_value_that_is_not_a_number_fails():
    assert invert.replay_misses([invert.Comparison("a", 1.0, math.nan)])
    assert invert.replay_misses([invert.Comparison("a", 0.0, 1.0)])


def test_worst_comparison_in_both_orders():
    small, large = invert.Comparison("small", 1.0, 1.0 + 5e-6), invert.Comparison("large", 1.0, 1.0 - 9e-6)
    assert invert.worst_comparison([small, large]).what == "large"
    assert invert.worst_comparison([large, small]).what == "large"
    with pytest.raises(invert.MapError, match="nothing was replayed"):
        invert.worst_comparison([])


def test_replay_pairs_are_fixed_and_cover_every_ring():
    pairs = invert.replay_pairs(96)
    assert pairs == invert.replay_pairs(96)
    assert len(pairs) == 8 and len({sample for sample, _ in pairs}) == 8
    assert {name for _, name in pairs} == set(invert.RINGS)
    assert pairs[0][0] == 0 and pairs[-1][0] == 95
    with pytest.raises(invert.MapError, match="too small"):
        invert.replay_pairs(7)


# the committed file

def committed():
    return json.loads(COMMITTED.read_text())


def test_committed_map_reads_and_names_its_generator():
    data = invert.read_map(COMMITTED)
    assert data["generator"] == f"umfit map --samples {invert.SAMPLES}"
    assert len(data["samples"]) == invert.SAMPLES
    assert data["replay"] == [list(pair) for pair in invert.replay_pairs(invert.SAMPLES)]


def test_committed_map_samples_are_those_of_the_seed():
    data = committed()
    corners = invert.corner_switches(Kit())
    low, high = invert.sample_box(corners)
    np.testing.assert_array_equal(np.array([sample["values"] for sample in data["samples"]]),
                                  invert.latin_hypercube(low, high, invert.SAMPLES, data["seed"]))


def write(tmp_path, data, text=None):
    path = tmp_path / "map.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def test_missing_map_fails(tmp_path):
    with pytest.raises(invert.MapError, match="is missing; `umfit map` writes it"):
        invert.read_map(tmp_path / "map.json")


def test_map_with_a_missing_sample_fails(tmp_path):
    data = committed()
    del data["samples"][40]
    with pytest.raises(invert.MapError, match="95 samples where the generator made 96"):
        invert.read_map(write(tmp_path, data))


@pytest.mark.parametrize("garble", ["text", "nan", "negative", "short"])
def test_map_with_a_garbled_number_fails(tmp_path, garble):
    data = committed()
    row = data["samples"][7]["rings"]["nor2_2"]["frequency"][2]
    if garble == "text":
        row[1] = "1.2e9x"
    elif garble == "negative":
        row[1] = -row[1]
    elif garble == "short":
        del row[1]
    path = write(tmp_path, data)
    if garble == "nan":
        path.write_text(path.read_text().replace(str(row[1]), "NaN", 1))
    with pytest.raises(invert.MapError, match="sample_007 nor2_2 frequency|not a number"):
        invert.read_map(path)


def test_map_with_a_wrong_format_line_fails(tmp_path):
    data = committed()
    data["format"] = "umfit parameter map 0"
    with pytest.raises(invert.MapError, match="is not a file of the format"):
        invert.read_map(write(tmp_path, data))


def test_map_that_is_not_json_fails(tmp_path):
    with pytest.raises(invert.MapError, match="map.json"):
        invert.read_map(write(tmp_path, None, COMMITTED.read_text()[:-200]))


def test_map_whose_regressions_are_not_those_of_its_table_fails(tmp_path):
    data = committed()
    data["samples"][11]["rings"]["xor2_1"]["frequency"][0][0] *= 1.001
    with pytest.raises(invert.MapError, match="ln f of xor2_1 at -40 C and 1.8 V"):
        invert.read_map(write(tmp_path, data))
    data = committed()
    data["regressions"]["devices"]["pfet_01v8_hvt"]["vth"][3]["coefficients"][5] += 1e-6
    with pytest.raises(invert.MapError, match="vth of pfet_01v8_hvt at 125 C"):
        invert.read_map(write(tmp_path, data))


def test_map_with_a_sample_outside_its_box_fails(tmp_path):
    data = committed()
    data["samples"][2]["values"][-1] = 3e-15
    with pytest.raises(invert.MapError, match="sample_002 lies outside the box"):
        invert.read_map(write(tmp_path, data))


def test_map_written_is_read_back_the_same(tmp_path):
    data = invert.read_map(COMMITTED)
    path = invert.write_map(tmp_path / "map.json", copy.deepcopy(data))
    assert path.read_text() == COMMITTED.read_text()


# the replay in ngspice

def test_replay_of_one_pair_of_the_committed_map_and_a_changed_one(setup):
    """One stored pair run again passes within 200 ppm, and the same pair with its wiring moved by 2% of its
    range fails, naming the sample."""
    data = committed()
    pair = data["replay"][1]
    comparisons, _, failures = invert.replay_map(setup, data, "test", [pair], moves=False)
    assert not failures and len(comparisons) == 12
    assert invert.replay_misses(comparisons) == []
    data["samples"][pair[0]]["values"][-1] += 0.02 * invert.WIRING_RANGE[1]
    comparisons, _, failures = invert.replay_map(setup, data, "test", [pair], moves=False)
    misses = invert.replay_misses(comparisons)
    assert not failures and misses and all(line.startswith(invert.sample_label(pair[0])) for line in misses)


# the page

def test_page_tables_from_the_committed_map():
    from umfit import report
    data = invert.read_map(COMMITTED)
    text = report.map_tables(data, COMMITTED, "the run named here")
    assert "The tables below come from the run named here." in text
    for name in (*invert.RINGS, *invert.TRANSISTORS, *invert.SWITCHES):
        assert f"   * - {name}" in text
    rms = data["regressions"]["rings"]["xor2_1"][0][2]["cv_rms"] * 1e6
    assert f"{rms:.0f} / " in text


def test_page_without_a_run_is_refused(tmp_path, capsys):
    from umfit import cli
    assert cli.main(["map", "--page", str(tmp_path / "page.rst")]) == 1
    assert "--page needs --run" in capsys.readouterr().err
    assert not (tmp_path / "page.rst").exists()


def test_map_of_no_samples_is_refused(capsys):
    from umfit import cli
    assert cli.main(["map", "--samples", "0"]) == 1
    assert "--samples 0 is not a positive count" in capsys.readouterr().err
