import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

from liens import study

RESULTS = ("extraction.json", "extraction.txt", "timing.json", *(f"{device}.json" for device in study.DEVICES))


def cores():
    return len(os.sched_getaffinity(0))


def worker_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers; give at least 1, or leave --jobs out for one a core")
    return value


def refuse(message):
    print(f"liens study: {message}", file=sys.stderr)
    return 2


def run_study(args):
    devices = args.devices or list(study.DEVICES)
    unknown = [device for device in devices if device not in study.LENGTHS]
    if unknown:
        return refuse(f"unknown device {', '.join(unknown)}; the study has {', '.join(study.DEVICES)}")
    repeated = sorted({device for device in devices if devices.count(device) > 1})
    if repeated:
        return refuse(f"device {', '.join(repeated)} named more than once")
    folder = Path(args.out)
    place = study.file_in_the_way(folder)
    if place == folder:
        return refuse(f"--out {folder} is a file, not a folder")
    if place is not None:
        return refuse(f"--out {folder} lies under the file {place}")
    jobs = args.jobs or cores()

    # the tools, the kit and the document folder are checked before an earlier result is removed
    from liens import report

    try:
        study.check_setup(devices)
        if args.doc:
            report.check_target(Path(args.doc), devices)
    except (study.SetupError, report.ReportError) as error:
        return refuse(str(error))

    # results of an earlier run go first, so that a failed run leaves no table
    folder.mkdir(parents=True, exist_ok=True)
    for name in RESULTS:
        (folder / name).unlink(missing_ok=True)
    for name in ("extract", "sim"):
        shutil.rmtree(folder / name, ignore_errors=True)

    print(f"liens study: {len(devices)} devices x {len(study.UNIT_WIDTHS)} unit widths, {jobs} workers", flush=True)
    try:
        tables, timing = study.run_study(devices, folder, jobs, "python -m liens " + " ".join(args.argv))
    except study.PointError as error:
        print(f"liens study: {error}", file=sys.stderr)
        return 1
    print(study.table(json.loads((folder / "extraction.json").read_text())), end="")
    for device, result in tables.items():
        print(f"liens study: {device}: Cp {result['cp_ff']:.2f} fF, drawn parasitic {result['drawn_parasitic_ff']:.2f} fF,"
              f" worst fT error {result['ft_err_worst_pct']:+.2f} % at {result['ft_err_worst_width_um']:g} um")
    print(f"liens study: extraction and extracted simulation took {timing['extracted_s']:.1f} s,"
          f" the schematic-level sweeps {timing['schematic_s']:.1f} s, a ratio of {timing['ratio']:.1f}")
    if args.doc:
        try:
            written = report.write(tables, timing, Path(args.doc))
        except report.ReportError as error:
            print(f"liens study: {error}", file=sys.stderr)
            return 1
        print(f"liens study: wrote {', '.join(str(path) for path in written)}")
    return 0


def run_bench(args):
    """A signoff command bench: the method and the H21 check on the netlist that signoff hands over."""
    from liens import extract, method, simulate

    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"liens bench: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 2
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"liens_{args.device}"
    try:
        figures = study.check_structure(args.device, netlist, [f'.include "{os.environ["SIGNOFF_HEADER"]}"'], folder)
    except (extract.ExtractError, method.MethodError, simulate.SimulateError, OSError) as error:
        print(f"liens bench {args.device}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def bias_pair(text):
    try:
        vgs, vds = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not VGS,VDS in volts, such as 1.2,0.6") from None
    return vgs, vds


def run_size(args):
    from liens import extract, method, process, simulate, sizing
    from liens.primitives import DrawError

    request = sizing.Request(args.device, args.l, args.width, *args.bias, kit=args.kit)
    try:
        sizing.check(request, args.objective)
    except sizing.SizeError as error:
        print(f"liens size: {error}", file=sys.stderr)
        return 2
    print(f"liens size: {args.device} L = {args.l:g} um, W = {args.width:g} um at Vgs = {args.bias[0]:g} V,"
          f" Vds = {args.bias[1]:g} V, tt, 27 C; objective {args.objective}", flush=True)
    try:
        with process.terminate_as_interrupt():
            rows, chosen, state = sizing.size(request, args.objective, Path(args.cache), args.jobs or cores())
    except (sizing.SizeError, extract.ExtractError, method.MethodError, simulate.SimulateError, DrawError,
            OSError) as error:
        print(f"liens size: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("liens size: interrupted by SIGINT; its tools are ended and nothing was cached", file=sys.stderr)
        return 130
    except process.Terminated:
        print("liens size: stopped by SIGTERM; its tools are ended and nothing was cached", file=sys.stderr)
        return 143
    print(f"liens size: {state} in {args.cache}")
    print(sizing.table(rows, chosen, args.objective), end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liens", description="LIENS: MOS primitives sized from extracted layout")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("study", help="draw and extract every device of the finger study")
    command.add_argument("devices", nargs="*", help=f"devices to run, each once (default: {' '.join(study.DEVICES)})")
    command.add_argument("--out", default="build/study", help="output folder (default build/study)")
    command.add_argument("--jobs", type=worker_count, default=None, help="workers, at least 1 (default: one a core)")
    command.add_argument("--doc", help="folder for finger_study.rst and its figures (default: none written)")
    command.set_defaults(run=run_study)
    command = commands.add_parser("size", help="characterise every fingering of a device and pick one")
    command.add_argument("device")
    command.add_argument("--l", type=float, required=True, help="gate length in um")
    command.add_argument("--width", type=float, required=True, help="total width in um")
    command.add_argument("--bias", type=bias_pair, required=True, help="VGS,VDS in volts")
    command.add_argument("--objective", default="ft", help="ft, fmax, cin or gm_per_cin (default ft)")
    command.add_argument("--kit", default="sky130")
    command.add_argument("--jobs", type=worker_count, default=None, help="workers, at least 1 (default: one a core)")
    command.add_argument("--cache", default="build/size", help="cache folder (default build/size)")
    command.set_defaults(run=run_size)
    command = commands.add_parser("bench", help="the fT check of one test structure, run by signoff")
    command.add_argument("device", choices=study.DEVICES)
    command.set_defaults(run=run_bench)
    words = list(sys.argv[1:] if argv is None else argv)

    # argparse takes "-1.2,-0.6" for an option, so a p-type bias is joined to its flag
    joined = []
    for word in words:
        if joined and joined[-1] == "--bias" and word.startswith("-"):
            joined[-1] = f"--bias={word}"
        else:
            joined.append(word)
    args = parser.parse_args(joined)
    args.argv = words
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
