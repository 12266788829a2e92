import numpy as np


class MeasurementError(ValueError):
    pass


# READ NGSPICE DATA
def read_wrdata(path, vectors, complex_values=False):
    """Vectors of an ngspice wrdata file, which writes the sweep before every vector, and complex values as two columns."""
    width = 3 if complex_values else 2
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != width * vectors:
        raise MeasurementError(f"{path}: expected {width * vectors} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a number")
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{path}: the sweep does not rise")
    if complex_values:
        return x, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]
    return x, [data[:, 2 * index + 1] for index in range(vectors)]


def read_value(path):
    try:
        value = float(open(path).read().split()[-1])
    except (OSError, ValueError, IndexError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{path}: not a number")
    return value


# COHERENT SPECTRUM
def coherent_samples(time, signal, frequency, periods, points_per_period=256):
    """Times and values of a run resampled evenly over its last whole periods of a frequency."""
    if frequency <= 0 or periods < 1:
        raise MeasurementError("frequency and periods must be positive")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasurementError(f"the run is {time[-1] - time[0]:.3g} s long, shorter than {periods} periods")
    grid = start + np.arange(periods * points_per_period) / (frequency * points_per_period)
    return grid, np.interp(grid, time, signal)


def harmonics(time, signal, frequency, periods, count=9, points_per_period=256):
    """Amplitudes of the fundamental and its harmonics over the last whole periods of a run.

    The window holds exactly `periods` periods of `frequency`, so every harmonic falls on a bin
    and no window function is needed. Returns amplitudes[k] of harmonic k (k = 1 .. count) and the DC term at 0.
    """
    if count >= points_per_period / 2:
        raise MeasurementError("too many harmonics for the sample rate")
    _, values = coherent_samples(time, signal, frequency, periods, points_per_period)
    spectrum = np.fft.rfft(values) / values.size
    amplitudes = 2 * np.abs(spectrum[0:(count + 1) * periods:periods])
    amplitudes[0] /= 2
    return amplitudes


def tone(time, signal, frequency, periods, points_per_period=256):
    """Amplitude of one tone over a window of whole periods of it."""
    return harmonics(time, signal, frequency, periods, 1, points_per_period)[1]


def thd_db(amplitudes):
    if amplitudes[1] <= 0:
        raise MeasurementError("no fundamental")
    return 10 * np.log10(np.sum(amplitudes[2:] ** 2) / amplitudes[1] ** 2)


def harmonic_dbc(amplitudes, order):
    if amplitudes[1] <= 0:
        raise MeasurementError("no fundamental")
    return 20 * np.log10(max(amplitudes[order], 1e-30) / amplitudes[1])


# BANDPASS RESPONSE
def bandpass(frequency, magnitude):
    """Centre frequency, Q and peak of a sampled bandpass magnitude response.

    The peak is refined by a parabola in log frequency, and the -3 dB edges by interpolation in log frequency.
    """
    frequency = np.asarray(frequency, float)
    magnitude = np.asarray(magnitude, float)
    if frequency.size < 5 or frequency.size != magnitude.size or np.any(magnitude <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a bandpass response needs rising frequencies and positive magnitudes")
    peak = int(np.argmax(magnitude))
    if peak in (0, frequency.size - 1):
        raise MeasurementError("the peak lies at the edge of the sweep")
    x = np.log(frequency[peak - 1:peak + 2])
    y = np.log(magnitude[peak - 1:peak + 2])
    a, b, c = np.polyfit(x - x[1], y, 2)
    shift = -b / (2 * a) if a < 0 else 0.0
    f0 = float(np.exp(x[1] + shift))
    top = float(np.exp(c - b * b / (4 * a))) if a < 0 else float(magnitude[peak])
    level = top / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasurementError("the sweep does not reach 3 dB below the peak on both sides")
    low_index = below[-1]
    high_index = peak + above[0]

    def crossing(first, second):
        ratio = np.log(level / magnitude[first]) / np.log(magnitude[second] / magnitude[first])
        return float(np.exp(np.log(frequency[first]) + ratio * np.log(frequency[second] / frequency[first])))

    low = crossing(low_index, low_index + 1)
    high = crossing(high_index - 1, high_index)
    return f0, f0 / (high - low), top


def rms_band(frequency, density, low, high):
    """Root of the integral of a squared density (per root hertz) between two frequencies, trapezoidal."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasurementError("the noise sweep does not cover the band")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.interp(grid, frequency, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))
