from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the file ({error})") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise MeasureError(f"{path}: needs a header and at least two rows")

    # header and shape
    header = rows[0]
    if header[0] != names[0]:
        raise MeasureError(f"{path}: first column is {header[0]!r}, expected {names[0]!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: row {number} has {len(row)} cells, header has {len(header)}")

    # values
    try:
        data = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: contains NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} is not strictly increasing")
    return [data[:, header.index(name)] for name in names]


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def read_raw(path):
    """Real vectors of an ngspice binary raw file, as a dict in the file's order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the file ({error})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")

    # header: counts, flags, then one tab-separated line for each vector
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header lacks the vector or point count") from None
    if fields.get("Flags", "") != "real":
        raise MeasureError(f"{path}: only real vectors are read, flags are {fields.get('Flags')!r}")
    rows = [line.split("\t") for line in lines[start:start + count]]
    if len(rows) != count or any(len(row) < 3 for row in rows):
        raise MeasureError(f"{path}: the vector list is short or garbled")
    names = [row[2] for row in rows]

    # values, one point after another
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: holds {len(body)} bytes of values, the header asks for {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: contains NaN or infinite values")

    # ngspice repeats some component names, so only the first of each is kept
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, values[:, index].copy())
    return vectors


def write_raw(path, vectors):
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], float) for name in names])
    lines = ["Title: written by measure", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


SHOW_PARAMETERS = ("vds", "vdss", "ids", "vgs", "vsb")


def read_show(path):
    """MOS operating points from ngspice's `show n : vds vdss ids vgs vsb` written to a file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the file ({error})") from None

    devices = {}
    names = None
    mos = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue

        # model header, then a block of devices in columns
        if words[0].endswith(":"):
            mos = words[0].upper().startswith("PSP")
            names = None
            continue
        if not mos or words[0] == "model":
            continue
        if words[0] == "device":
            names = words[1:]
            if not names or any(name in devices for name in names):
                raise MeasureError(f"{path}: line {number} repeats a device or names none")
            for name in names:
                devices[name] = {}
            continue
        if names is None or words[0] not in SHOW_PARAMETERS or len(words) != len(names) + 1:
            raise MeasureError(f"{path}: line {number} is not a parameter row of the device block")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a value that is not a number") from None
        for name, value in zip(names, values):
            devices[name][words[0]] = value

    if not devices:
        raise MeasureError(f"{path}: no MOS device")
    for name, values in devices.items():
        missing = [parameter for parameter in SHOW_PARAMETERS if parameter not in values]
        if missing:
            raise MeasureError(f"{path}: device {name} lacks {', '.join(missing)}")
    return devices
