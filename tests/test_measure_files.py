import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_table, write_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GOOD_ROWS = ["1e5 0", "1e6 0", "1e7 -0.1", "5e7 -3.2", "2e8 -35", "1e9 -60"]

BAD_FILES = {
    "empty": "",
    "header_only": "frequency gain_db\n",
    "garbled": "\n".join(["frequency gain_db"] + GOOD_ROWS[:3] + ["5e7 -3.2x"] + GOOD_ROWS[4:]),
    "short_row": "\n".join(["frequency gain_db"] + GOOD_ROWS[:3] + ["5e7"] + GOOD_ROWS[4:]),
    "long_row": "\n".join(["frequency gain_db"] + GOOD_ROWS[:3] + ["5e7 -3.2 1"] + GOOD_ROWS[4:]),
    "missing_column": "\n".join(["frequency gain"] + GOOD_ROWS),
    "no_header": "\n".join(GOOD_ROWS),
    "time_scale": "\n".join(["time gain_db"] + GOOD_ROWS),
    "nan": "\n".join(["frequency gain_db"] + GOOD_ROWS[:3] + ["5e7 nan"] + GOOD_ROWS[4:]),
    "repeated_scale": "\n".join(["frequency gain_db"] + GOOD_ROWS[:3] + ["1e7 -3.2"] + GOOD_ROWS[4:]),
    "falling_scale": "\n".join(["frequency gain_db"] + GOOD_ROWS[::-1]),
}


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_good_file_reads_by_name():
    path = CASES / "table_good.txt"
    path.write_text("\n".join(["frequency extra gain_db"] + [row.replace(" ", " 7 ") for row in GOOD_ROWS]) + "\n")
    frequency, gain = read_table(path, ["frequency", "gain_db"])
    assert frequency.tolist() == [1e5, 1e6, 1e7, 5e7, 2e8, 1e9]
    assert gain.tolist() == [0, 0, -0.1, -3.2, -35, -60]

    result = run("ac", path)
    assert result.returncode == 0 and result.stderr == ""
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["gain_db", "fc_mhz", "ripple_db", "atten_db"]


def test_round_trip():
    path = CASES / "table_round_trip.txt"
    time = np.linspace(0, 1e-6, 11)
    write_table(path, {"time": time, "vout": np.sin(time * 1e7)})
    read_time, vout = read_table(path, ["time", "vout"])
    assert np.allclose(read_time, time, rtol=1e-12, atol=0)
    assert np.allclose(vout, np.sin(time * 1e7), rtol=1e-12, atol=0)


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_file(case):
    path = CASES / f"bad_{case}.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(MeasureError):
        read_table(path, ["frequency", "gain_db"])

    result = run("ac", path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_missing_file():
    path = CASES / "does_not_exist.txt"
    with pytest.raises(MeasureError):
        read_table(path, ["frequency", "gain_db"])
    for args in (["ac", path], ["codes", path], ["thd", path, "--f0", 1e7, "--periods", 4],
                 ["noise", path, "--fmax", 1e8], ["overshoot", path, "--column", "vcm", "--step", 1e-7],
                 ["latch", path, "--columns", "n1", "--rest-until", 1e-7, "--threshold", 0.05],
                 ["settle", path, "--reference", path, "--event", 1e-7, "--f0", 1e7],
                 ["extremes", path, "--columns", "voutp", "--event", 1e-7]):
        result = run(*args)
        assert result.returncode != 0 and result.stdout == ""
        assert len(result.stderr.splitlines()) == 1


def test_codes_missing_column():
    path = CASES / "bad_codes_four_columns.txt"
    frequency = np.logspace(5, 10, 101)
    columns = {"frequency": frequency}
    columns.update({f"gain{code}": -10 * np.log10(1 + (frequency / (50e6 * code)) ** 6) for code in range(1, 5)})
    write_table(path, columns)
    result = run("codes", path)
    assert result.returncode != 0 and result.stdout == ""
    assert "gain5" in result.stderr


def test_overshoot_wrong_column():
    path = CASES / "bad_overshoot_column.txt"
    time = np.linspace(0, 1e-6, 101)
    write_table(path, {"time": time, "vcm": np.where(time > 5e-7, 0.65, 0.6)})
    result = run("overshoot", path, "--column", "vcm_p", "--step", 5e-7)
    assert result.returncode != 0 and result.stdout == "" and "vcm_p" in result.stderr


def test_missing_noise_plot():
    table = CASES / "noise_for_missing_plot.txt"
    frequency = np.logspace(6, 9, 121)
    write_table(table, {"frequency": frequency, "onoise": np.full(frequency.size, 1e-8)})
    result = run("noise", table, "--fmax", 1e8, "--devices", CASES / "does_not_exist.raw")
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
