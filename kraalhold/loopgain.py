"""Loop gain from Middlebrook's double injection, and its phase margin."""

import numpy as np


class LoopError(ValueError):
    pass


def middlebrook(tv, ti):
    """Return ratio T from the voltage-injection ratio Tv and the current-injection ratio Ti.

    Tv = -v(driver side) / v(load side) with a series voltage source at the break, and
    Ti = i(into driver side) / i(into load side) with a current injected at the load side.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase_deg(loop):
    return np.degrees(np.unwrap(np.angle(loop)))


def crossover(frequency, loop):
    """Frequency and index where |T| first falls through 1, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    if frequency.size < 2 or frequency.size != magnitude.size:
        raise LoopError("frequency and loop gain must be two equal arrays of at least 2 points")
    if not (np.all(np.isfinite(magnitude)) and np.all(np.isfinite(frequency))):
        raise LoopError("the loop gain holds a NaN or infinite point")
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop is not closed there")

    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    return 10 ** (x0 + share * (x1 - x0)), k, share


def phase_margin_deg(frequency, loop):
    """180 degrees plus the phase of T at crossover, with T positive at low frequency."""
    loop = np.asarray(loop, dtype=complex)
    if loop.size and loop[0].real <= 0:
        raise LoopError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
    unity, k, share = crossover(frequency, loop)
    phase = unwrapped_phase_deg(loop)
    at_unity = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + at_unity, unity
