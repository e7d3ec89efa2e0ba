# Asymptotic waveform evaluation

from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from .lanczos import SingularMatrix, dense_solve


def moments(backend, count):
    """Explicit moments l^T (-K^-1 C)^k K^-1 b by repeated solves, never rescaled."""
    x, l = backend.start()
    found = []
    for _ in range(count):
        found.append(np.dot(l, x))
        x = backend.apply(x)
    return found


@dataclass
class Approximant:
    """Padé [q-1/q] in sigma = s - s0: numerator over denominator, lowest power first."""
    numerator: list
    denominator: list
    s0: object

    @property
    def order(self):
        return len(self.denominator) - 1

    def __call__(self, s):
        sigma = s - self.s0
        if not isinstance(sigma, Fraction):
            sigma = complex(sigma)
            return (np.polyval([complex(c) for c in self.numerator[::-1]], sigma)
                    / np.polyval([complex(c) for c in self.denominator[::-1]], sigma))
        top = sum((c * sigma**k for k, c in enumerate(self.numerator)), Fraction(0))
        bottom = sum((c * sigma**k for k, c in enumerate(self.denominator)), Fraction(0))
        return top / bottom

    def poles_residues(self):
        denominator = np.array([float(c) for c in self.denominator])
        numerator = np.array([float(c) for c in self.numerator])
        roots = np.roots(denominator[::-1])
        slope = np.polyder(denominator[::-1])
        residues = np.polyval(numerator[::-1], roots) / np.polyval(slope, roots)
        return float(self.s0) + roots, residues


def pade(found, q):
    """Denominator from the Hankel system of moments q to 2q-1, numerator from the first q moments."""
    if len(found) < 2 * q:
        raise ValueError(f"order {q} needs {2 * q} moments, got {len(found)}")
    exact = isinstance(found[0], Fraction)
    hankel = np.empty((q, q), dtype=object if exact else float)
    rhs = np.empty(q, dtype=object if exact else float)
    for row in range(q):
        for column in range(q):
            hankel[row, column] = found[q + row - column - 1]
        rhs[row] = -found[q + row]
    if exact:
        tail = list(dense_solve(hankel, rhs))
        one = Fraction(1)
    else:
        try:
            tail = list(np.linalg.solve(hankel, rhs))
        except np.linalg.LinAlgError as error:
            raise SingularMatrix(f"Hankel system of order {q} is singular") from error
        one = 1.0
    denominator = [one] + tail
    numerator = [sum(denominator[j] * found[i - j] for j in range(i + 1)) for i in range(q)]
    return numerator, denominator


def awe(backend, q):
    numerator, denominator = pade(moments(backend, 2 * q), q)
    return Approximant(numerator, denominator, backend.s0)
