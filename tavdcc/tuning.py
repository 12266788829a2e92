import numpy as np

from .figures import report
from .spectrum import MeasurementError, bandpass, read_wrdata

# The band search ends at 20 MHz, nearly three times the highest f0 at any corner (7.06 MHz, ff_cold,
# code 31). Above the band the conveyors' finite bandwidth lets the input through each pair device, and
# at code 0 that feedthrough reaches the level of the band peak between 50 and 100 MHz, the end of the
# sweep; it is printed as the worst ratio of the response above 20 MHz to the band peak, not taken for
# the peak.
BAND_TOP_HZ = 20e6


def response(path):
    """Centre frequency, Q and peak below BAND_TOP_HZ of one AC run of the output current, and the
    feedthrough above it in dB against the peak."""
    frequency, (current,) = read_wrdata(path, 1, complex_values=True)
    magnitude = np.abs(current)
    band = frequency <= BAND_TOP_HZ
    if np.count_nonzero(~band) == 0:
        raise MeasurementError(f"the sweep of {path.name} ends below {BAND_TOP_HZ / 1e6:g} MHz")
    f0, q, peak = bandpass(frequency[band], magnitude[band])
    return f0, q, peak, 20 * np.log10(magnitude[~band].max() / peak)


def measure(folder):
    results = {}
    feedthrough = []
    for code, name in ((0, "min"), (16, "mid"), (31, "max")):
        f0, q, peak, above = response(folder / f"tuning_{code}.txt")
        results[f"f0_{name}_mhz"] = f0 / 1e6
        feedthrough.append(above)
        if code == 16:
            results["q_mid"] = q
            results["peak_gm_mid_us"] = peak * 1e6
    results["feedthrough_db"] = max(feedthrough)
    return results


if __name__ == "__main__":
    report(measure)
