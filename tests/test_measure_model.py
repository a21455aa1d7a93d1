import numpy as np
import pytest

from measure import MeasureError
from measure import model as fit

FC = 50e6


def grid(fc=FC):
    return fc / 50 * np.arange(1, 101)


def pair(values):
    return values.real, values.imag


def cell(frequency, gm=1.25e-3, tau=40e-12, go=6e-6, gcm=2.7e-3, cin=0.12e-12, cout=0.75e-12):
    omega = 2 * np.pi * frequency
    return (pair(gm / (1 + 1j * omega * tau)), pair(1j * omega * cin), pair(go + 1j * omega * cout),
            pair(gcm + 1j * omega * cout))


# block bench parameters

def test_transconductor_known_cell():
    frequency = grid()
    found = fit.transconductor(frequency, *cell(frequency), FC)
    assert found["gm"] == pytest.approx(1.25e-3 / (1 + (2 * np.pi * 1e6 * 40e-12) ** 2), rel=1e-9)
    assert found["tau"] == pytest.approx(40e-12, rel=1e-3)
    assert found["go"] == pytest.approx(6e-6, rel=1e-9)
    assert found["gcm"] == pytest.approx(2.7e-3, rel=1e-9)
    assert found["cin"] == pytest.approx(0.12e-12, rel=1e-9)
    assert found["cout"] == pytest.approx(0.75e-12, rel=1e-9)


@pytest.mark.parametrize("tau", [20e-12, 80e-12])
def test_delay_follows_the_pole(tau):
    frequency = grid()
    y21 = 1e-3 / (1 + 2j * np.pi * frequency * tau)
    assert fit.delay(frequency, pair(y21), FC) == pytest.approx(tau, rel=1e-3)


def test_delay_of_a_lead_is_negative():
    frequency = grid()
    y21 = 1e-3 * (1 + 2j * np.pi * frequency * 30e-12)
    assert fit.delay(frequency, pair(y21), FC) < 0


def test_delay_at_code_5_grid():
    frequency = grid(5 * FC)
    y21 = 6e-3 / (1 + 2j * np.pi * frequency * 35e-12)
    assert fit.delay(frequency, pair(y21), 5 * FC) == pytest.approx(35e-12, rel=1e-3)


def test_inverted_cell_fails():
    frequency = grid()
    forward, *others = cell(frequency)
    with pytest.raises(MeasureError):
        fit.transconductor(frequency, (-forward[0], -forward[1]), *others, FC)


def test_grid_without_fc_fails():
    frequency = FC / 49.5 * np.arange(1, 100)
    with pytest.raises(MeasureError):
        fit.transconductor(frequency, *cell(frequency), FC)


def test_grid_starting_high_fails():
    frequency = FC / 10 * np.arange(1, 21)
    with pytest.raises(MeasureError):
        fit.transconductor(frequency, *cell(frequency), FC)


def test_garbled_admittance_fails():
    frequency = grid()
    forward, *others = cell(frequency)
    real = forward[0].copy()
    real[10] = np.nan
    with pytest.raises(MeasureError):
        fit.transconductor(frequency, (real, forward[1]), *others, FC)
    with pytest.raises(MeasureError):
        fit.transconductor(frequency[:-1], *cell(frequency), FC)


def test_capacitance_and_resistance():
    frequency = grid()
    current = 1 / 2.9 + 2j * np.pi * frequency * 0.56e-12
    assert fit.capacitance(frequency, pair(current), FC) == pytest.approx(0.56e-12, rel=1e-9)
    assert fit.resistance(frequency, pair(current)) == pytest.approx(2.9, rel=1e-9)
    with pytest.raises(MeasureError):
        fit.resistance(frequency, pair(2j * np.pi * frequency * 1e-12))


# compression

@pytest.mark.parametrize("vl", [0.6, -1.2])
def test_compression_known_curve(vl):
    voltage = np.linspace(-0.3, 0.3, 61)
    current = 1.25e-3 * voltage * (1 - voltage ** 2 / (3 * vl * abs(vl))) + 2e-6
    found = fit.compression(voltage, current, 0.15)
    assert found["vl"] == pytest.approx(vl, rel=1e-6)
    assert found["gm_dc"] == pytest.approx(1.25e-3, rel=1e-9)


def test_compression_needs_the_span():
    voltage = np.linspace(0, 0.3, 31)
    with pytest.raises(MeasureError):
        fit.compression(voltage, 1e-3 * voltage, 0.15)


def test_compression_of_a_line_fails():
    voltage = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasureError):
        fit.compression(voltage, 1e-3 * np.round(voltage, 12), 0.15)


def test_compression_of_a_falling_curve_fails():
    voltage = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasureError):
        fit.compression(voltage, -1e-3 * voltage * (1 - voltage ** 2), 0.15)


# noise

