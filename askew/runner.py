# Points on a pool of ngspice sessions, through the cache

import math
import os
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from multiprocessing import get_context
from pathlib import Path

from .cache import Cache
from .ngspice import SpiceError, Session

_session = None
# Jobs that a worker takes at once at most
PART = 32
# A long run reports how far it is at every 5% of its points, and at least once a minute
PROGRESS_SHARE = 0.05
PROGRESS_SECONDS = 60


def _ensure_session(root, kit_name, pdk_root):
    """Open this process's session on first use, in a run folder of its own."""
    global _session
    if _session is None:
        import tempfile
        from .kit import Kit
        Path(root).mkdir(parents=True, exist_ok=True)
        _session = Session(tempfile.mkdtemp(prefix="worker-", dir=root), Kit(kit_name, pdk_root))
    return _session


def _run(task):
    """Run a list of jobs of one deck family in this process's session."""
    jobs, root, kit_name, pdk_root = task
    session = _ensure_session(root, kit_name, pdk_root)
    results = []
    for job in jobs:
        start = time.perf_counter()
        loads = session.loads
        try:
            result = session.run(job)
        except SpiceError as error:
            result = {"error": str(error)}
            # Run the point's second deck once, where the first stopped on its time step
            if job.retry is not None and "too small" in str(error).lower():
                try:
                    result = session.run(job.retry)
                    result["retried"] = str(error)
                except SpiceError as second:
                    result = {"error": f"{error}; its second deck: {second}"}
        result["seconds"] = time.perf_counter() - start
        result["loads"] = session.loads - loads
        results.append(result)
    return results


def _version(task):
    return _ensure_session(*task).version


def default_workers():
    return len(os.sched_getaffinity(0))


