import numpy as np
import pytest

from umfit.measure import (Thresholds, crossing, edge_shape, edge_slew, load_capacitance, measure_arc, measure_edge,
                           waveform_time)
from umfit.spice import MeasurementError

VDD = 1.8
THRESHOLDS = Thresholds()
TIME = np.linspace(0.0, 10e-9, 20001)


def ramp(points):
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


def pulse(output_first, capacitance=2e-15):
    """Input rises over 1 to 2 ns and falls over 5 to 6 ns; the output edges are placed at known times."""
    vin = ramp([(0, 0), (1e-9, 0), (2e-9, VDD), (5e-9, VDD), (6e-9, 0), (10e-9, 0)])
    high, low = (0.0, VDD) if output_first == "fall" else (VDD, 0.0)
    # first output edge: 1.5 to 3.5 ns, second: 5.2 to 6.2 ns
    vout = ramp([(0, low), (1.5e-9, low), (3.5e-9, high), (5.2e-9, high), (6.2e-9, low), (10e-9, low)])
    current = -capacitance * np.gradient(vin, TIME)
    return {"time": TIME, "v(in)": vin, "v(out)": vout, "i(vin)": current}


def test_crossing_between_samples():
    time_points = np.array([0.0, 1.0, 2.0])
    assert crossing(time_points, np.array([0.0, 0.4, 1.0]), 0.7, True) == pytest.approx(1.5)
    assert crossing(time_points, np.array([1.0, 0.6, 0.0]), 0.3, False) == pytest.approx(1.5)


def test_negative_unate_pulse_with_known_crossings():
    result = measure_arc(pulse("fall"), VDD, THRESHOLDS, output_rises_first=False)
    # input 50% at 1.5 ns, output 50% at 2.5 ns; output 80% at 1.9 ns, 20% at 3.1 ns
    assert result["cell_fall"] == pytest.approx(1.0e-9, rel=1e-4)
    assert result["fall_transition"] == pytest.approx(1.2e-9, rel=1e-4)
    # input 50% at 5.5 ns, output 50% at 5.7 ns; 20% at 5.4 ns, 80% at 6.0 ns
    assert result["cell_rise"] == pytest.approx(0.2e-9, rel=1e-4)
    assert result["rise_transition"] == pytest.approx(0.6e-9, rel=1e-4)


def test_positive_unate_pulse_with_known_crossings():
    result = measure_arc(pulse("rise"), VDD, THRESHOLDS, output_rises_first=True)
    assert result["cell_rise"] == pytest.approx(1.0e-9, rel=1e-4)
    assert result["rise_transition"] == pytest.approx(1.2e-9, rel=1e-4)
    assert result["cell_fall"] == pytest.approx(0.2e-9, rel=1e-4)
    assert result["fall_transition"] == pytest.approx(0.6e-9, rel=1e-4)


def test_input_charge_gives_capacitance_on_both_edges():
    result = measure_arc(pulse("fall", capacitance=2.5e-15), VDD, THRESHOLDS, output_rises_first=False)
    assert result["rise_capacitance"] == pytest.approx(2.5e-15, rel=1e-3)
    assert result["fall_capacitance"] == pytest.approx(2.5e-15, rel=1e-3)


def test_negative_delay_of_a_slow_input():
    # output falls through 50% at 1.3 ns, before the input reaches 50% at 1.5 ns
    vin = ramp([(0, 0), (1e-9, 0), (2e-9, VDD), (10e-9, VDD)])
    vout = ramp([(0, VDD), (1.2e-9, VDD), (1.4e-9, 0), (10e-9, 0)])
    delay, transition = measure_edge(TIME, vin, vout, VDD, THRESHOLDS, True, False)
    assert delay == pytest.approx(-0.2e-9, rel=1e-4)
    assert transition == pytest.approx(0.12e-9, rel=1e-3)


