import math
from types import SimpleNamespace

import numpy as np
import pytest

from umfit import devices, extract
from umfit.extract import FitError
from umfit.spice import SimulationError

NFET = devices.device("nfet_01v8")
GATE = devices.gate_voltages(NFET)
STEP = devices.GATE_STEP
VD = NFET.linear
ROOM = 27.0

# a power of two, so that equal slopes on a binary grid stay bit-equal through np.gradient
UNIT = 2.0 ** -20
BINARY_GATE = np.arange(-128, 449) / 256


def index(voltage, gate=GATE):
    return int(np.argmin(np.abs(gate - voltage)))


def knotted(knots, gate=GATE):
    voltages, currents = zip(*knots)
    return np.interp(gate, voltages, currents)


def linear_region(intercept, knee, slope, bend=0.43, gate=GATE):
    """zero below the intercept, slope up to the knee and bend times slope above it"""
    top = slope * (knee - intercept)
    return knotted([(intercept, 0.0), (knee, top), (gate[-1], top + bend * slope * (gate[-1] - knee))], gate)


def swing_of(n, temperature):
    return n * math.log(10) * extract.thermal_voltage(temperature)


def exponential(n, leak, temperature, top=0.6):
    return leak * 10 ** (np.minimum(GATE, top) / swing_of(n, temperature))


def decades(knots, gate=GATE):
    return 10 ** knotted(knots, gate)


def ripple(r2, points, slope):
    """amplitude of a +-1 ripple on every point that leaves gm alone and sets the R^2 of an odd window"""
    spread = points * (points ** 2 - 1) / 12
    return slope * STEP * math.sqrt(spread * (1 / r2 - 1) / (points - 1 / points))


def decade_run(rise, points, r2=1.0, start=0.05):
    """flat floor, a run of points rising by rise decades with a bow setting its R^2, then the same tilt on

    Returns the current, the limit just above the run and the run's slope in decades per volt.
    """
    u = np.arange(points) - (points - 1) / 2
    bow = u ** 2 - np.mean(u ** 2)
    tilt = rise / (points - 1)
    depth = tilt * math.sqrt(np.sum(u ** 2) / np.sum(bow ** 2) * (1 / r2 - 1))
    run = tilt * u + depth * bow

    first = index(start)
    last = first + points - 1
    logs = np.empty(GATE.size)
    logs[:first] = run[0]
    logs[first:last + 1] = run
    logs[last + 1:] = run[-1] + tilt * np.arange(1, GATE.size - last)
    return 6.1e-12 * 10 ** logs, GATE[last] + 0.0021, tilt / STEP


# threshold and transconductance

def test_threshold_at_a_known_intercept():
    current = linear_region(0.4137, 0.7615, 2.13e-4)

    vth, line = extract.threshold(GATE, current, VD)

    assert vth == pytest.approx(0.4137 - VD / 2, abs=1e-6)
    assert line.slope == pytest.approx(2.13e-4, rel=1e-9)
    assert line.r2 == pytest.approx(1.0, abs=1e-12)
    assert (GATE[line.start], GATE[line.stop - 1]) == pytest.approx((0.42, 0.755))


def test_gm_max_is_the_slope_of_the_linear_region():
    current = linear_region(0.4137, 0.7615, 2.13e-4)

    assert extract.gm_max(GATE, current) == pytest.approx(2.13e-4, rel=1e-9)


def test_threshold_above_an_exponential_tail():
    tail = 3.1e-9 * 10 ** ((GATE - 0.4137) / 0.0853)
    current = np.where(GATE < 0.4137, tail, linear_region(0.4137, 0.7615, 2.13e-4))

    vth, _ = extract.threshold(GATE, current, VD)

    assert vth == pytest.approx(0.4137 - VD / 2, abs=1e-6)


