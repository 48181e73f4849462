# ----------------------------------------------------------------------------
# measure.py : crossings, delays, slews and charges from waveforms
# ----------------------------------------------------------------------------
import numpy as np


class MeasureError(RuntimeError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"waveform of {values.shape} points against {time.shape} time points")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time points are not increasing")
    return time, values


def crossing(time, values, level, edge, after=0.0):
    """First time after `after` that the waveform passes `level` on `edge`."""
    time, values = _check(time, values)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = values >= level if edge == "rise" else values <= level
    start = np.searchsorted(time, after, side="left")
    for index in range(max(start, 1), time.size):
        if above[index] and not above[index - 1]:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no {edge} crossing of {level:.4g} V after {after:.4g} s")


def delay(time, stimulus, response, vdd, edge_in, edge_out, after=0.0, threshold=0.5):
    """Input 50% to output 50%; the output crossing is searched from `after`."""
    t_in = crossing(time, stimulus, threshold * vdd, edge_in, after)
    t_out = crossing(time, response, threshold * vdd, edge_out, after)
    return t_out - t_in


def transition(time, response, vdd, edge, after=0.0, low=0.2, high=0.8):
    """Output 20 to 80% time, with slew_derate_from_library 1.0."""
    if edge == "rise":
        first = crossing(time, response, low * vdd, "rise", after)
        second = crossing(time, response, high * vdd, "rise", first)
    else:
        first = crossing(time, response, high * vdd, "fall", after)
        second = crossing(time, response, low * vdd, "fall", first)
    return second - first


def integral(time, values, start=None, stop=None):
    """Trapezoidal integral between two times, interpolating at the ends."""
    time, values = _check(time, values)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral from {start:.4g} to {stop:.4g} s lies outside "
                           f"the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inner],
                        [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t))


def settled(time, response, final, tolerance, tail=0.05):
    """The last share `tail` of the window lies within `tolerance` of `final`."""
    time, response = _check(time, response)
    tail_start = time[-1] - tail * (time[-1] - time[0])
    return bool(np.all(np.abs(response[time >= tail_start] - final) <= tolerance))


def energy(time, supply, vdd, start, split, before, after):
    """Energy that a supply delivers from `start` to the end of the window, less its
    static power, `before` up to `split` and `after` from there on."""
    time, supply = _check(time, supply)
    stop = time[-1]
    if not start <= split <= stop:
        raise MeasureError(f"static power split at {split:.4g} s lies outside {start:.4g} to {stop:.4g} s")
    drawn = vdd * integral(time, supply, start, stop)
    return drawn - before * (split - start) - after * (stop - split)


def release(time, stimulus, current, vdd, edge_in, after, share, low=0.2, high=0.8):
    """Disable delay: input 50% to the current, signed by its value at `after`, falling
    through `share`. Also the current's fall time between the slew thresholds, and the
    signed share itself."""
    time, current = _check(time, current)
    enabled = float(np.interp(after, time, current))
    if enabled == 0.0:
        raise MeasureError("the driver delivers no current before the edge")
    signed = current / enabled
    t_in = crossing(time, stimulus, 0.5 * vdd, edge_in, after)
    released = crossing(time, signed, share, "fall", after)
    upper = crossing(time, signed, high, "fall", after)
    fall_time = crossing(time, signed, low, "fall", upper) - upper
    return released - t_in, fall_time, signed


def supply_share(volts, extra, resistor, floor):
    """Share of the Rsbd current that the supply delivers, at each level of a DC sweep.

    `extra` is the site's supply current less the open circuit's, `resistor`
    the current through Rsbd. Where Rsbd carries less than `floor` the share of
    the nearest level that carries more is taken, and none at all gives zero."""
    volts, extra, resistor = (np.asarray(values, dtype=float) for values in (volts, extra, resistor))
    if volts.ndim != 1 or volts.size < 2 or extra.shape != volts.shape or resistor.shape != volts.shape:
        raise MeasureError(f"sweep of {volts.shape} levels against {extra.shape} and {resistor.shape} currents")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(extra)) and np.all(np.isfinite(resistor))):
        raise MeasureError("sweep holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("sweep levels are not increasing")
    if not floor > 0:
        raise MeasureError(f"floor {floor!r} is not a positive current")
    defined = np.abs(resistor) >= floor
    share = np.zeros_like(volts)
    if not defined.any():
        return share
    share[defined] = extra[defined] / resistor[defined]
    known = np.flatnonzero(defined)
    for index in np.flatnonzero(~defined):
        share[index] = share[known[np.argmin(np.abs(volts[known] - volts[index]))]]
    return share
