import re

import numpy as np
import pytest

from umfit import devices, extract, spice
from umfit.cache import Cache
from umfit.kit import Kit
from umfit.pool import Pool
from umfit.spice import SimulationError


class FakeKit:
    models = "/pdk/libs.tech/combined/sky130.lib.spice"

    def model_files(self, process):
        return ()


def deck(geometry="short", temperature=27.0):
    return devices.sweep_deck(FakeKit(), "tt", geometry, temperature)


# bias plans

def test_gate_sweep_of_the_core_devices():
    gate = devices.gate_voltages(devices.device("nfet_01v8"))
    assert gate[0] == -1.0 and gate[-1] == 1.8
    assert gate.size == 561
    assert np.allclose(np.diff(gate), 0.005)
    assert np.any(gate == 0.0)


def test_gate_sweep_of_the_5v_device():
    gate = devices.gate_voltages(devices.device("nfet_g5v0d10v5"))
    assert gate[0] == -1.0 and gate[-1] == 5.0
    assert gate.size == 1201


def test_output_curves_from_0p3_vdd_to_vdd():
    assert np.allclose(devices.output_gates(devices.device("pfet_01v8")), [0.54, 0.855, 1.17, 1.485, 1.8])
    assert np.allclose(devices.output_gates(devices.device("nfet_g5v0d10v5")), [1.5, 2.375, 3.25, 4.125, 5.0])
    drain = devices.drain_voltages(devices.device("nfet_01v8"))
    assert drain[0] == 0.0 and drain[-1] == 1.8 and drain.size == 181


def test_span_that_is_not_whole_steps_is_refused():
    with pytest.raises(ValueError):
        devices.steps(-0.5, 1.8, 0.007)


def test_unknown_device_and_geometry_are_refused():
    with pytest.raises(KeyError):
        devices.device("nokit_nfet")
    with pytest.raises(KeyError):
        devices.device("nfet_01v8").size("medium")


# deck text

def test_short_and_long_devices_sweep_in_their_own_decks():
    short, long = deck("short"), deck("long")
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in short
    assert "sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35" in short
    assert "w=5.0 l=1.0" not in short
    assert long.count("w=5.0 l=1.0") == len(devices.DEVICES)


def test_every_device_has_its_own_ammeter():
    text = deck()
    ammeters = re.findall(r"^vid_(\S+) ", text, re.M)
    assert sorted(ammeters) == sorted(entry.name for entry in devices.DEVICES)


def test_pmos_see_inverted_copies_of_the_shared_sources():
    text = deck()
    assert "egate_v1p8_p gate_v1p8_p 0 gate_v1p8 0 -1" in text
    assert "edrain_v1p8_p drain_v1p8_p 0 drain_v1p8 0 -1" in text
    assert re.search(r"^xpfet_01v8 d_pfet_01v8 gate_v1p8_p 0 0 ", text, re.M)
    assert re.search(r"^vid_pfet_01v8 drain_v1p8_p ", text, re.M)
    assert re.search(r"^xnfet_01v8 d_nfet_01v8 gate_v1p8 0 0 ", text, re.M)


def test_circuit_loads_the_models_once_and_each_request_sets_its_own_temperature():
    circuit = devices.sweep_circuit(FakeKit(), "tt", "short").text
    assert ".options gmin=1e-17" in circuit
    assert circuit.count(".lib ") == 1
    assert ".control" not in circuit and "option temp" not in circuit

    requests = [devices.sweep_request("short", value).text for value in (-40.0, 27.0, 125.0)]
    assert [re.findall(r"^option temp=(\S+)$", text, re.M) for text in requests] == [["-40.0"], ["27.0"], ["125.0"]]
    for text in requests:
        assert text.startswith("reset\n")
        assert "dc vgate_v1p8 -1.0 1.8 0.005" in text
        assert "dc vgate_v5 -1.0 5.0 0.005" in text
        assert "alter vdrain_v5 = 0.1" in text and "alter vdrain_v1p8 = 0.05" in text
        assert text.count("dc vdrain_v1p8 0 1.8 0.01") == devices.OUTPUT_CURVES


