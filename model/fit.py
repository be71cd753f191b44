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


def fit_transfer(inputs, outputs):
    """Least-squares cubic of the held transfer curve.

    Returns offset (V), gain (V/V), quadratic (1/V), cubic (1/V^2) and the rms residual (V)
    of vout = offset + gain*v + quadratic*v^2 + cubic*v^3.
    """
    if len(inputs) != len(outputs):
        raise FitError(f"{len(inputs)} inputs against {len(outputs)} outputs")
    if len(inputs) < 6:
        raise FitError(f"{len(inputs)} points, a cubic fit needs at least 6")
    check_finite("inputs", inputs)
    check_finite("outputs", outputs)
    if len(set(inputs)) < 5:
        raise FitError("fewer than 5 distinct input levels")

    # Scale the input to about unity so that the normal equations stay well conditioned
    scale = max(abs(value) for value in inputs)
    if scale == 0:
        raise FitError("every input is zero")
    rows = [[(value / scale) ** order for order in range(4)] for value in inputs]
    scaled = least_squares(rows, outputs)
    coefficients = [scaled[order] / scale ** order for order in range(4)]

    residual = math.sqrt(sum(
        (output - sum(coefficients[order] * value ** order for order in range(4))) ** 2
        for value, output in zip(inputs, outputs)) / len(inputs))
    return {
        "offset_v": coefficients[0],
        "gain": coefficients[1],
        "quadratic_per_v": coefficients[2],
        "cubic_per_v2": coefficients[3],
        "residual_v": residual,
    }


def fit_feed(levels, rates, errors):
    """Feed of a moving input into the held output.

    levels are the live differential inputs (V) at the end of hold, rates their rates of
    change there (V/ns) and errors the held outputs less the held transfer curve (V). Returns
    the coefficients (ns and ns/V^2) and the rms residual (V) of
    error = (feed + feed_per_v2*level^2) * rate.
    """
    if not len(levels) == len(rates) == len(errors):
        raise FitError(f"{len(levels)} levels, {len(rates)} rates and {len(errors)} errors")
    check_finite("levels", levels)
    check_finite("rates", rates)
    check_finite("errors", errors)
    moving = [(level, rate, error) for level, rate, error in zip(levels, rates, errors)
              if rate != 0.0]
    if len(moving) < 4:
        raise FitError(f"{len(moving)} points with a moving input, the feed needs at least 4")
    if len({round(abs(level), 6) for level, _, _ in moving}) < 2:
        raise FitError("the moving points need at least two input magnitudes")

    # Scale the rate and the level to about unity, as in the transfer fit
    rate_scale = max(abs(rate) for _, rate, _ in moving)
    level_scale = max(abs(level) for level, _, _ in moving) or 1.0
    rows = [[rate / rate_scale, rate / rate_scale * (level / level_scale) ** 2]
            for level, rate, _ in moving]
    scaled = least_squares(rows, [error for _, _, error in moving])
    feed = scaled[0] / rate_scale
    feed_per_v2 = scaled[1] / (rate_scale * level_scale ** 2)
    residual = math.sqrt(sum((error - (feed + feed_per_v2 * level ** 2) * rate) ** 2
                             for level, rate, error in moving) / len(moving))
    return {"feed_ns": feed, "feed_ns_per_v2": feed_per_v2, "residual_v": residual}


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
