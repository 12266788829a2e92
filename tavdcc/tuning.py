import numpy as np

from .figures import report
from .spectrum import bandpass, read_wrdata


def measure(folder):
    results = {}
    for code, name in ((0, "min"), (16, "mid"), (31, "max")):
        frequency, (current,) = read_wrdata(folder / f"tuning_{code}.txt", 1, complex_values=True)
        f0, q, peak = bandpass(frequency, np.abs(current))
        results[f"f0_{name}_mhz"] = f0 / 1e6
        if code == 16:
            results["q_mid"] = q
            results["peak_gm_mid_us"] = peak * 1e6
    return results


if __name__ == "__main__":
    report(measure)
