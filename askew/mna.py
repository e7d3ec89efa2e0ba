# Modified nodal analysis of a net

from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np
import scipy.sparse as sparse

SOURCE = "source"


class MnaError(ValueError):
    pass


@dataclass
class System:
    """G x + s C x = b u, with outputs y = l^T x; entries are exact fractions until converted."""
    unknowns: list
    conductance: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    inputs: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)

    @property
    def size(self):
        return len(self.unknowns)

    def stamp(self, matrix, row, column, value):
        if value:
            matrix[(row, column)] = matrix.get((row, column), Fraction(0)) + Fraction(value)

    def output(self, name):
        if name not in self.outputs:
            raise MnaError(f"no output {name}; there are {', '.join(self.outputs)}")
        return self.outputs[name]

    # Exact dense form for the rational back end

    def exact(self, output):
        size = self.size
        G = np.full((size, size), Fraction(0), dtype=object)
        C = np.full((size, size), Fraction(0), dtype=object)
        for (row, column), value in self.conductance.items():
            G[row, column] = value
        for (row, column), value in self.capacitance.items():
            C[row, column] = value
        return G, C, self._vector(self.inputs, Fraction), self._vector(self.output(output), Fraction)

    # Sparse form for the float back end

    def sparse(self, output):
        return (self._matrix(self.conductance), self._matrix(self.capacitance),
                self._vector(self.inputs, float), self.output_vector(output))

    def output_vector(self, output):
        return self._vector(self.output(output), float)

    def _matrix(self, entries):
        rows = [row for row, _ in entries]
        columns = [column for _, column in entries]
        values = [float(value) for value in entries.values()]
        return sparse.csc_matrix((values, (rows, columns)), shape=(self.size, self.size))

    def _vector(self, entries, kind):
        if kind is Fraction:
            vector = np.full(self.size, Fraction(0), dtype=object)
        else:
            vector = np.zeros(self.size)
        for index, value in entries.items():
            vector[index] = kind(value)
        return vector


def assemble(net, source="voltage", source_resistance=None, source_current=1, loads=None, terminations=None):
    """Stamp a net: node voltages, then inductor currents, then the source current.

    With source="voltage" an ideal source drives the driver pin, and outputs are each receiver's voltage
    and the current that the source delivers. With source="norton" a current source (1 A by default) in parallel with
    source_resistance drives the driver pin, as the reference lines are driven.
    """
    loads = loads or {}
    terminations = terminations or {}
    nodes = net.nodes
    index = {node: number for number, node in enumerate(nodes)}
    for pin in list(loads) + list(terminations):
        if pin not in index:
            raise MnaError(f"net {net.name} has no pin {pin}")

    unknowns = [f"v({node})" for node in nodes] + [f"i(L{element.ident})" for element in net.inductors]
    if source == "voltage":
        unknowns.append(f"i({SOURCE})")
    elif source != "norton":
        raise MnaError(f"source {source} is neither voltage nor norton")
    system = System(unknowns=unknowns)
    G, C = system.conductance, system.capacitance

    # Resistors and capacitors
    for element in net.resistors:
        first, second = (index[node] for node in element.nodes)
        conductance = 1 / element.value
        system.stamp(G, first, first, conductance)
        system.stamp(G, second, second, conductance)
        system.stamp(G, first, second, -conductance)
        system.stamp(G, second, first, -conductance)
    for element in net.capacitors:
        first = index[element.nodes[0]]
        system.stamp(C, first, first, element.value)
        if element.nodes[1] is not None:
            second = index[element.nodes[1]]
            system.stamp(C, second, second, element.value)
            system.stamp(C, first, second, -element.value)
            system.stamp(C, second, first, -element.value)
    for pin, value in loads.items():
        system.stamp(C, index[pin], index[pin], value)
    for pin, value in terminations.items():
        system.stamp(G, index[pin], index[pin], 1 / Fraction(value))

    # Inductor branches as G = [[N, E], [-E^T, 0]] and C = diag(Cn, L), so G + G^T stays semidefinite
    for number, element in enumerate(net.inductors):
        branch = len(nodes) + number
        first, second = (index[node] for node in element.nodes)
        system.stamp(G, first, branch, 1)
        system.stamp(G, second, branch, -1)
        system.stamp(G, branch, first, -1)
        system.stamp(G, branch, second, 1)
        system.stamp(C, branch, branch, element.value)

    # Driver
    driver = index[net.driver]
    if source == "voltage":
        current = len(unknowns) - 1
        system.stamp(G, driver, current, -1)
        system.stamp(G, current, driver, 1)
        system.inputs = {current: Fraction(1)}
        system.outputs[SOURCE] = {current: Fraction(1)}
    else:
        if source_resistance is None:
            raise MnaError("a Norton source needs its resistance")
        system.stamp(G, driver, driver, 1 / Fraction(source_resistance))
        system.inputs = {driver: Fraction(source_current)}
    for pin in net.receivers:
        system.outputs[pin] = {index[pin]: Fraction(1)}
    return system
