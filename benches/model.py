"""The Verilog-A model of the filter, from block benches at the filter's own operating point,
against the transistor filter at codes 1 and 5."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from measure import model as fit  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILED = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|.*no such command|.*unknown parameter)",
                    re.I | re.M)
PRINTED = re.compile(r"^(v\([\w.]+\)) = (\S+)\s*$", re.M)
CODES = (1, 5)
STEP = 50e6
SPAN = 0.3
FIT_SPAN = 0.15
PROBE = 0.02
CM_SPAN = 0.05
MID = float(re.search(r"(?m)^vmid mid 0 (\S+)", (ROOT / "benches/fixture.spice").read_text())[1])
THD_TARGET = -40.0
THD_SCALES = (1, 1.25, 1.5, 1.75, 2, 2.5, 3)

# positions in the filter: cell, input nodes and output nodes as in spice/lempf.spice
POSITIONS = {
    "g1l": ("gm_gyr", ("inp", "inn"), ("nln", "nlp")),
    "g3l": ("gm_gyr", ("n3p", "n3n"), ("nlp", "nln")),
    "gl1": ("gm_gyr", ("nlp", "nln"), ("inp", "inn")),
    "gl3": ("gm_gyr", ("nlp", "nln"), ("n3n", "n3p")),
    "t1": ("gm_term", ("inp", "inn"), ("inp", "inn")),
    "t3": ("gm_term", ("n3p", "n3n"), ("n3p", "n3n")),
    "o": ("gm_term", ("n3p", "n3n"), ("outp", "outn")),
}
FILTER_NODES = ["inp", "inn", "nlp", "nln", "n3p", "n3n", "outp", "outn", "b1p", "b1n", "blp", "bln", "b3p", "b3n"]
LINES = [f"{name}{unit}" for name in ("vbp", "vcp", "vcn", "vcg") for unit in range(1, 6)] + ["vbn", "irc", "pd"]
LADDER = {"c1": "xc1", "cl": "xcl", "c3": "xc3", "c2": "xc2"}
WIRES = {"cw1": "inp", "cwl": "nlp", "cw3": "n3p", "cwo": "outp"}
CLAMPS = {"ckl": ("nlp", "nln"), "ck3": ("n3p", "n3n")}
RCOMP = {"r1": ("b1p", "b1n"), "rl": ("blp", "bln"), "r3": ("b3p", "b3n")}
UNITS = {"gm": "S", "vl": "V", "tau": "s", "go": "S", "gcm": "S", "gmc": "S", "k2": "A/V^2", "k2o": "A/V^2",
         "kc": "1/V", "cin": "F", "cout": "F", "noise": "A/sqrt(Hz)", "fcorner": "Hz"}


def probe(node):
    return f"v({node})" if node in ("inp", "inn", "outp", "outn", "pd") else f"v(xdut.{node})"


def simulate(run, name, body):
    deck = run / f"{name}.sp"
    deck.write_text(f"* lempf model bench, {name}\n{HEADER}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed on the {name} run, see {run / name}.log")
    return log


def fixture(code):
    """Source, load, reference and drivers of the filter benches, awake at the code."""
    return f""".include {ROOT}/benches/fixture.spice
vdd vdd 0 {{vdd}}
.param code={code}
.include {ROOT}/benches/code.spice
vpd pd_b 0 {{vdd}}
.nodeset v(pd)=0"""


# transistor filter

def transistor(run, code):
    """Operating point, ac and, at code 1, noise of the transistor filter."""
    fc = STEP * code
    nodes = " ".join(probe(node) for node in FILTER_NODES + LINES)
    noise = (f"noise v(outp,outn) iinp dec 40 1meg {2.2 * fc:g}\nsetplot previous\nlet onoise = onoise_spectrum\n"
             f"wrdata noise{code}.txt onoise\n") if code == 1 else ""
    simulate(run, f"filter{code}", f"""
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/lempf.spice
.include {ROOT}/build/syn/lempf_ctrl.spice
.include {STDCELLS}
{fixture(code)}
iinp 0 inp dc 0 ac 0.5
iinn 0 inn dc 0 ac -0.5

