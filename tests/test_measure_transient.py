import numpy as np
import pytest

import measure
from measure import MeasureError, write_table
from measure_cli import CASES, figures, notes, run

F0 = 10e6
PERIOD = 1 / F0
OMEGA = 2 * np.pi * F0


def time_axis(stop, seed, events=(), longest=0.5e-9):
    # irregular steps, like a transient with a varying time step
    steps = np.random.default_rng(seed).uniform(longest / 5, longest, int(5 * stop / longest))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop - 0.01e-9], stop)
    return np.unique(np.concatenate((time, events)))


# harmonic distortion

def test_thd_cli():
    # fine steps keep the interpolation error of the 11th harmonic out of the result
    time = time_axis(0.6e-6, 1, longest=0.25e-9)
    phase = OMEGA * time
    vout = (0.01 + 0.15 * np.sin(phase) + 1.5e-3 * np.sin(2 * phase + 0.5)
            + 0.75e-3 * np.sin(3 * phase + 1.0) + 1e-3 * np.sin(10 * phase + 0.2)
            + 3e-3 * np.sin(11 * phase))

    # strong second harmonic before the last four periods only
    vout += np.where(time < 0.2e-6, 0.05 * np.sin(2 * phase), 0.0)
    path = CASES / "thd_tone_10mhz.txt"
    write_table(path, {"time": time, "vout": vout})
    result = figures(run("thd", path, "--f0", F0, "--periods", 4))

    expected = 20 * np.log10(np.sqrt(1.5e-3 ** 2 + 0.75e-3 ** 2 + 1e-3 ** 2) / 0.15)
    assert set(result) == {"thd_db", "vout_mvpp"}
    assert result["thd_db"] == pytest.approx(expected, abs=0.01)
    assert result["vout_mvpp"] == pytest.approx(300.0, rel=1e-4)

    whole = figures(run("thd", path, "--f0", F0, "--periods", 6))
    assert whole["thd_db"] > expected + 10


def test_thd_record_too_short():
    time = time_axis(1e-6, 2)
    with pytest.raises(MeasureError, match="shorter"):
        measure.thd(time, np.sin(OMEGA * time), F0, 11)
    measure.thd(time, np.sin(OMEGA * time), F0, 10)


# wake-up and start-up

EVENT = 200e-9


def write_record(path, time, common, differential):
    write_table(path, {"time": time, "voutp": common + differential / 2, "voutn": common - differential / 2})


@pytest.fixture(scope="module")
def reference():
    # only the last period sets the targets, so the start is left unsettled on purpose
    time = time_axis(1e-6, 3)
    early = time < 300e-9
    path = CASES / "settle_reference.txt"
    write_record(path, time, np.where(early, 0.5, 0.6), np.where(early, 0.1, 0.15) * np.sin(OMEGA * time + 0.3))
    return path


def wake_record(path, tau=50e-9):
    # off before the event, then a common mode decaying onto 10 mV above the reference with a tone 0.3 dB low
    time = time_axis(1.5e-6, 4, [EVENT - 1e-13, EVENT])
    after = time >= EVENT
    common = np.where(after, 0.61 + 0.3 * np.exp(-(time - EVENT) / tau), 0.0)
    tone = np.where(after, 0.15 * 10 ** (-0.3 / 20) * np.sin(OMEGA * time + 1.0), 0.0)
    write_record(path, time, common, tone)
    return path


def test_settle_common_mode_cli(reference):
    tau = 50e-9
    path = wake_record(CASES / "settle_wake_cm.txt", tau)
    result = run("settle", path, "--reference", reference, "--event", EVENT, "--f0", F0, "--name", "t_wake_ns")
    assert notes(result) == []
    values = figures(result)
    assert list(values) == ["t_wake_ns", "t_wake_ns_cm_error_mv", "t_wake_ns_tone_error_db"]

    # the window mean of the decay falls to 10 mV above the final value
    average = tau / PERIOD * (1 - np.exp(-PERIOD / tau))
    start = tau * np.log(0.3 * average / 0.010)
    assert values["t_wake_ns"] == pytest.approx((start + PERIOD) * 1e9, abs=0.5)
    assert values["t_wake_ns_cm_error_mv"] == pytest.approx(10.0, abs=0.01)
    assert values["t_wake_ns_tone_error_db"] == pytest.approx(-0.3, abs=2e-3)


