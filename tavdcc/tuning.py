import numpy as np

from .figures import report
from .spectrum import bandpass, read_wrdata


def measure(folder):
    frequency, (low, mid, high) = read_wrdata(folder / "tuning_ac.txt", 3, complex_values=True)
    f0_low, _, _ = bandpass(frequency, np.abs(low))
    f0_mid, q_mid, peak_mid = bandpass(frequency, np.abs(mid))
    f0_high, _, _ = bandpass(frequency, np.abs(high))
    return {"f0_min_mhz": f0_low / 1e6, "f0_mid_mhz": f0_mid / 1e6, "f0_max_mhz": f0_high / 1e6,
            "q_mid": q_mid, "peak_gm_mid_us": peak_mid * 1e6}


if __name__ == "__main__":
    report(measure)