def test_slew_derate_scales_the_transition():
    derated = Thresholds(derate=0.5)
    result = measure_arc(pulse("fall"), VDD, derated, output_rises_first=False)
    assert result["fall_transition"] == pytest.approx(2.4e-9, rel=1e-4)
    assert derated.ramp(1.2e-9, True) == pytest.approx(1e-9)
    assert Thresholds(lower_fall=0.1, upper_fall=0.9).ramp(0.8e-9, False) == pytest.approx(1e-9)


def test_output_that_never_crosses_fails():
    waveform = pulse("fall")
    waveform["v(out)"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasurementError, match=r"never crosses its falling threshold \(0.9 V\) after the input rises"):
        measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False)


def test_output_that_never_rises_fails():
    # first edge falls as it should, then the output stays below 50% after the input falls
    waveform = pulse("fall")
    waveform["v(out)"] = np.minimum(waveform["v(out)"], 0.85)
    with pytest.raises(MeasurementError, match=r"never crosses its rising threshold \(0.9 V\) after the input falls"):
        measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False)


def test_output_just_past_its_threshold_is_not_called_stuck():
    # the output reaches 50% and stops there, so the settle check, not the switching check, rejects it
    waveform = pulse("fall")
    waveform["v(out)"] = np.maximum(waveform["v(out)"], 0.5 * VDD - 1e-3)
    with pytest.raises(MeasurementError, match="not settled"):
        measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False)


def test_output_that_stops_short_of_the_rail_fails():
    waveform = pulse("fall")
    waveform["v(out)"] = np.clip(waveform["v(out)"], 0.2, VDD)
    with pytest.raises(MeasurementError, match="not settled"):
        measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False)


def test_glitch_through_the_delay_threshold_fails():
    vin = ramp([(0, 0), (1e-9, 0), (2e-9, VDD), (10e-9, VDD)])
    vout = ramp([(0, VDD), (1.5e-9, VDD), (2e-9, 0.5), (2.2e-9, 1.2), (3e-9, 0), (10e-9, 0)])
    with pytest.raises(MeasurementError, match="more than once"):
        measure_edge(TIME, vin, vout, VDD, THRESHOLDS, True, False)


def test_wrong_sense_fails():
    # told the output rises first when it falls first
    with pytest.raises(MeasurementError):
        measure_arc(pulse("fall"), VDD, THRESHOLDS, output_rises_first=True)


# internal energy

LOAD = 2e-15
# the state after the second edge is the state at 0 s
LEAKAGE = (2e-6, 5e-6, 2e-6)
HELD = -LEAKAGE[1]
PEAKS = (20e-6, 30e-6)


def supplied(output_first, leakage=LEAKAGE, steps=(1.5e-9, 5.5e-9), peaks=PEAKS, coupling=0.0):
    """pulse() with the current drawn from the supply: a leakage level for each state, changing at the given
    times, a triangle of charge on each edge (1.2 to 2.2 ns and 5.2 to 6.0 ns) and, where asked, a coupling
    current through the input's falling ramp. Every corner lies on a sample, so trapezoids integrate it exactly."""
    half = 0.25e-12
    drawn = ramp([(0, leakage[0]), (steps[0] - half, leakage[0]), (steps[0] + half, leakage[1]),
                  (steps[1] - half, leakage[1]), (steps[1] + half, leakage[2]), (10e-9, leakage[2])])
    drawn += ramp([(0, 0), (1.2e-9, 0), (1.7e-9, peaks[0]), (2.2e-9, 0), (5.2e-9, 0), (5.6e-9, peaks[1]),
                   (6.0e-9, 0), (10e-9, 0)])
    drawn += ramp([(0, 0), (5.0e-9, 0), (5.0005e-9, coupling), (5.9995e-9, coupling), (6.0e-9, 0), (10e-9, 0)])
    waveform = pulse(output_first)
    waveform["i(vsupply)"] = -drawn
    return waveform