.control
set wr_singlescale
set wr_vecnames
optran 1 0 1 1n 1u 0
op
print {nodes} > op{code}.txt
ac dec 40 1meg {2.2 * fc:g}
let gain_db = db(i(vsensep) - i(vsensen))
wrdata filter{code}.txt gain_db
{noise}.endc""")
    text = (run / f"op{code}.txt").read_text()
    values = {name: float(value) for name, value in PRINTED.findall(text)}
    point = {}
    for node in FILTER_NODES + LINES:
        if probe(node) not in values:
            raise MeasureError(f"op{code}.txt lacks {probe(node)}")
        point[node] = values[probe(node)]
    return point


# block benches

def capacitors():
    """Capacitors of the filter's top level as (instance, plus, minus, model, parameters)."""
    text = (ROOT / "spice/lempf.spice").read_text()
    found = re.findall(r"(?m)^(x\w+)\s+(\S+)\s+(\S+)\s+(cap_cmim|cparasitic)\s+(.*?)\s*$", text)
    if not found:
        raise MeasureError("spice/lempf.spice holds no capacitor")
    return found


def block_deck(code, point):
    fc = STEP * code
    lines = [f".include {os.environ['SIGNOFF_NETLIST']}", "vdd vdd 0 {vdd}"]
    lines += [f"v{line} {line} 0 {point[line]:.9g}" for line in LINES]
    lines += ["vsw sw 0 dc 0 ac 1", "vic ic 0 dc 0 ac 0", "vod od 0 dc 0 ac 0", "voc oc 0 dc 0 ac 0", ""]
    measures = {"in": [], "icm": [], "out": [], "cm": []}

    # each position with its pins forced to the filter's operating point
    for position, (cell, inputs, outputs) in POSITIONS.items():
        for side, (node, sign) in zip("pn", ((inputs[0], "+"), (inputs[1], "-"))):
            lines.append(f"b{position}_i{side} {position}_di{side} 0 v={point[node]:.9g} {sign} 0.5*v(sw) + v(ic)")
            lines.append(f"v{position}_i{side} {position}_di{side} {position}_i{side} 0")
        for side, (node, sign) in zip("pn", ((outputs[0], "+"), (outputs[1], "-"))):
            lines.append(f"b{position}_o{side} {position}_do{side} 0 v={point[node]:.9g} {sign} 0.5*v(od) + v(oc)")
            lines.append(f"v{position}_o{side} {position}_do{side} {position}_o{side} 0")
            lines.append(f"h{position}_{side} {position}_n{side} 0 v{position}_o{side} 1")
        gyrator = cell == "gm_gyr"
        bias = " ".join([f"vbp{unit}" for unit in range(1, 6)] + [f"vcp{unit}" for unit in range(1, 6)]
                        + [f"{'vcg' if gyrator else 'vcn'}{unit}" for unit in range(1, 6)] + ([] if gyrator else ["vbn"]))
        lines.append(f"x{position} vdd 0 {position}_ip {position}_in {position}_op {position}_on {bias} {cell}")
        output = f"i(v{position}_op) - i(v{position}_on)"
        inward = f"i(v{position}_ip) - i(v{position}_in)"
        measures["in"] += [(f"{position}_y21", output), (f"{position}_y11", inward)]
        measures["icm"] += [(f"{position}_yic", f"(i(v{position}_op) + i(v{position}_on))/2")]
        measures["out"] += [(f"{position}_y22", output)]
        measures["cm"] += [(f"{position}_ycm", f"(i(v{position}_op) + i(v{position}_on))/2")]
        lines.append("")

    # top-level capacitors, one end driven and the other grounded
    for name, _, _, model, parameters in capacitors():
        lines.append(f"b{name} {name}_d 0 v=v(sw)")
        lines.append(f"v{name} {name}_d {name}_a 0")
        lines.append(f"{name} {name}_a 0 {model} {parameters}")
        measures["in"].append((name, f"i(v{name})"))

    # power-down clamps and compensation resistors at the filter's node voltages
    def pair(label, nodes):
        names = []
        for node, sign in zip(nodes, "+-"):
            lines.append(f"b{label}_{node} {label}_d{node} 0 v={point[node]:.9g} {sign} 0.5*v(sw)")
            lines.append(f"v{label}_{node} {label}_d{node} {label}_{node} 0")
            names.append(f"{label}_{node}")
        measures["in"].append((label, f"i(v{names[0]}) - i(v{names[1]})"))
        return names

    clamp = [name for label, nodes in CLAMPS.items() for name in pair(label, nodes)]
    lines.append(f"xclamps pd 0 {' '.join(clamp)} bias_clamps")
    resistors = [name for label, nodes in RCOMP.items() for name in pair(label, nodes)]
    lines.append(f"xrcomp irc {' '.join(resistors)} 0 rcomp")

    # analyses
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    drives = {"in": "vsw", "icm": "vic", "out": "vod", "cm": "voc"}
    for label, source in drives.items():
        control += [f"alter @{other}[acmag] = {1 if other == source else 0}" for other in drives.values()]
        control.append(f"ac lin 100 {fc / 50:g} {2 * fc:g}")
        names = []
        for name, expression in measures[label]:
            control += [f"let {name}_r = real({expression})", f"let {name}_i = imag({expression})"]
            names += [f"{name}_r", f"{name}_i"]
        for start in range(0, len(names), 8):
            control.append(f"wrdata {label}_{start // 8}.txt {' '.join(names[start:start + 8])}")
    control += [f"alter @{source}[acmag] = {int(source == 'vsw')}" for source in drives.values()]
    control.append(f"dc vsw {-SPAN:g} {SPAN:g} 0.01")
    for position in POSITIONS:
        control += [f"let {position}_dc = i(v{position}_op) - i(v{position}_on)",
                    f"let {position}_dcm = (i(v{position}_op) + i(v{position}_on))/2"]
    control.append(f"wrdata dc.txt {' '.join(f'{position}_dc {position}_dcm' for position in POSITIONS)}")

    # the differential current at a small fixed input against the input common mode
    control += [f"alter @vsw[dc] = {PROBE:g}", f"dc vic {-CM_SPAN:g} {CM_SPAN:g} 0.01"]
    control += [f"let {position}_dic = i(v{position}_op) - i(v{position}_on)" for position in POSITIONS]
    control += [f"wrdata dcic.txt {' '.join(f'{position}_dic' for position in POSITIONS)}", "alter @vsw[dc] = 0"]

    # the common-mode current against the differential output
    control.append(f"dc vod {-SPAN:g} {SPAN:g} 0.01")
    control += [f"let {position}_doc = (i(v{position}_op) + i(v{position}_on))/2" for position in POSITIONS]
    control.append(f"wrdata dcod.txt {' '.join(f'{position}_doc' for position in POSITIONS)}")
    for position in POSITIONS:
        control += [f"noise v({position}_np,{position}_nn) vsw dec 10 1meg {2 * fc:g}",
                    "setplot previous", f"let {position}_noise = onoise_spectrum",
                    f"wrdata noise_{position}.txt {position}_noise"]
    control.append(".endc")
    return "\n".join(lines + [""] + control), measures