def test_settle_never_wakes(reference):
    path = wake_record(CASES / "settle_wake_cm.txt")
    result = run("settle", path, "--reference", reference, "--event", EVENT, "--f0", F0,
                 "--cm-window", 0.005, "--name", "t_wake_ns")
    values = figures(result)
    assert values["t_wake_ns"] == pytest.approx((1.5e-6 - EVENT + PERIOD) * 1e9, abs=1e-6)
    assert values["t_wake_ns_cm_error_mv"] == pytest.approx(10.0, abs=0.01)
    assert notes(result) == ["note: t_wake_ns: the record does not end at the reference values"]

    result = run("settle", path, "--reference", reference, "--event", EVENT, "--f0", F0, "--tone-window", 0.2)
    assert "t_settle_ns" in figures(result)
    assert notes(result) == ["note: t_settle_ns: the record does not end at the reference values"]


def tone_window_end(tau, window):
    # closed form of the f0 component of A (1 - exp(-(t - EVENT) / tau)) sin(w t + phase) over [s, s + T)
    starts = np.arange(EVENT, 1.4e-6, 0.01e-9)
    decay = np.exp(-(starts - EVENT) / tau) * (1 - np.exp(-PERIOD / tau))
    plain = PERIOD - tau * decay
    rotated = -decay * np.exp(-2j * OMEGA * starts) / (1 / tau + 2j * OMEGA)
    amplitude = np.abs(np.exp(0.7j) * plain - np.exp(-0.7j) * rotated) / PERIOD
    bad = np.abs(20 * np.log10(amplitude)) > window
    return starts[np.nonzero(bad)[0][-1]] + PERIOD - EVENT


@pytest.mark.parametrize("window", [0.5, 1.5])
def test_settle_tone(reference, window):
    tau = 80e-9
    time = time_axis(1.5e-6, 5, [EVENT - 1e-13, EVENT])
    after = time >= EVENT
    tone = np.where(after, 0.15 * (1 - np.exp(-(time - EVENT) / tau)) * np.sin(OMEGA * time + 0.7), 0.0)
    path = CASES / "settle_wake_tone.txt"
    write_record(path, time, np.where(after, 0.6, 0.0), tone)
    values = figures(run("settle", path, "--reference", reference, "--event", EVENT, "--f0", F0,
                         "--tone-window", window))

    expected = tone_window_end(tau, window)
    assert 150e-9 < expected < 500e-9
    assert values["t_settle_ns"] == pytest.approx(expected * 1e9, abs=0.5)
    assert abs(values["t_settle_ns_cm_error_mv"]) < 1e-3
    assert abs(values["t_settle_ns_tone_error_db"]) < 1e-3


def test_settle_ignores_windows_before_event():
    time = time_axis(1e-6, 6)
    common = np.where(time < 300e-9, 0.3, 0.6)
    tone = 0.15 * np.sin(OMEGA * time)
    values, messages = measure.settle(time, common + tone / 2, common - tone / 2,
                                      time, np.full(time.size, 0.6) + tone / 2, np.full(time.size, 0.6) - tone / 2,
                                      600e-9, F0)
    assert messages == []
    assert 0 <= values["t_settle_ns"] < PERIOD / 64 * 1e9

    values, _ = measure.settle(time, common + tone / 2, common - tone / 2,
                               time, np.full(time.size, 0.6) + tone / 2, np.full(time.size, 0.6) - tone / 2,
                               100e-9, F0)
    # the last bad window still holds 6.7 ns of the low common mode
    overlap = PERIOD * 0.020 / 0.3
    assert values["t_settle_ns"] == pytest.approx((300e-9 + PERIOD - overlap - 100e-9) * 1e9, abs=0.5)


def test_settle_failures(reference):
    path = wake_record(CASES / "settle_wake_cm.txt")
    for event in (-1e-9, 2e-6):
        result = run("settle", path, "--reference", reference, f"--event={event}", "--f0", F0, code=1)
        assert result.stdout == "" and len(result.stderr.splitlines()) == 1

    short = CASES / "settle_reference_short.txt"
    time = np.linspace(0, 0.9 * PERIOD, 200)
    write_record(short, time, np.full(time.size, 0.6), 0.15 * np.sin(OMEGA * time))
    result = run("settle", path, "--reference", short, "--event", EVENT, "--f0", F0, code=1)
    assert "reference is shorter" in result.stderr and result.stdout == ""
    result = run("settle", short, "--reference", reference, "--event", 1e-9, "--f0", F0, code=1)
    assert "record is shorter" in result.stderr and result.stdout == ""


