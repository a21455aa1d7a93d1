import argparse
import math
import sys

from . import figures
from .table import MeasureError, read_raw, read_show, read_table


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def run_ac(args):
    return figures.ac(*read_table(args.file, ["frequency", "gain_db"])), []


def run_codes(args):
    frequency, *gains = read_table(args.file, ["frequency"] + [f"gain{code}" for code in range(1, 6)])
    return figures.codes(frequency, gains), []


def run_thd(args):
    return figures.thd(*read_table(args.file, ["time", "vout"]), args.f0, args.periods), []


def run_settle(args):
    names = ["time", "voutp", "voutn"]
    if len(args.file) != len(args.reference):
        raise MeasureError("each record needs its own reference")
    results = [figures.settle(*read_table(record, names), *read_table(reference, names),
                              args.event, args.f0, args.cm_window, args.tone_window, args.name)
               for record, reference in zip(args.file, args.reference)]
    return figures.worst(results, args.name)


def run_overshoot(args):
    return figures.overshoot(*read_table(args.file, ["time", args.column]), args.step), []


def run_latch(args):
    names = [name.strip() for name in args.columns.split(",") if name.strip()]
    if not names:
        raise MeasureError("no columns given")
    results = []
    for path in args.file:
        time, *columns = read_table(path, ["time"] + names)
        results.append(figures.latch(time, dict(zip(names, columns)), args.rest_until, args.threshold))
    return {"latched": sum(result["latched"] for result in results),
            "latch_shift_mv": max(result["latch_shift_mv"] for result in results)}, []


def run_extremes(args):
    names = [name.strip() for name in args.columns.split(",") if name.strip()]
    if not names:
        raise MeasureError("no columns given")
    results = [figures.extremes(time, columns, args.event, args.name)
               for time, *columns in (read_table(path, ["time"] + names) for path in args.file)]
    return {f"{args.name}_low_mv": min(result[f"{args.name}_low_mv"] for result in results),
            f"{args.name}_high_mv": max(result[f"{args.name}_high_mv"] for result in results)}, []


def run_noise(args):
    values = figures.noise(*read_table(args.file, ["frequency", "onoise"]), args.fmax)
    if not args.devices:
        return values, []
    shares, notes = figures.noise_devices(read_raw(args.devices), args.fmax)
    return {**values, **shares}, notes


def run_headroom(args):
    rest = read_show(args.rest) if args.rest else None
    results = [figures.headroom(read_show(path), args.supply, args.min_current, rest=rest)
               for path in args.file]
    return min(results, key=lambda result: result[0]["headroom_mv"])


def run_deviation(args):
    return figures.deviation(args.nominal, args.sample, args.name), []


def build_parser():
    parser = Parser(prog="python3 -m measure", description="Figures from ngspice wrdata files.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    def kind(name, run, file=True):
        sub = kinds.add_parser(name)
        sub.set_defaults(run=run)
        if file:
            sub.add_argument("file")
        return sub

    kind("ac", run_ac)
    kind("codes", run_codes)

    sub = kind("thd", run_thd)
    sub.add_argument("--f0", type=float, required=True)
    sub.add_argument("--periods", type=int, required=True)

    sub = kind("settle", run_settle, file=False)
    sub.add_argument("file", nargs="+")
    sub.add_argument("--reference", action="append", required=True)
    sub.add_argument("--event", type=float, required=True)
    sub.add_argument("--f0", type=float, required=True)
    sub.add_argument("--cm-window", type=float, default=0.020)
    sub.add_argument("--tone-window", type=float, default=0.5)
    sub.add_argument("--name", default="t_settle_ns")

    sub = kind("overshoot", run_overshoot)
    sub.add_argument("--column", required=True)
    sub.add_argument("--step", type=float, required=True)

    sub = kind("latch", run_latch, file=False)
    sub.add_argument("file", nargs="+")
    sub.add_argument("--columns", required=True)
    sub.add_argument("--rest-until", type=float, required=True)
    sub.add_argument("--threshold", type=float, required=True)

    sub = kind("extremes", run_extremes, file=False)
    sub.add_argument("file", nargs="+")
    sub.add_argument("--columns", required=True)
    sub.add_argument("--event", type=float, required=True)
    sub.add_argument("--name", default="vout")

    sub = kind("noise", run_noise)
    sub.add_argument("--fmax", type=float, required=True)
    sub.add_argument("--devices", help="ngspice raw file of the noise plot with every device's spectrum")

    sub = kind("headroom", run_headroom, file=False)
    sub.add_argument("file", nargs="+")
    sub.add_argument("--supply", type=float, required=True)
    sub.add_argument("--min-current", type=float, default=1e-6)
    sub.add_argument("--rest", help="choose the devices from this operating point")

    sub = kind("deviation", run_deviation, file=False)
    sub.add_argument("--nominal", type=float, required=True)
    sub.add_argument("--sample", type=float, required=True)
    sub.add_argument("--name", required=True)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        values, notes = args.run(args)
        if not all(math.isfinite(value) for value in values.values()):
            raise MeasureError("a figure is not finite")
    except MeasureError as error:
        print(f"error: {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.9g}")
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
