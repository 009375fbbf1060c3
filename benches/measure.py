"""Edge, skew and step measurements shared by the wavealign benches."""

import bisect
import math


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    # ngspice wrdata with wr_vecnames and wr_singlescale: one header row, one scale column
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: scale column {names[0]} does not rise")
    return columns


def crossings(times, values, level, edge):
    """Times at which values cross level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("times and values must be equal lists of two or more")

    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def crossing_after(times, values, level, edge, after):
    """First crossing later than after; a missing edge is an error."""
    for time in crossings(times, values, level, edge):
        if time > after:
            return time
    raise MeasureError(f"no {edge} through {level} after {after}")


def skew_ps(reference_time, channel_time, slots, slot_ps=625.0):
    """Skew of a channel against the reference, t_n - t_1 - slots * 625 ps, in ps."""
    return (channel_time - reference_time) * 1e12 - slots * slot_ps


def value_at(times, values, time):
    """Linear interpolation of a waveform at time, which must lie within it."""
    index = bisect.bisect_left(times, time)
    if not times or index == len(times) or time < times[0]:
        raise MeasureError(f"no sample at {time}")
    if times[index] == time or index == 0:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (time - t0) / (t1 - t0) * (values[index] - values[index - 1])


def average(times, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError(f"cannot average from {start} to {stop}")

    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def step_figures(delays):
    """Largest and smallest step and the whole range of a delay table ordered by code."""
    if len(delays) < 2:
        raise MeasureError("a step table needs two or more delays")
    if not all(isinstance(delay, (int, float)) and math.isfinite(delay) for delay in delays):
        raise MeasureError("every delay must be a finite number")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return {
        "max_step": max(steps),
        "min_step": min(steps),
        "range": delays[-1] - delays[0],
    }


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=abs)
