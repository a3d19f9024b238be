import functools
import hashlib
import json
import os
import tempfile
from pathlib import Path

from .spice import SimulationError, ngspice_version

# entries hold the result and the CPU time of the request that made it
FORMAT = "umfit cache 3"


def cache_folder():
    return Path(os.environ.get("UMFIT_CACHE", "build/cache"))


# the code that turns a run's outputs into a cached result; a change there must not return old results
MEASUREMENT = ("spice.py", "measure.py", "power.py", "devices.py", "chain.py", "checks.py")


@functools.lru_cache(maxsize=1)
def measurement_digest():
    digest = hashlib.sha256()
    for name in MEASUREMENT:
        digest.update(name.encode() + b"\0" + (Path(__file__).parent / name).read_bytes())
    return digest.hexdigest()


def deck_key(text, model_files, version=None):
    digest = hashlib.sha256()
    digest.update(FORMAT.encode() + b"\0" + measurement_digest().encode() + b"\0")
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

    def lookup(self, key):
        """A stored result with the CPU seconds of the request that made it, or None."""
        entry = self.get(key)
        if entry is not None and (not isinstance(entry, dict) or sorted(entry) != ["cpu_seconds", "result"]):
            raise SimulationError(self.path(key), "cache entry is not a result with its CPU seconds")
        return entry
