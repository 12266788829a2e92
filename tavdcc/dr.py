import numpy as np

from .figures import report
from .spectrum import MeasurementError, harmonics, read_value, read_wrdata, rms_band, thd_db

PERIODS = 8
ONE_PERCENT_DB = -40.0


def one_percent_amplitude(amplitudes, thd):
    """Output amplitude where THD first rises through 1%, interpolated in log amplitude against dB."""
    amplitudes = np.asarray(amplitudes, float)
    thd = np.asarray(thd, float)
    order = np.argsort(amplitudes)
    amplitudes, thd = amplitudes[order], thd[order]
    above = np.nonzero(thd >= ONE_PERCENT_DB)[0]
    if above.size == 0:
        raise MeasurementError(f"THD stays below 1% up to {amplitudes[-1]:.3g}")
    first = above[0]
    if first == 0:
        raise MeasurementError(f"THD is above 1% already at {amplitudes[0]:.3g}")
    x = np.log(amplitudes[first - 1:first + 1])
    y = thd[first - 1:first + 1]
    return float(np.exp(x[0] + (ONE_PERCENT_DB - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def measure(folder):
    frequency = read_value(folder / "dr_fin.txt")
    noise_total = read_value(folder / "dr_noise_total.txt")
    noise_frequency, (density,) = read_wrdata(folder / "dr_noise.txt", 1)
    noise = rms_band(noise_frequency, density, 1e5, 1e7)
    if not 0.8 < noise / noise_total < 1.25:
        raise MeasurementError(f"integrated noise {noise:.3g} A disagrees with ngspice's {noise_total:.3g} A")
    try:
        steps = [float(word) for word in open(folder / "dr_amplitudes.txt").read().split()]
    except (OSError, ValueError) as error:
        raise MeasurementError(f"dr_amplitudes.txt: {error}") from None
    if len(steps) < 2:
        raise MeasurementError("fewer than two amplitude steps")
    outputs, distortion = [], []
    for step in steps:
        time, (current,) = read_wrdata(folder / f"dr_tran_{step:g}.txt", 1)
        amplitudes = harmonics(time, current, frequency, PERIODS)
        outputs.append(amplitudes[1])
        distortion.append(thd_db(amplitudes))
    peak = one_percent_amplitude(outputs, distortion)
    return {"noise_na": noise * 1e9, "i_1pct_peak_ua": peak * 1e6, "dr_db": 20 * np.log10(peak / np.sqrt(2) / noise)}


if __name__ == "__main__":
    report(measure)
