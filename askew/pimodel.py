# Driving-point admittance and pi model

from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np
from scipy.sparse.linalg import splu

from . import awe, lanczos
from .mna import SOURCE, assemble

# A net whose |y2| lies below this share of y1 times its time constant has no far part
LUMPED_RATIO = Fraction(1, 10**9)


class InvalidPiModel(ValueError):
    pass


@dataclass(frozen=True)
class PiModel:
    """Near C at the driver pin, R, then far C; SI values."""
    near: object
    resistance: object
    far: object

    @property
    def total(self):
        return self.near + self.far

    @property
    def lumped(self):
        return self.resistance == 0 and self.far == 0


@dataclass
class Reduction:
    net: object
    loads: dict
    admittance: list
    pi: PiModel | None
    invalid: str | None
    elmore: dict = field(default_factory=dict)
    ending: str = ""

    @property
    def farthest(self):
        return max(self.elmore, key=lambda pin: (self.elmore[pin], pin))


def time_constant(net, loads):
    """Every resistance of the net in series into all its capacitance, a bound on any Elmore delay in it."""
    capacitance = net.capacitance + sum((Fraction(value) for value in loads.values()), Fraction(0))
    return sum((element.value for element in net.resistors), Fraction(0)) * capacitance


def fit(y1, y2, y3, tau):
    """O'Brien and Savarino's pi model from the first three admittance moments."""
    if not y1 > 0:
        raise InvalidPiModel(f"y1 = {float(y1):.6g} F is not a positive total capacitance")

    # Lumped rule
    if y2 == 0 or abs(y2) < LUMPED_RATIO * y1 * tau:
        return PiModel(near=y1, resistance=y1 * 0, far=y1 * 0)

    if y3 == 0:
        raise InvalidPiModel("y3 = 0, so the far C is unbounded")
    far = y2 * y2 / y3
    resistance = -y3 * y3 / (y2 * y2 * y2)
    near = y1 - far
    negative = [f"{name} = {float(value):.6g} {unit}"
                for name, value, unit in (("near C", near, "F"), ("R", resistance, "ohm"), ("far C", far, "F"))
                if value < 0]
    if negative:
        raise InvalidPiModel("negative " + ", ".join(negative))
    return PiModel(near=near, resistance=resistance, far=far)


def admittance_backend(net, loads, exact, system=None):
    """Lanczos back end for Y(s)/s at s0 = 0 (input b' = -C G^-1 b, output the source current), and y0."""
    system = system or assemble(net, loads=loads)
    if exact:
        G, C, b, l = system.exact(SOURCE)
        dc = lanczos.dense_solve(G, b)
        return lanczos.ExactBackend(G, C, -C.dot(dc), l, s0=Fraction(0)), np.dot(l, dc)
    G, C, b, l = system.sparse(SOURCE)
    dc = splu(G.tocsc()).solve(b)
    return lanczos.FloatBackend(G, C, -(C @ dc), l, s0=0.0), float(np.dot(l, dc))


def admittance_model(net, loads, exact=False, q=2, system=None):
    """PVL model of Y(s)/s, whose moments are y1, y2, ..., and y0 of Y(s) itself."""
    backend, y0 = admittance_backend(net, loads, exact, system)
    return lanczos.pvl(backend, q), y0


def elmore_delays(net, loads, exact=False, system=None):
    """-m1 of the transfer function from the driver pin to each receiver, from one LU of the net."""
    system = system or assemble(net, loads=loads)
    shared = None if exact or not net.receivers else lanczos.factored(system)
    delays = {}
    for pin in net.receivers:
        if exact:
            backend = lanczos.ExactBackend(*system.exact(pin), s0=Fraction(0))
        else:
            backend = lanczos.FloatBackend(None, None, None, system.output_vector(pin), factored=shared)
        m0, m1 = awe.moments(backend, 2)
        delays[pin] = -m1 / m0
    return delays


def reduce_net(net, loads, exact=False):
    """Admittance moments y1 to y4, the pi model or the reason it is invalid, and Elmore delays."""
    system = assemble(net, loads=loads)
    model, y0 = admittance_model(net, loads, exact, system=system)
    admittance = [y0] + list(model.moments(4))
    pi, invalid = None, None
    tau = time_constant(net, loads)
    try:
        pi = fit(admittance[1], admittance[2], admittance[3], tau if exact else float(tau))
    except InvalidPiModel as error:
        invalid = str(error)
    return Reduction(net=net, loads=dict(loads), admittance=admittance, pi=pi, invalid=invalid,
                     elmore=elmore_delays(net, loads, exact, system), ending=model.ending)

