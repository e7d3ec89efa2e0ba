# Points on a pool of ngspice sessions, through the cache

import math
import os
import time
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

from .cache import Cache
from .ngspice import SpiceError, Session

_session = None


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
    job, root, kit_name, pdk_root = task
    session = _ensure_session(root, kit_name, pdk_root)
    start = time.perf_counter()
    try:
        result = session.run(job)
    except SpiceError as error:
        return {"error": str(error), "seconds": time.perf_counter() - start}
    result["seconds"] = time.perf_counter() - start
    return result


def _version(task):
    return _ensure_session(*task).version


def default_workers():
    return len(os.sched_getaffinity(0))


class Runner:
    def __init__(self, kit, folder="build/run", cache_folder="build/cache", workers=None, executor=None):
        self.kit = kit
        self.folder = str(Path(folder).resolve())
        self.workers = workers or default_workers()
        self._own_executor = executor is None
        self.executor = executor or ProcessPoolExecutor(max_workers=self.workers, mp_context=get_context("spawn"))
        version = self.executor.submit(_version, (self.folder, kit.name, str(kit.path.parent))).result()
        self.version = version
        self.cache = Cache(cache_folder, version, kit.model_digest()) if cache_folder else None
        self.simulated = 0
        self.sim_seconds = 0.0
        self.wall_seconds = 0.0

    def close(self):
        if self._own_executor:
            self.executor.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def run(self, jobs):
        start = time.perf_counter()
        results = [None] * len(jobs)
        todo = []
        for index, job in enumerate(jobs):
            cached = self.cache.get(job.text) if self.cache else None
            if cached is None:
                todo.append(index)
            else:
                results[index] = cached

        # Keep one deck family together, so a session reloads rarely
        todo.sort(key=lambda index: jobs[index].family)
        tasks = [(jobs[index], self.folder, self.kit.name, str(self.kit.path.parent)) for index in todo]
        chunk = max(1, math.ceil(len(tasks) / (4 * self.workers)))
        errors = []
        for index, result in zip(todo, self.executor.map(_run, tasks, chunksize=chunk)):
            self.simulated += 1
            self.sim_seconds += result.get("seconds", 0.0)
            if "error" in result:
                errors.append(result["error"])
                continue
            if self.cache:
                self.cache.put(jobs[index].text, result)
            results[index] = result
        self.wall_seconds += time.perf_counter() - start
        if errors:
            raise SpiceError(f"{len(errors)} of {len(jobs)} points failed:\n" + "\n".join(errors))
        return results

    @property
    def hits(self):
        return self.cache.hits if self.cache else 0
