# Driving-point model of a net for a current source

from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from . import lanczos
from .ceff import CeffMiss
from .mna import assemble

# The pin's leak to ground in ohm, which gives G an inverse without moving any pole that the driver sees
LEAK = 10**9
# A pole whose imaginary part lies below this share of its size is real
REAL_SHARE = 1e-9


class DrivingPointMiss(CeffMiss):
    """A driving-point model that cannot be used; rule names the rule that missed."""


@dataclass(frozen=True)
class DrivingPoint:
    """The pin's impedance to the current delivered into it: poles (1/s) and residues (ohm/s), each a mode of the
    pin's voltage, a direct term (ohm) where the pin meets a resistor before any capacitance, and the order of the
    PVL model that gave them."""
    poles: np.ndarray
    residues: np.ndarray
    order: int
    direct: float = 0.0

    def with_capacitor(self, capacitance):
        """The model with a capacitor in parallel at the pin, as the cell's own output capacitance sits there.

        Without a direct term the capacitor takes C dv/dt of the source's current, which is a rank-one feedback on
        the modes. With one, the capacitor's voltage becomes a mode of its own, which feeds the net through the
        direct term. Either way the modes of the closed loop are the eigenvalues of the updated matrix.
        """
        if capacitance == 0:
            return self
        poles, residues = self.poles.astype(complex), self.residues.astype(complex)
        if self.direct:
            if not capacitance > 0:
                raise DrivingPointMiss("pin capacitance", f"a capacitor of {capacitance:.6g} F at a pin that meets "
                                                          f"{self.direct:.6g} ohm leaves it without capacitance")
            count, series = len(poles), self.direct
            matrix = np.zeros((count + 1, count + 1), dtype=complex)
            matrix[0, 0] = -1 / (capacitance * series)
            matrix[0, 1:] = 1 / (capacitance * series)
            matrix[1:, 0] = residues / series
            matrix[1:, 1:] = np.diag(poles) - np.outer(residues, np.ones(count)) / series
            drive = np.zeros(count + 1, dtype=complex)
            drive[0] = 1 / capacitance
            values, vectors = np.linalg.eig(matrix)
            return checked(values, vectors[0, :] * np.linalg.solve(vectors, drive), self.order)
        gain = 1 + capacitance * np.sum(residues)
        if not gain.real > 0:
            raise DrivingPointMiss("pin capacitance", f"a capacitor of {capacitance:.6g} F at the pin leaves it "
                                                      "without capacitance")
        matrix = np.diag(poles) - np.outer(residues, capacitance * poles) / gain
        values, vectors = np.linalg.eig(matrix)
        left = np.linalg.solve(vectors, residues / gain)
        return checked(values, vectors.sum(axis=0) * left, self.order)

    def stepper(self, step):
        """Each mode's decay over a step and its gain for a current held over it; every pole lies off zero."""
        return np.exp(self.poles * step), np.expm1(self.poles * step) / self.poles * self.residues


def checked(poles, residues, order, direct=0.0):
    """Modes with the imaginary dust of a real pole cleared; a pole off the left half plane is a miss."""
    poles, residues = np.asarray(poles, dtype=complex), np.asarray(residues, dtype=complex)
    if np.any(poles.real >= 0):
        worst = poles[np.argmax(poles.real)]
        raise DrivingPointMiss("right-half-plane pole", f"the driving-point model of order {order} has a pole at "
                                                        f"{worst:.6g}")
    if np.all(np.abs(poles.imag) <= REAL_SHARE * np.abs(poles)):
        return DrivingPoint(poles.real.copy(), residues.real.copy(), order, direct)
    return DrivingPoint(poles, residues, order, direct)


def capacitor(capacitance):
    """The pin's impedance when it drives one capacitor, with the pin's leak beside it as in a net."""
    return DrivingPoint(np.array([-1 / (LEAK * capacitance)]), np.array([1 / capacitance]), 1)


def system_of(net, loads):
    """The net stamped for a current at its driver pin, behind the leak, with the pin's voltage as output."""
    system = assemble(net, source="norton", source_resistance=Fraction(LEAK), loads=loads)
    system.outputs[net.driver] = {net.nodes.index(net.driver): Fraction(1)}
    return system


def model_of(system, driver, order, s0, factored=None):
    """The PVL model of the pin's impedance of an order, expanded at s0 (1/s).

    Expanded at zero, the leak's pole lies many decades below the line's and the run loses its accuracy, so s0 is
    set near the driver's own time scale.
    """
    try:
        model = lanczos.reduce(system, driver, order, s0=s0, factored=factored)
    except lanczos.Breakdown as error:
        raise DrivingPointMiss("breakdown", f"driving point: {error}") from error
    poles, residues, direct = model.poles_residues()
    if not (np.isfinite(direct) and np.real(direct) >= 0 and abs(np.imag(direct)) <= REAL_SHARE * abs(direct)):
        raise DrivingPointMiss("pin without capacitance", f"the driving-point model of order {model.order} has a "
                                                          f"direct term of {direct:.6g} ohm")
    return checked(poles, residues, model.order, float(np.real(direct)))
