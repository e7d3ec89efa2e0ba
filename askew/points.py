# Model and direct runs of gate points

from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from multiprocessing import get_context

from . import characteristic, drive, follower
from .cases import CaseError
from .characterise import CharacterisationError, edges, measure, nldm_job
from .direct import DirectError
from .drive import GateError, Point
from .kit import KitError
from .logic import when_string
from .receivers import ReceiverError
from .runner import PROGRESS_SECONDS, Progress
from .written import WrittenError

SETUP_ERRORS = (GateError, CaseError, CharacterisationError, DirectError, KitError, ReceiverError, WrittenError,
                KeyError)


@dataclass
class Outcome:
    point: Point
    model: drive.Model | None = None
    direct: drive.Direct | None = None
    error: str | None = None

    @property
    def ratio(self):
        """Ceff over the equivalent capacitor, less one; None without both figures."""
        if self.error or self.model is None or self.direct is None:
            return None
        if self.model.ceff is None or self.direct.equivalent is None:
            return None
        return self.model.ceff / self.direct.equivalent - 1


def _model(task):
    return drive.model_point(*task)


def _own(task):
    return drive.own_point(*task)


def settings_of(kit, library, points, progress=print):
    """Each point's setting by its index, and the outcomes with the error of each point that cannot be set up."""
    outcomes = [Outcome(point) for point in points]
    settings = {}
    counter = Progress(len(points), label="points set up", report=progress)
    for index, point in enumerate(points):
        try:
            settings[index] = drive.setting(kit, library, point)
        except SETUP_ERRORS as error:
            outcomes[index].error = f"{type(error).__name__}: {error}"
        counter.advance()
    return settings, outcomes


def gathered(futures, runner, label, progress=print):
    """Each future's result by its key, reporting how many are done as they finish."""
    counter = Progress(len(futures), runner, label, progress)
    waiting = set(futures.values())
    while waiting:
        finished, waiting = wait(waiting, timeout=PROGRESS_SECONDS, return_when=FIRST_COMPLETED)
        counter.advance(len(finished))
    return {key: future.result() for key, future in futures.items()}


def run_points(kit, library, points, runner, workers=1, progress=print, reuse=None, prepared=None):
    """Model and direct figures of every point; a point that cannot be set up carries its error.

    A point of an envelope group runs every side state on its own, model and direct runs alike, and each of its
    figures is the largest over the states. reuse maps a point's index to direct figures that were recorded for
    the same runs into the full net, which are then not run again. The model, the runs into Ceff and the
    equivalent-capacitor searches, which start at Ceff, run at every point. prepared is what settings_of gave
    for the same points.
    """
    reuse = reuse or {}
    settings, outcomes = prepared or settings_of(kit, library, points, progress)
    items = drive.by_state(settings)

    # Ceff of every state of every point in a pool, while the direct runs go on
    pool, futures, tasks = start_models(kit, items, runner, workers, progress)

    # Direct runs into the full net, for the points without recorded figures
    keys = [key for key in items if key[0] not in reuse]
    progress(f"{len(keys)} direct runs into the full nets ({len(items) - len(keys)} states of recorded points "
             "are not run again)")
    directs = {key: drive.read_net_run(kit, items[key], result)
               for key, result in zip(keys, runner.run([drive.net_job(kit, items[key]) for key in keys]))}
    for key in items:
        if key[0] in reuse:
            directs[key] = drive.recorded_state(reuse[key[0]], items[key])
    progress(f"models of {len(items)} states of points")
    models = gathered(futures, runner, "models done", progress)

    # Runs into Ceff: the driver model on its own, and the first load of each equivalent search
    own = [key for key in items if models[key].ceff is not None]
    progress(f"{len(own)} runs into Ceff")
    jobs = []
    for key in own:
        item, point = items[key], items[key].point
        corner, header = kit.corner(point.corner), kit.header(point.corner)
        jobs.append(nldm_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense, point.edge,
                             point.slew, models[key].ceff / item.written.cap_unit))
    own_futures, first = {}, {}
    for key, job, result in zip(own, jobs, runner.run(jobs)):
        item, point = items[key], items[key].point
        header = kit.header(point.corner)
        delay, slew, _ = measure(result, header, kit.corner(point.corner), edges(item.sense, point.edge),
                                 point.edge, job.label)
        first[key] = (models[key].ceff / item.written.cap_unit, delay)
        models[key].own_delay = delay * item.written.time_unit
        own_futures[key] = pool.submit(_own, tasks[key] + (models[key].ceff, models[key].own_delay,
                                                           slew * item.written.time_unit))

    # Equivalent capacitors, each search from ASKEW's Ceff where there is one, all points a step at once
    progress(f"equivalent-capacitor searches of {len(items)} states of points")
    searched = list(items)
    requests = [(items[key], directs[key].delay, first.get(key)) for key in searched]
    failed = {}
    for key, (load, steps) in zip(searched, drive.search_equivalents(kit, runner, requests, progress)):
        directs[key].steps = steps
        if isinstance(load, Exception):
            failed.setdefault(key[0], f"equivalent search: {load}")
        else:
            directs[key].equivalent = load * items[key].written.cap_unit
    progress(f"load figures of the driver model on its own at {len(own_futures)} states of points")
    for key, found in gathered(own_futures, runner, "load figures done", progress).items():
        models[key].own_loads, models[key].own_miss = found
    pool.shutdown()

    # Each point's figures, the largest over its states
    found_models, found_directs = drive.by_point(models, len(points)), drive.by_point(directs, len(points))
    for index, outcome in enumerate(outcomes):
        if found_models[index]:
            outcome.model = drive.combine_models(found_models[index])
            outcome.direct = (drive.renewed_direct(reuse[index], found_directs[index]) if index in reuse
                              else drive.combine_directs(found_directs[index]))
    for index, error in failed.items():
        outcomes[index].error = error
    return outcomes


