import numpy as np
import pytest

import measure
from measure import MeasureError, write_table
from measure_cli import CASES, figures, run


def sweep():
    return np.logspace(3, 10, 701)


# integrated output noise

def test_white_noise_cli():
    frequency = sweep()
    path = CASES / "noise_white.txt"
    write_table(path, {"frequency": frequency, "onoise": np.full(frequency.size, 20e-9)})
    values = figures(run("noise", path, "--fmax", 123.4e6))
    assert list(values) == ["noise_uv"]
    assert values["noise_uv"] == pytest.approx(20e-3 * np.sqrt(123.4e6 - 1e3), rel=1e-9)


def test_rising_density_interpolates_end():
    # a density squared that rises linearly with frequency is integrated exactly by trapezoids
    frequency = sweep()
    onoise = np.sqrt(1e-25 * frequency)
    expected = np.sqrt(1e-25 * (123.4e6 ** 2 - 1e3 ** 2) / 2) * 1e6
    assert measure.noise(frequency, onoise, 123.4e6)["noise_uv"] == pytest.approx(expected, rel=1e-9)


def test_single_pole_density():
    frequency = sweep()
    pole = 50e6
    onoise = 30e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    fmax = 2 * pole
    expected = 30e-9 * np.sqrt(pole * (np.arctan(fmax / pole) - np.arctan(1e3 / pole))) * 1e6
    assert measure.noise(frequency, onoise, fmax)["noise_uv"] == pytest.approx(expected, rel=1e-3)


def test_sweep_below_fmax():
    frequency = np.logspace(3, 8, 501)
    path = CASES / "noise_short.txt"
    write_table(path, {"frequency": frequency, "onoise": np.full(frequency.size, 20e-9)})
    result = run("noise", path, "--fmax", 2e8, code=1)
    assert result.stdout == "" and len(result.stderr.splitlines()) == 1
    with pytest.raises(MeasureError):
        measure.noise(frequency, np.full(frequency.size, 20e-9), 500)


# deviation from nominal

@pytest.mark.parametrize("sample", [53.0, 47.0])
def test_deviation_cli(sample):
    values = figures(run("deviation", "--nominal", 50, "--sample", sample, "--name", "fc1_dev_pct"))
    assert values == {"fc1_dev_pct": pytest.approx(6.0, rel=1e-9)}


@pytest.mark.parametrize("nominal", ["0", "-50"])
def test_deviation_needs_positive_nominal(nominal):
    result = run("deviation", f"--nominal={nominal}", "--sample", 50, "--name", "fc1_dev_pct", code=1)
    assert result.stdout == "" and len(result.stderr.splitlines()) == 1