# common-mode overshoot

def second_order(time, step, initial, final, damping, natural=2 * np.pi * 50e6):
    elapsed = np.maximum(time - step, 0)
    damped = natural * np.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * elapsed) * (
        np.cos(damped * elapsed) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return initial + (final - initial) * shape


def overshoot_pct(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))


def test_overshoot_cli():
    time = np.linspace(0, 400e-9, 4001)
    path = CASES / "overshoot_cm.txt"
    write_table(path, {"time": time, "vcm": second_order(time, 100e-9, 0.60, 0.65, 0.4),
                       "vcm_down": second_order(time, 100e-9, 0.60, 0.55, 0.2)})

    up = figures(run("overshoot", path, "--column", "vcm", "--step", 100e-9))
    down = figures(run("overshoot", path, "--column", "vcm_down", "--step", 100e-9))
    assert list(up) == ["cm_overshoot_pct"]
    assert up["cm_overshoot_pct"] == pytest.approx(overshoot_pct(0.4), abs=0.05)
    assert down["cm_overshoot_pct"] == pytest.approx(overshoot_pct(0.2), abs=0.05)


def test_overshoot_none_and_no_step():
    time = np.linspace(0, 400e-9, 4001)
    rising = 0.6 + 0.05 * (1 - np.exp(-np.maximum(time - 100e-9, 0) / 10e-9))
    assert measure.overshoot(time, rising, 100e-9)["cm_overshoot_pct"] == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasureError, match="no step"):
        measure.overshoot(time, np.full(time.size, 0.6), 100e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.overshoot(time, rising, 500e-9)


# latch-up after a kick

def latch_file():
    time = np.linspace(0, 1e-6, 1001)
    kick = np.where(time >= 250e-9, 0.2 * np.exp(-(time - 250e-9) / 20e-9), 0.0)
    ripple = np.where(time < 200e-9, 0.02 * np.sin(2 * np.pi * time / 100e-9), 0.0)

    # drift lands only in the last 5 % of the record
    drift = np.where(time >= 940e-9, 0.03, 0.0)
    latched = np.where(time >= 250e-9, -0.4 * (1 - np.exp(-(time - 250e-9) / 20e-9)), 0.0)
    path = CASES / "latch_nodes.txt"
    write_table(path, {"time": time, "n1": 0.1 + kick + drift, "n2": -0.05 + ripple + latched,
                       "n3": kick + ripple})
    return path


@pytest.mark.parametrize("columns, threshold, latched, shift", [
    ("n1,n3", 0.05, 0, 30.0),
    ("n3,n1", 0.05, 0, 30.0),
    ("n1,n2,n3", 0.05, 1, 400.0),
    ("n2,n1", 0.05, 1, 400.0),
    ("n1,n2", 0.5, 0, 400.0),
    ("n1", 0.025, 1, 30.0),
])
def test_latch_cli(columns, threshold, latched, shift):
    values = figures(run("latch", latch_file(), "--columns", columns, "--rest-until", 200e-9,
                         "--threshold", threshold))
    assert list(values) == ["latched", "latch_shift_mv"]
    assert values["latched"] == latched
    assert values["latch_shift_mv"] == pytest.approx(shift, abs=0.01)


def test_latch_failures():
    path = latch_file()
    for args in (["--columns", "n1,n9"], ["--columns", "n1", "--rest-until", 2e-6]):
        full = dict(zip(["--columns", "--rest-until", "--threshold"], ["n1", 200e-9, 0.05]))
        full.update(zip(args[::2], args[1::2]))
        result = run("latch", path, *[item for pair in full.items() for item in pair], code=1)
        assert result.stdout == "" and len(result.stderr.splitlines()) == 1


# several codes in one bench

def test_settle_worst_of_two_records_in_both_orders(reference):
    fast = wake_record(CASES / "settle_wake_fast.txt", 20e-9)
    slow = wake_record(CASES / "settle_wake_slow.txt", 80e-9)
    times = []
    for first, second in ((fast, slow), (slow, fast)):
        values = figures(run("settle", first, second, "--reference", reference, "--reference", reference,
                             "--event", EVENT, "--f0", F0, "--name", "t_wake_ns"))
        times.append(values["t_wake_ns"])
    alone = figures(run("settle", slow, "--reference", reference, "--event", EVENT, "--f0", F0,
                        "--name", "t_wake_ns"))["t_wake_ns"]
    assert times[0] == times[1] == alone
    assert alone > figures(run("settle", fast, "--reference", reference, "--event", EVENT, "--f0", F0,
                               "--name", "t_wake_ns"))["t_wake_ns"] + 50


def test_settle_keeps_every_note(reference):
    woken = wake_record(CASES / "settle_wake_fast.txt", 20e-9)
    asleep = CASES / "settle_asleep.txt"
    time = time_axis(1.5e-6, 5)
    write_record(asleep, time, 0.6 + 0 * time, 0.001 * np.sin(OMEGA * time))
    result = run("settle", woken, asleep, "--reference", reference, "--reference", reference,
                 "--event", EVENT, "--f0", F0, "--name", "t_wake_ns")
    assert notes(result) == ["note: t_wake_ns: the record does not end at the reference values"]
    assert figures(result)["t_wake_ns"] == pytest.approx((1.5e-6 - EVENT + PERIOD) * 1e9, abs=0.5)


def test_settle_needs_a_reference_per_record(reference):
    record = wake_record(CASES / "settle_wake_fast.txt", 20e-9)
    result = run("settle", record, record, "--reference", reference, "--event", EVENT, "--f0", F0, code=1)
    assert result.stdout == "" and len(result.stderr.splitlines()) == 1


def test_latch_counts_records():
    path = latch_file()
    quiet = CASES / "latch_quiet.txt"
    time = np.linspace(0, 1e-6, 1001)
    write_table(quiet, {"time": time, "n1": 0.1 + 0 * time, "n2": -0.05 + 0 * time, "n3": 0 * time})
    for files, count, shift in (([path, quiet], 1, 400.0), ([quiet, path], 1, 400.0), ([path, path], 2, 400.0),
                                ([quiet, quiet], 0, 0.0)):
        values = figures(run("latch", *files, "--columns", "n1,n2,n3", "--rest-until", 200e-9,
                             "--threshold", 0.05))
        assert values["latched"] == count
        assert values["latch_shift_mv"] == pytest.approx(shift, abs=0.01)


# lowest and highest output after an event

def test_extremes_cli():
    time = time_axis(1e-6, 5)
    dip = 0.6 - 0.5 * np.exp(-((time - 150e-9) / 10e-9) ** 2)
    tone = 0.05 * np.sin(OMEGA * time)
    voutp, voutn = dip + tone, dip - tone

    # the spike before the event stays out
    voutp = np.where(time < 90e-9, 1.1, voutp)
    first = CASES / "extremes_first.txt"
    write_table(first, {"time": time, "voutp": voutp, "voutn": voutn})
    values = figures(run("extremes", first, "--columns", "voutp,voutn", "--event", 100e-9, "--name", "wake"))
    assert list(values) == ["wake_low_mv", "wake_high_mv"]
    after = time > 100e-9
    assert values["wake_low_mv"] == pytest.approx(1e3 * min(voutp[after].min(), voutn[after].min()), abs=1e-6)
    assert values["wake_high_mv"] == pytest.approx(650, abs=0.1)
    assert 95 < values["wake_low_mv"] < 160

    # the worst of two records
    second = CASES / "extremes_second.txt"
    write_table(second, {"time": time, "voutp": np.full(time.size, 0.6) + tone * 8, "voutn": np.full(time.size, 0.6)})
    both = figures(run("extremes", first, second, "--columns", "voutp,voutn", "--event", 100e-9, "--name", "wake"))
    assert both["wake_low_mv"] == values["wake_low_mv"]
    assert both["wake_high_mv"] == pytest.approx(1000, abs=0.1)


def test_extremes_interpolates_the_event():
    time = np.array([0, 100e-9, 200e-9])
    values = measure.extremes(time, [np.array([0.0, 1.0, 0.5])], 50e-9, "step")
    assert values == {"step_low_mv": pytest.approx(500), "step_high_mv": pytest.approx(1000)}


def test_extremes_failures():
    time = time_axis(1e-6, 6)
    with pytest.raises(MeasureError, match="outside"):
        measure.extremes(time, [np.zeros(time.size)], 2e-6)
    with pytest.raises(MeasureError, match="no columns"):
        measure.extremes(time, [], 100e-9)
    path = CASES / "extremes_one_column.txt"
    write_table(path, {"time": time, "voutp": np.zeros(time.size)})
    result = run("extremes", path, "--columns", "voutp,voutn", "--event", 100e-9, code=1)
    assert result.stdout == "" and len(result.stderr.splitlines()) == 1
