# Pool of sessions through the cache

import pytest

from askew.ngspice import SpiceError
from askew.runner import Runner

from conftest import rc_job


@pytest.fixture(scope="module")
def runner(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("runner")
    with Runner(kit, folder=folder / "run", cache_folder=folder / "cache", workers=2) as pool:
        yield pool


def test_failed_points_are_never_cached(runner):
    print("an error line, a failed measure and an unsettled output, through the pool")
    broken = [rc_job(point="broken", subcircuit="nosuchcell"), rc_job(level=5.0, point="unreachable"),
              rc_job(rval=1e6, level=0.01, point="slow")]
    for job in broken:
        with pytest.raises(SpiceError):
            runner.run([job])
        assert runner.cache.get(job.text) is None


def test_second_run_comes_from_the_cache(runner):
    print("the same points twice")
    jobs = [rc_job(cval=value * 1e-12, point=f"c{value}") for value in (1, 2, 3)]
    first = runner.run(jobs)
    simulated = runner.simulated
    second = runner.run(jobs)
    assert runner.simulated == simulated
    assert [result["measures"] for result in first] == [result["measures"] for result in second]
    assert first[0]["measures"]["tout"] < first[1]["measures"]["tout"] < first[2]["measures"]["tout"]


def test_plan_keeps_workers_on_their_family():
    from askew.runner import plan
    print("two families on four workers, then the same again")
    owners = plan({"a": 30, "b": 10}, 4, [None] * 4)
    assert sorted(len(workers) for workers in owners.values()) == [1, 3]
    held = [None] * 4
    for family, workers in owners.items():
        for worker in workers:
            held[worker] = family
    assert plan({"a": 30, "b": 10}, 4, held) == owners
    print("more families than workers, and a share that would overflow")
    owners = plan({"a": 5, "b": 4, "c": 3}, 2, [None, None])
    assert sorted(worker for workers in owners.values() for worker in workers) in ([0, 0, 1], [0, 1, 1])
    owners = plan({"a": 100, "b": 1, "c": 1}, 4, [None] * 4)
    assert sum(len(workers) for workers in owners.values()) == 4
    assert all(workers for workers in owners.values())


def test_cache_holds_only_what_the_deck_gave(runner):
    job = rc_job(cval=1.5e-12, point="c1.5")
    fresh = runner.run([job])[0]
    assert {"seconds", "loads"} <= set(fresh)
    assert set(runner.cache.get(job.text)) == {"measures", "readback"}


def test_time_step_failure_runs_the_second_deck_once(runner, kit):
    from askew.characterise import measure, nldm_job

    print("inv_2 at the slow corner, 0.02835 ns into 2.43 fF: the trapezoidal deck stops, the Gear deck runs")
    corner, header = kit.corner("slow_1p08V_125C"), kit.header("slow_1p08V_125C")
    cell = kit.cell("slow_1p08V_125C", "sg13g2_inv_2")
    job = nldm_job(kit, corner, header, cell, "A", {}, "negative_unate", "rise", 0.02835, 0.00243125)
    retried = runner.retried
    result = runner.run([job])[0]
    delay = measure(result, header, corner, "fall", "rise", job.label)[0]
    print(f"  delay {delay * 1e3:.3f} ps")
    assert runner.retried == retried + 1 and 0.02 < delay < 0.04
    assert runner.cache.get(job.text) is None and runner.cache.get(job.retry.text) is not None

    # A point whose second deck fails too is an error, never a default
    hopeless = nldm_job(kit, corner, header, cell, "A", {}, "negative_unate", "rise", 0.02835, 0.00243125)
    hopeless.retry = rc_job(subcircuit="nosuchcell", point="hopeless")
    with pytest.raises(SpiceError, match="second deck"):
        runner.run([hopeless])


def test_second_deck_agrees_with_the_first(session, kit, corner):
    from askew.characterise import measure, nldm_job

    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    job = nldm_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.0966, 0.0468)
    first = measure(session.run(job), header, typ, "rise", "fall", job.label)
    second = measure(session.run(job.retry), header, typ, "rise", "fall", job.label)
    print(f"  trapezoidal {first[:2]}, Gear {second[:2]}")
    assert "method=gear" in job.retry.text and "method=gear" not in job.text
    assert second[0] == pytest.approx(first[0], rel=1e-3) and second[1] == pytest.approx(first[1], rel=1e-3)


def test_progress_reports_at_every_twentieth_of_the_points():
    from types import SimpleNamespace

    from askew.runner import Progress

    lines = []
    runner = SimpleNamespace(simulated=7, started=None)
    counter = Progress(40, runner, report=lines.append)
    counter.advance()
    print("one point of 40 is short of the first twentieth, two reach it")
    assert lines == []
    counter.advance()
    assert lines == ["  2 of 40 points done, 7 ngspice runs so far, 0 s"]

    # A jump over several steps reports once, and the last point always reports
    counter.advance(37)
    counter.advance()
    print(lines)
    assert [line.split(",")[0] for line in lines] == ["  2 of 40 points done", "  39 of 40 points done",
                                                      "  40 of 40 points done"]


def test_progress_reports_each_point_of_a_short_run_and_after_a_minute_without_one(monkeypatch):
    from askew import runner as runs

    lines = []
    counter = runs.Progress(2, label="models done", report=lines.append)
    counter.advance()
    counter.advance()
    assert lines == ["  1 of 2 models done, 0 s", "  2 of 2 models done, 0 s"]
    lines.clear()
    counter = runs.Progress(100, report=lines.append)
    counter.advance(0)
    assert lines == []
    monkeypatch.setattr(runs, "PROGRESS_SECONDS", 0)
    counter.advance(0)
    assert lines == ["  0 of 100 points done, 0 s"]
