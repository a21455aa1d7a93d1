import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/lempf.toml", "signoff/gm_gyr.toml"]
CROSSING_CONFIGS = ["signoff/lempf_crossings.toml", "signoff/gm_gyr_crossings.toml"]
GENERATED = "doc/corners.rst"

# figures in table order: (bench kind, name, label, decimals)
FIGURES = [
    ("ac", "fc_mhz", "cutoff (MHz)", 2),
    ("ac", "gain_db", "passband gain (dB)", 2),
    ("ac", "ripple_db", "passband ripple (dB)", 2),
    ("ac", "atten_db", "attenuation beyond 3 fc (dB)", 1),
    ("ac", "out_cm_mv", "output common mode (mV)", 0),
    ("ac", "headroom_mv", "smallest Vds - Vdsat at rest (mV)", 1),
    ("thd", "thd_db", "THD of the 10 MHz tone (dB)", 1),
    ("thd", "vout_mvpp", "output swing of the THD run (mVpp)", 1),
    ("thd", "headroom_mv", "smallest Vds - Vdsat over the tone (mV)", 1),
    ("noise", "noise_uv", "output noise to 100 MHz (uV rms)", 0),
    ("gyr", "gm1_ms", "gm of one unit (mS)", 3),
    ("gyr", "gm_ratio5", "gm ratio, code 5 to code 1", 3),
    ("gyr", "phase_c1_deg", "excess phase at 250 MHz, code 1 (degree)", 2),
    ("gyr", "phase_c5_deg", "excess phase at 250 MHz, code 5 (degree)", 2),
    ("gyr", "go_l_rel", "node L conductance, code 1 (gm)", 4),
    ("gyr", "n1_cm_mv", "node 1 common mode (mV)", 0),
    ("gyr", "l_cm_mv", "node L common mode (mV)", 0),
    ("term", "gm1_ms", "gm of the two output cells, code 1 (mS)", 3),
    ("term", "gm_ratio5", "output gm ratio, code 5 to code 1", 3),
    ("term", "phase_c1_deg", "output excess phase at 250 MHz, code 1 (degree)", 2),
    ("term", "phase_c5_deg", "output excess phase at 250 MHz, code 5 (degree)", 2),
    ("term", "load_loss_c1_db", "output current kept from the load, code 1 (dB)", 2),
    ("term", "load_loss_c5_db", "output current kept from the load, code 5 (dB)", 2),
    ("term", "n3_cm_mv", "node 3 common mode, termination alone (mV)", 0),
    ("term", "out_cm_mv", "output common mode, output cells alone (mV)", 0),
    ("lines", "vbp1_mv", "vbp of unit 1 (mV)", 0),
    ("lines", "vcp1_mv", "vcp of unit 1 (mV)", 0),
    ("lines", "vcn1_mv", "vcn of unit 1 (mV)", 0),
    ("lines", "vcg1_mv", "gyrator vcn of unit 1 (mV)", 0),
    ("lines", "vcn5_mv", "vcn of unit 5 at code 5 (mV)", 0),
    ("lines", "vbn_mv", "vbn (mV)", 0),
    ("lines", "iref_pin_mv", "iref pin (mV)", 0),
    ("lines", "i_bias_c1_ua", "bias supply current, code 1 (uA)", 1),
    ("lines", "i_bias_c5_ua", "bias supply current, code 5 (uA)", 1),
    ("lines", "r_comp_c1_ohm", "compensation resistance, code 1 (Ohm)", 3),
    ("lines", "r_comp_c5_ohm", "compensation resistance, code 5 (Ohm)", 3),
]
UNLISTED = {"headroom_devices"}
# block benches whose decks hold no gm_gyr, so their runs say nothing of how it was simulated
WITHOUT_GYRATOR = {"term", "lines"}

SUMMARY = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<changes>(?: \w+=\S+)*): (?P<figures>.*)$")
FIGURE = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class RunError(Exception):
    pass


def kind_of(bench):
    return "ac" if re.fullmatch(r"ac\d", bench) else bench


def gyrator_source(netlists):
    """How gm_gyr was simulated, from the netlists that signoff sim copied into the run's folder."""
    drawn, schematic = (netlists / "gm_gyr.spice").is_file(), (netlists / "gm_gyr.schematic.spice").is_file()
    if drawn == schematic:
        raise RunError(f"{netlists} holds {'both netlists' if drawn else 'no netlist'} of gm_gyr")
    return "extracted" if drawn else "schematic"


def netlists_of(log):
    """The netlists folder of the run beside its log, or None where the run left none."""
    folder = log.with_suffix("") / "netlists"
    return folder if folder.is_dir() else None


