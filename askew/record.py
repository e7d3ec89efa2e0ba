# Record of the gate lists

import argparse
import csv
import hashlib
import io
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import cache, cases, drive
from .characterise import nldm_job
from .drive import Direct, GateError, Model, read_points, write_points
from .gate import ALL_KINDS, net_failure, point_claim, point_figures
from .points import Outcome
from .gatelist import FAST_LONGEST, FAST_TREE, list_text, own_points, required
from .project import ROOT
from .runner import Progress

GATES = ROOT / "tests" / "gates"
RECORD = GATES / "record.csv"
SAMPLE = GATES / "sample.csv"
LISTS = (GATES / "ceff.csv", GATES / "loads.csv")
GENERATOR = "askew gate record"
# What a point's figures depend on, besides the runs that its digest names
MODEL_SOURCES = ("askew/*.py", "askew/decks/*")
LIBRARIES = ("*/*.lib", "*/receivers/*.lib", "*/states/*.lib", "*/windows.csv")
KEY_EXCLUDED = ("askew/gatelist.py", "askew/gate.py", "askew/record.py", "askew/sta.py", "askew/cli.py",
                "askew/histograms.py", "askew/report.py", "askew/compare.py", "askew/pending.py", "askew/bench.py",
                "askew/mapping.py", "askew/fixtures.py")
PARTS = ("sources", "libraries", "lists", "points")
# What the run that made the record counted
RUN = ("points", "renewed", "simulated", "cache_hits", "sim_seconds", "wall_seconds", "workers")
COLUMNS = ("point", "digest", "error", "delay", "slew", "equivalent", "searched", "time_steps", "receivers",
           "states", "loads", "ceff", "match", "model_delay", "table_delay", "model_slew", "rule", "detail", "delay_rule",
           "delay_detail", "model_loads", "load_rule", "load_detail", "own_delay", "own_loads", "own_miss")
# Six significant digits keep a figure to 5e-6 of itself, far inside the bounds and the host tolerance. Each
# state's delay is the target of its search on a renewal and keeps twelve, so that rounding never moves a
# search across its own tolerance
DIGITS = 6
TARGET_DIGITS = 12
LARGEST = 2_000_000
FEMTO, PICO = 1e-15, 1e-12
# A fresh run of a sample point must give every figure within this share of the record. Run on the sample
# under three other OpenBLAS kernels, the model's float reductions moved no figure by more than 1.4e-7 of itself
# (report Host tolerance of the sample), and the record's six digits keep each figure within 5e-6. The bound
# covers both with room and lies far inside any bound of a claim. A search for the equivalent capacitor from
# another start moved its result by up to 1.5e-4, so every renewal reruns the searches from the recorded Ceff.
HOST_TOLERANCE = 1e-4


class RecordError(ValueError):
    pass


# Points and their digests

def gate_lists(library, lists=LISTS):
    """Every point of the gate lists and the whole fixture list, each once, and the text of all the lists."""
    points = {}
    texts = []
    for path in map(Path, lists):
        for point in read_points(path):
            points.setdefault(point.key, point)
        texts.append(path.read_text())
    whole, _ = own_points(library)
    for point in whole:
        points.setdefault(point.key, point)
    texts.append(list_text(whole))
    return list(points.values()), texts


def state_jobs(kit, item):
    """The runs of one side state that its recorded figures stand on: the direct run into the full net and the
    lumped run at the total capacitance, whose text differs from every other load of the search only in it."""
    point = item.point
    corner, header = kit.corner(point.corner), kit.header(point.corner)
    lumped = nldm_job(kit, corner, header, item.kit_cell, point.pin, item.states[0], item.sense, point.edge,
                      point.slew, item.total)
    return [drive.net_job(kit, item), lumped]


def point_digests(kit, settings, version, progress=print):
    """Each set-up point's digest of the deck texts of its runs, with the schema, ngspice's version and the
    content of every model file that they include, by the point's index."""
    head = cache.prefix(version, kit.model_digest())
    found = {}
    states = sorted(drive.by_state(settings).items())
    counter = Progress(len(states), label="states of points digested", report=progress)
    for (index, _), item in states:
        digest = found.setdefault(index, hashlib.sha256(head.encode()))
        for job in state_jobs(kit, item):
            digest.update(job.text.encode() + b"\0")
        counter.advance()
    return {index: digest.hexdigest()[:16] for index, digest in found.items()}


