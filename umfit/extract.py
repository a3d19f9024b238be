import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN_EV = 8.617333262e-5
KELVIN = 273.15

# acceptance rules
GM_FRACTION = 0.9
VTH_POINTS = 5
VTH_R2 = 0.995
SLOPE_R2 = 0.999
SLOPE_RANGE = (1.0, 3.0)
DECADE = 1.0

# slope peaks within this share of the steepest count as equal, and the one nearest VGS = 0 is taken
WINDOW_SHARE = 0.05

# relative difference below which two candidates count as equal; rounding in np.gradient and np.polyfit
# otherwise picks the later of two equal peaks or windows
TIE = 1e-9

PARAMETERS = ("vth", "gm_max", "n", "swing", "i_leak", "i_zero", "i_on")
COEFFICIENTS = ("dvth_dt", "dn_dt", "e_a")


class FitError(ValueError):
    def __init__(self, parameter, reason):
        self.parameter = parameter
        self.reason = reason
        super().__init__(parameter, reason)

    def __str__(self):
        return f"{self.parameter}: {self.reason}"


@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    r2: float
    start: int
    stop: int

    def __call__(self, x):
        return self.intercept + self.slope * x


def line_fit(x, y, start=0, stop=None):
    """Least-squares line through y[start:stop] against x[start:stop]."""
    stop = len(x) if stop is None else stop
    x, y = np.asarray(x[start:stop], dtype=float), np.asarray(y[start:stop], dtype=float)
    if x.size < 2:
        raise ValueError("a line needs two points")
    slope, intercept = np.polyfit(x, y, 1)
    residual = np.sum((y - (intercept + slope * x)) ** 2)
    total = np.sum((y - y.mean()) ** 2)
    r2 = 1.0 - residual / total if total > 0 else 0.0
    return Line(float(slope), float(intercept), float(r2), start, stop)


def thermal_voltage(celsius):
    return BOLTZMANN_EV * (celsius + KELVIN)


# threshold and transconductance

def first_of_largest(values):
    """Index of the largest value, taking values within a rounding error of it as equal and the first of them."""
    values = np.asarray(values, dtype=float)
    largest = values.max()
    return int(np.flatnonzero(values >= largest - TIE * abs(largest))[0])


def transconductance_peak(gate, current):
    """Index and value of the largest dID/dVG; the first of equal peaks."""
    gm = np.gradient(np.asarray(current, dtype=float), np.asarray(gate, dtype=float))
    index = first_of_largest(gm)
    return index, float(gm[index]), gm


def gm_max(gate, current):
    index, peak, _ = transconductance_peak(gate, current)
    if index in (0, len(gate) - 1):
        raise FitError("gm_max", f"peak of gm at the sweep end (VG = {gate[index]:.3f} V)")
    return peak


def threshold(gate, current, drain):
    """VTH by the linear fit around the peak of gm at the linear drain voltage, less VD/2."""
    gate = np.asarray(gate, dtype=float)
    index, peak, gm = transconductance_peak(gate, current)
    if index in (0, len(gate) - 1):
        raise FitError("vth", f"peak of gm at the sweep end (VG = {gate[index]:.3f} V), so no window around it")
    if peak <= 0:
        raise FitError("vth", "gm is nowhere positive")

    # contiguous points around the peak whose gm is within the fraction
    start, stop = index, index + 1
    while start > 0 and gm[start - 1] >= GM_FRACTION * peak:
        start -= 1
    while stop < len(gm) and gm[stop] >= GM_FRACTION * peak:
        stop += 1
    if stop - start < VTH_POINTS:
        raise FitError("vth", f"{stop - start} points with gm above {GM_FRACTION:.0%} of its peak, "
                              f"fewer than {VTH_POINTS}")
    line = line_fit(gate, current, start, stop)
    if line.r2 < VTH_R2:
        raise FitError("vth", f"R^2 {line.r2:.5f} below {VTH_R2}")
    vth = -line.intercept / line.slope - drain / 2
    if not gate[0] <= vth <= gate[-1]:
        raise FitError("vth", f"{vth:.3f} V lies outside the sweep ({gate[0]:g} V to {gate[-1]:g} V)")
    return vth, line


# subthreshold

@dataclass(frozen=True)
class Subthreshold:
    n: float
    swing: float
    leak: float
    line: Line