def test_noise_fit_known_spectrum():
    frequency = np.logspace(6, 8, 21)
    density = 16e-12 * np.sqrt(1 + 5e6 / frequency)
    found = fit.noise_fit(frequency, density)
    assert found["noise"] == pytest.approx(16e-12, rel=1e-6)
    assert found["fcorner"] == pytest.approx(5e6, rel=1e-6)


def test_noise_fit_white():
    frequency = np.logspace(6, 8, 21)
    found = fit.noise_fit(frequency, np.full(frequency.size, 12e-12))
    assert found["noise"] == pytest.approx(12e-12, rel=1e-9)
    assert found["fcorner"] == pytest.approx(0, abs=1e-3)


def test_noise_fit_zero_density_fails():
    frequency = np.logspace(6, 8, 21)
    with pytest.raises(MeasureError):
        fit.noise_fit(frequency, np.zeros(frequency.size))


# agreement

def test_gain_error_largest_difference_below_fmax():
    frequency = np.logspace(6, np.log10(110e6), 86)
    transistor = -0.5 - (frequency / 60e6) ** 4
    model = transistor.copy()
    model[np.argmin(np.abs(frequency - 20e6))] += 0.3
    model[np.argmin(np.abs(frequency - 80e6))] -= 1.7
    assert fit.gain_error(frequency, model, transistor, 50e6) == pytest.approx(0.3, rel=1e-9)
    assert fit.gain_error(frequency, model, transistor, 100e6) == pytest.approx(1.7, rel=1e-9)
    assert fit.gain_error(frequency, transistor, model, 100e6) == pytest.approx(1.7, rel=1e-9)


def test_gain_error_interpolates_at_fmax():
    frequency = np.array([1e6, 10e6, 100e6])
    model = np.array([0.0, 0.0, 2.0])
    assert fit.gain_error(frequency, model, np.zeros(3), np.sqrt(1e15)) == pytest.approx(1.0, rel=1e-9)


def test_gain_error_outside_sweep_fails():
    frequency = np.logspace(6, 8, 81)
    with pytest.raises(MeasureError):
        fit.gain_error(frequency, frequency * 0, frequency * 0, 200e6)


# distortion and dynamic range

def test_thd_level_interpolates():
    levels = np.array([300.0, 600.0, 1200.0])
    thd = np.array([-52.0, -46.0, -34.0])
    assert fit.thd_level(levels, thd, -40) == pytest.approx(np.sqrt(600 * 1200), rel=1e-9)


def test_thd_level_takes_the_first_crossing():
    levels = np.array([300.0, 600.0, 900.0, 1200.0])
    thd = np.array([-50.0, -30.0, -45.0, -20.0])
    assert fit.thd_level(levels, thd, -40) < 600


def test_thd_level_out_of_reach_fails():
    with pytest.raises(MeasureError):
        fit.thd_level([300.0, 600.0], [-60.0, -50.0], -40)
    with pytest.raises(MeasureError):
        fit.thd_level([300.0, 600.0], [-30.0, -20.0], -40)


def test_dynamic_range():
    assert fit.dynamic_range(1000, 1.0) == pytest.approx(20 * np.log10(1 / (2 * np.sqrt(2)) / 1e-6), rel=1e-12)
    with pytest.raises(MeasureError):
        fit.dynamic_range(1000, 0)


@pytest.mark.parametrize("value, reference, expected", [(200.0, 100.0, 6.0206), (100.0, 200.0, -6.0206)])
def test_ratio_db(value, reference, expected):
    assert fit.ratio_db(value, reference) == pytest.approx(expected, abs=1e-4)


# common-mode terms

@pytest.mark.parametrize("k2", [9.4e-4, -3e-4])
def test_even_order_known_curve(k2):
    voltage = np.linspace(-0.3, 0.3, 61)
    current = 5e-6 + k2 * voltage ** 2 + 1e-5 * voltage ** 3
    assert fit.even_order(voltage, current, 0.15) == pytest.approx(k2, rel=1e-6)


def test_even_order_needs_the_span():
    voltage = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(MeasureError):
        fit.even_order(voltage, voltage ** 2, 0.15)


@pytest.mark.parametrize("kc", [6.0, -2.0])
def test_common_mode_gain_known_line(kc):
    common = np.linspace(-0.05, 0.05, 11)
    current = 25e-6 * (1 + kc * common)
    assert fit.common_mode_gain(common, current) == pytest.approx(kc, rel=1e-9)


def test_common_mode_gain_one_sided_sweep_fails():
    common = np.linspace(0, 0.05, 6)
    with pytest.raises(MeasureError):
        fit.common_mode_gain(common, 1 + common)


def test_conductance_takes_the_lowest_point():
    frequency = grid()
    current = 1.2e-3 / (1 + 2j * np.pi * frequency * 1e-9)
    assert fit.conductance(frequency, pair(current)) == pytest.approx(1.2e-3 / (1 + (2 * np.pi * 1e6 * 1e-9) ** 2),
                                                                      rel=1e-9)
