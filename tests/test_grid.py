import numpy as np
import pytest

from umfit.grid import QUANTITIES, bilinear, interpolation_error, refine_grid, split_points

# corners 1, 3, 7, 10 all differ, and the last interval is uneven
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
VALUES = np.array([[1.0, 2.0, 3.0], [4.0, 6.0, 9.0], [7.0, 11.0, 10.0]])


def worked_example(x, y, i, j):
    u = (x - INDEX_1[i]) / (INDEX_1[i + 1] - INDEX_1[i])
    v = (y - INDEX_2[j]) / (INDEX_2[j + 1] - INDEX_2[j])
    return ((1 - u) * (1 - v) * VALUES[i, j] + u * (1 - v) * VALUES[i + 1, j]
            + (1 - u) * v * VALUES[i, j + 1] + u * v * VALUES[i + 1, j + 1])


def test_bilinear_on_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i, j])


def test_bilinear_off_grid_in_both_axes():
    # x = 1.5, y = 12.5: u = 0.5, v = 0.25 in the first cell
    expected = 0.375 * 1.0 + 0.375 * 4.0 + 0.125 * 2.0 + 0.125 * 6.0
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.5, 12.5) == pytest.approx(expected)
    assert expected == pytest.approx(worked_example(1.5, 12.5, 0, 0))


def test_bilinear_in_last_interval_of_both_axes():
    # x = 3.5, y = 41: u = 0.75, v = 0.7 in the last cell, whose corners are 6, 9, 11, 10
    expected = 0.25 * 0.3 * 6.0 + 0.75 * 0.3 * 11.0 + 0.25 * 0.7 * 9.0 + 0.75 * 0.7 * 10.0
    assert bilinear(INDEX_1, INDEX_2, VALUES, 3.5, 41.0) == pytest.approx(expected)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 4.0, 50.0) == pytest.approx(10.0)


def test_bilinear_refuses_points_outside_the_table():
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, VALUES, 4.5, 20.0)
    with pytest.raises(ValueError):
        bilinear(INDEX_1, INDEX_2, VALUES, 2.0, 9.0)


def test_interpolation_error_takes_the_larger_bound():
    # 100 ps: 1.5% is 1.5 ps, above the 0.7 ps floor
    assert interpolation_error(101.5e-12, 100e-12, 0.015, 0.7e-12) == pytest.approx(1.0)
    # 10 ps: 1.5% is 0.15 ps, so 0.7 ps rules
    assert interpolation_error(10.7e-12, 10e-12, 0.015, 0.7e-12) == pytest.approx(1.0)
    assert interpolation_error(-10.7e-12, -10e-12, 0.015, 0.7e-12) == pytest.approx(1.0)


def quadratic_table(curvature):
    """Every quantity is linear in load and quadratic in slew, so only slew middles can miss."""
    def simulate(points):
        return [{quantity: 100e-12 + 1e-3 * load + curvature * slew ** 2 for quantity in QUANTITIES}
                for slew, load in points]
    return simulate


def middle_error(curvature, low, high):
    """Interpolation error at the middle of [low, high] for value = curvature * slew**2, in seconds."""
    return curvature * (high - low) ** 2 / 4


def test_refinement_keeps_an_index_just_inside_the_bound():
    slews, loads = [0.0, 1e-9], [1e-15, 2e-15]
    # middle value about 100.25 ps plus the curve, whose 1.5% is just above 1.5 ps
    curvature = 0.99 * 0.015 * 100.3e-12 / middle_error(1.0, *slews)
    grid = refine_grid(slews, loads, quadratic_table(curvature))
    assert grid.converged and grid.slews == slews and grid.rounds == 1
    assert grid.worst < 1.0


def test_refinement_splits_an_interval_just_past_the_bound():
    slews, loads = [0.0, 1e-9], [1e-15, 2e-15]
    curvature = 1.03 * 0.015 * 100.3e-12 / middle_error(1.0, *slews)
    grid = refine_grid(slews, loads, quadratic_table(curvature))
    assert grid.converged
    assert len(grid.slews) == 3 and grid.slews[1] == pytest.approx(0.5e-9)
    assert grid.loads == loads


def test_refinement_absolute_floor_just_past_and_inside():
    # tiny values: the 0.7 ps floor rules
    def table(bump):
        def simulate(points):
            return [{quantity: bump * 4 * slew * (1e-9 - slew) / 1e-18 for quantity in QUANTITIES}
                    for slew, load in points]
        return simulate
    inside = refine_grid([0.0, 1e-9], [1e-15, 2e-15], table(0.69e-12), max_rounds=1)
    past = refine_grid([0.0, 1e-9], [1e-15, 2e-15], table(0.71e-12), max_rounds=1)
    assert inside.converged
    assert not past.converged and past.worst == pytest.approx(0.71 / 0.7, rel=1e-3)


def test_every_grid_point_of_a_refined_table_was_simulated():
    asked = []

    def simulate(points):
        asked.extend(points)
        return [{quantity: slew ** 2 * 1e9 + load ** 2 * 1e15 for quantity in QUANTITIES} for slew, load in points]

    grid = refine_grid([1e-12, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13], simulate)
    for slew in grid.slews:
        for load in grid.loads:
            assert (slew, load) in asked
    assert len(asked) == len(set(asked))


def test_refinement_stops_at_the_point_limit_and_says_so():
    def simulate(points):
        return [{quantity: 1e-9 * np.sin(3e10 * slew) for quantity in QUANTITIES} for slew, load in points]
    grid = refine_grid([0.0, 1e-9], [1e-15, 2e-15], simulate, max_points=4)
    assert not grid.converged
    assert len(grid.slews) <= 4 and grid.worst > 1.0


@pytest.mark.parametrize("errors, winner", [([9.0, 2.0], 0), ([2.0, 9.0], 1)])
def test_split_goes_to_the_worse_interval_first(errors, winner):
    index = [0.0, 1.0, 2.0]
    points = split_points(index, errors, budget=1)
    assert len(points) == 1
    assert index[winner] < points[0] < index[winner + 1]


def test_split_shares_an_interval_out_evenly():
    # an error of 8 needs three pieces to come under 1
    assert split_points([0.0, 3.0], [8.0], budget=5) == [1.0, 2.0]
    assert split_points([0.0, 3.0], [0.9], budget=5) == []
