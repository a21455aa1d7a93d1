import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def merge(case, tmp_path):
    merged = tmp_path / f"{case}.merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(CASES / f"{case}.spice"), str(merged)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, merged


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line[:1].lower() == "x":
            fields = line.split()
            params = dict(field.split("=", 1) for field in fields[6:])
            found[fields[0]] = (fields[1:6], params)
    return found


def test_fingers_merge_with_summed_sizes(tmp_path):
    result, merged = merge("merge_fingers", tmp_path)
    assert result.returncode == 0, result.stderr

    found = devices(merged)
    assert sorted(found) == ["X0", "X3"]
    nets, params = found["X0"]
    assert nets == ["fp", "inp", "vss", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "3"
    assert params["w"] == "6u" and params["l"] == "0.25u"
    assert params["ad"] == "1.5p" and params["as"] == "2.3p"
    assert params["pd"] == "9u" and params["ps"] == "11.5u"

    nets, params = found["X3"]
    assert nets[0] == "outp" and nets[2] == "fp"
    assert params["ng"] == "1"

    text = merged.read_text()
    assert "C0 fp vss 1.5e-15" in text and "C1 outp inp 2e-16" in text


def test_devices_differing_in_one_net_or_length_stay_apart(tmp_path):
    result, merged = merge("merge_split", tmp_path)
    assert result.returncode == 0, result.stderr

    found = devices(merged)
    assert len(found) == 4
    assert {nets[0] for nets, _ in found.values() if nets[4] == "sg13_lv_nmos"} == {"fp", "fn"}
    assert sorted(params["l"] for nets, params in found.values() if nets[4] == "sg13_lv_pmos") == ["0.25u", "0.3u"]
    assert all(params["ng"] == "1" for _, params in found.values())


def test_garbled_line_fails(tmp_path):
    result, merged = merge("merge_garbled", tmp_path)
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert not merged.exists()