def steepest_window(gate, current, limit):
    """Line through the steepest run of points below limit over which log10 ID rises one decade.

    Each run starts at a point and ends at the first point one decade above it; the steepest fitted
    slope wins, and the first of equal slopes.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    usable = (gate <= limit) & (current > 0)
    logs = [math.log10(value) if ok else None for value, ok in zip(current.tolist(), usable.tolist())]
    windows = []
    count = len(gate)
    for start in range(count):
        if logs[start] is None:
            continue
        base = logs[start]
        for stop in range(start + 1, count):
            if logs[stop] is None:
                break
            if logs[stop] - base >= DECADE:
                windows.append((start, stop + 1))
                break
    if not windows:
        return None

    # slopes of every run from running sums; only the chosen run is fitted in full
    fitted = np.log10(np.where(usable, current, 1.0))
    sums = [np.concatenate(([0.0], np.cumsum(values))) for values in (gate, fitted, gate * gate, gate * fitted)]
    slopes = []
    for start, stop in windows:
        points = stop - start
        x, y, xx, xy = (total[stop] - total[start] for total in sums)
        slopes.append((points * xy - x * y) / (points * xx - x * x))
    steepest = max(slopes)
    level = TIE * abs(steepest)
    peaks = [window for index, window in enumerate(windows)
             if (index == 0 or slopes[index] >= slopes[index - 1] - level)
             and (index == len(windows) - 1 or slopes[index] >= slopes[index + 1] - level)
             and slopes[index] >= (1 - WINDOW_SHARE) * steepest - level]
    distances = [max(gate[start], -gate[stop - 1], 0.0) for start, stop in peaks]
    start, stop = peaks[first_of_largest([-distance for distance in distances])]
    return line_fit(gate, fitted, start, stop)


def subthreshold(gate, current, vth, temperature):
    """Slope factor and the leakage at VGS = 0 from the steepest decade below VTH at VD = VDD."""
    line = steepest_window(gate, current, vth)
    if line is None:
        raise FitError("n", "no window of one decade below VTH")
    if line.start == 0:
        raise FitError("n", f"window starts at the sweep start ({gate[0]:g} V), so a steeper one may lie below it")
    if line.slope <= 0:
        raise FitError("n", "current falls across the window")
    if line.r2 < SLOPE_R2:
        raise FitError("n", f"R^2 {line.r2:.5f} below {SLOPE_R2}")
    swing = 1.0 / line.slope
    n = swing / (math.log(10) * thermal_voltage(temperature))
    low, high = SLOPE_RANGE
    if not low <= n <= high:
        raise FitError("n", f"{n:.3f} outside {low:g} to {high:g}")
    return Subthreshold(n, swing, 10 ** line(0.0), line)


# one curve set

@dataclass
class Extraction:
    """Parameters of one sweep; a rejected fit leaves None and a FitError in rejected."""
    sweep: object
    values: dict = field(default_factory=dict)
    rejected: list = field(default_factory=list)
    vth_line: Line = None
    slope_line: Line = None


def extract(sweep):
    result = Extraction(sweep, {name: None for name in PARAMETERS})
    values = result.values
    gate = sweep.gate

    try:
        values["gm_max"] = gm_max(gate, sweep.linear)
    except FitError as error:
        result.rejected.append(error)
    try:
        values["vth"], result.vth_line = threshold(gate, sweep.linear, sweep.device.linear)
    except FitError as error:
        result.rejected.append(error)

    if values["vth"] is None:
        result.rejected.append(FitError("n", "no VTH to bound the window"))
    else:
        try:
            fit = subthreshold(gate, sweep.saturation, values["vth"], sweep.temperature)
            values["n"], values["swing"], values["i_leak"] = fit.n, fit.swing, fit.leak
            result.slope_line = fit.line
        except FitError as error:
            result.rejected.append(error)
    if values["i_leak"] is None:
        result.rejected.append(FitError("i_leak", "its subthreshold fit was not accepted"))

    zero = np.flatnonzero(np.isclose(gate, 0.0, atol=1e-9))
    if zero.size:
        values["i_zero"] = float(sweep.saturation[zero[0]])
    else:
        result.rejected.append(FitError("i_zero", "no point at VGS = 0"))
    if math.isclose(gate[-1], sweep.device.vdd, abs_tol=1e-9):
        values["i_on"] = float(sweep.saturation[-1])
    else:
        result.rejected.append(FitError("i_on", f"no point at VGS = VDS = {sweep.device.vdd:g} V"))
    return result


# temperature coefficients

def coefficients(extractions):
    """dVTH/dT, dn/dT and E_a over the temperatures of one device, geometry and corner."""
    ordered = sorted(extractions, key=lambda item: item.sweep.temperature)
    temperatures = np.array([item.sweep.temperature for item in ordered])
    result, rejected = {name: None for name in COEFFICIENTS}, []
    if len(ordered) < 2:
        return result, [FitError(name, "fewer than two temperatures") for name in COEFFICIENTS]

    def series(name):
        values = [item.values[name] for item in ordered]
        missing = [f"{item.sweep.temperature:g} C" for item, value in zip(ordered, values) if value is None]
        return np.array(values if not missing else []), missing

    for coefficient, name in (("dvth_dt", "vth"), ("dn_dt", "n")):
        values, missing = series(name)
        if missing:
            rejected.append(FitError(coefficient, f"{name} not accepted at {', '.join(missing)}"))
        else:
            result[coefficient] = line_fit(temperatures, values).slope

    leaks, missing = series("i_leak")
    if missing:
        rejected.append(FitError("e_a", f"i_leak not accepted at {', '.join(missing)}"))
    else:
        inverse = 1.0 / (BOLTZMANN_EV * (temperatures + KELVIN))
        result["e_a"] = -line_fit(inverse, np.log(leaks)).slope
    return result, rejected


def extrapolated_rise(items, cold=78.0, warm=300.0):
    """VTH at warm and cold kelvin from the least-squares line of VTH against temperature, and its rise.

    Temperatures outside the models' range extrapolate them; the result is only a comparison figure.
    """
    pairs = sorted((item.sweep.temperature + KELVIN, item.values["vth"]) for item in items)
    if len(pairs) < 2 or any(value is None for _, value in pairs):
        raise FitError("dvth_dt", "VTH not accepted at every temperature")
    line = line_fit([kelvin for kelvin, _ in pairs], [value for _, value in pairs])
    at_warm, at_cold = line(warm), line(cold)
    return at_warm, at_cold, at_cold / at_warm - 1


# tables

@dataclass(frozen=True)
class Rejection:
    device: str
    geometry: str
    corner: str
    temperature: str
    parameter: str
    reason: str


def group(extractions):
    groups = {}
    for item in extractions:
        sweep = item.sweep
        groups.setdefault((sweep.device.name, sweep.geometry, sweep.process), []).append(item)
    return groups


def extract_all(sweeps):
    """Extractions, coefficients per device, geometry and corner, and every rejected fit."""
    extractions = [extract(sweep) for sweep in sweeps]
    rejections = []
    for item in extractions:
        sweep = item.sweep
        for error in item.rejected:
            rejections.append(Rejection(sweep.device.name, sweep.size_text, sweep.process,
                                        f"{sweep.temperature:g}", error.parameter, error.reason))
    fitted = {}
    for key, items in group(extractions).items():
        fitted[key], errors = coefficients(items)
        sweep = items[0].sweep
        for error in errors:
            rejections.append(Rejection(sweep.device.name, sweep.size_text, sweep.process, "all",
                                        error.parameter, error.reason))
    return extractions, fitted, rejections


def write_parameters(path, extractions, fitted):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "geometry", "w_um", "l_um", "corner", "temperature_c", *PARAMETERS, *COEFFICIENTS])
        for item in extractions:
            sweep = item.sweep
            width, length = sweep.size
            coefficient = fitted[(sweep.device.name, sweep.geometry, sweep.process)]
            writer.writerow([sweep.device.name, sweep.geometry, f"{width:g}", f"{length:g}", sweep.process,
                             f"{sweep.temperature:g}",
                             *(field_text(item.values[name]) for name in PARAMETERS),
                             *(field_text(coefficient[name]) for name in COEFFICIENTS)])


def field_text(value):
    return "" if value is None else f"{value:.6e}"


def rejection_table(rejections):
    columns = ("device", "geometry", "corner", "temperature", "parameter", "reason")
    rows = [[getattr(row, name) for name in columns] for row in rejections]
    widths = [max(len(name), *(len(row[index]) for row in rows)) for index, name in enumerate(columns)]
    lines = ["  ".join(name.ljust(width) for name, width in zip(columns, widths)).rstrip()]
    lines += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)
