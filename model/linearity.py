"""Best-fit line, INL and power from a converter's records."""
import numpy as np


def best_fit(inputs, codes):
    """Slope (codes a volt) and intercept of the least-squares line through the codes."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 3:
        raise ValueError("need three or more inputs, each with its code")
    if np.ptp(inputs) <= 0:
        raise ValueError("the inputs must span a range")
    slope, intercept = np.polyfit(inputs, codes, 1)
    return slope, intercept


def inl(inputs, codes):
    """Distance of each code from the best-fit line, in the converter's own LSB."""
    slope, intercept = best_fit(inputs, codes)
    return np.asarray(codes, dtype=float) - (slope * np.asarray(inputs, dtype=float) + intercept)


def worst(values):
    """Largest magnitude, sign ignored."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.max(np.abs(values)))


def offset_lsb(inputs, codes):
    """Where the best-fit line crosses zero input, against the ideal mid-step of code 512."""
    slope, intercept = best_fit(inputs, codes)
    return intercept - 511.5


def gain(inputs, codes, nominal_lsb):
    """Best-fit slope against the nominal one; above 1 means a short full scale."""
    slope, _ = best_fit(inputs, codes)
    return slope * nominal_lsb


def average_power(time, currents, voltages, start, stop):
    """Mean of the sum of current times voltage over [start, stop], trapezoidal on the record's
    own time points, so that sub-nanosecond spikes count in full."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise ValueError("the record's time must rise")
    if stop <= start or time[0] > start or time[-1] < stop:
        raise ValueError("the window lies outside the record")
    if len(currents) != len(voltages) or not currents:
        raise ValueError("each current needs its voltage")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    total = np.zeros_like(points)
    for current, voltage in zip(currents, voltages):
        current, voltage = np.asarray(current, dtype=float), np.asarray(voltage, dtype=float)
        if current.shape != time.shape or voltage.shape != time.shape:
            raise ValueError("a waveform does not match the record's time")
        product = current * voltage
        if not np.all(np.isfinite(product)):
            raise ValueError("a waveform holds a value that is not finite")
        total += np.concatenate([[np.interp(start, time, product)], product[inside], [np.interp(stop, time, product)]])
    return float(np.trapezoid(total, points) / (stop - start))


def code_linearity(widths):
    """DNL of each inner code and the end-point INL at each transition, from widths in LSB."""
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 1 or widths.size < 2 or not np.all(np.isfinite(widths)) or np.any(widths < 0):
        raise ValueError("need the widths of two or more codes")
    dnl = widths / np.mean(widths) - 1
    return np.concatenate([[0.0], np.cumsum(dnl)]), dnl


def staircase_widths(inputs, codes, lsb):
    """Width in LSB of every code inside an evenly stepped, rising staircase, its end codes left out.

    A code's width is its number of hits times the step, so each is good to one step; a code
    that no input hit has width 0.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 4:
        raise ValueError("need four or more inputs, each with its code")
    if not (np.all(np.isfinite(inputs)) and lsb > 0):
        raise ValueError("inputs and LSB must be finite numbers")
    steps = np.diff(inputs)
    if np.any(steps <= 0) or np.ptp(steps) > 0.02 * np.mean(steps):
        raise ValueError("the staircase must rise in even steps")
    step = np.mean(steps) / lsb
    inner = range(int(codes.min()) + 1, int(codes.max()))
    return {code: step * int(np.count_nonzero(codes == code)) for code in inner}
