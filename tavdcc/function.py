import numpy as np

from .figures import report
from .spectrum import MeasurementError, read_value, read_wrdata, tone

# 25 periods of f0 hold 114 periods of the tone at 4.56 f0, so both fall on bins
PERIODS = 25
HIGH_PERIODS = 114
TONE_VOLTS = 0.1


def measure(folder):
    frequency = read_value(folder / "function_fin.txt")
    ac_peak = read_value(folder / "function_ac_peak.txt")
    time, (current,) = read_wrdata(folder / "function_tran.txt", 1)
    passed = tone(time, current, frequency, PERIODS)
    rejected = tone(time, current, frequency * HIGH_PERIODS / PERIODS, HIGH_PERIODS)
    transconductance = passed / TONE_VOLTS
    if not 0.5 < transconductance / ac_peak < 2:
        raise MeasurementError(f"the tone at f0 gives {transconductance:.3g} S after power-up, the AC run {ac_peak:.3g} S")
    return {"pass_gm_us": transconductance * 1e6, "rejection_db": 20 * np.log10(passed / rejected)}


if __name__ == "__main__":
    report(measure)
