# Pi model response in closed form

import math

import numpy as np


# math.expm1 raises beyond about 709, and a growing mode over a long span could get there
LARGEST_EXPONENT = 700.0
NEWTON_STEPS = 100
# Newton converges quadratically, so a step of this share leaves an error near the rounding of the time
NEWTON_SHARE = 1e-12
# The crossing is looked for slightly past its bound, total C x VDD x middle over the least current, because a
# nearly lumped net crosses just below it
BOUND_MARGIN = 1.001
# A flat piece's stand-in rate times the span, low enough that expm1 returns its argument exactly
FLAT_SHARE = 1e-16


def knots(source):
    """Progress and current at the ends of the linear pieces of min(level, Idc(u)), from u = 0 on."""
    output = source.output
    progress = np.asarray(output.progress, dtype=float)
    current = np.asarray(output.current, dtype=float)
    level = float(source.level)
    vdd = float(source.vdd)
    if not (np.all(np.isfinite(progress)) and np.all(np.isfinite(current))):
        raise ValueError("the characteristic's progress and current must be finite")
    if math.isnan(level):
        raise ValueError("the source level is not a number")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"VDD {vdd:g} V is not a positive number")

    # Split the pieces where Idc crosses the level
    first, second = current[:-1], current[1:]
    crossing = (first - level) * (second - level) < 0
    share = (level - first[crossing]) / (second[crossing] - first[crossing])
    extra = progress[:-1][crossing] + share * np.diff(progress)[crossing]

    # Start at the rail and hold the end currents beyond the sweep, as np.interp does
    u = np.unique(np.concatenate(([0.0], progress, extra)))
    u = u[u >= 0.0]
    limited = np.minimum(level, np.interp(u, progress, current))
    return u.tolist(), limited.tolist()


def march(pieces, near, resistance, far, vdd, stop, horizon, record=None):
    """Step the pin from knot to knot until it reaches stop or the horizon ends.

    Gives the time, whether stop was reached, and the lag there. record, where given, collects the start time,
    start progress, rates and pin amplitudes of every piece that the pin enters.

    On a piece, pin progress p and lag l follow p' = (i + slope (p - begin)) / (near C x VDD) - kappa l and
    l' = p' - mu l. Both rates and amplitudes are formed from sums of positive terms wherever the algebra
    allows, so that a nearly lumped net keeps its tiny lag and a flat piece keeps its zero rate exactly.
    The slow rate lies above -mu and the fast one below it.
    """
    u, current = pieces
    kappa = 1.0 / (resistance * near)
    mu = 1.0 / (resistance * far)
    product = kappa * mu
    separation = 2.0 * math.sqrt(product)
    charge = near * vdd
    expm1, hypot = math.expm1, math.hypot
    time, lag, pace = 0.0, 0.0, 0.0
    last = len(u) - 1
    for index in range(len(u)):
        begin = u[index]
        if index < last:
            end = u[index + 1]
            slope = (current[index + 1] - current[index]) / (end - begin)
        else:
            end, slope = math.inf, 0.0

        # Find the rates of both modes
        beta = slope / charge
        offset = beta - kappa + mu
        spread = hypot(offset, separation)
        if offset >= 0.0:
            upper = 0.5 * (offset + spread)
            lower = product / upper
        else:
            lower = 0.5 * (spread - offset)
            upper = product / lower
        spread = upper + lower
        slow = beta * upper / (kappa + upper)
        fast = -mu * (kappa + upper) / upper

        # Split the pin's speed between the modes
        speed = current[index] / charge - kappa * lag
        pin_slow = (upper * speed + product * lag) / spread
        pin_fast = (lower * speed - product * lag) / spread
        if record is not None:
            record.append((time, begin, slow, fast, pin_slow, pin_fast))
        target = min(end, stop)
        if target == math.inf:
            return time, False, lag
        gap = target - begin
        limit = horizon - time

        # Guess where the pin leaves the piece from its speed and bend at the start
        bend = pin_slow * slow + pin_fast * fast
        reach = speed * speed + 2.0 * bend * gap
        if speed > 0.0 and reach > 0.0:
            taken = 2.0 * gap / (speed + math.sqrt(reach))
        else:
            taken = gap / pace if pace > 0.0 else 0.5 * limit
        if not 0.0 < taken < limit:
            taken = 0.5 * limit

        # Refine the guess by Newton steps inside a bracket
        low, high, checked, converged = 0.0, limit, False, False
        for _ in range(NEWTON_STEPS):
            evaluated = taken
            if slow == 0.0:
                grow_slow, exp_slow = taken, 1.0
            else:
                change = expm1(min(slow * taken, LARGEST_EXPONENT))
                grow_slow, exp_slow = change / slow, change + 1.0
            change = expm1(fast * taken)
            grow_fast, exp_fast = change / fast, change + 1.0
            value = pin_slow * grow_slow + pin_fast * grow_fast - gap
            rate = pin_slow * exp_slow + pin_fast * exp_fast
            if value > 0.0:
                high = taken
            elif value < 0.0:
                low = taken
            else:
                step, converged = 0.0, True
                break
            following = taken - value / rate if rate > 0.0 else -1.0
            if not low < following < high:
                if not checked:
                    if not moved(slow, fast, pin_slow, pin_fast, limit) >= gap:
                        return time, False, lag
                    checked = True
                following = 0.5 * (low + high)
            step = following - taken
            if abs(step) <= NEWTON_SHARE * following:
                converged = True
                break
            taken = following
        if not (converged or checked or moved(slow, fast, pin_slow, pin_fast, limit) >= gap):
            return time, False, lag

        # Take the lag at the piece's end, a step past the last evaluation
        lag_slow = beta * pin_slow / (kappa + upper)
        lag_fast = (kappa + upper) * pin_fast / kappa
        lag += (lag_slow * grow_slow + lag_fast * grow_fast
                + (lag_slow * exp_slow + lag_fast * exp_fast) * step)
        taken = evaluated + step
        time += taken
        pace = gap / taken
        if target == stop:
            return time, True, lag
    return time, False, lag


