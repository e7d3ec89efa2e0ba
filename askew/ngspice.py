# ngspice session through libngspice

import ctypes
import ctypes.util
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path


class SpiceError(RuntimeError):
    pass


@dataclass
class Job:
    """One point: a rendered deck and how a loaded session reaches it."""
    deck: str
    corner: str
    point: str
    family: str
    text: str
    params: dict = field(default_factory=dict)
    alters: dict = field(default_factory=dict)
    readback: dict = field(default_factory=dict)
    settle: dict = field(default_factory=dict)
    # Vectors returned whole, such as a DC sweep's output current
    vectors: tuple = ()
    # A second deck for a point that stops with a time step too small
    retry: "Job | None" = None

    @property
    def label(self):
        return f"deck {self.deck}, corner {self.corner}, point {self.point}"

    @property
    def netlist(self):
        return re.sub(r"^\.control$.*?^\.endc$\n?", "", self.text, flags=re.M | re.S)

    @property
    def commands(self):
        match = re.search(r"^\.control$(.*?)^\.endc$", self.text, re.M | re.S)
        if not match:
            return []
        return [line.strip() for line in match.group(1).splitlines() if line.strip() and not line.startswith("*")]

    @property
    def measures(self):
        names = []
        for command in self.commands:
            match = (re.match(r"meas(?:ure)?\s+\w+\s+(\w+)", command, re.I)
                     or re.match(r"let\s+(\w+)\s*=", command, re.I))
            if match:
                names.append(match.group(1).lower())
        return names


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)

# Lines on stderr that end a point
_FATAL = re.compile(r"error|fatal|interrupted|too small|singular|abort", re.I)
# A singular matrix at the operating point that ngspice's own gmin or source stepping then solves
_SINGULAR = re.compile(r"warning: singular matrix", re.I)
_STEPPED = re.compile(r"(gmin|source) stepping completed", re.I)


def fatal_line(lines):
    """The first stderr line that ends a command; a singular matrix counts only where no stepping that
    follows it completes."""
    for number, line in enumerate(lines):
        if not (line.startswith("stderr") and _FATAL.search(line)):
            continue
        if _SINGULAR.search(line) and any(_STEPPED.search(later) for later in lines[number + 1:]):
            continue
        return line
    return None



