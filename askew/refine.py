# NLDM grid refinement

from .lookup import bilinear

# Interpolation's share of the budget: 1% or 0.5 ps (ns here), five halvings of a kit interval at most
LIMIT_PCT = 1.0
LIMIT_ABS = 0.5e-3
HALVINGS = 5


def _round(value):
    return float(f"{value:.7g}")


def miss_ratio(predicted, simulated, limit_pct=LIMIT_PCT, limit_abs=LIMIT_ABS):
    """Error as a share of the allowed error, so above 1 is a miss."""
    allowed = max(abs(simulated) * limit_pct / 100.0, limit_abs)
    return abs(predicted - simulated) / allowed


class Refiner:
    """Grid of one table pair; holds every kit index point and halves intervals where the centre check misses.

    A point's values may hold more than the pair (the tables of each state of a group, after the envelope), and
    the centre check holds every one of them.
    """

    def __init__(self, slews, loads, limit_pct=LIMIT_PCT, limit_abs=LIMIT_ABS, halvings=HALVINGS):
        self.slews = sorted(slews)
        self.loads = sorted(loads)
        self.depth = {("slew", value): 0 for value in self.slews} | {("load", value): 0 for value in self.loads}
        self.limit_pct = limit_pct
        self.limit_abs = limit_abs
        self.halvings = halvings
        self.values = {}
        self.passed = set()
        self.unresolved = {}
        self.checks = 0

    def _ratio(self, predicted, point):
        simulated = self.values[point]
        return max(miss_ratio(p, s, self.limit_pct, self.limit_abs) for p, s in zip(predicted, simulated))

    def _centre_miss(self, i, j):
        s0, s1, l0, l1 = self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]
        centre = (_round((s0 + s1) / 2), _round((l0 + l1) / 2))
        predicted = [
            bilinear((s0, s1), (l0, l1),
                     [[self.values[(s0, l0)][k], self.values[(s0, l1)][k]],
                      [self.values[(s1, l0)][k], self.values[(s1, l1)][k]]], *centre)
            for k in range(len(self.values[(s0, l0)]))
        ]
        return self._ratio(predicted, centre)

    def _axis_ratios(self, i, j):
        s0, s1, l0, l1 = self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]
        s_mid, l_mid = _round((s0 + s1) / 2), _round((l0 + l1) / 2)
        columns = range(len(self.values[(s0, l0)]))
        along_slew = max(
            self._ratio([(self.values[(s0, load)][k] + self.values[(s1, load)][k]) / 2 for k in columns],
                        (s_mid, load))
            for load in (l0, l1))
        along_load = max(
            self._ratio([(self.values[(slew, l0)][k] + self.values[(slew, l1)][k]) / 2 for k in columns],
                        (slew, l_mid))
            for slew in (s0, s1))
        return along_slew, along_load

    def _cells(self):
        return [(i, j) for i in range(len(self.slews) - 1) for j in range(len(self.loads) - 1)]

    def _interval_depth(self, axis, lower):
        return self.depth[(axis, lower)]

    def run(self):
        """Generator: yields the points it needs; the caller fills `values` before resuming."""
        while True:
            grid = [(s, l) for s in self.slews for l in self.loads]
            missing = [point for point in grid if point not in self.values]
            if missing:
                yield missing
                continue

            open_cells = [cell for cell in self._cells() if self._key(cell) not in self.passed
                          and self._key(cell) not in self.unresolved]
            centres = [(_round((self.slews[i] + self.slews[i + 1]) / 2), _round((self.loads[j] + self.loads[j + 1]) / 2))
                       for i, j in open_cells]
            missing = [point for point in centres if point not in self.values]
            if missing:
                yield missing
                continue

            misses = []
            for cell in open_cells:
                self.checks += 1
                ratio = self._centre_miss(*cell)
                if ratio <= 1.0:
                    self.passed.add(self._key(cell))
                else:
                    misses.append(cell)
            if not misses:
                return

            # Edge midpoints tell which axis bends
            needed = []
            for i, j in misses:
                s0, s1, l0, l1 = self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1]
                s_mid, l_mid = _round((s0 + s1) / 2), _round((l0 + l1) / 2)
                needed += [(s_mid, l0), (s_mid, l1), (s0, l_mid), (s1, l_mid)]
            missing = sorted({point for point in needed if point not in self.values})
            if missing:
                yield missing

            split_slews, split_loads = set(), set()
            for i, j in misses:
                along_slew, along_load = self._axis_ratios(i, j)
                can_slew = self._interval_depth("slew", self.slews[i]) < self.halvings
                can_load = self._interval_depth("load", self.loads[j]) < self.halvings
                want_slew = along_slew > 0.5 or along_load <= 0.5
                want_load = along_load > 0.5 or along_slew <= 0.5
                chosen = False
                if want_slew and can_slew:
                    split_slews.add(i)
                    chosen = True
                if want_load and can_load:
                    split_loads.add(j)
                    chosen = True

                # Halving the straight axis would not help, so the miss stays and is reported
                if not chosen:
                    self.unresolved[self._key((i, j))] = self._centre_miss(i, j)
            self._split("slew", self.slews, split_slews)
            self._split("load", self.loads, split_loads)

    def _key(self, cell):
        i, j = cell
        return (self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1])

    def _split(self, axis, values, intervals):
        added = []
        for index in intervals:
            lower, upper = values[index], values[index + 1]
            middle = _round((lower + upper) / 2)
            depth = self.depth[(axis, lower)] + 1
            self.depth[(axis, lower)] = depth
            self.depth[(axis, middle)] = depth
            added.append(middle)
        values.extend(added)
        values.sort()

    def tables(self, first=0):
        """The delay and transition tables whose values start at column first of each point."""
        delay = [[self.values[(s, l)][first] for l in self.loads] for s in self.slews]
        transition = [[self.values[(s, l)][first + 1] for l in self.loads] for s in self.slews]
        return delay, transition
