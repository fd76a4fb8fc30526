"""Fits that turn block runs into the chain model's parameters."""

import bisect
import math

from .waveform import MeasurementError


def _finite(name, values, least):
    values = list(values)
    if len(values) < least:
        raise MeasurementError(f"{name}: {len(values)} points, at least {least} needed")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name}: {value!r} is not a finite number")
    return [float(value) for value in values]


def _pairs(name, xs, ys, least):
    xs, ys = _finite(f"{name} sweep", xs, least), _finite(f"{name} values", ys, least)
    if len(xs) != len(ys):
        raise MeasurementError(f"{name}: {len(xs)} sweep points against {len(ys)} values")
    return xs, ys


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasurementError("singular fit, the data do not fix every parameter")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= share * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def least_squares(model, start, xs, ys, scales, iterations=200):
    """Levenberg-Marquardt fit of model(x, params) to ys; scales set the Jacobian's steps."""
    params = list(start)

    def cost(trial):
        total = 0.0
        for x, y in zip(xs, ys):
            value = model(x, trial)
            if not math.isfinite(value):
                return math.inf
            total += (value - y) ** 2
        return total

    damping, current = 1e-3, cost(params)
    for _ in range(iterations):
        jacobian, residuals = [], []
        for x, y in zip(xs, ys):
            value = model(x, params)
            residuals.append(y - value)
            row = []
            for index, scale in enumerate(scales):
                step = 1e-6 * max(abs(params[index]), scale)
                moved = list(params)
                moved[index] += step
                row.append((model(x, moved) - value) / step)
            jacobian.append(row)
        size = len(params)
        normal = [[sum(row[i] * row[j] for row in jacobian) for j in range(size)] for i in range(size)]
        gradient = [sum(row[i] * r for row, r in zip(jacobian, residuals)) for i in range(size)]
        improved = False
        while damping < 1e12:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(size)] for i in range(size)]
            try:
                delta = _solve(damped, gradient)
            except MeasurementError:
                damping *= 10
                continue
            trial = [p + d for p, d in zip(params, delta)]
            trial_cost = cost(trial)
            if trial_cost < current:
                converged = current - trial_cost <= 1e-14 * max(current, 1e-300)
                params, current, damping, improved = trial, trial_cost, max(damping / 10, 1e-12), True
                if converged:
                    return params, current
                break
            damping *= 10
        if not improved:
            break
    return params, current


# Detector

def dbm_to_mw(dbm):
    return 10.0 ** (dbm / 10.0)


def detector(powers_mw, envelopes_mv):
    """(k2 in mV/mW, Psat in mW) of envelope = k2 P / (1 + P / Psat).

    P / envelope is linear in P, with intercept 1 / k2 and slope 1 / (k2 Psat),
    which gives the starting point.
    """
    powers, envelopes = _pairs("detector", powers_mw, envelopes_mv, 3)
    if len(set(powers)) < 2:
        raise MeasurementError("detector: fewer than two distinct power levels")
    for power, envelope in zip(powers, envelopes):
        if power <= 0:
            raise MeasurementError(f"detector: power {power:g} mW is not positive")
        if envelope <= 0:
            raise MeasurementError(f"detector: envelope {envelope:g} mV at {power:g} mW does not rise with the carrier")
    ratios = [p / e for p, e in zip(powers, envelopes)]
    count = len(powers)
    mean_p, mean_r = sum(powers) / count, sum(ratios) / count
    slope = sum((p - mean_p) * (r - mean_r) for p, r in zip(powers, ratios)) / sum((p - mean_p) ** 2 for p in powers)
    intercept = mean_r - slope * mean_p
    if intercept <= 0:
        raise MeasurementError("detector: the envelope grows faster than the square law, no k2 fits")
    if slope <= 0:
        raise MeasurementError("detector: the envelope does not compress, no Psat fits")

    # Then least squares on the logarithm, so every level counts by its share
    def curve(power, params):
        k2, psat = params
        if k2 <= 0 or psat <= 0:
            return math.inf
        return math.log(detector_mv(power, k2, psat))

    start = [1.0 / intercept, intercept / slope]
    (k2, psat), _ = least_squares(curve, start, powers, [math.log(e) for e in envelopes], [abs(v) for v in start])
    return k2, psat


def detector_mv(power_mw, k2, psat):
    return k2 * power_mw / (1.0 + power_mw / psat)


# Limiting stages

def tanh_stage(x, gain, limit, offset=0.0, where="output"):
    if where == "output":
        return limit * math.tanh(gain * x / limit) + offset
    return limit * math.tanh(gain * (x + offset) / limit)


