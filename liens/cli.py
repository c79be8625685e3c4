import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

from liens import study

RESULTS = ("extraction.json", "extraction.txt")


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
    if folder.exists() and not folder.is_dir():
        return refuse(f"--out {folder} is a file, not a folder")
    jobs = args.jobs or cores()

    # results of an earlier run go first, so that a failed run leaves no table
    folder.mkdir(parents=True, exist_ok=True)
    for name in RESULTS:
        (folder / name).unlink(missing_ok=True)
    shutil.rmtree(folder / "extract", ignore_errors=True)

    print(f"liens study: {len(devices)} devices x {len(study.UNIT_WIDTHS)} unit widths, {jobs} workers", flush=True)
    start = time.monotonic()
    try:
        rows = study.run_extraction(devices, folder / "extract", jobs)
    except study.PointError as error:
        print(f"liens study: {error}", file=sys.stderr)
        return 1
    (folder / "extraction.json").write_text(json.dumps(rows, indent=1) + "\n")
    text = study.table(rows)
    (folder / "extraction.txt").write_text(text)
    print(text, end="")
    print(f"liens study: extraction of {len(rows)} points took {time.monotonic() - start:.1f} s;"
          f" table in {folder / 'extraction.txt'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="liens", description="LIENS: MOS primitives sized from extracted layout")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("study", help="draw and extract every device of the finger study")
    command.add_argument("devices", nargs="*", help=f"devices to run, each once (default: {' '.join(study.DEVICES)})")
    command.add_argument("--out", default="build/study", help="output folder (default build/study)")
    command.add_argument("--jobs", type=worker_count, default=None, help="workers, at least 1 (default: one a core)")
    command.set_defaults(run=run_study)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
