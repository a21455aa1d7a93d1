import numpy as np

from .table import MeasureError

POINTS_PER_PERIOD = 256


def _require(condition, message):
    if not condition:
        raise MeasureError(message)


def _arrays(scale, *columns):
    arrays = [np.asarray(column, float) for column in (scale, *columns)]
    _require(all(array.ndim == 1 and array.size == arrays[0].size for array in arrays),
             "columns differ in length")
    _require(arrays[0].size >= 2, "fewer than two points")
    _require(all(np.all(np.isfinite(array)) for array in arrays), "NaN or infinite value")
    _require(np.all(np.diff(arrays[0]) > 0), "scale is not strictly increasing")
    return arrays


def _at_log(frequency, gain, point):
    return float(np.interp(np.log(point), np.log(frequency), gain))


def _cutoff(frequency, gain):
    _require(frequency[0] > 0, "frequency must be positive")
    _require(frequency[0] <= 1e6 <= frequency[-1], "the sweep does not cover 1 MHz")
    reference = _at_log(frequency, gain, 1e6)
    target = reference - 3

    # first crossing above 1 MHz
    above = frequency > 1e6
    points = np.concatenate(([1e6], frequency[above]))
    values = np.concatenate(([reference], gain[above]))
    crossings = np.nonzero(values <= target)[0]
    _require(crossings.size > 0, "the gain never falls 3 dB below its 1 MHz value")
    index = crossings[0]
    low, high = np.log(points[index - 1]), np.log(points[index])
    fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
    return reference, float(np.exp(low + fraction * (high - low)))


def ac(frequency, gain_db):
    frequency, gain = _arrays(frequency, gain_db)
    reference, fc = _cutoff(frequency, gain)

    # passband ripple
    inside = np.nonzero((frequency > 1e6) & (frequency < fc))[0]
    peaks = [i for i in inside if gain[i] > gain[i - 1] and gain[i] >= gain[i + 1]]
    edge = max(frequency[peaks[-1]] if peaks else 0.0, 0.8 * fc, 1e6)
    band = gain[(frequency > 1e6) & (frequency < edge)]
    band = np.concatenate(([reference, _at_log(frequency, gain, edge)], band))
    ripple = band.max() - band.min()

    # stopband attenuation
    _require(frequency[-1] >= 3 * fc, "the sweep ends below three times the cutoff")
    stop = np.concatenate(([_at_log(frequency, gain, 3 * fc)], gain[frequency > 3 * fc]))
    return {"gain_db": reference, "fc_mhz": fc / 1e6, "ripple_db": ripple,
            "atten_db": reference - stop.max()}


def codes(frequency, gains):
    frequency, *gains = _arrays(frequency, *gains)
    passband, cutoffs = zip(*(_cutoff(frequency, gain) for gain in gains))
    figures = {f"fc{code}_mhz": fc / 1e6 for code, fc in enumerate(cutoffs, 1)}
    figures.update({f"ratio{code}": fc / cutoffs[0] for code, fc in enumerate(cutoffs[1:], 2)})

    # passband gain at 1 MHz, and its largest move from code 1
    figures.update({f"gain{code}_db": gain for code, gain in enumerate(passband, 1)})
    figures["gain_spread_db"] = max(abs(gain - passband[0]) for gain in passband[1:])
    return figures


def thd(time, vout, f0, periods):
    time, vout = _arrays(time, vout)
    _require(f0 > 0 and periods >= 1, "f0 and periods must be positive")
    span = periods / f0
    _require(time[-1] - time[0] >= span * (1 - 1e-9), f"the record is shorter than {periods} periods")

    # uniform grid over the last whole periods
    count = int(periods) * POINTS_PER_PERIOD
    grid = time[-1] - span + np.arange(count) * span / count
    spectrum = np.fft.rfft(np.interp(grid, time, vout)) * 2 / count
    harmonics = np.abs(spectrum[int(periods) * np.arange(1, 11)])
    _require(harmonics[0] > 0, "no fundamental")
    distortion = np.sqrt(np.sum(harmonics[1:] ** 2))
    return {"thd_db": 20 * np.log10(distortion / harmonics[0]), "vout_mvpp": 2e3 * harmonics[0]}


