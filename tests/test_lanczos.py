# Padé via Lanczos

import random
from fractions import Fraction
from functools import lru_cache

import numpy as np
import pytest
import scipy.sparse as sparse
from scipy.sparse.linalg import spsolve, splu

from askew import awe, cases, lanczos
from askew.lanczos import Breakdown, ExactBackend, FloatBackend, UnstableModel, pvl
from conftest import listed_miss


def exact_array(rows):
    return np.array([[Fraction(value) for value in row] for row in rows], dtype=object)


def exact_vector(values):
    return np.array([Fraction(value) for value in values], dtype=object)


def two_node():
    # 1 S to ground and 1 S to node 2 at node 1, 1 F at each node, 1 A into node 1, output node 2
    return exact_array([[2, -1], [-1, 1]]), exact_array([[1, 0], [0, 1]]), exact_vector([1, 0]), exact_vector([0, 1])


def random_system(rng, size):
    G = exact_array([[rng.randint(-3, 3) for _ in range(size)] for _ in range(size)])
    for index in range(size):
        G[index, index] += 3 * size
    C = exact_array([[rng.randint(-2, 2) for _ in range(size)] for _ in range(size)])
    b = exact_vector([rng.randint(-2, 2) for _ in range(size)])
    l = exact_vector([rng.randint(-2, 2) for _ in range(size)])
    b[0], l[-1] = Fraction(1), Fraction(1)
    return G, C, b, l


def as_float(G, C, b, l):
    return (sparse.csc_matrix(G.astype(float)), sparse.csc_matrix(C.astype(float)),
            b.astype(float), l.astype(float))


def hankel_rank(moments, size):
    """Degree of a transfer function: the rank of its moment Hankel matrix, by exact elimination."""
    rows = [[moments[i + j] for j in range(size)] for i in range(size)]
    rank = 0
    for column in range(size):
        pivot = next((row for row in range(rank, size) if rows[row][column] != 0), None)
        if pivot is None:
            continue
        rows[rank], rows[pivot] = rows[pivot], rows[rank]
        for row in range(size):
            if row != rank and rows[row][column] != 0:
                factor = rows[row][column] / rows[rank][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[rank])]
        rank += 1
    return rank


# Hand example

def test_two_node_example_step_by_step():
    print("the reference's two-node example in exact arithmetic")
    backend = ExactBackend(*two_node())
    assert awe.moments(backend, 5) == [1, -3, 8, -21, 55]

    model = pvl(backend, 1)
    assert model.m0 == 1 and model.T.tolist() == [[-3]]
    assert model.moments(3) == [1, -3, 9]

    model = pvl(backend, 2)
    assert model.T.tolist() == [[-3, -1], [1, 0]]
    for s in (Fraction(0), Fraction(1), Fraction(-1, 2), Fraction(7, 3)):
        assert model(s) == 1 / (s * s + 3 * s + 1)


def test_pole_of_the_first_order_model_is_the_elmore_one():
    model = pvl(ExactBackend(*two_node()), 1)
    poles, residues, direct = model.poles_residues()
    # H1 = 1 / (1 + 3 s) = (1/3) / (s + 1/3)
    assert poles == pytest.approx([-1 / 3]) and residues == pytest.approx([1 / 3]) and direct == 0


# Moment matching

def test_random_systems_match_2q_moments_exactly():
    rng = random.Random(91)
    cases_run = missed = 0
    for _ in range(30):
        size = rng.randint(3, 6)
        G, C, b, l = random_system(rng, size)
        s0 = Fraction(rng.randint(-1, 2))
        backend = ExactBackend(G, C, b, l, s0)
        wanted = awe.moments(backend, 2 * size + 1)
        for q in range(1, size):
            try:
                model = pvl(backend, q)
            except Breakdown:
                break
            if model.order < q:
                break
            got = model.moments(2 * q + 1)
            assert got[:2 * q] == wanted[:2 * q]
            cases_run += 1
            missed += got[2 * q] != wanted[2 * q]
    print(f"moment 2q differs in {missed} of {cases_run} models")
    assert cases_run > 50