def parse_run(text, netlists=None):
    """The figures and conditions of the one run in a signoff sim log, and where gm_gyr came from.

    The log's last line names at most a few schematic cells, so the run's netlists folder
    settles it where it is given."""
    found = [match for match in map(SUMMARY.match, text.splitlines()) if match]
    if len(found) != 1:
        raise RunError(f"{len(found)} summary lines, where one run gives one")
    match = found[0]
    figures = {}
    for item in match["figures"].split(", "):
        figure = FIGURE.match(item)
        if not figure:
            raise RunError(f"no figures: {match['figures']}")
        figures[figure[1]] = float(figure[2])
    changes = dict(item.split("=", 1) for item in match["changes"].split())
    last = text.rstrip().splitlines()[-1]
    run = {"bench": match["bench"], "corner": match["corner"], "changes": changes, "figures": figures}
    if match["bench"] in WITHOUT_GYRATOR:
        if netlists is not None and any(netlists.glob("gm_gyr*.spice")) or re.search(r"\bgm_gyr\b", last):
            raise RunError(f"bench {match['bench']} should hold no gm_gyr, but its run simulated one")
        return run
    if netlists is not None:
        gyrator = gyrator_source(netlists)
    elif last.startswith("Not a sign-off. Extracted netlists"):
        gyrator = "extracted"
    elif re.match(r"Not a sign-off\. Schematic of .*\bgm_gyr\b", last):
        gyrator = "schematic"
    else:
        raise RunError(f"cannot tell how gm_gyr was simulated from: {last}")
    return run | {"gyrator": gyrator}


def load_config(path, seen=()):
    """A configuration with its includes merged, as signoff adds them up."""
    if path in seen:
        raise RunError(f"{path} includes itself")
    settings = tomllib.loads((ROOT / path).read_text())
    merged = {"spec": [], "corner": [], "bench": []}
    if "include" in settings:
        for key, values in load_config(settings["include"], (*seen, path)).items():
            merged[key] += values
    for key in merged:
        merged[key] += settings.get(key, [])
    return merged


def config_of(bench):
    for path in CONFIGS:
        config = load_config(path)
        if any(entry["name"] == bench for entry in config["bench"]):
            return config
    raise RunError(f"no configuration defines bench {bench}")


def deck_code(config, bench):
    """The code that a deck sets for itself, or None where it sets none (the gyr bench steps its own)."""
    entry = next(entry for entry in config["bench"] if entry["name"] == bench)
    found = re.search(r"(?im)^\.param\s+code\s*=\s*(\d+)", (ROOT / entry.get("deck", "")).read_text()) if "deck" in entry else None
    return int(found[1]) if found else None


def rows_for(config, bench, name, code):
    """Rows that judge this figure at any corner, and those kept to named corners, which are only shown."""
    rows = [row for row in config["spec"] if row.get("figure") == f"{bench}.{name}" and not row.get("stretch")]
    own = deck_code(config, bench)
    if own is not None and code is not None and own != code:
        return [], rows
    return [row for row in rows if "corners" not in row], [row for row in rows if "corners" in row]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else f"at least {low:g}" if low is not None else f"at most {high:g}"
    return text + (f" at {', '.join(row['corners'])} only" if "corners" in row else "")


def misses(row, value):
    return row.get("min") is not None and value < row["min"] or row.get("max") is not None and value > row["max"]


def corner_entry(corner):
    """A corner of the sign-off configurations or of the crossings configurations, which must agree on it."""
    entries = [entry for path in CONFIGS + CROSSING_CONFIGS for entry in load_config(path)["corner"] if entry["name"] == corner]
    if not entries:
        raise RunError(f"no configuration defines the corner {corner}")
    if any(entry != entries[0] for entry in entries):
        raise RunError(f"the configurations differ on the corner {corner}")
    return entries[0]


def case_label(corner, changes):
    entry = corner_entry(corner)
    passives = entry.get("res", "typ") if entry.get("res", "typ") == entry.get("cap", "typ") else f"{entry.get('res', 'typ')} res, {entry.get('cap', 'typ')} cap"
    vdd, temp = float(changes.get("vdd", entry["vdd"])), float(changes.get("temp", entry["temp"]))
    return f"{entry['process']} {passives}, {vdd:g} V, {temp:g} C"


def read_record(folder):
    path = folder / "run.txt"
    if not path.exists():
        raise RunError(f"{path} is missing")
    record = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line)
    if "finished" not in record:
        raise RunError(f"the runs of {folder} did not finish")
    return record


