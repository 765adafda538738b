# ==============================================================================
# measure.py  Edge times, lock error and supply power
# ==============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform input
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Read an ngspice wrdata file whose vectors share one time axis.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: the vectors have different time axes")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def checked(time, value):
    """Time and value as equal, finite arrays with time rising; MeasureError otherwise."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation between samples."""
    time, value = checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    first, second = value[index], value[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def pair_edges(reference, feedback, period):
    """Each reference edge with the feedback edge nearest to it, as feedback minus reference.

    A reference edge with no feedback edge within half a period has no partner, which means
    the loop has slipped a cycle or the divider has stopped, so it raises.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    errors = np.array([feedback[np.argmin(np.abs(feedback - edge))] - edge for edge in reference])
    if np.any(np.abs(errors) > period / 2):
        raise MeasureError("a reference edge has no feedback edge within half a period")
    return errors


# ------------------------------------------------------------------------------
# Lock error and power
# ------------------------------------------------------------------------------

def lock_error(time, reference, feedback, level, period, cycles=20):
    """Peak-to-peak feedback-minus-reference time error over the last cycles reference cycles.

    A cycle counts only if it ends inside the run. Returns the error, the pairwise errors and
    the window (start, stop) that those cycles cover.
    """
    reference_edges = crossings(time, reference, level)
    feedback_edges = crossings(time, feedback, level)
    complete = reference_edges[reference_edges + period <= time[-1]]
    if complete.size < cycles:
        raise MeasureError(f"{complete.size} complete reference cycles, fewer than {cycles}")
    window = complete[-cycles:]
    errors = pair_edges(window, feedback_edges, period)
    return float(errors.max() - errors.min()), errors, (float(window[0]), float(window[0] + cycles * period))


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is the ngspice branch current of the supply's source, which is negative while the
    source delivers power, so its sign is turned here.
    """
    time, current = checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    drawn = -np.interp(grid, time, current)
    energy = np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(grid)) * volts
    return float(energy / (stop - start))


def cycle_means(time, value, starts, period):
    """Mean of value over each cycle [start, start + period], by trapezoids on the samples."""
    time, value = checked(time, value)
    means = []
    for start in np.asarray(starts, float):
        stop = start + period
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"cycle {start:g} to {stop:g} s lies outside the run")
        grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
        sampled = np.interp(grid, time, value)
        means.append(np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(grid)) / period)
    return np.array(means)


# ------------------------------------------------------------------------------
# Fallback checks: divider counts, pulse widths, tuning-node capacitance
# ------------------------------------------------------------------------------

def divider_counts(time, clock, output, level):
    """Rising clock edges in each period of output, from one rising output edge to the next.

    A clock edge that falls exactly on an output edge counts in the period it starts.
    """
    clock_edges = crossings(time, clock, level)
    output_edges = crossings(time, output, level)
    if output_edges.size < 2:
        raise MeasureError(f"{output_edges.size} rising output edges, too few for a period")
    starts, stops = output_edges[:-1], output_edges[1:]
    return np.array([np.count_nonzero((clock_edges >= start) & (clock_edges < stop))
                     for start, stop in zip(starts, stops)])


def pulse_widths(time, value, level, windows):
    """Time that value spends at or above level inside each (start, stop) window."""
    time, value = checked(time, value)
    rises = list(crossings(time, value, level, "rise"))
    falls = list(crossings(time, value, level, "fall"))
    if value[0] >= level:
        rises.insert(0, time[0])
    if value[-1] >= level:
        falls.append(time[-1])
    if len(rises) != len(falls) or any(fall < rise for rise, fall in zip(rises, falls)):
        raise MeasureError("the pulses' edges do not pair")
    widths = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
        widths.append(sum(max(0.0, min(fall, stop) - max(rise, start)) for rise, fall in zip(rises, falls)))
    return np.array(widths)


