"""Merge the per-finger MOS devices of a Magic netlist into one device per transistor."""

import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def parse_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


def format_number(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


def logical_lines(text):
    """Join continuation lines, keeping the number of the first physical line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mos(number, line):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"line {number}: a MOS device needs four nets and a model: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    if model.lower() not in MOS_MODELS:
        raise NetlistError(f"line {number}: unknown device model {model}: {line}")
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {number}: parameter without a value ({field}): {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: MOS device without {key}: {line}")
    try:
        numbers = {key: parse_number(params[key]) for key in SUMMED + ("l",) if key in params}
    except ValueError as error:
        raise NetlistError(f"line {number}: bad number {error}: {line}") from None
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"line {number}: device is already merged or multiplied: {line}")
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": model, "params": params, "numbers": numbers,
    }


def orient(device, ports):
    """Drain and source of the merged device: the bulk net is the source, otherwise a port is the drain."""
    pair = (device["drain"], device["source"])
    if device["source"] == device["bulk"]:
        return pair
    if device["drain"] == device["bulk"]:
        return pair[::-1]
    if device["source"] in ports and device["drain"] not in ports:
        return pair[::-1]
    return pair


def merge(text):
    ports = set()
    out = []
    groups = {}
    order = []
    in_subckt = False

    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            out.append(line)
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            ports = set(line.split()[2:])
            in_subckt = True
            out.append(line)
        elif lower.startswith(".ends"):
            for key in order:
                out.append(write_device(groups[key]))
            order.clear()
            groups.clear()
            in_subckt = False
            out.append(line)
        elif lower[0] == "x":
            device = parse_mos(number, line)
            drain, source = orient(device, ports)
            fixed = {k: v for k, v in device["params"].items() if k not in SUMMED}
            key = (device["model"], device["numbers"]["l"], device["gate"], device["bulk"],
                   frozenset((drain, source)), tuple(sorted(fixed.items())))
            if key not in groups:
                groups[key] = {"name": device["name"], "drain": drain, "source": source,
                               "gate": device["gate"], "bulk": device["bulk"], "model": device["model"],
                               "fixed": fixed, "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
                order.append(key)
            group = groups[key]
            swapped = device["drain"] != group["drain"]
            for name in SUMMED:
                taken = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name, name) if swapped else name
                group["sums"][name] += device["numbers"].get(taken, 0.0)
            group["count"] += 1
        elif lower[0] == "c":
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nets and a value: {line}")
            try:
                parse_number(fields[3])
            except ValueError:
                raise NetlistError(f"line {number}: bad capacitance {fields[3]}: {line}") from None
            out.append(line)
        else:
            raise NetlistError(f"line {number}: cannot parse: {line}")

    if in_subckt:
        raise NetlistError("netlist ends inside a .subckt")
    return "\n".join(out) + "\n"


def write_device(group):
    fields = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"]]
    sums = group["sums"]
    fields.append(f"w={format_number(sums['w'], 'u')}")
    for key, value in group["fixed"].items():
        if key not in ("ng", "m"):
            fields.append(f"{key}={value}")
    fields.append(f"ng={group['count']}")
    for key in ("as", "ad"):
        fields.append(f"{key}={format_number(sums[key], 'p')}")
    for key in ("ps", "pd"):
        fields.append(f"{key}={format_number(sums[key], 'u')}")
    return " ".join(fields)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("merged")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            text = merge(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge: {args.netlist}: {error}")
    with open(args.merged, "w") as handle:
        handle.write(text)
    devices = sum(1 for line in text.splitlines() if line[:1].lower() == "x")
    capacitors = sum(1 for line in text.splitlines() if line[:1].lower() == "c")
    print(f"merge: {devices} MOS devices and {capacitors} capacitors in {args.merged}")


if __name__ == "__main__":
    main()
