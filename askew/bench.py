# Session against one ngspice -b process per point

import re
import subprocess
import time
from pathlib import Path

from .characterise import measure, nldm_job
from .ngspice import Session, SpiceError, prepare_folder, spice_environment

_MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def batch_run(job, folder, kit, timeout=120):
    """One `ngspice -b` process on the same rendered deck, in a folder holding the kit's .spiceinit."""
    deck = Path(folder) / "deck.sp"
    deck.write_text(job.text)
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=spice_environment(kit),
                             capture_output=True, text=True, timeout=timeout)
    if process.returncode != 0 or re.search(r"^Error|failed", process.stdout + process.stderr, re.M):
        raise SpiceError(f"{job.label}: ngspice -b failed with status {process.returncode}")
    values = {}
    for line in process.stdout.splitlines():
        match = _MEASURE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in job.measures if name not in values]
    if missing:
        raise SpiceError(f"{job.label}: ngspice -b printed no {', '.join(missing)}")
    return {"measures": values}


def session_against_batch(kit, corner_name, cell_name, slews, loads, folder, progress=print):
    corner = kit.corner(corner_name)
    header = kit.header(corner_name)
    cell = kit.cell(corner_name, cell_name)
    arc = cell.arcs[0]
    jobs = [nldm_job(kit, corner, header, cell, arc.related_pin, {}, arc.timing_sense, edge, slew, load)
            for edge in ("rise", "fall") for slew in slews for load in loads]

    folder = Path(folder)
    start = time.perf_counter()
    session = Session(prepare_folder(folder / "session", kit), kit)
    opened = time.perf_counter() - start
    batch_folder = prepare_folder(folder / "batch", kit)

    # Interleave the two, so both see the same machine load
    rows = []
    for job in jobs:
        start = time.perf_counter()
        inside = session.run(job)
        session_seconds = time.perf_counter() - start
        start = time.perf_counter()
        outside = batch_run(job, batch_folder, kit)
        batch_seconds = time.perf_counter() - start
        edge = "rise" if " rise " in job.point else "fall"
        in_edge = "fall" if (arc.timing_sense == "negative_unate") == (edge == "rise") else "rise"
        delay_in = measure(inside, header, corner, in_edge, edge, job.label)[0]
        delay_out = measure(outside, header, corner, in_edge, edge, job.label)[0]
        rows.append({"point": job.point, "session_s": session_seconds, "batch_s": batch_seconds,
                     "delay_session": delay_in, "delay_batch": delay_out})
        progress(f"  {job.point}: session {session_seconds * 1e3:.0f} ms, ngspice -b {batch_seconds * 1e3:.0f} ms")
    usage = session.usage()
    return {"cell": cell_name, "corner": corner_name, "open_s": opened, "rows": rows, "usage": usage}