def _files_digest(root, patterns, excluded=()):
    root = Path(root)
    digest = hashlib.sha256()
    for path in sorted({path for pattern in patterns for path in root.glob(pattern)}):
        name = path.relative_to(root).as_posix()
        if name not in excluded:
            digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def parts(texts, digests, root=ROOT, libraries=Path("libs")):
    """The digests that make the record's key: the model's sources, the written libraries, the lists' texts and
    the points' digests (a dict of point key to digest)."""
    lists = hashlib.sha256("\0".join(texts).encode()).hexdigest()[:16]
    points = hashlib.sha256("".join(f"{key} {digests[key]}\n" for key in sorted(digests)).encode()).hexdigest()[:16]
    return {"sources": _files_digest(root, MODEL_SOURCES, KEY_EXCLUDED),
            "libraries": _files_digest(Path(root) / libraries, LIBRARIES), "lists": lists, "points": points}


def key_of(found):
    return hashlib.sha256(" ".join(found[part] for part in PARTS).encode()).hexdigest()[:16]


# Writing and reading

def _number(value, scale, digits=DIGITS):
    return "" if value is None else f"{value / scale:.{digits}g}"


def _pairs(pairs, scale):
    return " ".join(f"{_number(first, scale)}/{_number(second, scale)}" for first, second in pairs)


def _row(outcome, digest):
    point, model, measured = outcome.point, outcome.model, outcome.direct
    row = {"point": point.key, "digest": digest or "", "error": outcome.error or ""}
    if measured:
        states = measured.states or {measured.state: measured.delay}
        row |= {"delay": _number(measured.delay, 1e-3), "slew": _number(measured.slew, 1e-3),
                "equivalent": _number(measured.equivalent, FEMTO), "searched": str(measured.steps),
                "time_steps": str(measured.time_steps), "receivers": str(measured.receivers),
                "states": " ".join(f"{state}={_number(delay, 1e-3, TARGET_DIGITS)}"
                                   for state, delay in states.items()),
                "loads": _pairs(measured.loads, 1e-3)}
    if model:
        row |= {"ceff": _number(model.ceff, FEMTO), "match": _number(model.match, FEMTO),
                "model_delay": _number(model.delay, PICO), "table_delay": _number(model.table_delay, PICO),
                "model_slew": _number(model.slew, PICO),
                "rule": model.rule or "", "detail": model.detail or "",
                "delay_rule": model.delay_rule or "", "delay_detail": model.delay_detail or "",
                "model_loads": _pairs([(load["delay"], load["slew"]) for load in model.loads], PICO),
                "load_rule": model.load_rule or "", "load_detail": model.load_detail or "",
                "own_delay": _number(model.own_delay, PICO),
                "own_loads": _pairs([(load["delay"], load["slew"]) for load in model.own_loads], PICO),
                "own_miss": model.own_miss or ""}
    return row


def write(path, outcomes, digests, found, revision, run):
    """The record: a header with the key and its parts and the run's counts, then one line a point. digests maps
    a point key to its digest, and run each of RUN's counts to its value. Fails beyond LARGEST bytes."""
    stream = io.StringIO()
    stream.write(f"# Generated by askew.record ({GENERATOR}) at commit {revision}; edit the generator, not this "
                 "file.\n")
    stream.write(f"# key {key_of(found)} " + " ".join(f"{part} {found[part]}" for part in PARTS) + "\n")
    stream.write("# run " + " ".join(f"{name} {run[name]:g}" for name in RUN) + "\n")
    writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n", restval="")
    writer.writeheader()
    for outcome in outcomes:
        writer.writerow(_row(outcome, digests.get(outcome.point.key)))
    text = stream.getvalue()
    if len(text.encode()) > LARGEST:
        raise RecordError(f"the record would take {len(text.encode())} bytes, beyond {LARGEST}")
    Path(path).write_text(text)
    return len(text.encode())


