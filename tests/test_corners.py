import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("corners", ROOT / "benches" / "corners.py")
corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners)

FILTER_LOG = """\
ac1 fast code=1.0 temp=0.0 vdd=1.08: out_cm_mv=586.26, gain_db=-0.46538, fc_mhz=56.993, ripple_db=0.24636, atten_db=37.933, headroom_mv=5.885, headroom_devices=176
row fc_code1_typ, missed on the schematic: 56.99295 MHz (at least 46, at most 54) at fast code=1.0 temp=0.0 vdd=1.08
row gain_code1, met on the schematic: -0.4653822 dB (at least -1, at most 1) at fast code=1.0 temp=0.0 vdd=1.08
Not a sign-off. Schematic of sg13g2_inv_1, bias, rcomp, gm_gyr, gm_term and 7 more; runs in build/corners/trial/spec
"""

GYR_LOG = """\
gyr slow_bcs temp=0.0 vdd=1.08: n1_cm_mv=537.12, gm_ratio5=4.9901, go_l_rel=-0.014615
row gyr_node_l_conductance, missed: -0.01461541 gm (at least 0, at most 0.05) at slow_bcs temp=0.0 vdd=1.08
Not a sign-off. Extracted netlists; runs in build/corners/crossings/gyr.slow_bcs-1.08-0/spec
"""


def run(bench, corner, figures, name=None, **changes):
    return {"bench": bench, "corner": corner, "changes": {key: str(value) for key, value in changes.items()},
            "figures": figures, "gyrator": "schematic", "name": name or f"{bench}.{corner}-{changes['vdd']}-{changes['temp']}"}


def test_filter_run():
    found = corners.parse_run(FILTER_LOG)
    assert found["bench"] == "ac1" and found["corner"] == "fast"
    assert found["changes"] == {"code": "1.0", "temp": "0.0", "vdd": "1.08"}
    assert found["figures"]["fc_mhz"] == pytest.approx(56.993)
    assert found["figures"]["headroom_devices"] == 176
    assert found["gyrator"] == "schematic"


def test_extracted_gyrator():
    found = corners.parse_run(GYR_LOG)
    assert found["gyrator"] == "extracted"
    assert found["figures"]["go_l_rel"] == pytest.approx(-0.014615)


@pytest.mark.parametrize("summary", [
    "thd slow temp=0.0 vdd=1.08: ngspice: timestep too small; see build/x/run.log",
    "thd slow temp=0.0 vdd=1.08: thd_db=none, vout_mvpp=301.2",
    "thd slow temp=0.0 vdd=1.08: 1 of 2 runs failed: ngspice: singular matrix",
])
def test_failed_run(summary):
    with pytest.raises(corners.RunError):
        corners.parse_run(summary + "\nNot a sign-off. Schematic of bias, rcomp, gm_gyr; runs in x\n")


def test_log_without_summary():
    with pytest.raises(corners.RunError):
        corners.parse_run("error: the deck of bench thd never uses {code}\n")


def test_unknown_gyrator():
    with pytest.raises(corners.RunError):
        corners.parse_run(FILTER_LOG.replace("gm_gyr, gm_term and 7 more", "gm_term and 8 more"))


@pytest.mark.parametrize("files, gyrator", [
    (["gm_gyr.spice", "gm_term.schematic.spice"], "extracted"),
    (["gm_gyr.schematic.spice", "gm_term.schematic.spice"], "schematic"),
])
def test_gyrator_from_the_run_netlists(tmp_path, files, gyrator):
    for name in files:
        (tmp_path / name).write_text("* netlist\n")
    log = FILTER_LOG.replace("gm_gyr, gm_term and 7 more", "gm_term and 8 more")
    assert corners.parse_run(log, tmp_path)["gyrator"] == gyrator


@pytest.mark.parametrize("files", [[], ["gm_gyr.spice", "gm_gyr.schematic.spice"]])
def test_run_netlists_that_do_not_tell(tmp_path, files):
    for name in files:
        (tmp_path / name).write_text("* netlist\n")
    with pytest.raises(corners.RunError):
        corners.parse_run(FILTER_LOG, tmp_path)


def test_rows_follow_the_deck_code():
    config = corners.config_of("ac1")
    judged, shown = corners.rows_for(config, "ac1", "fc_mhz", 1)
    assert judged == [] and [row["name"] for row in shown] == ["fc_code1_typ"]
    judged, _ = corners.rows_for(config, "ac1", "ripple_db", 1)
    assert [row["name"] for row in judged] == ["ripple_code1"]
    judged, _ = corners.rows_for(config, "ac1", "ripple_db", 3)
    assert judged == []
    judged, _ = corners.rows_for(corners.config_of("ac5"), "ac5", "ripple_db", 5)
    assert [row["name"] for row in judged] == ["ripple_code5"]


def test_project_rows_of_gyr():
    judged, _ = corners.rows_for(corners.config_of("gyr"), "gyr", "go_l_rel", None)
    assert [row["name"] for row in judged] == ["gyr_node_l_conductance"]


