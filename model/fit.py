"""Slice model parameter fits"""

import math


class FitError(Exception):
    pass


def check_finite(name, values):
    for index, value in enumerate(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name}[{index}] = {value!r} is not a finite number")


def solve(matrix, vector):
    """Solve a small dense system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("singular system: the points do not fix every coefficient")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for place in range(column, size + 1):
                rows[row][place] -= factor * rows[column][place]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][place] * result[place]
                                      for place in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def least_squares(rows, targets):
    """Coefficients that minimise the squared error of rows . coefficients against targets."""
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    return solve(normal, right)


def fit_held(levels, previous, earlier, live, rates, outputs):
    """Held output against the sampled input, the steps that led to it and its motion in hold.

    levels are the sampled differential inputs (V), previous and earlier the inputs sampled one
    and two periods before (V), live the inputs near the end of hold (V), rates their rates of
    change there (V/ns) and outputs the held outputs (V). Returns the coefficients and the rms
    residual (V) of
    vout = offset + gain*v + quadratic*v^2 + cubic*v^3 + (feed + feed_per_v2*live^2)*rate
           + (memory + memory_per_v2*step^2)*step + memory_earlier*earlier_step
           + memory_cube_per_v2*previous^3,
    with step = v - previous and earlier_step = previous - earlier.
    """
    columns = {"levels": levels, "previous": previous, "earlier": earlier, "live": live,
               "rates": rates, "outputs": outputs}
    if len({len(values) for values in columns.values()}) != 1:
        raise FitError("the held points need as many of each column: got " + ", ".join(
            f"{len(values)} {name}" for name, values in columns.items()))
    for name, values in columns.items():
        check_finite(name, values)
    if len(levels) < 12:
        raise FitError(f"{len(levels)} held points, the fit needs at least 12")
    if len(set(levels)) < 5:
        raise FitError("fewer than 5 distinct input levels")
    steps = [level - before for level, before in zip(levels, previous)]
    earlier_steps = [before - first for before, first in zip(previous, earlier)]
    for name, values in (("steps", steps), ("earlier steps", earlier_steps)):
        if len({round(abs(step), 6) for step in values if step != 0.0}) < 2:
            raise FitError(f"the {name} between samples need at least two nonzero magnitudes")
    if len({round(abs(level), 6) for level, rate in zip(live, rates) if rate != 0.0}) < 2:
        raise FitError("the moving points need at least two live input magnitudes")

    # Scale every column to about unity so that the normal equations stay well conditioned
    level_scale = max(abs(level) for level in levels)
    live_scale = max(abs(level) for level in live)
    rate_scale = max(abs(rate) for rate in rates)
    step_scale = max(abs(step) for step in steps)
    earlier_scale = max(abs(step) for step in earlier_steps)
    previous_scale = max(abs(level) for level in previous)
    scales = [1.0, level_scale, level_scale ** 2, level_scale ** 3, rate_scale,
              rate_scale * live_scale ** 2, step_scale, step_scale ** 3, earlier_scale,
              previous_scale ** 3]

    def terms(level, now, rate, step, earlier_step, before):
        return [1.0, level, level ** 2, level ** 3, rate, rate * now ** 2, step, step ** 3,
                earlier_step, before ** 3]

    points = list(zip(levels, live, rates, steps, earlier_steps, previous))
    rows = [[term / scale for term, scale in zip(terms(*point), scales)] for point in points]
    coefficients = [value / scale for value, scale in zip(least_squares(rows, outputs), scales)]
    residual = math.sqrt(sum(
        (output - sum(coefficient * term for coefficient, term
                      in zip(coefficients, terms(*point)))) ** 2
        for point, output in zip(points, outputs)) / len(outputs))
    names = ("offset_v", "gain", "quadratic_per_v", "cubic_per_v2", "feed_ns", "feed_ns_per_v2",
             "memory", "memory_per_v2", "memory_earlier", "memory_cube_per_v2")
    return dict(zip(names, coefficients), residual_v=residual)


def fit_trim(code16_v, code0_v, code31_v, half_v):
    """Trim DAC step per code and half-unit step from held outputs with the inputs shorted.

    The held output falls as the code rises, so a working DAC gives a positive step.
    half_v is the held output at code 16 with th high.
    """
    check_finite("trim outputs", [code16_v, code0_v, code31_v, half_v])
    return {
        "offset_v": code16_v,
        "trim_step_v": (code0_v - code31_v) / 31.0,
        "half_step_v": half_v - code16_v,
    }


def fit_settle(times_ns, values, final_v):
    """Slew limit and time constant of a hold-phase step.

    times_ns and values run from the start of the hold phase. The slew is the steepest
    slope between 10 % and 90 % of the step. The time constant comes from a straight-line fit of ln|final - v| over the
    tail, from 3 % down to 0.01 % of the step, where a single pole is a fair description.
    """
    if len(times_ns) != len(values) or len(values) < 10:
        raise FitError("a settling record needs at least 10 points of time and value")
    check_finite("times", times_ns)
    check_finite("values", values)
    check_finite("final", [final_v])
    if any(later <= earlier for earlier, later in zip(times_ns, times_ns[1:])):
        raise FitError("settling times must rise")

    step = final_v - values[0]
    if abs(step) < 1e-3:
        raise FitError(f"the step of {step:.3g} V is too small to fit")

    # Take the slew between 10 % and 90 % of the step, clear of the switching kick at the start
    share = [(value - values[0]) / step for value in values]
    slopes = [abs(values[index + 1] - values[index]) / (times_ns[index + 1] - times_ns[index])
              for index in range(len(values) - 1)
              if 0.1 <= share[index] <= 0.9 and 0.1 <= share[index + 1] <= 0.9]
    if not slopes:
        raise FitError("no point of the record lies between 10 % and 90 % of the step")
    slew = max(slopes)

    # Fit the tail after its last excursion above 3 % of the step
    errors = [abs(final_v - value) / abs(step) for value in values]
    start = max(index for index, error in enumerate(errors) if error > 0.03) + 1
    tail = [(time, math.log(error)) for time, error in zip(times_ns[start:], errors[start:])
            if error > 1e-4]
    if len(tail) < 5:
        raise FitError(f"only {len(tail)} points of the tail lie between 3 % and 0.01 % of the step")
    count = len(tail)
    mean_time = sum(time for time, _ in tail) / count
    mean_log = sum(log for _, log in tail) / count
    spread = sum((time - mean_time) ** 2 for time, _ in tail)
    slope = sum((time - mean_time) * (log - mean_log) for time, log in tail) / spread
    if slope >= 0:
        raise FitError("the tail does not decay")
    return {"slew_v_per_ns": slew, "tau_ns": -1.0 / slope, "step_v": step}


def fit_line(inputs, outputs):
    """Least-squares straight line: returns (slope, intercept)."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise FitError("a line needs at least two points of input and output")
    check_finite("inputs", inputs)
    check_finite("outputs", outputs)
    count = len(inputs)
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((value - mean_in) ** 2 for value in inputs)
    if spread == 0:
        raise FitError("every input is the same")
    slope = sum((value - mean_in) * (output - mean_out)
                for value, output in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in
