import copy
import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from umfit import chain, flow, waveform
from umfit.cache import Cache
from umfit.cells import stage
from umfit.kit import Kit, parse_corner
from umfit.measure import SHAPE_SHARES, waveform_time
from umfit.pool import Pool
from umfit.spice import MeasurementError

ROOT = Path(__file__).parents[1]
COMMITTED = ROOT / waveform.COMMITTED
VDD = 1.8


def committed():
    return json.loads(COMMITTED.read_text())


# normalised edges

def test_straight_edge_is_one_unit_from_twenty_to_eighty_percent():
    times = [100e-12 + share * 50e-12 for share in SHAPE_SHARES]
    edge = waveform.normalized(times)
    np.testing.assert_allclose(edge, [share / 0.6 for share in waveform.SHARES], atol=1e-12)


def test_edge_is_carried_to_the_rails_at_its_end_slopes():
    # the first two shares are 0.002 and 0.005 a picosecond apart, the last two 0.98 and 0.99 four apart
    times = np.interp(SHAPE_SHARES, [0.002, 0.005, 0.98, 0.99], [0.0, 1e-12, 300e-12, 304e-12])
    edge = np.asarray(waveform.normalized(times))
    unit = np.interp(0.8, SHAPE_SHARES, times) - np.interp(0.2, SHAPE_SHARES, times)
    assert edge[1] * unit == pytest.approx(2e-12 / 3)
    assert (edge[-1] - edge[-2]) * unit == pytest.approx(4e-12)


@pytest.mark.parametrize("times", [
    [float(index) for index in range(len(SHAPE_SHARES) - 1)],
    [0.0, 1.0, *[float(index) for index in range(1, len(SHAPE_SHARES) - 1)]],
    [float("nan"), *[float(index) for index in range(1, len(SHAPE_SHARES))]],
])
def test_garbled_recorded_edge_fails(times):
    with pytest.raises(waveform.WaveformError):
        waveform.normalized(times)


# ring edges

def ring_node(periods=4, period=400e-12, edge=40e-12):
    """A node that rises and falls every period along straight edges, bumped by 4% of the swing at its rails
    half way between its edges, as its neighbours' switching bumps it."""
    time_points = np.linspace(0.0, periods * period, 200001)
    phase = np.mod(time_points, period)
    moved = np.interp(phase, [0, 100e-12, 100e-12 + edge, 300e-12, 300e-12 + edge, period], [0, 0, 1, 1, 0, 0])
    bump = 0.04 * (np.exp(-((phase - 50e-12) / 4e-12) ** 2) - np.exp(-((phase - 220e-12) / 4e-12) ** 2))
    return time_points, (moved + bump) * VDD


def test_ring_edges_are_the_last_whole_ones():
    time_points, voltage = ring_node()
    edges = chain.ring_edges(time_points, voltage, VDD)
    rise = np.asarray(edges["rise"]) - 3 * 400e-12 - 100e-12
    # the last fall has no rise after it within the run, so the one before is the last whole one
    fall = np.asarray(edges["fall"]) - 2 * 400e-12 - 300e-12
    np.testing.assert_allclose(rise, [share * 40e-12 for share in SHAPE_SHARES], atol=1e-14)
    np.testing.assert_allclose(fall, [share * 40e-12 for share in SHAPE_SHARES], atol=1e-14)


def test_ring_node_with_no_whole_edge_fails():
    time_points, voltage = ring_node(periods=1)
    voltage = np.where(time_points > 200e-12, VDD, voltage)
    with pytest.raises(MeasurementError, match="no whole rise edge"):
        chain.ring_edges(time_points, voltage, VDD)


# the committed file

def test_committed_edges_span_one_unit_from_twenty_to_eighty_percent():
    for name in flow.CELLS:
        edges = waveform.cell_edges(name, COMMITTED)
        for rising in (True, False):
            edge = edges.edge(rising)
            assert edge[0] == (0.0, 0.0) and edge[-1][1] == 1.0
            assert waveform_time(edge, 0.8) - waveform_time(edge, 0.2) == pytest.approx(1.0, abs=1e-6)


def garbled(change):
    data = copy.deepcopy(committed())
    change(data)
    return data


def swap_first_ring_edges(data):
    ring = data["cells"]["inv_1"]["rings"]["tt_025C_1v80"]
    ring["rise"], ring["fall"] = ring["fall"], ring["rise"]


