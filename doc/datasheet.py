import argparse
import csv
import datetime
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from corners import gyrator_source, limit_text, load_config  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402

CONFIGS = {"lempf": "signoff/lempf.toml", "gm_gyr": "signoff/gm_gyr.toml"}
CORNERS = ["tt", "slow", "fast"]
CORNER_NAMES = {"tt": "tt, 1.2 V, 27 C", "slow": "ss wcs, 1.08 V, 0 C", "fast": "ff bcs, 1.32 V, 85 C"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CAPACITOR = re.compile(r"^x\w+\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.I | re.M)
GENERATED = "doc/datasheet.rst"


class DatasheetError(Exception):
    pass


# run folders

def bench_figures(folder):
    """Every 'name = number' line that a bench run printed, its post step included."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no run log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    return figures


def figure(runs, bench, corner, name):
    try:
        return runs[bench][corner][name]
    except KeyError:
        raise DatasheetError(f"the {bench} run at {corner} printed no {name}") from None


class SignoffRun:
    """One configuration's last signoff run: its rows, items, bench figures and where it ran."""

    def __init__(self, folder, config):
        self.folder = folder
        report = folder / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{folder} holds no report.json; run signoff run {config} first")
        self.report = json.loads(report.read_text())
        self.verdict = self.report["verdict"]
        self.finished = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        self.items = {item["name"]: item for item in self.report["checks"].get("spec", {}).get("items", [])}
        self.values = {}
        values = folder / "spec/values.csv"
        if not values.is_file():
            raise DatasheetError(f"{values} is missing")
        with values.open() as handle:
            for line in csv.DictReader(handle):
                self.values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
        self.runs = {}
        for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
            self.runs[bench.name] = {where.name: bench_figures(where) for where in sorted(bench.iterdir())
                                     if where.is_dir() and any(where.glob("*.log"))}

    def gyrator(self):
        return gyrator_source(self.folder / "netlists")


def run_origin(build):
    """Commit of the tree that holds the build folder, with a count of its uncommitted files."""
    tree = build.resolve().parent
    try:
        commit = subprocess.run(["git", "-C", str(tree), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(tree), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit of {tree}: {error}") from None
    changed = len(status.splitlines())
    return commit + (f" with {changed} uncommitted files" if changed else "")


# text helpers

def number(value, decimals=2):
    if value is None:
        return ""
    return f"{value:.{decimals}f}"


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header, *lines]:
        out += [f"   * - {line[0]}", *(f"     - {cell}" for cell in line[1:])]
    return out + [""]


def section(title, level="-"):
    return [title, level * len(title), ""]


def figure_block(path, caption):
    return [f".. figure:: {path}", "", f"   {caption}", ""]


# plots

def plot_ac(lempf, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    colours = ["C0", "C1", "C2", "C3", "C4"]
    for corner in CORNERS:
        data = lempf.folder / f"spec/codes/{corner}/codes.txt"
        frequency, *gains = read_table(data, ["frequency"] + [f"gain{code}" for code in range(1, 6)])
        for code, gain in enumerate(gains, 1):
            axes.semilogx(frequency, gain, styles[corner], color=colours[code - 1], linewidth=1,
                          label=f"code {code}" if corner == "tt" else None)
    for corner, style in styles.items():
        axes.plot([], [], style, color="grey", label=CORNER_NAMES[corner])
    axes.set_xlim(1e6, 5e9)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)


def plot_wake(lempf, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    for code, colour in ((1, "C0"), (5, "C3")):
        time, outp, outn = read_table(lempf.folder / f"spec/wake/tt/wake{code}.txt", ["time", "voutp", "voutn"])
        top.plot(time * 1e9, (outp - outn) * 1e3, color=colour, linewidth=0.8, label=f"code {code}")
        bottom.plot(time * 1e9, (outp + outn) / 2 * 1e3, color=colour, linewidth=0.8, label=f"code {code}")
    for axes in (top, bottom):
        axes.axvline(100, color="grey", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="lower right")
    top.set_ylabel("differential output (mV)")
    bottom.set_ylabel("output common mode (mV)")
    bottom.set_xlabel("time (ns), pd falls at 100 ns")
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)


def plot_records(records, out, xlabel, ylabel, limit=None, ticks=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(7, 4), dpi=100)
    for corner in CORNERS:
        x, y = zip(*records[corner])
        axes.plot(x, y, marker=".", markersize=3, linewidth=1, label=CORNER_NAMES[corner])
    if limit is not None:
        axes.axhline(limit, color="grey", linewidth=0.5)
    axes.set_xscale("log")
    if ticks:
        axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axes.minorticks_off()
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(out)
    plt.close(figure_)


def plot_layout(gds, out):
    python = os.environ.get("PYTHON_EXE", "python3")
    done = subprocess.run([python, str(ROOT / "layout/plot.py"), str(gds), str(out), "--width", "900"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise DatasheetError(f"the layout plot failed: {done.stderr.strip()}")


def layout_size(gds):
    python = os.environ.get("PYTHON_EXE", "python3")
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "box = layout.top_cell().dbbox()\n"
              "print(box.width(), box.height())\n")
    done = subprocess.run([python, "-c", script, str(gds)], capture_output=True, text=True)
    try:
        width, height = map(float, done.stdout.split())
    except ValueError:
        raise DatasheetError(f"cannot read the size of {gds}: {done.stderr.strip()}") from None
    return width, height


# model records

def read_records(path):
    """The model records of make model: (record, corner, x, y) rows under a few comment lines."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make model first")
    lines = path.read_text().splitlines()
    origin = re.match(r"# generated by .* from (make model at commit \w+)", lines[0]) if lines else None
    if not origin:
        raise DatasheetError(f"{path} does not name the run that wrote it")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    records = {}
    try:
        for row in rows:
            records.setdefault(row["record"], {}).setdefault(row["corner"], []).append((float(row["x"]), float(row["y"])))
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable row ({error})") from None
    for record in ("thd", "noise"):
        if sorted(records.get(record, {})) != sorted(CORNERS):
            raise DatasheetError(f"{path} lacks {record} records at some corner")
    return origin[1], records


# the sheet

def corner_runs():
    """The commits of the corner and crossing runs, as the generated corners page gives them."""
    text = (ROOT / "doc/corners.rst").read_text()
    found = re.findall(r"``(make \w+(?: CODE=\d)?)`` ran \d+ signoff sim runs of commit (\w+)", text)
    if len(found) != 2:
        raise DatasheetError("doc/corners.rst does not name the commits of its corner and crossing runs")
    return " and ".join(f"``{command}`` of commit {commit}" for command, commit in found)


def row_lines(run, config, source):
    lines = []
    for row in config["spec"]:
        name = row["name"]
        if name not in run.values:
            item = run.items.get(name)
            status = "not run" if item is None else item["status"]
            lines.append([row.get("about", name), limit_text(row), "", "", "", row.get("unit", ""), status, source(row)])
            continue
        values = dict(run.values[name])
        numbers = [value for _, value in run.values[name]]
        low, high = min(numbers), max(numbers)
        typical = values.get("tt")
        item = run.items.get(name, {})
        status = {"pass": "met", "fail": "not met"}.get(item.get("status"), item.get("status", "not judged"))
        if row.get("stretch"):
            status = "stretch, " + ("met" if item.get("status") == "pass" else "not met")
        decimals = 3 if max(abs(low), abs(high)) < 10 else 1
        limit = limit_text(row)
        if row["figure"].split(".")[0] in ("logic", "flow"):
            limit = limit.replace(" at tt only", "")
        lines.append([row.get("about", name), limit, number(low, decimals), number(typical, decimals),
                      number(high, decimals), row.get("unit", ""), status, source(row)])
    return lines


def build_sheet(args):
    build = args.build
    lempf = SignoffRun(build / "signoff/lempf", CONFIGS["lempf"])
    gyr = SignoffRun(build / "signoff/gm_gyr", CONFIGS["gm_gyr"])
    origin = run_origin(build)
    gyrator = lempf.gyrator()
    if gyrator != "extracted" or gyr.gyrator() != "extracted":
        raise DatasheetError("the last signoff runs did not simulate the extracted gm_gyr")
    model_run, records = read_records(args.model_records)
    model_run = f"``{model_run.split(' at ')[0]}`` of commit {model_run.split()[-1]}"
    runs = lempf.runs
    plots = args.plots
    plots.mkdir(parents=True, exist_ok=True)

    lempf_run = f"``signoff run signoff/lempf.toml`` of commit {origin}, {lempf.finished:%Y-%m-%d %H:%M} UTC"
    gyr_run = f"``signoff run signoff/gm_gyr.toml`` of commit {origin}, {gyr.finished:%Y-%m-%d %H:%M} UTC"

    def source(row):
        bench = row["figure"].split(".")[0]
        if row["figure"] == "model.dr_db":
            return "model"
        if bench == "model":
            return "model against transistors"
        if bench == "logic":
            return "Icarus"
        if bench == "flow":
            return "OpenROAD"
        return "transistors, extracted gm_gyr"

    plot_ac(lempf, plots / "ac_response.png")
    plot_wake(lempf, plots / "wake.png")
    plot_records(records["thd"], plots / "thd_level.png", "differential output (mVpp), 10 MHz, code 1", "THD (dB)", -40,
                 [75, 100, 150, 200, 300, 500, 700, 900])
    plot_records(records["noise"], plots / "noise.png", "frequency (Hz)", "differential output noise (nV/sqrt(Hz))")
    gds = build / "layout/gm_gyr.gds"
    plot_layout(gds, plots / "gm_gyr_layout.png")
    gyr_width, gyr_height = layout_size(gds)
    relative = os.path.relpath(plots, args.out.parent)

    text = [".. generated by make datasheet (python3 doc/datasheet.py); never edit by hand", "",
            "LEMPF channel filter", "====================", ""]
    text += [
        "LEMPF is the channel filter of a hard-disk read channel, a hard macro in IHP SG13G2. It is a "
        "third-order elliptic Gm-C low-pass filter with a differential current input and a differential current "
        "output, and its -3 dB cutoff is 50 MHz times a 3-bit code (1 to 5). The filter is a doubly terminated LC "
        "ladder in current mode, with a floating gyrator in place of the inductor and cap_cmim capacitors. Every "
        "transconductor is five equal pseudo-differential folded-cascode units, and a unit is selected by driving "
        "its cascode gates with its bias gated alongside, so no switch sits in the signal path and power scales "
        "with the code. All devices are sg13_lv MOS. The cutoff is untuned, so it follows process and temperature.",
        "",
        "Every figure on this sheet names its run. Figures marked transistors come from ngspice on the whole "
        "filter at transistor level, with gm_gyr simulated from its drawn layout (capacitance extracted, "
        "fingers merged) and the other cells from their schematics with estimated wire loads. Figures "
        "marked model come from the Verilog-A model of the filter.",
        "",
    ]
    text += list_table(["run", "what it gives", "source"], [
        [lempf_run, "every row of the filter at tt, slow and fast, the mismatch samples at slow", "transistors, extracted gm_gyr"],
        [gyr_run, "DRC, LVS and the rows of the drawn gm_gyr alone", "extracted gm_gyr"],
        [model_run, "THD against output level and the noise spectrum", "model"],
        [corner_runs(), "the cases beyond the three sign-off corners, listed in the page Corners and crossings",
         "transistors, extracted gm_gyr"],
    ])

    text += section("Pins")
    text += list_table(["pin", "direction", "description"], [
        ["inp, inn", "input", "differential signal current into node 1"],
        ["outp, outn", "output", "differential signal current into the next stage"],
        ["code0, code1, code2", "input", "cutoff code, 0 acts as 1, 6 and 7 act as 5"],
        ["pd", "input", "power-down, active high"],
        ["iref", "input", "50 uA reference current, sunk, none drawn in power-down"],
        ["vdd, vss", "supply", "1.08 to 1.32 V"],
    ])

    text += section("Operating conditions")
    text += list_table(["condition", "value"], [
        ["supply", "1.08 to 1.32 V"],
        ["temperature", "0 to 85 C"],
        ["reference current", "50 uA into iref"],
        ["signal source, each side", "current source with 50 kOhm (rppd) to 0.6 V and 100 fF (cap_cmim)"],
        ["load, each side", "1 kOhm (rppd) to 0.6 V and 100 fF (cap_cmim), the next stage's input"],
        ["code and pd drive", "sg13g2_inv_1, 50 ps edges"],
    ])
    text += ["The sign-off corners are tt (1.2 V, 27 C), slow (ss MOS, wcs passives, 1.08 V, 0 C) and fast "
             "(ff MOS, bcs passives, 1.32 V, 85 C).", ""]

    text += section("Performance")
    text += [f"Min and max are taken over the sign-off corners, and typical is the tt figure, from {lempf_run} "
             f"and {gyr_run}. Rows with a single corner hold there only. The mismatch rows hold over the 30 samples "
             "at slow.", ""]
    header = ["parameter", "limit", "min", "typ", "max", "unit", "status", "source"]
    lines = row_lines(lempf, load_config(CONFIGS["lempf"]), source)
    lines += row_lines(gyr, load_config(CONFIGS["gm_gyr"]), lambda row: "extracted gm_gyr alone")
    text += list_table(header, lines, widths=[34, 12, 8, 8, 8, 6, 10, 14])

    text += section("Frequency response")
    text += [f"The current gain at every code and sign-off corner, from the codes bench of {lempf_run} "
             "(transistors, extracted gm_gyr).", ""]
    text += figure_block(f"{relative}/ac_response.png", "Current gain at codes 1 to 5, tt (solid), slow (dashed), fast (dotted)")
    ac = [[CORNER_NAMES[corner]] + [number(figure(runs, "codes", corner, f"ratio{code}"), 3) for code in range(2, 6)]
          for corner in CORNERS]
    text += list_table(["corner", "fc2 / fc1", "fc3 / fc1", "fc4 / fc1", "fc5 / fc1"], ac)
    text += ["The passband gain and the output common mode at every code, from the same runs. No row limits "
             "them beyond the gain row at code 1.", ""]
    codes = [[f"code {code}"] + [f"{number(figure(runs, 'codes', corner, f'gain{code}_db'), 2)} dB, "
                                 f"{number(figure(runs, 'codes', corner, f'out_cm{code}_mv'), 0)} mV" for corner in CORNERS]
             for code in range(1, 6)]
    text += list_table(["code", "tt", "slow", "fast"], codes)

    text += section("Power")
    power = [[f"code {code}", number(figure(runs, "power", "tt", f"p{code}_mw"), 1)] for code in range(1, 6)]
    text += [f"Supply power at tt with the reference current charged at the filter supply, idle, from the power "
             f"bench of {lempf_run} (transistors).", ""]
    text += list_table(["code", "power (mW)"], power)
    pd = {name: figure(runs, "pd", "fast", name) for name in ("i_pd_ua", "i_inp_ua", "i_inn_ua", "v_inp_mv", "v_inn_mv")}
    pd_lines = [["supply and reference current, pd high", number(pd["i_pd_ua"], 2), "uA"],
                ["current into inp, pd high", number(pd["i_inp_ua"], 2), "uA"],
                ["current into inn, pd high", number(pd["i_inn_ua"], 2), "uA"],
                ["inp, pd high", number(pd["v_inp_mv"], 0), "mV"],
                ["inn, pd high", number(pd["v_inn_mv"], 0), "mV"]]
    text += [f"In power-down at fast (ff, 1.32 V, 85 C), from the pd bench of {lempf_run} (transistors). The "
             "input pins are not clamped in power-down. With no signal current the source holds them near its own "
             "level and drives only a leakage current into the filter. A signal current left on in power-down "
             "has no termination at node 1 and swings the pins beyond the supply rails. The power-down row "
             "counts the supply and the reference, not the input pins.", ""]
    text += list_table(["figure", "value", "unit"], pd_lines)

    text += section("Wake-up and code change")
    text += [f"pd falls at 100 ns with a 10 MHz tone of 25 uA on each input applied. The wake-up time is the worst "
             "of codes 1 and 5, after which the output common mode stays within 20 mV and the tone within 0.5 dB "
             "of their final values. The code step goes from 1 to 5 under the tone. Start-up is the same measure "
             "after a 100 ns supply ramp with pd low, the reference current present from the start and the same "
             f"tone. From the wake and startup benches of {lempf_run} (transistors).", ""]
    wake = []
    for label, bench, name, unit in (("wake-up", "wake", "t_wake_ns", "ns"),
                                     ("code step settling", "wake", "t_code_step_ns", "ns"),
                                     ("start-up", "startup", "t_start_ns", "ns"),
                                     ("lowest output after pd falls", "wake", "wake_low_mv", "mV"),
                                     ("highest output after pd falls", "wake", "wake_high_mv", "mV"),
                                     ("lowest output after the code step", "wake", "code_step_low_mv", "mV"),
                                     ("highest output after the code step", "wake", "code_step_high_mv", "mV")):
        wake.append([label] + [number(figure(runs, bench, corner, name), 0) for corner in CORNERS] + [unit])
    text += list_table(["figure", "tt", "slow", "fast", "unit"], wake)
    text += figure_block(f"{relative}/wake.png", "Output after pd falls at 100 ns, codes 1 and 5, tt")

    text += mismatch_section(lempf, lempf_run)
    text += noise_section(runs, lempf_run, model_run, relative)

    text += beyond_section()

    text += section("The gm_gyr transconductor")
    text += [f"gm_gyr is the drawn core of the filter. Its five units are placed common-centroid in rows of "
             f"the kit's own MOS generators. The block measures {gyr_width:.1f} um by {gyr_height:.1f} um. "
             f"{gyr_run} found it free of DRC errors and matched by LVS "
             f"(verdict {gyr.verdict}).", ""]
    text += figure_block(f"{relative}/gm_gyr_layout.png", f"gm_gyr layout, {gyr_width:.1f} um by {gyr_height:.1f} um")

    text += section("Area")
    capacitors = sum(float(width) * float(length) for width, length in
                     CAPACITOR.findall((ROOT / "spice/lempf.spice").read_text()))
    text += [f"Only gm_gyr is drawn. The four gm_gyr take {4 * gyr_width * gyr_height / 1e6:.4f} mm2 as drawn, and the "
             f"cap_cmim ladder capacitors {capacitors / 1e6:.4f} mm2 of plate area (spice/lempf.spice). "
             "The area of gm_term, rcomp, bias and the control logic is not drawn and not given here.", ""]

    text += section("Limits of the model")
    text += ["The model's transconductor has one cubic term, one excess-delay pole and a few common-mode terms, "
             "fitted at the transistor operating point of one corner and code, so it reproduces the response and "
             "the low-order distortion there only. It has no bias network, no power-down, wake-up or code change, no mismatch "
             "and no slewing. Its parameters come from block benches at tt, slow and fast and are not valid "
             "between or beyond them. The page Filter model, section Limits, gives the details.", ""]
    return "\n".join(text).rstrip() + "\n"


def beyond_section():
    """The misses that the corners page lists for the cases beyond the sign-off corners."""
    page = (ROOT / "doc/corners.rst").read_text()
    misses = re.findall(r"(?m)^- (.+ at .+: .+)$", page)
    text = section("Beyond the sign-off corners")
    text += [f"{corner_runs()} ran ac1, thd and noise at ss and ff, each at 1.08 and 1.32 V and at 0 and 85 C, and "
             "the crossings of process, supply, temperature and passives on the filter and its block benches "
             "(transistors, extracted gm_gyr). The page Corners and crossings gives every figure. "
             + ("The figures outside their rows there are:" if misses else "Every figure there meets its rows."), ""]
    text += [f"- {miss}" for miss in misses]
    return text + ([""] if misses else [])


def mismatch_section(lempf, lempf_run):
    samples = {name: figures for name, figures in lempf.runs.get("mc", {}).items()}
    text = section("Mismatch")
    if not samples:
        raise DatasheetError("the last signoff run holds no mismatch samples")
    text += [f"{len(samples)} fixed-seed mismatch samples at slow (ss, 1.08 V, 0 C), each against the same "
             f"corner without mismatch, from the mc bench of {lempf_run} (transistors).", ""]
    lines = []
    for name, label, decimals in (("fc1_dev_pct", "cutoff deviation, code 1 (%)", 2),
                                  ("fc5_dev_pct", "cutoff deviation, code 5 (%)", 2),
                                  ("gain1_db", "passband gain, code 1 (dB)", 2),
                                  ("gain5_db", "passband gain, code 5 (dB)", 2),
                                  ("offset1_mv", "output offset, code 1 (mV)", 1),
                                  ("offset5_mv", "output offset, code 5 (mV)", 1),
                                  ("out_cm1_mv", "output common mode, code 1 (mV)", 0),
                                  ("out_cm5_mv", "output common mode, code 5 (mV)", 0)):
        values = [figures[name] for figures in samples.values() if name in figures]
        if len(values) != len(samples):
            raise DatasheetError(f"{len(samples) - len(values)} mismatch samples printed no {name}")
        values = np.array(values)
        lines.append([label, number(values.min(), decimals), number(values.mean(), decimals),
                      number(values.max(), decimals), number(values.std(ddof=1), decimals)])
    text += list_table(["figure", "min", "mean", "max", "sigma"], lines)
    latched = sum(figures.get("latched", 0) for figures in samples.values())
    text += [f"{int(latched)} samples latched.", ""]
    return text


def noise_section(runs, lempf_run, model_run, relative):
    text = section("Noise, linearity and dynamic range")
    text += [f"Output noise is integrated to twice the cutoff at code 1 (100 MHz). The transistor figure is "
             f"ngspice .noise on the whole filter and the model figure .noise on the model, both from the model "
             f"bench of {lempf_run}. The model's THD at the THD row's 300 mVpp and its dynamic range from the "
             "1% THD output level down to that noise come from the same bench, and the transistor THD from the "
             "thd bench of the same run. No row limits the noise, and the dynamic range is a stretch row.", ""]
    lines = []
    for label, name, decimals in (("output noise, transistors (uV rms)", "noise_transistor_uv", 0),
                                  ("output noise, model (uV rms)", "noise_model_uv", 0),
                                  ("THD at 300 mVpp, 10 MHz, transistors (dB)", None, 1),
                                  ("THD at 300 mVpp, 10 MHz, model (dB)", "thd_model_db", 1),
                                  ("output level for 1% THD, model (mVpp)", "thd1pct_vout_mvpp", 0),
                                  ("dynamic range, model estimate (dB)", "dr_db", 1)):
        if name is None:
            lines.append([label] + [number(figure(runs, "thd", corner, "thd_db"), decimals) for corner in CORNERS])
        else:
            lines.append([label] + [number(figure(runs, "model", corner, name), decimals) for corner in CORNERS])
    text += list_table(["figure", "tt", "slow", "fast"], lines)
    text += [f"THD against output level at code 1 comes from the model ({model_run}).", ""]
    text += figure_block(f"{relative}/thd_level.png", "THD of a 10 MHz tone against differential output, code 1, model")
    text += [f"The output noise density at code 1 comes from the model ({model_run}).", ""]
    text += figure_block(f"{relative}/noise.png", "Differential output noise density, code 1, model")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the LEMPF datasheet from the last signoff runs")
    parser.add_argument("--build", type=Path, default=ROOT / "build", help="build folder of the signoff runs")
    parser.add_argument("--model-records", type=Path, default=ROOT / "doc/model_records.csv")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--out", type=Path, default=ROOT / GENERATED)
    args = parser.parse_args(argv)
    try:
        sheet = build_sheet(args)
    except (DatasheetError, MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(sheet)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
