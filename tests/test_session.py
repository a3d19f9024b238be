import functools
import os
import resource
import tempfile
import threading
import time
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from umfit import cells, cli, devices, flow, power, spice, timing
from umfit.cache import Cache, deck_key
from umfit.kit import Corner, Kit, KitError
from umfit.measure import Thresholds
from umfit.pool import Pool, circuit_key
from umfit.session import Circuit, Request, Session, batch_deck
from umfit.waveform import cell_edges
from umfit.spice import MeasurementError, SimulationError

from test_cli import recording_ngspice, umfit

RC = """rc
v1 in 0 pulse(0 1 0 1n 1n 1u 2u)
r1 in out 1k
c1 out 0 1n
"""

DIVIDER = """divider {index}
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
"""

INVERTER = cells.stage("inv_1")
CORNER = Corner("tt", 25, 1.8)
SLEW, LOAD = 100e-12, 5e-15
SWITCH = "sw_vth0_sky130_fd_pr__nfet_01v8"


def output_files(folder, log=None):
    return {path.name: path.read_bytes().decode() for path in sorted(Path(folder).glob("*.txt"))}


def rc_request(name, commands, outputs=("out.txt",)):
    return Request(name, commands, outputs, output_files)


OPERATING_POINT = rc_request("op", "op\nwrdata out.txt v(out)")
LONG_TRANSIENT = rc_request("long transient", "tran 1p 100u\nwrdata out.txt v(out)")
REJECTED_LAST = rc_request("rejected alter", "op\nwrdata out.txt v(out)\nalter r9 = 5")
WRONG_OUTPUT = rc_request("wrong output", "op\nwrdata other.txt v(out)")

UNKNOWN_COMMAND = rc_request("unknown command", "op\nwrdata out.txt v(out)\nfoo_bar_cmd")
MISSING_VECTOR = rc_request("missing vector", "op\nwrdata out.txt v(out)\nprint nosuch")

FAILURES = {
    "killed": (LONG_TRANSIENT, "ngspice session ended"),
    "error line": (REJECTED_LAST, "no such device or model name r9"),
    "missing output": (WRONG_OUTPUT, "output out.txt missing"),
    "unknown command": (UNKNOWN_COMMAND, "foo_bar_cmd: no such command"),
    "missing vector": (MISSING_VECTOR, "vector nosuch is not available"),
}


def uncached(pool, jobs, folder, **options):
    return pool.run(jobs, Cache(tempfile.mkdtemp(dir=folder)), "test", **options)


def killer(process, failure):
    # Popen.kill does nothing once the process has been reaped, so a late timer cannot hit a reused pid
    timer = threading.Timer(0.5, process.kill)
    if failure == "killed":
        timer.start()
    return timer


def arc_request(corner, slew, load, measure_point=output_files):
    point = timing.plan_point("p0", slew, load, timing.SEARCH_DRIVE, Thresholds(), cell_edges("inv_1"))
    return timing.arc_request(corner, INVERTER.side, point, measure_point)


def switched(circuit, value):
    lines = circuit.text.splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(".lib ")) + 1
    text = "\n".join(lines[:at] + [f".param {SWITCH} = {value}"] + lines[at:]) + "\n"
    return Circuit(f"{circuit.name}_{SWITCH}", text, circuit.model_files)


# kit sessions, loaded once each for the whole file

@pytest.fixture(scope="module")
def arc_pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arc")
    circuit = timing.arc_circuit(Kit(), "tt", INVERTER.cell, INVERTER.input, INVERTER.output, INVERTER.side)
    with Pool(folder / "sessions", workers=1, timeout=300) as pool:
        first, = pool.run([(circuit, arc_request(CORNER, SLEW, LOAD))], Cache(folder / "cache"), "test")
        yield SimpleNamespace(pool=pool, circuit=circuit, first=first)


@pytest.fixture(scope="module")
def device_session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    kit = Kit()
    circuit = devices.sweep_circuit(kit, "tt", "short")
    bare = f'bare library\n.lib "{kit.models}" tt\nr1 a 0 1k\n'

    # one after the other, since two loads side by side on sibling cores slow each other unevenly
    session = Session(circuit, folder / "session", 300)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run_deck(batch_deck(bare, "op"), folder / "bare")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    batch_seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

    request = devices.sweep_request("short", 27)
    _, request_seconds = session.request(request)
    yield SimpleNamespace(session=session, circuit=circuit, request=request, request_seconds=request_seconds,
                          batch_seconds=batch_seconds)
    session.close()


