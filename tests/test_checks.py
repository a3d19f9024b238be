import math
import re
from types import SimpleNamespace

import pytest

from umfit import checks, devices, spice
from umfit.cache import Cache
from umfit.pool import Pool
from umfit.session import Circuit
from umfit.spice import SimulationError, first_error


def threshold(value, reference=0.7646, device="nfet_01v8", geometry="short"):
    return checks.ThresholdComparison("vth", device, geometry, f"{device} {geometry}", value, reference,
                                      checks.VTH_BOUND)


def current(value, reference=685.4e-6, device="nfet_01v8", geometry="long"):
    return checks.CurrentComparison("i_on", device, geometry, f"{device} {geometry}", value, reference,
                                    checks.ION_BOUND)


# bounds

@pytest.mark.parametrize("offset, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_threshold_just_inside_and_past_its_bound(offset, passed):
    assert threshold(0.7646 + offset).passed is passed


@pytest.mark.parametrize("ratio, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_on_current_just_inside_and_past_its_bound(ratio, passed):
    assert current(685.4e-6 * ratio).passed is passed


def test_on_current_against_a_zero_reference_fails():
    assert not current(1e-6, reference=0.0).passed


def test_swapped_geometry_current_reads_as_a_large_miss():
    miss = current(27.75e-6)
    assert not miss.passed
    assert "-95.95%" in str(miss)


def test_worst_picks_the_largest_share_in_either_order():
    small, large = threshold(0.7646 + 0.010), threshold(0.7646 - 0.030, device="pfet_01v8")
    assert checks.worst([small, large], "vth") is large
    assert checks.worst([large, small], "vth") is large


def test_worst_picks_the_first_of_equal_shares():
    first, second = threshold(0.7846), threshold(0.7446, device="pfet_01v8")
    assert math.isclose(first.share, second.share)
    assert checks.worst([first, second], "vth") is first


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        checks.worst([current(685e-6)], "vth")


# circuits and requests written by the check

class FakeKit:
    models = "/pdk/sky130.lib.spice"

    def model_files(self, process):
        return ()


def on_current_requests():
    return [checks.check_request(checks.on_bias, checks.current_names(), value).text for value in devices.TEMPERATURES]


def test_check_decks_do_not_pass_through_the_deck_rendering(monkeypatch):
    def written():
        return (checks.threshold_circuit(FakeKit()).text, checks.on_current_circuit(FakeKit(), "ss").text,
                *on_current_requests())

    before = written()
    monkeypatch.setattr(spice, "spice_temperature", lambda celsius: float(celsius) + 273.15)
    after = written()
    assert before == after
    assert [re.findall(r"^option temp=(\S+)$", text, re.M) for text in on_current_requests()] == [
        ["-40"], ["27"], ["125"]]


def test_check_decks_hold_both_geometries_with_their_own_sizes():
    text = checks.on_current_circuit(FakeKit(), "ff").text
    assert '.lib "/pdk/sky130.lib.spice" ff' in text
    assert "sky130_fd_pr__nfet_01v8 w=5 l=1" in text
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
    assert "vg_pfet_01v8_short g_pfet_01v8_short 0 -1.8" in text
    assert "vd_nfet_g5v0d10v5_long d_nfet_g5v0d10v5_long 0 5" in text

    request = on_current_requests()[0]
    assert "alter vg_pfet_01v8_short = -1.8" in request
    assert "alter vd_nfet_g5v0d10v5_long = 5" in request
    assert "print i(vd_pfet_01v8_hvt_long)" in request


def test_threshold_deck_biases_at_the_linear_drain_voltage():
    text = checks.threshold_circuit(FakeKit()).text
    assert '.lib "/pdk/sky130.lib.spice" tt' in text
    assert "vd_pfet_01v8_hvt_short d_pfet_01v8_hvt_short 0 -0.05" in text
    assert "vd_nfet_g5v0d10v5_long d_nfet_g5v0d10v5_long 0 0.1" in text

    request = checks.check_request(checks.threshold_bias, checks.threshold_names(), checks.VTH_TEMPERATURE).text
    assert "alter vd_pfet_01v8_hvt_short = -0.05" in request
    assert "print @m.xpfet_01v8_lvt_long.msky130_fd_pr__pfet_01v8_lvt[vth]" in request


def test_request_values_read_from_a_session(tmp_path):
    # 10 kOhm resistors stand in for the devices, so the check's own requests run without the kit
    lines = ["* resistors in place of the check devices"]
    for entry, geometry in checks.pairs():
        name = f"{entry.name}_{geometry}"
        lines += [f"vg_{name} g_{name} 0 0", f"vd_{name} d_{name} 0 0", f"r_{name} d_{name} 0 10k"]
    circuit = Circuit("checks/resistors", "\n".join(lines) + "\n", ())
    names = checks.current_names()
    jobs = [(circuit, checks.check_request(checks.on_bias, names, value)) for value in (-40.0, 125.0)]

    with Pool(tmp_path / "runs", workers=1) as pool:
        cold, hot = pool.run(jobs, Cache(tmp_path / "cache"), "checks")

    assert cold == hot
    for entry, geometry in checks.pairs():
        assert cold[f"i(vd_{entry.name}_{geometry})"] == pytest.approx(-entry.polarity * entry.vdd / 10e3)


# reading what the check decks print

NAMES = ["i(vd_a)", "i(vd_b)"]
LOG = """Circuit: check
temperature -40
i(vd_a) = -6.854000e-04
i(vd_b) = 1.830000e-04
temperature 27
i(vd_a) = -5.000000e-04
i(vd_b) = 1.700000e-04
"""


def test_printed_values_by_temperature():
    values = checks.read_printed(LOG, NAMES, (-40.0, 27.0))
    assert values[-40.0]["i(vd_a)"] == -6.854e-4
    assert values[27.0]["i(vd_b)"] == 1.7e-4


@pytest.mark.parametrize("log, message", [
    (LOG.replace("i(vd_b) = 1.700000e-04\n", ""), r"i\(vd_b\) not printed at 27 C"),
    (LOG.replace("1.700000e-04", "1.7e-04garbled"), "unparsed value"),
    (LOG.replace("1.700000e-04", "nan"), "non-finite"),
    (LOG.replace("temperature 27\n", ""), r"i\(vd_a\) printed twice at -40 C"),
    ("i(vd_a) = 1.0\n" + LOG, "before any temperature"),
    (LOG + "temperature 27\n", "printed twice"),
    ("", "nothing printed at -40 C"),
])
def test_missing_or_garbled_printed_values_fail(log, message):
    with pytest.raises(SimulationError, match=message):
        checks.read_printed(log, NAMES, (-40.0, 27.0))


# comparisons

def extraction(name, geometry, process, temperature, vth=0.7, on=300e-6):
    sweep = SimpleNamespace(device=devices.device(name), geometry=geometry, process=process,
                            temperature=temperature, label=f"{name} {geometry} at {process} {temperature:g} C")
    return SimpleNamespace(sweep=sweep, values={"vth": vth, "i_on": on})


def test_compare_lists_a_missing_and_an_unextracted_value():
    thresholds = {("nfet_01v8", "short"): 0.76, ("pfet_01v8", "short"): 0.73}
    currents = {("nfet_01v8", "short", "tt", 27.0): 300e-6}
    items = [extraction("nfet_01v8", "short", "tt", 27.0, vth=None)]
    comparisons, missing = checks.compare(items, thresholds, currents)
    assert [item.check for item in comparisons] == ["i_on"]
    assert missing == ["VTH of nfet_01v8 short at tt 27 C: not extracted",
                       "VTH of pfet_01v8 short at tt 27 C: no sweep"]


def test_compare_leaves_out_the_values_of_a_failed_deck():
    thresholds = {("nfet_01v8", "short"): 0.76, ("nfet_01v8", "long"): 0.59}
    currents = {("nfet_01v8", "short", "tt", 27.0): 300e-6, ("nfet_01v8", "long", "tt", 27.0): 685e-6}
    items = [extraction("nfet_01v8", "long", "tt", 27.0, vth=0.59, on=685e-6)]
    comparisons, missing = checks.compare(items, thresholds, currents, failed_decks=[("tt", "short")])
    assert missing == []
    assert {(item.check, item.geometry) for item in comparisons} == {("vth", "long"), ("i_on", "long")}


def test_pending_key_names_device_and_geometry():
    assert checks.pending_key(threshold(0.47, device="pfet_01v8_lvt")) == "project:vth-bsim4:pfet_01v8_lvt/short"


# run errors

def test_error_that_points_at_a_deck_line_carries_its_message():
    log = ("Error on line 770 or its substitute:\n  m.xnfet_01v8.msky130_fd_pr__nfet_01v8 d g 0 0 l=0.65 w=0.15\n"
           "could not find a valid modelname\n    Simulation interrupted due to error!\n")
    assert first_error(log) == "could not find a valid modelname (Error on line 770 or its substitute)"