def read_columns(run, label, measures):
    columns = {}
    names = [f"{name}_{part}" for name, _ in measures[label] for part in "ri"]
    for start in range(0, len(names), 8):
        chunk = names[start:start + 8]
        frequency, *values = read_table(run / f"{label}_{start // 8}.txt", ["frequency"] + chunk)
        columns.update(zip(chunk, values))
    return frequency, {name: (columns[f"{name}_r"], columns[f"{name}_i"]) for name, _ in measures[label]}


def blocks(run, code, point):
    fc = STEP * code
    body, measures = block_deck(code, point)
    simulate(run, f"blocks{code}", body)
    frequency, forward = read_columns(run, "in", measures)
    _, from_common = read_columns(run, "icm", measures)
    _, outward = read_columns(run, "out", measures)
    _, outcommon = read_columns(run, "cm", measures)
    names = [f"{position}_{kind}" for position in POSITIONS for kind in ("dc", "dcm")]
    sweep, *currents = read_table(run / "dc.txt", ["v-sweep"] + names)
    currents = dict(zip(names, currents))
    input_common, *shifted = read_table(run / "dcic.txt", ["v-sweep"] + [f"{position}_dic" for position in POSITIONS])
    output, *loads = read_table(run / "dcod.txt", ["v-sweep"] + [f"{position}_doc" for position in POSITIONS])

    parameters = {}
    for position, current, load in zip(POSITIONS, shifted, loads):
        cell = fit.transconductor(frequency, forward[f"{position}_y21"], forward[f"{position}_y11"],
                                  outward[f"{position}_y22"], outcommon[f"{position}_ycm"], fc)
        cell["vl"] = fit.compression(sweep, currents[f"{position}_dc"], FIT_SPAN)["vl"]
        cell["gmc"] = fit.conductance(frequency, from_common[f"{position}_yic"])
        cell["k2"] = fit.even_order(sweep, currents[f"{position}_dcm"], FIT_SPAN)
        cell["kc"] = fit.common_mode_gain(input_common, current)
        cell["k2o"] = fit.even_order(output, load, FIT_SPAN)
        cell.update(fit.noise_fit(*read_table(run / f"noise_{position}.txt", ["frequency", f"{position}_noise"])))
        parameters.update({f"{name}_{position}": value for name, value in cell.items()})

    # every capacitor on a node, per side
    found = {name: fit.capacitance(frequency, forward[name], fc) for name, *_ in capacitors()}
    sides = {}
    for key, stem in LADDER.items():
        values = [found[f"{stem}{side}"] for side in "pn" if f"{stem}{side}" in found]
        if len(values) != 2:
            raise MeasureError(f"spice/lempf.spice lacks {stem}p or {stem}n")
        sides[key] = values
    for key, node in WIRES.items():
        other = node[:-1] + "n"
        sides[key] = [sum(found[name] for name, plus, minus, model, _ in capacitors()
                          if plus == side and minus in ("vss", "0") and model == "cparasitic")
                      for side in (node, other)]
    for key, values in sides.items():
        parameters[key] = float(np.mean(values))
    for key in CLAMPS:
        parameters[key] = fit.capacitance(frequency, forward[key], fc)
    for key in RCOMP:
        parameters[key] = fit.resistance(frequency, forward[key])
        parameters["cb" + key[1:]] = fit.capacitance(frequency, forward[key], fc)
    return parameters, sides


