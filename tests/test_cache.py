import os
import sys
from pathlib import Path

import pytest

import umfit.cache
from umfit.cache import Cache, deck_key
from umfit.spice import SimulationError, ngspice_version

DECK = "cached deck\nv1 in 0 1.8\n.end\n"
VERSION = "ngspice-45 : Circuit level simulation program"


def fake_ngspice(tmp_path, monkeypatch, version="ngspice-45"):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    calls = tmp_path / "calls"
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        'if [ "$1" = "-v" ]; then\n'
        f'    echo "** {version} : Circuit level simulation program"\n'
        "    exit 0\n"
        "fi\n"
        f"echo run >> '{calls}'\n"
        "echo '1.0' > out.txt\n"
    )
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=os.pathsep)
    ngspice_version.cache_clear()
    return calls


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


class Measure:
    def __init__(self):
        self.calls = 0

    def __call__(self, folder):
        self.calls += 1
        return {"value": float((folder / "out.txt").read_text())}


def run(cache, tmp_path, model, measure):
    return cache.run(DECK, tmp_path / "run", [model], ["out.txt"], measure)


def files(folder):
    return [path for path in Path(folder).rglob("*") if path.is_file()]


# hits and misses

def test_same_deck_hits(tmp_path, monkeypatch, model):
    calls = fake_ngspice(tmp_path, monkeypatch)
    cache = Cache(tmp_path / "cache")
    measure = Measure()

    first = run(cache, tmp_path, model, measure)
    second = run(cache, tmp_path, model, measure)

    assert first[:2] == ({"value": 1.0}, True)
    assert second[:2] == ({"value": 1.0}, False)
    assert second.cpu_seconds == first.cpu_seconds
    assert measure.calls == 1
    assert calls.read_text().split() == ["run"]


def test_model_size_misses(tmp_path, monkeypatch, model):
    fake_ngspice(tmp_path, monkeypatch)
    cache = Cache(tmp_path / "cache")
    measure = Measure()
    run(cache, tmp_path, model, measure)
    status = model.stat()

    # keep the old time stamp so that only the size differs
    with open(model, "a") as models:
        models.write(".model pch pmos level=1 vto=-0.5\n")
    os.utime(model, ns=(status.st_atime_ns, status.st_mtime_ns))

    assert model.stat().st_mtime_ns == status.st_mtime_ns
    assert run(cache, tmp_path, model, measure)[1] is True
    assert measure.calls == 2


def test_model_mtime_misses(tmp_path, monkeypatch, model):
    fake_ngspice(tmp_path, monkeypatch)
    cache = Cache(tmp_path / "cache")
    measure = Measure()
    run(cache, tmp_path, model, measure)
    status = model.stat()

    os.utime(model, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))

    assert model.stat().st_size == status.st_size
    assert run(cache, tmp_path, model, measure)[1] is True
    assert measure.calls == 2


def test_version_misses(tmp_path, monkeypatch, model):
    fake_ngspice(tmp_path, monkeypatch, "ngspice-44")
    cache = Cache(tmp_path / "cache")
    measure = Measure()
    run(cache, tmp_path, model, measure)

    fake_ngspice(tmp_path, monkeypatch, "ngspice-45")

    assert run(cache, tmp_path, model, measure)[1] is True
    assert measure.calls == 2


def test_key_depends_on_version(model):
    assert deck_key(DECK, [model], version=VERSION) == deck_key(DECK, [model], version=VERSION)
    assert deck_key(DECK, [model], version=VERSION) != deck_key(DECK, [model], version="ngspice-44")


def test_key_depends_on_text(model):
    assert deck_key(DECK, [model], version=VERSION) != deck_key(DECK + "* note\n", [model], version=VERSION)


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
def test_entry_without_its_cpu_seconds_fails(tmp_path, monkeypatch, model, entry):
    fake_ngspice(tmp_path, monkeypatch)
    cache = Cache(tmp_path / "cache")
    cache.put(deck_key(DECK, [model]), entry)

    with pytest.raises(SimulationError, match="CPU seconds"):
        run(cache, tmp_path, model, Measure())


def test_cpu_seconds_of_a_run_against_a_known_load(tmp_path, monkeypatch, model):
    fake_ngspice(tmp_path, monkeypatch)
    script = tmp_path / "bin" / "ngspice"

    # the fake simulator spends 0.4 s of CPU before it writes its output
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4:\n    pass\n"
    script.write_text(script.read_text().replace("echo '1.0' > out.txt\n",
                                                 f"{sys.executable} -c '{busy}'\necho '1.0' > out.txt\n"))
    cache = Cache(tmp_path / "cache")
    first = run(cache, tmp_path, model, Measure())
    second = run(cache, tmp_path, model, Measure())

    assert first.ran and 0.4 <= first.cpu_seconds < 0.8
    assert not second.ran and second.cpu_seconds == first.cpu_seconds