def step_capacitance(time, tank, current, node, step_at, before, after, cycles=8):
    """Charge per volt that a voltage step at step_at puts on node, while an oscillator runs.

    current is the branch current of the source that drives node, negative while it charges
    the node. Each window spans whole tank cycles (rising zero crossings of tank), one of
    cycles periods from before and one from after, so that ripple at the tank's harmonics drops
    out; the steady current in each window is taken out of the charge across the step.
    """
    time, tank = checked(time, tank)
    _, current = checked(time, current)
    _, node = checked(time, node)
    edges = crossings(time, tank, 0.0)
    early, late = edges[edges >= before], edges[edges >= after]
    if early.size <= cycles or late.size <= cycles:
        raise MeasureError("too few tank cycles around the step")
    ta, tb, tc, td = early[0], early[cycles], late[0], late[cycles]
    if not ta < tb <= step_at < tc < td:
        raise MeasureError("the windows do not lie on both sides of the step")

    def integral(wave, start, stop):
        grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
        sampled = np.interp(grid, time, wave)
        return float(np.sum((sampled[1:] + sampled[:-1]) / 2 * np.diff(grid)))

    q_before, q_after, q_all = integral(current, ta, tb), integral(current, tc, td), integral(current, ta, td)
    step = integral(node, tc, td) / (td - tc) - integral(node, ta, tb) / (tb - ta)
    charge = q_all - q_before * (step_at - ta) / (tb - ta) - q_after * (td - step_at) / (td - tc)
    if step == 0:
        raise MeasureError("the node did not move")
    capacitance = -charge / step
    if capacitance <= 0:
        raise MeasureError(f"charge and step disagree in sign ({capacitance:g} F)")
    return capacitance


# ------------------------------------------------------------------------------
# Code timing and loop filter
# ------------------------------------------------------------------------------

def settle_margin(time, lines, start, stop, level, period, after=None):
    """Smallest time from a transition of any line to the next rising edge of start.

    Each rising edge of start opens a window that the next rising edge of stop closes (a DTC
    ramp, from its input edge to its output edge). A transition inside a window counts as
    minus the time since the window opened. Transitions before after, or past the last start
    edge, are not judged. Returns the margin and the name of the line that sets it.
    """
    time, start = checked(time, start)
    opens = crossings(time, start, level)
    closes = crossings(time, stop, level)
    if opens.size == 0:
        raise MeasureError("no input edge to judge the lines against")
    ends = []
    for edge in opens:
        later = closes[closes > edge]
        if later.size and later[0] - edge <= period / 2:
            ends.append(later[0])
        elif time[-1] - edge <= period / 2:
            ends.append(time[-1])
        else:
            raise MeasureError(f"the input edge at {edge:g} s has no output edge within half a period")
    ends = np.array(ends)
    worst, worst_line = np.inf, None
    for name, wave in lines.items():
        moments = np.concatenate([crossings(time, wave, level, "rise"), crossings(time, wave, level, "fall")])
        if after is not None:
            moments = moments[moments >= after]
        for moment in moments:
            inside = np.flatnonzero((opens <= moment) & (moment <= ends))
            if inside.size:
                margin = -(moment - opens[inside[-1]])
            else:
                following = opens[opens > moment]
                if following.size == 0:
                    continue
                margin = following[0] - moment
            if margin < worst:
                worst, worst_line = margin, name
    if worst_line is None:
        raise MeasureError("no line changed before an input edge")
    return float(worst), worst_line


def filter_fit(frequency, admittance, low, middle, high, span, tolerance):
    """R1, C1 and the node capacitance C2 of a node loaded by R1 in series with C1, from its admittance.

    admittance is complex, against frequency in Hz. C2 is read at high, C1 at low and R1 at
    middle, each after taking out the other branch; the fitted admittance must then hold within
    tolerance of the measured one over span (low, high in Hz).
    """
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 3:
        raise MeasureError("frequency and admittance must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise and every value be finite")
    if not (frequency[0] <= min(low, span[0]) and max(high, span[1]) <= frequency[-1]):
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the fit")

    def at(point):
        where = np.log(frequency)
        return complex(np.interp(np.log(point), where, admittance.real),
                       np.interp(np.log(point), where, admittance.imag))

    def branch(point, r1, c1):
        return 1 / (r1 + 1 / (2j * np.pi * point * c1))

    r1, c1, c2 = np.inf, np.inf, 0.0
    for _ in range(3):
        c2 = ((at(high) - (branch(high, r1, c1) if np.isfinite(r1) else 0)).imag) / (2 * np.pi * high)
        impedance_low = 1 / (at(low) - 2j * np.pi * low * c2)
        impedance_middle = 1 / (at(middle) - 2j * np.pi * middle * c2)
        c1 = -1 / (2 * np.pi * low * impedance_low.imag)
        r1 = impedance_middle.real
        if not (r1 > 0 and c1 > 0 and c2 > 0):
            raise MeasureError(f"the admittance gives no positive R1, C1 and C2 ({r1:g}, {c1:g}, {c2:g})")
    inside = (frequency >= span[0]) & (frequency <= span[1])
    fitted = 2j * np.pi * frequency[inside] * c2 + branch(frequency[inside], r1, c1)
    misfit = np.max(np.abs(fitted - admittance[inside]) / np.abs(admittance[inside]))
    if misfit > tolerance:
        raise MeasureError(f"the fitted filter misses the admittance by {misfit:.1%}")
    return float(r1), float(c1), float(c2)