def split_name(name):
    """BENCH.CORNER-VDD-TEMP, as the Makefile names a run."""
    bench, case = name.split(".", 1)
    corner, vdd, temp = case.split("-")
    return bench, case, corner, {"vdd": vdd, "temp": temp}


def read_set(folder):
    """The record of a set and its runs; a run that gave no figures is kept with the reason."""
    record = read_record(folder)
    runs = []
    for name in record["runs"].split():
        bench, _, corner, _ = split_name(name)
        log = folder / f"{name}.log"
        try:
            if not log.exists():
                raise RunError("no log, so it never ran")
            runs.append(parse_run(log.read_text(), netlists_of(log)) | {"name": name})
        except RunError as error:
            runs.append({"name": name, "bench": bench, "corner": corner, "figures": {}, "failed": str(error)})
    return record, runs


def table(runs, code):
    """Rows of a figure table: label, limit and one cell for each case, and whether a row has a miss."""
    cases = list(dict.fromkeys(split_name(run["name"])[1] for run in runs))
    by_case = {}
    for run in runs:
        by_case.setdefault(split_name(run["name"])[1], {})[kind_of(run["bench"])] = run
    labels = [case_label(*split_name(run["name"])[2:])
              for run in (next(iter(by_case[case].values())) for case in cases)]
    kinds = list(dict.fromkeys(kind_of(run["bench"]) for run in runs))
    shown = [(kind, name, label, decimals) for kind, name, label, decimals in FIGURES if kind in kinds]
    for kind in kinds:
        names = dict.fromkeys(name for run in runs if kind_of(run["bench"]) == kind for name in run["figures"])
        shown += [(kind, name, name, 4) for name in names
                  if name not in UNLISTED and (kind, name) not in {(item[0], item[1]) for item in FIGURES}]
    lines, missed = [], []
    for kind, name, label, decimals in shown:
        benches = {by_case[case][kind]["bench"] for case in cases if kind in by_case[case]}
        if not benches:
            continue
        bench = sorted(benches)[0]
        judged, shown_only = rows_for(config_of(bench), bench, name, code)
        limits = "; ".join(limit_text(row) for row in judged + shown_only) or "no row"
        cells = []
        for case in cases:
            run = by_case[case].get(kind)
            if run is not None and "failed" in run:
                cells.append("run failed")
                continue
            if run is None or name not in run["figures"]:
                cells.append("not printed")
                continue
            value = run["figures"][name]
            text = f"{value:.{decimals}f}"
            bad = [row["name"] for row in judged if misses(row, value)]
            if bad:
                missed.append((label, labels[cases.index(case)], text, bad))
                text += " (miss)"
            cells.append(text)
        lines.append([label, limits, *cells])
    return ["figure", "limit", *labels], lines, missed


def list_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out += [f"   * - {line[0]}", *(f"     - {cell}" for cell in line[1:])]
    return out


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def run_sentence(record, runs):
    started = datetime.datetime.fromisoformat(record["started"])
    finished = datetime.datetime.fromisoformat(record["finished"])
    changes = int(record.get("changes", "0"))
    commit = record["commit"] + (f" with {changes} uncommitted files" if changes else "")
    gyrator = {}
    for run in runs:
        if "gyrator" in run:
            gyrator.setdefault(run["gyrator"], set()).add(run["bench"])
    failed = sum("failed" in run for run in runs)
    where = " and ".join(f"{'its schematic' if kind == 'schematic' else 'its extracted layout'} in the {words(sorted(benches))} runs"
                         for kind, benches in sorted(gyrator.items()))
    return (f"``{record['command']}`` ran {len(runs)} signoff sim runs of commit {commit}{f', {failed} of which failed,' if failed else ''} on "
            f"{started:%Y-%m-%d}, from {started:%H:%M} to {finished:%H:%M} UTC "
            f"({(finished - started).total_seconds():.0f} s), with gm_gyr simulated from {where}.")


def miss_sentences(missed, runs):
    failed = [run for run in runs if "failed" in run]
    text = ["Every printed figure meets the rows that apply to it." if not missed else
            "Figures marked (miss) are outside these rows:", ""]
    text += [f"- {label} at {case}: {value} ({', '.join(rows)})" for label, case, value, rows in missed]
    if failed:
        text += [""] * bool(missed) + ["These runs gave no figures:", ""]
        text += [f"- {run['bench']} at {case_label(*split_name(run['name'])[2:])}: {run['failed']}" for run in failed]
    return text