@dataclass
class Record:
    key: str
    parts: dict
    rows: dict = field(default_factory=dict)
    revision: str = ""
    run: dict = field(default_factory=dict)


def read(path=RECORD):
    """The record's key, its parts and its rows by point key; a missing, garbled or repeated line fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"record {path} is missing: run make gates")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# Generated by askew.record") or " at commit " not in lines[0]:
        raise RecordError(f"{path}: the first line must name the generator and its commit")
    words = lines[1].split()
    if len(words) != 3 + 2 * len(PARTS) or words[:2] != ["#", "key"] or tuple(words[3::2]) != PARTS:
        raise RecordError(f"{path}:2: the second line must be '# key KEY' and its parts {', '.join(PARTS)}")
    record = Record(key=words[2], parts=dict(zip(PARTS, words[4::2])),
                    revision=lines[0].split(" at commit ")[1].split(";")[0])
    if key_of(record.parts) != record.key:
        raise RecordError(f"{path}:2: the key {record.key} is not the digest of its parts")
    words = lines[2].split()
    try:
        if words[:2] != ["#", "run"] or tuple(words[2::2]) != RUN:
            raise ValueError
        record.run = {name: float(value) for name, value in zip(RUN, words[3::2])}
    except ValueError:
        raise RecordError(f"{path}:3: the third line must be '# run' and its counts {', '.join(RUN)}") from None
    if tuple(lines[3].split(",")) != COLUMNS:
        raise RecordError(f"{path}:4: the header must be {','.join(COLUMNS)}")
    for number, fields in enumerate(csv.reader(lines[4:]), start=5):
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where {len(COLUMNS)} are wanted")
        row = dict(zip(COLUMNS, fields))
        if row["point"] in record.rows:
            raise RecordError(f"{path}:{number}: {row['point']} is given twice")
        try:
            record.rows[row["point"]] = (number, _parsed(row))
        except (ValueError, IndexError) as error:
            raise RecordError(f"{path}:{number}: {row['point']} is garbled ({error})") from None
    return record


def _value(text, scale):
    if text == "":
        return None
    value = float(text)
    if value != value:
        raise ValueError(f"{text} is not a number")
    return value * scale


def _pair_list(text, scale):
    if not text:
        return []
    found = []
    for pair in text.split(" "):
        first, second = pair.split("/")
        found.append((_value(first, scale), _value(second, scale)))
    return found


def _parsed(row):
    """A row's figures in SI units (times of the direct run in ns, as the direct runs give them)."""
    parsed = dict(row)
    for name in ("delay", "slew"):
        parsed[name] = _value(row[name], 1e-3)
    parsed["equivalent"] = _value(row["equivalent"], FEMTO)
    for name in ("searched", "time_steps", "receivers"):
        parsed[name] = int(row[name]) if row[name] else 0
    parsed["states"] = {}
    for entry in row["states"].split():
        state, _, delay = entry.rpartition("=")
        if not state:
            raise ValueError(f"state '{entry}' names no state")
        parsed["states"][state] = _value(delay, 1e-3)
    parsed["loads"] = _pair_list(row["loads"], 1e-3)
    for name in ("ceff", "match"):
        parsed[name] = _value(row[name], FEMTO)
    for name in ("model_delay", "table_delay", "model_slew", "own_delay"):
        parsed[name] = _value(row[name], PICO)
    parsed["model_loads"] = _pair_list(row["model_loads"], PICO)
    parsed["own_loads"] = _pair_list(row["own_loads"], PICO)
    if len(row["digest"]) not in (0, 16):
        raise ValueError(f"digest '{row['digest']}' is not 16 hex digits")
    return parsed


_receivers = {}


def receiver_pins(case):
    if case not in _receivers:
        net, _ = cases.load(case)
        _receivers[case] = list(net.receivers)
    return _receivers[case]


