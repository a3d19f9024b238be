import hashlib
import multiprocessing
import os
import threading
from collections import OrderedDict, deque
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass
from pathlib import Path

from tqdm import tqdm

from .cache import deck_key
from .session import Session, batch_deck, check_finite
from .spice import TIMEOUT, MeasurementError, SimulationError

SESSION_LIMIT = 64

# first guesses, replaced by the mean of what this pool has measured
LOAD_GUESS = 10.0
REQUEST_GUESS = 0.5


def worker_count():
    # the cores this process may run on, which taskset or a container can hold below os.cpu_count()
    return int(os.environ.get("UMFIT_WORKERS") or len(os.sched_getaffinity(0)) or 1)


def quiet(description):
    return description is None or os.environ.get("UMFIT_QUIET") is not None


class Processes:
    """Python processes for work without ngspice (surrogate fits), kept for a whole stage."""

    def __init__(self, workers=None):
        self.workers = workers or worker_count()

        # forked from a server process, since forking a process whose threads drive ngspice sessions is unsafe
        # and spawning each worker afresh imports scikit-learn every time
        context = multiprocessing.get_context("forkserver")
        context.set_forkserver_preload(["umfit.surrogate"])
        self.executor = ProcessPoolExecutor(max_workers=self.workers, mp_context=context)

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.executor.shutdown(cancel_futures=True)

    def run(self, function, tasks, description=None, names=None, keep_going=False):
        """function(*task) for every task, results in task order.

        Every failure is collected, so a batch reports each failed task by name. With keep_going, a failed
        task's SimulationError takes its place among the results.
        """
        tasks = list(tasks)
        if not tasks:
            return []
        names = list(names) if names is not None else [f"task {index}" for index in range(len(tasks))]
        if len(names) != len(tasks):
            raise ValueError(f"{len(names)} names for {len(tasks)} tasks")
        results = [None] * len(tasks)
        failures = []
        futures = {self.executor.submit(function, *task): index for index, task in enumerate(tasks)}
        with tqdm(total=len(tasks), desc=description, disable=True if quiet(description) else None,
                  leave=False) as bar:
            try:
                for future in as_completed(futures):
                    index = futures[future]
                    try:
                        results[index] = future.result()
                    except SimulationError as error:
                        failures.append((index, error))
                    except BrokenProcessPool as error:
                        failures.append((index, SimulationError(
                            names[index], f"worker process ended before returning a result ({error})")))
                    bar.update(1)
            except BaseException:
                for future in futures:
                    future.cancel()
                raise
        return gathered(results, failures, keep_going, "tasks")


def run_tasks(function, tasks, workers=None, description=None, names=None, keep_going=False):
    """Processes.run on processes of its own, at most one a task."""
    tasks = list(tasks)
    if not tasks:
        return []
    with Processes(min(workers or worker_count(), len(tasks))) as processes:
        return processes.run(function, tasks, description, names, keep_going)


def gathered(results, failures, keep_going, noun):
    if failures and keep_going:
        for index, error in failures:
            results[index] = error
        return results
    if failures:
        failures = [error for _, error in sorted(failures, key=lambda pair: pair[0])]
        if len(results) == 1:
            raise failures[0]
        raise SimulationError(failures[0].deck, f"{len(failures)} of {len(results)} {noun} failed",
                              failures=failures)
    return results


@dataclass
class Counts:
    loads: int = 0
    load_seconds: float = 0.0
    requests: int = 0
    request_seconds: float = 0.0
    cached: int = 0
    failed: int = 0

    @property
    def seconds(self):
        return self.load_seconds + self.request_seconds

    def __str__(self):
        return (f"{self.loads} model loads, {self.requests} requests run and {self.cached} cached, "
                f"{self.seconds:.0f} ngspice CPU s ({self.load_seconds:.0f} loading)")


class Job:
    def __init__(self, sequence, circuit, request, cache, part):
        self.sequence = sequence
        self.circuit = circuit
        self.request = request
        self.cache = cache
        self.part = part
        self.key = None
        self.result = None
        self.error = None
        self.done = threading.Event()


def circuit_key(circuit):
    """A session's identity: its text and the state of every model file, so a changed model is loaded afresh."""
    digest = hashlib.sha256(circuit.text.encode())
    for path in circuit.model_files:
        status = os.stat(path)
        digest.update(f"\0{path}\0{status.st_size}\0{status.st_mtime_ns}".encode())
    return digest.hexdigest()


