import numpy as np

from .figures import _arrays, _require
from .table import MeasureError


def _complex(frequency, *pairs):
    frequency, *parts = _arrays(frequency, *(part for pair in pairs for part in pair))
    _require(frequency[0] > 0, "frequency must be positive")
    values = [parts[index] + 1j * parts[index + 1] for index in range(0, len(parts), 2)]
    return frequency, values


def _at(frequency, values, point):
    _require(frequency[0] <= point * (1 + 1e-9) and point <= frequency[-1] * (1 + 1e-9),
             f"{point:g} Hz is outside the sweep")
    index = int(np.argmin(np.abs(frequency - point)))
    _require(abs(frequency[index] / point - 1) < 1e-6, f"the sweep has no point at {point:g} Hz")
    return values[index]


def delay(frequency, y21, fc):
    """One-pole time constant that fits the phase of y21 at fc and 2 fc, against its lowest point."""
    frequency, (y21,) = _complex(frequency, y21)
    reference = y21[0]
    _require(abs(reference) > 0, "no transfer at the lowest frequency")
    omegas = 2 * np.pi * np.array([fc, 2 * fc])
    tangents = np.array([np.tan(np.angle(_at(frequency, y21, point) / reference)) for point in (fc, 2 * fc)])
    return float(-np.sum(omegas * tangents) / np.sum(omegas ** 2))


def transconductor(frequency, y21, y11, y22, ycm, fc):
    """Small-signal parameters of one pseudo-differential cell from its port admittances.

    Each pair is (real, imaginary), of the differential output current for a unit
    differential input (y21), the differential input current for the same drive (y11),
    the differential output current for a unit differential output (y22), and the
    output current of one side for a unit common-mode output (ycm)."""
    frequency, (forward, inward, outward, common) = _complex(frequency, y21, y11, y22, ycm)
    _require(frequency[0] <= 0.05 * fc, "the sweep starts above a twentieth of fc")
    omega = 2 * np.pi * fc
    gm = float(forward[0].real)
    _require(gm > 0, "the transconductance is not positive")
    return {"gm": gm,
            "tau": delay(frequency, (forward.real, forward.imag), fc),
            "go": float(outward[0].real),
            "gcm": float(common[0].real),
            "cin": float(_at(frequency, inward, fc).imag / omega),
            "cout": float(_at(frequency, outward, fc).imag / omega)}


def capacitance(frequency, current, point):
    """Capacitance of a branch driven by 1 V, from its current at one frequency."""
    frequency, (current,) = _complex(frequency, current)
    return float(_at(frequency, current, point).imag / (2 * np.pi * point))


def resistance(frequency, current):
    """Resistance of a branch driven by 1 V, from the real part of its current at the lowest frequency."""
    frequency, (current,) = _complex(frequency, current)
    _require(current[0].real > 0, "the branch conducts no current in phase with the drive")
    return float(1 / current[0].real)


def _cubic(voltage, current, span):
    """Coefficients of a polynomial to the third order, fitted by least squares within +-span of a DC sweep."""
    voltage, current = _arrays(voltage, current)
    _require(span > 0, "the span must be positive")
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    _require(np.sum(inside) >= 5, "fewer than five points within the span")
    _require(voltage[inside].min() < -0.9 * span and voltage[inside].max() > 0.9 * span,
             "the sweep does not cover the span on both sides")
    v, i = voltage[inside], current[inside]
    basis = np.column_stack([np.ones_like(v), v, v ** 2, v ** 3])
    return np.linalg.lstsq(basis, i, rcond=None)[0]


def compression(voltage, current, span):
    """v_L of i = gm v (1 - v^2 / (3 v_L |v_L|)), fitted by least squares within +-span of a DC sweep.

    A negative v_L stands for a characteristic that expands instead of compressing."""
    offset, linear, square, cubic = _cubic(voltage, current, span)
    _require(linear > 0, "the slope at the origin is not positive")
    _require(abs(cubic) * span ** 2 > 1e-6 * linear, "no third-order term within the span")
    return {"gm_dc": float(linear), "vl": float(-np.sign(cubic) * np.sqrt(linear / (3 * abs(cubic))))}


def conductance(frequency, current):
    """Real part of a transfer admittance at the lowest frequency."""
    frequency, (current,) = _complex(frequency, current)
    return float(current[0].real)


def even_order(voltage, current, span):
    """Square term of a current against a differential voltage, fitted within +-span with terms to the third order."""
    return float(_cubic(voltage, current, span)[2])


def common_mode_gain(common, current):
    """Relative change of a differential current per volt of input common mode, from a straight-line fit."""
    common, current = _arrays(common, current)
    _require(common[0] < 0 < common[-1], "the sweep does not straddle zero")
    slope, offset = np.polyfit(common, current, 1)
    _require(abs(offset) > 0, "no differential current at the centre of the sweep")
    return float(slope / offset)


def noise_fit(frequency, density):
    """White density and flicker corner of S(f) = S_w (1 + f_corner / f), fitted on the power density.

    Each point is weighted by its own power, so that every frequency counts alike in
    relative terms."""
    frequency, density = _arrays(frequency, density)
    _require(frequency[0] > 0, "frequency must be positive")
    _require(np.all(density > 0), "the density must be positive")
    power = density ** 2
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    _require(white > 0, "no white floor in the spectrum")
    return {"noise": float(np.sqrt(white)), "fcorner": float(max(flicker, 0.0) / white)}


def gain_error(frequency, model_db, transistor_db, fmax):
    """Largest magnitude difference from the first point up to fmax, fmax itself interpolated."""
    frequency, model_db, transistor_db = _arrays(frequency, model_db, transistor_db)
    _require(frequency[0] > 0, "frequency must be positive")
    _require(frequency[0] < fmax <= frequency[-1], "fmax is outside the sweep")
    difference = np.abs(model_db - transistor_db)
    end = np.interp(np.log(fmax), np.log(frequency), model_db - transistor_db)
    return float(max(np.max(difference[frequency <= fmax]), abs(end)))


def thd_level(vout_mvpp, thd_db, target_db):
    """Output level at which the THD reaches target_db, interpolated in dB against log level.

    The levels must rise, and the first crossing of the target counts."""
    vout_mvpp, thd_db = _arrays(vout_mvpp, thd_db)
    _require(np.all(vout_mvpp > 0), "levels must be positive")
    above = np.nonzero(thd_db >= target_db)[0]
    _require(above.size > 0, f"the THD never reaches {target_db} dB")
    index = above[0]
    _require(index > 0, f"the THD is at or above {target_db} dB already at the lowest level")
    low, high = np.log(vout_mvpp[index - 1]), np.log(vout_mvpp[index])
    fraction = (target_db - thd_db[index - 1]) / (thd_db[index] - thd_db[index - 1])
    return float(np.exp(low + fraction * (high - low)))


def dynamic_range(vout_mvpp, noise_uv):
    """Ratio in dB of a sine of vout_mvpp (peak to peak) to a noise of noise_uv rms."""
    if not (vout_mvpp > 0 and noise_uv > 0 and np.isfinite(vout_mvpp) and np.isfinite(noise_uv)):
        raise MeasureError("the level and the noise must be positive")
    return float(20 * np.log10(vout_mvpp * 1e3 / (2 * np.sqrt(2)) / noise_uv))


def ratio_db(value, reference):
    if not (value > 0 and reference > 0 and np.isfinite(value) and np.isfinite(reference)):
        raise MeasureError("both values must be positive")
    return float(20 * np.log10(value / reference))
