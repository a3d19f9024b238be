from dataclasses import dataclass

import numpy as np

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def round_index(value):
    return float(f"{value:.5g}")


def geometric_index(low, high, count):
    return [round_index(value) for value in np.geomspace(low, high, count)]


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation as a table look-up does it, inside the table only."""
    index_1, index_2, values = np.asarray(index_1), np.asarray(index_2), np.asarray(values)
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise ValueError(f"({x:.4g}, {y:.4g}) lies outside the table")
    i = min(int(np.searchsorted(index_1, x, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, y, side="right")) - 1, len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def interpolation_error(estimate, simulated, relative, absolute):
    """Error as a share of its bound: 1.0 is exactly on the larger of relative and absolute."""
    return abs(estimate - simulated) / max(relative * abs(simulated), absolute)


@dataclass
class Grid:
    slews: list
    loads: list
    values: dict
    rounds: int
    worst: float
    worst_at: tuple
    converged: bool

    def table(self, quantity):
        return [[self.values[(slew, load)][quantity] for load in self.loads] for slew in self.slews]


def split_points(index, errors, budget):
    """New index points that share each failing interval out evenly, worst interval first.

    Interpolation error falls with the square of the interval, so an interval that misses by e is
    given pieces one at a time while e / pieces**2 is the largest that is still above its bound.
    """
    pieces = [1] * len(errors)
    for _ in range(budget):
        remaining = [error / count ** 2 for error, count in zip(errors, pieces)]
        worst = int(np.argmax(remaining))
        if remaining[worst] <= 1.0:
            break
        pieces[worst] += 1
    points = []
    for (low, high), count in zip(zip(index, index[1:]), pieces):
        points += [round_index(low + (high - low) * step / count) for step in range(1, count)]
    return points


def refine_grid(slews, loads, simulate_points, relative=0.015, absolute=0.7e-12, max_points=14,
                quantities=QUANTITIES, max_rounds=8):
    """Add index points until every interval middle lies within the bound of bilinear interpolation.

    Middles of slew intervals, of load intervals and of the cells between them are simulated, and
    an interval is judged by the worst of them. Every point of the final grid has been simulated.
    """
    slews, loads = sorted(slews), sorted(loads)
    values = {}
    for rounds in range(1, max_rounds + 1):
        slew_middles = [round_index((a + b) / 2) for a, b in zip(slews, slews[1:])]
        load_middles = [round_index((a + b) / 2) for a, b in zip(loads, loads[1:])]
        wanted = [(s, c) for s in slews + slew_middles for c in loads + load_middles]
        missing = [point for point in wanted if point not in values]
        if missing:
            values.update(zip(missing, simulate_points(missing)))

        tables = {quantity: np.array([[values[(s, c)][quantity] for c in loads] for s in slews])
                  for quantity in quantities}
        errors = {}
        worst, worst_at = 0.0, None
        for x in slews + slew_middles:
            for y in loads + load_middles:
                if x not in slew_middles and y not in load_middles:
                    continue
                for quantity in quantities:
                    estimate = bilinear(slews, loads, tables[quantity], x, y)
                    error = interpolation_error(estimate, values[(x, y)][quantity], relative, absolute)
                    errors[(x, y)] = max(errors.get((x, y), 0.0), error)
                    if error > worst:
                        worst, worst_at = error, (x, y, quantity)

        # a middle between four grid points is charged to the axis whose edge middles miss more
        slew_errors = [max(errors[(x, y)] for y in loads) for x in slew_middles]
        load_errors = [max(errors[(x, y)] for x in slews) for y in load_middles]
        for i, x in enumerate(slew_middles):
            for j, y in enumerate(load_middles):
                along_slew = max(errors[(x, loads[j])], errors[(x, loads[j + 1])])
                along_load = max(errors[(slews[i], y)], errors[(slews[i + 1], y)])
                if along_slew >= along_load:
                    slew_errors[i] = max(slew_errors[i], errors[(x, y)])
                if along_load >= along_slew:
                    load_errors[j] = max(load_errors[j], errors[(x, y)])
        if worst <= 1.0:
            return Grid(slews, loads, values, rounds, worst, worst_at, True)

        # half of the points left an axis per round, so later rounds can still reach a stubborn interval
        new_slews = split_points(slews, slew_errors, -(-(max_points - len(slews)) // 2))
        new_loads = split_points(loads, load_errors, -(-(max_points - len(loads)) // 2))
        if not new_slews and not new_loads:
            break
        slews = sorted(slews + new_slews)
        loads = sorted(loads + new_loads)
    return Grid(slews, loads, values, rounds, worst, worst_at, False)
