import numpy as np
import pytest

import measure
from measure import MeasureError, write_table
from measure_cli import CASES, figures, notes, run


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


# shares of the output noise by device

def noise_plot(frequency, devices):
    # each device as ngspice writes it: its own spectrum, then its generators, one name twice
    vectors = {"frequency": frequency, "inoise_spectrum": np.zeros(frequency.size)}
    total = np.zeros(frequency.size)
    for name, density in devices.items():
        vectors[f"onoise_{name}"] = density
        vectors[f"onoise_{name}_thermal"] = density / np.sqrt(2)
        vectors[f"onoise_{name}_body 1/f noise"] = density / np.sqrt(2)
        total += density ** 2
    vectors["onoise_spectrum"] = np.sqrt(total)
    return vectors


def write_plot(path, vectors, repeat=None):
    measure.write_raw(path, vectors)
    if repeat:
        # a name that ngspice repeats, as for the two flicker generators of a PSP device
        text = path.read_bytes().replace(b"\t" + repeat.encode() + b"_thermal\t", b"\t" + repeat.encode() + b"_body 1/f noise\t")
        path.write_bytes(text)


def test_device_shares_cli():
    frequency = sweep()
    pole = 50e6 / np.sqrt(1 + (frequency / 50e6) ** 2)
    devices = {"n.xdut.xt3.x1.xm1.nsg13_lv_pmos": 30e-9 * pole / 50e6,
               "n.xdut.xt3.x1.xm3.nsg13_lv_nmos": np.full(frequency.size, 10e-9),
               "r.xlrp.r1": np.full(frequency.size, 4e-9),
               "n.xdut.xo1.x1.xm1.nsg13_lv_pmos": 20e-9 * pole / 50e6}
    vectors = noise_plot(frequency, devices)
    path = CASES / "noise_devices.raw"
    write_plot(path, vectors, repeat="onoise_r.xlrp.r1")
    table = CASES / "noise_devices.txt"
    write_table(table, {"frequency": frequency, "onoise": vectors["onoise_spectrum"]})

    result = run("noise", table, "--fmax", 100e6, "--devices", path)
    values = figures(result)
    powers = {name: measure.noise(frequency, density, 100e6)["noise_uv"] ** 2 for name, density in devices.items()}
    whole = sum(powers.values())
    assert list(values) == ["noise_uv", "noise_share1_pct", "noise_share2_pct", "noise_share3_pct"]
    assert values["noise_uv"] == pytest.approx(np.sqrt(whole), rel=1e-6)
    ranked = sorted(powers, key=powers.get, reverse=True)
    assert notes(result) == [f"note: noise_share{rank}_pct is {name}" for rank, name in enumerate(ranked[:3], 1)]
    for rank, name in enumerate(ranked[:3], 1):
        assert values[f"noise_share{rank}_pct"] == pytest.approx(100 * powers[name] / whole, rel=1e-6)


def test_device_shares_must_add_up():
    frequency = sweep()
    vectors = noise_plot(frequency, {f"n.xdut.x{index}.nm": np.full(frequency.size, 10e-9) for index in range(4)})
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(MeasureError, match="carry"):
        measure.noise_devices(vectors, 100e6)

    # generators that no device name covers count twice
    vectors = noise_plot(frequency, {f"n.xdut.x{index}.nm": np.full(frequency.size, 10e-9) for index in range(4)})
    vectors["onoise_n.xdut.x0.nm0"] = vectors.pop("onoise_n.xdut.x0.nm")
    with pytest.raises(MeasureError, match="carry"):
        measure.noise_devices(vectors, 100e6)


def test_device_shares_ties_keep_file_order():
    frequency = sweep()
    names = ["n.xdut.xo1.x1.xm6.nsg13_lv_pmos", "n.xdut.xo2.x1.xm6.nsg13_lv_pmos",
             "n.xdut.xo1.x1.xm1.nsg13_lv_pmos", "n.xdut.xo2.x1.xm1.nsg13_lv_pmos"]
    values, found = measure.noise_devices(noise_plot(frequency, {name: np.full(frequency.size, 1e-8) for name in names}), 1e8)
    assert values == pytest.approx({f"noise_share{rank}_pct": 25.0 for rank in range(1, 4)})
    assert found == [f"noise_share{rank}_pct is {name}" for rank, name in enumerate(names[:3], 1)]


@pytest.mark.parametrize("damage", ["ascii", "short", "complex", "no_spectrum"])
def test_bad_noise_plot(damage):
    frequency = sweep()
    vectors = noise_plot(frequency, {f"n.xdut.x{index}.nm": np.full(frequency.size, 10e-9) for index in range(4)})
    if damage == "no_spectrum":
        del vectors["onoise_spectrum"]
    path = CASES / f"noise_bad_{damage}.raw"
    measure.write_raw(path, vectors)
    text = path.read_bytes()
    if damage == "ascii":
        text = text.replace(b"Binary:", b"Values:")
    elif damage == "short":
        text = text[:-8]
    elif damage == "complex":
        text = text.replace(b"Flags: real", b"Flags: complex")
    path.write_bytes(text)
    table = CASES / "noise_bad_table.txt"
    write_table(table, {"frequency": frequency, "onoise": np.full(frequency.size, 20e-9)})

    result = run("noise", table, "--fmax", 1e8, "--devices", path, code=1)
    assert result.stdout == "" and len(result.stderr.splitlines()) == 1