def state_outputs(kit, items, runner, progress=print):
    """The DC output characteristic of every state of each item, by the item's key in items, each with its DC table
    over the input's voltage too, or over its output stage's input where the cell has one."""
    jobs = drive.characteristic_jobs(kit, items.values())
    senses = {(item.point.corner, item.point.driver, item.point.pin, when_string(state), item.point.edge): item.sense
              for item in items.values() for state in item.states}
    progress(f"{len(jobs)} DC output characteristics, each over the input's voltage too")
    netlist = kit.cell_spice.read_text()
    stages = {key: follower.output_stage(netlist, cell) for key, (_, _, cell) in jobs.items()}
    tables = [follower.table_job(job, kit.corner(key[0]).vdd, cell, stages[key])
              for key, (job, _, cell) in jobs.items()]
    results = runner.run([job for job, _, _ in jobs.values()] + tables)
    found = {}
    for (key, (_, state, cell)), result, table in zip(jobs.items(), results, results[len(jobs):]):
        corner_name, _, pin, _, edge = key
        corner = kit.corner(corner_name)
        made = characteristic.read_characteristic(result, corner, cell, pin, state, edge)
        characteristic.check_positive(made, kit.header(corner_name))
        made.table = follower.read_table(table, made, cell, senses[key], corner.vdd, stages[key])
        found[key] = made
    return {index: [found[(item.point.corner, item.point.driver, item.point.pin, when_string(state),
                           item.point.edge)] for state in item.states]
            for index, item in items.items()}


def weakest_outputs(kit, items, runner, progress=print):
    """The weakest characteristic over each item's states, as the studies of the earlier gate runs took it."""
    return {index: drive.weakest(found) for index, found in state_outputs(kit, items, runner, progress).items()}


def start_models(kit, items, runner, workers, progress=print):
    """Run the DC characteristics, then start the Ceff of every item of one state in a pool.

    items is a dict or a list.
    """
    items = items if isinstance(items, dict) else dict(enumerate(items))
    outputs = state_outputs(kit, items, runner, progress)
    pool = ProcessPoolExecutor(max_workers=max(1, workers), mp_context=get_context("spawn"))
    futures, tasks = {}, {}
    for index, item in items.items():
        if len(item.states) != 1:
            raise GateError(f"{item.point.key}: a model takes one side state, not {len(item.states)}")
        point = item.point
        tasks[index] = (item, kit.header(point.corner), kit.corner(point.corner).vdd, outputs[index][0])
        futures[index] = pool.submit(_model, tasks[index])
    return pool, futures, tasks


def model_points(kit, items, runner, workers, progress=print):
    """The model of every item, an envelope group's the largest of each figure over its states."""
    pool, futures, _ = start_models(kit, drive.by_state(dict(enumerate(items))), runner, workers, progress)
    progress(f"models of {len(futures)} states of points")
    try:
        found = gathered(futures, runner, "models done", progress)
    finally:
        pool.shutdown()
    return [drive.combine_models(models) for models in drive.by_point(found, len(items))]
