"""One mismatch sample of the filter against the same corner without mismatch."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILED = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)", re.I | re.M)
STEP_LOST = re.compile(r"timestep too small", re.I)
STATE = re.compile(r"^\.ic\s+v\(([^)#]+)\)\s*=\s*(\S+)\s*$", re.M)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
CODES = (1, 5)

# the includes of the bench are relative to the project's root, so they are made absolute
BODY = re.sub(r"(?m)^\.include (?!/)", f".include {ROOT}/", (ROOT / "benches/mc.spice").read_text())


def nominal_header(text):
    # the plain sections of the same corner, so the nominal shares everything but the draws
    plain = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if plain == text:
        raise MeasureError("the sample header loads no mismatch section")
    return plain


def nodesets(state):
    """The end state of the settling pass as .nodeset lines, device-internal nodes left out."""
    text = state.read_text()
    values = STATE.findall(text)
    if not values:
        raise MeasureError(f"{state} holds no node voltage")
    lines = []
    for node, value in values:
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{state}: node {node} reads {value}") from None
        if number != number:
            raise MeasureError(f"{state}: node {node} is not a number")
        lines.append(f".nodeset v({node})={value}")
    return "\n".join(lines) + "\n"


def simulate(run, name, header, code, settle, kick, extra="", maxstep=1e-9):
    deck = run / f"{name}.sp"
    deck.write_text(f"* lempf mismatch bench, {name}\n{header}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                    f".include {STDCELLS}\n.param code={code} settle={settle} kick={kick} maxstep={maxstep}\n{extra}"
                    f"{BODY}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed on the {name} run, see {run / name}.log")


def settle(run, header, code):
    """The wake-up transient, once more at a fifth of the step where the first stops.

    A few runs at the slow corner (five and four of 60 in two 30-sample runs) stop with
    'timestep too small' about 50 ns after pd falls, where the fast charge ends, and which
    runs stop changes with any small change of the circuit."""
    try:
        simulate(run, "settle", header, code, 1, 0)
    except MeasureError:
        if not STEP_LOST.search((run / "settle.log").read_text()):
            raise
        (run / "settle.log").rename(run / "settle_1ns.log")
        print(f"note: {run.name}: the settling run lost its step at 1 ns and was repeated at 0.2 ns")
        simulate(run, "settle", header, code, 1, 0, maxstep=0.2e-9)


def run_code(folder, label, header, code, kick):
    """Wake from power-down into the code, then the operating point from that state, ac and kicks."""
    run = folder / f"{label}{code}"
    run.mkdir(exist_ok=True)
    settle(run, header, code)
    simulate(run, "ac", header, code, 0, kick, nodesets(run / "state.txt"))
    return run


def run_nominal(folder, header, code, sample):
    """The nominal's ac, its operating point started from the sample's settled state.

    The sample differs from the nominal only by its mismatch, so its end state is a close
    start, and the nominal needs no wake-up transient of its own unless that start fails."""
    run = folder / f"nominal{code}"
    run.mkdir(exist_ok=True)
    try:
        simulate(run, "ac", header, code, 0, 0, nodesets(sample / "state.txt"))
    except MeasureError:
        (run / "ac.log").rename(run / "ac_from_sample.log")
        print(f"note: {run.name}: no operating point from the sample's state, so the nominal wakes on its own")
        return run_code(folder, "nominal", header, code, 0)
    return run


def read_printed(path, names):
    """Scalars that ngspice's print wrote as 'name = value' lines, each exactly once."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the file ({error})") from None
    values = {}
    for name, value in PRINTED.findall(text):
        if name in values:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} reads {value}") from None
        if number != number or abs(number) == float("inf"):
            raise MeasureError(f"{path}: {name} is not a finite number")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}


def response(run):
    """Cutoff and passband gain of the ac run, output offset and common mode at its operating point."""
    ac = measure.ac(*read_table(run / "ac.txt", ["frequency", "gain_db"]))
    point = read_printed(run / "op.txt", ["offset_mv", "out_cm_mv"])
    return {"fc_mhz": ac["fc_mhz"], "gain_db": ac["gain_db"], **point}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sample_header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    plain_header = nominal_header(sample_header)

    figures = {}
    design = {}
    kicks = []
    for code in CODES:
        sample_run = run_code(folder, "sample", sample_header, code, 1)
        nominal_run = run_nominal(folder, plain_header, code, sample_run)
        sample, nominal = response(sample_run), response(nominal_run)
        figures.update(measure.deviation(nominal["fc_mhz"], sample["fc_mhz"], f"fc{code}_dev_pct"))

        # design figures, which no row reads
        for name, unit in (("gain", "db"), ("offset", "mv"), ("out_cm", "mv")):
            design[f"{name}{code}_{unit}"] = sample[f"{name}_{unit}"]
            design[f"{name}{code}_nominal_{unit}"] = nominal[f"{name}_{unit}"]

        time, *columns = read_table(sample_run / "kick.txt", ["time", "v1d", "vld", "v3d"])
        kicks.append(measure.latch(time, dict(zip(["v1d", "vld", "v3d"], columns)), 4e-9, 0.01))
    figures["latched"] = sum(kick["latched"] for kick in kicks)
    figures["latch_shift_mv"] = max(kick["latch_shift_mv"] for kick in kicks)
    figures.update(design)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: mc: {error}", file=sys.stderr)
        sys.exit(1)