def outcome_of(point, row):
    """A point's outcome rebuilt from its parsed row, with the receivers' names from its case."""
    outcome = Outcome(point, error=row["error"] or None)
    if row["delay"] is not None:
        states = row["states"]
        state = next(iter(states)) if len(states) == 1 else "largest of " + ", ".join(states)
        outcome.direct = Direct(state=state, delay=row["delay"], slew=row["slew"], loads=row["loads"],
                                equivalent=row["equivalent"], steps=row["searched"], states=states,
                                time_steps=row["time_steps"], receivers=row["receivers"])
    if row["ceff"] is not None or row["rule"]:
        pins = receiver_pins(point.case)
        model_loads, own_loads = row["model_loads"], row["own_loads"]
        for name, loads in (("model", model_loads), ("own", own_loads)):
            if loads and len(loads) != len(pins):
                raise RecordError(f"{point.key}: {len(loads)} {name} load figures for {len(pins)} receivers")
        outcome.model = Model(ceff=row["ceff"], delay=row["model_delay"], table_delay=row["table_delay"],
                              slew=row["model_slew"],
                              match=row["match"], rule=row["rule"] or None, detail=row["detail"] or None,
                              delay_rule=row["delay_rule"] or None, delay_detail=row["delay_detail"] or None,
                              loads=[{"pin": pin, "delay": delay, "slew": slew, "order": 0, "flags": []}
                                     for pin, (delay, slew) in zip(pins, model_loads)],
                              load_rule=row["load_rule"] or None, load_detail=row["load_detail"] or None,
                              own_delay=row["own_delay"],
                              own_loads=[{"pin": pin, "delay": delay, "slew": slew}
                                         for pin, (delay, slew) in zip(pins, own_loads)],
                              own_miss=row["own_miss"] or None)
    return outcome


def outcomes(record, points):
    """The outcome of every point from the record; a point without its row fails."""
    found = []
    missing = [point.key for point in points if point.key not in record.rows]
    if missing:
        raise RecordError(f"{len(missing)} points of the lists have no row in the record (first {missing[0]}): "
                          "run make gates")
    for point in points:
        found.append(outcome_of(point, record.rows[point.key][1]))
    return found


# The three steps of CI's gates

def key_problems(record, found, digests):
    """What differs between the record and the checkout, by part; digests maps a point key to its digest now."""
    problems = []
    for part in ("sources", "libraries", "lists"):
        if record.parts[part] != found[part]:
            problems.append(f"the {part} differ from the record's ({record.parts[part]} recorded, {found[part]} "
                            "now)")
    if record.parts["points"] != found["points"]:
        recorded = {key: row["digest"] for key, (_, row) in record.rows.items()}
        changed = sorted(key for key in digests if key in recorded and recorded[key] != digests[key])
        added = sorted(set(digests) - set(recorded))
        removed = sorted(set(recorded) - set(digests))
        for count, what, keys in ((len(changed), "points' runs changed", changed),
                                  (len(added), "points have no row", added),
                                  (len(removed), "rows name no point of the lists", removed)):
            if count:
                problems.append(f"{count} {what} (first {keys[0]})")
        if not (changed or added or removed):
            problems.append("the points' digests differ from the record's part")
    if problems:
        problems.append(f"the record's key {record.key} is not the checkout's {key_of(found)}: run make gates")
    return problems


def figures(outcome):
    """Every figure of an outcome by name, and its failures, for the comparison of a fresh run with the record."""
    values, rules = {}, {"error": outcome.error or ""}
    model, measured = outcome.model, outcome.direct
    if measured:
        values |= {"direct delay": measured.delay, "direct slew": measured.slew,
                   "equivalent capacitor": measured.equivalent}
        for number, (delay, slew) in enumerate(measured.loads, start=1):
            values |= {f"direct delay of receiver {number}": delay, f"direct slew of receiver {number}": slew}
    if model:
        values |= {"Ceff": model.ceff, "delay match": model.match, "driver delay": model.delay,
                   "transition": model.slew, "table delay at Ceff": model.table_delay,
                   "driver delay on its own": model.own_delay}
        for number, load in enumerate(model.loads, start=1):
            values |= {f"delay of receiver {number}": load["delay"], f"slew of receiver {number}": load["slew"]}
        for number, load in enumerate(model.own_loads, start=1):
            values |= {f"delay of receiver {number} on its own": load["delay"],
                       f"slew of receiver {number} on its own": load["slew"]}
        rules |= {"rule": model.rule or "", "delay rule": model.delay_rule or "", "load rule": model.load_rule or "",
                  "own miss": model.own_miss or ""}
    return values, rules


