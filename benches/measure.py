# ==============================================================================
# measure.py   Gain, window and rotation measurements from ngspice data
# ==============================================================================
"""Measurements of the vitora benches.

Every function raises MeasureError on a missing, short or garbled input, so a
bench that calls them fails instead of printing a figure it did not measure.
"""

import math
import re


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading simulator output
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} is empty")

    # wr_vecnames puts a header line first
    if not re.fullmatch(NUMBER, rows[0][0]):
        rows = rows[1:]
    width = len(names) + 1
    columns = [[] for _ in range(width)]
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path} line {number}: {len(row)} columns, expected {width}")
        try:
            values = [float(word) for word in row]
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path} has fewer than two time points")
    data = {"time": columns[0]}
    data.update(zip(names, columns[1:]))
    return data


def read_figures(text, names):
    """The values printed as 'name = number' for each of names."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix, such as 12u or 1.5meg."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_param(text, name):
    """The value of '.param NAME = VALUE' in a deck, defined exactly once."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise MeasureError(f".param {name} is defined {len(found)} times")
    return spice_number(found[0])


def deck_params(path, names):
    """The values of the named .param lines of the deck at path."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    return tuple(deck_param(text, name) for name in names)


# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------


def _interpolate(t, y, at):
    low, high = 0, len(t) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if t[middle] <= at:
            low = middle
        else:
            high = middle
    if t[high] == t[low]:
        return y[high]
    share = (at - t[low]) / (t[high] - t[low])
    return y[low] + share * (y[high] - y[low])


def value_at(t, y, at):
    """y at one time inside the run, linear between the solver's points."""
    if len(t) != len(y) or len(t) < 2:
        raise MeasureError("time and value columns differ in length or are too short")
    if at < t[0] or at > t[-1]:
        raise MeasureError(f"time {at} lies outside the run {t[0]} to {t[-1]}")
    return _interpolate(t, y, at)


def window_average(t, y, start, stop):
    """Time average of y over [start, stop], trapezoidal on the solver's points."""
    if len(t) != len(y) or len(t) < 2:
        raise MeasureError("time and value columns differ in length or are too short")
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run {t[0]} to {t[-1]}")
    if any(later < earlier for earlier, later in zip(t, t[1:])):
        raise MeasureError("time is not monotonic")

    points = [(start, _interpolate(t, y, start))]
    points += [(time, value) for time, value in zip(t, y) if start < time < stop]
    points.append((stop, _interpolate(t, y, stop)))
    area = sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def slope(out_high, in_high, out_low, in_low):
    """Gain as the slope between two input levels, which removes offset."""
    if in_high == in_low:
        raise MeasureError("both input levels are equal")
    return (out_high - out_low) / (in_high - in_low)


def error_pct(value, expected):
    """Relative error of a signed value against its signed expectation."""
    if expected == 0:
        raise MeasureError("expected value is zero")
    return (value / expected - 1) * 100


def offset_uv(out_high, in_high, gain):
    """Input-referred offset from one level and the slope."""
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError(f"gain {gain} gives no offset")
    return (out_high / gain - in_high) * 1e6


# ------------------------------------------------------------------------------
# Ring rotation
# ------------------------------------------------------------------------------


def held_states(t, lines, edges, threshold):
    """The single high line in the middle of each period between edges.

    lines holds the eight force-switch controls of states 0 to 7. A period
    with no line or more than one line high gives None.
    """
    if len(lines) != 8:
        raise MeasureError(f"{len(lines)} control lines, expected 8")
    states = []
    for start, stop in zip(edges, edges[1:]):
        middle = (start + stop) / 2
        if middle < t[0] or middle > t[-1]:
            raise MeasureError(f"period at {middle} lies outside the run")
        high = [k for k, line in enumerate(lines) if _interpolate(t, line, middle) > threshold]
        states.append(high[0] if len(high) == 1 else None)
    return states


def rotation_errors(states):
    """Periods that do not hold exactly one state, one step after the last."""
    if not states:
        raise MeasureError("no periods to check")
    errors = sum(state is None for state in states)
    for before, after in zip(states, states[1:]):
        if before is not None and after is not None and after != (before + 1) % 8:
            errors += 1
    return errors


