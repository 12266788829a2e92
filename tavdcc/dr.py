import re

import numpy as np

from .figures import report
from .probes import read_devices
from .spectrum import MeasurementError, harmonics, read_value, read_wrdata, rms_band, thd_db

PERIODS = 8
ONE_PERCENT_DB = -40.0
BAND = (1e5, 1e7)
# Peak differential input steps, in rising order; the first lies well under 1% THD at every corner
FIXED_STEPS = (0.15, 0.25, 0.4, 0.6)
# Halvings of the bracket around the 1% point after the fixed steps
BISECTIONS = 3
# Bisection amplitudes are rounded to this, so that each names its own file
AMPLITUDE_GRID = 1e-4

# NOISE GROUPS
# Device paths below the bench's filter instance X1, in the order they are tried
GROUPS = (
    ("pair_b", r"^[a-z]\.x1\.x1\.xb\.xpair\."),
    ("pair_a", r"^[a-z]\.x1\.x1\.xa\.xpair\."),
    ("followers_b", r"^[a-z]\.x1\.x1\.xb\.xconveyor\.xm(tail|fy|fx|fd|fo)[12]\."),
    ("copies_b", r"^[a-z]\.x1\.x1\.xb\."),
    ("conveyor_a", r"^[a-z]\.x1\.x1\.xa\."),
    ("references", r"^[a-z]\.x1\.x1\."),
    ("source", r"^[a-z]\.x1\."),
    ("load", r"^[a-z]\.xl\."),
)