def test_order_of_the_system_reproduces_the_transfer_function():
    rng = random.Random(93)
    checked = 0
    for _ in range(10):
        size = rng.randint(2, 5)
        G, C, b, l = random_system(rng, size)
        try:
            model = pvl(ExactBackend(G, C, b, l), size)
        except Breakdown:
            continue
        for s in (Fraction(1, 3), Fraction(2), Fraction(-1, 5)):
            assert model(s) == np.dot(l, lanczos.dense_solve(G + s * C, b))
        checked += 1
    assert checked >= 5


def test_pvl_equals_awe_in_exact_arithmetic():
    rng = random.Random(92)
    compared = 0
    for _ in range(12):
        size = rng.randint(3, 6)
        G, C, b, l = random_system(rng, size)
        backend = ExactBackend(G, C, b, l)
        for q in range(1, size):
            try:
                model = pvl(backend, q)
                approximant = awe.awe(backend, q)
            except (Breakdown, lanczos.SingularMatrix):
                break
            for s in (Fraction(1, 7), Fraction(-2, 5), Fraction(3)):
                try:
                    wanted = approximant(s)
                except ZeroDivisionError:
                    continue
                assert model(s) == wanted
                compared += 1
    assert compared > 50


def test_float_model_follows_the_exact_one():
    rng = random.Random(95)
    G, C, b, l = random_system(rng, 5)
    exact = pvl(ExactBackend(G, C, b, l), 3)
    close = pvl(FloatBackend(*as_float(G, C, b, l)), 3)
    assert close.T == pytest.approx(exact.T.astype(float), rel=1e-10, abs=1e-12)


# Solves

def test_transposed_solve_reuses_the_factors():
    rng = random.Random(94)
    for _ in range(15):
        size = rng.randint(1, 8)
        K = exact_array([[rng.randint(-5, 5) for _ in range(size)] for _ in range(size)])
        for index in range(size):
            K[index, index] += 11
        rhs = exact_vector([rng.randint(-5, 5) for _ in range(size)])
        factors = lanczos.lu_factor(K)
        assert list(lanczos.lu_solve(factors, rhs)) == list(lanczos.dense_solve(K, rhs))
        assert list(lanczos.lu_solve_transposed(factors, rhs)) == list(lanczos.dense_solve(K.T.copy(), rhs))

        dense = K.astype(float)
        float_factors = splu(sparse.csc_matrix(dense))
        assert float_factors.solve(rhs.astype(float), trans="T") == pytest.approx(
            spsolve(sparse.csc_matrix(dense.T), rhs.astype(float)), rel=1e-12)


def test_singular_matrix_is_refused():
    with pytest.raises(lanczos.SingularMatrix):
        lanczos.lu_factor(exact_array([[1, 2], [2, 4]]))


# Breakdown

def test_zero_first_product_is_a_breakdown_at_step_1():
    G = exact_array([[1, 0], [0, 1]])
    C = exact_array([[1, 1], [0, 1]])
    for backend in (ExactBackend(G, C, exact_vector([1, 0]), exact_vector([0, 1])),
                    FloatBackend(*as_float(G, C, exact_vector([1, 0]), exact_vector([0, 1])))):
        with pytest.raises(Breakdown) as caught:
            pvl(backend, 2)
        assert caught.value.step == 1


def test_breakdown_before_an_exact_model_is_raised_with_its_step():
    print("w^T v = 0 at step 2 of a system of order 3 whose first-order model is not exact")
    system = (exact_array([[3, -1, 0], [0, 2, 1], [1, 1, 2]]), exact_array([[1, -1, -1], [0, 0, -1], [-1, 1, 0]]),
              exact_vector([-1, 1, 0]), exact_vector([1, 0, 0]))
    for backend in (ExactBackend(*system), FloatBackend(*as_float(*system))):
        with pytest.raises(Breakdown) as caught:
            pvl(backend, 3)
        assert caught.value.step == 2
    assert pvl(ExactBackend(*system), 1).order == 1