def _windows(time, voutp, voutn, period, label):
    step = period / POINTS_PER_PERIOD
    count = int(np.floor((time[-1] - time[0]) / step + 1e-6))
    _require(count >= POINTS_PER_PERIOD, f"the {label} is shorter than one period")
    grid = time[-1] - step * np.arange(count, 0, -1)
    positive = np.interp(grid, time, voutp)
    negative = np.interp(grid, time, voutn)

    # one-period sliding sums, the last window ends at the last point
    kernel = np.ones(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    rotation = np.exp(-2j * np.pi * np.arange(count) / POINTS_PER_PERIOD)
    common = np.convolve((positive + negative) / 2, kernel, "valid")
    tone = 2 * np.abs(np.convolve((positive - negative) * rotation, kernel, "valid"))
    return grid[:common.size] + period, common, tone


def settle(time, voutp, voutn, reference_time, reference_voutp, reference_voutn, event, f0,
           cm_window=0.020, tone_window=0.5, name="t_settle_ns"):
    time, voutp, voutn = _arrays(time, voutp, voutn)
    reference = _arrays(reference_time, reference_voutp, reference_voutn)
    _require(f0 > 0, "f0 must be positive")
    period = 1 / f0
    _require(time[0] <= event <= time[-1], "the event is outside the record")

    # targets from the last reference period
    _, common, tone = _windows(*reference, period, "reference")
    common_target, tone_target = common[-1], tone[-1]
    _require(tone_target > 0, "the reference has no tone")

    ends, common, tone = _windows(time, voutp, voutn, period, "record")
    keep = ends >= event
    _require(np.any(keep), "no whole period after the event")
    ends, common, tone = ends[keep], common[keep], tone[keep]

    # floor the tone because a dead output can read exactly zero
    common_error = common - common_target
    tone_error = 20 * np.log10(np.maximum(tone, 1e-15 * tone_target) / tone_target)
    good = (np.abs(common_error) <= cm_window) & (np.abs(tone_error) <= tone_window)

    notes = []
    if good[-1]:
        bad = np.nonzero(~good)[0]
        settled = ends[bad[-1] if bad.size else 0] - event
    else:
        settled = time[-1] - event + period
        notes.append(f"{name}: the record does not end at the reference values")
    figures = {name: settled * 1e9, f"{name}_cm_error_mv": common_error[-1] * 1e3,
               f"{name}_tone_error_db": tone_error[-1]}
    return figures, notes


def extremes(time, columns, event, name="vout"):
    _require(len(columns) > 0, "no columns")
    time, *columns = _arrays(time, *columns)
    _require(time[0] <= event < time[-1], "the event is outside the record")

    # the value at the event itself is interpolated so that a coarse step misses nothing
    after = time > event
    values = np.concatenate([np.append(np.interp(event, time, column), column[after]) for column in columns])
    return {f"{name}_low_mv": 1e3 * values.min(), f"{name}_high_mv": 1e3 * values.max()}


def worst(results, name):
    """The slowest of several settle results, whose notes all stand."""
    _require(len(results) > 0, "no records")
    slowest = max(results, key=lambda result: result[0][name])[0]
    notes = [note for _, found in results for note in found]
    return slowest, notes


def _integral(points, values):
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def _mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return _integral(points, np.interp(points, time, values)) / (stop - start)


def overshoot(time, values, step):
    time, values = _arrays(time, values)
    _require(time[0] < step < time[-1], "the step is outside the record")
    initial = _mean(time, values, step - 0.1 * (step - time[0]), step)
    final = _mean(time, values, time[-1] - 0.1 * (time[-1] - time[0]), time[-1])
    change = final - initial
    _require(abs(change) >= 1e-6, "no step between the initial and the final value")
    excess = np.max((values[time >= step] - final) * np.sign(change))
    return {"cm_overshoot_pct": 100 * max(excess, 0.0) / abs(change)}


def latch(time, columns, rest_until, threshold):
    _require(len(columns) > 0, "no columns")
    time, *columns = _arrays(time, *columns.values())
    _require(time[0] < rest_until < time[-1], "rest-until is outside the record")
    tail = time[-1] - 0.05 * (time[-1] - time[0])
    shifts = [abs(_mean(time, values, tail, time[-1]) - _mean(time, values, time[0], rest_until))
              for values in columns]
    return {"latched": int(max(shifts) > threshold), "latch_shift_mv": max(shifts) * 1e3}


def _noise_power(frequency, onoise, fmax):
    density = onoise ** 2
    inside = frequency < fmax
    points = np.append(frequency[inside], fmax)
    values = np.append(density[inside], np.interp(fmax, frequency, density))
    return _integral(points, values)


def noise(frequency, onoise, fmax):
    frequency, onoise = _arrays(frequency, onoise)
    _require(frequency[0] < fmax <= frequency[-1], "fmax is outside the sweep")
    return {"noise_uv": np.sqrt(_noise_power(frequency, onoise, fmax)) * 1e6}


def noise_devices(vectors, fmax, count=3, tolerance=0.01):
    """The devices with the largest shares of the output noise power up to fmax.

    ngspice names a device's output noise onoise_DEVICE and each of its generators
    onoise_DEVICE_GENERATOR, so a vector whose name extends another's is left out."""
    _require("frequency" in vectors and "onoise_spectrum" in vectors,
             "the noise plot lacks frequency or onoise_spectrum")
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = [name for name in names
               if not any(name[:index] in known for index, letter in enumerate(name) if letter == "_")]
    _require(len(devices) >= count, f"fewer than {count} devices in the noise plot")

    frequency, total, *spectra = _arrays(vectors["frequency"], vectors["onoise_spectrum"],
                                         *(vectors[name] for name in devices))
    _require(frequency[0] < fmax <= frequency[-1], "fmax is outside the sweep")
    powers = np.array([_noise_power(frequency, spectrum, fmax) for spectrum in spectra])
    whole = _noise_power(frequency, total, fmax)
    _require(whole > 0, "no output noise")

    # the device spectra must add up, or a generator was taken for a device
    _require(abs(powers.sum() / whole - 1) <= tolerance,
             f"the devices carry {100 * powers.sum() / whole:.1f}% of the output noise power")
    order = np.argsort(-powers, kind="stable")[:count]
    figures = {f"noise_share{rank}_pct": 100 * powers[index] / whole for rank, index in enumerate(order, 1)}
    notes = [f"noise_share{rank}_pct is {devices[index][len('onoise_'):]}" for rank, index in enumerate(order, 1)]
    return figures, notes


def deviation(nominal, sample, name="deviation_pct"):
    _require(nominal > 0, "the nominal value must be positive")
    return {name: 100 * abs(sample - nominal) / nominal}


def headroom(devices, supply, min_current=1e-6, switch_fraction=0.95, rest=None):
    """Smallest Vds - Vdsat of the MOS devices that carry current at rest and are not switches.

    A switch has its gate at the opposite rail from its bulk, so its gate-to-bulk
    voltage is the whole supply. Under a tone the devices are chosen at rest, so that
    triode resistors, which carry only signal current, stay out."""
    _require(supply > 0, "the supply must be positive")
    rest = devices if rest is None else rest
    chosen = [name for name, values in rest.items()
              if abs(values["ids"]) >= min_current
              and values["vgs"] + values["vsb"] < switch_fraction * supply]
    _require(len(chosen) > 0, "no device carries current")
    missing = [name for name in chosen if name not in devices]
    if missing:
        raise MeasureError(f"{len(missing)} devices of the rest point are missing, {missing[0]} first")
    worst = min(chosen, key=lambda name: devices[name]["vds"] - devices[name]["vdss"])
    margin = devices[worst]["vds"] - devices[worst]["vdss"]
    return ({"headroom_mv": 1e3 * margin, "headroom_devices": len(chosen)},
            [f"smallest Vds - Vdsat in {worst}"])