def test_drain_correction_is_half_the_drain_voltage():
    current = linear_region(0.4137, 0.7615, 2.13e-4)

    low, _ = extract.threshold(GATE, current, 0.05)
    high, _ = extract.threshold(GATE, current, 0.137)

    assert low - high == pytest.approx((0.137 - 0.05) / 2, abs=1e-9)


@pytest.mark.parametrize("drain", [0.05, 0.137])
def test_square_law_linear_region_gives_its_threshold_at_any_drain_voltage(drain):
    # ID = beta * VD * (VG - VT - VD / 2), so the line meets zero at VT + VD / 2
    current = linear_region(0.4271 + drain / 2, 0.8135, 4.07e-3 * drain)

    vth, _ = extract.threshold(GATE, current, drain)

    assert vth == pytest.approx(0.4271, abs=1e-6)


# threshold acceptance

def test_threshold_line_just_below_its_r2_limit_is_rejected():
    slope = 1.93e-4
    current = linear_region(0.415, 0.465, slope) + ripple(0.9949, 9, slope) * (-1.0) ** np.arange(GATE.size)

    with pytest.raises(FitError) as caught:
        extract.threshold(GATE, current, VD)

    assert caught.value.parameter == "vth"
    assert "R^2 0.99490" in caught.value.reason


def test_threshold_line_just_above_its_r2_limit_is_accepted():
    slope = 1.93e-4
    amplitude = ripple(0.9951, 9, slope)
    current = linear_region(0.415, 0.465, slope) + amplitude * (-1.0) ** np.arange(GATE.size)

    vth, line = extract.threshold(GATE, current, VD)

    # the window 0.42 V to 0.46 V holds one more + than - point, which lifts the line by amplitude / 9
    assert (line.start, line.stop) == (index(0.42), index(0.46) + 1)
    assert line.r2 == pytest.approx(0.9951, abs=1e-8)
    assert vth == pytest.approx(0.415 - amplitude / (9 * slope) - VD / 2, abs=1e-9)


def test_gm_window_of_four_points_is_rejected():
    current = linear_region(0.415, 0.44, 1.93e-4)

    with pytest.raises(FitError) as caught:
        extract.threshold(GATE, current, VD)

    assert caught.value.parameter == "vth"
    assert "4 points" in caught.value.reason
    assert "fewer than 5" in caught.value.reason


def test_gm_window_of_five_points_is_accepted():
    current = linear_region(0.415, 0.445, 1.93e-4)

    vth, line = extract.threshold(GATE, current, VD)

    assert line.stop - line.start == 5
    assert vth == pytest.approx(0.415 - VD / 2, abs=1e-9)


def rising_then_bending(gate=GATE):
    return 1.17e-4 * (1 - np.exp(-(gate - gate[0]) / 0.61))


def bending_then_rising(gate=GATE):
    return 2.3e-9 * np.exp(gate / 0.137)


@pytest.mark.parametrize("curve, where", [(rising_then_bending, "-1.000"), (bending_then_rising, "1.800")])
@pytest.mark.parametrize("parameter, fit", [
    ("gm_max", lambda current: extract.gm_max(GATE, current)),
    ("vth", lambda current: extract.threshold(GATE, current, VD)),
])
def test_gm_peak_at_a_sweep_end_is_rejected(curve, where, parameter, fit):
    with pytest.raises(FitError) as caught:
        fit(curve())

    assert caught.value.parameter == parameter
    assert "sweep end" in caught.value.reason
    assert f"VG = {where} V" in caught.value.reason


def offset_sweep(vth, slope=1.93e-4):
    """gate from 0.3 V; a quarter of the slope up to 0.345 V, the slope to 0.71 V, and 0.43 of it after"""
    gate = np.round(0.3 + STEP * np.arange(181), 9)
    intercept = vth + VD / 2
    start, end = slope * (0.345 - intercept), slope * (0.71 - intercept)
    knots = [(0.3, start - 0.25 * slope * 0.045), (0.345, start), (0.71, end), (1.2, end + 0.43 * slope * 0.49)]
    return gate, knotted(knots, gate)


