# Table lookup

from bisect import bisect_right


def interval(axis, value):
    """Lower index of the interval that holds value; the end intervals reach past the axis."""
    if len(axis) < 2:
        raise ValueError("an axis needs two points")
    index = bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def bilinear(axis_1, axis_2, values, x, y):
    """Bilinear inside a 2x2 patch, linear beyond its edges, as OpenSTA does."""
    x0, x1 = axis_1
    y0, y1 = axis_2
    dx = (x - x0) / (x1 - x0)
    dy = (y - y0) / (y1 - y0)
    return ((1 - dx) * (1 - dy) * values[0][0] + dx * (1 - dy) * values[1][0]
            + (1 - dx) * dy * values[0][1] + dx * dy * values[1][1])


def lookup(index_1, index_2, values, x, y):
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError("table shape does not match its indices")
    i = interval(index_1, x)
    j = interval(index_2, y)
    patch = [[values[i][j], values[i][j + 1]], [values[i + 1][j], values[i + 1][j + 1]]]
    return bilinear((index_1[i], index_1[i + 1]), (index_2[j], index_2[j + 1]), patch, x, y)