CHARGES = (0.5 * 1e-9 * PEAKS[0], 0.5 * 0.8e-9 * PEAKS[1])


@pytest.mark.parametrize("rises_first", [False, True])
def test_internal_energy_of_each_edge(rises_first):
    waveform = supplied("rise" if rises_first else "fall")
    result = measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=rises_first, load=LOAD, held=HELD)

    first, second = (VDD * charge for charge in CHARGES)
    rise, fall = (first - LOAD * VDD ** 2, second) if rises_first else (second - LOAD * VDD ** 2, first)
    assert result["rise_power"] == pytest.approx(rise, rel=1e-9, abs=0)
    assert result["fall_power"] == pytest.approx(fall, rel=1e-9, abs=0)


@pytest.mark.parametrize("rises_first", [False, True])
def test_load_energy_comes_off_the_rising_edge_only(rises_first):
    waveform = supplied("rise" if rises_first else "fall")
    unloaded = measure_arc(waveform, VDD, THRESHOLDS, rises_first, load=0.0, held=HELD)
    loaded = measure_arc(waveform, VDD, THRESHOLDS, rises_first, load=LOAD, held=HELD)

    assert unloaded["rise_power"] - loaded["rise_power"] == pytest.approx(LOAD * VDD ** 2, rel=1e-9, abs=0)
    assert loaded["fall_power"] == unloaded["fall_power"]


def test_leakage_is_split_at_the_input_crossing():
    # leakage alone, changing state 0.3 ns before each 50% crossing of the input (1.5 ns and 5.5 ns), so the
    # subtraction leaves (5 - 2) uA and (2 - 5) uA for 0.3 ns each, at 1.8 V
    waveform = supplied("fall", steps=(1.2e-9, 5.2e-9), peaks=(0.0, 0.0))
    result = measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False, load=0.0, held=HELD)

    assert result["fall_power"] == pytest.approx(1.62e-15, rel=1e-6, abs=0)
    assert result["rise_power"] == pytest.approx(-1.62e-15, rel=1e-6, abs=0)


def test_charging_current_at_the_end_is_not_taken_for_leakage():
    # 1 uA still charges a large load over the last 2 ns of the rising output, which ends 1.5% short of the
    # rail; read as leakage it would take 1.8 V x 1 uA x 4.5 ns = 8.1 fJ off the edge
    load = 100e-15
    waveform = supplied("fall")
    tail = ramp([(0, 0), (8e-9, 0), (8.0005e-9, 1e-6), (10e-9, 1e-6)])
    waveform["i(vsupply)"] = waveform["i(vsupply)"] - tail
    waveform["v(out)"] = waveform["v(out)"] - 0.015 * VDD * (TIME > 6.2e-9) * (waveform["v(out)"] > 0.5 * VDD)
    result = measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False, load=load, held=HELD)

    tail_charge = 1e-6 * (2e-9 - 0.25e-12)
    expected = VDD * (CHARGES[1] + tail_charge) - load * VDD * 0.985 * VDD
    assert result["rise_power"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert result["fall_power"] == pytest.approx(VDD * CHARGES[0], rel=1e-9, abs=0)


def test_ringing_between_the_edges_is_not_taken_for_leakage():
    # the trapezoidal method leaves the supply current alternating by +-0.3 uA from sample to sample while the
    # input is held high; its charge cancels, but one sample read as leakage would move an edge by about 2 fJ
    waveform = supplied("fall")
    flat = (TIME > 3.6e-9) & (TIME < 4.9e-9)
    ringing = np.where(np.arange(TIME.size) % 2 == 0, 0.3e-6, -0.3e-6) * flat
    ringing[flat] -= ringing[flat].mean()
    rung = dict(waveform, **{"i(vsupply)": waveform["i(vsupply)"] - ringing})

    plain = measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False, load=LOAD, held=HELD)
    result = measure_arc(rung, VDD, THRESHOLDS, output_rises_first=False, load=LOAD, held=HELD)
    for quantity in ("rise_power", "fall_power"):
        assert result[quantity] == pytest.approx(plain[quantity], rel=0, abs=1e-19)