# model filter

def model_deck(code, parameters, transient, noise=None):
    fc = STEP * code
    noise = noise or f"dec 40 1meg {2.2 * fc:g}"
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               f"ac dec 40 1meg {2.2 * fc:g}", "let gain_db = db(i(vsensep) - i(vsensen))",
               f"wrdata model{code}.txt gain_db"]
    if code == 1:
        control += [f"noise v(outp,outn) iinp {noise}", "setplot previous",
                    "let onoise = onoise_spectrum", f"wrdata model_noise{code}.txt onoise"]
    if transient:
        # the drive for 300 mVpp from the model's own gain at 10 MHz, then larger levels
        control += ["ac lin 1 10meg 10meg", "let zout = abs(v(outp) - v(outn))", "let base = 0.15/zout/2", "set base = \"$&base\"", "save outp outn"]
        for index, scale in enumerate(transient):
            control += [f"let drive = $base*{scale}", "let drive_n = -drive",
                        "alter @iinp[sin] = [ 0 $&drive 10meg ]", "alter @iinn[sin] = [ 0 $&drive_n 10meg ]",
                        "tran 0.1n 500n 0 0.1n", "let vout = v(outp) - v(outn)", f"wrdata thd{index}.txt vout"]
    control.append(".endc")
    return f"""
.include {STDCELLS}
.include {ROOT}/spice/lempf_model.spice
.subckt lempf inp inn outp outn code0 code1 code2 pd iref vdd vss
xmodel inp inn outp outn ref lempf_model {values}
vref ref vss {MID:g}
.ends lempf
{fixture(code)}
iinp 0 inp dc 0 ac 0.5 sin(0 0 10meg)
iinn 0 inn dc 0 ac -0.5 sin(0 0 10meg)

""" + "\n".join(control)