class Pool:
    """ngspice sessions on a fixed set of worker threads, one pool a command.

    Each circuit has a home worker that keeps its session. An idle worker takes over part of another
    circuit's queue only where that queue holds more than a load's worth of work, only while the
    loads stay within the circuits plus the workers, and only where its session fits within the
    limit without closing a home session.
    """

    def __init__(self, runs, workers=0, limit=SESSION_LIMIT, timeout=TIMEOUT):
        self.runs = Path(runs)
        self.runs.mkdir(parents=True, exist_ok=True)
        self.workers = workers or worker_count()
        self.limit = limit
        self.timeout = timeout
        self.condition = threading.Condition()
        self.queues = {}
        self.home = {}
        self.holders = {}
        self.sessions = OrderedDict()
        self.busy = set()
        self.broken = {}
        self.owed = set()
        self.loads = 0
        self.loading = 0
        self.load_seconds = []
        self.request_seconds = {}
        self.counts = {}
        self.sequence = 0
        self.closing = False
        self.threads = [threading.Thread(target=self._work, args=(index,), daemon=True, name=f"ngspice-{index}")
                        for index in range(self.workers)]
        for thread in self.threads:
            thread.start()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    @property
    def circuits(self):
        return len(self.home)

    def part(self, name):
        with self.condition:
            return self.counts.setdefault(name, Counts())

    def run(self, jobs, cache, part, description=None, keep_going=False):
        """Results of every (circuit, request) in order, each from the cache or from a session.

        A failed request raises SimulationError naming its circuit and point, after the others have
        finished; with keep_going its error takes its place among the results instead.
        """
        jobs = list(jobs)
        counts = self.part(part)
        results = [None] * len(jobs)
        failures = []
        waiting = []
        circuits = {}
        for index, (circuit, request) in enumerate(jobs):
            try:
                check_finite(circuit.text, circuit.name)
                check_finite(request.text, f"{circuit.name}: {request.name}")
                key = deck_key(batch_deck(circuit.text, request.text), circuit.model_files)
                if circuit not in circuits:
                    circuits[circuit] = circuit_key(circuit)
            except SimulationError as error:
                failures.append((index, error))
                continue
            entry = cache.lookup(key)
            if entry is not None:
                results[index] = entry["result"]
                with self.condition:
                    counts.cached += 1
                continue
            with self.condition:
                self.sequence += 1
                job = Job(self.sequence, circuit, request, cache, part)
                job.key = key
                self._queue(job, circuits[circuit])
            waiting.append((index, job))

        with tqdm(total=len(waiting), desc=description, disable=True if quiet(description) else None,
                  leave=False) as bar:
            for index, job in waiting:
                job.done.wait()
                if job.error is not None:
                    if not isinstance(job.error, SimulationError):
                        raise job.error
                    failures.append((index, job.error))
                else:
                    results[index] = job.result
                bar.update(1)
        return gathered(results, sorted(failures, key=lambda pair: pair[0]), keep_going, "requests")

    # scheduling

    def _queue(self, job, key):
        if key not in self.home:
            self.home[key] = min(range(self.workers), key=lambda worker: (self._pending(worker), self._homed(worker),
                                                                         worker))
            self.queues[key] = deque()
            self.holders[key] = set()
            self.owed.add(key)
        self.queues[key].append(job)
        self.condition.notify_all()

    def _homed(self, worker):
        return sum(1 for home in self.home.values() if home == worker)

    def _pending(self, worker):
        return sum(len(self.queues[key]) for key, home in self.home.items() if home == worker)

    def _estimate(self, key):
        seconds = self.request_seconds.get(key)
        return sum(seconds) / len(seconds) if seconds else REQUEST_GUESS

    def _load_estimate(self):
        return sum(self.load_seconds) / len(self.load_seconds) if self.load_seconds else LOAD_GUESS

    def _take(self, worker):
        own = [key for key, queue in self.queues.items()
               if queue and (self.home[key] == worker or worker in self.holders[key])]
        if own:
            key = min(own, key=lambda key: self.queues[key][0].sequence)
            return key, self.queues[key].popleft()

        # an idle worker loads another circuit only for more than a load's worth of its queue, and only while
        # the loads done and those still owed stay within circuits plus workers
        if not self._room_for_a_load():
            return None
        heavy = [(len(queue) * self._estimate(key), -queue[0].sequence, key) for key, queue in self.queues.items()
                 if queue and len(queue) * self._estimate(key) > self._load_estimate()]
        if not heavy:
            return None
        # a second worker's session must not push a home session out: that circuit's next request would
        # load it again, past the circuits plus the workers
        if len(self.sessions) + self.loading >= self.limit and self._spare() is None:
            return None
        *_, key = max(heavy)
        self.holders[key].add(worker)
        return key, self.queues[key].popleft()

    def _work(self, worker):
        while True:
            with self.condition:
                while True:
                    if self.closing:
                        return
                    taken = self._take(worker)
                    if taken:
                        break
                    self.condition.wait()
                key, job = taken
                session = self.sessions.get((worker, key))
                loading = session is None and key not in self.broken
                if session is not None:
                    self.sessions.move_to_end((worker, key))
                elif loading:
                    self.loads += 1
                    self.loading += 1
                    if self.home[key] == worker:
                        self.owed.discard(key)
                self.busy.add((worker, key))
            try:
                job.result = self._serve(worker, key, job, session, loading)
            except BaseException as error:
                job.error = error
            finally:
                with self.condition:
                    self.busy.discard((worker, key))
                    self.condition.notify_all()
                job.done.set()

    def _serve(self, worker, key, job, session, loading):
        counts = self.counts[job.part]
        if session is None:
            if not loading:
                error = self.broken[key]
                raise SimulationError(error.deck, error.message, point=job.request.name)
            folder = self.runs / f"w{worker}" / f"{job.circuit.name}-{key[:8]}"
            try:
                session = Session(job.circuit, folder, self.timeout)
            except BaseException as error:
                with self.condition:
                    self.loading -= 1
                    if isinstance(error, SimulationError):
                        # a circuit that cannot load fails the same way every time
                        self.broken[key] = error
                        counts.failed += 1
                raise
            with self.condition:
                self.loading -= 1
                counts.loads += 1
                counts.load_seconds += session.load_seconds
                self.load_seconds.append(session.load_seconds)
                self.holders[key].add(worker)
                self.sessions[(worker, key)] = session
                self._evict()

        try:
            output, seconds = session.request(job.request)
            result = job.request.measure(session.folder, output)
        except Exception as error:
            # a whole waveform without a figure leaves the session sound, and anything else kills it
            measured = isinstance(error, MeasurementError)
            if not measured:
                session.kill()

            # the deck as ngspice -b would run it, to repeat the failure by hand
            deck = session.folder / "failed.sp"
            deck.write_text(batch_deck(job.circuit.text, job.request.text))
            with self.condition:
                if not measured:
                    self.sessions.pop((worker, key), None)
                    if self.home[key] != worker:
                        self.holders[key].discard(worker)
                counts.failed += 1
            message = error.message if isinstance(error, SimulationError) else str(error)
            raise SimulationError(deck, message, point=job.request.name) from error

        job.cache.put(job.key, {"result": result, "cpu_seconds": seconds})
        with self.condition:
            counts.requests += 1
            counts.request_seconds += seconds
            self.request_seconds.setdefault(key, []).append(seconds)
        return result

    def _room_for_a_load(self):
        """Whether one more load keeps the loads done and those owed to circuits within circuits plus workers."""
        return self.loads + len(self.owed) + 1 <= len(self.home) + self.workers

    def _spare(self):
        """The least recently used idle session on a worker other than its circuit's home, or None."""
        return next((pair for pair in self.sessions if pair not in self.busy and self.home[pair[1]] != pair[0]), None)

    def _closable(self):
        """The session to close above the limit: a second worker's, else a home session while its circuit's
        load again stays within the circuits plus the workers; None keeps the pool above its limit."""
        spare = self._spare()
        if spare is not None or not self._room_for_a_load():
            return spare
        return next((pair for pair in self.sessions if pair not in self.busy), None)

    def _evict(self):
        # a home session closes only when a new circuit's own load needs its place, and its circuit then owes
        # a load again
        while len(self.sessions) > self.limit:
            pair = self._closable()
            if pair is None:
                return
            worker, key = pair
            session = self.sessions.pop(pair)
            if self.home[key] != worker:
                self.holders[key].discard(worker)
            else:
                self.owed.add(key)
            session.close()

    def close(self):
        with self.condition:
            self.closing = True
            self.condition.notify_all()
        for thread in self.threads:
            thread.join()
        for session in self.sessions.values():
            session.close()
        self.sessions.clear()
