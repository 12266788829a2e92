import numpy as np
import pytest

from tavdcc import codes, dr, function, thd, tuning
from tavdcc.spectrum import MeasurementError, bandpass, harmonic_dbc, harmonics, read_wrdata, rms_band, thd_db, tone


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def write_tran(path, time, *signals):
    np.savetxt(path, np.column_stack([column for signal in signals for column in (time, signal)]))


def write_ac(path, frequency, *responses):
    np.savetxt(path, np.column_stack([column for response in responses for column in (frequency, response.real, response.imag)]))


def biquad(frequency, f0, q, peak):
    s = 1j * frequency / f0
    return peak * (s / q) / (s * s + s / q + 1)


# HARMONICS
def test_harmonics_of_a_known_signal():
    f = 1.9e6
    time = uneven_time(18 / f, 18 * 600)
    signal = 3e-6 + 20e-6 * np.sin(2 * np.pi * f * time) + 0.2e-6 * np.cos(4 * np.pi * f * time) - 0.05e-6 * np.sin(6 * np.pi * f * time)
    amplitudes = harmonics(time, signal, f, 8)
    assert amplitudes[0] == pytest.approx(3e-6, rel=1e-3)
    assert amplitudes[1] == pytest.approx(20e-6, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.2e-6, rel=1e-2)
    assert amplitudes[3] == pytest.approx(0.05e-6, rel=1e-2)
    assert thd_db(amplitudes) == pytest.approx(10 * np.log10((0.2 ** 2 + 0.05 ** 2) / 20 ** 2), abs=0.1)
    assert harmonic_dbc(amplitudes, 3) == pytest.approx(20 * np.log10(0.05 / 20), abs=0.1)


def test_tone_ignores_a_coherent_neighbour():
    f = 1e6
    time = uneven_time(30e-6, 60000)
    signal = 1.0 * np.sin(2 * np.pi * f * time) + 0.25 * np.sin(2 * np.pi * 4.56 * f * time)
    assert tone(time, signal, f, 25) == pytest.approx(1.0, rel=1e-3)
    assert tone(time, signal, 4.56 * f, 114) == pytest.approx(0.25, rel=1e-2)


def test_harmonics_needs_the_whole_window():
    time = np.linspace(0, 2e-6, 1000)
    with pytest.raises(MeasurementError):
        harmonics(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 8)


# BANDPASS
@pytest.mark.parametrize("f0, q", [(0.7e6, 0.9), (1.9e6, 1.15), (3.3e6, 0.85)])
def test_bandpass_finds_f0_and_q(f0, q):
    frequency = np.logspace(np.log10(5e4), np.log10(5e7), 601)
    found_f0, found_q, peak = bandpass(frequency, np.abs(biquad(frequency, f0, q, 136e-6)))
    assert found_f0 == pytest.approx(f0, rel=3e-3)
    assert found_q == pytest.approx(q, rel=1e-2)
    assert peak == pytest.approx(136e-6, rel=1e-3)


def test_bandpass_refuses_a_peak_at_the_edge():
    frequency = np.logspace(5, 7, 200)
    with pytest.raises(MeasurementError):
        bandpass(frequency, 1 / frequency)


def test_tuning_reads_three_codes_in_order(tmp_path):
    frequency = np.logspace(np.log10(5e4), np.log10(5e7), 601)
    write_ac(tmp_path / "tuning_0.txt", frequency, biquad(frequency, 0.5e6, 1, 1e-4))
    write_ac(tmp_path / "tuning_16.txt", frequency, biquad(frequency, 1.9e6, 0.95, 1e-4))
    write_ac(tmp_path / "tuning_31.txt", frequency, biquad(frequency, 3.2e6, 1, 1e-4))
    figures = tuning.measure(tmp_path)
    assert figures["f0_min_mhz"] == pytest.approx(0.5, rel=3e-3)
    assert figures["f0_max_mhz"] == pytest.approx(3.2, rel=3e-3)
    assert figures["q_mid"] == pytest.approx(0.95, rel=1e-2)



