import os
import re
import subprocess

import numpy as np
import pytest

from umfit import timing
from umfit.cache import Cache
from umfit.kit import Corner, Kit
from umfit.liberty import read_header
from umfit.measure import Thresholds
from umfit.pool import Pool
from umfit.waveform import cell_edges

CORNER = Corner("tt", 25, 1.8)
BIASES = np.linspace(0.0, 1.8, 37)
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    kit = Kit()
    header = read_header(kit.liberty(CORNER.name))
    folder = tmp_path_factory.mktemp("capacitance")
    with Pool(folder / "runs", workers=1) as pool:
        yield timing.Setup(kit, header, CORNER, Cache(folder / "cache"), pool)


def ac_input_capacitance(kit, folder):
    """Small-signal input capacitance of inv_1 over the input swing, from its own AC deck."""
    lines = [
        "* inv_1 input capacitance by ac analysis",
        f'.lib "{kit.models}" tt',
        f'.include "{kit.cell_netlist}"',
        ".temp 25",
        "vsupply vpwr 0 1.8",
        "vin in 0 dc 0 ac 1",
        "xdut in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1",
        "cload out 0 2f",
        ".control",
    ]
    for bias in BIASES:
        lines += [
            f"alter vin dc = {bias:.4f}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let capacitance = -imag(i(vin)) / (2 * pi * {FREQUENCY:g})",
            "print capacitance",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    deck = folder / "ac.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr
    values = [float(value) for value in re.findall(r"^capacitance\s*=\s*(\S+)", result.stdout, re.M)]
    assert len(values) == len(BIASES), result.stdout[-2000:]
    return np.array(values)


def test_inv_1_input_capacitance_against_an_ac_run(setup, tmp_path):
    result = timing.simulate(setup, "inv_1", "A", [(100e-12, 2e-15)], drive=1e4, label="cap-check")[0]

    # charge over swing is the mean of the small-signal capacitance along the transfer curve
    small_signal = ac_input_capacitance(setup.kit, tmp_path)
    expected = np.trapezoid(small_signal, BIASES) / (BIASES[-1] - BIASES[0])

    assert 1e-15 < expected < 5e-15
    assert result["rise_capacitance"] == pytest.approx(expected, rel=0.05)
    assert result["fall_capacitance"] == pytest.approx(expected, rel=0.05)


def test_max_capacitance_gives_back_the_slew_it_was_set_for(setup):
    limit = setup.header.default_max_transition_s
    found = timing.find_max_capacitance(setup, "inv_1")
    drive = 1.3 * limit / found
    at_limit, below, above = timing.simulate(
        setup, "inv_1", "A", [(limit, found), (limit, 0.95 * found), (limit, 1.05 * found)], drive, label="limit"
    )
    assert timing.worst_transition(at_limit) == pytest.approx(limit, rel=0.01)
    assert timing.worst_transition(below) < limit < timing.worst_transition(above)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_load_picks_the_bracket_in_either_order(order):
    loads = [1e-15, 2e-15, 3e-15, 4e-15]
    transitions = [0.5e-9, 1.0e-9, 2.0e-9, 3.0e-9]
    if order < 0:
        with pytest.raises(timing.CharacterizationError):
            timing.crossing_load(loads, transitions[::-1], 1.5e-9)
    else:
        low, high, load = timing.crossing_load(loads, transitions, 1.5e-9)
        assert (low, high) == (2e-15, 3e-15) and load == pytest.approx(2.5e-15)


def test_crossing_load_out_of_range_fails():
    with pytest.raises(timing.CharacterizationError):
        timing.crossing_load([1e-15, 2e-15], [0.1e-9, 0.2e-9], 1.5e-9)
    with pytest.raises(timing.CharacterizationError):
        timing.crossing_load([1e-15, 2e-15], [2e-9, 3e-9], 1.5e-9)


@pytest.mark.parametrize("first, second", [(1.2e-9, 0.9e-9), (0.9e-9, 1.2e-9)])
def test_worst_transition_takes_the_slower_edge_in_either_order(first, second):
    assert timing.worst_transition({"rise_transition": first, "fall_transition": second}) == 1.2e-9


def measured_load_charge(kit, folder, slew, rising):
    """inv_1's input charge until one edge of its driver waveform has moved 75% of the swing, by ngspice's own
    measures."""
    thresholds = Thresholds()
    times, shares = thresholds.edge(slew, rising, cell_edges("inv_1").edge(rising))
    source = " ".join(f"{20e-12 + time:.6e} {1.8 * share:.6e}" for time, share in zip(times, shares))
    level, edge = (0.75 * 1.8, "rise") if rising else (0.25 * 1.8, "fall")
    lines = [
        "* inv_1 input charge until the input has moved 75% of the swing",
        f'.lib "{kit.models}" tt',
        f'.include "{kit.cell_netlist}"',
        ".temp 25",
        ".options reltol=1e-4",
        "vsupply vpwr 0 1.8",
        f"vin in 0 pwl(0 {0 if rising else 1.8} {source})",
        "xdut in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1",
        "cload out 0 2f",
        ".control",
        f"tran 0.05p {20e-12 + times[-1] + 300e-12:.6e} 0 0.1p",
        f"meas tran reached when v(in)={level} {edge}=1",
        "meas tran charge integ i(vin) from=0 to=reached",
        f"let capacitance = {'-' if rising else ''}charge / abs({level} - {0 if rising else 1.8})",
        "print capacitance",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"load_{edge}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr
    return float(re.search(r"^capacitance\s*=\s*(\S+)", result.stdout, re.M).group(1))


def test_inv_1_load_capacitance_against_ngspice_measures(setup, tmp_path):
    # the arc deck's pulse starts its edge 10 ps in; ngspice integrates the source current itself here
    result = timing.simulate(setup, "inv_1", "A", [(30e-12, 2e-15)], drive=1e4, label="load-check")[0]
    rise, fall = (measured_load_charge(setup.kit, tmp_path, 30e-12, rising) for rising in (True, False))

    assert 1e-15 < fall < rise < 3e-15
    assert result["rise_load_capacitance"] == pytest.approx(rise, rel=0.01)
    assert result["fall_load_capacitance"] == pytest.approx(fall, rel=0.01)
