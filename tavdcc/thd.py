from .figures import report
from .spectrum import harmonic_dbc, harmonics, read_value, read_wrdata, thd_db, tone

PERIODS = 8


def measure(folder):
    frequency = read_value(folder / "thd_fin.txt")
    time, (current,) = read_wrdata(folder / "thd_tran.txt", 1)
    amplitudes = harmonics(time, current, frequency, PERIODS)
    gate_time, pairs = read_wrdata(folder / "thd_gates.txt", 2)
    gates = max(tone(gate_time, gates, frequency, PERIODS) for gates in pairs)
    return {"f0_mhz": frequency / 1e6, "out_peak_ua": amplitudes[1] * 1e6, "thd_db": thd_db(amplitudes),
            "hd2_dbc": harmonic_dbc(amplitudes, 2), "hd3_dbc": harmonic_dbc(amplitudes, 3),
            "vg_f0_mv": gates * 1e3}


if __name__ == "__main__":
    report(measure)