def limiter(inputs, outputs, where="output"):
    """(gain, limit, offset) of a tanh stage.

    With where = "output" the curve is limit tanh(gain x / limit) + offset, with
    where = "input" it is limit tanh(gain (x + offset) / limit). The gain keeps its
    sign, so an inverting stage shows as a negative gain.
    """
    if where not in ("output", "input"):
        raise ValueError(f"where is output or input, not {where}")
    xs, ys = _pairs("limiter", inputs, outputs, 8)
    span_x, span_y = max(xs) - min(xs), max(ys) - min(ys)
    if span_x <= 0 or span_y <= 0:
        raise MeasurementError("limiter: the sweep or its response is flat")

    # Start from the slope through the middle and half the output's range
    order = sorted(range(len(xs)), key=lambda index: xs[index])
    middle = min(order, key=lambda index: abs(ys[index] - (max(ys) + min(ys)) / 2))
    position = order.index(middle)
    low, high = order[max(position - 2, 0)], order[min(position + 2, len(order) - 1)]
    slope = (ys[high] - ys[low]) / (xs[high] - xs[low]) if xs[high] != xs[low] else span_y / span_x
    if slope == 0:
        slope = span_y / span_x
    start_limit = span_y / 2
    if where == "output":
        start = [slope, start_limit, (max(ys) + min(ys)) / 2]
    else:
        start = [slope, start_limit, -xs[middle]]

    def curve(x, params):
        gain, limit, offset = params
        if limit <= 0:
            return math.inf
        return tanh_stage(x, gain, limit, offset, where)

    params, cost = least_squares(curve, start, xs, ys, [abs(slope), span_y, max(span_x, span_y) / 100])
    gain, limit, offset = params
    rms = math.sqrt(cost / len(xs))
    if not math.isfinite(rms) or limit <= 0:
        raise MeasurementError("limiter: the fit did not converge")
    return gain, limit, offset, rms


# Poles and edges

def corner_frequency(frequencies, magnitudes):
    """-3 dB frequency against the first (lowest) point, interpolated in dB over log f."""
    freqs, mags = _pairs("response", frequencies, magnitudes, 3)
    if any(f <= 0 for f in freqs) or any(m <= 0 for m in mags):
        raise MeasurementError("response: frequencies and magnitudes must be positive")
    if any(f1 <= f0 for f0, f1 in zip(freqs, freqs[1:])):
        raise MeasurementError("response: frequencies do not rise")
    level = 20 * math.log10(mags[0]) - 10 * math.log10(2)
    points = [(math.log10(f), 20 * math.log10(m)) for f, m in zip(freqs, mags)]
    for (f0, m0), (f1, m1) in zip(points, points[1:]):
        if m0 >= level > m1:
            return 10 ** (f0 + (level - m0) * (f1 - f0) / (m1 - m0))
    raise MeasurementError("response: never falls 3 dB below its first point")


def period_average(times, values, period):
    """Running mean over one period centred on each sample, where the window fits the record."""
    times, values = _pairs("record", times, values, 2)
    cumulative = [0.0]
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        cumulative.append(cumulative[-1] + (t1 - t0) * (v0 + v1) / 2)

    def integral(at):
        index = min(max(bisect.bisect_right(times, at) - 1, 0), len(times) - 2)
        span = times[index + 1] - times[index]
        share = (at - times[index]) / span if span > 0 else 0.0
        value = values[index] + share * (values[index + 1] - values[index])
        return cumulative[index] + (at - times[index]) * (values[index] + value) / 2

    kept_times, kept_values = [], []
    for time in times:
        if time - period / 2 >= times[0] and time + period / 2 <= times[-1]:
            kept_times.append(time)
            kept_values.append((integral(time + period / 2) - integral(time - period / 2)) / period)
    if len(kept_times) < 2:
        raise MeasurementError("record is shorter than the averaging period")
    return kept_times, kept_values


def edge_time_constant(times, values, start, before, after):
    """Time constant of one edge from its 10% to 90% time, counted from start.

    before and after are the settled levels on either side, so their order says
    whether the edge rises or falls.
    """
    times, values = _pairs("edge", times, values, 3)
    step = after - before
    if step == 0:
        raise MeasurementError("edge: the levels before and after are equal")

    def crossing(share):
        level = before + share * step
        for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
            if t1 < start:
                continue
            if (v0 - level) * step < 0 <= (v1 - level) * step:
                return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        direction = "rise" if step > 0 else "fall"
        raise MeasurementError(f"edge: does not {direction} through {100 * share:.0f}% after {start:g}")

    return (crossing(0.9) - crossing(0.1)) / math.log(9)


