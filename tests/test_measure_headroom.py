import pytest

import measure
from measure import MeasureError, read_show
from measure_cli import CASES, figures, notes, run


def block(header, devices):
    """Text in the layout of ngspice's show, one block of devices in columns."""
    names = list(devices)
    lines = [f" {header}: A simulator independent device loaded with OSDI",
             "     device " + " ".join(names),
             "      model " + " ".join(f"{name}:model" for name in names)]
    for parameter in ("vds", "vdss", "ids", "vgs", "vsb"):
        lines.append(f"        {parameter} " + " ".join(str(devices[name][parameter]) for name in names))
    return "\n".join(lines) + "\n\n"


def device(vds, vdss, ids=100e-6, vgs=0.55, vsb=0.0):
    return {"vds": vds, "vdss": vdss, "ids": ids, "vgs": vgs, "vsb": vsb}


RESISTORS = (" r3_cmc: A simulator independent device loaded with OSDI\n"
             "     device n.xr1.nr1\n      model xr1:res_rppd\n"
             "        vds ?????????\n       vdss ?????????\n        ids ?????????\n\n")


def write(name, text):
    path = CASES / name
    path.write_text(text)
    return path


def at_rest():
    return {"n.cascode": device(0.30, 0.13), "n.source": device(0.25, 0.20),
            "n.switch": device(0.003, 0.52, vgs=1.2), "n.off": device(1.2, 0.1, ids=1e-10),
            "n.resistor": device(0.0, 0.2, ids=0.0, vgs=0.7)}


# known answers

def test_smallest_margin_of_conducting_devices():
    path = write("show_rest.txt", block("PSP103VA", at_rest()) + RESISTORS)
    result = run("headroom", path, "--supply", 1.2)
    assert figures(result) == {"headroom_mv": pytest.approx(50.0), "headroom_devices": 2}
    assert notes(result) == ["note: smallest Vds - Vdsat in n.source"]


def test_switch_at_rail_gate_is_left_out_but_not_a_low_supply_source():
    devices = {"n.switch": device(0.003, 0.52, vgs=1.08), "n.pmos_source": device(0.05, 0.12, vgs=0.9)}
    values, _ = measure.headroom(devices, 1.08)
    assert values == {"headroom_mv": pytest.approx(-70.0), "headroom_devices": 1}


def test_devices_under_a_tone_are_chosen_at_rest():
    tone = at_rest()
    tone["n.resistor"] = device(0.001, 0.2, ids=50e-6, vgs=0.7)
    tone["n.cascode"] = device(0.10, 0.13)
    values, _ = measure.headroom(tone, 1.2, rest=at_rest())
    assert values == {"headroom_mv": pytest.approx(-30.0), "headroom_devices": 2}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_several_records_in_either_order(order):
    records = [at_rest(), at_rest()]
    records[1]["n.cascode"] = device(0.14, 0.13)
    paths = [write(f"show_phase{index}.txt", block("PSP103VA", records[index])) for index in order]
    rest = write("show_rest.txt", block("PSP103VA", at_rest()))
    values = figures(run("headroom", *paths, "--rest", rest, "--supply", 1.2))
    assert values["headroom_mv"] == pytest.approx(10.0)


def test_two_blocks_are_read():
    devices = at_rest()
    first = {name: devices[name] for name in list(devices)[:2]}
    second = {name: devices[name] for name in list(devices)[2:]}
    path = write("show_two.txt", block("PSP103VA", first) + RESISTORS + block("PSP103VA", second))
    assert set(read_show(path)) == set(devices)


# inputs that must fail

@pytest.mark.parametrize("text", [
    "",
    RESISTORS,
    block("PSP103VA", at_rest()).replace("0.13", "0.13x"),
    block("PSP103VA", at_rest()).replace("        ids ", "        idz "),
    "\n".join(line for line in block("PSP103VA", at_rest()).splitlines() if "vsb" not in line),
    block("PSP103VA", at_rest()).replace(" 0.25 ", " "),
    block("PSP103VA", at_rest()) * 2,
])
def test_garbled_show_fails(text):
    path = write("show_bad.txt", text)
    with pytest.raises(MeasureError):
        read_show(path)
    run("headroom", path, "--supply", 1.2, code=1)


def test_missing_file_fails():
    run("headroom", CASES / "no_such_show.txt", "--supply", 1.2, code=1)


def test_device_missing_under_the_tone_fails():
    tone = at_rest()
    del tone["n.cascode"]
    with pytest.raises(MeasureError):
        measure.headroom(tone, 1.2, rest=at_rest())


def test_nothing_conducting_fails():
    with pytest.raises(MeasureError):
        measure.headroom({"n.off": device(1.2, 0.1, ids=1e-10)}, 1.2)
