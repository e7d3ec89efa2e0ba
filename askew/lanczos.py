# Padé via Lanczos

from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.sparse.linalg import splu

# Five points of the exactness check, in units of 1 / |m1 / m0|; they span four decades because a
# high-order model of a resonant line is already close near the expansion point but not at 3 GHz
CHECK_POINTS = (Fraction(1, 100), Fraction(1, 10), Fraction(1), Fraction(10), Fraction(100))
CHECK_TOLERANCE = Fraction(1, 10**9)
FLOAT_BREAKDOWN = 1e-12
# Below this ratio a float step may be a breakdown that rounding hid, so the model before it is checked
FLOAT_SUSPECT = 1e-8
# A new float vector this much smaller than the product it came from may span nothing new
FLOAT_CANCELLATION = 1e-12


class Breakdown(ArithmeticError):
    def __init__(self, step, detail=""):
        self.step = step
        super().__init__(f"Lanczos breakdown at step {step}" + (f": {detail}" if detail else ""))


class UnstableModel(ValueError):
    pass


class SingularMatrix(ZeroDivisionError):
    pass


# Dense LU with partial pivoting, for fractions

def lu_factor(matrix):
    lu = np.array(matrix, dtype=object)
    size = lu.shape[0]
    order = list(range(size))
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(lu[row, column]))
        if lu[pivot, column] == 0:
            raise SingularMatrix(f"zero pivot in column {column}")
        if pivot != column:
            lu[[column, pivot]] = lu[[pivot, column]]
            order[column], order[pivot] = order[pivot], order[column]
        for row in range(column + 1, size):
            factor = lu[row, column] / lu[column, column]
            lu[row, column] = factor
            if factor:
                lu[row, column + 1:] -= factor * lu[column, column + 1:]
    return lu, order


def lu_solve(factors, rhs):
    lu, order = factors
    size = len(order)
    x = np.array([rhs[row] for row in order], dtype=object)
    for row in range(size):
        x[row] -= np.dot(lu[row, :row], x[:row]) if row else 0
    for row in reversed(range(size)):
        x[row] = (x[row] - np.dot(lu[row, row + 1:], x[row + 1:])) / lu[row, row]
    return x


def lu_solve_transposed(factors, rhs):
    """Solve K^T x = rhs with the factors of P K = L U, since K^T = U^T L^T P."""
    lu, order = factors
    size = len(order)
    z = np.array(rhs, dtype=object)
    for row in range(size):
        z[row] = (z[row] - np.dot(lu[:row, row], z[:row])) / lu[row, row]
    for row in reversed(range(size)):
        z[row] -= np.dot(lu[row + 1:, row], z[row + 1:]) if row + 1 < size else 0
    x = np.empty(size, dtype=object)
    x[order] = z
    return x


def dense_solve(matrix, rhs):
    return lu_solve(lu_factor(matrix), rhs)


# Back ends

class ExactBackend:
    """Rational arithmetic on dense object arrays of fractions."""
    exact = True

    def __init__(self, G, C, b, l, s0=0):
        self.G, self.C, self.b, self.l = G, C, b, l
        self.s0 = Fraction(s0)
        self.factors = lu_factor(G + self.s0 * C)

    def start(self):
        return lu_solve(self.factors, self.b), np.array(self.l, dtype=object)

    def apply(self, v):
        return -lu_solve(self.factors, self.C.dot(v))

    def apply_transposed(self, w):
        return -self.C.T.dot(lu_solve_transposed(self.factors, w))

    def breakdown(self, d, v, w):
        return d == 0

    def suspect(self, d, v, w):
        return d == 0

    def cancelled(self, new, old):
        return not any(new)

    def points(self, tau):
        return [self.s0 + point / tau for point in CHECK_POINTS]

    def transfer(self, s):
        return np.dot(self.l, dense_solve(self.G + s * self.C, self.b))

    def convert(self, value):
        return Fraction(value)