def backwards(data):
    data["cells"]["nor2_2"]["fall"][5] = data["cells"]["nor2_2"]["fall"][4]


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(format="umfit driver waveforms 0"), "format"),
    (lambda data: data.update(shares=data["shares"][:-1]), "other shares"),
    (lambda data: data.update(corners=["tt_025C_1v80"]), "was taken at"),
    (lambda data: data["cells"]["xor2_1"]["rings"].pop("fs_125C_1v80"), "holds rings at"),
    (swap_first_ring_edges, "not the mean of its rings"),
    (backwards, "rising strictly"),
    (lambda data: data["cells"]["clkinv_4"]["rings"]["sf_n40C_1v80"].update(period=-1.0), "no period"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "waveforms.json"
    path.write_text(json.dumps(garbled(change)))
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(path)


def test_missing_file_names_its_generator(tmp_path):
    with pytest.raises(waveform.WaveformError, match="umfit fit --waveforms writes it"):
        waveform.cell_edges("inv_1", tmp_path / "waveforms.json")


def test_cell_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "waveforms.json"
    path.write_text(json.dumps(garbled(lambda data: data["cells"].pop("xor2_1"))))
    with pytest.raises(waveform.WaveformError, match="no edges of xor2_1"):
        waveform.cell_edges("xor2_1", path)


# replay

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_replay_just_either_side_of_its_bound(edge, sign):
    ring = committed()["cells"]["inv_1"]["rings"]["tt_025C_1v80"]
    for offset, past in ((1.02 * waveform.REPLAY_SLEWS, True), (0.98 * waveform.REPLAY_SLEWS, False)):
        fresh = copy.deepcopy(ring)
        fresh[edge][10] += sign * offset
        share, where = waveform.replay_share(ring, fresh)
        assert (share > 1.0) == past and where == f"{edge} edge at share {waveform.SHARES[10]:g}"


@pytest.mark.parametrize("order", [(3, 20), (20, 3)])
def test_replay_picks_the_larger_difference_in_either_order(order):
    ring = committed()["cells"]["nand2_1"]["rings"]["sf_n40C_1v80"]
    fresh = copy.deepcopy(ring)
    fresh["fall"][order[0]] += 3 * waveform.REPLAY_SLEWS
    fresh["fall"][order[1]] += 5 * waveform.REPLAY_SLEWS
    share, where = waveform.replay_share(ring, fresh)
    assert share == pytest.approx(5.0, rel=1e-3) and where == f"fall edge at share {waveform.SHARES[order[1]]:g}"


# a second simulation

def test_seven_stage_ring_gives_the_stored_edges_of_eleven(tmp_path):
    """inv_1's edges at tt 25 C from a ring of seven stages, which has its own period, against those that the
    file holds from eleven: a stage drives the next alike whatever the ring's length."""
    corner, spec = parse_corner("tt_025C_1v80"), stage("inv_1")
    ring = committed()["cells"]["inv_1"]["rings"]["tt_025C_1v80"]
    circuit = chain.ring_circuit(Kit(), "tt", spec, VDD, count=7)
    period = ring["period"] * 7 / 11
    request = chain.shape_request("inv_1 ring of 7", corner.temperature, period,
                                  lambda folder, log: chain.measure_ring_edges(folder, log, VDD))
    with Pool(tmp_path / "runs", workers=1) as pool:
        fresh, = pool.run([(circuit, request)], Cache(tmp_path / "cache"), "waveform test")
    for edge in ("rise", "fall"):
        np.testing.assert_allclose(fresh[edge], ring[edge], atol=0.02)
    # the two edges differ by more than that, so a swap would be caught
    assert np.max(np.abs(np.subtract(ring["rise"], ring["fall"]))) > 0.1


# signoff

def test_signoff_reads_each_library_s_own_driver_waveforms():
    for name in ("umfit.toml", "umfit-all-corners.toml"):
        configuration = tomllib.loads((ROOT / "signoff" / name).read_text())
        assert "waveform" not in configuration.get("models", {})


def test_replay_takes_one_ring_of_each_cell_over_every_corner():
    pairs = waveform.replay_pairs(list(flow.CELLS))
    assert [name for name, _ in pairs] == list(flow.CELLS)
    assert {corner for _, corner in pairs} == set(waveform.CORNERS)