def one_percent_amplitude(steps, outputs, thd):
    """Output amplitude where THD first rises through 1% as the input steps up.

    Taken in the order of the input steps, not of the outputs, since an output that
    collapses at a large input must not count as a small one. Interpolated in log
    output amplitude against dB between the last step below and the first above, where
    the output still rises between them; otherwise the output of the last step below.
    """
    steps = np.asarray(steps, float)
    outputs = np.asarray(outputs, float)
    thd = np.asarray(thd, float)
    if not steps.size == outputs.size == thd.size or steps.size < 2:
        raise MeasurementError("steps, outputs and THD differ in number or are fewer than two")
    order = np.argsort(steps)
    steps, outputs, thd = steps[order], outputs[order], thd[order]
    first = int(np.searchsorted(steps, bracket(steps, thd)[1]))
    # A step past the clip gives less output than the one below it, and no curve to follow
    if outputs[first] <= outputs[first - 1]:
        return float(outputs[first - 1])
    x = np.log(outputs[first - 1:first + 1])
    y = thd[first - 1:first + 1]
    return float(np.exp(x[0] + (ONE_PERCENT_DB - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def read_noise(path):
    """Frequency, total output spectrum and each device's spectrum from a wrdata file with names.

    ngspice writes names that hold spaces (a resistor's 'body thermal noise'), so a word that
    does not start a vector name belongs to the one before it.
    """
    try:
        with open(path) as handle:
            words = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    names = []
    for word in words:
        if word.startswith(("onoise", "inoise", "frequency")) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    if len(names) != data.shape[1] or data.shape[0] < 2 or names[0] != "frequency":
        raise MeasurementError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a number")
    frequency = data[:, 0]
    if "onoise_spectrum" not in names:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    total = data[:, names.index("onoise_spectrum")]
    # A device's own spectrum has no part name after it; its parts carry one
    devices = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if " " in name or any(other != device and device.startswith(other + "_") for other in devices):
            continue
        devices[device] = data[:, index]
    return frequency, total, devices


def schematic_names(devices, names):
    """Each device's spectrum under its schematic name, since the drawn core names its fingers its own way.

    A device is named as prefix.path.inner (n.x1.x1.xb.x10.nsg13_hv_nmos); the path is looked up in the
    map of the core's devices, and one that is not there keeps its name.
    """
    renamed = {}
    for device, density in devices.items():
        prefix, _, rest = device.partition(".")
        path, _, inner = rest.rpartition(".")
        name = f"{prefix}.{names.get(path, path)}.{inner}" if path else device
        renamed[name] = renamed.get(name, 0) + density ** 2
    return {name: np.sqrt(power) for name, power in renamed.items()}


def group_noise(frequency, total, devices):
    """Mean-square noise over the band by group; the devices must add up to the total."""
    squares = {name: 0.0 for name, _ in GROUPS}
    summed = np.zeros_like(total)
    for device, density in devices.items():
        for name, pattern in GROUPS:
            if re.search(pattern, device):
                squares[name] += rms_band(frequency, density, *BAND) ** 2
                break
        else:
            raise MeasurementError(f"device {device} is in no noise group")
        summed += density ** 2
    if not np.allclose(np.sqrt(summed), total, rtol=0.02, atol=0):
        raise MeasurementError("the devices' noise does not add up to the total")
    return squares


def read_steps(folder):
    """Peak differential input amplitudes of every run so far, fixed steps and bisections."""
    try:
        steps = [float(word) for word in open(folder / "dr_amplitudes.txt").read().split()]
    except (OSError, ValueError) as error:
        raise MeasurementError(f"dr_amplitudes.txt: {error}") from None
    if len(steps) < 2:
        raise MeasurementError("fewer than two amplitude steps")
    if len(set(steps)) != len(steps):
        raise MeasurementError("an amplitude step is listed twice")
    return steps


def step_figures(folder, frequency, step):
    """Output amplitude at f0 and THD in dB of the run at one input step."""
    time, (current,) = read_wrdata(folder / f"dr_tran_{step:g}.txt", 1)
    amplitudes = harmonics(time, current, frequency, PERIODS)
    return amplitudes[1], thd_db(amplitudes)


def bracket(steps, distortion):
    """The last step under 1% THD and the first over it, in the order of the input steps."""
    order = np.argsort(steps)
    steps = np.asarray(steps, float)[order]
    distortion = np.asarray(distortion, float)[order]
    above = np.nonzero(distortion >= ONE_PERCENT_DB)[0]
    if above.size == 0:
        raise MeasurementError(f"THD stays below 1% up to the step {steps[-1]:.3g}")
    if above[0] == 0:
        raise MeasurementError(f"THD is above 1% already at the step {steps[0]:.3g}")
    return float(steps[above[0] - 1]), float(steps[above[0]])


def run_step(folder, simulate_step, amplitude, frequency, steps):
    """One input step: its run, kept as dr_tran_AMPLITUDE.txt and listed in dr_amplitudes.txt; its THD."""
    run = folder / "dr_tran_step.txt"
    run.unlink(missing_ok=True)
    simulate_step(amplitude, frequency)
    if not run.exists():
        raise MeasurementError(f"the step at {amplitude:g} V left no run")
    run.rename(folder / f"dr_tran_{amplitude:g}.txt")
    steps.append(amplitude)
    (folder / "dr_amplitudes.txt").write_text(" ".join(f"{step:g}" for step in steps) + "\n")
    return step_figures(folder, frequency, amplitude)[1]


def step_up(folder, simulate_step, fixed=FIXED_STEPS):
    """The fixed input steps in rising order, up to the first at or over 1% THD.

    The steps past the clip are the slowest runs and say nothing of the 1% point, so the
    first step over it ends the climb; at most len(fixed) runs. simulate_step(amplitude,
    frequency) must write the run of that step as dr_tran_step.txt.
    """
    frequency = read_value(folder / "dr_fin.txt")
    steps = []
    for amplitude in sorted(fixed):
        if run_step(folder, simulate_step, amplitude, frequency, steps) >= ONE_PERCENT_DB:
            break
    return steps


def refine(folder, simulate_step, count=BISECTIONS):
    """Halve the bracket around the 1% point a fixed number of times.

    The fixed steps are coarse where the class-A clip makes THD jump, and interpolating
    across the jump lands well below the real 1% output. simulate_step(amplitude, frequency)
    must write the run of that step as dr_tran_step.txt. Each new step is appended to
    dr_amplitudes.txt.
    """
    frequency = read_value(folder / "dr_fin.txt")
    steps = read_steps(folder)
    distortion = [step_figures(folder, frequency, step)[1] for step in steps]
    for _ in range(count):
        low, high = bracket(steps, distortion)
        middle = AMPLITUDE_GRID * round((low + high) / 2 / AMPLITUDE_GRID)
        if middle <= low or middle >= high:
            break
        distortion.append(run_step(folder, simulate_step, middle, frequency, steps))
    return steps


def filter_noise(folder, spectrum="dr_noise.txt", total="dr_noise_total.txt"):
    """The filter's output noise in A rms over BAND with the load's own left out, and the squares of
    each group, from a .noise run's spectra and ngspice's own total, which must agree."""
    noise_total = read_value(folder / total)
    noise_frequency, density, devices = read_noise(folder / spectrum)
    noise = rms_band(noise_frequency, density, *BAND)
    if not 0.8 < noise / noise_total < 1.25:
        raise MeasurementError(f"integrated noise {noise:.3g} A disagrees with ngspice's {noise_total:.3g} A")
    devices = schematic_names(devices, read_devices(folder / "core_devices.txt"))
    squares = group_noise(noise_frequency, density, devices)
    # The load's own noise is left out
    rest = np.sqrt(max(noise ** 2 - squares["load"], 0.0))
    if rest <= 0:
        raise MeasurementError("no noise left once the load is taken out")
    return rest, squares


def measure(folder):
    frequency = read_value(folder / "dr_fin.txt")
    noise, squares = filter_noise(folder)
    steps = read_steps(folder)
    outputs, distortion = zip(*(step_figures(folder, frequency, step) for step in steps))
    peak = one_percent_amplitude(steps, outputs, distortion)
    results = {"noise_na": noise * 1e9, "noise_load_na": np.sqrt(squares["load"]) * 1e9}
    for name, _ in GROUPS:
        if name != "load":
            results[f"noise_{name}_na"] = np.sqrt(squares[name]) * 1e9
    results.update({"i_1pct_peak_ua": peak * 1e6, "dr_db": 20 * np.log10(peak / np.sqrt(2) / noise)})
    return results


if __name__ == "__main__":
    report(measure)
