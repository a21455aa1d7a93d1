import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import brentq

import measure
from measure import MeasureError, write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*args):
    result = subprocess.run([sys.executable, "-m", "measure", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert all(" = " in line for line in lines), lines
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def butterworth_db(frequency, fc):
    return -10 * np.log10(1 + (frequency / fc) ** 6)


def butterworth_cutoff(fc):
    # the -3 dB point sits slightly below fc, which is the -3.01 dB point
    drop = 10 ** 0.3 * (1 + (1e6 / fc) ** 6) - 1
    return fc * drop ** (1 / 6)


def sweep(per_decade=200, start=1e5, stop=1e10):
    return np.logspace(np.log10(start), np.log10(stop), int(per_decade * np.log10(stop / start)) + 1)


# third-order butterworth

def test_butterworth_cli():
    frequency = sweep()
    path = CASES / "ac_butter3_50mhz.txt"
    write_table(path, {"frequency": frequency, "gain_db": butterworth_db(frequency, 50e6)})
    figures = run("ac", path)

    fc = butterworth_cutoff(50e6)
    gain = butterworth_db(1e6, 50e6)
    assert set(figures) == {"gain_db", "fc_mhz", "ripple_db", "atten_db"}
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-6)
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=2e-4)
    assert figures["ripple_db"] == pytest.approx(gain - butterworth_db(0.8 * fc, 50e6), abs=2e-3)
    assert figures["atten_db"] == pytest.approx(gain - butterworth_db(3 * fc, 50e6), abs=2e-3)
    assert 28 < figures["atten_db"] < 29


def test_gain_offset_shifts_only_gain():
    frequency = sweep()
    base = measure.ac(frequency, butterworth_db(frequency, 50e6))
    shifted = measure.ac(frequency, butterworth_db(frequency, 50e6) - 6)
    assert shifted["gain_db"] == pytest.approx(base["gain_db"] - 6, abs=1e-9)
    for name in ("fc_mhz", "ripple_db", "atten_db"):
        assert shifted[name] == pytest.approx(base[name], abs=1e-9)


def test_sparse_sweep_interpolates_one_megahertz():
    frequency = np.array([0.5e6, 3e6, 20e6, 40e6, 60e6, 300e6])
    gain = np.array([1.0, 0.0, -0.5, -1.0, -4.0, -30.0])
    figures = measure.ac(frequency, gain)
    expected = 1.0 - np.log(1e6 / 0.5e6) / np.log(3e6 / 0.5e6)
    assert figures["gain_db"] == pytest.approx(expected, abs=1e-12)


# elliptic with a 0.2 dB design ripple

def elliptic_db(frequency):
    b, a = signal.ellip(3, 0.2, 35, 2 * np.pi * 50e6, analog=True)
    return 20 * np.log10(np.abs(signal.freqs(b, a, worN=2 * np.pi * np.asarray(frequency))[1]))


def test_elliptic_cli():
    frequency = sweep(per_decade=400)
    path = CASES / "ac_ellip3_50mhz.txt"
    write_table(path, {"frequency": frequency, "gain_db": elliptic_db(frequency)})
    figures = run("ac", path)

    # expected values from the analytic response on a fine grid
    gain = elliptic_db([1e6])[0]
    fc = brentq(lambda f: elliptic_db([f])[0] - gain + 3, 50e6, 100e6, xtol=1)
    fine = np.linspace(1e6, fc, 200001)
    fine_gain = elliptic_db(fine)
    peak = fine[np.argmax(fine_gain)]
    assert 0.5 * fc < peak < 0.8 * fc
    band = fine_gain[fine <= 0.8 * fc]
    stop = elliptic_db(np.geomspace(3 * fc, 1e10, 200001))

    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-6)
    assert figures["ripple_db"] == pytest.approx(band.max() - band.min(), abs=2e-3)
    assert figures["atten_db"] == pytest.approx(gain - stop.max(), abs=2e-3)

    # 0.8 fc lands just past the 50 MHz ripple edge, so the reading is a little above 0.2 dB
    assert 0.2 <= figures["ripple_db"] < 0.21
    assert figures["atten_db"] == pytest.approx(35, abs=0.01)


# drooping passband without an interior maximum

DROOP_FREQUENCY = np.array([0.5e6, 1e6, 20e6, 30e6, 40e6, 48e6, 100e6, 144e6, 500e6, 1e9, 1e10])


def test_droop_cli():
    gain = np.array([0.0, 0.0, -0.4, -0.6, -1.2, -3.0, -15.0, -25.0, -40.0, -20.0, -50.0])
    path = CASES / "ac_droop.txt"
    write_table(path, {"frequency": DROOP_FREQUENCY, "gain_db": gain})
    figures = run("ac", path)

    edge = -0.6 - 0.6 * np.log(38.4 / 30) / np.log(40 / 30)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-12)
    assert figures["fc_mhz"] == pytest.approx(48.0, rel=1e-9)
    assert figures["ripple_db"] == pytest.approx(-edge, abs=1e-6)
    assert figures["ripple_db"] > 1.0

    # the largest stopband gain is the 1 GHz bump, not the value at 3 fc
    assert figures["atten_db"] == pytest.approx(20.0, abs=1e-9)


