import hashlib
import json
import os
import resource
import tempfile
from pathlib import Path
from typing import NamedTuple

from .spice import SimulationError, ngspice_version, run_deck

# entries hold the result and the CPU time of the run that made it
FORMAT = "umfit cache 2"


class Run(NamedTuple):
    result: object
    ran: bool
    cpu_seconds: float


def cache_folder():
    return Path(os.environ.get("UMFIT_CACHE", "build/cache"))


def deck_key(text, model_files, version=None):
    digest = hashlib.sha256()
    digest.update(FORMAT.encode() + b"\0")
    digest.update(text.encode())
    digest.update(b"\0" + (version or ngspice_version()).encode())
    for path in model_files:
        status = os.stat(path)
        digest.update(f"\0{path}\0{status.st_size}\0{status.st_mtime_ns}".encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder=None):
        self.folder = Path(folder) if folder else cache_folder()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        with open(path) as entry:
            return json.load(entry)

    def put(self, key, result):
        if result is None:
            raise ValueError("a cache entry needs a result")
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)

        # temporary name in the same folder, renamed only once complete
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=".part")
        try:
            with os.fdopen(handle, "w") as entry:
                json.dump(result, entry)
                entry.flush()
                os.fsync(entry.fileno())
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise

    def run(self, text, folder, model_files, outputs, measure):
        """Run of a deck from the cache or from ngspice: measure(folder), whether it ran, and its CPU seconds.

        A cached entry gives the CPU seconds of the run that made it. A run or measurement that fails raises
        SimulationError and leaves no entry.
        """
        key = deck_key(text, model_files)
        entry = self.get(key)
        if entry is not None:
            if not isinstance(entry, dict) or sorted(entry) != ["cpu_seconds", "result"]:
                raise SimulationError(self.path(key), "cache entry is not a result with its CPU seconds")
            return Run(entry["result"], False, entry["cpu_seconds"])

        # a pool worker runs one deck at a time, so its children's time is this run's
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_deck(text, folder, outputs)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        result = measure(Path(folder))
        self.put(key, {"result": result, "cpu_seconds": cpu_seconds})
        return Run(result, True, cpu_seconds)
