import os
import pickle
import time
from pathlib import Path

import pytest

from umfit.cache import Cache
from umfit.kit import KitError
from umfit.liberty import HeaderError
from umfit.pool import Pool, run_tasks, worker_count
from umfit.report import ReportError
from umfit.session import Circuit, Request
from umfit.spice import SimulationError, run_deck
from umfit.spice import MeasurementError
from umfit.timing import CharacterizationError

DIVIDER = """divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
"""

UNKNOWN_MODEL = DIVIDER.replace("r2 out 0 2k", "m1 out in 0 0 nosuch_model w=1u l=1u")


def read_output(folder, log):
    return {"v": float(Path(folder, "out.txt").read_text().split()[-1])}


def request(name, output="out.txt"):
    return Request(name, f"op\nwrdata {output} v(out)\n", ("out.txt",), read_output)


GOOD = (Circuit("divider", DIVIDER, ()), request("good"))
UNKNOWN = (Circuit("unknown-model", UNKNOWN_MODEL, ()), request("unknown-model"))
MISSING = (Circuit("divider", DIVIDER, ()), request("missing-output", "other.txt"))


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


# real ngspice sessions

def test_batch_names_every_failed_request(tmp_path):
    cache = Cache(tmp_path / "cache")
    with Pool(tmp_path / "runs", workers=2) as pool:
        with pytest.raises(SimulationError) as caught:
            pool.run([GOOD, UNKNOWN, MISSING], cache, "batch")
        counts = pool.part("batch")

    error = caught.value
    assert error.message == "2 of 3 requests failed"
    unknown, missing = error.failures
    assert (unknown.deck.name, unknown.point) == ("circuit.sp", "load")
    assert unknown.deck.parent.name.startswith("unknown-model-")
    assert "can't find model 'nosuch_model'" in unknown.message
    assert (missing.deck.name, missing.point, missing.message) == ("failed.sp", "missing-output",
                                                                   "output out.txt missing")
    assert missing.deck.parent.name.startswith("divider-")
    assert "unknown-model-" in str(error) and "missing-output: output out.txt missing" in str(error)
    assert (counts.requests, counts.failed) == (1, 2)

    # the failed request is left as a batch deck that fails the same way under ngspice -b
    with pytest.raises(SimulationError, match="output out.txt missing"):
        run_deck(missing.deck.read_text(), tmp_path / "by-hand", ["out.txt"], timeout=30)

    # only the request that ran cleanly is cached
    assert len(entries(tmp_path / "cache")) == 1
    with Pool(tmp_path / "again", workers=1) as pool:
        assert pool.run([GOOD], cache, "again") == [{"v": pytest.approx(1.2)}]
        assert (pool.part("again").cached, pool.part("again").loads) == (1, 0)


def test_single_failed_request_reaches_the_caller_as_itself(tmp_path):
    with Pool(tmp_path / "runs", workers=1) as pool, pytest.raises(SimulationError) as caught:
        pool.run([MISSING], Cache(tmp_path / "cache"), "single")

    assert (caught.value.deck.name, caught.value.point) == ("failed.sp", "missing-output")
    assert caught.value.failures == ()
    assert entries(tmp_path / "cache") == []


def test_keep_going_puts_each_error_in_its_place(tmp_path):
    with Pool(tmp_path / "runs", workers=2) as pool:
        good, unknown, missing = pool.run([GOOD, UNKNOWN, MISSING], Cache(tmp_path / "cache"), "kept",
                                          keep_going=True)

    assert good == {"v": pytest.approx(1.2)}
    assert [error.point for error in (unknown, missing)] == ["load", "missing-output"]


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


def test_workers_follow_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("UMFIT_WORKERS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)

    assert worker_count() == 2
    monkeypatch.setenv("UMFIT_WORKERS", "3")
    assert worker_count() == 3
