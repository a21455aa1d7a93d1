import numpy as np
import pytest

from measure import MeasureError
from measure.tune import calibration, sidebands, tone_gain, tuned_ac

SUPPLY = 1.2


def step(time, at, high=SUPPLY, edge=50e-12):
    return high * np.clip((time - at) / edge, 0, 1)


def record(code=0b1011001, cal_at=100e-9, done_at=1.9e-6, end=2.5e-6):
    time = np.linspace(0, end, 25001)
    bits = [step(time, 1e-6) if code >> k & 1 else np.zeros_like(time) for k in range(7)]
    return time, step(time, cal_at), step(time, done_at), bits


def test_calibration_time_and_code():
    time, cal, done, bits = record()
    figures, notes = calibration(time, cal, done, bits, SUPPLY)
    assert figures["cal_ns"] == pytest.approx(1800, abs=1)
    assert figures["code"] == 0b1011001
    assert notes == []


def test_calibration_reads_the_bits_least_significant_first():
    time, cal, done, bits = record(code=0b0000001)
    assert calibration(time, cal, done, bits, SUPPLY)[0]["code"] == 1
    assert calibration(time, cal, done, bits[::-1], SUPPLY)[0]["code"] == 64


def test_calibration_counts_from_cal_not_from_the_record_start():
    time, cal, done, bits = record(cal_at=400e-9, done_at=1.2e-6)
    assert calibration(time, cal, done, bits, SUPPLY)[0]["cal_ns"] == pytest.approx(800, abs=1)


def test_calibration_without_cal_done_runs_to_the_end():
    time, cal, _, bits = record()
    figures, notes = calibration(time, cal, np.zeros_like(time), bits, SUPPLY)
    assert figures["cal_ns"] == pytest.approx(2400, abs=1)
    assert notes


def test_calibration_refuses_cal_done_high_at_the_start():
    time, cal, _, bits = record()
    with pytest.raises(MeasureError):
        calibration(time, cal, np.full_like(time, SUPPLY), bits, SUPPLY)


def test_calibration_refuses_a_bit_between_levels():
    time, cal, done, bits = record()
    bits[3] = np.full_like(time, SUPPLY / 2)
    with pytest.raises(MeasureError):
        calibration(time, cal, done, bits, SUPPLY)


def test_calibration_refuses_a_record_without_cal():
    time, _, done, bits = record()
    with pytest.raises(MeasureError):
        calibration(time, np.zeros_like(time), done, bits, SUPPLY)


def test_calibration_refuses_nan():
    time, cal, done, bits = record()
    cal[100] = np.nan
    with pytest.raises(MeasureError):
        calibration(time, cal, done, bits, SUPPLY)


def lowpass(fc, peak_db=0.0):
    frequency = np.logspace(6, 10, 801)
    x = frequency / fc
    gain = -10 * np.log10(1 + x ** 6) - 0.5 + peak_db * np.exp(-((np.log(x / 0.3)) / 0.2) ** 2)
    return frequency, gain


def test_tuned_ac_error_sign_and_size():
    assert tuned_ac(*lowpass(51.5e6), 50)["fc_err_pct"] == pytest.approx(3.0, abs=0.1)
    assert tuned_ac(*lowpass(97e6), 100)["fc_err_pct"] == pytest.approx(-3.0, abs=0.1)


def test_tuned_ac_peak():
    assert tuned_ac(*lowpass(50e6, 0.4), 50)["peak_db"] == pytest.approx(0.4, abs=0.03)
    assert tuned_ac(*lowpass(50e6), 50)["peak_db"] == pytest.approx(0.0, abs=0.01)


def test_tuned_ac_refuses_a_short_sweep():
    frequency, gain = lowpass(50e6)
    with pytest.raises(MeasureError):
        tuned_ac(frequency[:100], gain[:100], 50)


def tone_record(f0, lines, periods=64, harmonic=0.0):
    time = np.linspace(0, periods / f0, periods * 400 + 1)
    signal = 0.15 * np.sin(2 * np.pi * f0 * time) + harmonic * np.sin(6 * np.pi * f0 * time)
    for frequency, level_db in lines:
        signal += 0.15 * 10 ** (level_db / 20) * np.sin(2 * np.pi * frequency * time)
    return time, signal + 0.6


def test_sidebands_finds_the_largest_line():
    f0 = 10e6
    figures = sidebands(*tone_record(f0, [(f0 + 1.25e6, -70), (f0 - 2.5e6, -55)]), f0, 64)
    assert figures["sideband_dbc"] == pytest.approx(-55, abs=0.5)
    assert figures["sideband_mhz"] == pytest.approx(7.5, abs=0.2)
    figures = sidebands(*tone_record(f0, [(f0 + 1.25e6, -55), (f0 - 2.5e6, -70)]), f0, 64)
    assert figures["sideband_dbc"] == pytest.approx(-55, abs=0.5)
    assert figures["sideband_mhz"] == pytest.approx(11.25, abs=0.2)


def test_sidebands_leave_out_harmonics():
    f0 = 25e6
    figures = sidebands(*tone_record(f0, [(f0 + 3.125e6, -80)], harmonic=0.015), f0, 64)
    assert figures["sideband_dbc"] == pytest.approx(-80, abs=1)


def test_sidebands_refuse_a_short_record():
    with pytest.raises(MeasureError):
        sidebands(*tone_record(10e6, [], periods=16), 10e6, 64)


def test_tone_gain():
    f0 = 50e6
    time = np.linspace(0, 8 / f0, 4001)
    current = 25e-6 * np.sin(2 * np.pi * f0 * time)
    vout = 0.6 + 1e3 * 25e-6 * 10 ** (-3 / 20) * np.sin(2 * np.pi * f0 * time - 1)
    assert tone_gain(time, vout, current * 1e3, f0, 4)["tone_gain_db"] == pytest.approx(-3, abs=0.01)
    assert tone_gain(time, vout, current * 2e3, f0, 4)["tone_gain_db"] == pytest.approx(-9.02, abs=0.01)


def test_tone_gain_refuses_no_drive():
    f0 = 50e6
    time = np.linspace(0, 8 / f0, 4001)
    with pytest.raises(MeasureError):
        tone_gain(time, np.sin(2 * np.pi * f0 * time), np.zeros_like(time), f0, 4)