def model_parameters(blocks_found):
    names = re.findall(r"(\w+)=", (ROOT / "spice/lempf_model.spice").read_text().split(".subckt", 1)[1].split("\n*")[0])
    missing = [name for name in names if name not in blocks_found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return {name: blocks_found[name] for name in names}


def thd_sweep(run, count):
    levels, distortion = [], []
    for index in range(count):
        result = measure.thd(*read_table(run / f"thd{index}.txt", ["time", "vout"]), 10e6, 4)
        levels.append(result["vout_mvpp"])
        distortion.append(result["thd_db"])
    return levels, distortion


def source(name):
    if name[:2] in ("c1", "cl", "c3", "c2"):
        return "cap_cmim instances of spice/lempf.spice, ac at fc on one instance"
    if name.startswith("cw"):
        return "cparasitic wire loads of spice/lempf.spice on the node, ac at fc"
    if name.startswith("ck"):
        return "bias_clamps at the filter's node voltages and pd, ac at fc"
    if name.startswith("cb"):
        return "rcomp at the filter's irc, ac at fc"
    if name[0] == "r":
        return "rcomp at the filter's irc, ac at the lowest point"
    stem, position = name.rsplit("_", 1)
    where = f"block bench {position} at the filter's operating point"
    return {"gm": f"{where}, y21 at fc/50", "tau": f"{where}, phase of y21 at fc and 2 fc",
            "go": f"{where}, differential y22 at fc/50", "gcm": f"{where}, common-mode y22 at fc/50",
            "cin": f"{where}, y11 at fc", "cout": f"{where}, differential y22 at fc",
            "vl": f"{where}, dc sweep, cubic fitted within +-{FIT_SPAN:g} V",
            "gmc": f"{where}, common-mode output current for a common-mode input at fc/50",
            "k2": f"{where}, dc sweep, common-mode output current, square term within +-{FIT_SPAN:g} V",
            "k2o": f"{where}, dc sweep of the differential output, common-mode output current, square term within +-{FIT_SPAN:g} V",
            "kc": f"{where}, dc sweep of the input common mode within +-{CM_SPAN:g} V at {PROBE:g} V differential",
            "noise": f"{where}, .noise from 1 MHz to 2 fc, white floor", "fcorner": f"{where}, .noise, flicker corner"}[stem]


def unit(name):
    if name[0] == "r":
        return "Ohm"
    if name[0] == "c" and "_" not in name:
        return "F"
    return UNITS[name.rsplit("_", 1)[0]]


def main():
    global HEADER
    folder = Path(os.environ["SIGNOFF_DIR"])
    HEADER = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    figures, table = {}, []

    for code in CODES:
        fc = STEP * code
        run = folder / f"code{code}"
        run.mkdir(exist_ok=True)
        point = transistor(run, code)
        found, sides = blocks(run, code, point)
        parameters = model_parameters(found)
        for name, value in parameters.items():
            table.append((code, name, value, unit(name), source(name)))
        for name, values in sides.items():
            table.append((code, f"{name}_sides", " ".join(f"{value:.6g}" for value in values), unit(name),
                          "p and n side, their mean is taken"))
        for node in FILTER_NODES + LINES:
            table.append((code, f"dc_{node}", point[node], "V", "transistor filter operating point"))

        transient = THD_SCALES if code == 1 else ()
        simulate(run, f"model{code}", model_deck(code, parameters, transient))
        frequency, transistor_db = read_table(run / f"filter{code}.txt", ["frequency", "gain_db"])
        model_frequency, model_db = read_table(run / f"model{code}.txt", ["frequency", "gain_db"])
        if len(model_frequency) != len(frequency) or np.any(np.abs(model_frequency / frequency - 1) > 1e-9):
            raise MeasureError("the model and the transistor filter were swept on different grids")
        figures[f"err_fc_c{code}_db"] = fit.gain_error(frequency, model_db, transistor_db, fc)
        figures[f"err_2fc_c{code}_db"] = fit.gain_error(frequency, model_db, transistor_db, 2 * fc)

        if code == 1:
            noise_transistor = measure.noise(*read_table(run / "noise1.txt", ["frequency", "onoise"]), 2 * fc)["noise_uv"]
            noise_model = measure.noise(*read_table(run / "model_noise1.txt", ["frequency", "onoise"]), 2 * fc)["noise_uv"]
            levels, distortion = thd_sweep(run, len(transient))
            level = fit.thd_level(levels, distortion, THD_TARGET)
            figures.update({
                "noise_transistor_uv": noise_transistor, "noise_model_uv": noise_model,
                "noise_diff_db": fit.ratio_db(noise_model, noise_transistor),
                "thd_model_db": distortion[0], "thd_model_vout_mvpp": levels[0],
                "thd1pct_vout_mvpp": level, "dr_db": fit.dynamic_range(level, noise_model)})
            figures["noise_err_db"] = abs(figures["noise_diff_db"])
            with open(folder / "thd_levels.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["vout_mvpp", "thd_db"])
                writer.writerows(zip(levels, distortion))

    # every parameter with its origin
    with open(folder / "parameters.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "name", "value", "unit", "source"])
        writer.writerows(table)
    for code, name, value, _, _ in table:
        if isinstance(value, float) and not name.startswith("dc_"):
            print(f"{name}_c{code} = {value:.6g}")
    print(f"note: model parameters, their units and where each came from are in {folder / 'parameters.csv'}")
    print("note: NAME_POSITION_cCODE is a transconductor's parameter from its own block bench, with every pin "
          "forced to the transistor filter's operating point at that corner and code and the bias lines at the "
          "filter's own levels; gm, gmc, go and gcm at fc/50, cin and cout at fc, tau from the phase at fc and 2 fc, "
          "vl, k2, k2o and kc from DC sweeps, noise and fcorner from .noise")
    print("note: c1, cl, c3 and c2 are the cap_cmim instances of the top level, cw the wire loads and ck the "
          "power-down clamps on each node, r and cb the compensation resistors of rcomp at the filter's irc, "
          "all from AC at this corner")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)