def differences(fresh, recorded, tolerance=HOST_TOLERANCE):
    """Where a fresh outcome differs from the recorded one: a figure by more than the tolerance of itself, a figure
    on one side only, or another failure."""
    found = []
    values, rules = figures(fresh)
    old_values, old_rules = figures(recorded)
    for name in sorted(set(rules) | set(old_rules)):
        if rules.get(name, "") != old_rules.get(name, ""):
            found.append(f"{name} '{rules.get(name, '')}' where the record has '{old_rules.get(name, '')}'")
    for name in sorted(set(values) | set(old_values), key=lambda each: (len(each), each)):
        new, old = values.get(name), old_values.get(name)
        if (new is None) != (old is None):
            found.append(f"{name} {new} where the record has {old}")
        elif new is not None and abs(new - old) > tolerance * abs(old):
            found.append(f"{name} {new:.9g} where the record has {old:.9g} ({(new / old - 1) * 100:+.5f}%, "
                         f"beyond {tolerance * 100:g}%)")
    return found


def sample_problems(fresh, record, rows, limits=None, tolerance=HOST_TOLERANCE):
    """Each sample point's fresh outcome against its row, and each figure of a written claim held to its bound.

    fresh is a list of outcomes; rows holds the pending rows, whose claims are not written; limits are the
    receivers' transition limits, as the claims take them.
    """
    problems = []
    for outcome in fresh:
        key = outcome.point.key
        if key not in record.rows:
            problems.append(f"{key}: the sample point has no row in the record")
            continue
        recorded = outcome_of(outcome.point, record.rows[key][1])
        problems += [f"{key}: {each}" for each in differences(outcome, recorded, tolerance)]
        if outcome.error or outcome.model is None or outcome.direct is None:
            problems.append(f"{key}: {outcome.error or 'no result'}")
            continue
        kinds = ALL_KINDS
        failed = net_failure(outcome, kinds)
        if failed:
            kinds = tuple(kind for kind in kinds if kind not in failed[2])
        try:
            found, _ = point_figures(outcome, kinds, limits)
        except GateError as error:
            problems.append(str(error))
            continue
        for kind, figure in found.items():
            claim = point_claim(kind, outcome.point)
            if figure.missed and claim not in rows:
                problems.append(f"{key}: {figure.stated()} misses the written claim {claim}")
    return problems


# The sample

def cheapest(points, costs):
    """The point of least receivers times time steps; the first by key of equals, whatever the order given."""
    return min(points, key=lambda point: (costs[point.key], point.key))


def sample_points(library, record):
    """For every claim's arc and edge, the cheapest point of its fixed set by the record's receivers times time
    steps, its fast input into the longest line and its fast input into a receiver-dominated tree; each once."""
    chosen = {}
    for named in required(library, named=True).values():
        costs = {}
        for _, point in named:
            if point.key not in record.rows:
                raise RecordError(f"{point.key}: a point of a fixed set has no row in the record: run make gates")
            row = record.rows[point.key][1]
            costs[point.key] = row["receivers"] * row["time_steps"]
        picks = [cheapest([point for _, point in named], costs)]
        picks += [point for name, point in named if name in (FAST_LONGEST, FAST_TREE)]
        for point in picks:
            chosen.setdefault(point.key, point)
    return list(chosen.values())


def main(argv=None):
    from .written import WrittenLibrary

    parser = argparse.ArgumentParser(prog="python -m askew.record")
    parser.add_argument("--sample", action="store_true", help=f"write {SAMPLE} from the record")
    args = parser.parse_args(argv)
    if not args.sample:
        parser.error("nothing to do: give --sample")
    record = read(RECORD)
    found = sample_points(WrittenLibrary(), record)
    write_points(SAMPLE, found, "Generated by askew.record (python -m askew.record --sample) from the record's "
                                "receivers and time steps; edit the generator, not this file.")
    print(f"wrote {len(found)} points to {SAMPLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