@pytest.fixture(scope="module")
def batch_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("batch")
    kit = Kit()
    point = timing.plan_point("p0", SLEW, LOAD, timing.SEARCH_DRIVE, Thresholds(), cell_edges("inv_1"))
    decks = {
        "devices": (devices.sweep_deck(kit, "tt", "short", 27), devices.sweep_request("short", 27).outputs),
        "arc": (timing.arc_deck(SimpleNamespace(kit=kit, corner=CORNER), INVERTER.cell, INVERTER.input,
                                INVERTER.output, INVERTER.side, point), ("arc.txt",)),
    }
    with ThreadPoolExecutor(len(decks)) as executor:
        runs = {name: executor.submit(spice.run_deck, deck, folder / name, outputs)
                for name, (deck, outputs) in decks.items()}
        for run in runs.values():
            run.result()
    return {name: SimpleNamespace(deck=deck, folder=folder / name) for name, (deck, _) in decks.items()}


# what ran before

def test_request_output_does_not_depend_on_its_predecessors(arc_pool, tmp_path):
    session = arc_pool.pool.sessions[(0, circuit_key(arc_pool.circuit))]
    hotter = arc_request(Corner("tt", 85, 1.8), SLEW, LOAD)
    lower_supply = arc_request(Corner("tt", 25, 1.5), 600e-12, 40e-15)
    plain = arc_request(CORNER, SLEW, LOAD)

    for predecessor in (hotter, lower_supply):
        earlier, later = uncached(arc_pool.pool, [(arc_pool.circuit, predecessor), (arc_pool.circuit, plain)], tmp_path)
        assert earlier != arc_pool.first
        assert later == arc_pool.first

    assert arc_pool.pool.sessions[(0, circuit_key(arc_pool.circuit))] is session


def arc_output(folder, log=None):
    return {name: (Path(folder) / name).read_bytes().decode() for name in ("arc.txt", "held.txt")}


@pytest.mark.parametrize("gmin", [power.LEAKAGE_GMIN, power.CHECK_GMIN])
def test_arc_request_after_a_leakage_request_matches_a_fresh_session(arc_pool, tmp_path, gmin):
    leakage = power.leakage_request(CORNER, INVERTER, (("A", 1),), "A", gmin)
    plain = arc_request(CORNER, SLEW, LOAD, arc_output)

    reading, later = uncached(arc_pool.pool, [(arc_pool.circuit, leakage), (arc_pool.circuit, plain)], tmp_path)

    # the other tests on this session read every .txt in its folder
    session = arc_pool.pool.sessions[(0, circuit_key(arc_pool.circuit))]
    (session.folder / "leakage.txt").unlink()

    assert reading["supply"] < 0
    assert later == arc_pool.first


def test_switched_copy_leaves_the_plain_circuit_alone(arc_pool, tmp_path):
    plain = arc_request(CORNER, SLEW, LOAD)
    copy = switched(arc_pool.circuit, 0.05)

    after_switch, after_plain = uncached(arc_pool.pool, [(copy, plain), (arc_pool.circuit, plain)], tmp_path)

    assert after_switch != arc_pool.first
    assert after_plain == arc_pool.first


# sessions against ngspice -b

def test_device_sweep_matches_the_batch_run(device_session, batch_runs):
    batch = batch_runs["devices"]
    assert batch.deck == batch_deck(device_session.circuit.text, device_session.request.text)

    in_session = devices.measure_sweep(device_session.session.folder)
    in_batch = devices.measure_sweep(batch.folder)

    # the deck sets abstol=1e-18, so currents below it (the zero-drain points) are solver residue
    assert in_session.keys() == in_batch.keys()
    for name, curves in in_batch.items():
        for sweep, values in curves.items():
            np.testing.assert_allclose(in_session[name][sweep], values, rtol=1e-3, atol=1e-18,
                                       err_msg=f"{name} {sweep}")


def test_arc_point_matches_the_batch_run(arc_pool, batch_runs, tmp_path):
    batch = batch_runs["arc"]
    measure_point = functools.partial(timing.measure_point, CORNER.voltage, Thresholds(), False)
    request = arc_request(CORNER, SLEW, LOAD, measure_point)
    assert batch.deck == batch_deck(arc_pool.circuit.text, request.text)

    in_session, = uncached(arc_pool.pool, [(arc_pool.circuit, request)], tmp_path)
    in_batch = measure_point(batch.folder)

    assert in_session.keys() == in_batch.keys()
    for quantity, value in in_batch.items():
        assert in_session[quantity] == pytest.approx(value, rel=1e-3), quantity


