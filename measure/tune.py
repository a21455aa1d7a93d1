import numpy as np

from .figures import _arrays, _cutoff, _require

# a logic level must lie within this share of the supply from its rail
LEVEL_MARGIN = 0.2


def _rise(time, values, threshold, after):
    """Time of the first upward crossing of threshold after the given time, or None."""
    index = np.nonzero((time[1:] > after) & (values[:-1] < threshold) & (values[1:] >= threshold))[0]
    if index.size == 0:
        return None
    i = index[0]
    fraction = (threshold - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def calibration(time, cal, cal_done, bits, supply):
    """Calibration time from cal rising to cal_done rising, and the trim code at the record's end.

    bits holds the trim nets with the least significant first. A record in which cal_done
    never rises gives the time to its end and a note, so that the row fails on the figure."""
    time, cal, cal_done, *bits = _arrays(time, cal, cal_done, *bits)
    _require(supply > 0, "the supply must be positive")
    _require(len(bits) > 0, "no trim bits")
    threshold = supply / 2
    _require(cal[0] < threshold, "cal is high at the start of the record")

    start = _rise(time, cal, threshold, time[0])
    _require(start is not None, "cal never rises")
    _require(cal[-1] >= threshold, "cal falls again before the end of the record")
    _require(cal_done[np.searchsorted(time, start)] < threshold, "cal_done is high when cal rises")

    notes = []
    done = _rise(time, cal_done, threshold, start)
    if done is None:
        done = float(time[-1])
        notes.append("cal_done does not rise within the record")

    code = 0
    for weight, bit in enumerate(bits):
        level = bit[-1] / supply
        _require(level <= LEVEL_MARGIN or level >= 1 - LEVEL_MARGIN,
                 f"trim bit {weight} ends at {bit[-1]:.3f} V, not at a logic level")
        code += (level >= 1 - LEVEL_MARGIN) << weight
    return {"cal_ns": (done - start) * 1e9, "code": float(code)}, notes


def tuned_ac(frequency, gain_db, target_mhz):
    """Cutoff error against its target, and the peak of the passband above its 1 MHz gain."""
    frequency, gain = _arrays(frequency, gain_db)
    _require(target_mhz > 0, "the target must be positive")
    reference, fc = _cutoff(frequency, gain)

    # peaking between a tenth of the cutoff and the cutoff
    band = (frequency >= 0.1 * fc) & (frequency <= fc)
    _require(np.any(band), "no point between a tenth of the cutoff and the cutoff")
    return {"fc_err_pct": 100 * (fc / 1e6 / target_mhz - 1), "peak_db": float(gain[band].max() - reference)}


def sidebands(time, vout, f0, periods, harmonics=5):
    """Largest spectral line of the record other than DC and the tone's harmonics, in dB below the tone.

    The record's last whole periods are taken on a uniform grid under a Blackman-Harris window,
    and the bins within the window's main lobe of DC and of each harmonic are left out."""
    time, vout = _arrays(time, vout)
    _require(f0 > 0 and periods >= 8, "f0 must be positive and the record at least 8 periods")
    span = periods / f0
    _require(time[-1] - time[0] >= span * (1 - 1e-9), f"the record is shorter than {periods} periods")

    count = int(periods) * 64
    grid = time[-1] - span + np.arange(count) * span / count
    samples = np.interp(grid, time, vout)
    n = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * n / count) + 0.14128 * np.cos(4 * np.pi * n / count)
              - 0.01168 * np.cos(6 * np.pi * n / count))
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window))

    # bins of the tone and its harmonics sit at multiples of the period count
    lobe = 4
    keep = np.ones(spectrum.size, bool)
    keep[:lobe + 1] = False
    for order in range(1, harmonics + 1):
        centre = order * int(periods)
        keep[max(centre - lobe, 0):centre + lobe + 1] = False
    tone = spectrum[int(periods) - 1:int(periods) + 2].max()
    _require(tone > 0, "no tone")
    _require(np.any(keep), "no bin left beside the tone")
    worst = int(np.argmax(np.where(keep, spectrum, 0)))
    return {"sideband_dbc": 20 * np.log10(spectrum[worst] / tone), "sideband_mhz": worst / span / 1e6}


def tone_gain(time, vout, current, f0, periods):
    """Gain of a tone from input current to output current, both as records of one quantity, in dB."""
    time, vout, current = _arrays(time, vout, current)
    _require(f0 > 0 and periods >= 1, "f0 and periods must be positive")
    span = periods / f0
    _require(time[-1] - time[0] >= span * (1 - 1e-9), f"the record is shorter than {periods} periods")
    count = int(periods) * 256
    grid = time[-1] - span + np.arange(count) * span / count
    output = np.abs(np.fft.rfft(np.interp(grid, time, vout))[int(periods)])
    drive = np.abs(np.fft.rfft(np.interp(grid, time, current))[int(periods)])
    _require(drive > 0, "no input tone")
    return {"tone_gain_db": 20 * np.log10(output / drive)}