def test_case_labels():
    assert corners.case_label("slow", {"vdd": "1.32", "temp": "85.0"}) == "ss wcs, 1.32 V, 85 C"
    assert corners.case_label("fast_wcs", {}) == "ff wcs, 1.32 V, 85 C"
    with pytest.raises(corners.RunError):
        corners.case_label("typical", {})


def test_misses_are_marked():
    runs = [run("ac1", "slow", {"gain_db": -1.2, "fc_mhz": 44.0}, vdd=1.08, temp=0),
            run("thd", "slow", {"thd_db": -43.0}, vdd=1.08, temp=0),
            run("ac1", "fast", {"gain_db": -0.4, "fc_mhz": 58.0}, vdd=1.32, temp=85),
            run("thd", "fast", {"thd_db": -39.5}, vdd=1.32, temp=85)]
    header, lines, missed = corners.table(runs, 1)
    assert header[2:] == ["ss wcs, 1.08 V, 0 C", "ff bcs, 1.32 V, 85 C"]
    cells = {line[0]: line[1:] for line in lines}
    assert cells["passband gain (dB)"] == ["-1 to 1", "-1.20 (miss)", "-0.40"]
    assert cells["cutoff (MHz)"] == ["46 to 54 at tt only", "44.00", "58.00"]
    assert cells["THD of the 10 MHz tone (dB)"] == ["at most -40", "-43.0", "-39.5 (miss)"]
    assert [(case, rows) for _, case, _, rows in missed] == [("ss wcs, 1.08 V, 0 C", ["gain_code1"]),
                                                             ("ff bcs, 1.32 V, 85 C", ["thd_code1"])]


def test_missing_figure_is_shown():
    runs = [run("ac1", "slow", {"gain_db": -0.3}, vdd=1.08, temp=0),
            run("ac1", "fast", {"gain_db": -0.4, "fc_mhz": 58.0}, vdd=1.32, temp=85)]
    _, lines, _ = corners.table(runs, 1)
    cells = {line[0]: line[2:] for line in lines}
    assert cells["cutoff (MHz)"] == ["not printed", "58.00"]


def test_record_and_set(tmp_path):
    corners.record(tmp_path, True, 1, "make corners CODE=1", ["ac1.slow-1.08-0"])
    with pytest.raises(corners.RunError):
        corners.read_set(tmp_path)
    corners.record(tmp_path, False, None, "", [])
    (tmp_path / "ac1.slow-1.08-0.log").write_text(FILTER_LOG.replace("ac1 fast", "ac1 slow"))
    record, runs = corners.read_set(tmp_path)
    assert record["command"] == "make corners CODE=1"
    assert runs[0]["name"] == "ac1.slow-1.08-0" and runs[0]["corner"] == "slow"


def test_failed_runs_are_kept(tmp_path):
    corners.record(tmp_path, True, 1, "make crossings", ["ac1.slow_bcs-1.08-0", "thd.slow_bcs-1.08-0", "gyr.fast_wcs-1.32-85"])
    corners.record(tmp_path, False, None, "", [])
    (tmp_path / "ac1.slow_bcs-1.08-0.log").write_text(FILTER_LOG.replace("ac1 fast", "ac1 slow_bcs"))
    (tmp_path / "thd.slow_bcs-1.08-0.log").write_text(
        "thd slow_bcs temp=0.0 vdd=1.08: ngspice: Error: Transient op failed, timestep too small; see run.log\n"
        "Not a sign-off. Schematic of sg13g2_inv_1, bias, rcomp, gm_gyr, gm_term and 7 more; runs in x\n")
    _, runs = corners.read_set(tmp_path)
    assert [run.get("failed", "")[:10] for run in runs] == ["", "no figures", "no log, so"]
    header, lines, _ = corners.table(runs, 1)
    cells = {line[0]: line[2:] for line in lines}
    assert header[2:] == ["ss bcs, 1.08 V, 0 C", "ff wcs, 1.32 V, 85 C"]
    assert cells["THD of the 10 MHz tone (dB)"] == ["run failed", "not printed"]
    assert cells["gm ratio, code 5 to code 1"] == ["not printed", "run failed"]
    text = corners.miss_sentences([], runs)
    assert text[-2].startswith("- thd at ss bcs, 1.08 V, 0 C: no figures")


TERM_LOG = """term fast temp=85.0 vdd=1.08: n3_cm_mv=411.1, gm1_ms=1.1296, gm_ratio5=5.0029
Not a sign-off. Schematic of bias, rcomp, gm_term, sg13g2_inv_1 and 6 more; runs in build/corners/crossings/term.fast-1.08-85/spec
"""


def test_block_bench_without_gyrator(tmp_path):
    (tmp_path / "gm_term.schematic.spice").write_text("* netlist\n")
    run = corners.parse_run(TERM_LOG, tmp_path)
    assert "gyrator" not in run and run["figures"]["gm_ratio5"] == 5.0029


def test_block_bench_that_simulated_a_gyrator(tmp_path):
    (tmp_path / "gm_gyr.spice").write_text("* netlist\n")
    with pytest.raises(corners.RunError):
        corners.parse_run(TERM_LOG, tmp_path)