def test_threshold_just_below_the_sweep_is_rejected():
    gate, current = offset_sweep(0.3 - 0.0017)

    with pytest.raises(FitError) as caught:
        extract.threshold(gate, current, VD)

    assert caught.value.parameter == "vth"
    assert "outside the sweep" in caught.value.reason


def test_threshold_just_inside_the_sweep_is_accepted():
    gate, current = offset_sweep(0.3 + 0.0017)

    vth, _ = extract.threshold(gate, current, VD)

    assert vth == pytest.approx(0.3017, abs=1e-9)


# subthreshold

@pytest.mark.parametrize("temperature, n", [(-40.0, 1.283), (27.0, 1.371), (125.0, 1.462)])
def test_slope_factor_swing_and_leakage_of_an_exponential(temperature, n):
    current = exponential(n, 3.7e-11, temperature)

    fit = extract.subthreshold(GATE, current, 0.4468, temperature)

    assert fit.n == pytest.approx(n, rel=1e-9)
    assert fit.swing == pytest.approx(swing_of(n, temperature), rel=1e-9)
    assert fit.leak == pytest.approx(3.7e-11, rel=1e-6)
    assert GATE[fit.line.stop - 1] <= 0.4468


def test_thermal_voltage_at_room_temperature():
    assert extract.thermal_voltage(ROOM) == pytest.approx(0.02586493, rel=1e-6)


def test_subthreshold_window_just_below_its_r2_limit_is_rejected():
    current, limit, _ = decade_run(1.003, 19, r2=0.9989)

    with pytest.raises(FitError) as caught:
        extract.subthreshold(GATE, current, limit, ROOM)

    assert caught.value.parameter == "n"
    assert "R^2 0.99890" in caught.value.reason


def test_subthreshold_window_just_above_its_r2_limit_is_accepted():
    current, limit, slope = decade_run(1.003, 19, r2=0.9991)

    fit = extract.subthreshold(GATE, current, limit, ROOM)

    assert (fit.line.start, fit.line.stop) == (index(0.05), index(0.05) + 19)
    assert fit.line.r2 == pytest.approx(0.9991, abs=1e-9)
    assert fit.swing == pytest.approx(1 / slope, rel=1e-9)


def test_rise_just_under_a_decade_below_vth_is_rejected():
    current, limit, _ = decade_run(0.99, 18)

    with pytest.raises(FitError) as caught:
        extract.subthreshold(GATE, current, limit, ROOM)

    assert caught.value.parameter == "n"
    assert "no window of one decade" in caught.value.reason


def test_rise_just_over_a_decade_below_vth_is_accepted():
    current, limit, slope = decade_run(1.01, 18)

    fit = extract.subthreshold(GATE, current, limit, ROOM)

    assert fit.n == pytest.approx(17 * STEP / 1.01 / swing_of(1.0, ROOM), rel=1e-9)
    assert fit.swing == pytest.approx(1 / slope, rel=1e-9)


@pytest.mark.parametrize("start, accepted", [(GATE[0], False), (GATE[1], True)])
def test_window_at_the_sweep_start_is_rejected(start, accepted):
    # 8 decades per volt from start for one decade, then 2 decades per volt
    knots = [(GATE[0], -12.0), (start, -12.0), (start + 0.125, -11.0), (GATE[-1], -11.0 + 2 * (GATE[-1] - start - 0.125))]
    current = decades(knots)

    if accepted:
        fit = extract.subthreshold(GATE, current, 0.8, ROOM)
        assert GATE[fit.line.start] == start
        return
    with pytest.raises(FitError) as caught:
        extract.subthreshold(GATE, current, 0.8, ROOM)
    assert caught.value.parameter == "n"
    assert "sweep start" in caught.value.reason


