import numpy as np

from .figures import report
from .spectrum import MeasurementError, read_value, read_wrdata, tone

# 25 periods of f0 hold 114 periods of the tone at 4.56 f0, so both fall on bins
PERIODS = 25
HIGH_PERIODS = 114
TONE_VOLTS = 0.1
# Files and their columns, in the decks' order of filters
RUNS = (("function_tran.txt", ("ramp",)), ("function_late.txt", ("late_iref",)),
        ("function_forced.txt", ("from_vdd",)), ("function_forced_vss.txt", ("from_vss",)))
STARTS = tuple(start for _, starts in RUNS for start in starts)


def measure(folder):
    frequency = read_value(folder / "function_fin.txt")
    ac_peak = read_value(folder / "function_ac_peak.txt")
    results = {}
    runs = []
    for name, starts in RUNS:
        time, currents = read_wrdata(folder / name, len(starts))
        runs += [(start, time, current) for start, current in zip(starts, currents)]
    for start, time, current in runs:
        passed = tone(time, current, frequency, PERIODS)
        rejected = tone(time, current, frequency * HIGH_PERIODS / PERIODS, HIGH_PERIODS)
        transconductance = passed / TONE_VOLTS
        # A filter left dead or in a wrong state fails the bench, whatever its ratio
        if not 0.5 < transconductance / ac_peak < 2:
            raise MeasurementError(f"after the start {start} the tone at f0 gives {transconductance:.3g} S, "
                                   f"the AC run {ac_peak:.3g} S")
        results[f"pass_gm_{start}_us"] = transconductance * 1e6
        results[f"rejection_{start}_db"] = 20 * np.log10(passed / rejected)
    results["rejection_db"] = min(results[f"rejection_{start}_db"] for start in STARTS)
    return results


if __name__ == "__main__":
    report(measure)