class Factored:
    """One sparse LU of K = G + s0 C of a net, and its solves at the check points, for every output and order."""

    def __init__(self, G, C, b, s0=0.0):
        self.G, self.C = G.tocsc(), C.tocsc()
        self.b = np.asarray(b, dtype=float)
        self.s0 = float(s0)
        self.factors = splu((self.G + self.s0 * self.C).tocsc())
        self.solutions = {}

    def solution(self, s):
        """K(s)^-1 b at a check point."""
        if s not in self.solutions:
            factors = splu((self.G + s * self.C).tocsc().astype(complex))
            self.solutions[s] = factors.solve(self.b.astype(complex))
        return self.solutions[s]


class FloatBackend:
    """float64 with one sparse LU of K = G + s0 C, reused for K^T; factored, where given, shares it."""
    exact = False

    def __init__(self, G, C, b, l, s0=0.0, factored=None):
        self.shared = factored or Factored(G, C, b, s0)
        self.G, self.C, self.b, self.s0 = self.shared.G, self.shared.C, self.shared.b, self.shared.s0
        self.l = np.asarray(l, dtype=float)
        self.factors = self.shared.factors
        self.solved = {}

    def start(self):
        return self.factors.solve(self.b), self.l.copy()

    def apply(self, v):
        return -self.factors.solve(self.C @ v)

    def apply_transposed(self, w):
        return -(self.C.T @ self.factors.solve(w, trans="T"))

    def breakdown(self, d, v, w):
        return abs(d) <= FLOAT_BREAKDOWN * np.linalg.norm(v) * np.linalg.norm(w)

    def suspect(self, d, v, w):
        return abs(d) <= FLOAT_SUSPECT * np.linalg.norm(v) * np.linalg.norm(w)

    def cancelled(self, new, old):
        return np.max(np.abs(new)) <= FLOAT_CANCELLATION * np.max(np.abs(old))

    def points(self, tau):
        return [self.s0 + 1j * float(point) / tau for point in CHECK_POINTS]

    def transfer(self, s):
        if s not in self.solved:
            self.solved[s] = np.dot(self.l, self.shared.solution(s))
        return self.solved[s]

    def convert(self, value):
        return float(value)


# Reduced model

@dataclass
class Model:
    m0: object
    T: np.ndarray
    s0: object
    exact: bool
    requested: int
    ending: str

    @property
    def order(self):
        return self.T.shape[0]

    def moments(self, count):
        """m0 e1^T T^k e1 for k below count."""
        x = np.zeros(self.order, dtype=object if self.exact else float)
        x[:] = Fraction(0) if self.exact else 0.0
        x[0] = Fraction(1) if self.exact else 1.0
        moments = []
        for _ in range(count):
            moments.append(self.m0 * x[0])
            x = self.T.dot(x)
        return moments

    def __call__(self, s):
        sigma = s - self.s0
        if self.exact and isinstance(sigma, Fraction):
            identity = np.array([[Fraction(int(i == j)) for j in range(self.order)] for i in range(self.order)],
                                dtype=object)
            unit = np.array([Fraction(int(i == 0)) for i in range(self.order)], dtype=object)
            return self.m0 * dense_solve(identity - sigma * self.T, unit)[0]
        T = self.T.astype(float)
        unit = np.zeros(self.order)
        unit[0] = 1.0
        return float(self.m0) * np.linalg.solve(np.eye(self.order) - complex(sigma) * T, unit)[0]

    def poles_residues(self):
        """Poles s0 + 1/lambda and their residues; zero eigenvalues add a direct term."""
        T = self.T.astype(float)
        values, vectors = np.linalg.eig(T)
        left = np.linalg.solve(vectors, np.eye(self.order)[:, 0])
        weights = float(self.m0) * vectors[0, :] * left
        scale = max(np.max(np.abs(values)), np.finfo(float).tiny)
        poles, residues, direct = [], [], 0.0
        for value, weight in zip(values, weights):
            if abs(value) <= 1e-14 * scale:
                direct += weight
                continue
            poles.append(float(self.s0) + 1 / value)
            residues.append(-weight / value)
        return np.array(poles), np.array(residues), direct

    @property
    def unstable_poles(self):
        poles = self.poles_residues()[0]
        return [pole for pole in poles if pole.real > 0]

    @property
    def flags(self):
        return [f"right-half-plane pole at {pole:.6g}" for pole in self.unstable_poles]

    def require_stable(self, name="model"):
        if self.unstable_poles:
            raise UnstableModel(f"{name}: " + "; ".join(self.flags))
        return self