@pytest.mark.parametrize("n", [0.996, 3.004])
def test_slope_factor_just_outside_its_range_is_rejected(n):
    with pytest.raises(FitError) as caught:
        extract.subthreshold(GATE, exponential(n, 3.7e-11, ROOM), 0.4468, ROOM)

    assert caught.value.parameter == "n"
    assert "outside 1 to 3" in caught.value.reason


@pytest.mark.parametrize("n", [1.004, 2.993])
def test_slope_factor_just_inside_its_range_is_accepted(n):
    fit = extract.subthreshold(GATE, exponential(n, 3.7e-11, ROOM), 0.4468, ROOM)

    assert fit.n == pytest.approx(n, rel=1e-9)


# picking

STEEP, SHALLOW = swing_of(1.23, ROOM), swing_of(1.71, ROOM)


@pytest.mark.parametrize("steep_first", [True, False])
def test_steepest_window_wins_in_either_order(steep_first):
    first, second = (STEEP, SHALLOW) if steep_first else (SHALLOW, STEEP)
    middle, end = -0.2 + 1.6 * first, -0.2 + 1.6 * first + 1.4 * second
    knots = [(-0.2, -13.71), (middle, -12.11), (end, -10.71), (1.8, -10.71 + 0.37 * (1.8 - end))]

    fit = extract.subthreshold(GATE, decades(knots), 0.4468, ROOM)

    if steep_first:
        low, high, leak = -0.2, middle, 10 ** (-13.71 + 0.2 / STEEP)
    else:
        low, high, leak = middle, end, 10 ** (-12.11 - middle / STEEP)
    assert fit.n == pytest.approx(1.23, rel=1e-9)
    assert fit.leak == pytest.approx(leak, rel=1e-6)
    assert low <= GATE[fit.line.start] and GATE[fit.line.stop - 1] <= high


def test_equal_windows_pick_the_one_nearer_zero():
    # 16 decades per volt from -0.3125 V to -0.125 V and again from 0.1015625 V to 0.2890625 V
    knots = [(-0.3125, -13.5), (-0.125, -10.5), (0.1015625, -9.75), (0.2890625, -6.75), (1.75, -3.75)]

    fit = extract.subthreshold(BINARY_GATE, decades(knots, BINARY_GATE), 0.375, ROOM)

    assert fit.n == pytest.approx(1 / (16 * swing_of(1.0, ROOM)), rel=1e-9)
    assert BINARY_GATE[fit.line.start] == 0.1015625
    assert fit.leak == pytest.approx(10 ** (-9.75 - 16 * 0.1015625), rel=1e-6)


def two_runs(near, far, near_first):
    """log10 ID with a run at near decades per volt around VGS = 0 and one at far decades per volt 0.45 V off it"""
    if near_first:
        knots = [(-0.5, -12.0), (0.0, -12.0), (0.3, -12.0 + 0.3 * near), (0.45, -12.0 + 0.3 * near + 0.3),
                 (0.75, -12.0 + 0.3 * near + 0.3 + 0.3 * far), (1.8, -12.0 + 0.3 * near + 0.3 + 0.3 * far + 1.05)]
        return decades(knots), (0.0, 0.3)
    knots = [(-0.5, -12.0), (-0.2, -12.0 + 0.3 * far), (-0.05, -12.0 + 0.3 * far + 0.3),
             (0.25, -12.0 + 0.3 * far + 0.3 + 0.3 * near), (1.8, -12.0 + 0.3 * far + 0.3 + 0.3 * near + 1.55)]
    return decades(knots), (-0.05, 0.25)


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("share", [0.0, 0.049])
def test_window_nearest_zero_wins_within_five_percent(near_first, share):
    current, (low, high) = two_runs(6.0, 6.0 / (1 - share), near_first)

    fit = extract.subthreshold(GATE, current, 0.8, ROOM)

    assert fit.n == pytest.approx(1 / (6.0 * swing_of(1.0, ROOM)), rel=1e-6)
    assert low - 1e-9 <= GATE[fit.line.start] and GATE[fit.line.stop - 1] <= high + 1e-9