# failures

def test_nan_switch_refused_before_any_process(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{recording_ngspice(tmp_path)}{os.pathsep}{os.environ['PATH']}")
    circuit = Circuit("nan switch", DIVIDER.format(index=0) + f".param {SWITCH} = nan\n", ())

    with pytest.raises(SimulationError, match="non-finite value 'nan'") as caught:
        Session(circuit, tmp_path / "session", timeout=60)
    assert caught.value.deck == tmp_path / "session" / "circuit.sp"
    assert not caught.value.deck.exists()

    with Pool(tmp_path / "runs", workers=1, timeout=60) as pool:
        with pytest.raises(SimulationError, match="non-finite value 'nan'") as caught:
            pool.run([(circuit, OPERATING_POINT)], Cache(tmp_path / "cache"), "test")
        assert pool.loads == 0
    assert caught.value.deck == Path("nan switch")
    assert not (tmp_path / "ngspice-calls").exists()
    assert not list(tmp_path.rglob("circuit.sp"))


def test_numparam_question_fails_at_once(tmp_path):
    circuit = Circuit("undefined switch", DIVIDER.format(index=0) + f".param {SWITCH} = {{undefined_name}}\n", ())
    started = time.monotonic()

    with pytest.raises(SimulationError, match="Run Spice anyway") as caught:
        Session(circuit, tmp_path / "session", timeout=60)
    assert caught.value.deck == tmp_path / "session" / "circuit.sp"

    with Pool(tmp_path / "runs", workers=1, timeout=60) as pool:
        with pytest.raises(SimulationError, match="Run Spice anyway") as caught:
            pool.run([(circuit, OPERATING_POINT)], Cache(tmp_path / "cache"), "test")
    assert caught.value.deck.parent.parent == tmp_path / "runs" / "w0"
    assert caught.value.deck.name == "circuit.sp"
    assert time.monotonic() - started < 10
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize("failure", FAILURES)
def test_failed_request_kills_its_session(tmp_path, failure):
    request, message = FAILURES[failure]
    session = Session(Circuit("rc", RC, ()), tmp_path, timeout=60)
    session.request(OPERATING_POINT)
    started = time.monotonic()

    timer = killer(session.process, failure)
    with pytest.raises(SimulationError, match=message) as caught:
        session.request(request)
    timer.cancel()

    assert time.monotonic() - started < 10
    assert (caught.value.deck, caught.value.point) == (tmp_path / "circuit.sp", request.name)
    assert not session.alive


@pytest.mark.parametrize("failure", FAILURES)
def test_pool_starts_a_new_session_after_a_failed_request(tmp_path, failure):
    request, message = FAILURES[failure]
    circuit = Circuit("rc", RC, ())
    key = circuit_key(circuit)
    cache = Cache(tmp_path / "cache")
    settled = rc_request("settled", "tran 10n 5u\nwrdata out.txt v(out)")

    with Pool(tmp_path / "runs", workers=1, timeout=60) as pool:
        pool.run([(circuit, OPERATING_POINT)], cache, "test")
        first = pool.sessions[(0, key)]
        timer = killer(first.process, failure)
        with pytest.raises(SimulationError, match=message) as caught:
            pool.run([(circuit, request)], cache, "test")
        timer.cancel()

        result, = pool.run([(circuit, settled)], cache, "test")
        second = pool.sessions[(0, key)]
        assert second is not first and second.alive and not first.alive
        assert pool.loads == 2
        assert pool.part("test").failed == 1

    failed = first.folder / "failed.sp"
    assert (caught.value.deck, caught.value.point) == (failed, request.name)
    assert failed.read_text() == batch_deck(circuit.text, request.text)
    assert "out.txt" in result
    assert cache.lookup(deck_key(batch_deck(circuit.text, request.text), ())) is None
    assert len(list(cache.folder.rglob("*.json"))) == 2


# session bookkeeping

def test_sixty_fifth_session_closes_the_least_recently_used(tmp_path):
    circuits = [Circuit(f"divider{index}", DIVIDER.format(index=index), ()) for index in range(65)]
    keys = [circuit_key(circuit) for circuit in circuits]

    with Pool(tmp_path / "runs", workers=1, timeout=60) as pool:
        assert pool.limit == 64
        pool.run([(circuit, OPERATING_POINT) for circuit in circuits], Cache(tmp_path / "cache"), "test")

        assert pool.loads == 65
        assert list(pool.sessions) == [(0, key) for key in keys[1:]]


def test_output_ending_without_the_marker_fails(tmp_path):
    session = Session(Circuit("rc", RC, ()), tmp_path, timeout=60)
    request = rc_request("quits", "op\nquit\nwrdata out.txt v(out)")

    with pytest.raises(SimulationError, match="ngspice session ended") as caught:
        session.request(request)

    assert (caught.value.deck, caught.value.point) == (tmp_path / "circuit.sp", "quits")
    assert not session.alive


def test_marker_inside_an_echoed_line_does_not_end_the_request(tmp_path):
    session = Session(Circuit("rc", RC, ()), tmp_path, timeout=60)
    upcoming = f"umfit-marker-{session.serial + 1}"
    request = rc_request("echo", f"echo {upcoming} is not the end\nop\nwrdata out.txt v(out)")

    output, _ = session.request(request)
    following, _ = session.request(rc_request("print", "print v(out)", outputs=()))
    session.close()

    assert f"{upcoming} is not the end" in output.splitlines()
    assert "wrdata out.txt v(out)" in output
    assert "is not the end" not in following
    assert any(line.startswith("v(out) = ") for line in following.splitlines())


@pytest.mark.xfail(strict=False, reason="listed in signoff/pending as project:test:load-seconds-single-reading")
def test_load_seconds_match_a_batch_run_of_the_library(device_session):
    assert device_session.session.alive
    assert device_session.session.load_seconds == pytest.approx(device_session.batch_seconds, rel=0.2)


def test_request_seconds_lie_below_the_load(device_session):
    assert 0 < device_session.request_seconds < device_session.session.load_seconds


@pytest.mark.xfail(strict=False, reason="listed in signoff/pending as project:test:load-seconds-same-circuit")
def test_load_seconds_match_a_batch_run_of_the_same_circuit(tmp_path):
    # single readings of one load on this machine moved by 23% in three runs, so each side is read twice,
    # in turn, and the smaller readings are compared
    circuit = devices.sweep_circuit(Kit(), "tt", "short")
    loads, batches = [], []
    for turn in range(2):
        session = Session(circuit, tmp_path / f"session{turn}", 300)
        loads.append(session.load_seconds)
        session.close()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run_deck(batch_deck(circuit.text, "op"), tmp_path / f"batch{turn}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        batches.append(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)
    assert min(loads) == pytest.approx(min(batches), rel=0.2)


def test_spreading_keeps_loads_within_circuits_plus_workers(tmp_path):
    busy = Circuit("busy", RC, ())
    light = [Circuit(f"light{index}", RC.replace("1k", f"{index + 2}k"), ()) for index in range(3)]
    jobs = [(busy, rc_request(f"busy {index}", f"alter c1 = {1 + index / 100:g}n\ntran 20n 4u\nwrdata out.txt v(out)"))
            for index in range(120)]
    jobs += [(circuit, rc_request(f"{circuit.name} {index}", f"tran 20n {index + 2}u\nwrdata out.txt v(out)"))
             for circuit in light for index in range(3)]

    results = {}
    for workers in (2, 1, 8):
        with Pool(tmp_path / f"runs{workers}", workers=workers, timeout=60) as pool:
            results[workers] = uncached(pool, jobs, tmp_path)
            if workers == 2:
                holders = {}
                for worker, key in pool.sessions:
                    holders.setdefault(key, set()).add(worker)
                assert pool.circuits == 4
                assert pool.loads <= pool.circuits + 2
                assert {0, 1} in holders.values()

    assert results[2] == results[1] == results[8]


class Held:
    def __init__(self):
        self.closed = False

    def close(self):
        self.closed = True


def test_second_worker_loads_only_into_a_free_place(tmp_path):
    # homes a and b fill a pool of two sessions and a's queue is heavy: worker 1 may help only by closing
    # a second worker's idle session, never b's home session, whose next request would load it again
    with Pool(tmp_path / "runs", workers=2, limit=2, timeout=60) as pool:
        with pool.condition:
            pool.home.update(a=0, b=1)
            pool.holders.update(a={0}, b={1})
            pool.queues.update(a=deque(SimpleNamespace(sequence=index) for index in range(50)), b=deque())
            pool.loads = 2
            pool.sessions.update({(0, "a"): Held(), (1, "b"): Held()})
            assert pool._take(1) is None

            pool.home["c"] = 0
            pool.holders["c"] = {0, 1}
            pool.queues["c"] = deque()
            pool.sessions[(1, "c")] = Held()
            pool.loads = 3
            taken = pool._take(1)
            assert taken[0] == "a" and taken[1].sequence == 0
            pool.queues.clear()
            pool.sessions.clear()


@pytest.mark.parametrize("order", [("home", "second"), ("second", "home")])
def test_limit_closes_a_second_workers_session_before_a_home_session(tmp_path, order):
    pairs = {"home": (0, "a"), "second": (1, "a")}
    with Pool(tmp_path / "runs", workers=2, limit=2, timeout=60) as pool:
        with pool.condition:
            pool.home.update(a=0, b=1)
            pool.holders.update(a={0, 1}, b={1})
            for name in order:
                pool.sessions[pairs[name]] = Held()
            pool.sessions[(1, "b")] = Held()
            pool._evict()
            assert list(pool.sessions) == [pairs["home"], (1, "b")]
            assert pool.holders["a"] == {0}
            assert pool.owed == set()

            # with no second worker's session left, a new circuit's load closes the least recently used home
            # session where the loads leave room for a's next load, and stays above the limit where they don't
            pool.home["c"] = 0
            pool.holders["c"] = {0}
            pool.sessions[(0, "c")] = Held()
            pool.loads = 5
            pool._evict()
            assert list(pool.sessions) == [pairs["home"], (1, "b"), (0, "c")]
            pool.loads = 4
            pool._evict()
            assert list(pool.sessions) == [(1, "b"), (0, "c")]
            assert pool.owed == {"a"}
            pool.sessions.clear()


# supply limit

def test_supply_limit_is_the_highest_kit_corner():
    assert Corner("tt", 25, 1.95).name == "tt_025C_1v95"
    with pytest.raises(KitError, match="supply 1.96 V lies above 1.95 V"):
        Corner("tt", 25, 1.96)


def test_liberty_takes_1v95(monkeypatch, tmp_path):
    corners = []
    monkeypatch.setattr(cli.flow, "build_liberty",
                        lambda pool, corner, *rest, **options: corners.append(corner) or ([], [], []))

    status = cli.main(["liberty", "--corner", "tt", "--temp", "25", "--vdd", "1.95", "--cells", "inv_1",
                       "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "runs"), "--workers", "1"])

    assert status == 0
    assert [corner.name for corner in corners] == ["tt_025C_1v95"]


def test_liberty_refuses_1v96_before_ngspice(tmp_path):
    result = umfit(["liberty", "--corner", "tt", "--temp", "25", "--vdd", "1.96", "--cells", "inv_1"], tmp_path,
                   path=recording_ngspice(tmp_path))

    assert result.returncode != 0
    assert result.stderr.splitlines() == ["FAIL: supply 1.96 V lies above 1.95 V, the highest of the kit's corners"]
    assert not (tmp_path / "ngspice-calls").exists()
    assert not (tmp_path / "runs").exists() and not (tmp_path / "lib").exists()


@pytest.mark.parametrize("loads, failed, excess", [(12, 0, 0), (13, 0, 1), (13, 1, 0), (14, 1, 1)])
def test_loads_just_past_circuits_plus_workers_fail(loads, failed, excess):
    assert flow.load_excess(loads, 10, 2, failed) == excess


def no_figure(folder, log=None):
    raise MeasurementError("output never crosses its falling threshold")


def test_waveform_without_a_figure_keeps_its_session(tmp_path):
    circuit = Circuit("rc", RC, ())
    cache = Cache(tmp_path / "cache")
    unmeasured = Request("no figure", "op\nwrdata out.txt v(out)", ("out.txt",), no_figure)

    with Pool(tmp_path / "runs", workers=1, timeout=60) as pool:
        with pytest.raises(SimulationError, match="never crosses") as caught:
            pool.run([(circuit, unmeasured)], cache, "test")
        result, = pool.run([(circuit, OPERATING_POINT)], cache, "test")

        assert pool.loads == 1 and pool.part("test").failed == 1
    assert caught.value.point == "no figure" and caught.value.deck.name == "failed.sp"
    assert "out.txt" in result
    assert len(list(cache.folder.rglob("*.json"))) == 1