def test_request_sets_every_source_of_the_circuit():
    circuit = devices.sweep_circuit(FakeKit(), "tt", "long").text
    request = devices.sweep_request("long", 27.0).text
    sources = re.findall(r"^(v\S+) \S+ \S+ 0$", circuit, re.M)
    altered = set(re.findall(r"^alter (\S+) = ", request, re.M))
    assert {name for name in sources if not name.startswith("vid_")} == altered

    # each request hands the circuit on with its sources back at 0 V
    for name in altered:
        assert re.findall(rf"^alter {name} = (\S+)$", request, re.M)[-1] == "0"


def test_batch_deck_is_the_circuit_and_one_request():
    text = deck(temperature=125.0)
    assert text.startswith(devices.sweep_circuit(FakeKit(), "tt", "short").text.rstrip())
    assert re.findall(r"^option temp=(\S+)$", text, re.M) == ["125.0"]
    assert text.count(".control") == 1 and text.rstrip().endswith("quit\n.endc\n.end")


def test_deck_temperatures_pass_through_spice_temperature(monkeypatch):
    monkeypatch.setattr(spice, "spice_temperature", lambda celsius: float(celsius) + 1000.0)
    assert re.findall(r"^option temp=(\S+)$", deck(temperature=27.0), re.M) == ["1027.0"]


# reading a finished request

def write_outputs(folder, rows=None, value=None):
    """wrdata files as the request writes them; every device carries polarity * 1e-6 * (index + 1)."""
    for entry in devices.supply_classes("short"):
        first = devices.device(entry["devices"][0]["name"])
        names = [member["name"] for member in entry["devices"]]
        sweeps = {"linear": devices.gate_voltages(first), "saturation": devices.gate_voltages(first)}
        sweeps.update({f"output{index}": devices.drain_voltages(first) for index in range(devices.OUTPUT_CURVES)})
        for sweep, bias in sweeps.items():
            header = " v-sweep " + " ".join(f"i(vid_{name})" for name in names)
            lines = [header]
            for point in bias[:rows]:
                currents = [devices.device(name).polarity * 1e-6 * (index + 1) for index, name in enumerate(names)]
                lines.append(" ".join(f"{number:.10e}" for number in [point, *currents]))
            if value is not None:
                lines[3] = lines[3].rsplit(" ", 1)[0] + f" {value}"
            (folder / f"{entry['name']}_{sweep}.txt").write_text("\n".join(lines) + "\n")


def test_measured_currents_are_magnitudes_in_conduction(tmp_path):
    write_outputs(tmp_path)
    curves = devices.measure_sweep(tmp_path)
    assert np.allclose(curves["nfet_01v8"]["linear"], 1e-6)
    assert np.allclose(curves["pfet_01v8"]["saturation"], 3e-6)
    assert np.allclose(curves["nfet_g5v0d10v5"]["output"][4], 1e-6)


def test_request_names_every_file_its_measure_reads(tmp_path):
    # the session clears these before each request and fails on any that is not written again
    write_outputs(tmp_path)
    outputs = devices.sweep_request("short", 27.0).outputs
    assert sorted(outputs) == sorted(path.name for path in tmp_path.glob("*.txt"))
    assert devices.sweep_request("long", -40.0).outputs == outputs


def test_truncated_sweep_file_fails(tmp_path):
    write_outputs(tmp_path, rows=200)
    with pytest.raises(SimulationError, match="does not match the plan"):
        devices.measure_sweep(tmp_path)


def test_garbled_sweep_file_fails(tmp_path):
    write_outputs(tmp_path, value="1.0e-06x")
    with pytest.raises(SimulationError, match="unparsed line"):
        devices.measure_sweep(tmp_path)


def test_missing_sweep_file_fails(tmp_path):
    write_outputs(tmp_path)
    (tmp_path / "v5_output3.txt").unlink()
    with pytest.raises(SimulationError, match="output missing"):
        devices.measure_sweep(tmp_path)


# sweep files

def synthetic_sweeps(process="tt", temperatures=(-40.0, 27.0, 125.0)):
    sweeps = []
    for geometry in devices.GEOMETRIES:
        for entry in devices.DEVICES:
            gate, drain, gates = devices.gate_voltages(entry), devices.drain_voltages(entry), devices.output_gates(entry)
            for temperature in temperatures:
                scale = 1e-6 * (1 + temperature / 400)
                sweeps.append(devices.make_sweep(entry, geometry, process, temperature, scale * np.exp(gate),
                                                 2 * scale * np.exp(gate), np.outer(gates, drain) * scale))
    return sweeps