def test_atten_largest_at_three_fc():
    gain = np.array([0.0, 0.0, -0.4, -0.6, -1.2, -3.0, -15.0, -25.0, -40.0, -45.0, -50.0])
    figures = measure.ac(DROOP_FREQUENCY, gain)
    assert figures["atten_db"] == pytest.approx(25.0, abs=1e-9)

    # 3 fc between grid points is interpolated
    gain[7] = -20.0
    frequency = DROOP_FREQUENCY.copy()
    frequency[7] = 150e6
    expected = -15 - 5 * np.log(144 / 100) / np.log(150 / 100)
    assert measure.ac(frequency, gain)["atten_db"] == pytest.approx(-expected, abs=1e-9)


# ripple edge and extremes in both orders

def passband_case(points):
    frequency = np.array([1e6] + [point[0] for point in points] + [48e6, 200e6, 1e9])
    gain = np.array([0.0] + [point[1] for point in points] + [-3.0, -30.0, -40.0])
    return measure.ac(frequency, gain)


def test_ripple_peak_beyond_point_eight_fc():
    figures = passband_case([(10e6, -0.3), (40e6, 0.8), (45e6, -1.0)])
    assert figures["fc_mhz"] == pytest.approx(48.0, rel=1e-9)
    assert figures["ripple_db"] == pytest.approx(1.1, abs=1e-9)


def test_ripple_uses_last_peak():
    figures = passband_case([(10e6, 0.2), (20e6, -0.1), (41e6, 0.6), (44e6, -1.0)])
    assert figures["ripple_db"] == pytest.approx(0.7, abs=1e-9)


def test_ripple_minimum_before_maximum_and_after():
    rising = passband_case([(10e6, -0.5), (30e6, 0.1), (40e6, 0.3), (44e6, -1.0)])
    falling = passband_case([(10e6, 0.3), (30e6, 0.1), (40e6, -0.5), (44e6, -1.0)])
    assert rising["ripple_db"] == pytest.approx(0.8, abs=1e-9)
    edge = 0.1 - 0.6 * np.log(38.4 / 30) / np.log(40 / 30)
    assert falling["ripple_db"] == pytest.approx(0.3 - edge, abs=1e-9)


# codes

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_codes_cli(order):
    frequency = sweep()
    cutoffs = [50e6 * code for code in range(1, 6)]
    if order == "falling":
        cutoffs.reverse()
    columns = {"frequency": frequency}
    offsets = [-0.3, -0.5, -0.7, -0.9, -1.2]
    columns.update({f"gain{code}": butterworth_db(frequency, fc) + offset
                    for code, (fc, offset) in enumerate(zip(cutoffs, offsets), 1)})
    path = CASES / f"codes_butter3_{order}.txt"
    write_table(path, columns)
    figures = run("codes", path)

    expected = [butterworth_cutoff(fc) for fc in cutoffs]
    assert list(figures) == ([f"fc{code}_mhz" for code in range(1, 6)] + [f"ratio{code}" for code in range(2, 6)]
                             + [f"gain{code}_db" for code in range(1, 6)] + ["gain_spread_db"])
    gains = [butterworth_db(1e6, fc) + offset for fc, offset in zip(cutoffs, offsets)]
    for code in range(1, 6):
        assert figures[f"gain{code}_db"] == pytest.approx(gains[code - 1], abs=1e-6)
    assert figures["gain_spread_db"] == pytest.approx(max(abs(gain - gains[0]) for gain in gains), abs=1e-6)
    assert 0.8 < figures["gain_spread_db"] < 1
    for code in range(1, 6):
        assert figures[f"fc{code}_mhz"] == pytest.approx(expected[code - 1] / 1e6, rel=2e-4)
    for code in range(2, 6):
        assert figures[f"ratio{code}"] == pytest.approx(expected[code - 1] / expected[0], rel=3e-4)


# failures

def test_sweep_must_cover_one_megahertz():
    frequency = sweep(start=2e6)
    with pytest.raises(MeasureError, match="1 MHz"):
        measure.ac(frequency, butterworth_db(frequency, 50e6))


def test_gain_must_fall_three_db():
    frequency = sweep(stop=45e6)
    with pytest.raises(MeasureError, match="never falls"):
        measure.ac(frequency, butterworth_db(frequency, 50e6))


def test_sweep_must_reach_three_fc():
    frequency = sweep(stop=120e6)
    with pytest.raises(MeasureError, match="three times"):
        measure.ac(frequency, butterworth_db(frequency, 50e6))


def test_codes_column_that_never_falls():
    frequency = sweep(stop=200e6)
    gains = [butterworth_db(frequency, 50e6), butterworth_db(frequency, 400e6)]
    with pytest.raises(MeasureError):
        measure.codes(frequency, gains)