def rotation_signs(t, y, edges):
    """Sign of the average of y over each whole rotation of eight periods."""
    if len(edges) < 9:
        raise MeasureError("fewer than eight periods")
    signs = []
    for first in range(0, len(edges) - 8, 8):
        average = window_average(t, y, edges[first], edges[first + 8])
        signs.append(1 if average > 0 else -1 if average < 0 else 0)
    return signs


def wrong_signs(signs, first):
    """Rotations whose sign is not first in the first half and -first after.

    The gain transient has as many rotations at +40 mV as at -40 mV.
    """
    if not signs or len(signs) % 2:
        raise MeasureError(f"{len(signs)} rotations cannot split into two equal windows")
    half = len(signs) // 2
    wanted = [first] * half + [-first] * half
    return sum(sign != want for sign, want in zip(signs, wanted))


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------


def nonlinearity_pct(inputs, outputs):
    """Largest deviation from the least-squares line, in % of the output span."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise MeasureError("a line needs at least three points of equal count")
    count = len(inputs)
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread == 0:
        raise MeasureError("all inputs are equal")
    fitted_slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    span = abs(fitted_slope) * (max(inputs) - min(inputs))
    if span == 0:
        raise MeasureError("the output does not move")
    worst = max(abs(y - mean_out - fitted_slope * (x - mean_in)) for x, y in zip(inputs, outputs))
    return 100 * worst / span


def polynomial_fit(inputs, outputs, degree):
    """Least-squares polynomial coefficients, lowest order first."""
    if len(inputs) != len(outputs):
        raise MeasureError("inputs and outputs differ in count")
    values = list(inputs) + list(outputs)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("an input or output is not a finite number")
    if len(set(inputs)) <= degree:
        raise MeasureError(f"a polynomial of degree {degree} needs {degree + 1} distinct inputs")

    # Normal equations on inputs scaled to +-1, which keeps them well conditioned.
    scale = max(abs(x) for x in inputs)
    size = degree + 1
    powers = [[(x / scale) ** k for k in range(size)] for x in inputs]
    matrix = [[sum(row[i] * row[j] for row in powers) for j in range(size)] +
              [sum(row[i] * y for row, y in zip(powers, outputs))] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-12 * len(inputs):
            raise MeasureError("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for other in range(size):
            if other != column:
                factor = matrix[other][column] / matrix[column][column]
                matrix[other] = [a - factor * b for a, b in zip(matrix[other], matrix[column])]
    return [matrix[k][size] / matrix[k][k] / scale ** k for k in range(size)]


def polynomial_value(coefficients, x):
    return sum(c * x ** k for k, c in enumerate(coefficients))


def cubic_fit(inputs, outputs):
    """Offset, gain, square and cubic coefficients of a least-squares cubic."""
    return tuple(polynomial_fit(inputs, outputs, 3))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


def integrated_noise(frequencies, densities):
    """RMS of a noise density in V/sqrt(Hz) over the frequencies given.

    Each segment's power density is taken as a power law between its two
    points, as ngspice integrates it, so 1/f noise is integrated exactly.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("a noise spectrum needs at least two points of equal count")
    if not all(math.isfinite(value) and value > 0 for value in list(frequencies) + list(densities)):
        raise MeasureError("a frequency or noise density is not a positive number")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    power = 0.0
    for f0, f1, d0, d1 in zip(frequencies, frequencies[1:], densities, densities[1:]):
        s0, s1 = d0 * d0, d1 * d1
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            power += s0 * f0 * math.log(f1 / f0)
        else:
            power += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return math.sqrt(power)


def spot_density(frequencies, densities, at):
    """Noise density at one frequency, a power law between the neighbouring points."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("a noise spectrum needs at least two points of equal count")
    if not frequencies[0] <= at <= frequencies[-1]:
        raise MeasureError(f"{at} Hz lies outside the spectrum {frequencies[0]} to {frequencies[-1]} Hz")
    logs = [math.log(f) for f in frequencies]
    if any(d <= 0 for d in densities):
        raise MeasureError("a noise density is not positive")
    return math.exp(_interpolate(logs, [math.log(d) for d in densities], math.log(at)))


# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------


def polarity(text):
    """The polarity pin's level from SIGNOFF_POLARITY: 0 straight, 1 crossed."""
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"polarity {text!r} is not a number") from error
    if value not in (0.0, 1.0):
        raise MeasureError(f"polarity {text!r} is neither 0 nor 1")
    return int(value)