def _tridiagonal(alphas, lower, upper, exact):
    size = len(alphas)
    T = np.zeros((size, size), dtype=object if exact else float)
    if exact:
        T[:] = Fraction(0)
    for index, alpha in enumerate(alphas):
        T[index, index] = alpha
    for index in range(size - 1):
        T[index + 1, index] = lower[index]
        T[index, index + 1] = upper[index]
    return T


def _matches_system(backend, model):
    """The model against solves of G + sC at the five check points."""
    # Take the time scale from m1 / m0, or from the largest entry of T where m1 is 0
    scale = np.max(np.abs(model.T))
    tau = abs(model.T[0, 0]) if model.T[0, 0] else scale if scale else 1
    if not backend.exact:
        tau = float(tau)
    points = backend.points(tau)
    wanted = [backend.transfer(s) for s in points]
    got = [model(s) for s in points]
    peak = max(abs(value) for value in wanted)
    worst = max(abs(a - b) for a, b in zip(got, wanted))
    return worst <= backend.convert(CHECK_TOLERANCE) * peak


def pvl(backend, q):
    """q steps of the nonsymmetric Lanczos process; returns the model of order q or the exact lower one."""
    if q < 1:
        raise ValueError("the order must be at least 1")
    r, l = backend.start()
    rho, eta = np.max(np.abs(r)), np.max(np.abs(l))
    if rho == 0 or eta == 0:
        raise ValueError("the input and the output must be nonzero")
    v, w = r / rho, l / eta
    d = np.dot(w, v)
    if backend.breakdown(d, v, w):
        raise Breakdown(1, "l^T r = 0")
    m0 = rho * eta * d

    alphas, lower, upper = [], [], []
    v_before = w_before = None
    d_before = None
    ending = f"order {q} reached"

    def model(text):
        return Model(m0=m0, T=_tridiagonal(alphas, lower, upper[:len(alphas) - 1], backend.exact),
                     s0=backend.s0, exact=backend.exact, requested=q, ending=text)

    for step in range(1, q + 1):
        u = backend.apply(v)
        t = backend.apply_transposed(w)
        alpha = np.dot(w, u) / d
        alphas.append(alpha)
        if step > 1:
            beta = eta * d / d_before
            gamma = rho * d / d_before
            upper.append(beta)
        if step == q:
            break

        v_next = u - alpha * v
        w_next = t - alpha * w
        if step > 1:
            v_next = v_next - beta * v_before
            w_next = w_next - gamma * w_before
        rho, eta = np.max(np.abs(v_next)), np.max(np.abs(w_next))

        # An invariant subspace ends the process with an exact model
        if rho == 0 or eta == 0:
            return model(f"exact at order {step}, invariant subspace at step {step + 1}")
        if backend.cancelled(v_next, u) or backend.cancelled(w_next, t):
            candidate = model(f"exact at order {step}, invariant subspace at step {step + 1}")
            if _matches_system(backend, candidate):
                return candidate

        v_before, w_before, d_before = v, w, d
        v, w = v_next / rho, w_next / eta
        d = np.dot(w, v)
        if backend.suspect(d, v, w):
            broken = backend.breakdown(d, v, w)
            candidate = model(f"exact at order {step}, {'' if broken else 'near '}breakdown at step {step + 1}")
            if _matches_system(backend, candidate):
                return candidate
            if broken:
                raise Breakdown(step + 1, "w^T v = 0 and the model before it is not exact")
        lower.append(rho)

    return model(ending)


def reduce(system, output, q, s0=0, exact=False, factored=None):
    """PVL model of order q from the system's input to one output; factored shares one float LU between calls."""
    if exact:
        return pvl(ExactBackend(*system.exact(output), s0=Fraction(s0)), q)
    G, C, b, l = system.sparse(output) if factored is None else (None, None, None, system.output_vector(output))
    return pvl(FloatBackend(G, C, b, l, s0=s0, factored=factored), q)


def factored(system, s0=0):
    """The float LU of a system, for reduce's calls on each of its outputs."""
    G, C, b, _ = system.sparse(next(iter(system.outputs)))
    return Factored(G, C, b, s0)