@pytest.mark.parametrize("receivers", [2, 4, 8])
def test_balanced_trees_end_exact_at_their_degree(receivers):
    net, termination = cases.load(f"tree_balanced_{receivers}")
    system = cases.assemble_case(net, termination)
    for output in (net.receivers[0], net.receivers[-1]):
        backend = ExactBackend(*system.exact(output))
        moments = awe.moments(backend, 2 * system.size)
        degree = hankel_rank(moments, system.size)
        exact = pvl(backend, 12)
        close = pvl(FloatBackend(*system.sparse(output)), 12)
        detail = f"{receivers} receivers, {output}: degree {degree}; exact run {exact.ending}; float run {close.ending}"
        print(detail)
        assert exact.order == degree
        if receivers == 8:
            listed_miss("miss:pvl_float:tree_balanced_8", close.order != degree, detail, depends_on_host=True)
        else:
            assert close.order == degree
        assert "exact at order" in exact.ending and "exact at order" in close.ending
        assert exact.moments(2 * system.size) == moments
        for s in (Fraction(1, 10**13), Fraction(7, 10**12)):
            assert close(complex(s)) == pytest.approx(float(exact(s)), rel=1e-12)


def test_exactness_check_limit():
    print("the check at five points accepts 0.9e-9 and refuses 1.1e-9 of the largest value, at either end")

    class Backend:
        exact = False

        def points(self, tau):
            return [1j * k for k in range(1, 6)]

        def transfer(self, s):
            return 2.0 / (1 + s)

        def convert(self, value):
            return float(value)

    class Model:
        T = np.array([[1.0]])

        def __init__(self, error, where):
            self.error, self.where = error, where

        def __call__(self, s):
            bump = self.error * abs(2.0 / (1 + 1j)) if s == self.where else 0.0
            return 2.0 / (1 + s) + bump

    for where in (1j, 5j):
        assert lanczos._matches_system(Backend(), Model(0.9e-9, where))
        assert not lanczos._matches_system(Backend(), Model(1.1e-9, where))


def test_float_breakdown_limits():
    backend = FloatBackend(*as_float(*two_node()))
    print("the breakdown and suspect bounds just met and just missed, with either sign of w^T v")
    v, w = np.array([1.0, 1.0]), np.array([1.0, -1.0])
    assert backend.breakdown(1.9e-12, v, w) and not backend.breakdown(2.1e-12, v, w)
    assert backend.breakdown(-1.9e-12, v, w) and not backend.breakdown(-2.1e-12, v, w)
    assert backend.suspect(1.9e-8, v, w) and not backend.suspect(2.1e-8, v, w)
    print("a new vector at 1e-12 of its product is a suspected invariant subspace")
    assert backend.cancelled(np.array([0.9e-12, 0.0]), np.array([1.0, -1.0]))
    assert not backend.cancelled(np.array([1.1e-12, 0.0]), np.array([1.0, -1.0]))


def float_moment_error(system, q):
    wanted = awe.moments(ExactBackend(*system.exact("ld1:A")), 2 * q)
    model = pvl(FloatBackend(*system.sparse("ld1:A")), q)
    return model, max(abs(float(got) - float(value)) / abs(float(value))
                      for got, value in zip(model.moments(2 * q), wanted))


def test_random_rc_tree_to_its_far_end():
    from askew import mna
    from askew.studies.pvl_scaling import random_tree

    print("120-node random RC tree, output at the deepest node, q = 12")
    model, worst = float_moment_error(mna.assemble(random_tree(120)), 12)
    print(f"{model.ending}, worst relative moment error {worst:.1e}")
    assert model.ending == "order 12 reached" and worst <= 1e-8


def test_random_rc_tree_near_its_root():
    from askew import mna
    from askew.studies.pvl_scaling import random_tree

    print("seed 13, output at the last node grown: exact arithmetic has no breakdown up to its degree 7")
    system = mna.assemble(random_tree(120, seed=13, receiver="last"))
    assert pvl(ExactBackend(*system.exact("ld1:A")), 8).ending == "exact at order 7, invariant subspace at step 8"
    try:
        model, worst = float_moment_error(system, 8)
        missed, detail = worst > 1e-8, f"{model.ending}, worst relative moment error {worst:.1e}"
    except Breakdown as error:
        missed, detail = True, str(error)
    listed_miss("miss:pvl_float:random_tree_120_seed13", missed, detail)