class Progress:
    """Points done of a total, with the ngspice runs so far and the time since the runner started."""

    def __init__(self, total, runner=None, label="points done", report=print, done=0):
        self.total = total
        self.runner = runner
        self.label = label
        self.report = report
        self.done = done
        self.start = getattr(runner, "started", None) or time.perf_counter()
        self.step = max(1, math.ceil(total * PROGRESS_SHARE))
        self.following = (done // self.step + 1) * self.step
        self.reported = time.perf_counter()

    def advance(self, count=1):
        self.done += count
        now = time.perf_counter()
        if self.done < min(self.following, self.total) and now - self.reported < PROGRESS_SECONDS:
            return
        self.following = (self.done // self.step + 1) * self.step
        self.reported = now
        runs = f", {self.runner.simulated} ngspice runs so far" if hasattr(self.runner, "simulated") else ""
        self.report(f"  {self.done} of {self.total} {self.label}{runs}, {now - self.start:.0f} s")


def plan(sizes, workers, held):
    """Workers for each family, in proportion to its points, keeping a worker on the family it holds."""
    total = sum(sizes.values())
    families = sorted(sizes, key=lambda family: (-sizes[family], family))
    if len(families) >= workers:
        # No more workers than families: fill the least loaded worker, preferring the one that holds the family
        load = [0] * workers
        owners = {}
        for family in families:
            mean = (sum(load) + sizes[family]) / workers
            holders = [worker for worker in range(workers) if held[worker] == family and load[worker] < mean]
            worker = holders[0] if holders else min(range(workers), key=lambda index: (load[index], index))
            owners[family] = [worker]
            load[worker] += sizes[family]
        return owners

    shares = {family: max(1, int(sizes[family] * workers / total)) for family in families}
    while sum(shares.values()) > workers:
        family = min((name for name in families if shares[name] > 1), key=lambda name: sizes[name] / shares[name])
        shares[family] -= 1
    while sum(shares.values()) < workers:
        family = max(families, key=lambda name: sizes[name] / shares[name])
        shares[family] += 1
    owners = {family: [] for family in families}
    free = list(range(workers))
    for family in families:
        for worker in [worker for worker in free if held[worker] == family][: shares[family]]:
            owners[family].append(worker)
            free.remove(worker)
    for family in families:
        while len(owners[family]) < shares[family]:
            owners[family].append(free.pop(0))
    return owners


class Runner:
    def __init__(self, kit, folder="build/run", cache_folder="build/cache", workers=None, executor=None,
                 progress=print):
        self.kit = kit
        self.progress = progress
        self.started = time.perf_counter()
        self.folder = str(Path(folder).resolve())
        self.workers = workers or default_workers()
        self.executor = executor

        # One single-process pool for each worker, so a worker keeps the deck family it holds
        self.pools = None if executor else [
            ProcessPoolExecutor(max_workers=1, mp_context=get_context("spawn")) for _ in range(self.workers)]
        self.held = [None] * self.workers
        first = executor or self.pools[0]
        self.version = first.submit(_version, (self.folder, kit.name, str(kit.path.parent))).result()
        self.cache = Cache(cache_folder, self.version, kit.model_digest()) if cache_folder else None
        self.simulated = 0
        self.retried = 0
        self.loads = 0
        self.sim_seconds = 0.0
        self.wall_seconds = 0.0

    def close(self):
        for pool in self.pools or []:
            pool.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _dispatch(self, jobs, todo):
        """Chunks of one family each, as (indices, future)."""
        if not todo:
            return []
        groups = {}
        for index in todo:
            groups.setdefault(jobs[index].family, []).append(index)
        context = (self.folder, self.kit.name, str(self.kit.path.parent))
        if self.pools is None:
            chunks = []
            for indices in groups.values():
                size = max(1, math.ceil(len(indices) / self.workers))
                chunks += [indices[start:start + size] for start in range(0, len(indices), size)]
            return [(chunk, self.executor.submit(_run, ([jobs[i] for i in chunk], *context))) for chunk in chunks]

        dispatched = []
        owners = plan({family: len(indices) for family, indices in groups.items()}, self.workers, self.held)
        part_size = max(1, min(PART, int(len(todo) * PROGRESS_SHARE)))
        for family, indices in groups.items():
            workers = owners[family]
            size = math.ceil(len(indices) / len(workers))
            for number, worker in enumerate(workers):
                chunk = indices[number * size:(number + 1) * size]
                # A worker's single process takes its parts in turn and keeps its deck, and the parts let a
                # run report its progress at every 5% of its points
                for first in range(0, len(chunk), part_size):
                    part = chunk[first:first + part_size]
                    future = self.pools[worker].submit(_run, ([jobs[i] for i in part], *context))
                    dispatched.append((part, future))
                if chunk:
                    self.held[worker] = family
        return dispatched

    def run(self, jobs):
        start = time.perf_counter()
        results = [None] * len(jobs)
        todo = []
        for index, job in enumerate(jobs):
            cached = self.cache.get(job.text) if self.cache else None
            if cached is None and self.cache and job.retry is not None:
                cached = self.cache.get(job.retry.text)
            if cached is None:
                todo.append(index)
            else:
                results[index] = cached

        errors = []
        dispatched = self._dispatch(jobs, todo)
        chunks = {future: chunk for chunk, future in dispatched}
        progress = None
        if self.progress:
            progress = Progress(len(jobs), self, report=self.progress, done=len(jobs) - len(todo))
        waiting = set(chunks)
        while waiting:
            finished, waiting = wait(waiting, timeout=PROGRESS_SECONDS, return_when=FIRST_COMPLETED)
            if progress and not finished:
                progress.advance(0)
            for future in [future for future in chunks if future in finished]:
                self._collect(jobs, chunks[future], future.result(), results, errors)
                if progress:
                    progress.advance(len(chunks[future]))
        self.wall_seconds += time.perf_counter() - start
        if errors:
            raise SpiceError(f"{len(errors)} of {len(jobs)} points failed:\n" + "\n".join(errors))
        return results

    def _collect(self, jobs, chunk, found, results, errors):
        """Count a finished chunk's runs, and cache and keep each result, or its error."""
        for index, result in zip(chunk, found):
            self.simulated += 1
            self.loads += result["loads"]
            self.sim_seconds += result["seconds"]
            if "error" in result:
                errors.append(result["error"])
                continue
            # Cache what the deck gave, under the deck that gave it, not how long this run took
            deck = jobs[index].text
            if "retried" in result:
                self.retried += 1
                deck = jobs[index].retry.text
            if self.cache:
                self.cache.put(deck, {key: result[key] for key in ("measures", "readback", "vectors")
                                      if key in result})
            results[index] = result

    @property
    def hits(self):
        return self.cache.hits if self.cache else 0