@pytest.mark.parametrize("near_first", [True, False])
def test_steeper_window_wins_just_past_five_percent(near_first):
    far = 6.0 / 0.949
    current, (low, high) = two_runs(6.0, far, near_first)

    fit = extract.subthreshold(GATE, current, 0.8, ROOM)

    assert fit.n == pytest.approx(1 / (far * swing_of(1.0, ROOM)), rel=1e-6)
    assert not (low - 1e-9 <= GATE[fit.line.start] and GATE[fit.line.stop - 1] <= high + 1e-9)


@pytest.mark.parametrize("high_first", [True, False])
def test_higher_gm_peak_wins_in_either_order(high_first):
    high = 2.07e-4
    bridge, low = 0.31 * high, 0.83 * high
    first, second = (high, low) if high_first else (low, high)
    rise = [0.0, first * 0.175, bridge * 0.155, second * 0.215, bridge * 0.87]
    current = knotted(zip([0.385, 0.56, 0.715, 0.93, 1.8], np.cumsum(rise)))

    vth, line = extract.threshold(GATE, current, VD)

    intercept = 0.385 if high_first else 0.715 - (low * 0.175 + bridge * 0.155) / high
    assert extract.gm_max(GATE, current) == pytest.approx(high, rel=1e-9)
    assert line.slope == pytest.approx(high, rel=1e-9)
    assert vth == pytest.approx(intercept - VD / 2, abs=1e-9)


def test_equal_gm_peaks_pick_the_first():
    # 592 units per volt from 0.375 V to 0.5 V and again from 0.625 V to 0.75 V
    knots = [(0.375, 0.0), (0.5, 74 * UNIT), (0.625, 92 * UNIT), (0.75, 166 * UNIT), (1.75, 310 * UNIT)]
    current = knotted(knots, BINARY_GATE)

    vth, line = extract.threshold(BINARY_GATE, current, VD)

    assert extract.gm_max(BINARY_GATE, current) == 592 * UNIT
    assert BINARY_GATE[line.stop - 1] < 0.5
    assert vth == pytest.approx(0.375 - VD / 2, abs=1e-9)


def test_equal_gm_peaks_on_the_sweep_grid_pick_the_first():
    slope = 2.07e-4
    rise = [0.0, slope * 0.175, 0.31 * slope * 0.155, slope * 0.175, 0.31 * slope * 0.915]
    current = knotted(zip([0.385, 0.56, 0.715, 0.89, 1.8], np.cumsum(rise)))

    vth, line = extract.threshold(GATE, current, VD)

    assert GATE[line.stop - 1] < 0.56
    assert vth == pytest.approx(0.385 - VD / 2, abs=1e-9)


# temperature coefficients

def extraction(temperature, **values):
    return extract.Extraction(SimpleNamespace(temperature=temperature), values)


def known_extractions(vth_at=None):
    items = []
    for temperature in (125.0, -40.0, 27.0):
        leak = 3.7e-6 * math.exp(-0.417 / extract.thermal_voltage(temperature))
        items.append(extraction(temperature,
                                vth=0.4613 - 0.00087 * (temperature - 27.0),
                                n=1.283 + 0.00041 * (temperature - 27.0),
                                i_leak=leak))
    return items


def test_temperature_coefficients_of_known_lines():
    fitted, rejected = extract.coefficients(known_extractions())

    assert rejected == []
    assert fitted["dvth_dt"] == pytest.approx(-0.00087, rel=1e-9)
    assert fitted["dn_dt"] == pytest.approx(0.00041, rel=1e-9)
    assert fitted["e_a"] == pytest.approx(0.417, rel=1e-9)