def test_energy_needs_the_held_state():
    for held in (None, float("nan")):
        with pytest.raises(MeasurementError, match="held high"):
            measure_arc(supplied("fall"), VDD, THRESHOLDS, output_rises_first=False, load=LOAD, held=held)


def test_energy_needs_the_load():
    result = measure_arc(pulse("fall"), VDD, THRESHOLDS, output_rises_first=False)
    assert "rise_power" not in result and "fall_power" not in result
    for load in (-1e-15, float("nan")):
        with pytest.raises(MeasurementError, match="not a capacitance"):
            measure_arc(supplied("fall"), VDD, THRESHOLDS, output_rises_first=False, load=load, held=HELD)


def test_missing_supply_current_fails():
    with pytest.raises(MeasurementError, match="no supply current"):
        measure_arc(pulse("fall"), VDD, THRESHOLDS, output_rises_first=False, load=LOAD, held=HELD)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_supply_current_fails(garble):
    waveform = supplied("fall")
    if garble == "nan":
        waveform["i(vsupply)"][5000] = np.nan
    else:
        waveform["i(vsupply)"] = waveform["i(vsupply)"][:-1]
    with pytest.raises(MeasurementError, match="finite samples"):
        measure_arc(waveform, VDD, THRESHOLDS, output_rises_first=False, load=LOAD, held=HELD)


# driver waveform

EDGE = ((0.0, 0.0), (1.0, 0.1), (2.0, 0.5), (4.0, 0.9), (7.0, 1.0))


@pytest.mark.parametrize("share, time", [(0.05, 0.5), (0.3, 1.5), (0.7, 3.0), (0.95, 5.5), (0.0, 0.0), (1.0, 7.0)])
def test_waveform_time_between_and_on_its_corners(share, time):
    # every segment has its own slope, and 0.95 lies in the last one
    assert waveform_time(EDGE, share) == pytest.approx(time)


@pytest.mark.parametrize("edge", [
    ((0.0, 0.0), (1.0, 0.6), (1.0, 1.0)),
    ((0.0, 0.0), (1.0, 0.6), (2.0, 0.5), (3.0, 1.0)),
    ((0.0, 0.1), (1.0, 1.0)),
    ((0.0, 0.0), (1.0, 0.9)),
])
def test_garbled_waveform_fails(edge):
    with pytest.raises(ValueError, match="not a rising edge"):
        waveform_time(edge, 0.5)


@pytest.mark.parametrize("rising", [True, False])
def test_driver_edge_crosses_its_slew_thresholds_one_slew_apart(rising):
    thresholds = Thresholds(lower_fall=0.1, upper_fall=0.9, derate=0.5)
    times, shares = thresholds.edge(40e-12, rising, EDGE)
    voltage = np.array(shares) * VDD
    lower, upper = (0.2, 0.8) if rising else (0.1, 0.9)
    first, last = (lower, upper) if rising else (upper, lower)
    times = np.array(times)
    span = crossing(times, voltage, last * VDD, rising) - crossing(times, voltage, first * VDD, rising)
    assert span == pytest.approx(40e-12 * 0.5)
    assert shares[0] == (0.0 if rising else 1.0) and shares[-1] == (1.0 if rising else 0.0)


def test_driver_edge_scale_and_span():
    # 20% to 80% of EDGE spans 1.25 to 3.5 units, so a 45 ps slew is 20 ps a unit
    assert THRESHOLDS.edge_scale(45e-12, True, EDGE) == pytest.approx(20e-12)
    assert THRESHOLDS.edge_span(45e-12, False, EDGE) == pytest.approx(140e-12)


# recorded edges

