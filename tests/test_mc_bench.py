import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mc", ROOT / "benches" / "mc.py")
mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc)

# as ngspice's print writes two scalars into a file
PRINTED = "offset_mv = -2.345000e+01\nout_cm_mv = 6.041000e+02\n"


def write(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    return path


def test_values_and_signs(tmp_path):
    values = mc.read_printed(write(tmp_path, PRINTED), ["offset_mv", "out_cm_mv"])
    assert values == {"offset_mv": pytest.approx(-23.45), "out_cm_mv": pytest.approx(604.1)}


def test_order_of_names_does_not_swap_values(tmp_path):
    path = write(tmp_path, "out_cm_mv = 6.041000e+02\noffset_mv = 2.345000e+01\n")
    assert mc.read_printed(path, ["offset_mv", "out_cm_mv"]) == {"offset_mv": pytest.approx(23.45),
                                                                  "out_cm_mv": pytest.approx(604.1)}


def test_missing_name_fails(tmp_path):
    with pytest.raises(mc.MeasureError, match="missing out_cm_mv"):
        mc.read_printed(write(tmp_path, "offset_mv = 1.0\n"), ["offset_mv", "out_cm_mv"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(mc.MeasureError, match="reads"):
        mc.read_printed(write(tmp_path, "offset_mv = 1.0e+0x\nout_cm_mv = 600\n"), ["offset_mv", "out_cm_mv"])


def test_nan_fails(tmp_path):
    with pytest.raises(mc.MeasureError, match="finite"):
        mc.read_printed(write(tmp_path, "offset_mv = nan\nout_cm_mv = 600\n"), ["offset_mv", "out_cm_mv"])


def test_repeated_name_fails(tmp_path):
    with pytest.raises(mc.MeasureError, match="twice"):
        mc.read_printed(write(tmp_path, PRINTED + "offset_mv = 3.0\n"), ["offset_mv", "out_cm_mv"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(mc.MeasureError, match="cannot read"):
        mc.read_printed(tmp_path / "absent.txt", ["offset_mv"])