def write(out, corners, crossings):
    text = [f".. generated by make corners and make crossings (python3 benches/corners.py write {out}); never edit by hand",
            "", "Corners and crossings", "=====================", ""]
    sets = {}
    for name, folder in (("corners", corners), ("crossings", crossings)):
        if folder and (folder / "run.txt").exists():
            sets[name] = read_set(folder)
    if not sets:
        raise RunError("neither set of runs exists: run make corners or make crossings")
    text += ["This page is generated from the runs of ``make corners`` and ``make crossings`` and must not be edited. "
             "Each run is one bench at one case through ``signoff sim``, on one ngspice thread. "
             "A figure is judged against every row of signoff/lempf.toml or signoff/gm_gyr.toml, locked or the project's own, "
             "that names it and holds at every corner. "
             "The cutoff row holds at tt only, so the cutoff is shown and not judged. "
             "The output noise and the smallest Vds - Vdsat have no row. Their design targets are at most 300 uV rms "
             "and at least 0 mV at the tone peak and 20 mV at rest.", ""]

    text += ["Corners", "-------", ""]
    if "corners" in sets:
        record, runs = sets["corners"]
        code = int(record["code"])
        header, lines, missed = table(runs, code)
        text += [f"Each process runs with the passives of its own locked corner (ss with wcs, ff with bcs) at both supply ends "
                 f"and both temperature ends, code {code}. " + run_sentence(record, runs), ""]
        text += list_table(header, lines) + [""] + miss_sentences(missed, runs) + [""]
    else:
        text += ["The corners have not been run with this page (``make corners CODE=1``).", ""]

    text += ["Crossings", "---------", ""]
    if "crossings" in sets:
        record, runs = sets["crossings"]
        header, lines, missed = table(runs, int(record["code"]))
        text += ["The crossings are ff at 1.08 V and 85 C, ss at 1.32 V and 0 C, and each process at its own supply and "
                 "temperature with the passives of the other. The passive crossings are corners of their own "
                 "(slow_bcs and fast_wcs) in signoff/lempf_crossings.toml and signoff/gm_gyr_crossings.toml, which include "
                 "the sign-off configurations. The filter runs at code 1. The block benches run at codes 1 and 5: gyr (one gm_gyr with the loads of node L), term (the two output cells from node 3 into the next stage) and lines (bias and rcomp alone). "
                 + run_sentence(record, runs), ""]
        text += list_table(header, lines) + [""] + miss_sentences(missed, runs) + [""]
    else:
        text += ["The crossings have not been run with this page (``make crossings``).", ""]
    (ROOT / out).write_text("\n".join(text).rstrip() + "\n")


def record(folder, start, code, command, runs):
    path = folder / "run.txt"
    now = datetime.datetime.now(datetime.timezone.utc).replace(microsecond=0).isoformat()
    if start:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        # the generated page is rewritten by the other target, so it does not count as a change
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", f":!{GENERATED}"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
        lines = [f"command = {command}", f"commit = {commit}", f"changes = {len(status.splitlines())}",
                 f"code = {code}", f"runs = {' '.join(runs)}", f"started = {now}"]
        path.write_text("\n".join(lines) + "\n")
    else:
        if not path.exists():
            raise RunError(f"{path} is missing")
        path.write_text(path.read_text() + f"finished = {now}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/corners.py")
    actions = parser.add_subparsers(dest="action", required=True)
    check = actions.add_parser("check")
    check.add_argument("log", type=Path)
    check.add_argument("--status", type=int, required=True)
    mark = actions.add_parser("record")
    mark.add_argument("folder", type=Path)
    when = mark.add_mutually_exclusive_group(required=True)
    when.add_argument("--start", action="store_true")
    when.add_argument("--end", action="store_true")
    mark.add_argument("--code", type=int)
    mark.add_argument("--command", default="")
    mark.add_argument("--runs", nargs="*", default=[])
    page = actions.add_parser("write")
    page.add_argument("out")
    page.add_argument("--corners", type=Path)
    page.add_argument("--crossings", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.action == "check":
            # signoff sim exits 1 on a missed row too, and 2 when it cannot run at all
            if args.status > 1:
                raise RunError(f"signoff sim exited {args.status}")
            run = parse_run(args.log.read_text(), netlists_of(args.log))
            print(f"{args.log.stem}: " + ", ".join(f"{name}={value:g}" for name, value in run["figures"].items()))
        elif args.action == "record":
            record(args.folder, args.start, args.code, args.command, args.runs)
        else:
            write(args.out, args.corners, args.crossings)
    except (RunError, OSError) as error:
        print(f"error: {getattr(args, 'log', '')} {error}".replace("  ", " "), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
