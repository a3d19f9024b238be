import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import SHAPE_SHARES

COMMITTED = "lib/timing/waveforms.json"
# the arc decks of every command read the project's own file, wherever the command runs
PROJECT = Path(__file__).resolve().parents[1]
FORMAT = "umfit driver waveforms 1"
GENERATOR = "umfit fit --waveforms"

# the corners whose closed rings give the edges; every other corner judges them
CORNERS = ("tt_025C_1v80", "sf_n40C_1v80", "fs_125C_1v80")

# the rings that a replay runs again: one of each cell, spread over the corners
def replay_pairs(names):
    return [(name, CORNERS[index % len(CORNERS)]) for index, name in enumerate(names)]


# an edge is stored from the rail it leaves to the rail it reaches
SHARES = (0.0, *SHAPE_SHARES, 1.0)
VALUE_DIGITS = 7
REPLAY_SLEWS = 2e-4


class WaveformError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edges:
    """A cell's input edges as a stage of its own kind drives them: the time at each of SHARES, the share of the
    swing moved, in units of the edge's 20% to 80% time, rising and falling."""
    rise: tuple
    fall: tuple

    def edge(self, rising):
        """(time, share moved) points of one edge, as Thresholds.edge takes them."""
        return tuple(zip(self.rise if rising else self.fall, SHARES))


def to_rails(times, shares):
    """An edge recorded at shares strictly inside the rails, carried to both rails at its end slopes: its times
    from its start at the first rail, and its shares from 0 to 1."""
    start = times[0] - (times[1] - times[0]) * shares[0] / (shares[1] - shares[0])
    end = times[-1] + (times[-1] - times[-2]) * (1 - shares[-1]) / (shares[-1] - shares[-2])
    return np.concatenate([[start], times, [end]]) - start, np.concatenate([[0.0], shares, [1.0]])


def normalized(times, shares=SHAPE_SHARES):
    """An edge recorded at shares, carried to both rails at its end slopes and put in units of its 20% to 80%
    time from its start."""
    times, shares = np.asarray(times, dtype=float), np.asarray(shares, dtype=float)
    if (times.shape != shares.shape or times.size < 3 or not np.all(np.isfinite(times))
            or np.any(np.diff(times) <= 0) or shares[0] <= 0 or shares[-1] >= 1):
        raise WaveformError("a recorded edge needs finite times rising strictly at shares inside the rails")
    unit = np.interp(0.8, shares, times) - np.interp(0.2, shares, times)
    return tuple(float(value) for value in to_rails(times, shares)[0] / unit)


def stored(value):
    return float(f"{value:.{VALUE_DIGITS - 1}e}")


def mean_edges(rings):
    """The Edges whose times are the mean of those of the rings, each a dict with "rise" and "fall"."""
    if not rings:
        raise WaveformError("no ring to take the edges from")
    return Edges(*(tuple(stored(value) for value in np.mean([ring[edge] for ring in rings], axis=0))
                   for edge in ("rise", "fall")))


def check_edge(times, label):
    if (len(times) != len(SHARES) or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                              for value in times)
            or times[0] != 0.0 or any(later <= earlier for earlier, later in zip(times, times[1:]))):
        raise WaveformError(f"{label} is not {len(SHARES)} finite times rising strictly from 0")
    return tuple(float(value) for value in times)


def read(path=None):
    """The stored file, checked: {"cells": {name: {"rise", "fall", "rings": {corner: {"period", "rise", "fall"}}}}}."""
    path = committed_path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing; {GENERATOR} writes it")
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise WaveformError(f"{path} is not a file of the format {FORMAT!r}")
    if [float(share) for share in data.get("shares", [])] != list(SHARES):
        raise WaveformError(f"{path} holds other shares than {SHARES}")
    if list(data.get("corners", [])) != list(CORNERS):
        raise WaveformError(f"{path} was taken at {data.get('corners')}, not at {list(CORNERS)}")
    cells = data.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise WaveformError(f"{path} holds no cell")
    for name, cell in cells.items():
        for edge in ("rise", "fall"):
            check_edge(cell.get(edge, ()), f"{path}: {name} {edge}")
        rings = cell.get("rings", {})
        if sorted(rings) != sorted(CORNERS):
            raise WaveformError(f"{path}: {name} holds rings at {sorted(rings)}, not at {sorted(CORNERS)}")
        for corner, ring in rings.items():
            period = ring.get("period")
            if not (isinstance(period, float) and math.isfinite(period) and period > 0):
                raise WaveformError(f"{path}: {name} ring at {corner} has no period")
            for edge in ("rise", "fall"):
                check_edge(ring.get(edge, ()), f"{path}: {name} ring at {corner}, {edge}")
        if mean_edges([rings[corner] for corner in CORNERS]) != Edges(tuple(cell["rise"]), tuple(cell["fall"])):
            raise WaveformError(f"{path}: {name}'s edges are not the mean of its rings'")
    return data


@functools.lru_cache(maxsize=4)
def _load(path, size, mtime):
    return {name: Edges(tuple(cell["rise"]), tuple(cell["fall"])) for name, cell in read(path)["cells"].items()}


def committed_path(path=None):
    return PROJECT / COMMITTED if path is None else Path(path)


def cell_edges(name, path=None):
    """The Edges of a cell's inputs, from the committed file."""
    path = committed_path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing; {GENERATOR} writes it")
    status = path.stat()
    edges = _load(str(path.resolve()), status.st_size, status.st_mtime_ns)
    if name not in edges:
        raise WaveformError(f"{path} holds no edges of {name}; {GENERATOR} writes them")
    return edges[name]


def write(path, rings):
    """The file of the cells' rings, {name: {corner: {"period", "rise", "fall"}}}, and their mean edges."""
    cells = {}
    for name, by_corner in rings.items():
        kept = {corner: {"period": float(ring["period"]), **{edge: [stored(value) for value in ring[edge]]
                                                             for edge in ("rise", "fall")}}
                for corner, ring in by_corner.items()}
        edges = mean_edges([kept[corner] for corner in CORNERS])
        cells[name] = {"rise": list(edges.rise), "fall": list(edges.fall), "rings": kept}
    data = {
        "format": FORMAT,
        "generator": GENERATOR,
        "note": "generated; the input edges of each cell's arc decks and its Liberty driver waveforms, the mean of "
                "its closed ring's edges at the corners named here; umfit run replays the rings",
        "shares": list(SHARES),
        "corners": list(CORNERS),
        "cells": cells,
    }
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    read(path)


def replay_share(stored_ring, fresh):
    """The largest difference between a stored ring's edges and a fresh run's, in units of the edge's 20% to 80%
    time, over the bound; the edge and share where it lies."""
    worst = (-1.0, None)
    for edge in ("rise", "fall"):
        for share, old, new in zip(SHARES, stored_ring[edge], fresh[edge]):
            difference = abs(stored(new) - old) / REPLAY_SLEWS
            if not math.isfinite(difference):
                raise WaveformError(f"{edge} edge at share {share:g}: {new!r} against {old!r}")
            if difference > worst[0]:
                worst = (difference, f"{edge} edge at share {share:g}")
    return worst


def liberty_name(cell, rising):
    return f"{cell}_{'rise' if rising else 'fall'}"
