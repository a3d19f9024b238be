import os
from pathlib import Path

import numpy as np
import pytest

from umfit.cache import Cache
from umfit.pool import Pool
from umfit.session import Circuit, Request
from umfit.spice import MeasurementError, SimulationError, ngspice_version, read_wrdata, run_deck

DECK = "fake deck\nv1 in 0 1.8\n.end\n"
WAVE = """ time            v(out)
 0.00000000e+00  0.00000000e+00
 1.00000000e-09  9.00000000e-01
 2.00000000e-09  1.80000000e+00
"""


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(
        "#!/bin/sh\n"
        'if [ "$1" = "-v" ]; then\n'
        '    echo "** ngspice-45 : Circuit level simulation program"\n'
        "    exit 0\n"
        "fi\n" + body
    )
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=os.pathsep)


def writes_wave(name="out.txt"):
    return f"cat > {name} <<'END'\n{WAVE}END\necho 'Circuit: fake deck'\n"


@pytest.fixture(autouse=True)
def fresh_version():
    ngspice_version.cache_clear()
    yield
    ngspice_version.cache_clear()


def entries(folder):
    return list(Path(folder).rglob("*.json"))


# fake ngspice

def test_clean_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, writes_wave())
    folder = tmp_path / "run"

    log = run_deck(DECK, folder, ["out.txt"])

    assert "Circuit: fake deck" in log
    assert (folder / "deck.sp").read_text() == DECK
    assert (folder / "ngspice.log").read_text() == log
    wave = read_wrdata(folder / "out.txt", ["v(out)"])
    assert np.allclose(wave["time"], [0.0, 1e-9, 2e-9])
    assert np.allclose(wave["v(out)"], [0.0, 0.9, 1.8])


def test_version_line(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")

    assert ngspice_version() == "ngspice-45 : Circuit level simulation program"


@pytest.mark.parametrize(
    "text",
    [
        pytest.param(" time v(out)\n 0.0 0.0\n 1e-9 abc\n", id="non-numeric"),
        pytest.param(" time v(out)\n 0.0 0.0\n 1e-9\n 2e-9 1.8\n", id="ragged"),
        pytest.param(" time v(in)\n 0.0 0.0\n 1e-9 0.9\n", id="wrong-names"),
        pytest.param(" time v(out) i(vin)\n 0.0 0.0 0.0\n 1e-9 0.9 0.0\n", id="extra-column"),
        pytest.param(" time v(out)\n 0.0 0.0\n", id="one-row"),
        pytest.param(" time v(out)\n", id="header-only"),
        pytest.param("", id="empty"),
    ],
)
def test_garbled_wrdata(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)

    with pytest.raises(SimulationError) as caught:
        read_wrdata(path, ["v(out)"])
    assert caught.value.deck == path


def test_error_line_with_status_zero(tmp_path, monkeypatch):
    body = writes_wave() + "echo 'Error: unknown subckt: x1 in out nosuch'\nexit 0\n"
    fake_ngspice(tmp_path, monkeypatch, body)

    with pytest.raises(SimulationError, match="unknown subckt: x1 in out nosuch"):
        run_deck(DECK, tmp_path / "run", ["out.txt"])


def test_missing_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, writes_wave("other.txt"))

    with pytest.raises(SimulationError, match="out.txt missing"):
        run_deck(DECK, tmp_path / "run", ["out.txt"])


def test_stale_output_removed(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.txt").write_text(WAVE)

    with pytest.raises(SimulationError, match="out.txt missing"):
        run_deck(DECK, folder, ["out.txt"])


def test_empty_output(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, ": > out.txt\n")

    with pytest.raises(SimulationError, match="out.txt missing"):
        run_deck(DECK, tmp_path / "run", ["out.txt"])


def test_nonzero_exit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, writes_wave() + "exit 3\n")

    with pytest.raises(SimulationError, match="status 3"):
        run_deck(DECK, tmp_path / "run", ["out.txt"])


# real ngspice

DIVIDER = """resistor divider
v1 in 0 1.8
r1 in out 1k
r2 out 0 2k
.control
op
wrdata divider.txt v(out)
.endc
.end
"""


def test_real_divider(tmp_path):
    folder = tmp_path / "run"

    run_deck(DIVIDER, folder, ["divider.txt"], timeout=30)

    fields = (folder / "divider.txt").read_text().split()
    assert float(fields[-1]) == pytest.approx(1.2)


@pytest.mark.parametrize(
    "line",
    [
        pytest.param("x1 in out nosuch_cell", id="unknown-subcircuit"),
        pytest.param("r1 in out 1k junk=3", id="unknown-parameter"),
        pytest.param(".nosuch out", id="unknown-dot-command"),
        pytest.param("r1 in out", id="resistor-without-value"),
    ],
)
def test_real_bad_deck(tmp_path, line):
    deck = DIVIDER.replace("r1 in out 1k", line)

    with pytest.raises(SimulationError):
        run_deck(deck, tmp_path / "run", ["divider.txt"], timeout=30)


# failures through a session

def read_divider(folder, log):
    return {"v": float(Path(folder, "divider.txt").read_text().split()[-1])}


def divider_job(commands, measure=read_divider):
    circuit = Circuit("divider", DIVIDER.split(".control")[0], ())
    return circuit, Request("divider", commands, ("divider.txt",), measure)


FAILURES = [
    pytest.param("op\nwrdata divider.txt v(out)\nwrdata other.txt v(nowhere)\n", "no such vector",
                 id="error-line"),
    pytest.param("op\nwrdata other.txt v(out)\n", "divider.txt missing", id="missing-output"),
    pytest.param("op\nwrdata divider.txt v(out)\nquit\n", "session ended", id="session-ended"),
]


@pytest.mark.parametrize("commands, message", FAILURES)
def test_failed_request_not_cached(tmp_path, commands, message):
    measured = []

    with Pool(tmp_path / "runs", workers=1) as pool, pytest.raises(SimulationError, match=message):
        pool.run([divider_job(commands, lambda folder, log: measured.append(folder))], Cache(tmp_path / "cache"),
                 "failures")
    assert measured == []
    assert entries(tmp_path / "cache") == []


@pytest.mark.parametrize("error", [SimulationError("divider.txt", "no crossing"), MeasurementError("no crossing")],
                         ids=lambda error: type(error).__name__)
def test_failed_measure_not_cached(tmp_path, error):
    def measure(folder, log):
        raise error

    with Pool(tmp_path / "runs", workers=1) as pool, pytest.raises(SimulationError, match="no crossing"):
        pool.run([divider_job("op\nwrdata divider.txt v(out)\n", measure)], Cache(tmp_path / "cache"), "failures")
    assert entries(tmp_path / "cache") == []


def test_clean_request_is_cached(tmp_path):
    cache = Cache(tmp_path / "cache")

    with Pool(tmp_path / "runs", workers=1) as pool:
        result = pool.run([divider_job("op\nwrdata divider.txt v(out)\n")], cache, "clean")

    assert result == [{"v": pytest.approx(1.2)}]
    assert len(entries(tmp_path / "cache")) == 1