def bumped_edge(rising):
    """A straight edge from 100 ps to 200 ps whose node is first bumped by 3% of the swing towards the other rail's
    side, as a neighbouring stage's switching bumps a ring node, and rings by 1% after it."""
    time_points = np.linspace(0.0, 400e-12, 40001)
    moved = np.clip((time_points - 100e-12) / 100e-12, 0.0, 1.0)
    moved += 0.03 * np.exp(-((time_points - 40e-12) / 5e-12) ** 2)
    moved -= 0.01 * np.exp(-((time_points - 260e-12) / 5e-12) ** 2)
    return time_points, (moved if rising else 1 - moved) * VDD


@pytest.mark.parametrize("rising", [True, False])
def test_edge_shape_is_taken_about_the_middle_of_the_edge(rising):
    time_points, voltage = bumped_edge(rising)
    times = edge_shape(time_points, voltage, VDD, rising, (0.01, 0.02, 0.5, 0.98, 0.995))
    np.testing.assert_allclose(times, [101e-12, 102e-12, 150e-12, 198e-12, 199.5e-12], atol=1e-14)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_slew_of_a_straight_edge(rising):
    time_points, voltage = bumped_edge(rising)
    thresholds = Thresholds(lower_fall=0.1, upper_fall=0.9, derate=0.5)
    expected = 60e-12 if rising else 80e-12
    assert edge_slew(time_points, voltage, VDD, thresholds, rising) == pytest.approx(expected / 0.5, rel=1e-6)


def test_edge_that_stops_short_of_a_share_fails():
    time_points, voltage = bumped_edge(True)
    with pytest.raises(MeasurementError, match="never moves by 0.995"):
        edge_shape(time_points, np.minimum(voltage, 0.99 * VDD), VDD, True, (0.5, 0.995))


def test_edge_that_never_reaches_its_middle_fails():
    time_points, voltage = bumped_edge(True)
    with pytest.raises(MeasurementError):
        edge_shape(time_points, 0.4 * voltage, VDD, True, (0.1, 0.2))


# input charge taken as a load

def charged_edge(start, rising, capacitance=2e-15):
    """A straight input edge from start to the other rail into a linear capacitor, with ngspice's sign of i(vin)."""
    time_points = np.linspace(0.0, 100e-12, 10001)
    end = VDD if rising else 0.0
    vin = start + (end - start) * np.clip(time_points / 80e-12, 0.0, 1.0)
    current = -capacitance * np.gradient(vin, time_points)
    return time_points, vin, current


@pytest.mark.parametrize("rising", [True, False])
def test_load_capacitance_of_a_linear_capacitor(rising):
    time_points, vin, current = charged_edge(0.0 if rising else VDD, rising)
    assert load_capacitance(time_points, vin, current, VDD, rising) == pytest.approx(2e-15, rel=1e-6)


def test_load_capacitance_counts_the_charge_up_to_three_quarters_of_the_swing():
    # a capacitor of 2 fF up to 75% of the swing and 4 fF after it gives 2 fF, and 3 fF over the whole edge
    time_points, vin, current = charged_edge(0.0, True)
    current = np.where(vin > 0.75 * VDD, 2 * current, current)
    assert load_capacitance(time_points, vin, current, VDD, True) == pytest.approx(2e-15, rel=1e-3)
    assert load_capacitance(time_points, vin, current, VDD, True, share=0.99) > 2.4e-15


@pytest.mark.parametrize("start, past", [(0.9001 * VDD / 1.8, True), (0.8999 * VDD / 1.8, False)])
def test_input_that_starts_too_near_its_level_fails(start, past):
    # the edge must move at least a quarter of the swing, 0.45 V, before 75% of it, 1.35 V
    time_points, vin, current = charged_edge(start, True)
    if past:
        with pytest.raises(MeasurementError, match="too near"):
            load_capacitance(time_points, vin, current, VDD, True)
    else:
        assert load_capacitance(time_points, vin, current, VDD, True) == pytest.approx(2e-15, rel=1e-6)