def fall_slew(times, values, start, span):
    """Steepest fall after start, as a positive rate, from slopes over span (one
    carrier period takes the rest of the ripple out)."""
    times, values = _pairs("fall", times, values, 3)
    steepest = 0.0
    for index, (t0, v0) in enumerate(zip(times, values)):
        if t0 < start:
            continue
        later = bisect.bisect_left(times, t0 + span, lo=index)
        if later >= len(times):
            break
        rate = (values[later] - v0) / (times[later] - t0)
        steepest = min(steepest, rate)
    if steepest >= 0:
        raise MeasurementError(f"fall: the record does not fall after {start:g}")
    return -steepest


# Slicer

def slicer_delay(overdrives_mv, delays_ps):
    """(fixed delay in ps, slope in ps sqrt(mV)) of delay = fixed + slope / sqrt(overdrive).

    A slicer whose gain stages act as integrators ramps its output as the
    overdrive times t squared, so its decision time goes as one over the root
    of the overdrive.
    """
    overdrives, delays = _pairs("slicer", overdrives_mv, delays_ps, 2)
    if any(od <= 0 for od in overdrives):
        raise MeasurementError("slicer: overdrives must be positive")
    if any(d <= 0 for d in delays):
        raise MeasurementError("slicer: a delay is not positive, so data flipped before the input")
    inverses = [1.0 / math.sqrt(od) for od in overdrives]
    count = len(inverses)
    mean_x, mean_y = sum(inverses) / count, sum(delays) / count
    spread = sum((x - mean_x) ** 2 for x in inverses)
    if spread <= 0:
        raise MeasurementError("slicer: fewer than two distinct overdrives")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inverses, delays)) / spread
    fixed = mean_y - slope * mean_x
    if slope <= 0:
        raise MeasurementError("slicer: the delay does not fall with overdrive")
    if fixed <= 0:
        raise MeasurementError(f"slicer: fixed delay {fixed:.1f} ps is not positive")
    return fixed, slope


# Ratio trim

BOLTZMANN_MV_PER_K = 0.0861733


def thermal_voltage_mv(temperature_c):
    temperature = _finite("temperature", [temperature_c], 1)[0]
    if temperature <= -273.15:
        raise MeasurementError(f"temperature {temperature:g} C is not above absolute zero")
    return BOLTZMANN_MV_PER_K * (temperature + 273.15)


def ratio_gain(codes, baseband_mv, temperature_c, base_units):
    """Share of VT ln(Ir / Ip) that reaches bb_n - bb_p, from bb_n - bb_p at two or more ratio codes.

    The replica's current is base_units + code units against a pumped feed that
    does not move with the code, so the trim shifts the pair's Vbe difference by
    VT ln(base_units + code) plus a constant. The baseband differential's slope
    against that ln, divided by VT at the run's temperature, is the gain (one for
    a junction pair that takes all of it). A higher code must raise bb_n - bb_p.
    """
    codes, values = _pairs("ratio gain", codes, baseband_mv, 2)
    base = _finite("ratio base units", [base_units], 1)[0]
    if len(set(codes)) < 2:
        raise MeasurementError("ratio gain: fewer than two distinct codes")
    if base + min(codes) <= 0:
        raise MeasurementError(f"ratio gain: {base:g} base units leave no replica current at code {min(codes):g}")
    logs = [math.log(base + code) for code in codes]
    count = len(logs)
    mean_log, mean_value = sum(logs) / count, sum(values) / count
    slope = (sum((x - mean_log) * (v - mean_value) for x, v in zip(logs, values))
             / sum((x - mean_log) ** 2 for x in logs))
    if slope <= 0:
        raise MeasurementError(f"ratio gain: bb_n - bb_p moves {slope:.3g} mV per unit of ln, it must rise with the code")
    return slope / thermal_voltage_mv(temperature_c)


# Figures of the model bench

def swing_error_pct(model_mv, transistor_mv):
    if not math.isfinite(model_mv) or not math.isfinite(transistor_mv):
        raise MeasurementError("swing: not a finite number")
    if transistor_mv <= 0:
        raise MeasurementError(f"swing: the transistors' swing {transistor_mv:g} mV is not toward data = 1")
    return abs(model_mv - transistor_mv) / transistor_mv * 100.0


def sensitivity(errors_by_dbm, top_dbm=None):
    """Lowest level from which every level up to the top is error-free.

    errors_by_dbm maps each carrier level to its bit errors. None means that even
    the top level loses bits.
    """
    if not errors_by_dbm:
        raise MeasurementError("sensitivity: no levels")
    levels = sorted(errors_by_dbm)
    if top_dbm is not None and levels[-1] != top_dbm:
        raise MeasurementError(f"sensitivity: the sweep ends at {levels[-1]} dBm, not {top_dbm}")
    lowest = None
    for level in reversed(levels):
        errors = errors_by_dbm[level]
        if not isinstance(errors, int) or errors < 0:
            raise MeasurementError(f"sensitivity: {errors!r} bit errors at {level} dBm")
        if errors:
            break
        lowest = level
    return lowest
