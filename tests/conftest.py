# Shared fixtures

import pytest

from askew.kit import DEFAULT_CORNER, Kit
from askew.ngspice import Job, Session

RC_DECK = """* RC step for session tests
.param rval={rval}
R1 in out {{rval}}
C1 out 0 {cval}
Vin in 0 pwl(0 0 1n 0 2n 1)
.options reltol=1e-6
.control
tran 10p {tstop}
meas tran tout when v(out)={level} rise=1
meas tran vsettle find v(out) at={settle_at}
.endc
.end
"""


def rc_job(rval=1e3, cval=1e-12, level=0.5, tstop=20e-9, point="base", subcircuit=None):
    text = RC_DECK.format(rval=rval, cval=cval, level=level, tstop=tstop, settle_at=tstop * 0.999)
    if subcircuit:
        text = text.replace("Vin in", f"X9 out {subcircuit}\nVin in")
    return Job(
        deck="rc", corner="none", point=point, family=f"rc {subcircuit}", text=text,
        params={"rval": rval}, alters={"c1": cval},
        readback={"@c1[capacitance]": cval, "@r1[resistance]": rval},
        settle={"vsettle": (1.0, 0.01)},
    )


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def corner():
    return DEFAULT_CORNER


@pytest.fixture(scope="session")
def session(kit, tmp_path_factory):
    # libngspice is global to a process, so every test shares this one
    return Session(tmp_path_factory.mktemp("session"), kit)


def pending_rows():
    rows = {}
    for line in open("signoff/pending"):
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def listed_miss(key, missed, detail, depends_on_host=False):
    """A case that misses must stand in signoff/pending by its key; once it passes, its row must go.

    Where rounding in the host's BLAS kernels decides the case, a host on which it passes keeps the row.
    """
    rows = pending_rows()
    print(f"{key}: {'missed' if missed else 'passed'} ({detail})")
    if missed:
        assert key in rows, f"{key} misses ({detail}) and is not listed in signoff/pending"
    elif depends_on_host:
        print(f"{key}: passed on this host; its row stays, because the miss depends on the host's BLAS kernels")
    else:
        assert key not in rows, f"{key} passes now ({detail}); remove its row from signoff/pending"
