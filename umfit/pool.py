import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool

from tqdm import tqdm

from .spice import SimulationError


def worker_count():
    return int(os.environ.get("UMFIT_WORKERS") or os.cpu_count() or 1)


def run_tasks(function, tasks, workers=None, description=None, names=None, keep_going=False):
    """Run function(*task) for every task in a local process pool, results in task order.

    Every failure is collected, so a batch reports each failed deck by name rather than the first.
    names gives each task's run folder or deck, for a worker that ends without returning an error.
    With keep_going, a failed deck's SimulationError takes its place among the results instead.
    """
    tasks = list(tasks)
    if not tasks:
        return []
    names = list(names) if names is not None else [f"task {index}" for index in range(len(tasks))]
    if len(names) != len(tasks):
        raise ValueError(f"{len(names)} names for {len(tasks)} tasks")
    workers = min(workers or worker_count(), len(tasks))
    results = [None] * len(tasks)
    failures = []
    quiet = description is None or os.environ.get("UMFIT_QUIET") is not None
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *task): index for index, task in enumerate(tasks)}
        # tqdm stays silent off a terminal, so CI logs carry no bars
        with tqdm(total=len(tasks), desc=description, disable=True if quiet else None, leave=False) as bar:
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

            # anything but a failed deck is a fault of the program, so queued decks are dropped
            except BaseException:
                pool.shutdown(wait=False, cancel_futures=True)
                raise
    if failures and keep_going:
        for index, error in failures:
            results[index] = error
        return results
    if failures:
        failures = [error for _, error in sorted(failures, key=lambda pair: pair[0])]
        if len(tasks) == 1:
            raise failures[0]
        raise SimulationError(failures[0].deck, f"{len(failures)} of {len(tasks)} decks failed",
                              failures=failures)
    return results
