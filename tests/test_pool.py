import os
import pickle
import time
from pathlib import Path

import pytest

from umfit.cache import Cache
from umfit.kit import KitError
from umfit.liberty import HeaderError
from umfit.pool import run_tasks
from umfit.report import ReportError
from umfit.spice import SimulationError
from umfit.timing import CharacterizationError, MeasurementError

GOOD = """divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
.control
op
wrdata out.txt v(out)
.endc
.end
"""

UNKNOWN_MODEL = GOOD.replace("r2 out 0 2k", "m1 out in 0 0 nosuch_model w=1u l=1u")
MISSING_OUTPUT = GOOD.replace("wrdata out.txt", "wrdata other.txt")


def read_output(folder):
    return {"v": float(Path(folder, "out.txt").read_text().split()[-1])}


def cached_run(text, folder, cache_folder):
    result, *_ = Cache(cache_folder).run(text, folder, [], ["out.txt"], read_output)
    return result["v"]


def square(value):
    return value * value


def ends_abruptly(value):
    os._exit(3)


def fails_unexpectedly(value, marker_folder):
    if value == 0:
        raise ZeroDivisionError("not a deck failure")
    time.sleep(0.2)
    Path(marker_folder, f"{value}").touch()
    return value


def entries(folder):
    return sorted(Path(folder).rglob("*.json"))


# errors that cross the process boundary

def test_simulation_error_keeps_its_fields_through_pickle():
    error = SimulationError("runs/inv_1/grid-0/deck.sp", "output never crosses", point="p003 (slew 5 ps, load 2 fF)")

    copy = pickle.loads(pickle.dumps(error))

    assert type(copy) is SimulationError
    assert (copy.deck, copy.message, copy.point) == (error.deck, error.message, error.point)
    assert str(copy) == str(error) == "runs/inv_1/grid-0/deck.sp: p003 (slew 5 ps, load 2 fF): output never crosses"


def test_batch_error_keeps_each_failure_through_pickle():
    failures = [SimulationError("a/deck.sp", "first"), SimulationError("b/deck.sp", "second", point="p001")]
    error = SimulationError("a/deck.sp", "2 of 3 decks failed", failures=failures)

    copy = pickle.loads(pickle.dumps(error))

    assert [(failure.deck, failure.message, failure.point) for failure in copy.failures] == [
        (Path("a/deck.sp"), "first", None), (Path("b/deck.sp"), "second", "p001")]
    assert str(copy).splitlines() == ["a/deck.sp: 2 of 3 decks failed", "  a/deck.sp: first", "  b/deck.sp: p001: second"]


@pytest.mark.parametrize("error", [
    MeasurementError("no rising crossing of 0.9 V"),
    CharacterizationError("inv_1 draws no charge"),
    KitError("PDK_ROOT is not set"),
    HeaderError("library header lacks voltage_map"),
    ReportError("report.json is missing"),
], ids=lambda error: type(error).__name__)
def test_other_errors_survive_pickle(error):
    copy = pickle.loads(pickle.dumps(error))

    assert type(copy) is type(error)
    assert str(copy) == str(error)


# the real process pool and real ngspice

def test_batch_names_every_failed_deck(tmp_path):
    decks = {"good": GOOD, "unknown-model": UNKNOWN_MODEL, "missing-output": MISSING_OUTPUT}
    cache_folder = tmp_path / "cache"
    tasks = [(text, tmp_path / name, cache_folder) for name, text in decks.items()]

    with pytest.raises(SimulationError) as caught:
        run_tasks(cached_run, tasks, workers=3)

    error = caught.value
    assert error.message == "2 of 3 decks failed"
    assert [failure.deck for failure in error.failures] == [
        tmp_path / "unknown-model" / "deck.sp", tmp_path / "missing-output" / "deck.sp"]
    assert "can't find model 'nosuch_model'" in error.failures[0].message
    assert error.failures[1].message == "output out.txt missing"
    assert "unknown-model/deck.sp" in str(error) and "missing-output/deck.sp" in str(error)

    # only the deck that ran cleanly is cached
    assert len(entries(cache_folder)) == 1
    assert run_tasks(cached_run, tasks[:1], workers=1) == [pytest.approx(1.2)]


def test_single_failed_deck_reaches_the_caller_as_itself(tmp_path):
    with pytest.raises(SimulationError) as caught:
        run_tasks(cached_run, [(MISSING_OUTPUT, tmp_path / "only", tmp_path / "cache")], workers=1)

    assert caught.value.deck == tmp_path / "only" / "deck.sp"
    assert caught.value.failures == ()
    assert entries(tmp_path / "cache") == []


def test_worker_that_ends_abruptly_is_named(tmp_path):
    with pytest.raises(SimulationError) as caught:
        run_tasks(ends_abruptly, [(1,), (2,)], workers=2, names=["runs/a/deck.sp", "runs/b/deck.sp"])

    assert {str(failure.deck) for failure in caught.value.failures} == {"runs/a/deck.sp", "runs/b/deck.sp"}
    assert all("worker process ended" in failure.message for failure in caught.value.failures)


def test_other_errors_pass_through_and_drop_queued_work(tmp_path):
    tasks = [(value, tmp_path) for value in range(12)]

    with pytest.raises(ZeroDivisionError, match="not a deck failure"):
        run_tasks(fails_unexpectedly, tasks, workers=1)

    assert len(list(tmp_path.iterdir())) < 11


def test_results_come_back_in_task_order():
    assert run_tasks(square, [(value,) for value in (3, 1, 2)], workers=2) == [9, 1, 4]


def test_names_must_match_the_tasks():
    with pytest.raises(ValueError, match="2 names for 3 tasks"):
        run_tasks(square, [(1,), (2,), (3,)], names=["a", "b"])