def test_balanced_tree_of_16_receivers():
    print("16 receivers: the float run should end exact at the degree that exact arithmetic finds")
    from askew import mna

    net = cases.balanced_tree(16)
    system = mna.assemble(net)
    exact = pvl(ExactBackend(*system.exact("ld1:A")), 12)
    close = pvl(FloatBackend(*system.sparse("ld1:A")), 12)
    assert exact.ending == "exact at order 5, breakdown at step 6"
    listed_miss("miss:pvl_float:tree_balanced_16", close.order != exact.order,
                f"exact run {exact.ending}; float run {close.ending}")


@pytest.mark.parametrize("system, step", [
    (([[3, 1, 0], [1, 3, 1], [0, 1, 3]], [[7, 2, 3], [5, 7, 3], [1, 5, 6]], [3, 1, 0], [1, 0, 0]), 2),
    (([[4, 1, 0, 0], [1, 4, 1, 0], [0, 1, 4, 1], [0, 0, 1, 4]],
      [[13, 7, 0, 1], [7, 14, 3, 5], [1, 7, 13, 8], [0, 1, 7, 13]], [4, 1, 0, 0], [1, 0, 0, 0]), 3),
], ids=["step 2", "step 3"])
def test_breakdown_on_vectors_of_disjoint_support(system, step):
    print("w and v share no entry in exact arithmetic, so rounding alone fills their product")
    exact = (exact_array(system[0]), exact_array(system[1]), exact_vector(system[2]), exact_vector(system[3]))
    for backend in (ExactBackend(*exact), FloatBackend(*as_float(*exact))):
        with pytest.raises(Breakdown) as caught:
            pvl(backend, 6)
        assert caught.value.step == step


def test_check_scale_without_a_first_moment():
    print("m1 = 0: the check takes its time scale from T")
    system = (exact_array([[1, 0, 0], [0, 1, 0], [0, 0, 1]]), exact_array([[0, 0, 1], [1, 0, 0], [0, 1, 0]]),
              exact_vector([3, 1, 0]), exact_vector([1, 0, 0]))
    for backend in (ExactBackend(*system), FloatBackend(*as_float(*system))):
        try:
            model = pvl(backend, 3)
        except Breakdown as error:
            print(f"{type(backend).__name__}: {error}")
            continue
        assert model.T[0, 0] == 0


# Right-half-plane poles

def test_unstable_model_is_flagged_and_refused():
    net, termination = cases.load("ref_rlc_line")
    system = cases.assemble_case(net, termination)
    model = lanczos.reduce(system, "ld1:A", 10)
    print("flags:", model.flags)
    assert model.unstable_poles and all(pole.real > 0 for pole in model.unstable_poles)
    assert model.flags[0].startswith("right-half-plane pole at")
    with pytest.raises(UnstableModel):
        model.require_stable("ref_rlc_line")


def test_stable_model_passes():
    net, termination = cases.load("ref_rc_line")
    model = lanczos.reduce(cases.assemble_case(net, termination), "ld1:A", 8)
    assert not model.flags and model.require_stable() is model


# Float against exact on an unsymmetric K

def float_moment_errors(case, q):
    net, termination = cases.load(case)
    system = cases.assemble_case(net, termination)
    wanted = awe.moments(ExactBackend(*system.exact("ld1:A")), 2 * q)
    model = pvl(FloatBackend(*system.sparse("ld1:A")), q)
    return [abs(float(got) - float(value)) / abs(float(value)) for got, value in zip(model.moments(2 * q), wanted)]


def test_rlc_float_moments_match_exact_ones():
    print("reference RLC line, q = 12 at s0 = 0, where K = G is unsymmetric")
    try:
        errors = float_moment_errors("ref_rlc_line", 12)
    except Breakdown as error:
        pytest.fail(f"float moments do not match the exact ones: {error}")
    worst = max(errors)
    print(f"worst relative moment error {worst:.2e}")
    assert worst <= 1e-8, f"float moments do not match the exact ones: worst relative error {worst:.2e}"


def test_input_checks():
    backend = ExactBackend(*two_node())
    with pytest.raises(ValueError):
        pvl(backend, 0)
    G, C, _, l = two_node()
    with pytest.raises(ValueError):
        pvl(ExactBackend(G, C, exact_vector([0, 0]), l), 2)
