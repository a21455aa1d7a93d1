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


def nominal_header(text):
    # the plain sections of the same corner, so the nominal shares everything but the draws
    plain = re.sub(r"(?m)^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text)
    if plain == text:
        raise MeasureError("the sample header loads no mismatch section")
    return plain


def simulate(folder, name, header):
    deck = folder / f"{name}.sp"
    run = folder / name
    run.mkdir(exist_ok=True)
    body = (ROOT / "benches/mc.spice").read_text()
    deck.write_text(f"* lempf mismatch bench, {name}\n{header}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                    f".include {STDCELLS}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed on the {name} run, see {folder / name}.log")
    return run


def cutoff(run, code):
    return measure.ac(*read_table(run / f"ac{code}.txt", ["frequency", "gain_db"]))["fc_mhz"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sample_header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    (folder / "nominal_header.spice").write_text(nominal_header(sample_header))
    nominal = simulate(folder, "nominal", (folder / "nominal_header.spice").read_text())
    sample = simulate(folder, "sample", sample_header)

    figures = {}
    for code in (1, 5):
        figures.update(measure.deviation(cutoff(nominal, code), cutoff(sample, code), f"fc{code}_dev_pct"))
    kicks = []
    for code in (1, 5):
        time, *columns = read_table(sample / f"kick{code}.txt", ["time", "v1d", "vld", "v3d"])
        kicks.append(measure.latch(time, dict(zip(["v1d", "vld", "v3d"], columns)), 4e-9, 0.01))
    figures["latched"] = sum(kick["latched"] for kick in kicks)
    figures["latch_shift_mv"] = max(kick["latch_shift_mv"] for kick in kicks)
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"error: mc: {error}", file=sys.stderr)
        sys.exit(1)