def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "tt.npz"
    sweeps = synthetic_sweeps()
    devices.save_sweeps(path, "tt", sweeps, (-40.0, 27.0, 125.0))
    loaded = devices.load_sweeps(path)
    assert len(loaded) == len(sweeps)
    for before, after in zip(sweeps, loaded):
        assert (after.device.name, after.geometry, after.temperature) == (before.device.name, before.geometry,
                                                                          before.temperature)
        assert np.array_equal(before.saturation, after.saturation)
        assert np.array_equal(before.output, after.output)


def test_sweep_file_with_a_missing_temperature_fails(tmp_path):
    path = tmp_path / "tt.npz"
    devices.save_sweeps(path, "tt", synthetic_sweeps(temperatures=(-40.0, 125.0)), (-40.0, 125.0))
    with pytest.raises(SimulationError, match="no sweep at 27 C"):
        devices.load_sweeps(path)


def test_sweep_file_with_a_missing_curve_fails(tmp_path):
    path = tmp_path / "tt.npz"
    sweeps = [sweep for sweep in synthetic_sweeps()
              if not (sweep.device.name == "pfet_01v8_hvt" and sweep.geometry == "long" and sweep.temperature == 27)]
    devices.save_sweeps(path, "tt", sweeps, (-40.0, 27.0, 125.0))
    with pytest.raises(SimulationError, match="pfet_01v8_hvt/long/27/linear missing"):
        devices.load_sweeps(path)


def test_truncated_sweep_file_on_disk_fails(tmp_path):
    path = tmp_path / "tt.npz"
    devices.save_sweeps(path, "tt", synthetic_sweeps(), (-40.0, 27.0, 125.0))
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(SimulationError, match="unreadable"):
        devices.load_sweeps(path)


def test_missing_sweep_file_on_disk_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        devices.load_sweeps(tmp_path / "ss.npz")


def test_curve_of_the_wrong_length_fails():
    entry = devices.device("nfet_01v8")
    gate, drain = devices.gate_voltages(entry), devices.drain_voltages(entry)
    with pytest.raises(SimulationError, match="planned"):
        devices.make_sweep(entry, "short", "tt", 27.0, gate[:-1], gate, np.zeros((5, drain.size)))
    with pytest.raises(SimulationError, match="non-finite"):
        devices.make_sweep(entry, "short", "tt", 27.0, gate * np.nan, gate, np.zeros((5, drain.size)))


# one real circuit

@pytest.fixture(scope="module")
def real_sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("real")
    with Pool(folder / "runs", workers=1) as pool:
        plan = devices.SweepPlan(Kit(), pool, Cache(folder / "cache"), (27.0,))
        sweeps, failures = devices.run_sweeps(plan, ("tt",), ("short",))
        yield plan, sweeps, failures


def test_real_sweep_of_the_short_devices_at_27c(real_sweeps):
    plan, sweeps, failures = real_sweeps
    assert failures == []
    counts = plan.pool.part("device sweeps")
    assert (counts.loads, counts.requests, counts.cached) == (1, 1, 0)
    assert len(sweeps) == len(devices.DEVICES)
    for sweep in sweeps:
        # conducting at VDD, and off at VGS = 0 by at least three decades
        assert sweep.saturation[-1] > 50e-6
        zero = np.flatnonzero(sweep.gate == 0.0)[0]
        assert 0 < sweep.saturation[zero] < 1e-3 * sweep.saturation[-1]
        assert np.all(np.diff(sweep.output[:, -1]) > 0)


def test_real_slope_factor_and_leakage_against_a_hand_calculation(real_sweeps):
    _, sweeps, _ = real_sweeps
    sweep = next(item for item in sweeps if item.device.name == "nfet_01v8")
    result = extract.extract(sweep)
    assert result.rejected == []

    # two points of the fitted window, one decade apart, and the exponential through them taken to VGS = 0
    line = result.slope_line
    low, high = line.start, line.stop - 1
    gate, current = sweep.gate, sweep.saturation
    swing = (gate[high] - gate[low]) / np.log10(current[high] / current[low])
    kelvin = 27.0 + 273.15
    n = swing / (np.log(10) * 8.617333262e-5 * kelvin)
    leak = current[low] * 10 ** (-gate[low] / swing)
    assert result.values["n"] == pytest.approx(n, rel=0.03)
    assert result.values["i_leak"] == pytest.approx(leak, rel=0.05)
    assert 1.3 < n < 1.7