@pytest.mark.parametrize("loud, quiet", [(0, 31), (31, 0)])
def test_tuning_takes_the_band_peak_under_feedthrough(tmp_path, loud, quiet):
    frequency = np.logspace(np.log10(5e4), np.log10(5e7), 601)
    centres = {0: 0.22e6, 16: 1.2e6, 31: 2.1e6}
    peaks = {0: 20e-6, 16: 120e-6, 31: 210e-6}
    # A term rising as f squared: 1.2 times the band peak at 50 MHz for one code, 0.5 times for another
    rise = {loud: 1.2, quiet: 0.5, 16: 0.1}
    for code in (0, 16, 31):
        hf = rise[code] * peaks[code] * (frequency / 5e7) ** 2
        write_ac(tmp_path / f"tuning_{code}.txt", frequency, biquad(frequency, centres[code], 1, peaks[code]) + hf)
    figures = tuning.measure(tmp_path)
    assert figures["f0_min_mhz"] == pytest.approx(0.22, rel=5e-3)
    assert figures["f0_max_mhz"] == pytest.approx(2.1, rel=5e-3)
    assert figures["q_mid"] == pytest.approx(1, rel=2e-2)
    assert figures["feedthrough_db"] == pytest.approx(20 * np.log10(1.2), abs=0.1)


@pytest.mark.parametrize("stop, mid", [(5e7, 25e6), (15e6, 1.9e6)], ids=["peak above the search", "sweep stops in the band"])
def test_tuning_refuses_a_peak_it_cannot_bound(tmp_path, stop, mid):
    frequency = np.logspace(np.log10(5e4), np.log10(stop), 601)
    for code, f0 in ((0, 0.5e6), (16, mid), (31, 3.2e6)):
        write_ac(tmp_path / f"tuning_{code}.txt", frequency, biquad(frequency, f0, 1, 1e-4))
    with pytest.raises(MeasurementError):
        tuning.measure(tmp_path)


# NOISE
def test_rms_band_of_white_noise():
    frequency = np.logspace(4, 8, 81)
    assert rms_band(frequency, np.full(81, 7e-12), 1e5, 1e7) == pytest.approx(7e-12 * np.sqrt(9.9e6), rel=1e-6)


def test_rms_band_needs_the_whole_band():
    with pytest.raises(MeasurementError):
        rms_band(np.logspace(5.5, 7, 20), np.ones(20), 1e5, 1e7)


# ONE PERCENT
@pytest.mark.parametrize("order", [1, -1])
def test_one_percent_amplitude_either_order(order):
    steps = np.array([0.1, 0.2, 0.3, 0.4])
    amplitudes = np.array([10e-6, 20e-6, 30e-6, 40e-6])
    distortion = -40 + 40 * np.log10(amplitudes / 25e-6)
    found = dr.one_percent_amplitude(steps[::order], amplitudes[::order], distortion[::order])
    assert found == pytest.approx(25e-6, rel=1e-6)


def test_one_percent_amplitude_ignores_a_collapsed_output():
    # The largest step gives a small, badly distorted output, which must not count as a small one
    steps = [0.05, 0.1, 0.2, 0.6]
    outputs = [10e-6, 20e-6, 40e-6, 8e-6]
    distortion = [-52, -46, -34, 3]
    found = dr.one_percent_amplitude(steps, outputs, distortion)
    assert 20e-6 < found < 40e-6


def test_one_percent_needs_a_crossing():
    with pytest.raises(MeasurementError):
        dr.one_percent_amplitude([0.1, 0.2], [1e-6, 2e-6], [-60, -50])
    with pytest.raises(MeasurementError):
        dr.one_percent_amplitude([0.1, 0.2], [1e-6, 2e-6], [-30, -20])
    with pytest.raises(MeasurementError):
        dr.one_percent_amplitude([0.1, 0.2], [1e-6], [-50, -30])


# BENCH FILES
NOISE_NAMES = ["frequency", "onoise_spectrum", "onoise_n.x1.x1.xb.xpair.xm1.nsg13_hv_nmos",
               "onoise_n.x1.x1.xb.xpair.xm1.nsg13_hv_nmos_idid", "onoise_n.xl.nr1", "onoise_n.xl.nr1_body thermal noise"]


