import os
import shutil
import sys
from pathlib import Path

import pytest

import umfit.cache
from umfit import cache as cache_module
from umfit.cache import Cache, deck_key
from umfit.pool import Pool
from umfit.session import Circuit, Request, batch_deck
from umfit.spice import SimulationError, ngspice_version

DECK = "cached deck\nv1 in 0 1.8\n.end\n"
VERSION = "ngspice-45 : Circuit level simulation program"
REAL_NGSPICE = shutil.which("ngspice")


def versioned_ngspice(tmp_path, monkeypatch, version):
    """ngspice itself, but for the version it reports."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        'if [ "$1" = "-v" ]; then\n'
        f'    echo "** {version} : Circuit level simulation program"\n'
        "    exit 0\n"
        "fi\n"
        f'exec "{REAL_NGSPICE}" "$@"\n'
    )
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=os.pathsep)
    ngspice_version.cache_clear()


# pipe mode with a known CPU load: 0.3 s to source the circuit and 0.4 s for each op
BUSY_NGSPICE = r"""import sys
import time


def busy(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass


if sys.argv[1:] == ["-v"]:
    print("** ngspice-45 : Circuit level simulation program")
    sys.exit()
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "source":
        busy(0.3)
    elif words[0] == "op":
        busy(0.4)
    elif words[0] == "wrdata":
        with open(words[1], "w") as output:
            output.write("1.0\n")
    elif words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "quit":
        break
"""


def busy_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!{sys.executable}\n" + BUSY_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=os.pathsep)
    ngspice_version.cache_clear()


@pytest.fixture(autouse=True)
def fresh_version():
    ngspice_version.cache_clear()
    yield
    ngspice_version.cache_clear()


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "models.lib"
    path.write_text(".model nch nmos level=1 vto=0.5\n")
    return path


@pytest.fixture
def pool(tmp_path):
    with Pool(tmp_path / "runs", workers=1) as pool:
        yield pool


class Measure:
    def __init__(self):
        self.calls = 0

    def __call__(self, folder, log):
        self.calls += 1
        return {"value": float((folder / "out.txt").read_text().split()[-1])}


def job(model, measure):
    text = f'cached deck\n.include "{model}"\nv1 in 0 1.8\nr1 in out 10k\nm1 out in 0 0 nch w=1u l=1u\n'
    request = Request("op", "op\nwrdata out.txt v(out)\n", ("out.txt",), measure)
    return Circuit("cached", text, (str(model),)), request


def job_key(model):
    circuit, request = job(model, None)
    return deck_key(batch_deck(circuit.text, request.text), circuit.model_files)


def run(pool, cache, model, measure):
    return pool.run([job(model, measure)], cache, "cache")[0]


def files(folder):
    return [path for path in Path(folder).rglob("*") if path.is_file()]


# hits and misses

def test_same_deck_hits(tmp_path, model, pool):
    cache = Cache(tmp_path / "cache")
    measure = Measure()

    first = run(pool, cache, model, measure)
    second = run(pool, cache, model, measure)

    assert 0 < first["value"] < 1.8
    assert second == first
    assert measure.calls == 1
    counts = pool.part("cache")
    assert (counts.loads, counts.requests, counts.cached) == (1, 1, 1)


def test_model_size_misses(tmp_path, model, pool):
    cache = Cache(tmp_path / "cache")
    measure = Measure()
    run(pool, cache, model, measure)
    status = model.stat()

    # keep the old time stamp so that only the size differs
    with open(model, "a") as models:
        models.write(".model pch pmos level=1 vto=-0.5\n")
    os.utime(model, ns=(status.st_atime_ns, status.st_mtime_ns))

    assert model.stat().st_mtime_ns == status.st_mtime_ns
    run(pool, cache, model, measure)
    assert measure.calls == 2
    assert pool.part("cache").requests == 2


def test_model_mtime_misses(tmp_path, model, pool):
    cache = Cache(tmp_path / "cache")
    measure = Measure()
    run(pool, cache, model, measure)
    status = model.stat()

    os.utime(model, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))

    assert model.stat().st_size == status.st_size
    run(pool, cache, model, measure)
    assert measure.calls == 2
    assert pool.part("cache").requests == 2


def test_changed_model_reaches_a_loaded_circuit(tmp_path, model, pool):
    cache = Cache(tmp_path / "cache")
    before = run(pool, cache, model, Measure())

    model.write_text(".model nch nmos level=1 vto=1.5\n")
    after = run(pool, cache, model, Measure())

    # a higher threshold lets less current through, so the output sits higher
    assert after["value"] > before["value"]


def test_version_misses(tmp_path, monkeypatch, model):
    versioned_ngspice(tmp_path, monkeypatch, "ngspice-44")
    cache = Cache(tmp_path / "cache")
    measure = Measure()
    with Pool(tmp_path / "runs", workers=1) as pool:
        run(pool, cache, model, measure)

        versioned_ngspice(tmp_path, monkeypatch, "ngspice-45")
        run(pool, cache, model, measure)

    assert measure.calls == 2
    assert len(files(tmp_path / "cache")) == 2


def test_key_depends_on_version(model):
    assert deck_key(DECK, [model], version=VERSION) == deck_key(DECK, [model], version=VERSION)
    assert deck_key(DECK, [model], version=VERSION) != deck_key(DECK, [model], version="ngspice-44")


def test_key_depends_on_text(model):
    assert deck_key(DECK, [model], version=VERSION) != deck_key(DECK + "* note\n", [model], version=VERSION)


def test_key_follows_the_measurement_code(monkeypatch, tmp_path):
    before = deck_key(DECK, [], version=VERSION)
    monkeypatch.setattr(cache_module, "measurement_digest", lambda: "changed")
    assert deck_key(DECK, [], version=VERSION) != before


# entries

def test_get_unwritten(tmp_path):
    cache = Cache(tmp_path / "cache")

    assert cache.get(deck_key(DECK, [], version=VERSION)) is None


def test_put_then_get(tmp_path):
    cache = Cache(tmp_path / "cache")
    key = deck_key(DECK, [], version=VERSION)

    cache.put(key, {"delay": [1.5e-11, 2.0e-11]})

    assert cache.get(key) == {"delay": [1.5e-11, 2.0e-11]}
    assert [path.name for path in files(tmp_path / "cache")] == [f"{key}.json"]


def partial_dump(result, stream):
    stream.write('{"delay": [1.5e-11, ')
    raise OSError("disk full")


def failed_replace(source, target):
    raise OSError("disk full")


@pytest.mark.parametrize(
    "name, replacement",
    [("json.dump", partial_dump), ("os.replace", failed_replace)],
)
def test_interrupted_put(tmp_path, monkeypatch, name, replacement):
    cache = Cache(tmp_path / "cache")
    key = deck_key(DECK, [], version=VERSION)
    module, function = name.split(".")
    monkeypatch.setattr(getattr(umfit.cache, module), function, replacement)

    with pytest.raises(OSError, match="disk full"):
        cache.put(key, {"delay": [1.5e-11, 2.0e-11]})
    monkeypatch.undo()

    assert files(tmp_path / "cache") == []
    assert cache.get(key) is None


@pytest.mark.parametrize("entry", [{"value": 1.0}, {"result": {"value": 1.0}}, [1.0]])
def test_entry_without_its_cpu_seconds_fails(tmp_path, model, pool, entry):
    cache = Cache(tmp_path / "cache")
    cache.put(job_key(model), entry)
    measure = Measure()

    with pytest.raises(SimulationError, match="CPU seconds"):
        run(pool, cache, model, measure)
    assert measure.calls == 0
    assert pool.part("cache").loads == 0


def test_cpu_seconds_of_a_request_against_a_known_load(tmp_path, monkeypatch, model):
    busy_ngspice(tmp_path, monkeypatch)
    cache = Cache(tmp_path / "cache")
    with Pool(tmp_path / "runs", workers=1) as pool:
        first = run(pool, cache, model, Measure())
        second = run(pool, cache, model, Measure())
        counts = pool.part("cache")

    assert first == second == {"value": 1.0}
    assert (counts.loads, counts.requests, counts.cached) == (1, 1, 1)
    assert 0.3 <= counts.load_seconds < 0.7
    assert 0.4 <= counts.request_seconds < 0.8
    assert cache.lookup(job_key(model)) == {"result": first, "cpu_seconds": counts.request_seconds}