def moved(slow, fast, pin_slow, pin_fast, time):
    """The pin's progress over time on a piece."""
    grow_slow = time if slow == 0.0 else math.expm1(min(slow * time, LARGEST_EXPONENT)) / slow
    return pin_slow * grow_slow + pin_fast * math.expm1(fast * time) / fast


def lumped_pieces(pieces, capacitance, vdd, span):
    """Start time, start progress, rate and speed of every piece that one capacitor's pin enters within span."""
    u, current = (np.asarray(values) for values in pieces)
    charge = capacitance * vdd

    # Integrate C VDD / i over each piece, without end where the current falls to zero
    width, first, second = np.diff(u), current[:-1], current[1:]
    moving = (first > 0) & (second > 0)
    ratio = np.where(moving, second / np.where(moving, first, 1.0) - 1.0, 0.0)
    mean = np.where(ratio == 0.0, 1.0, np.log1p(ratio) / np.where(ratio == 0.0, 1.0, ratio))
    taken = np.where(moving, charge * width * mean / np.where(moving, first, 1.0), np.inf)
    starts = np.concatenate(([0.0], np.cumsum(taken)))

    # Keep the pieces that start within the span, the last one held beyond the sweep
    slopes = np.concatenate((np.diff(current) / width, [0.0]))
    count = max(1, int(np.searchsorted(starts, span, side="right")))
    return starts[:count], u[:count], slopes[:count] / charge, current[:count] / charge


def sampled(starts, begins, modes, step, samples):
    """Progress at every sample time from the closed form of the piece that holds it.

    modes are pairs of arrays over the pieces, a rate and the pin's speed in that mode at the piece's start.
    """
    first = np.minimum(np.ceil(starts / step), samples).astype(int)
    counts = np.diff(np.append(first, samples))
    elapsed = step * np.arange(samples) - np.repeat(starts, counts)
    progress = np.repeat(begins, counts)
    span = step * (samples - 1)
    for rate, speed in modes:
        # Give a flat piece a rate so small that expm1 returns its argument over the whole span, so that its
        # growth is the elapsed time to the last bit
        rate = np.where(rate == 0.0, FLAT_SHARE / span, rate)
        exponent = np.repeat(rate, counts) * elapsed
        if np.max(rate) * span > LARGEST_EXPONENT:
            exponent = np.minimum(exponent, LARGEST_EXPONENT)
        progress = progress + np.repeat(speed / rate, counts) * np.expm1(exponent)
    return progress
