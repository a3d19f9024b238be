from dataclasses import dataclass

import numpy as np

from .spice import MeasurementError


def crossing(time_points, voltage, level, rising):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    above = voltage >= level
    if rising:
        candidates = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        candidates = np.nonzero(above[:-1] & ~above[1:])[0]
    if candidates.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    index = candidates[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time_points[index], time_points[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# shares of the swing at which an edge is recorded, finer towards the rails; a path deck stops before its last
# stages reach 99.5%
SHAPE_SHARES = (0.002, 0.005, 0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55,
                0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.925, 0.95, 0.965, 0.98, 0.99)


def edge_shape(time_points, voltage, vdd, rising, shares=SHAPE_SHARES):
    """Times at which an edge moves by each share of the swing, from its start at the rail.

    The times are taken on the edge through its first crossing of half the swing: the last crossing before it
    below that and the first after it above, since a neighbouring stage's switching can bump a node at its rail
    across a small share well before its own edge.
    """
    moved = np.asarray(voltage / vdd if rising else 1 - voltage / vdd, dtype=float)
    time_points = np.asarray(time_points, dtype=float)
    middle = crossing(time_points, moved, 0.5, True)
    times = []
    for share in shares:
        above = moved >= share
        ups = np.nonzero(~above[:-1] & above[1:])[0]
        ups = ups[time_points[ups] <= middle] if share < 0.5 else ups[time_points[ups + 1] >= middle]
        if ups.size == 0:
            raise MeasurementError(f"edge never moves by {share:g} of the swing about its middle")
        index = ups[-1] if share < 0.5 else ups[0]
        v0, v1 = moved[index], moved[index + 1]
        t0, t1 = time_points[index], time_points[index + 1]
        times.append(t0 + (share - v0) * (t1 - t0) / (v1 - v0))
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("edge moves back between its recorded shares")
    return times


def edge_slew(time_points, voltage, vdd, thresholds, rising):
    """Table slew of one edge: the time between its slew thresholds over the derate."""
    lower = (thresholds.lower_rise if rising else thresholds.lower_fall) * vdd
    upper = (thresholds.upper_rise if rising else thresholds.upper_fall) * vdd
    if rising:
        span = crossing(time_points, voltage, upper, True) - crossing(time_points, voltage, lower, True)
    else:
        span = crossing(time_points, voltage, lower, False) - crossing(time_points, voltage, upper, False)
    if not span > 0:
        raise MeasurementError("slew thresholds of an edge crossed out of order")
    return span / thresholds.derate


def waveform_time(waveform, share):
    """Time at which a rising waveform first reaches share of its swing."""
    times, shares = zip(*waveform)
    if not (0.0 <= share <= 1.0) or any(b <= a for a, b in zip(times, times[1:])) \
            or any(b < a for a, b in zip(shares, shares[1:])) or shares[0] != 0.0 or shares[-1] != 1.0:
        raise ValueError(f"share {share} or waveform {waveform} is not a rising edge from 0 to 1")
    for (t0, s0), (t1, s1) in zip(waveform, waveform[1:]):
        if s1 >= share and s1 > s0:
            return t0 + (share - s0) * (t1 - t0) / (s1 - s0) if share > s0 else t0
    return times[-1]


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    lower_rise: float = 0.2
    lower_fall: float = 0.2
    upper_rise: float = 0.8
    upper_fall: float = 0.8
    derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        value = header.thresholds
        return cls(
            value["input_threshold_pct_rise"], value["input_threshold_pct_fall"],
            value["output_threshold_pct_rise"], value["output_threshold_pct_fall"],
            value["slew_lower_threshold_pct_rise"], value["slew_lower_threshold_pct_fall"],
            value["slew_upper_threshold_pct_rise"], value["slew_upper_threshold_pct_fall"],
            float(header.attributes["slew_derate_from_library"]),
        )

    def ramp(self, slew, rising):
        """Full span of a straight ramp whose threshold-to-threshold time gives this table slew."""
        span = (self.upper_rise - self.lower_rise) if rising else (self.upper_fall - self.lower_fall)
        return slew * self.derate / span

    def edge_scale(self, slew, rising, waveform):
        """Seconds a unit of the waveform's time, so that its slew thresholds lie the derated slew apart.

        waveform gives the share of the swing that the edge has moved at each time, so a falling edge reaches
        its upper threshold when it has moved by 1 - upper.
        """
        if rising:
            lower, upper = self.lower_rise, self.upper_rise
        else:
            lower, upper = 1 - self.upper_fall, 1 - self.lower_fall
        return slew * self.derate / (waveform_time(waveform, upper) - waveform_time(waveform, lower))

    def edge(self, slew, rising, waveform):
        """Times from the edge's start and shares of the swing of the input edge of this table slew."""
        scale = np.asarray(self.edge_scale(slew, rising, waveform))
        times = [time * scale for time, _ in waveform]
        shares = [share if rising else 1 - share for _, share in waveform]
        return times, shares

    def edge_span(self, slew, rising, waveform):
        return waveform[-1][0] * self.edge_scale(slew, rising, waveform)


def measure_edge(time_points, vin, vout, vdd, thresholds, input_rising, output_rising):
    """Delay and transition of one output edge, input threshold to output threshold."""
    input_level = (thresholds.input_rise if input_rising else thresholds.input_fall) * vdd
    output_level = (thresholds.output_rise if output_rising else thresholds.output_fall) * vdd
    t_in = crossing(time_points, vin, input_level, input_rising)
    t_out = crossing(time_points, vout, output_level, output_rising)
    if output_rising:
        t_lower = crossing(time_points, vout, thresholds.lower_rise * vdd, True)
        t_upper = crossing(time_points, vout, thresholds.upper_rise * vdd, True)
        transition = t_upper - t_lower
    else:
        t_upper = crossing(time_points, vout, thresholds.upper_fall * vdd, False)
        t_lower = crossing(time_points, vout, thresholds.lower_fall * vdd, False)
        transition = t_lower - t_upper
    if transition <= 0:
        raise MeasurementError("output thresholds crossed out of order")

    # a second pass through the delay threshold means a glitch, and no delay is defined
    after = time_points > t_out
    beyond = vout[after] >= output_level if output_rising else vout[after] <= output_level
    if beyond.size and not np.all(beyond):
        raise MeasurementError("output crosses its delay threshold more than once")
    return t_out - t_in, transition / thresholds.derate


def supply_current(waveform, count):
    """Current drawn from the supply, positive while it delivers; ngspice gives i(vsupply) the other sign."""
    current = waveform.get("i(vsupply)")
    if current is None:
        raise MeasurementError("no supply current i(vsupply) in the waveform")
    current = np.asarray(current, dtype=float)
    if current.shape != (count,) or not np.all(np.isfinite(current)):
        raise MeasurementError(f"supply current of shape {current.shape} is not {count} finite samples")
    return -current


def internal_energy(time_points, drawn, vin, vdd, input_rising, load_energy, before, after):
    """Supply energy over one window less the load's share and the leakage of the states either side.

    The current before leaks from the window's start to the input's 50% crossing, and the current after from
    there to the window's end. load_energy is what the supply spent charging the load in the window.
    """
    t_in = crossing(time_points, vin, 0.5 * vdd, input_rising)
    charge = np.trapezoid(drawn, time_points)
    leakage = before * (t_in - time_points[0]) + after * (time_points[-1] - t_in)
    return float(vdd * (charge - leakage) - load_energy)


# share of its swing that an input edge has moved when its charge is taken as a load; chosen on the stage chains
# at three corners from 60% to 80% (doc/chains.rst)
LOAD_SHARE = 0.75


def load_capacitance(time_points, vin, current, vdd, input_rising, share=LOAD_SHARE):
    """Charge drawn from the input's source until the input has moved by share of its swing, over the voltage it
    has moved by then.

    A driver's delay sees the charge up to its delay threshold and its output slew the charge up to its far slew
    threshold, and OpenSTA takes one capacitance for both, so the charge is taken between the two. It holds the
    charge that the cell's switching output couples back through the gate up to that point and leaves out the
    rest, which comes once the driver's edge is all but over.
    """
    level = (share if input_rising else 1 - share) * vdd
    reached = crossing(time_points, vin, level, input_rising)
    before = time_points <= reached
    times = np.append(time_points[before], reached)
    currents = np.append(current[before], np.interp(reached, time_points, current))
    moved = abs(level - vin[0])
    if moved < 0.25 * vdd:
        raise MeasurementError(f"input starts at {vin[0]:.4g} V, too near the level of its load's charge")
    charge = np.trapezoid(currents, times)
    return float((-charge if input_rising else charge) / moved)


def measure_arc(waveform, vdd, thresholds, output_rises_first, settle_fraction=0.02, load=None, held=None):
    """Both output edges of an input pulse that rises first, and the input charge of each edge.

    With the load, the internal energy of each edge too (rise_power and fall_power, in joules), for which held
    is i(vsupply) at the operating point with the input held high (negative while the supply delivers).
    """
    time_points, vin, vout, current = waveform["time"], waveform["v(in)"], waveform["v(out)"], waveform["i(vin)"]

    # split where the input starts to fall
    t_high = crossing(time_points, vin, (1 - 1e-3) * vdd, True)
    t_fall = crossing(time_points, vin, (1 - 1e-3) * vdd, False)
    if not t_high < t_fall:
        raise MeasurementError("input pulse is out of order")
    first = time_points <= t_fall
    second = time_points >= t_fall

    halves = ((first, True, "first"), (second, False, "second"))
    for mask, input_rising, label in halves:
        output_rising = output_rises_first == input_rising
        values = vout[mask]

        # an output that never reaches its delay threshold did not switch, whatever the settling says
        level = (thresholds.output_rise if output_rising else thresholds.output_fall) * vdd
        if (values.max() < level) if output_rising else (values.min() > level):
            window = time_points[mask]
            raise MeasurementError(
                f"output never crosses its {'rising' if output_rising else 'falling'} threshold ({level:.4g} V) "
                f"after the input {'rises' if input_rising else 'falls'} ({window[0] * 1e9:.4g} ns to "
                f"{window[-1] * 1e9:.4g} ns); it stays between {values.min():.4g} V and {values.max():.4g} V"
            )

        rail = vdd if output_rising else 0.0
        if abs(values[-1] - rail) > settle_fraction * vdd:
            raise MeasurementError(f"output not settled to {rail:.3g} V at the end of the {label} edge")

    drawn = None
    if load is not None:
        if not (np.isfinite(load) and load >= 0):
            raise MeasurementError(f"load {load!r} F is not a capacitance")
        drawn = supply_current(waveform, len(time_points))
        if held is None or not np.isfinite(held):
            raise MeasurementError(f"supply current with the input held high is {held!r}")

        # leakage of each state from operating points, never from samples between the edges, where the
        # trapezoidal method rings by microamperes and a large load may still be charging; the state after the
        # second edge is the one at 0 s
        settled = {True: (drawn[0], -held), False: (-held, drawn[0])}

    result = {}
    for mask, input_rising, _ in halves:
        output_rising = output_rises_first == input_rising
        delay, transition = measure_edge(
            time_points[mask], vin[mask], vout[mask], vdd, thresholds, input_rising, output_rising
        )
        edge = "rise" if output_rising else "fall"
        result[f"cell_{edge}"] = delay
        result[f"{edge}_transition"] = transition

        # charge leaves the source's positive terminal while the input rises
        charge = np.trapezoid(current[mask], time_points[mask])
        capacitance = (-charge if input_rising else charge) / vdd
        result["rise_capacitance" if input_rising else "fall_capacitance"] = capacitance
        result["rise_load_capacitance" if input_rising else "fall_load_capacitance"] = \
            load_capacitance(time_points[mask], vin[mask], current[mask], vdd, input_rising)

        # the supply charges the load only while the output rises, by as much as the output has risen in the
        # window, which may stop short of the rail within the settling allowance
        if drawn is not None:
            swing = vout[mask][-1] - vout[mask][0]
            load_energy = load * vdd * swing if output_rising else 0.0
            result[f"{edge}_power"] = internal_energy(
                time_points[mask], drawn[mask], vin[mask], vdd, input_rising, load_energy, *settled[input_rising])
    return result