def library_path():
    path = os.environ.get("ASKEW_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not path:
        raise SpiceError("libngspice not found (set ASKEW_LIBNGSPICE)")
    return path


def prepare_folder(folder, kit):
    """A run folder holds the kit's .spiceinit, which ngspice reads from the working directory."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    return folder


def spice_environment(kit):
    environment = dict(os.environ)
    environment["PDK"] = kit.name
    environment["PDK_ROOT"] = str(kit.path.parent)
    environment["OMP_NUM_THREADS"] = "1"
    environment["OMP_WAIT_POLICY"] = "passive"
    return environment


class Session:
    """One libngspice instance; a process holds at most one."""

    _open = False

    def __init__(self, folder, kit):
        if Session._open:
            raise SpiceError("a process holds one ngspice session")
        self.folder = prepare_folder(folder, kit)
        self.kit = kit

        # Set the kit before init, because .spiceinit loads its OSDI models through $PDK
        os.environ.update({key: value for key, value in spice_environment(kit).items()
                           if key in ("PDK", "PDK_ROOT", "OMP_NUM_THREADS", "OMP_WAIT_POLICY")})
        self._lines = []
        self._exited = False
        self._callbacks = (_SendChar(self._on_char), _SendStat(self._on_stat), _ControlledExit(self._on_exit))
        self._library = ctypes.CDLL(library_path())
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # Init inside the run folder, where ngspice finds .spiceinit
        previous = os.getcwd()
        os.chdir(self.folder)
        try:
            status = self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                                None, None, None, None)
        finally:
            os.chdir(previous)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")
        Session._open = True

        # Pin one thread before any circuit is loaded; ngspice ignores OMP_NUM_THREADS
        self.command("set num_threads=1")
        echoed = self.command("echo $num_threads")
        self.threads = int(echoed[-1]) if echoed and echoed[-1].strip().isdigit() else None
        if self.threads != 1:
            raise SpiceError(f"ngspice reports num_threads {echoed!r}, not 1")
        self.version = self._version()

        self.family = None
        self.loads = 0
        self.points = 0
        self.started_wall = time.perf_counter()
        self.started_cpu = time.process_time()

    # Callbacks

    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        self._lines.append(f"stderr ngspice exited with status {status}")
        return 0

    # Commands

    def command(self, text, context="session"):
        start = len(self._lines)
        self._library.ngSpice_Command(text.encode())
        lines = self._lines[start:]
        del self._lines[start:]
        line = fatal_line(lines)
        if line is not None:
            raise SpiceError(f"{context}: ngspice: {line[7:].strip()} (after '{text}')")
        if self._exited:
            raise SpiceError(f"{context}: ngspice exited (after '{text}')")
        return [line.split(" ", 1)[1] if " " in line else "" for line in lines if line.startswith("stdout")]

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            return None
        return [info.contents.v_realdata[index] for index in range(info.contents.v_length)]

    def _version(self):
        for line in self.command("version -s"):
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(1)
        raise SpiceError("ngspice did not report its version")

    # Points

    def load(self, job):
        """Replace the loaded deck; alterparam only reaches the deck that was sourced last."""
        deck = self.folder / "deck.sp"
        deck.write_text(job.netlist)
        if self.family is not None:
            self.command("remcirc", job.label)
        self.family = None
        self.command(f"source {deck.resolve()}", job.label)
        self.loads += 1
        self.family = job.family

    def run(self, job):
        if job.family != self.family:
            self.load(job)

        # Apply the point: alterparam, then reset, then alter, since reset undoes earlier alters
        for name, value in job.params.items():
            self.command(f"alterparam {name}={value!r}", job.label)
        self.command("reset", job.label)
        for device, value in job.alters.items():
            self.command(f"alter {device}={value!r}", job.label)

        # Read every altered value back before tran
        readback = {}
        for expression, expected in job.readback.items():
            self.command(f"let readback = {expression}", job.label)
            values = self.vector("readback")
            wanted = expected if isinstance(expected, (list, tuple)) else [expected]
            if values is None or len(values) != len(wanted) or any(
                    abs(got - want) > 1e-9 * max(abs(want), 1e-30) for got, want in zip(values, wanted)):
                raise SpiceError(f"{job.label}: {expression} reads back {values}, expected {wanted}")
            readback[expression] = values if isinstance(expected, (list, tuple)) else values[0]

        try:
            results = self._simulate(job)
            vectors = self._vectors(job)
        finally:
            self.command("destroy all", job.label)
        self.points += 1
        result = {"measures": results, "readback": readback}
        if job.vectors:
            result["vectors"] = vectors
        return result

    def _simulate(self, job):
        for command in job.commands:
            lines = self.command(command, job.label)
            if command.lower().startswith("meas") and any("failed" in line for line in lines):
                raise SpiceError(f"{job.label}: measure failed: {command}")
        results = {}
        for name in job.measures:
            values = self.vector(name)
            if values is None:
                raise SpiceError(f"{job.label}: measure {name} gave no value")
            results[name] = values[0]

        # An output that has not settled ends the point
        for name, (expected, tolerance) in job.settle.items():
            if name not in results:
                raise SpiceError(f"{job.label}: settle measure {name} is missing")
            if abs(results[name] - expected) > tolerance:
                raise SpiceError(f"{job.label}: output not settled, {name} = {results[name]:.6g} "
                                 f"against {expected:.6g}")
        return results

    def _vectors(self, job):
        vectors = {}
        for name in job.vectors:
            values = self.vector(name)
            if values is None:
                raise SpiceError(f"{job.label}: vector {name} is missing")
            vectors[name] = values
        return vectors

    def usage(self):
        return {
            "wall": time.perf_counter() - self.started_wall,
            "cpu": time.process_time() - self.started_cpu,
            "threads": self.threads,
            "loads": self.loads,
            "points": self.points,
            "version": self.version,
        }