def test_missing_temperature_rejects_only_its_coefficient():
    items = known_extractions()
    items[0].values["vth"] = None

    fitted, rejected = extract.coefficients(items)

    assert fitted["dvth_dt"] is None
    assert fitted["dn_dt"] == pytest.approx(0.00041, rel=1e-9)
    assert fitted["e_a"] == pytest.approx(0.417, rel=1e-9)
    assert [error.parameter for error in rejected] == ["dvth_dt"]
    assert "125 C" in rejected[0].reason


def test_missing_leakage_rejects_the_activation_energy():
    items = known_extractions()
    items[1].values["i_leak"] = None

    fitted, rejected = extract.coefficients(items)

    assert fitted["e_a"] is None
    assert [error.parameter for error in rejected] == ["e_a"]
    assert "-40 C" in rejected[0].reason


# whole sweeps

def synthetic_curves():
    tail = 3.1e-9 * 10 ** ((GATE - 0.4137) / 0.0853)
    linear = np.where(GATE < 0.4137, tail, linear_region(0.4137, 0.7615, 2.13e-4))
    saturation = exponential(1.371, 3.7e-11, ROOM, top=0.5) + 3.3e-4 * np.clip(GATE - 0.5, 0.0, None) ** 2
    drain = devices.drain_voltages(NFET)
    output = 2.3e-4 * np.outer(devices.output_gates(NFET) - 0.41, np.tanh(drain / 0.3))
    return linear, saturation, output


def test_extract_whole_sweep_without_rejection():
    sweep = devices.make_sweep(NFET, "short", "tt", ROOM, *synthetic_curves())

    result = extract.extract(sweep)

    values = result.values
    assert result.rejected == []
    assert values["vth"] == pytest.approx(0.4137 - VD / 2, abs=1e-6)
    assert values["gm_max"] == pytest.approx(2.13e-4, rel=1e-9)
    assert values["n"] == pytest.approx(1.371, rel=1e-9)
    assert values["swing"] == pytest.approx(swing_of(1.371, ROOM), rel=1e-9)
    assert values["i_leak"] == pytest.approx(3.7e-11, rel=1e-6)
    assert values["i_zero"] == pytest.approx(3.7e-11, rel=1e-12)
    assert values["i_on"] == pytest.approx(3.7e-11 * 10 ** (0.5 / swing_of(1.371, ROOM)) + 3.3e-4 * 1.3 ** 2,
                                           rel=1e-12)
    assert GATE[result.slope_line.stop - 1] <= values["vth"]


def test_sweep_with_no_point_at_zero_gate_fails():
    linear, saturation, output = synthetic_curves()

    with pytest.raises(SimulationError, match="transfer curves"):
        devices.make_sweep(NFET, "short", "tt", ROOM, linear, np.delete(saturation, index(0.0)), output)


def test_sweep_with_a_garbled_point_at_zero_gate_fails():
    linear, saturation, output = synthetic_curves()
    saturation[index(0.0)] = np.nan

    with pytest.raises(SimulationError, match="non-finite"):
        devices.make_sweep(NFET, "short", "tt", ROOM, linear, saturation, output)


# comparison at 78 K

def test_rise_toward_78_kelvin_of_a_known_line():
    items = known_extractions()
    warm_by_hand = items[0].values["vth"] + (-0.00087) * (300.0 - (items[0].sweep.temperature + 273.15))

    warm, cold, rise = extract.extrapolated_rise(items)

    assert warm == pytest.approx(warm_by_hand, rel=1e-9)
    assert cold - warm == pytest.approx(-0.00087 * (78.0 - 300.0), rel=1e-9)
    assert rise == pytest.approx(cold / warm_by_hand - 1, rel=1e-9)
    assert rise > 0


def test_rise_without_every_threshold_fails():
    items = known_extractions()
    items[2].values["vth"] = None

    with pytest.raises(FitError):
        extract.extrapolated_rise(items)