def write_noise(path, filter_density, load_density, names=NOISE_NAMES, total=None):
    frequency = np.logspace(5, 7, 41)
    if total is None:
        total = np.hypot(filter_density, load_density)
    columns = [frequency, np.full(41, total), np.full(41, filter_density), np.full(41, filter_density),
               np.full(41, load_density), np.full(41, load_density)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def write_dr(folder, f, noise_density, crossing, steps, load_density=3e-12):
    write_noise(folder / "dr_noise.txt", noise_density, load_density)
    (folder / "core_devices.txt").write_text("x1.x1.xb.xpair.xm1 x1.x1.xb.xpair.xm1\n")
    (folder / "dr_noise_total.txt").write_text(f"{np.hypot(noise_density, load_density) * np.sqrt(9.9e6)}\n")
    (folder / "dr_fin.txt").write_text(f"{f}\n")
    (folder / "dr_amplitudes.txt").write_text(" ".join(f"{step:g}" for step in steps) + "\n")
    time = uneven_time(18 / f, 18 * 500)
    for step in steps:
        amplitude = 100e-6 * step
        third = amplitude * 0.01 * (amplitude / crossing) ** 2
        write_tran(folder / f"dr_tran_{step:g}.txt", time, amplitude * np.sin(2 * np.pi * f * time) + third * np.sin(6 * np.pi * f * time))


# BISECTION OF THE 1% POINT
def smooth(step):
    """Output and HD3 share of a filter whose THD rises through 1% at 0.3 V, at 100 uA per volt."""
    amplitude = 100e-6 * step
    return amplitude, 0.01 * (step / 0.3) ** 2


def clipped(step):
    """THD of -46 dB up to a clip at 0.33 V, then a collapsed output with -20 dB."""
    if step <= 0.33:
        return 100e-6 * step, 0.005
    return 12e-6, 0.1


def write_step(folder, name, f, step, curve):
    time = uneven_time(18 / f, 18 * 500)
    amplitude, share = curve(step)
    write_tran(folder / name, time, amplitude * np.sin(2 * np.pi * f * time) + amplitude * share * np.sin(6 * np.pi * f * time))


def start_bisection(folder, f, steps, curve):
    (folder / "dr_amplitudes.txt").write_text(" ".join(f"{step:g}" for step in steps) + "\n")
    for step in steps:
        write_step(folder, f"dr_tran_{step:g}.txt", f, step, curve)
    return climb(folder, f, curve)


def one_percent_of(folder, f):
    steps = dr.read_steps(folder)
    outputs, distortion = zip(*(dr.step_figures(folder, f, step) for step in steps))
    return dr.one_percent_amplitude(steps, outputs, distortion)


def climb(folder, f, curve):
    (folder / "dr_fin.txt").write_text(f"{f}\n")
    asked = []

    def simulate_step(amplitude, frequency):
        assert frequency == pytest.approx(f)
        asked.append(amplitude)
        write_step(folder, "dr_tran_step.txt", f, amplitude, curve)
    return simulate_step, asked


def test_fixed_steps_stop_at_the_first_over_one_percent(tmp_path):
    simulate_step, asked = climb(tmp_path, 1.9e6, smooth)
    steps = dr.step_up(tmp_path, simulate_step, (0.4, 0.15, 0.6, 0.25))
    # 0.4 is over 1% at a crossing of 0.3, so 0.6 is never run
    assert asked == [0.15, 0.25, 0.4]
    assert dr.read_steps(tmp_path) == steps == asked
    assert dr.refine(tmp_path, simulate_step)[-3:] == pytest.approx([0.325, 0.2875, 0.3062], abs=1e-4)
    assert one_percent_of(tmp_path, 1.9e6) == pytest.approx(30e-6, rel=5e-3)


def test_fixed_steps_stop_at_a_collapsed_step(tmp_path):
    simulate_step, asked = climb(tmp_path, 1.2e6, clipped)
    dr.step_up(tmp_path, simulate_step)
    assert asked == [0.15, 0.25, 0.4]


def test_fixed_steps_that_never_cross_leave_no_bracket(tmp_path):
    simulate_step, asked = climb(tmp_path, 1.9e6, smooth)
    dr.step_up(tmp_path, simulate_step, (0.05, 0.1, 0.15))
    assert asked == [0.05, 0.1, 0.15]
    with pytest.raises(MeasurementError):
        dr.refine(tmp_path, simulate_step)


def test_fixed_steps_over_one_percent_from_the_first_fail(tmp_path):
    simulate_step, asked = climb(tmp_path, 1.9e6, smooth)
    dr.step_up(tmp_path, simulate_step, (0.5, 0.6))
    assert asked == [0.5]
    with pytest.raises(MeasurementError):
        dr.refine(tmp_path, simulate_step)


def test_fixed_step_that_left_no_run_fails(tmp_path):
    climb(tmp_path, 1.9e6, smooth)
    with pytest.raises(MeasurementError):
        dr.step_up(tmp_path, lambda amplitude, frequency: None)


def test_bisection_narrows_a_smooth_crossing(tmp_path):
    f = 1.9e6
    simulate_step, asked = start_bisection(tmp_path, f, [0.1, 0.25, 0.4, 0.6], smooth)
    steps = dr.refine(tmp_path, simulate_step)
    # 0.25 to 0.4, then 0.325 over, 0.2875 under, 0.3063 over
    assert asked == pytest.approx([0.325, 0.2875, 0.3062], abs=1e-4)
    assert steps[-3:] == asked
    assert one_percent_of(tmp_path, f) == pytest.approx(30e-6, rel=5e-3)


def test_bisection_finds_the_clip_under_a_collapsed_step(tmp_path):
    f = 1.2e6
    simulate_step, asked = start_bisection(tmp_path, f, [0.1, 0.25, 0.4, 0.6], clipped)
    dr.refine(tmp_path, simulate_step)
    assert asked == pytest.approx([0.325, 0.3625, 0.3438], abs=1e-4)
    # The fixed steps alone stop at the output of 0.25 V, 2.3 dB under the clip
    coarse = dr.one_percent_amplitude([0.25, 0.4], [25e-6, 12e-6], [-46, -20])
    assert coarse == pytest.approx(25e-6)
    assert 32e-6 < one_percent_of(tmp_path, f) < 34e-6


def test_bisection_fails_on_a_step_that_left_no_run(tmp_path):
    simulate_step, asked = start_bisection(tmp_path, 1.9e6, [0.1, 0.25, 0.4], smooth)
    with pytest.raises(MeasurementError):
        dr.refine(tmp_path, lambda amplitude, frequency: None)


def test_bisection_needs_a_bracket(tmp_path):
    simulate_step, asked = start_bisection(tmp_path, 1.9e6, [0.05, 0.1, 0.15], smooth)
    with pytest.raises(MeasurementError):
        dr.refine(tmp_path, simulate_step)
    assert asked == []


def test_steps_listed_twice_are_refused(tmp_path):
    start_bisection(tmp_path, 1.9e6, [0.1, 0.25, 0.25], smooth)
    with pytest.raises(MeasurementError):
        dr.read_steps(tmp_path)


def test_noise_groups_leave_out_the_load(tmp_path):
    write_noise(tmp_path / "n.txt", 7e-12, 5e-12)
    frequency, total, devices = dr.read_noise(tmp_path / "n.txt")
    assert sorted(devices) == ["n.x1.x1.xb.xpair.xm1.nsg13_hv_nmos", "n.xl.nr1"]
    squares = dr.group_noise(frequency, total, devices)
    assert np.sqrt(squares["pair_b"]) == pytest.approx(7e-12 * np.sqrt(9.9e6), rel=1e-6)
    assert np.sqrt(squares["load"]) == pytest.approx(5e-12 * np.sqrt(9.9e6), rel=1e-6)


def test_noise_groups_refuse_a_stranger_or_a_gap(tmp_path):
    names = NOISE_NAMES[:2] + ["onoise_n.zz.m1.nsg13_hv_nmos"] + NOISE_NAMES[3:]
    write_noise(tmp_path / "a.txt", 7e-12, 5e-12, names=names)
    with pytest.raises(MeasurementError):
        dr.group_noise(*dr.read_noise(tmp_path / "a.txt"))
    write_noise(tmp_path / "b.txt", 7e-12, 5e-12, total=20e-12)
    with pytest.raises(MeasurementError):
        dr.group_noise(*dr.read_noise(tmp_path / "b.txt"))
    (tmp_path / "c.txt").write_text("frequency onoise_spectrum\n1 2 3\n")
    with pytest.raises(MeasurementError):
        dr.read_noise(tmp_path / "c.txt")


def test_dynamic_range_of_known_files(tmp_path):
    write_dr(tmp_path, 1.9e6, 7e-12, 30e-6, [0.15, 0.25, 0.35, 0.45, 0.6, 0.8])
    figures = dr.measure(tmp_path)
    assert figures["i_1pct_peak_ua"] == pytest.approx(30, rel=1e-2)
    assert figures["dr_db"] == pytest.approx(20 * np.log10(30e-6 / np.sqrt(2) / (7e-12 * np.sqrt(9.9e6))), abs=0.1)


def test_noise_of_drawn_fingers_joins_its_schematic_device():
    devices = {"n.x1.x1.xb.x10.nsg13_hv_nmos": np.full(3, 3e-12), "n.x1.x1.xb.x11.nsg13_hv_nmos": np.full(3, 4e-12),
               "n.xl.nr1": np.full(3, 1e-12)}
    names = {"x1.x1.xb.x10": "x1.x1.xb.xpair.xm1", "x1.x1.xb.x11": "x1.x1.xb.xpair.xm1"}
    renamed = dr.schematic_names(devices, names)
    assert sorted(renamed) == ["n.x1.x1.xb.xpair.xm1.nsg13_hv_nmos", "n.xl.nr1"]
    assert renamed["n.x1.x1.xb.xpair.xm1.nsg13_hv_nmos"] == pytest.approx(np.full(3, 5e-12))


def test_dynamic_range_fails_without_the_device_map(tmp_path):
    write_dr(tmp_path, 1.9e6, 7e-12, 30e-6, [0.15, 0.25, 0.35])
    (tmp_path / "core_devices.txt").unlink()
    with pytest.raises(MeasurementError):
        dr.measure(tmp_path)


def test_dynamic_range_fails_on_a_missing_run(tmp_path):
    write_dr(tmp_path, 1.9e6, 7e-12, 30e-6, [0.15, 0.25, 0.35])
    (tmp_path / "dr_tran_0.25.txt").unlink()
    with pytest.raises(MeasurementError):
        dr.measure(tmp_path)


def test_dynamic_range_fails_on_disagreeing_noise(tmp_path):
    write_dr(tmp_path, 1.9e6, 7e-12, 30e-6, [0.15, 0.25, 0.35])
    (tmp_path / "dr_noise_total.txt").write_text("1e-6\n")
    with pytest.raises(MeasurementError):
        dr.measure(tmp_path)


def test_thd_of_known_files(tmp_path):
    f = 1.2e6
    time = uneven_time(18 / f, 18 * 400)
    write_tran(tmp_path / "thd_tran.txt", time, 30e-6 * np.sin(2 * np.pi * f * time) + 0.3e-6 * np.sin(4 * np.pi * f * time))
    (tmp_path / "thd_fin.txt").write_text("1200000\n")
    pair_a = 2e-3 * np.sin(2 * np.pi * f * time + 0.3) + 0.5e-3 * np.sin(4 * np.pi * f * time)
    pair_b = 0.7e-3 * np.sin(2 * np.pi * f * time)
    write_tran(tmp_path / "thd_gates.txt", time, pair_a, pair_b)
    figures = thd.measure(tmp_path)
    assert figures["vg_f0_mv"] == pytest.approx(2, rel=1e-3)
    write_tran(tmp_path / "thd_gates.txt", time, pair_b, pair_a)
    assert thd.measure(tmp_path)["vg_f0_mv"] == pytest.approx(2, rel=1e-3)
    assert figures["thd_db"] == pytest.approx(-40, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["out_peak_ua"] == pytest.approx(30, rel=1e-3)


def test_thd_fails_on_garbled_files(tmp_path):
    (tmp_path / "thd_fin.txt").write_text("1200000\n")
    (tmp_path / "thd_tran.txt").write_text("0 1 0\n1e-9 nan 1e-9\n")
    with pytest.raises(MeasurementError):
        thd.measure(tmp_path)
    (tmp_path / "thd_fin.txt").write_text("")
    with pytest.raises(MeasurementError):
        thd.measure(tmp_path)


def write_function(folder, f, passed, rejected, ac_peak, dead=None):
    time = uneven_time(29e-6 + 25 / f, 40000)[1:]
    for name, starts in function.RUNS:
        signals = []
        for start in starts:
            scale = 1e-4 if start == dead else 1.0
            signal = passed * np.sin(2 * np.pi * f * time) + rejected * np.sin(2 * np.pi * 4.56 * f * time)
            # The start from VSS rejects a little less, so the figure must be the worst of the four
            if start == "from_vss":
                signal = signal + rejected * 0.5 * np.sin(2 * np.pi * 4.56 * f * time)
            signals.append(scale * signal)
        write_tran(folder / name, time, *signals)
    (folder / "function_fin.txt").write_text(f"{f}\n")
    (folder / "function_ac_peak.txt").write_text(f"{ac_peak}\n")


def test_function_rejection_is_the_worst_start(tmp_path):
    write_function(tmp_path, 1.9e6, 13.6e-6, 3.4e-6, 136e-6)
    figures = function.measure(tmp_path)
    assert figures["rejection_ramp_db"] == pytest.approx(20 * np.log10(4), abs=0.05)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(13.6 / 5.1), abs=0.05)
    assert figures["pass_gm_ramp_us"] == pytest.approx(136, rel=1e-2)


@pytest.mark.parametrize("dead", ["from_vdd", "late_iref"])
def test_function_fails_when_a_start_leaves_the_filter_dead(tmp_path, dead):
    write_function(tmp_path, 1.9e6, 13.6e-6, 3.4e-6, 136e-6, dead=dead)
    with pytest.raises(MeasurementError):
        function.measure(tmp_path)


def test_function_fails_on_a_missing_column(tmp_path):
    write_function(tmp_path, 1.9e6, 13.6e-6, 3.4e-6, 136e-6)
    data = np.loadtxt(tmp_path / "function_forced_vss.txt")
    np.savetxt(tmp_path / "function_forced_vss.txt", data[:, :1])
    with pytest.raises(MeasurementError):
        function.measure(tmp_path)


def test_read_wrdata_refuses_a_wrong_width(tmp_path):
    np.savetxt(tmp_path / "a.txt", np.ones((4, 3)))
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "a.txt", 1)
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "missing.txt", 1)


# CODE SWEEP
@pytest.mark.parametrize("code, f0, q", [(3, 0.7e6, 0.9), (27, 6.2e6, 1.15)])
def test_code_sweep_reads_its_code(tmp_path, code, f0, q):
    frequency = np.logspace(np.log10(50e3), np.log10(50e6), 1201)
    write_ac(tmp_path / "code_ac.txt", frequency, biquad(frequency, f0, q, 2e-4))
    figures = codes.measure(tmp_path, code)
    assert set(figures) == {f"f0_code{code:02d}_mhz", f"q_code{code:02d}"}
    assert figures[f"f0_code{code:02d}_mhz"] == pytest.approx(f0 / 1e6, rel=2e-3)
    assert figures[f"q_code{code:02d}"] == pytest.approx(q, rel=1e-2)


def test_code_sweep_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasurementError):
        codes.measure(tmp_path, 15)
